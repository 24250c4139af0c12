#!/usr/bin/env python3
"""Datasheet plots from bench run folders: python3 tools/plots.py RING LOOP NOISE OUT_FOLDER."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.loop import read_table  # noqa: E402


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


def lock(loop_folder, out):
    folder = Path(loop_folder)
    table = read_table(folder / "loop/cycles.txt")
    time = (table["time"] - table["time"][0]) * 1e9
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot(time, table["phase"] * 1e12, "o-", ms=3, lw=0.8, color="C0")
    axis.axhline(0, color="0.6", lw=0.6)
    axis.set_xlabel("time after the first reference edge (ns)")
    axis.set_ylabel("x0 phase before each pulse (ps)", color="C0")
    fine = axis.twinx()
    fine.step(time, table["fine"], where="post", color="C1", lw=0.8)
    fine.set_ylabel("fine code from the logic", color="C1")
    fine.yaxis.get_major_locator().set_params(integer=True)
    try:
        name = folder.resolve().relative_to(ROOT)
    except ValueError:
        name = folder
    axis.set_title(f"Locked transistor loop from a {table['phase'][0] * 1e12:.0f} ps phase error\n{name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def run_name(folder):
    try:
        return Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        return Path(folder)


def phase_noise(noise_folder, out):
    path = Path(noise_folder) / "phase_noise.txt"
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    values = [[float(field) for field in row] for row in rows[1:]]
    frequency = [row[0] for row in values]
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for index, name in enumerate(names, start=1):
        style = dict(color="k", lw=1.6) if name == "total" else dict(lw=0.9)
        if name == "ring_free":
            style = dict(color="0.6", lw=0.8, ls="--")
        axis.semilogx(frequency, [row[index] for row in values], label=name.replace("_", " "), **style)
    axis.set_xlabel("offset from 6.4 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, typ, model estimate from .noise and the ISF\n{run_name(noise_folder)}",
                   fontsize=8)
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    out = Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    tuning(argv[0], out)
    lock(argv[1], out)
    phase_noise(argv[2], out)


if __name__ == "__main__":
    main(sys.argv[1:])
