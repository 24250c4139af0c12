"""Model bench: the phase-domain model's parameters measured on transistors at one corner, then its figures."""

import math
import os
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

from . import cosim, measure, model, noise_bench, phase_step, tasks
from .start_code import band_ratio
from .loop import F_REF, N, RELTOL, Bench, child_cpu, config_cells, place
from .ngspice import ROOT
from .tasks import Task
from .waveform import MeasurementError, crossings

MIDDLE = 256
RING_CODES = (0, 256, 511)
FINE_CODES = 512

# phase-step run: ring nodes, and the node each latch compares its input with
NODES = ("x0", "x1", "x2")
REPLICAS = ("xlatch0.ref", "xlatch1.ref", "xlatch2.ref")
SETTLE_PERIODS = 4
GUARD_PERIODS = 0.6
SETTLED_CYCLES = 4
SETTLED = 0.2e-12

# simulations side by side
WORKERS = 3

# single pulses
PHASES = 16
FIRST_EDGE = 0.3e-9
EARLIEST_SOURCE = 0.7e-9
PULSE_SETTLE = 2
PULSE_EDGES = 4

# the logic on the plant
STARTUP_CYCLES = 20000
TRACKED_CYCLES = 64
TRACK_PHASES = 8
TRACK_CYCLES = 12000


def cpu():
    return time.process_time() + child_cpu()


def figure(name, value, digits):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}, not a number")
    print(f"{name} = {value:.{digits}f}", flush=True)


def not_measured(names, reason):
    text = f"not measured: {names}, because {reason}"
    print(text, flush=True)
    print(text, file=sys.stderr, flush=True)


def cells():
    # Outside signoff we take the model bench's cells from the configuration, or the loop
    # bench's while the configuration has no model bench. They need the same blocks.
    try:
        return config_cells("model")
    except MeasurementError:
        return config_cells("loop")


# ring

def residual(low, high, frac, target):
    """Relative frequency error of a code fine + frac / 16 dithered between fine (low Hz) and fine + 1 (high Hz).

    The sigma-delta runs the ring at fine + 1 for frac of every 16 reference cycles, and every
    cycle lasts Tref, so the frequencies are weighted, not the periods.
    """
    if isinstance(frac, bool) or not isinstance(frac, (int, np.integer)) or not 0 <= frac < 16:
        raise MeasurementError(f"fraction {frac!r} is not a whole number of sixteenths from 0 to 15")
    for name, value in (("fine", low), ("fine + 1", high), ("the target", target)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the frequency at {name} is {value!r}")
    return ((16 - frac) * low + frac * high) / 16 / target - 1


# phase-step run

def settled_cycles(count, cycles=SETTLED_CYCLES):
    """Indices of the settled cycles of a phase-step run of count cycles.

    They are the last ones before the second dly code, which the run switches to for its final
    two cycles.
    """
    if count - 2 - cycles < 1:
        raise MeasurementError(f"{count} cycles leave no {cycles} settled ones")
    return list(range(count - 2 - cycles, count - 2))


def window(sources, cycle, neutral, period):
    """(begin, end) of a cycle's free-running stretch, settle periods after its pulse to a guard before the next."""
    return (sources[cycle] + neutral + SETTLE_PERIODS * period,
            sources[cycle + 1] + neutral - GUARD_PERIODS * period)


def thresholds(data, sources, cycles, vdd, names=REPLICAS):
    """Each latch's threshold: its replica node where samp_ck rises, averaged over the given cycles.

    The latch compares its ring node with the replica's output (ref), which sits at the ring
    inverter's switching point, and there is no mismatch in this deck, so ref is the threshold.
    We read it where samp_ck rises because the decision is taken there, and kickback moves ref
    by a few mV later in the cycle.
    """
    rises = crossings(data["t"], data["samp_ck"], vdd / 2, "rise")
    moments = []
    for cycle in cycles:
        inside = rises[(rises > sources[cycle]) & (rises < sources[cycle + 1])]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} samp_ck rises in the cycle from {sources[cycle]:.4e} s")
        moments.append(inside[0])
    levels = []
    for name in names:
        if name not in data:
            raise MeasurementError(f"no waveform of {name}")
        level = float(np.mean(np.interp(moments, data["t"], data[name])))
        if not 0.25 * vdd < level < 0.75 * vdd:
            raise MeasurementError(f"{name} sits at {level:.3f} V, far from mid-rail")
        levels.append(level)
    return tuple(levels)


