#!/usr/bin/env python3
"""Locked transistor loop with the fine code dithered across the 255 to 256 carry, against the code held."""

import math
import multiprocessing
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.configs import extra_bench  # noqa: E402
from tumiclk import loop  # noqa: E402
from tumiclk import measure  # noqa: E402
from tumiclk.waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

TARGET = 6.4e9
N = 16
LOW = 255
HIGH = 256
HALF = 8
TAIL = 16
PROBE_BANDS = (2, 13)
BANDS = 16


def wrapper_config(path):
    """A sign-off configuration that adds the dither bench, with the loop bench's cells."""
    extra_bench(path, "dither", "python3 bench/dither.py", 180)


# band and reference

def band_ratio(probes):
    """Frequency ratio of one band to the next, from mid-scale at two bands."""
    (low, f_low), (high, f_high) = sorted((band, hertz) for (band, _), hertz in probes.items())
    if high == low or f_low <= 0 or f_high <= f_low:
        raise MeasurementError(f"band {high} at {f_high:.4e} Hz is not faster than band {low} at {f_low:.4e} Hz")
    return low, f_low, (f_high / f_low) ** (1 / (high - low))


def candidate_bands(probes, count=2, target=TARGET):
    """The bands whose mid-scale frequency is predicted nearest target."""
    low, f_low, ratio = band_ratio(probes)
    distance = {band: abs(math.log(f_low * ratio ** (band - low) / target)) for band in range(BANDS)}
    return sorted(sorted(distance, key=distance.get)[:count])


def carry_band(table, target=TARGET):
    """Band whose codes LOW and HIGH lie nearest target, and the reference at 1/N of their mean."""
    bands = sorted({band for band, _ in table})
    missing = [(band, code) for band in bands for code in (LOW, HIGH) if (band, code) not in table]
    if not bands or missing:
        raise MeasurementError(f"no frequency at {missing or 'any band'}")
    for band in bands:
        if not table[band, HIGH] > table[band, LOW] > 0:
            raise MeasurementError(f"band {band}: code {HIGH} is not faster than code {LOW}")
    mean = {band: 0.5 * (table[band, LOW] + table[band, HIGH]) for band in bands}
    band = min(bands, key=lambda candidate: abs(math.log(mean[candidate] / target)))
    if abs(mean[band] / target - 1) > 0.05:
        raise MeasurementError(f"band {band} runs at {mean[band] / 1e9:.4f} GHz at code {LOW}.5, "
                               f"more than 5 % from {target / 1e9:.1f} GHz")
    return band, mean[band] / N


# per-cycle analysis

def tail_rows(table, tail=TAIL):
    """Phase error in s and the code of the cycle before each of the last tail pulses."""
    rows = np.asarray([(error, fine) for _, _, error, fine, _ in table], dtype=float)
    if rows.ndim != 2 or rows.shape[0] < tail + 1:
        raise MeasurementError(f"{rows.shape[0] if rows.ndim == 2 else 0} cycles, need {tail + 1} or more")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError("non-finite phase error or code")
    return rows[-tail:, 0], rows[-tail - 1:-1, 1].astype(int)


def alternation(phase, labels):
    """Phase error of the labelled cycles minus the others, with a quadratic trend taken out.

    The loop may still be settling in the tail, so the trend is fitted together with the step
    between the two kinds of cycle.
    """
    phase = np.asarray(phase, dtype=float)
    labels = np.asarray(labels, dtype=bool)
    if phase.shape != labels.shape or phase.size < 6:
        raise MeasurementError(f"{phase.size} phase errors and {labels.size} labels, need six or more of each")
    if not np.all(np.isfinite(phase)):
        raise MeasurementError("non-finite phase error")
    if labels.sum() < 2 or (~labels).sum() < 2:
        raise MeasurementError("fewer than two cycles of each kind")
    k = np.arange(phase.size) - (phase.size - 1) / 2
    columns = np.column_stack([np.ones_like(k), k, k * k, labels - 0.5])
    solution, *_ = np.linalg.lstsq(columns, phase, rcond=None)
    return float(solution[3])


