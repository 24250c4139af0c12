"""Wire-load study: the ring and the injection pair at the corner's wire load and at twice it."""

import math
import os
import re
import tomllib
from pathlib import Path
from typing import NamedTuple

from . import model_bench, ring
from .model_bench import figure
from .ngspice import ROOT
from .tasks import Task
from .waveform import MeasurementError

BENCH = "wireload"
SEEDS_BENCH = "wireload_seeds"
LOADS = (0.15e-15, 0.30e-15)
CORNERS = ("typ", "slow", "fast")

# The 0.30 fF runs and the seeds run at the start code that the 0.15 fF runs found, named here
# corner by corner (typ=8:193,slow=13:331), so that both loads are compared at one code.
START_VARIABLE = "WIRELOAD_START"

# the plan's distance from the worst seed's balance to a trim end, at either lock point
SEED_MARGIN = 6.0

# band edges of the output range and the shares of the schematic an extracted ring may run at
RANGE_HZ = (5.6e9, 6.4e9)
SHRINKS = (0.8, 0.6)
SHARE_POINTS = ((0, 0), (0, 511), (15, 0), (15, 511))


# configuration

def write_config(path, limits=ROOT / "signoff/tumiclk.limits.toml", minutes=100):
    """A sign-off configuration that adds the injection-path bench, with the model bench's cells.

    The residual and bandwidth rows are repeated on the bench's own figures, limits read from the
    locked file, so that signoff judges them at both loads.
    """
    try:
        config = tomllib.loads((ROOT / "signoff/tumiclk.toml").read_text())
        benches = {entry["name"]: entry for entry in config["bench"]}
        cells, seed_cells = benches["model"]["cell"], benches["seeds"]["cell"]
        rows = tomllib.loads(Path(limits).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the model and seeds benches or the limits: {error!r}") from error
    text = 'include = "signoff/tumiclk.toml"\n'
    for name, command, listed in ((BENCH, "injection", cells), (SEEDS_BENCH, "seeds", seed_cells)):
        text += f"""
[[bench]]
name = "{name}"
command = "python3 bench/wireload.py {command}"
cell = [{", ".join(f'"{cell}"' for cell in listed)}]
minutes = {minutes}
"""
    for figure_name in ("model.residual_pct", "model.bandwidth_mhz"):
        row = next((row for row in rows if row.get("figure") == figure_name), None)
        if row is None:
            raise MeasurementError(f"no row reads {figure_name} in {limits}")
        text += f'\n[[spec]]\nname = "{BENCH}_{row["name"]}"\nfigure = "{BENCH}.{figure_name.split(".")[1]}"\n'
        for key in ("min", "max"):
            if key in row:
                text += f"{key} = {row[key]!r}\n"
        if "unit" in row:
            text += f'unit = "{row["unit"]}"\n'
        text += f'about = "the {row["name"]} row on the wire-load study\'s injection path"\n'
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# the injection path

def base_code(text, corner):
    """(band, fine) that START_VARIABLE names for corner, or None where it names none."""
    found = None
    for item in filter(None, (part.strip() for part in text.split(","))):
        match = re.fullmatch(r"(\w+)=(\d+):(\d+)", item)
        if not match:
            raise MeasurementError(f"{START_VARIABLE} item {item!r} is not corner=band:fine")
        band, fine = int(match[2]), int(match[3])
        if not (0 <= band < ring.BANDS and 0 <= fine < ring.CODES):
            raise MeasurementError(f"{START_VARIABLE} item {item!r} is outside the bands or fine codes")
        if match[1] == corner:
            if found is not None:
                raise MeasurementError(f"{START_VARIABLE} names corner {corner} twice")
            found = (band, fine)
    return found


def named_code():
    """The (band, fine) that START_VARIABLE names for signoff's corner, or None."""
    return base_code(os.environ.get(START_VARIABLE, ""), os.environ.get("SIGNOFF_CORNER", "typ"))


def injection_main():
    """The model bench's injection path at the corner and load signoff sets.

    It is the model bench with its noise runs and tracking-lock runs left out, plus the ring at
    its start code, the base code. Where START_VARIABLE names a code for the corner, every run
    is made at that code.
    """
    named = named_code()

    def base_task(bench, start):
        base = (start.band, start.fine)
        return Task("base", (), lambda: (base, bench.frequencies([base], name="base_code")[base]))

    def report(results):
        (band, fine), hertz = results["base"]
        print(f"base_band = {band}")
        print(f"base_fine = {fine}")
        figure("base_ghz", hertz / 1e9, 7)

    model_bench.main(noise=False, tracking=False, extra=(base_task,), report=report,
                     default=ROOT / "build/wireload/injection", named=named)


def seeds_main():
    """The seeds bench at the corner and load signoff sets, at the code START_VARIABLE names for the corner."""
    model_bench.seeds_main(named=named_code(), default=ROOT / "build/wireload/seeds")


# reading the runs

class Run(NamedTuple):
    bench: str
    corner: str
    load: float          # F on every {cwire}
    folder: Path
    figures: dict        # name: value, the numbers the run printed
    failures: tuple      # the lines where it says what it could not measure


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"not measured|bench failed|^ring: ")