def _phases(moments, intercept, period):
    """Crossings as one phase in [0, period), unwrapped around the first; an error if they do not keep it."""
    phases = np.mod(moments - intercept, period)
    phases = phases[0] + np.mod(phases - phases[0] + period / 2, period) - period / 2
    if phases.max() - phases.min() > period / 20:
        raise MeasurementError(f"crossings spread over {(phases.max() - phases.min()) * 1e12:.2f} ps, "
                               "not one phase of the ring")
    return phases


def switching_instants(data, levels, windows, vdd, nodes=NODES):
    """model.Latches from the crossings of each node's latch threshold, s after x0's rising crossing of vdd / 2.

    The plant's phase error refers to x0's vdd / 2 crossing, so that crossing is the origin, and
    x0's own latch threshold gives rise[0] and fall[0]. Each window holds free-running periods
    only, and gets its own line through the x0 edges.
    """
    if len(levels) != len(nodes):
        raise MeasurementError(f"{len(levels)} thresholds for {len(nodes)} nodes")
    for name in nodes:
        if name not in data:
            raise MeasurementError(f"no waveform of {name}")
    origin = crossings(data["t"], data[nodes[0]], vdd / 2, "rise")
    edges = {(index, kind): crossings(data["t"], data[name], level, kind)
             for index, (name, level) in enumerate(zip(nodes, levels)) for kind in ("rise", "fall")}

    periods = []
    found = {key: [] for key in edges}
    for begin, end in windows:
        intercept, period = phase_step.line_fit(origin[(origin > begin) & (origin < end)])
        periods.append(period)
        for key, moments in edges.items():
            inside = moments[(moments > begin) & (moments < end)]
            if inside.size < 2:
                raise MeasurementError(f"{inside.size} {key[1]} crossings of {nodes[key[0]]} between "
                                       f"{begin:.4e} and {end:.4e} s")
            found[key].append(_phases(inside, intercept, period))

    period = float(np.mean(periods))
    instants = {key: float(np.mod(_phases(np.concatenate(parts), 0.0, period).mean(), period))
                for key, parts in found.items()}
    rise = tuple(instants[index, "rise"] for index in range(len(nodes)))
    fall = tuple(instants[index, "fall"] for index in range(len(nodes)))
    return model.Latches(period, rise, fall)


def disturbance(edges, sources, cycles, neutral, period, errors=None, n=N):
    """Each x0 edge's distance from its cycle's free-running line, by position after the pulse, s.

    Position 0 is the edge nearest the neutral point, the one the pulse acts on. The line goes
    through the cycle's free-running stretch (window). Without errors the result is the mean over
    the cycles. errors holds each cycle's phase before its pulse against the rest point, and the
    last cycles of a slow decay are still a few ps from it, so where they are, every position is
    carried to the rest point along a straight line through the cycles.
    """
    edges = np.asarray(edges, dtype=float)
    rows = []
    for cycle in cycles:
        begin, end = window(sources, cycle, neutral, period)
        intercept, fitted = phase_step.line_fit(edges[(edges > begin) & (edges < end)])
        first = sources[cycle] + neutral - period / 2
        inside = edges[(edges >= first) & (edges < first + n * period)]
        if inside.size != n:
            raise MeasurementError(f"{inside.size} x0 edges in the cycle from {sources[cycle]:.4e} s, expected {n}")
        rows.append(inside - (intercept + np.round((inside - intercept) / fitted) * fitted))
    if not rows:
        raise MeasurementError("no settled cycle for the pulse's disturbance")
    rows = np.array(rows)
    if errors is None:
        return rows.mean(axis=0)

    distance = np.array([errors[cycle] for cycle in cycles], dtype=float)
    if not np.all(np.isfinite(distance)):
        raise MeasurementError("non-finite phase before a settled pulse")
    if np.max(np.abs(distance)) < SETTLED:
        return rows.mean(axis=0)
    if len(cycles) < 3 or np.ptp(distance) < SETTLED:
        raise MeasurementError(f"{len(cycles)} cycles {np.ptp(distance) * 1e12:.2f} ps apart, too few to carry "
                               "the pulse's pattern to the rest point")
    return np.polyfit(distance, rows, 1)[1]


