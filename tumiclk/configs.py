"""Sign-off configurations written into build/ for the benches that run outside CI."""

import tomllib
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def extra_bench(path, name, command, minutes, cells_of="loop"):
    """Write a configuration that includes signoff/tumiclk.toml and adds one bench, with the cells
    of the bench cells_of."""
    try:
        config = tomllib.loads((ROOT / "signoff/tumiclk.toml").read_text())
        cells = next(entry for entry in config["bench"] if entry["name"] == cells_of)["cell"]
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"no {cells_of} bench in signoff/tumiclk.toml: {error!r}") from error
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"""include = "signoff/tumiclk.toml"

[[bench]]
name = "{name}"
command = "{command}"
cell = [{listed}]
minutes = {minutes}
""")
