#!/usr/bin/env python3
"""Ring bench: band ends, fine carries of the end bands, and the tuning figures."""

import csv
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import ring  # noqa: E402
from tumiclk.ngspice import yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

END_BANDS = (0, ring.BANDS - 1)
# transients side by side; a fixed count, so that the split of the settings, and with it every
# figure, is the same on any machine
WORKERS = 2


def settings():
    """Every (band, code) the figures need, in the order they are simulated."""
    fine = ring.CARRY_CODES + [ring.CODES - 1]
    rows = [(END_BANDS[0], code) for code in fine]
    rows += [(band, code) for band in range(1, ring.BANDS - 1) for code in (0, ring.CODES - 1)]
    rows += [(END_BANDS[1], code) for code in fine]
    return rows


def main():
    yield_to_loop()
    start_cpu = time.process_time() + ring.child_cpu_seconds()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/ring")
    folder.mkdir(parents=True, exist_ok=True)
    runs = ring.split(settings(), WORKERS)
    table, errors = ring.simulate_runs(folder, runs, WORKERS)
    for error in errors:
        print(f"ring: {error}", file=sys.stderr)

    with open(folder / "ring.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "frequency_ghz"])
        for (band, code), hertz in sorted(table.items()):
            writer.writerow([band, code, f"{hertz / 1e9:.7f}"])

    figures = [
        ("low_ghz", lambda: ring.lookup(table, END_BANDS[0], 0) / 1e9),
        ("high_ghz", lambda: ring.lookup(table, END_BANDS[1], ring.CODES - 1) / 1e9),
        ("fine_step_pct", lambda: ring.fine_step_pct(table, END_BANDS)),
        ("fine_span_pct", lambda: ring.fine_span_pct(table)),
        ("overlap_of_span", lambda: ring.overlap_of_span(table)),
    ]
    failed = bool(errors)
    for name, figure in figures:
        try:
            value = figure()
        except MeasurementError as error:
            print(f"{name}: not measured ({error})", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:.6g}")

    cpu = time.process_time() + ring.child_cpu_seconds() - start_cpu
    print(f"cpu_s = {cpu:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
