"""Listed misses: failing test cases kept in the suite, one a line as the name, a tab, then the reason."""

from pathlib import Path

from .waveform import MeasurementError


def read(path):
    """{name: reason} of every listed miss; lines starting with # are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the listed misses: {error}") from error
    misses = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition("\t")
        name = name.strip()
        if not name or not reason.strip():
            raise MeasurementError(f"{path}:{number}: a listed miss needs a name, a tab and a reason")
        if name in misses:
            raise MeasurementError(f"{path}:{number}: {name!r} is listed twice")
        misses[name] = reason.strip()
    return misses