def expected_ripple(f_low, f_high, t_ref, beta):
    """Phase error after a HIGH cycle minus after a LOW one, from the two codes' drift alone.

    With the code alternating, e[k+1] = (1 - beta) e[k] + d[k], and each cycle drifts by
    d = -+step Tref / 2 against the mean frequency. The error then alternates by
    step Tref / (2 - beta), earlier after the faster code, which is HIGH.
    """
    step = (f_high - f_low) / (0.5 * (f_low + f_high))
    return -step * t_ref / (2 - beta)


def carry_kick(measured, expected, beta):
    """Phase kick at each carry, positive when stepping up pushes the edge late.

    A late f8 does that, since the low bits add their capacitors before f8 takes its own out.
    """
    return (measured - expected) * (2 - beta) / 2


def table_columns(table):
    """Phase error in s and fine code of every row of a loop table."""
    rows = np.asarray([(error, fine) for _, _, error, fine, _ in table], dtype=float)
    if rows.ndim != 2 or rows.shape[0] < 3 or not np.all(np.isfinite(rows)):
        raise MeasurementError("a loop table needs three finite rows or more")
    return rows[:, 0], rows[:, 1].astype(int)


def held_model(low_table, high_table):
    """(a, b_low, b_high) of e[k+1] = a e[k] + b, fitted to both held runs together."""
    columns, targets = [], []
    for index, table in enumerate((low_table, high_table)):
        phase, _ = table_columns(table)
        for before, after in zip(phase[:-1], phase[1:]):
            columns.append([before, index == 0, index == 1])
            targets.append(after)
    (a, b_low, b_high), *_ = np.linalg.lstsq(np.array(columns, dtype=float), np.array(targets), rcond=None)
    if not 0 < a < 1:
        raise MeasurementError(f"the held runs do not settle (ratio {a:.3f} a cycle)")
    return float(a), float(b_low), float(b_high)


def residuals(table, model):
    """What each cycle adds to the phase error beyond the held runs' model, in s, and its carry.

    Row k is the cycle from pulse k to pulse k + 1. The carry is +1 where the code stepped up
    from the cycle before, -1 where it stepped down and 0 otherwise.
    """
    a, b_low, b_high = model
    phase, fine = table_columns(table)
    if not set(fine) <= {LOW, HIGH}:
        raise MeasurementError(f"codes {sorted(set(fine))}, expected {LOW} and {HIGH} only")
    drive = np.where(fine[:-1] == HIGH, b_high, b_low)
    extra = phase[1:] - a * phase[:-1] - drive
    carry = np.concatenate(([0], np.sign(np.diff(fine[:-1]))))
    return extra, carry.astype(int)


def carry_kicks(extra, carry, tail=TAIL):
    """Mean extra phase in the last tail cycles after a step up, after a step down, and with no carry."""
    extra, carry = np.asarray(extra)[-tail:], np.asarray(carry)[-tail:]
    means = []
    for kind in (1, -1, 0):
        chosen = extra[carry == kind]
        means.append(float(chosen.mean()) if chosen.size else math.nan)
    if math.isnan(means[0]) or math.isnan(means[1]):
        raise MeasurementError(f"no carry both ways in the last {tail} cycles")
    return means


def half_rate_spur(out_edges, ref_edges, n, last_cycles=TAIL):
    """Sidebands at odd multiples of half the reference rate, worst in dBc, and the levels.

    The output error is folded over two reference cycles, as measure.spur_dbc folds it over one.
    A line through the means of whole folds is taken out first, so that the last of the settling
    does not leak into the fold's fundamental while a reference-rate pattern leaves it level.
    """
    if last_cycles % 2 or last_cycles < 4:
        raise MeasurementError(f"the fold needs an even number of cycles, 4 or more, got {last_cycles}")
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size < last_cycles + 1:
        raise MeasurementError(f"{ref.size} reference edges, fewer than {last_cycles + 1}")
    ref = ref[-(last_cycles + 1):]
    _, errors = measure.phase_error(out_edges, ref, n)

    # Edges are consecutive, so the edge count gives the position within two reference cycles.
    fold = 2 * n
    blocks = errors.size // fold
    if blocks < 2:
        raise MeasurementError(f"{errors.size} output edges in {last_cycles} reference cycles")
    errors = errors[:blocks * fold].reshape(blocks, fold)
    slope, intercept = np.polyfit(np.arange(blocks), errors.mean(axis=1), 1)
    place = np.arange(blocks)[:, None] + (np.arange(fold) - (fold - 1) / 2) / fold
    pattern = (errors - intercept - slope * place).mean(axis=0)
    out_period = np.mean(np.diff(ref)) / n

    harmonics = np.arange(1, n, 2)
    rotation = np.exp(-2j * np.pi * np.outer(harmonics, np.arange(fold)) / fold)
    amplitude = 2 / fold * np.abs(rotation @ pattern)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.pi * amplitude / out_period)
    return float(levels.max()), levels


