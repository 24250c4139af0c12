#!/usr/bin/env python3
"""Fall toggle: the model bench's phase-step run with the edge polarity flipped before one pulse."""

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk.configs import extra_bench  # noqa: E402
from tumiclk import phase_step  # noqa: E402
from tumiclk.loop import F_REF, RELTOL, Bench, child_cpu  # noqa: E402
from tumiclk.model_bench import NODES, REPLICAS, cells, first_step  # noqa: E402
from tumiclk.ngspice import without_waiting  # noqa: E402
from tumiclk.waveform import MeasurementError, crossings  # noqa: E402

# The logic decides fall on a rising ref_ck edge and launches it on the next falling one. It
# reaches pulsegen about 45 ps after that edge (d_cosim, bridge, 100 Ohm and a kit buffer), which
# is estimated and not measured.
LAUNCH = 45e-12
LEAD = 2        # reference cycles from the decision to the chosen pulse
HELD = 4        # the same for raising fall ahead of a flip back
NEAR = 1e-12    # the chosen pulse's x0 edge lies this close to the rising lock point or closer
PROBES = [*NODES[1:], *REPLICAS]

# Every run starts with fall low, as the phase step has it, so the edge settles near the rising
# lock point in each. Held high from the start, fall slows the settling to a beta of about 0.13, and
# the edge would still be 7 ps late at the chosen pulse. So the pair that flips fall back low
# raises it HELD cycles ahead, and its reference run holds it high from there.
# name: reference cycles ahead of the chosen pulse at which fall flips
RUNS = {"rise_to_fall": (LEAD,), "held_fall": (HELD,), "fall_to_rise": (HELD, LEAD)}
SHIFTS = {"rise_to_fall": "step", "fall_to_rise": "held_fall"}


def wrapper_config(path):
    """A sign-off configuration that adds the fall-toggle bench, with the model bench's cells."""
    extra_bench(path, "fall_toggle", "python3 bench/fall_toggle.py", 60, cells_of="model")


# measurement

def x0_arrivals(data, sources, centre, period, vdd):
    """Where the rising x0 edge arrives before every pulse, s (phase_step.arrivals)."""
    if "t" not in data or "x0" not in data:
        raise MeasurementError("the run has no x0 waveform")
    edges = crossings(data["t"], data["x0"], vdd / 2, "rise")
    return phase_step.arrivals(edges, sources, centre, period)


def corrections(data, sources, centre, period, vdd):
    """Correction of the x0 edge by every pulse but the last, s, positive when it pulls the edge earlier.

    A pulse's correction is the arrival before it less the arrival before the next one, so the
    ring's drift over a reference cycle is in every figure alike and drops out of a difference
    between two runs at the same code.
    """
    found = x0_arrivals(data, sources, centre, period, vdd)
    return found[:-1] - found[1:]


def shift(tied, toggled, sources, centre, period, chosen, vdd):
    """The chosen pulse's correction in the run with fall toggled less in the run with it held, s."""
    if not 0 <= chosen < len(sources) - 1:
        raise MeasurementError(f"pulse {chosen} has no pulse after it in a run of {len(sources)}")
    return (corrections(toggled, sources, centre, period, vdd)[chosen]
            - corrections(tied, sources, centre, period, vdd)[chosen])


def chosen_pulse(arrivals, settled, last, lead=LEAD, near=NEAR):
    """The first pulse from lead to last whose x0 edge arrives within near of the rest point."""
    for index in range(lead, last + 1):
        if abs(arrivals[index] - settled) <= near:
            return index
    raise MeasurementError(f"no x0 edge of pulses {lead} to {last} comes within {near * 1e12:.1f} ps of the "
                           f"rest point {settled * 1e12:.2f} ps")


def flip_moment(sources, chosen, t_ref, lead=LEAD):
    """When fall reaches pulsegen: the falling reference edge lead cycles before the chosen pulse, plus LAUNCH."""
    if chosen < lead:
        raise MeasurementError(f"pulse {chosen} comes fewer than {lead} cycles into the run")
    return sources[chosen - lead] + t_ref / 2 + LAUNCH


