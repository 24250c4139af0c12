#!/usr/bin/env python3
"""Datasheet plots from bench run folders: python3 tools/plots.py --commit COMMIT RING LOOP MODEL OUT_FOLDER."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.loop import read_table  # noqa: E402


def run_title(commit, folder, bench):
    """'commit abc1234, model bench, typ' for a signoff run folder, which ends in BENCH/CORNER."""
    folder = Path(folder)
    if folder.parent.name != bench or not folder.name:
        raise SystemExit(f"{folder} is not a run folder of the {bench} bench (.../{bench}/CORNER)")
    return f"commit {commit}, {bench} bench, {folder.name}"


def checked_commit(commit):
    """The commit, which must be hexadecimal and, in a git checkout, known to it."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise SystemExit(f"commit {commit!r} is not a hexadecimal commit of 7 to 40 digits")
    if (ROOT / ".git").exists():
        found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}"],
                               capture_output=True, text=True)
        if found.returncode != 0:
            raise SystemExit(f"commit {commit} is not in this repository")
    return commit


def tuning(ring_folder, out, run):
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
    axis.set_title(f"Ring bands at fine codes 0 and 511, schematic\n{run}", fontsize=8)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(loop_folder, out, run):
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
    axis.set_title(f"Locked transistor loop from a {table['phase'][0] * 1e12:.0f} ps phase error\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def phase_noise(noise_folder, out, run):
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
    axis.set_title(f"Output phase noise by source over a cycle's edges, estimate from .noise and the ISF\n{run}",
                   fontsize=8)
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


CORNERS = ("typ", "slow", "fast")


def read_spur_curve(path):
    """(residuals in %, spurs in dBc) of a model bench's spur_residual.txt."""
    rows = Path(path).read_text().splitlines()
    if not rows or rows[0].split() != ["residual_pct", "spur_dbc"]:
        raise SystemExit(f"{path}: not a table of the spur against the residual")
    try:
        values = [tuple(float(field) for field in row.split()) for row in rows[1:] if row.strip()]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from error
    if len(values) < 2 or any(len(row) != 2 for row in values):
        raise SystemExit(f"{path}: expected two columns and two rows or more")
    return [row[0] for row in values], [row[1] for row in values]


def spur_runs(model_folder):
    """{corner: spur_residual.txt} of the model bench run given and of its other corners beside it."""
    folder = Path(model_folder)
    if not (folder / "spur_residual.txt").exists():
        raise SystemExit(f"{folder} has no spur_residual.txt, so the model bench there printed no spur curve")
    found = {corner: folder.parent / corner / "spur_residual.txt" for corner in CORNERS}
    found = {corner: path for corner, path in found.items() if path.exists()}
    found.setdefault(folder.name, folder / "spur_residual.txt")
    return found


def spur_residual(model_folder, out, commit):
    runs = spur_runs(model_folder)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for index, (corner, path) in enumerate(runs.items()):
        residuals, spurs = read_spur_curve(path)
        axis.plot(residuals, spurs, lw=1.2, color=f"C{index}", label=corner)
    for level, style in ((-35, "-"), (-40, "--")):
        axis.axhline(level, color="C3", lw=0.8, ls=style, label=f"{level} dBc")
    for edge in (-0.1, 0.1):
        axis.axvline(edge, color="0.6", lw=0.6, ls=":")
    axis.set_xlabel("residual of the free-running ring against 16 f_ref (%)")
    axis.set_ylabel("reference spur (dBc)")
    # The spur has a deep null where the drift cancels the pattern, which would squeeze the rest
    axis.set_ylim(-70, max(-15, axis.get_ylim()[1]))
    bench = Path(model_folder).parent.name
    axis.set_title(f"Model spur against the residual, pulse pattern of each corner's phase step\n"
                   f"commit {commit}, {bench} bench, {', '.join(runs)}", fontsize=8)
    axis.grid(True, lw=0.3, color="0.85")
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(out / "spur_residual.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit the runs were made at")
    parser.add_argument("ring")
    parser.add_argument("loop")
    parser.add_argument("model")
    parser.add_argument("out")
    options = parser.parse_args(argv)
    commit = checked_commit(options.commit)
    runs = {bench: run_title(commit, getattr(options, bench), bench) for bench in ("ring", "loop", "model")}
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(options.ring, out, runs["ring"])
    lock(options.loop, out, runs["loop"])
    phase_noise(options.model, out, runs["model"])
    spur_residual(options.model, out, commit)


if __name__ == "__main__":
    main(sys.argv[1:])