# single pulses

def pulse_shift(edges, moment, period, first=FIRST_EDGE, settle=PULSE_SETTLE, guard=GUARD_PERIODS):
    """(e, g) of one pulse: the edge train's error against moment before it, and the pulse's correction.

    Lines are fitted through the x0 edges from first to guard periods before moment and from
    settle periods after it. e is the before-line's edge nearest moment, less moment, and g is
    that edge less the after-line's edge nearest it, so a pulse that pulls a late edge earlier
    has g > 0.
    """
    edges = np.asarray(edges, dtype=float)
    lines = []
    for name, inside in (("before", (edges > first) & (edges < moment - guard * period)),
                         ("after", edges > moment + settle * period)):
        intercept, fitted = phase_step.line_fit(edges[inside])
        if abs(fitted / period - 1) > 0.05:
            raise MeasurementError(f"ring period {fitted:.4e} s {name} the pulse, expected about {period:.4e} s")
        lines.append((intercept, fitted))
    (before, before_period), (after, after_period) = lines
    edge = before + round((moment - before) / before_period) * before_period
    moved = after + round((edge - after) / after_period) * after_period
    return edge - moment, edge - moved


def injection_table(points, period):
    """Errors and shifts of the single pulses, sorted by error within half a period either way."""
    if len(points) < 4:
        raise MeasurementError(f"{len(points)} single pulses, need four or more")
    errors = np.array([point[0] for point in points], dtype=float)
    shifts = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise MeasurementError("non-finite single-pulse result")
    errors = np.mod(errors + period / 2, period) - period / 2
    order = np.argsort(errors)
    errors, shifts = errors[order], shifts[order]
    gaps = np.diff(np.concatenate([errors, [errors[0] + period]]))
    if gaps.max() > 2.5 * period / len(points):
        raise MeasurementError(f"the single pulses leave a gap of {gaps.max() * 1e12:.1f} ps in the ring period")
    return tuple(errors), tuple(shifts)


# spur

def model_spur(pattern, eps, n=N, f_ref=F_REF, cycles=16):
    """Reference spur of the locked output: the drift of eps and the pulse's pattern, as one edge train.

    Edge j after the pulse sits j eps Tref / n late from the drift, and pattern[j] from the pulse
    itself. Both are locked to the reference, so they add edge by edge before the spectrum is
    taken, which sums them as phasors.
    """
    pattern = np.asarray(pattern, dtype=float)
    if pattern.shape != (n,) or not np.all(np.isfinite(pattern)):
        raise MeasurementError(f"the pulse's pattern needs {n} finite values, got shape {pattern.shape}")
    if not math.isfinite(eps):
        raise MeasurementError(f"eps is {eps}")
    t_ref = 1 / f_ref
    position = np.arange(n)
    reference = t_ref * np.arange(cycles + 1)
    # a quarter period after each reference edge, away from the cycle boundaries
    offset = t_ref / n / 4
    edges = (reference[:-1, None] + offset + position * t_ref / n * (1 + eps) + pattern).ravel()
    spur = measure.spur_dbc(edges, reference, n, last_cycles=cycles)
    if not math.isfinite(spur.worst_dbc):
        raise MeasurementError("the edge train has no spur")
    return spur


