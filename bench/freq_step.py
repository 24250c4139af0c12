#!/usr/bin/env python3
"""Frequency step: the locked transistor loop started off its tracked code on each side, against the model."""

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
from tumiclk import cosim, model, phase_step  # noqa: E402
from tumiclk.loop import (F_REF, N, PHASES, SETTLE_MARGIN, TAIL, Bench, child_cpu, code_drift,  # noqa: E402
                          cycles_to_settle, injection_table, measured_pulse, model_calibration, model_params,
                          print_code, settling_error_pct)
from tumiclk.model import Injection, settling_time  # noqa: E402
from tumiclk.model_bench import disturbance, model_spur, settled_cycles  # noqa: E402
from tumiclk.ngspice import without_waiting, yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError, crossings  # noqa: E402

# ring frequency against the tracked code's, in %
OFFSET_PCT = 0.08
SIDES = {"up": OFFSET_PCT, "down": -OFFSET_PCT}
REST_CYCLES = (8, 16)
PULSE_WORKERS = 3


def wrapper_config(path):
    """A sign-off configuration that adds the frequency-step bench, with the loop bench's cells."""
    extra_bench(path, "freq_step", "python3 bench/freq_step.py", 150)


def offset_code(ring, band, code, offset_pct):
    """(fine, frac) nearest the code at which the ring runs offset_pct % faster than at code.

    The ring's period is linear in the code between its measured ones, so the code is solved on
    that line and rounded to sixteenths.
    """
    if not math.isfinite(offset_pct) or abs(offset_pct) >= 10:
        raise MeasurementError(f"an offset of {offset_pct} %")
    wanted = ring.period(band, code) / (1 + offset_pct / 100)
    slope = ring.period(band, code + 1) - ring.period(band, code)
    if not slope < 0:
        raise MeasurementError("a higher fine code does not shorten the ring's period")
    sixteenths = round(16 * (code + (wanted - ring.period(band, code)) / slope))
    fine, frac = divmod(sixteenths, 16)
    if not 0 <= fine < 511:
        raise MeasurementError(f"the offset code {sixteenths / 16:.4f} is beyond the fine range")
    return int(fine), int(frac)


def rest_phase(errors, cycles):
    """Mean phase error over the last cycles of a run, s."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or not np.all(np.isfinite(errors[-cycles:])):
        raise MeasurementError(f"{errors.size} phase errors, need {cycles} finite ones at the end")
    return float(errors[-cycles:].mean())


def ring_code(trace, tail=TAIL):
    """Mean code fine + frac / 16 the model's logic held over the last tail cycles of a run."""
    codes = np.asarray(trace["fine"], dtype=float) + np.asarray(trace["frac"], dtype=float) / 16
    if codes.size < tail:
        raise MeasurementError(f"{codes.size} cycles in the model's run, fewer than {tail}")
    return float(codes[-tail:].mean())


def pattern_of(step, vdd):
    """The pulse's pattern from the phase step's run, carried to its rest point, as the model bench takes it."""
    data, sources = step.run.data, step.run.sources
    period = step.trajectory[1]
    rising = crossings(data["t"], data["x0"], vdd / 2, "rise")
    settling = phase_step.arrivals(rising, sources, step.centre, period) - step.settled
    return disturbance(rising, sources, settled_cycles(len(sources)), step.neutral, period, settling)


def loop_run(bench, band, fine, frac, dly, step, cycles):
    return bench.loop(band, fine, frac, dly, step, cycles)


class Log:
    """Figures of one side, printed with the side's name in front and kept in its own folder."""

    def __init__(self, name, folder):
        self.name = name
        self.path = Path(folder) / "figures.txt"
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text("")

    def line(self, text):
        print(f"{self.name}_{text}", flush=True)
        with open(self.path, "a") as handle:
            handle.write(text + "\n")

    def figure(self, name, value, digits):
        if not math.isfinite(value):
            raise MeasurementError(f"{self.name} {name} is {value}, not a number")
        self.line(f"{name} = {value:.{digits}f}")

    def missing(self, names, reason):
        text = f"not measured: {names}, because {reason}"
        print(f"{self.name} {text}", flush=True)
        print(f"{self.name} {text}", file=sys.stderr, flush=True)
        with open(self.path, "a") as handle:
            handle.write(text + "\n")


