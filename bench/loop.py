#!/usr/bin/env python3
"""Loop and model benches: `loop.py loop|model`, each measuring at its own corner."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.loop import (N, SETTLED, TAIL, SETTLE_MARGIN, Bench, child_cpu, cycles_to_settle, model_calibration,  # noqa: E402
                          model_params, model_settling, settling_error_pct)
from tumiclk.model import settling_time  # noqa: E402
from tumiclk.ngspice import yield_to_loop  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402


def loop_bench():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    falling = os.environ.get("LOOP_START", "rising") == "falling"
    bench = Bench(folder, vdd)

    start = bench.start_code()
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}")
    print(f"start_error_pct = {start.error * 100:.4f}")

    step = bench.phase_step(start.band, start.fine, start.fine_error)
    print(f"beta = {step.beta:.4f}")
    print(f"neutral_ps = {step.neutral * 1e12:.2f}")
    print(f"neutral_after_centre_ps = {(step.neutral - step.centre) * 1e12:.2f}")
    print(f"trim_step_ps = {step.trim.step * 1e12:.3f}")
    code16 = step.trim.intercept + 16 * step.trim.step
    print(f"t_off_ps = {(code16 - step.neutral) * 1e12:.2f}")
    print(f"dly_phase_step = {step.dly}")

    # the logic's own calibration on the model of this corner sets the start trim
    params = model_params(start, step)
    calibrated = model_calibration(folder / "model", params)
    dly = calibrated["dly"]
    print(f"dly = {dly}")
    print("dly_from_model = 1")
    print(f"t_off_trimmed_ps = {(code16 + (dly - 16) * step.trim.step - step.neutral) * 1e12:.2f}")

    cycles = cycles_to_settle(step.beta) + SETTLE_MARGIN + TAIL
    result = bench.loop(start.band, start.fine, start.frac, dly, step, cycles, falling=falling)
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
    print(f"loop_cpu_s = {result.cpu:.0f}")

    # the model from the transistor loop's own start
    loop_errors = [row[2] for row in result.table]
    start_error = result.start_phase + (0.5 / (N * params.f_ref) if falling else 0.0)
    model_errors = model_settling(folder / "model", params, start.band, start.fine, start.frac, dly, start_error,
                                  len(loop_errors))
    print(f"settling_loop_cycles = {settling_time(loop_errors, TAIL):.3f}")
    print(f"settling_model_cycles = {settling_time(model_errors, TAIL):.3f}")
    print(f"settling_error_pct = {settling_error_pct(model_errors, loop_errors):.2f}")
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if result.settle > cycles - TAIL:
        raise MeasurementError(f"the phase settled within {SETTLED * 1e12:.0f} ps only at cycle {result.settle}, "
                               f"inside the last {TAIL} of {cycles}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        print("usage: loop.py loop|model", file=sys.stderr)
        return 2
    name = argv[1]
    if name == "model":
        from tumiclk.model_bench import main as bench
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