def read_figures(text):
    """(figures, failures) of a bench's printed lines: {name: value} and the lines that report a failure.

    A name printed twice with two values, or printed with something other than a finite number,
    is garbled and fails.
    """
    figures, failures = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and not FAILURE.search(line):
            name, word = match[1], match[2]
            try:
                value = float(word)
            except ValueError:
                raise MeasurementError(f"{name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{name} = {word} is not a finite number")
            if name in figures and figures[name] != value:
                raise MeasurementError(f"{name} is printed as {figures[name]} and as {value}")
            figures[name] = value
        elif FAILURE.search(line):
            failures.append(line.strip())
    return figures, tuple(failures)


def header_load(path):
    """The wire load the header sets, F."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    found = re.findall(r"^\s*\.param\s+cwire\s*=\s*(\S+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path} sets cwire {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: cwire = {found[0]!r} is not a number") from None


def read_run(folder, bench):
    """One run of a bench at one corner and load, from signoff's run folder CORNER_cwire_VALUE."""
    folder = Path(folder)
    match = re.fullmatch(r"(\w+?)_cwire_(\S+)", folder.name)
    if not match:
        raise MeasurementError(f"{folder} is not named CORNER_cwire_VALUE")
    load = header_load(folder / "header.spice")
    if not math.isclose(load, float(match[2]), rel_tol=1e-9):
        raise MeasurementError(f"{folder}: the header sets cwire = {load}, the folder's name {match[2]}")
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read the log of {folder}: {error}") from error
    figures, failures = read_figures(text)
    if "cpu_s" not in figures and not failures:
        failures = ("the run stopped before its last figure (no cpu_s)",)
    return Run(bench, match[1], load, folder, figures, failures)


def read_runs(out, bench, corners=CORNERS, loads=LOADS):
    """{(corner, load): Run} of every corner and load under signoff's output folder out."""
    found = {}
    parent = Path(out) / "spec" / bench
    for folder in sorted(parent.glob("*_cwire_*")):
        run = read_run(folder, bench)
        key = (run.corner, nearest_load(run.load, loads))
        if key in found:
            raise MeasurementError(f"two runs of {bench} at {key[0]} and {key[1] * 1e15:.2f} fF under {out}")
        found[key] = run
    missing = [(corner, load) for corner in corners for load in loads if (corner, load) not in found]
    if missing:
        listed = ", ".join(f"{corner} at {load * 1e15:.2f} fF" for corner, load in missing)
        raise MeasurementError(f"no run of {bench} under {parent} for {listed}")
    return found


def nearest_load(load, loads=LOADS):
    for candidate in loads:
        if math.isclose(load, candidate, rel_tol=1e-6):
            return candidate
    raise MeasurementError(f"a run at cwire = {load}, which is none of the study's loads")


def read_ring_table(path):
    """{(band, code): Hz} of a ring bench's ring.csv."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows or rows[0].strip() != "band,code,frequency_ghz":
        raise MeasurementError(f"{path} is not a ring table")
    table = {}
    for row in rows[1:]:
        try:
            band, code, ghz = row.split(",")
            table[int(band), int(code)] = float(ghz) * 1e9
        except ValueError:
            raise MeasurementError(f"{path}: garbled row {row!r}") from None
    if not table or not all(math.isfinite(hertz) and hertz > 0 for hertz in table.values()):
        raise MeasurementError(f"{path} holds no positive frequencies")
    return table


# figures of the study

def move(before, after):
    """(after - before, the same in % of before)."""
    for value in (before, after):
        if not math.isfinite(value):
            raise MeasurementError(f"no move from {before} to {after}")
    return after - before, (after - before) / abs(before) * 100 if before else math.nan


def share(before, after):
    """Frequency at the doubled load as a share of the frequency at the corner's own load."""
    if not (math.isfinite(before) and math.isfinite(after) and before > 0 and after > 0):
        raise MeasurementError(f"no share of {after} against {before}")
    return after / before


