#!/usr/bin/env python3
"""Wire-load study: `wireload.py --config PATH`, `injection` or `seeds` (the benches), `--starts OUT` or `--report FOLDER`."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import wireload  # noqa: E402
from tumiclk.ngspice import yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

USAGE = ("usage: wireload.py --config PATH | injection | seeds | --starts INJECTION_OUT | --report FOLDER\n"
         "FOLDER holds tree.txt, ring/, injection-0.15/, injection-0.30/ and seeds/ as make wireload writes them")


def starts(out):
    """WIRELOAD_START for the 0.30 fF runs and the seeds: the start code of every corner's 0.15 fF run."""
    runs = wireload.read_runs(out, wireload.BENCH, loads=wireload.LOADS[:1])
    items = []
    for corner in wireload.CORNERS:
        run = runs[corner, wireload.LOADS[0]]
        band, fine = (wireload.value(run, name) for name in ("start_band", "start_fine"))
        if band is None or fine is None:
            raise MeasurementError(f"the 0.15 fF run at {corner} printed no start code")
        items.append(f"{corner}={int(band)}:{int(fine)}")
    return ",".join(items)


def report(folder):
    folder = Path(folder)
    tree = wireload.tree_note(folder / "tree.txt")
    ring = wireload.read_runs(folder / "ring", "ring")
    injection = {}
    for load, name in zip(wireload.LOADS, ("injection-0.15", "injection-0.30")):
        injection.update(wireload.read_runs(folder / name, wireload.BENCH, loads=(load,)))
    seeds = wireload.read_runs(folder / "seeds", wireload.SEEDS_BENCH)
    lines, complete = wireload.report(ring, injection, tree, seeds)
    print("\n".join(lines))
    if not complete:
        print("wire-load study incomplete: a run failed or left a figure out", file=sys.stderr)
    return 0 if complete else 1


def main(argv):
    try:
        if argv[1:2] == ["--config"] and len(argv) == 3:
            wireload.write_config(argv[2])
            return 0
        if argv[1:2] == ["--starts"] and len(argv) == 3:
            print(starts(argv[2]))
            return 0
        if argv[1:2] == ["--report"] and len(argv) == 3:
            return report(argv[2])
        if argv[1:] == ["injection"]:
            yield_to_loop()
            wireload.injection_main()
            return 0
        if argv[1:] == ["seeds"]:
            yield_to_loop()
            wireload.seeds_main()
            return 0
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        names = {"injection": wireload.BENCH, "seeds": wireload.SEEDS_BENCH}
        what = f"{names[argv[1]]} bench" if argv[1:] in (["injection"], ["seeds"]) else "wire-load study"
        print(f"{what} failed: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