# the logic on the plant

def tracked_code(trace, tail=TRACKED_CYCLES):
    """(band, fine, frac, dly) from the last tail cycles of a start-up run: the mean code to a sixteenth."""
    if trace.length < tail or not np.any(trace["cal_done"]):
        raise MeasurementError("the start-up run did not finish its calibration")
    last = slice(trace.length - tail, trace.length)
    for name in ("band", "dly"):
        if np.ptp(trace[name][last]) != 0:
            raise MeasurementError(f"{name} still moves after the calibration")
    if not np.all(trace["lock"][last]):
        raise MeasurementError("the logic is out of lock after the calibration")
    code = np.mean(trace["fine"][last] + trace["frac"][last] / 16)
    fine, frac = divmod(int(round(16 * code)), 16)
    return int(trace["band"][-1]), fine, frac, int(trace["dly"][-1])


def rise_time(trace, column="lock", f_ref=F_REF):
    """s from the first reference edge to the first cycle where column is set, an error if it never is."""
    rows = np.nonzero(trace[column])[0]
    if rows.size == 0:
        raise MeasurementError(f"{column} never rose in {trace.length} reference cycles")
    return float(trace["cycle"][rows[0]]) / f_ref


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no worst of {values!r}")
    return max(values)


def main():
    started = cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = Bench(folder, vdd, cells=cells())
    target = N * F_REF
    t_ref = 1 / F_REF

    start = bench.start_code()
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}", flush=True)
    ratio = band_ratio(start.table)
    figure("band_ratio", ratio, 5)
    codes = sorted({*RING_CODES, start.fine, min(start.fine + 1, FINE_CODES - 1)})
    options = dict(step=bench.step, method=bench.method, reltol=RELTOL, t_ref=t_ref)

    def single(step, index):
        """One pulse a deck, index sixteenths of a ring period from the neutral point."""
        period = step.trajectory[1]
        error = (index / PHASES - 0.5) * period
        source = place(step.trajectory, step.neutral, error, EARLIEST_SOURCE)
        moment = source + step.neutral
        stop = moment + (PULSE_SETTLE + PULSE_EDGES + 0.5) * period
        result = phase_step.simulate(folder / f"pulse{index:02d}", bench.header, bench.cells, vdd, start.band,
                                     start.fine, source, 1, [step.dly], stop=stop, **options)
        edges = crossings(result.data["t"], result.data["x0"], vdd / 2, "rise")
        return pulse_shift(edges, moment, period)

    # Every run that needs only the start code goes side by side: the phase step, which the single
    # pulses wait for and so is listed first, the noise runs, and the ring around the target.
    listed = [Task("step", (), lambda: bench.phase_step(start.band, start.fine, start.fine_error,
                                                         probes=[*NODES[1:], *REPLICAS])),
              *noise_bench.tasks(bench, start, folder),
              Task("codes", (), lambda: bench.frequencies([(start.band, code) for code in codes], name="codes"))]
    listed += [Task(f"pulse{index:02d}", ("step",), partial(single, index=index)) for index in range(PHASES)]
    results = tasks.run(listed, WORKERS)

    # ring around the target
    table = results["codes"]
    ring = model.Ring(start.band, tuple(codes), tuple(table[start.band, code] for code in codes), ratio)

    # phase step
    step = results["step"]
    figure("beta", step.beta, 4)
    figure("bandwidth_mhz", model.bandwidth(step.beta) / 1e6, 2)
    figure("neutral_ps", step.neutral * 1e12, 2)
    t_off0 = step.trim.intercept - step.neutral
    figure("t_off0_ps", t_off0 * 1e12, 2)
    figure("trim_step_ps", step.trim.step * 1e12, 3)

    data, sources = step.run.data, step.run.sources
    period = step.trajectory[1]
    cycles = settled_cycles(len(sources))
    levels = thresholds(data, sources, cycles, vdd)
    for index, level in enumerate(levels):
        figure(f"threshold{index}_mv", level * 1e3, 1)
    windows = [window(sources, cycle, step.neutral, period) for cycle in cycles]
    latches = switching_instants(data, levels, windows, vdd)
    rising = crossings(data["t"], data["x0"], vdd / 2, "rise")
    settling = phase_step.arrivals(rising, sources, step.centre, period) - step.settled
    pattern = disturbance(rising, sources, cycles, step.neutral, period, settling)

    # g over a ring period from the single pulses
    points = [results[f"pulse{index:02d}"] for index in range(PHASES)]
    errors, shifts = injection_table(points, period)
    lines = ["error_ps shift_ps"] + [f"{e * 1e12:.3f} {g * 1e12:.3f}" for e, g in zip(errors, shifts)]
    (folder / "injection.txt").write_text("\n".join(lines) + "\n")
    injection = model.Injection(step.beta, period, errors, shifts)
    params = model.Params(ring, injection, latches, t_off0, step.trim.step, step.neutral)

    # random jitter: the ring's impulse sensitivity and .noise at bias points of its cycle
    for name, value, digits in noise_bench.figures(results, step.beta, folder):
        figure(name, value, digits)
    figure("runs_cpu_s", cpu() - started, 0)

    # the logic on the plant
    # A start-up that never calibrates, or a start that never locks, is a result of the design and
    # not a failed simulation: the bench says so and leaves out the figures that depend on it,
    # which signoff then reports as not measured.
    mark = cpu()
    (folder / "params.json").write_text(cosim.params_to_json(params))
    logic = folder / "logic"
    trace = cosim.run(logic, params, cosim.Start(), STARTUP_CYCLES, until="cal_done", extra=TRACKED_CYCLES)
    try:
        band, fine, frac, dly = tracked_code(trace)
    except MeasurementError as error:
        not_measured("band, fine, frac, dly, track_lock_us, residual_pct, spur_dbc", error)
        figure("cpu_s", cpu() - started, 0)
        return
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"frac = {frac}")
    print(f"dly = {dly}")
    print(f"cal_end = {int(trace['cal_end'][-1])}", flush=True)
    figure("calibrated_us", rise_time(trace, "cal_done") * 1e6, 2)

    # tracking from mid-scale, the plant started at phases across a ring period
    times = []
    for index in range(TRACK_PHASES):
        error = (index / TRACK_PHASES - 0.5) * period
        begin = cosim.Start(override=True, band=band, fine=MIDDLE, frac=0, dly=dly, error=error)
        times.append(cosim.run(logic, params, begin, TRACK_CYCLES, until="lock"))
    try:
        figure("track_lock_us", worst(rise_time(result) for result in times) * 1e6, 2)
    except MeasurementError as error:
        not_measured("track_lock_us", error)
    figure("logic_cpu_s", cpu() - mark, 0)

    # residual of the transistor ring at the tracked code
    # Codes that the stepped run around the target measured are not run again.
    mark = cpu()
    needed = [(band, fine)] + ([(band, fine + 1)] if frac else [])
    measured = {(start.band, code): table[start.band, code] for code in codes}
    missing = [setting for setting in needed if setting not in measured]
    if missing:
        measured.update(bench.frequencies(missing, name="residual"))
    low = measured[band, fine]
    high = measured[band, fine + 1] if frac else low
    figure("residual_pct", residual(low, high, frac, target) * 100, 4)
    figure("residual_cpu_s", cpu() - mark, 0)

    # spur of the model at the tracked code, with the pulse's own pattern
    eps = model.epsilon(params, band, fine + frac / 16)
    figure("spur_pulse_dbc", model_spur(pattern, 0.0).worst_dbc, 2)
    figure("spur_dbc", model_spur(pattern, eps).worst_dbc, 2)
    figure("cpu_s", cpu() - started, 0)
