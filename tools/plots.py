#!/usr/bin/env python3
"""Datasheet plots from bench run folders: python3 tools/plots.py RING_FOLDER LOOP_FOLDER OUT_FOLDER."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import measure  # noqa: E402
from tumiclk.waveform import crossings, read_wrdata  # noqa: E402

N = 16


def tuning(ring_folder, out):
    rows = list(csv.DictReader(open(Path(ring_folder) / "ring.csv")))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((int(row["code"]), float(row["frequency_ghz"])) for row in rows
                        if int(row["band"]) == band and int(row["code"]) in (0, 511))
        if len(points) == 2:
            axis.plot([point[0] for point in points], [point[1] for point in points], color="C0", lw=1)
    axis.axhspan(5.6, 6.4, color="C1", alpha=0.15, label="5.6 to 6.4 GHz")
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Ring bands at fine codes 0 and 511, typ, schematic")
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(loop_folder, out, vdd=0.7):
    data = read_wrdata(Path(loop_folder) / "loop/probes.txt", ["ref_in", "clk_out", "xtop.x0", "i"])
    ref = crossings(data["t"], data["ref_in"], vdd / 2, "rise")
    edges = crossings(data["t"], data["clk_out"], vdd / 2, "rise")
    times, errors = measure.phase_error(edges, ref, N)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot((times - ref[0]) * 1e9, (errors - np.mean(errors[-8 * N:])) * 1e12, lw=0.8)
    axis.set_xlabel("time after the first reference edge (ns)")
    axis.set_ylabel("output phase error (ps)")
    axis.set_title("Transistor loop from a 20 ps error, typ, schematic")
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning(argv[0], out)
    lock(argv[1], out)


if __name__ == "__main__":
    main(sys.argv[1:])
