#!/usr/bin/env python3
"""Loop, model and noise benches: `loop.py loop|model|noise`, each measuring at its own corner."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.loop import (SETTLED, TAIL, SETTLE_MARGIN, Bench, child_cpu, cycles_to_settle)  # noqa: E402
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
    print(f"t_off_trimmed_ps = {(code16 + (step.dly - 16) * step.trim.step - step.neutral) * 1e12:.2f}")
    print(f"dly = {step.dly}")
    # The model's calibration will set dly once the model exists; until then the phase-step trim does.
    print("dly_from_model = 0")

    cycles = cycles_to_settle(step.beta) + SETTLE_MARGIN + TAIL
    result = bench.loop(start.band, start.fine, start.frac, step.dly, step, cycles, falling=falling)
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
    print(f"cpu_s = {time.process_time() + child_cpu() - started:.0f}")
    if result.settle > cycles - TAIL:
        raise MeasurementError(f"the phase settled within {SETTLED * 1e12:.0f} ps only at cycle {result.settle}, "
                               f"inside the last {TAIL} of {cycles}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model", "noise"):
        print("usage: loop.py loop|model|noise", file=sys.stderr)
        return 2
    name = argv[1]
    if name == "model":
        from tumiclk.model_bench import main as bench
    elif name == "noise":
        from tumiclk.noise_bench import main as bench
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
