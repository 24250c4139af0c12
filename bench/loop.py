#!/usr/bin/env python3
"""Loop, model and seeds benches: `loop.py loop|model|seeds`, each measuring at its own corner."""

import multiprocessing
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.configs import extra_bench  # noqa: E402
from tumiclk.loop import (F_REF, N, PHASE_ERROR, SETTLED, TAIL, SETTLE_MARGIN, Bench, child_cpu,  # noqa: E402
                          code_drift, cycles_to_settle, injection_table, measured_pulses, model_calibration,
                          model_params, model_settling, print_code, settling_error_pct)
from tumiclk.model import Injection, settling_time  # noqa: E402
from tumiclk.model_bench import first_step, rising_balance  # noqa: E402
from tumiclk.ngspice import yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

STARTS = ("rising", "falling", "early")

# The injection pulls an edge 20 ps early about half as hard as one 20 ps late, so an early start
# is given the run length of half the measured beta.
EARLY_PULL = 0.5

# the mean code's drift over the last TAIL cycles, against one sigma-delta step
DRIFT_LIMIT = 1 / 16

# the long loop outside CI, a bench of its own so that it outlasts the loop bench's time-out
LONG_BENCH = "long_loop"
LONG_MINUTES = 240


def run_length(settling):
    """Loop run cycles: settling plus margin and tail, or LOOP_CYCLES where it is set and no shorter."""
    value = os.environ.get("LOOP_CYCLES")
    if not value:
        return settling
    try:
        cycles = int(value)
    except ValueError:
        raise MeasurementError(f"LOOP_CYCLES={value!r} is not a whole number of reference cycles") from None
    if cycles < settling:
        raise MeasurementError(f"LOOP_CYCLES={cycles} is shorter than the {settling} cycles the loop needs to settle")
    return cycles


def long_config(path):
    """A sign-off configuration that adds the long-loop bench, the loop bench with a longer time-out."""
    extra_bench(path, LONG_BENCH, "python3 bench/loop.py loop", LONG_MINUTES)


def loop_bench():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    mode = os.environ.get("LOOP_START", "rising")
    if mode not in STARTS:
        raise MeasurementError(f"LOOP_START={mode!r}, expected one of {', '.join(STARTS)}")
    falling = mode == "falling"
    error = -PHASE_ERROR if mode == "early" else PHASE_ERROR
    # The loop deck's logic divides by CTRL's reset value, 16, and no write changes it there.
    if N != 16:
        raise MeasurementError(f"the loop bench runs at N = 16 only, and TUMICLK_N sets {N}")
    bench = Bench(folder, vdd)

    start = bench.start_code()
    step = rising_balance(bench, start, first_step(bench, start), 1 / F_REF)

    # Where two bands overlap, the logic on this corner's model can settle in the band next to the
    # start code's. The transistor runs must be made where the logic rests, so the start code and the
    # phase step are then measured again in that band, and the logic runs again on that band's model,
    # which must rest there.
    code = model_calibration(folder / "model", model_params(start, step))
    if code["band"] != start.band:
        print(f"nearest_band = {start.band}")
        start = bench.start_code(band=code["band"])
        step = rising_balance(bench, start, first_step(bench, start), 1 / F_REF)
        code = None
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}")
    print(f"start_error_pct = {start.error * 100:.4f}")

    late = loop_figures(bench, folder, mode, falling, error, start, step, code)
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if late is not None:
        raise late