def write_ripple(path, table, model=None):
    """Per-cycle table of a run: phase error, code, the code before, and the extra phase if modelled."""
    phase, fine = table_columns(table)
    lines = ["cycle phase_ps fine fine_before extra_ps"]
    for index, (cycle, _, error, code, _) in enumerate(table):
        before = fine[index - 1] if index else -1
        extra = "-"
        if model is not None and index + 1 < len(table) and code in (LOW, HIGH):
            a, b_low, b_high = model
            extra = f"{(phase[index + 1] - a * error - (b_high if code == HIGH else b_low)) * 1e12:.3f}"
        lines.append(f"{cycle} {error * 1e12:.3f} {code} {before} {extra}")
    Path(path).write_text("\n".join(lines) + "\n")


# runs

def run_loop(bench, arguments):
    return bench.loop(**arguments)


def figures_of(name, run, folder, vdd, hold):
    """The run's figures as (name, value) pairs; raises if the codes did not do what was asked."""
    phase, before = tail_rows(run.table)
    codes = sorted(set(before))
    if hold is None:
        if codes != [LOW, HIGH]:
            raise MeasurementError(f"{name}: codes {codes} in the last {TAIL} cycles, expected {LOW} and {HIGH}")
    elif codes != [hold]:
        raise MeasurementError(f"{name}: codes {codes} in the last {TAIL} cycles, held at {hold}")

    data = read_wrdata(folder / name / "probes.txt", loop.PROBES + ["i"])
    ref = crossings(data["t"], data["ref_in"], vdd / 2, "rise")
    out = crossings(data["t"], data["clk_out"], vdd / 2, "rise")
    worst, _ = half_rate_spur(out, ref, N)

    odd = np.arange(TAIL) % 2 == 1
    figures = [("start_phase_ps", run.start_phase * 1e12),
               ("settle_cycles", run.settle),
               ("lock_end", run.lock),
               ("phase_mean_ps", phase.mean() * 1e12),
               ("phase_pp_ps", np.ptp(phase) * 1e12),
               ("odd_even_ps", alternation(phase, odd) * 1e12),
               ("lock_error_ps", run.lock_error * 1e12),
               ("spur_dbc", run.spur.worst_dbc),
               ("spur_harmonic", run.spur.worst_harmonic),
               ("half_rate_spur_dbc", worst),
               ("dj_pp_ps", run.dj * 1e12),
               ("power_mw", run.power * 1e3),
               ("loop_cpu_s", run.cpu)]
    if hold is None:
        figures += [("high_share", float(np.mean(before == HIGH))),
                    ("carries", int(np.sum(before[1:] != before[:-1]))),
                    ("ripple_ps", alternation(phase, before == HIGH) * 1e12)]
    return [(f"{name}_{label}", value) for label, value in figures]