def coverage(low, high, factor, band=RANGE_HZ):
    """Share of band that a ring reaching low to high still covers when it runs at factor of that."""
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasurementError(f"a tuning range from {low} to {high}")
    if not 0 < factor <= 1:
        raise MeasurementError(f"a ring at {factor} of its schematic")
    covered = min(band[1], factor * high) - max(band[0], factor * low)
    return max(covered, 0.0) / (band[1] - band[0])


# the report

class Row(NamedTuple):
    bench: str
    name: str
    unit: str
    digits: int
    relative: bool = True   # the move also as a share of the first value


ROWS = (Row("ring", "low_ghz", "GHz", 3), Row("ring", "high_ghz", "GHz", 3),
        Row("ring", "fine_step_pct", "%", 5), Row("ring", "fine_span_pct", "%", 2),
        Row("ring", "overlap_of_span", "", 3),
        Row(BENCH, "beta_late", "", 3), Row(BENCH, "beta_late_5ps", "", 3), Row(BENCH, "beta_early_5ps", "", 3),
        Row(BENCH, "beta_small", "", 3),
        Row(BENCH, "bandwidth_mhz", "MHz", 2),
        Row(BENCH, "capture_early_ps", "ps", 2), Row(BENCH, "capture_late_ps", "ps", 2),
        Row(BENCH, "trim_step_ps", "ps", 3),
        Row(BENCH, "balance_rising", "codes", 2), Row(BENCH, "balance_margin_codes", "codes", 2),
        Row(BENCH, "residual_pct", "%", 4, relative=False),
        Row(SEEDS_BENCH, "balance_rising", "codes", 2), Row(SEEDS_BENCH, "balance_falling", "codes", 2),
        Row(SEEDS_BENCH, "balance_margin_codes", "codes", 2, relative=False))


def value(run, name):
    """A run's figure, or None where the run printed none or failed.

    A run that failed anywhere gives no figure at all, even those it printed before or beside the
    failure.
    """
    return None if run.failures else run.figures.get(name)


def number(value, digits):
    return "not measured" if value is None else f"{value:.{digits}f}"


def moved(before, after, digits, relative=True):
    if before is None or after is None:
        return "none"
    change, percent = move(before, after)
    if relative and math.isfinite(percent):
        return f"{change:+.{digits}f} ({percent:+.1f} %)"
    return f"{change:+.{digits}f}"