def loop_figures(bench, folder, mode, falling, error, start, step, code=None):
    """The loop run and its figures, from the phase step on; the error of a run too short to settle, or None.

    code is the model's calibration on this start and step where it was already run, else it runs here.
    """
    print(f"beta = {step.beta:.4f}")
    print(f"neutral_ps = {step.neutral * 1e12:.2f}")
    print(f"neutral_after_centre_ps = {(step.neutral - step.centre) * 1e12:.2f}")
    print(f"trim_step_ps = {step.trim.step * 1e12:.3f}")
    code16 = step.trim.intercept + 16 * step.trim.step
    print(f"t_off_ps = {(code16 - step.neutral) * 1e12:.2f}")
    print(f"dly_phase_step = {step.dly}")

    # tracked code from the logic's calibration on this corner's model
    params = model_params(start, step)
    print(f"balance_dly = {step.balance:.2f}", flush=True)
    if code is None:
        code = model_calibration(folder / "model", params, band=start.band)
    band, fine, frac, dly = (code[name] for name in ("band", "fine", "frac", "dly"))
    print_code(code)
    print("dly_from_model = 1")
    print(f"t_off_trimmed_ps = {(code16 + (dly - 16) * step.trim.step - step.neutral) * 1e12:.2f}", flush=True)

    # loop run, with the single pulses at its code in a worker beside it
    # The pulse worker is a process of its own and is reaped only when the pool closes, after the
    # loop run, so the loop run's CPU holds ngspice's loop deck alone. It also yields to it, but
    # takes a job slot, or an extra mark, without waiting, since the bench waits for it.
    beta = step.beta * (EARLY_PULL if mode == "early" else 1)
    cycles = run_length(cycles_to_settle(beta) + SETTLE_MARGIN + TAIL)
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn"),
                             initializer=yield_to_loop, initargs=(False,)) as pool:
        pulses = pool.submit(measured_pulses, bench, band, fine, dly, step.trajectory, step.neutral)
        result = bench.loop(band, fine, frac, dly, step, cycles, falling=falling, error=error)
        points, pulses_cpu = pulses.result()
    print(f"gear = {1 if result.method == 'gear' else 0}")
    print(f"cycles = {cycles}")
    print(f"start_phase_ps = {result.start_phase * 1e12:.2f}")
    print(f"settle_cycles = {result.settle}")
    print(f"lock_end = {result.lock}")
    print(f"lock_error_ps = {result.lock_error * 1e12:.3f}")
    print(f"spur_dbc = {result.spur.worst_dbc:.2f}")
    print(f"spur_harmonic = {result.spur.worst_harmonic}")
    print(f"dj_pp_ps = {result.dj * 1e12:.3f}")
    print(f"power_mw = {result.power * 1e3:.3f}")
    print(f"code_drift_codes = {code_drift(result.table, fine, frac):.3f}")
    print(f"code_drift_limit = {DRIFT_LIMIT:.4f}")
    print(f"loop_cpu_s = {result.cpu:.0f}")
    print(f"pulses_cpu_s = {pulses_cpu:.0f}")

    # two-sided correction from the single pulses
    period = step.trajectory[1]
    errors, shifts = injection_table(points, period)
    lines = ["error_ps shift_ps"] + [f"{e * 1e12:.3f} {g * 1e12:.3f}" for e, g in zip(errors, shifts)]
    (folder / "injection.txt").write_text("\n".join(lines) + "\n")
    measured_params = model_params(start, step, injection=Injection(step.beta, period, errors, shifts))

    # the model from the transistor loop's own start
    loop_errors = [row[2] for row in result.table]
    start_error = result.start_phase + (0.5 / (N * params.f_ref) if falling else 0.0)
    model_errors = model_settling(folder / "model", measured_params, band, fine, frac, dly, start_error,
                                  len(loop_errors))
    print(f"settling_loop_cycles = {settling_time(loop_errors, TAIL):.3f}")
    print(f"settling_model_cycles = {settling_time(model_errors, TAIL):.3f}")
    print(f"settling_error_pct = {settling_error_pct(model_errors, loop_errors):.2f}", flush=True)
    if result.settle > cycles - TAIL:
        return MeasurementError(f"the phase settled within {SETTLED * 1e12:.0f} ps only at cycle {result.settle}, "
                                f"inside the last {TAIL} of {cycles}")
    return None


def main(argv):
    if argv[1:2] == ["--config"] and len(argv) == 3:
        try:
            long_config(argv[2])
        except (MeasurementError, OSError) as error:
            print(f"long-loop configuration failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in ("loop", "model", "seeds"):
        print("usage: loop.py loop|model|seeds", file=sys.stderr)
        return 2
    name = argv[1]
    if name == "model":
        from tumiclk.model_bench import main as bench
        yield_to_loop()
    elif name == "seeds":
        from tumiclk.model_bench import seeds_main as bench
        yield_to_loop()
    else:
        bench = loop_bench
    try:
        bench()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