def main():
    started = time.process_time() + loop.child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/dither")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = loop.Bench(folder, vdd)

    # band nearest the target at the carry
    probes = bench.frequencies([(band, HIGH) for band in PROBE_BANDS], name="bands")
    candidates = candidate_bands(probes)
    table = bench.frequencies([(band, code) for band in candidates for code in (LOW, HIGH)], name="carry")
    band, f_ref = carry_band(table)
    t_ref = 1 / f_ref
    f_low, f_high = table[band, LOW], table[band, HIGH]
    eps = f_low / (N * f_ref) - 1
    for candidate in candidates:
        for code in (LOW, HIGH):
            print(f"band{candidate}_code{code}_ghz = {table[candidate, code] / 1e9:.5f}")
    print(f"band = {band}")
    print(f"carry_step_pct = {(f_high - f_low) / (N * f_ref) * 100:.4f}")
    print(f"f_ref_mhz = {f_ref / 1e6:.4f}")
    print(f"eps_low_pct = {eps * 100:.4f}")

    # one phase step at the low code, shared by every run
    step = bench.phase_step(band, LOW, eps, f_ref=f_ref)
    print(f"beta = {step.beta:.4f}")
    print(f"neutral_ps = {step.neutral * 1e12:.2f}")
    print(f"dly = {step.dly}")

    cycles = loop.cycles_to_settle(step.beta) + loop.SETTLE_MARGIN + loop.TAIL
    print(f"cycles = {cycles}")
    common = dict(band=band, frac=HALF, dly=step.dly, step=step, cycles=cycles, f_ref=f_ref)
    plan = {"dither": (None, dict(common, fine=LOW, name="dither")),
            f"held{LOW}": (LOW, dict(common, fine=LOW, hold=True, name=f"held{LOW}")),
            f"held{HIGH}": (HIGH, dict(common, fine=HIGH, hold=True, name=f"held{HIGH}"))}
    runs, failed = {}, []
    with ProcessPoolExecutor(max_workers=len(plan), mp_context=multiprocessing.get_context("fork")) as pool:
        futures = {name: pool.submit(run_loop, bench, arguments) for name, (_, arguments) in plan.items()}
        for name, future in futures.items():
            try:
                runs[name] = future.result()
            except (MeasurementError, subprocess.SubprocessError, OSError) as error:
                print(f"{name}: {error}", file=sys.stderr)
                failed.append(name)

    figures = {}
    for name, run in runs.items():
        try:
            figures[name] = dict(figures_of(name, run, folder, vdd, plan[name][0]))
        except MeasurementError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        for label, value in figures[name].items():
            print(f"{label} = {value:.4f}" if isinstance(value, float) else f"{label} = {value}")

    # the faster code rests earlier, by step Tref / beta
    low, high = f"held{LOW}", f"held{HIGH}"
    if low in figures and high in figures:
        held_step = figures[high][f"{high}_phase_mean_ps"] - figures[low][f"{low}_phase_mean_ps"]
        print(f"held_step_ps = {held_step:.4f}")
        print(f"expected_held_step_ps = {-(f_high - f_low) / (N * f_ref) * t_ref / step.beta * 1e12:.4f}")

    # the dither against the two held runs
    model = None
    if low in runs and high in runs:
        try:
            model = held_model(runs[low].table, runs[high].table)
            print(f"held_ratio = {model[0]:.4f}")
        except MeasurementError as error:
            print(f"held runs: {error}", file=sys.stderr)
            failed.append("held model")
    for name, run in runs.items():
        write_ripple(folder / name / "ripple.txt", run.table, model)
    if "dither" in figures:
        ripple = figures["dither"]["dither_ripple_ps"] * 1e-12
        expected = expected_ripple(f_low, f_high, t_ref, step.beta)
        print(f"expected_ripple_ps = {expected * 1e12:.4f}")
        print(f"alternating_kick_ps = {carry_kick(ripple, expected, step.beta) * 1e12:.4f}")
    if "dither" in figures and model is not None:
        try:
            up, down, still = carry_kicks(*residuals(runs["dither"].table, model))
        except MeasurementError as error:
            print(f"dither: {error}", file=sys.stderr)
            failed.append("dither kicks")
        else:
            print(f"kick_up_ps = {up * 1e12:.4f}")
            print(f"kick_down_ps = {down * 1e12:.4f}")
            if math.isnan(still):
                print(f"no cycle without a carry in the last {TAIL}", file=sys.stderr)
            else:
                print(f"kick_none_ps = {still * 1e12:.4f}")

    print(f"cpu_s = {time.process_time() + loop.child_cpu() - started:.0f}")
    if failed:
        raise MeasurementError(f"no figures from {', '.join(failed)}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--config"] and len(sys.argv) == 3:
            wrapper_config(sys.argv[2])
        else:
            main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"dither bench failed: {error}", file=sys.stderr)
        sys.exit(1)