def table_lines(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def ring_shares(ring_runs, corner, points=SHARE_POINTS):
    """{(band, code): share} of the ring bench's two loads at corner, from their ring.csv tables."""
    before, after = (read_ring_table(ring_runs[corner, load].folder / "ring.csv") for load in LOADS)
    shares = {}
    for point in points:
        if point not in before or point not in after:
            raise MeasurementError(f"the ring tables at {corner} hold no band {point[0]} code {point[1]}")
        shares[point] = share(before[point], after[point])
    return shares


def start_share(runs, corner):
    """(band, fine, share) at the start code of the 0.15 fF run, both loads measured at that code."""
    before, after = runs[corner, LOADS[0]], runs[corner, LOADS[1]]
    codes = []
    for run in (before, after):
        band, fine, hertz = (value(run, name) for name in ("base_band", "base_fine", "base_ghz"))
        if None in (band, fine, hertz):
            return None
        codes.append((int(band), int(fine), hertz))
    if codes[0][:2] != codes[1][:2]:
        raise MeasurementError(f"at {corner} the two loads measured the ring at band {codes[0][0]} code {codes[0][1]} "
                               f"and band {codes[1][0]} code {codes[1][1]}")
    if (value(before, "start_band"), value(before, "start_fine")) != codes[0][:2]:
        raise MeasurementError(f"at {corner} the 0.15 fF run measured the ring off its own start code")
    return codes[0][0], codes[0][1], share(codes[0][2], codes[1][2])


def start_code(injection_runs, seeds_runs, corner):
    """(band, fine) of the 0.15 fF injection run at corner, which every other run there must share.

    None where a run printed no start code; a run at another code is an error of the study.
    """
    codes = {}
    for bench, runs in ((BENCH, injection_runs), (SEEDS_BENCH, seeds_runs)):
        for load in LOADS:
            band, fine = (value(runs[corner, load], name) for name in ("start_band", "start_fine"))
            if band is None or fine is None:
                return None
            codes[bench, load] = (int(band), int(fine))
    first = codes[BENCH, LOADS[0]]
    for (bench, load), code in codes.items():
        if code != first:
            raise MeasurementError(f"at {corner} the {bench} run at {load * 1e15:.2f} fF ran at band {code[0]} "
                                   f"code {code[1]}, the 0.15 fF {BENCH} run at band {first[0]} code {first[1]}")
    return first


def report(ring_runs, injection_runs, tree, seeds_runs, corners=CORNERS):
    """(lines, complete): the study's tables, and whether every run gave every figure.

    tree is tree_note's (commit, changes).
    """
    complete = True
    runs = {"ring": ring_runs, BENCH: injection_runs, SEEDS_BENCH: seeds_runs}
    commit, changes = tree
    lines = [f"Wire-load study, schematic runs on the tree of {commit}: the ring bench, the model bench's",
             f"injection path (bench {BENCH}) and the seeds bench (bench {SEEDS_BENCH}), each at cwire = 0.15 fF",
             "and 0.30 fF on every wire load. The injection path and the seeds run at the 0.15 fF start code."]
    if changes:
        lines.append(f"Files that differed from {commit}: {'; '.join(changes)}")
    lines.append("")

    for corner in corners:
        rows = []
        for row in ROWS:
            before, after = (value(runs[row.bench][corner, load], row.name) for load in LOADS)
            complete &= before is not None and after is not None
            name = f"{row.bench}.{row.name}" + (f" ({row.unit})" if row.unit else "")
            rows.append((name, number(before, row.digits), number(after, row.digits), moved(before, after, row.digits, row.relative)))
        lines += [f"{corner}", *table_lines(("figure", "0.15 fF", "0.30 fF", "move"), rows)]
        for bench in runs:
            for load in LOADS:
                run = runs[bench][corner, load]
                cpu = value(run, "cpu_s")
                lines.append(f"  run: {bench} bench, {corner}, {load * 1e15:.2f} fF, tree {commit}, "
                             f"{number(cpu, 0)} s of CPU, {run.folder}")
                complete &= not run.failures
                lines += [f"    failed: {failure}" for failure in run.failures]
        lines.append("")

    # one start code a corner, and the worst seed against the plan's distance to a trim end
    rows = []
    for corner in corners:
        code = start_code(injection_runs, seeds_runs, corner)
        complete &= code is not None
        margins = [value(seeds_runs[corner, load], "balance_margin_codes") for load in LOADS]
        verdict = ("not measured" if None in margins
                   else "met" if min(margins) >= SEED_MARGIN else "not met")
        rows.append((corner, "not measured" if code is None else f"band {code[0]} code {code[1]}",
                     *(number(margin, 2) for margin in margins), verdict))
    lines += [f"Worst seed's distance to a trim end over both lock points, at least {SEED_MARGIN:g} codes",
              *table_lines(("corner", "start code", "0.15 fF", "0.30 fF", "verdict"), rows), ""]

    # the ring at the doubled load against the corner's own
    rows = []
    for corner in corners:
        shares = ring_shares(ring_runs, corner)
        start = start_share(injection_runs, corner)
        complete &= start is not None
        rows.append((corner, *(f"{shares[point]:.5f}" for point in SHARE_POINTS),
                     "not measured" if start is None else f"{start[2]:.5f} (band {start[0]} code {start[1]})"))
    lines += ["Ring frequency at 0.30 fF as a share of that at 0.15 fF",
              *table_lines(("corner", *(f"band {band} code {code}" for band, code in SHARE_POINTS), "start code"),
                           rows), ""]

    # what an extracted ring would still cover
    rows = []
    for corner in corners:
        for load in LOADS:
            run = ring_runs[corner, load]
            low, high = value(run, "low_ghz"), value(run, "high_ghz")
            if low is None or high is None:
                rows.append((corner, f"{load * 1e15:.2f} fF", *["not measured"] * len(SHRINKS)))
                complete = False
                continue
            rows.append((corner, f"{load * 1e15:.2f} fF",
                         *(f"{coverage(low * 1e9, high * 1e9, factor) * 100:.1f} % ({factor * low:.3f} to "
                           f"{factor * high:.3f} GHz)" for factor in SHRINKS)))
    lines += [f"Share of {RANGE_HZ[0] / 1e9:.1f} to {RANGE_HZ[1] / 1e9:.1f} GHz covered by a ring at a share of "
              "the schematic's band ends",
              *table_lines(("corner", "load", *(f"at {factor}" for factor in SHRINKS)), rows)]
    return lines, complete


def tree_note(path):
    """(commit, changes): the commit the runs were made at and the files that differed from it.

    make wireload writes path with git rev-parse HEAD on its first line and git status below.
    """
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise MeasurementError(f"{path} does not start with a commit")
    return lines[0].strip()[:7], tuple(line.strip() for line in lines[1:] if line.strip())
