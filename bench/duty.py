#!/usr/bin/env python3
"""Duty bench at the corner signoff gives: 8 mismatch seeds of the output buffer and detector, and duty_trim."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import duty  # noqa: E402
from tumiclk.configs import extra_bench  # noqa: E402
from tumiclk.loop import F_REF, Bench, child_cpu, config_cells  # noqa: E402
from tumiclk.ngspice import corner_header, yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

# the closed loop outside CI: the table run's length and a margin, as a bench of its own
LOOP_BENCH = "duty_loop"
LOOP_MINUTES = 150
LOOP_MARGIN = 16


def write_sweep(path, sweep):
    lines = ["code duty_pct diff_mv"]
    lines += [f"{code} {value * 100:.4f} {diff * 1e3:.4f}"
              for code, value, diff in zip(duty.CODES, sweep.duty, sweep.diff)]
    Path(path).write_text("\n".join(lines) + "\n")


def measure_seeds(folder, header, cells, vdd, start, t_ref, workers=duty.WORKERS):
    """Record of x2, {seed: Sweep}, {seed: {(chop, held): flip}} and {seed: Trim}, the die under duty.DIE."""
    began = child_cpu()
    rec = duty.record(folder / "x2", header, cells, vdd, start.band, start.fine, t_ref)
    copies = [duty.seeded(cells, seed) for seed in duty.SEEDS]
    die = duty.die(cells)
    (folder / "delvtrand.txt").write_text("".join(
        f"{duty.label(copy.seed)}: " + " ".join(f"{value * 1e3:.4f}" for value in copy.values) + " mV\n"
        for copy in (*copies, die)))

    # buffer sweeps, several seeds a deck, and the die in a deck of its own
    groups = [copies[index:index + duty.SEEDS_A_DECK] for index in range(0, len(copies), duty.SEEDS_A_DECK)]
    groups.append([die])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = pool.map(lambda item: duty.buffer_sweep(folder / f"buffer{item[0]}", header, cells, item[1], rec, vdd),
                         enumerate(groups))
        sweeps = {seed: sweep for part in parts for seed, sweep in part.items()}
    for seed, sweep in sweeps.items():
        write_sweep(folder / f"sweep_{duty.label(seed)}.txt", sweep)
    print(f"buffer_cpu_s = {child_cpu() - began:.0f}", flush=True)

    began = child_cpu()
    flips = duty.offsets(folder / "offset", header, cells, copies, vdd, t_ref, workers=workers, alone=[die])
    rows = [f"{duty.label(seed)} {chop} {held} {flip * 1e3:.3f}\n"
            for seed in (*duty.SEEDS, duty.DIE) for (chop, held), flip in flips[seed].items()]
    (folder / "flips.txt").write_text("copy chop held flip_mv\n" + "".join(rows))
    print(f"offset_cpu_s = {child_cpu() - began:.0f}", flush=True)

    image = duty.compile_trim(folder / "trim")
    trims = {seed: duty.trim(folder / "trim", image, sweeps[seed].diff, flips[seed], duty.label(seed))
             for seed in (*duty.SEEDS, duty.DIE)}
    return rec, sweeps, flips, trims


def copy_figures(seed, sweep, flips, trim):
    """Print one copy's figures under its label; (untrimmed, trimmed, up, down, balance) in % of duty."""
    name = duty.label(seed)
    slope = duty.duty_slope(sweep)
    before, after = duty.at_code(sweep, 0), duty.at_code(sweep, trim.code)
    balance = duty.balance(sweep)
    for chop in (0, 1):
        flip, hysteresis = duty.centre(flips, chop)
        print(f"{name}_offset_chop{chop}_mv = {flip * 1e3:.2f}")
        print(f"{name}_offset_chop{chop}_pct = {flip / slope * 100:.3f}")
        print(f"{name}_hysteresis_chop{chop}_mv = {hysteresis * 1e3:.2f}")
    print(f"{name}_code = {trim.code}")
    print(f"{name}_range_err = {trim.range_err}")
    print(f"{name}_duty_untrimmed_pct = {before * 100:.3f}")
    print(f"{name}_duty_trimmed_pct = {after * 100:.3f}")
    print(f"{name}_balance_pct = {balance * 100:.3f}")
    print(f"{name}_x2_error_mv = {sweep.node_error * 1e3:.3f}")
    print(f"{name}_mv_per_pct = {slope / 100 * 1e3:.3f}")
    return ((before - 0.5) * 100, (after - 0.5) * 100, (duty.at_code(sweep, 15) - before) * 100,
            (before - duty.at_code(sweep, -15)) * 100, (balance - 0.5) * 100)


