#!/usr/bin/env python3
"""Loop, model and seeds benches: `loop.py loop|model|seeds`, each measuring at its own corner."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import start_code, tasks  # noqa: E402
from tumiclk.configs import extra_bench  # noqa: E402
from tumiclk.loop import (F_REF, N, PHASE_ERROR, SETTLED, TAIL, SETTLE_MARGIN, Bench, child_cpu,  # noqa: E402
                          code_drift, cycles_to_settle, model_calibration, model_settling, print_code,
                          settling_error_pct)
from tumiclk.model import settling_time  # noqa: E402
from tumiclk.model_bench import first_step, measured_plant, rising_balance, write_injection  # noqa: E402
from tumiclk.tasks import Task  # noqa: E402
from tumiclk.ngspice import yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

STARTS = ("rising", "falling", "early")

# reference cycles the band search counts a band over, at mid-scale
SEARCH_CYCLES = 128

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


def measured_runs(bench, start, t_ref):
    """The phase step at the start code with its rising balance, and the single pulses there.

    The balance and the pulses both wait for the step and run side by side. Returns the step,
    the pulses' (e, g) points and the CPU of the two side by side.
    """
    step = first_step(bench, start)
    before = child_cpu()
    found = tasks.run([Task("balance", (), lambda: rising_balance(bench, start, step, t_ref)),
                       Task("pulses", (), lambda: bench.single_pulses(start.band, start.fine, step.dly,
                                                                      step.trajectory, step.neutral))], 2)
    return found["balance"], found["pulses"], child_cpu() - before


def loop_bench():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    t_ref = 1 / F_REF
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
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}")
    print(f"start_error_pct = {start.error * 100:.4f}")
    for band, code in sorted(start.near):
        if code == start_code.MIDDLE:
            print(f"band{band}_mid_ghz = {start.near[band, code] / 1e9:.5f}")
            print(f"band{band}_count = {start.near[band, code] / (N * F_REF) * SEARCH_CYCLES:.2f}")

    # The plant is the model bench's: the same start code, phase step, balance and single pulses,
    # built by the same function, so the logic calibrates to the code that the model bench reports.
    step, points, runs_cpu = measured_runs(bench, start, t_ref)
    print(f"balance_and_pulses_cpu_s = {runs_cpu:.0f}")
    plant = measured_plant(start_code.model_ring(start), step, points, vdd)
    write_injection(folder / "injection.txt", plant.errors, plant.shifts)

    # The logic runs once, on a ring that holds every band the start code measured near the
    # target, and the transistor runs follow it to the band where it rests. The start code there
    # comes from the same table, and the phase step and balance run again in that band for its
    # neutral point; the plant stays the one the logic ran on.
    code = model_calibration(folder / "model", plant.params)
    print(f"logic_band = {code['band']}", flush=True)
    if code["band"] != start.band:
        start = start_code.in_band(start, code["band"], N * F_REF)
        moved = Bench(folder / f"band{start.band}", vdd, bench.header, bench.cells)
        step = rising_balance(moved, start, first_step(moved, start), t_ref)
        print(f"logic_band_fine = {start.fine}")
        print(f"logic_band_frac = {start.frac}")
        print(f"logic_band_error_pct = {start.error * 100:.4f}", flush=True)

    late = loop_figures(bench, folder, mode, falling, error, step, code, plant.params)
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if late is not None:
        raise late


def loop_figures(bench, folder, mode, falling, error, step, code, params):
    """The loop run and its figures, from the phase step on; the error of a run too short to settle, or None.

    code is the tracked code of the logic's calibration on the plant params, in step's band.
    """
    print(f"beta = {step.beta:.4f}")
    print(f"neutral_ps = {step.neutral * 1e12:.2f}")
    print(f"neutral_after_centre_ps = {(step.neutral - step.centre) * 1e12:.2f}")
    print(f"trim_step_ps = {step.trim.step * 1e12:.3f}")
    code16 = step.trim.intercept + 16 * step.trim.step
    print(f"t_off_ps = {(code16 - step.neutral) * 1e12:.2f}")
    print(f"dly_phase_step = {step.dly}")

    # tracked code from the logic's calibration on this corner's plant
    print(f"balance_dly = {step.balance:.2f}", flush=True)
    band, fine, frac, dly = (code[name] for name in ("band", "fine", "frac", "dly"))
    print_code(code)
    print("dly_from_model = 1")
    print(f"t_off_trimmed_ps = {(code16 + (dly - 16) * step.trim.step - step.neutral) * 1e12:.2f}", flush=True)

    # loop run
    beta = step.beta * (EARLY_PULL if mode == "early" else 1)
    cycles = run_length(cycles_to_settle(beta) + SETTLE_MARGIN + TAIL)
    result = bench.loop(band, fine, frac, dly, step, cycles, falling=falling, error=error)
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

    # The model from the transistor loop's own start, on the plant the logic ran on, whose single
    # pulses are runs of their own and not the loop run it is compared with.
    loop_errors = [row[2] for row in result.table]
    start_error = result.start_phase + (0.5 / (N * params.f_ref) if falling else 0.0)
    model_errors = model_settling(folder / "model", params, band, fine, frac, dly, start_error, len(loop_errors),
                                  falling)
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