def fall_edges(data, vdd, moments, window=100e-12, settle=0.1e-9):
    """fall's crossings, one near each of moments, or an error where one is missing or another is found.

    A run starts from zero on every node, so a fall tied high first charges through its 1 kOhm;
    crossings in the first settle s are left out.
    """
    if "fall" not in data:
        raise MeasurementError("the run has no fall waveform")
    found = np.sort(np.concatenate([crossings(data["t"], data["fall"], vdd / 2, kind) for kind in ("rise", "fall")]))
    found = found[found > settle]
    wanted = np.sort(np.asarray(moments, dtype=float))
    if found.size != wanted.size or np.any(np.abs(found - wanted) > window):
        raise MeasurementError(f"fall crosses at {found * 1e9} ns, expected near {wanted * 1e9} ns")
    return found


def figure(name, value, digits):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}, not a number")
    print(f"{name} = {value:.{digits}f}", flush=True)


def main():
    started = time.process_time() + child_cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/fall-toggle")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = Bench(folder, vdd, cells=cells())
    t_ref = 1 / F_REF

    # start code and the model bench's phase step, fall tied low
    with without_waiting():
        start = bench.start_code()
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}", flush=True)
    step = first_step(bench, start)
    tied = step.run
    sources, codes = tied.sources, tied.dly
    period = step.trajectory[1]
    print(f"beta = {step.beta:.4f}")
    figure("settled_ps", step.settled * 1e12, 2)

    options = dict(step=bench.step, method=bench.method, reltol=RELTOL, t_ref=t_ref)
    text, *_ = phase_step.deck(bench.header, bench.cells, vdd, start.band, start.fine, sources[0], len(sources),
                               codes, probes=PROBES, **options)
    if text != (folder / "step" / "phase.sp").read_text():
        raise MeasurementError("the phase step's deck cannot be rendered again, so no run would differ from it "
                               "in fall alone")

    arrivals = x0_arrivals(tied.data, sources, step.centre, period, vdd)
    chosen = chosen_pulse(arrivals, step.settled, last=len(sources) - 3, lead=HELD)
    flips = {name: [flip_moment(sources, chosen, t_ref, lead) for lead in leads] for name, leads in RUNS.items()}
    print(f"chosen_pulse = {chosen}")
    figure("chosen_error_ps", (arrivals[chosen] - step.settled) * 1e12, 3)
    figure("flip_ns", flip_moment(sources, chosen, t_ref) * 1e9, 4)

    # The three runs go side by side, and each saves fall to check where it switched.
    def one(name):
        return phase_step.simulate(folder / name, bench.header, bench.cells, vdd, start.band, start.fine, sources[0],
                                   len(sources), codes, probes=PROBES + ["fall"], fall_flips=flips[name], **options)

    with ThreadPoolExecutor(len(RUNS)) as pool:
        pending = {name: pool.submit(one, name) for name in RUNS}
        runs = {name: job.result() for name, job in pending.items()}
    for name in RUNS:
        fall_edges(runs[name].data, vdd, flips[name])
    runs["step"] = tied

    # every pulse's correction, and where the x0 edge arrives against the rest point, run by run
    names = ["step", *RUNS]
    table = {name: corrections(runs[name].data, sources, step.centre, period, vdd) for name in names}
    rows = ["pulse " + " ".join(f"{name}_ps" for name in names)]
    rows += [f"{k} " + " ".join(f"{table[name][k] * 1e12:.3f}" for name in names) for k in range(len(sources) - 1)]
    (folder / "corrections.txt").write_text("\n".join(rows) + "\n")
    placed = {name: x0_arrivals(runs[name].data, sources, step.centre, period, vdd) - step.settled for name in names}
    rows = ["pulse " + " ".join(f"{name}_ps" for name in names)]
    rows += [f"{k} " + " ".join(f"{placed[name][k] * 1e12:.3f}" for name in names) for k in range(len(sources))]
    (folder / "arrivals.txt").write_text("\n".join(rows) + "\n")

    for name, reference in SHIFTS.items():
        pair = (runs[reference].data, runs[name].data, sources, step.centre, period)
        figure(f"{reference}_chosen_error_ps", placed[reference][chosen] * 1e12, 3)
        figure(f"{name}_shift_ps", shift(*pair, chosen, vdd) * 1e12, 3)
        figure(f"{name}_first_pulse_shift_ps", shift(*pair, chosen - 1, vdd) * 1e12, 3)
    figure("cpu_s", time.process_time() + child_cpu() - started, 0)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--config"] and len(sys.argv) == 3:
        wrapper_config(sys.argv[2])
        sys.exit(0)
    if len(sys.argv) != 1:
        print("usage: fall_toggle.py [--config PATH]", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"fall toggle failed: {error}", file=sys.stderr)
        sys.exit(1)