def bench():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/duty")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    t_ref = 1 / F_REF
    cells = config_cells("duty")
    header = corner_header()

    began = child_cpu()
    start = Bench(folder, vdd, header=header, cells=cells).start_code()
    print(f"start_cpu_s = {child_cpu() - began:.0f}")
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}", flush=True)

    rec, sweeps, flips, trims = measure_seeds(folder, header, cells, vdd, start, t_ref)
    print(f"ring_period_ps = {rec.period * 1e12:.3f}")
    print(f"x2_source_ohms = {rec.ohms:.2f}")
    print(f"x2_load_peak_ua = {np.max(np.abs(rec.load)) * 1e6:.3f}")

    trimmed, untrimmed, up, down, balances = {}, {}, {}, {}, {}
    for seed in duty.SEEDS:
        untrimmed[seed], trimmed[seed], up[seed], down[seed], balances[seed] = copy_figures(
            seed, sweeps[seed], flips[seed], trims[seed])

    worst_seed, error = duty.worst(trimmed)
    print(f"worst_seed = {worst_seed}")
    print(f"error_pct = {error:.3f}")
    print(f"worst_untrimmed_seed = {duty.worst(untrimmed)[0]}")
    print(f"untrimmed_error_pct = {duty.worst(untrimmed)[1]:.3f}")
    print(f"worst_balance_seed = {duty.worst(balances)[0]}")
    print(f"balance_error_pct = {duty.worst(balances)[1]:.3f}")
    print(f"range_up_pct = {duty.least(up)[1]:.3f}")
    print(f"range_dn_pct = {duty.least(down)[1]:.3f}")
    print(f"range_errors = {sum(trims[seed].range_err for seed in duty.SEEDS)}")

    # the die's own row
    _, die_error, die_up, die_down, _ = copy_figures(duty.DIE, sweeps[duty.DIE], flips[duty.DIE], trims[duty.DIE])
    print(f"{duty.DIE}_range_up_pct = {die_up:.3f}")
    print(f"{duty.DIE}_range_dn_pct = {die_down:.3f}")
    print(f"{duty.DIE}_error_pct = {abs(die_error):.3f}")
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")


def chosen_seed(value, errors):
    """DUTY_SEED where it is set (a seed number or the die's name), else the seed furthest from 50 % after trim."""
    if not value:
        return duty.worst(errors)[0]
    if value == duty.DIE:
        return duty.DIE
    try:
        seed = int(value)
    except ValueError:
        raise MeasurementError(f"DUTY_SEED={value!r} is neither a seed number nor {duty.DIE}") from None
    if seed not in duty.SEEDS:
        raise MeasurementError(f"DUTY_SEED={seed} is not one of the bench's seeds {duty.SEEDS}")
    return seed


def loop():
    """The closed duty loop at this corner for the duty bench's worst seed there."""
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/duty-loop")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    t_ref = 1 / F_REF
    cells = config_cells("duty")
    header = corner_header()

    # The duty bench's own measurement runs again here, one simulation at a time, so three corners
    # side by side hold three simulations.
    start = Bench(folder, vdd, header=header, cells=cells).start_code()
    rec, sweeps, flips, trims = measure_seeds(folder / "bench", header, cells, vdd, start, t_ref, workers=1)
    errors = {seed: duty.at_code(sweeps[seed], trims[seed].code) - 0.5 for seed in duty.SEEDS}
    seed = chosen_seed(os.environ.get("DUTY_SEED"), errors)
    trim = trims[seed]
    print(f"copy = {duty.label(seed)}")
    print(f"bench_code = {trim.code}")
    print(f"bench_range_err = {trim.range_err}")
    print(f"bench_duty_pct = {duty.at_code(sweeps[seed], trim.code) * 100:.3f}")
    print(f"bench_cycles = {trim.cycles}", flush=True)

    cycles = trim.cycles + LOOP_MARGIN
    before = child_cpu()
    copy = duty.die(cells) if seed == duty.DIE else duty.seeded(cells, seed)
    result = duty.closed_loop(folder / "loop", header, cells, copy, rec, vdd, t_ref, cycles)
    print(f"cycles = {cycles}")
    print(f"done = {result.done}")
    print(f"done_ns = {result.done_at * 1e9:.2f}" if result.done else "done_ns = none")
    print(f"code = {result.code}")
    print(f"range_err = {result.range_err}")
    print(f"duty_end_pct = {result.duty * 100:.3f}")
    print(f"bench_duty_at_code_pct = {duty.at_code(sweeps[seed], result.code) * 100:.3f}")
    print(f"loop_cpu_s = {child_cpu() - before:.0f}")
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if not result.done:
        raise MeasurementError(f"duty_trim did not finish in {cycles} reference cycles on transistors")


def main(argv):
    if argv[1:2] == ["--config"] and len(argv) == 3:
        try:
            extra_bench(argv[2], LOOP_BENCH, "python3 bench/duty.py loop", LOOP_MINUTES, cells_of="duty")
        except (MeasurementError, OSError) as error:
            print(f"duty-loop configuration failed: {error}", file=sys.stderr)
            return 1
        return 0
    if argv[1:] not in ([], ["loop"]):
        print("usage: duty.py [loop | --config PATH]", file=sys.stderr)
        return 2
    yield_to_loop()
    try:
        loop() if argv[1:] == ["loop"] else bench()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