def compare(log, folder, start, step, code, offset, result, measured, pattern, beta):
    """Rest phase, spur and settling of one side's loop run against the model from the same start."""
    band, fine, frac, dly = offset
    period = step.trajectory[1]
    errors, shifts = injection_table(measured, period)
    lines = ["error_ps shift_ps"] + [f"{e * 1e12:.3f} {g * 1e12:.3f}" for e, g in zip(errors, shifts)]
    (folder / "injection.txt").write_text("\n".join(lines) + "\n")
    params = model_params(start, step, injection=Injection(beta, period, errors, shifts))

    tracked = code["fine"] + code["frac"] / 16
    log.figure("offset_pct", (params.ring.frequency(band, fine + frac / 16) / params.ring.frequency(band, tracked)
                              - 1) * 100, 4)
    log.figure("residual_model_pct", (params.ring.frequency(band, fine + frac / 16) / (N * params.f_ref) - 1) * 100,
               4)

    loop_errors = [row[2] for row in result.table]
    trace = model_settling_trace(folder / "model", params, band, fine, frac, dly, result.start_phase,
                                 len(loop_errors))
    model_errors = trace["error"]
    log.figure("start_phase_ps", result.start_phase * 1e12, 2)
    for cycles in REST_CYCLES:
        log.figure(f"rest{cycles}_loop_ps", rest_phase(loop_errors, cycles) * 1e12, 3)
        log.figure(f"rest{cycles}_model_ps", rest_phase(model_errors, cycles) * 1e12, 3)
    log.figure("rest_linear_ps", model.lock_error(beta, model.epsilon(params, band, fine + frac / 16)) * 1e12, 3)

    log.figure("spur_loop_dbc", result.spur.worst_dbc, 2)
    log.line(f"spur_loop_harmonic = {result.spur.worst_harmonic}")
    log.figure("code_drift_loop_codes", code_drift(result.table, fine, frac), 3)
    held = ring_code(trace)
    log.figure("code_drift_model_codes", held - (fine + frac / 16), 3)
    if isinstance(pattern, MeasurementError):
        log.missing("spur_model_dbc", pattern)
    else:
        log.figure("spur_model_dbc", model_spur(pattern, model.epsilon(params, band, held)).worst_dbc, 2)
    log.figure("lock_error_ps", result.lock_error * 1e12, 3)

    for name, values in (("loop", loop_errors), ("model", model_errors)):
        try:
            log.figure(f"settling_{name}_cycles", settling_time(values, TAIL), 3)
        except MeasurementError as error:
            log.missing(f"settling_{name}_cycles", error)
    try:
        log.figure("settling_error_pct", settling_error_pct(model_errors, loop_errors), 2)
    except MeasurementError as error:
        log.missing("settling_error_pct", error)

    rows = ["cycle loop_ps model_ps"] + [f"{k} {a * 1e12:.3f} {b * 1e12:.3f}"
                                        for k, (a, b) in enumerate(zip(loop_errors, model_errors))]
    (folder / "phase.txt").write_text("\n".join(rows) + "\n")


def model_settling_trace(folder, params, band, fine, frac, dly, start_phase, cycles):
    """tumiclk.loop.model_settling's run, the whole trace kept for the codes the logic held."""
    start = cosim.Start(override=True, band=band, fine=fine, frac=frac, dly=dly, locked=True, error=start_phase)
    trace = cosim.run(folder, params, start, cycles)
    if len(trace["error"]) != cycles:
        raise MeasurementError(f"the model ran {len(trace['error'])} of {cycles} cycles")
    return trace


def main():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/spur/freq-step")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = Bench(folder, vdd)

    # start code, phase step and calibration, shared by both sides
    with without_waiting():
        start = bench.start_code()
        step = bench.phase_step(start.band, start.fine, start.fine_error)
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}")
    print(f"beta = {step.beta:.4f}")
    print(f"neutral_ps = {step.neutral * 1e12:.2f}")
    print(f"balance_dly = {step.balance:.2f}", flush=True)
    try:
        pattern = pattern_of(step, vdd)
    except MeasurementError as error:
        pattern = error
    params = model_params(start, step)
    code = model_calibration(folder / "model", params, band=start.band)
    band, dly = code["band"], code["dly"]
    print_code(code)

    offsets = {}
    for name, offset_pct in SIDES.items():
        fine, frac = offset_code(params.ring, band, code["fine"] + code["frac"] / 16, offset_pct)
        offsets[name] = (band, fine, frac, dly)
        print(f"{name}_fine = {fine}")
        print(f"{name}_frac = {frac}", flush=True)

    # both loop runs side by side, the single pulses at each side's code and the ring at both codes beside them
    cycles = cycles_to_settle(step.beta) + SETTLE_MARGIN + TAIL
    light = step._replace(run=None)
    sides = {name: Bench(folder / name, vdd, header=bench.header, cells=bench.cells) for name in SIDES}
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(len(SIDES), mp_context=context) as loops, \
            ProcessPoolExecutor(PULSE_WORKERS, mp_context=context, initializer=yield_to_loop,
                                initargs=(False,)) as pulses:
        runs = {name: loops.submit(loop_run, sides[name], *offsets[name], light, cycles) for name in SIDES}
        points = {name: [pulses.submit(measured_pulse, sides[name], band, offsets[name][1], dly, step.trajectory,
                                       step.neutral, index) for index in range(PHASES)] for name in SIDES}
        settings = sorted({(band, offsets[name][1] + extra) for name in SIDES for extra in (0, 1)})
        ring = pulses.submit(bench.frequencies, settings, "offset_codes")

        failed = []
        try:
            table = ring.result()
        except (MeasurementError, subprocess.SubprocessError, OSError) as error:
            print(f"not measured: the ring at the offset codes, because {error}", flush=True)
            table = None
        for name in SIDES:
            log = Log(name, folder / name)
            _, fine, frac, _ = offsets[name]
            log.line(f"fine = {fine}")
            log.line(f"frac = {frac}")
            if table is not None:
                hertz = ((16 - frac) * table[band, fine] + frac * table[band, fine + 1]) / 16
                log.figure("residual_ring_pct", (hertz / (N * F_REF) - 1) * 100, 4)
            try:
                result = runs[name].result()
                measured = [point.result()[0] for point in points[name]]
                log.line(f"cycles = {cycles}")
                compare(log, folder / name, start, step, code, offsets[name], result, measured, pattern,
                        step.beta)
            except (MeasurementError, subprocess.SubprocessError, OSError) as error:
                log.missing("the loop run and its comparison", error)
                failed.append(name)
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if failed:
        raise MeasurementError(f"no comparison for {', '.join(failed)}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--config"] and len(sys.argv) == 3:
        wrapper_config(sys.argv[2])
        sys.exit(0)
    if len(sys.argv) != 1:
        print("usage: freq_step.py [--config PATH]", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"frequency step failed: {error}", file=sys.stderr)
        sys.exit(1)
