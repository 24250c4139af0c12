"""Model bench: the phase-domain model's parameters measured on transistors at one corner, then its figures."""

import io
import math
import os
import sys
import time
from contextlib import redirect_stdout
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import balance, cosim, measure, model, ngspice, noise_bench, phase_step, tasks
from .cosim import TRACKED_CYCLES, tracked_code
from .start_code import band_ratio, model_ring, named_code
from .loop import (F_REF, N, PHASE_ERROR, STEP_CYCLES, Bench, anchored_beta, child_cpu, config_cells,
                   injection_table, pulse_shift)  # noqa: F401
from .ngspice import ROOT
from .tasks import Task
from .waveform import MeasurementError, crossings

MIDDLE = 256

# phase-step run: ring nodes, and the node each latch compares its input with
NODES = ("x0", "x1", "x2")
REPLICAS = ("xlatch0.ref", "xlatch1.ref", "xlatch2.ref")
SETTLE_PERIODS = 4
GUARD_PERIODS = 0.6
SETTLED_CYCLES = 4
SETTLED = 0.2e-12

# simulations side by side
WORKERS = 4

# Phase steps of 5 ps either side give the slope through the rest point. Five cycles hold nearly all
# of the fit's weight: at typ, eight moved the bandwidth by 0.3 MHz (from the arrivals of a run).
SMALL_STEP = 5e-12
SMALL_STEP_CYCLES = 5

# the logic on the plant
STARTUP_CYCLES = 20000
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


class Plant(NamedTuple):
    params: model.Params
    levels: tuple         # each latch's threshold, V
    errors: tuple         # single pulses' errors, s
    shifts: tuple         # and their corrections, s


def measured_plant(ring, step, points, vdd, f_ref=F_REF):
    """The model's plant from one corner's runs, the same for the model and loop benches.

    step is a phase-step run of first_step with its rising balance, points the single pulses'
    (e, g) at the same code. The latches switch at the instants measured in the step's settled
    cycles, g is the single pulses' two-sided table, and the model's x0 latch flips at the
    measured balance code, decision delay and kickback included, rather than where samp_ck
    crosses the neutral point.
    """
    if step.balance is None or not math.isfinite(step.balance):
        raise MeasurementError(f"the phase step carries no latch balance ({step.balance!r})")
    data, sources = step.run.data, step.run.sources
    period = step.trajectory[1]
    cycles = settled_cycles(len(sources))
    levels = thresholds(data, sources, cycles, vdd)
    windows = [window(sources, cycle, step.neutral, period) for cycle in cycles]
    latches = switching_instants(data, levels, windows, vdd)
    errors, shifts = injection_table(points, period)
    injection = model.Injection(step.beta, period, errors, shifts)
    t_off0 = latches.rise[0] - step.balance * step.trim.step
    params = model.Params(ring, injection, latches, t_off0, step.trim.step, step.neutral, f_ref)
    return Plant(params, tuple(levels), errors, shifts)


def write_injection(path, errors, shifts):
    lines = ["error_ps shift_ps"] + [f"{e * 1e12:.3f} {g * 1e12:.3f}" for e, g in zip(errors, shifts)]
    Path(path).write_text("\n".join(lines) + "\n")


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


class Capture(NamedTuple):
    early: float        # s early of the neutral point where the pull turns away from the lock point
    late: float         # s late of it, the same
    pull_early: float   # largest correction of an early edge inside its capture, s
    pull_late: float    # the same for a late edge


def capture(errors, shifts, period):
    """Each side's capture and peak pull at the rising lock point, from a single-pulse table.

    The lock point is the zero of g, rising through it, nearest the neutral point; it must lie
    within an eighth of a period of it. Walking out from it on either side, the capture is where g
    next changes sign, interpolated between the pulses and read across the table's wrap, and the
    peak pull is the largest |g| of the pulses between the lock point and that zero.
    """
    errors = np.asarray(errors, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if errors.ndim != 1 or errors.shape != shifts.shape or errors.size < 4:
        raise MeasurementError(f"a single-pulse table of {errors.size} errors and {shifts.size} shifts")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))) or not period > 0:
        raise MeasurementError("non-finite single-pulse table")
    if np.any(np.diff(errors) <= 0) or errors[-1] - errors[0] >= period:
        raise MeasurementError("the single-pulse errors are not sorted within one ring period")

    # three periods side by side, so that a zero across the wrap is found
    e = np.concatenate([errors - period, errors, errors + period])
    g = np.tile(shifts, 3)

    def zeros(rising):
        found = []
        for i in range(e.size - 1):
            if (g[i] < 0 <= g[i + 1]) if rising else (g[i] > 0 >= g[i + 1]):
                found.append(e[i] + (e[i + 1] - e[i]) * g[i] / (g[i] - g[i + 1]))
        return np.array(found)

    up, down = zeros(True), zeros(False)
    if up.size == 0 or down.size == 0:
        raise MeasurementError("the single-pulse correction never changes sign")
    lock = up[np.argmin(np.abs(up))]
    if abs(lock) > period / 8:
        raise MeasurementError(f"the lock point sits {lock * 1e12:.1f} ps from the neutral point")
    early, late = down[down < lock].max(), down[down > lock].min()

    def peak(low, high):
        inside = np.abs(g[(e > low) & (e < high)])
        if inside.size == 0:
            raise MeasurementError(f"no single pulse between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
        return float(inside.max())

    return Capture(float(-early), float(late), peak(early, lock), peak(lock, late))



def slope_through_rest(late, early):
    """Slope of g through the rest point from the betas of equal small steps late and early.

    Each beta is g / e on its own side, so their mean is the secant of g across the rest point.
    """
    for value in (late, early):
        if not math.isfinite(value) or not 0 < value < 2:
            raise MeasurementError(f"beta {value} from a small step")
    return (late + early) / 2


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


# spur against the residual, in % of N f_ref
SPUR_RESIDUALS = (-0.1, -0.05, -0.025, 0.025, 0.05, 0.1)
SPUR_LEVELS = (-35, -40)
SPUR_REACH = 0.5
SPUR_STEP = 0.005
SPUR_CURVE_STEP = 0.01


def residual_epsilon(residual_pct):
    """model.epsilon of a ring that runs free residual_pct % off N f_ref."""
    # The residual is f / (N f_ref) - 1 as residual_pct prints it, positive for a fast ring, and
    # eps is the period's error, positive for a slow one, so the two have opposite signs.
    return 1 / (1 + residual_pct / 100) - 1


def spur_at_residual(pattern, residual_pct):
    return model_spur(pattern, residual_epsilon(residual_pct)).worst_dbc


def spur_crossing(pattern, level, side, reach=SPUR_REACH, step=SPUR_STEP, tolerance=1e-5):
    """Residual in % nearest zero on one side (side +1 or -1) where the model's spur reaches level dBc.

    A sweep walks out from zero in steps and a bisection places the crossing between the last
    point below the level and the first at or above it. A spur already at the level at zero gives
    0, and one that stays below it out to reach gives None.
    """
    if side not in (1, -1):
        raise MeasurementError(f"side {side!r}, expected +1 or -1")
    if not (math.isfinite(level) and 0 < step <= reach):
        raise MeasurementError(f"a sweep to {reach} % in steps of {step} % for {level} dBc")
    points = np.arange(0, reach + step / 2, step)
    if spur_at_residual(pattern, 0.0) >= level:
        return 0.0
    for below, above in zip(points[:-1], points[1:]):
        if spur_at_residual(pattern, side * above) >= level:
            break
    else:
        return None
    while above - below > tolerance:
        middle = (below + above) / 2
        if spur_at_residual(pattern, side * middle) >= level:
            above = middle
        else:
            below = middle
    return float(side * (below + above) / 2)


def residual_name(residual_pct):
    """spur_res_m0p1_dbc for -0.1 %, spur_res_p0p025_dbc for +0.025 %."""
    sign = "m" if residual_pct < 0 else "p"
    return f"spur_res_{sign}{f'{abs(residual_pct):g}'.replace('.', 'p')}_dbc"


def crossing_name(level, side):
    """spur35_residual_neg_pct for -35 dBc on the slow side (negative residual)."""
    return f"spur{abs(level):g}_residual_{'neg' if side < 0 else 'pos'}_pct"


def spur_sweep(pattern, residuals=SPUR_RESIDUALS, levels=SPUR_LEVELS, reach=SPUR_REACH):
    """Printed lines of the model's spur at each residual, and where it reaches each level on each side.

    A level not reached within reach % is said so, with no number.
    """
    lines = [f"{residual_name(residual)} = {spur_at_residual(pattern, residual):.2f}" for residual in residuals]
    for level in levels:
        for side in (-1, 1):
            name = crossing_name(level, side)
            found = spur_crossing(pattern, level, side, reach)
            if found is None:
                lines.append(f"{name} not reached: the model's spur stays below {level} dBc from 0 to "
                             f"{side * reach:+g} %")
            else:
                lines.append(f"{name} = {found:.4f}")
    return lines


def spur_curve(pattern, reach=SPUR_REACH, step=SPUR_CURVE_STEP):
    """Text of the model's spur against the residual, a row every step % from -reach to +reach."""
    count = int(round(reach / step))
    rows = ["residual_pct spur_dbc"]
    rows += [f"{index * step:.4f} {spur_at_residual(pattern, index * step):.3f}" for index in range(-count, count + 1)]
    return "\n".join(rows) + "\n"


# the logic on the plant

def rise_time(trace, column="lock", f_ref=F_REF):
    """s from the first reference edge to the first cycle where column is set, an error if it never is."""
    rows = np.nonzero(trace[column])[0]
    if rows.size == 0:
        raise MeasurementError(f"{column} never rose in {trace.length} reference cycles")
    return float(trace["cycle"][rows[0]]) / f_ref


def balance_name(edge, seed=None):
    return f"balance_{edge}" if seed is None else f"balance_seed{seed}_{edge}"


def replay_name(edge):
    return f"balance_replay_{edge}"


def copies_name(edge):
    return f"copies_{edge}"


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no worst of {values!r}")
    return max(values)


# CTRL: enable, nsel in bits 2:1 and duty_en
CTRL_ENABLE = 0x01
CTRL_DUTY = 0x20


def ratio_writes(n=N):
    """APB writes that set nsel for n at the first reference edge; none at 16, CTRL's reset value."""
    if n not in model.RATIOS:
        raise MeasurementError(f"no nsel divides by {n}")
    if n == model.RATIOS[-1]:
        return ()
    return ((0, cosim.CTRL, CTRL_ENABLE | (n - model.RATIOS[0]) << 1 | CTRL_DUTY),)


def start_code(bench, named=None):
    """The bench's start code, or with named, a (band, fine), that code on the lines the search measured.

    A named band that the search did not measure near the target is measured at mid-scale and at
    the named code first. It heads every chain of runs, so it never waits for a job slot.
    """
    with ngspice.without_waiting():
        start = bench.start_code()
        if named is None:
            return start
        band, fine = named
        if band not in {measured for measured, _ in start.near}:
            found = bench.frequencies([(band, MIDDLE), (band, fine)], name="named")
            start = start._replace(near={**start.near, **found}, table={**start.table, **found})
    return named_code(start, band, fine, N * F_REF)


def first_step(bench, start):
    """The phase-step run that heads the model, loop and seeds benches at a corner, each running its own.

    It heads every chain of runs, so it never waits for a job slot.
    """
    with ngspice.without_waiting():
        return bench.phase_step(start.band, start.fine, start.fine_error, probes=[*NODES[1:], *REPLICAS],
                                with_balance=False)


def rising_balance(bench, start, step, t_ref, keep_edge=False):
    """The rising lock point's nominal balance on the phase step of first_step, at full priority."""
    with ngspice.without_waiting():
        found = balance.of_step(bench, step, start.band, start.fine, start.fine_error, t_ref=t_ref,
                                keep_edge=keep_edge)
    return step._replace(balance=found.code, rising_balance=found)


def balance_tasks(bench, start, t_ref, edges=("rising", "falling"), seeds=balance.SEEDS):
    """Tasks of the latch balance at each lock point of edges, nominal, and with each seed's mismatch.

    The nominal one runs in the phase-step deck. Where there are seeds, one more task a lock point
    runs the smaller deck, its nominal copy and a copy for each seed side by side, and gives the
    figures that deck reads as {name: Balance}: its own nominal balance, and each seed's, the
    nominal code moved by the seed's shift. A balance beyond either end of the trim, or a sweep
    whose bb0 readings give no single flip, is a result of the design at that lock point, so it
    is kept as the result, an error, rather than stopping the bench.
    """
    def nominal_balance(step, falling):
        try:
            if not falling:
                return rising_balance(bench, start, step, t_ref, keep_edge=bool(seeds)).rising_balance
            return balance.of_step(bench, step, start.band, start.fine, start.fine_error, falling=falling,
                                   t_ref=t_ref, keep_edge=bool(seeds))
        except MeasurementError as error:
            return error

    def copies_balance(step, nominal, edge):
        names = [replay_name(edge), *(balance_name(edge, seed) for seed in seeds)]
        if isinstance(nominal, MeasurementError):
            return dict.fromkeys(names, MeasurementError(f"the balance it moves from is not measured ({nominal})"))
        try:
            found = balance.of_copies(bench, step, nominal, seeds, t_ref=t_ref)
        except MeasurementError as error:
            return dict.fromkeys(names, error)
        figures = {replay_name(edge): found[None]}
        for seed in seeds:
            figures[balance_name(edge, seed)] = seed_balance(nominal, found[None], found[seed])
        return figures

    listed = []
    for edge in edges:
        listed.append(Task(balance_name(edge), ("step",), partial(nominal_balance, falling=edge == "falling")))
        if seeds:
            listed.append(Task(copies_name(edge), ("step", balance_name(edge)), partial(copies_balance, edge=edge)))
    return listed


def seed_balance(nominal, replay, seeded):
    """A seed's figure from the smaller deck's nominal and seeded copies, or the error that leaves it out."""
    if isinstance(replay, MeasurementError):
        return MeasurementError(f"the balance it moves from is not measured ({replay})")
    if isinstance(seeded, MeasurementError):
        return seeded
    try:
        return balance.shifted(nominal, replay, seeded)
    except MeasurementError as error:
        return error


def print_balances(results, edges=("rising", "falling"), seeds=balance.SEEDS):
    """Print each balance of balance_tasks, one not measured with its reason, and the seeds' margin."""
    if seeds:
        for edge in edges:
            found = results[replay_name(edge)]
            if isinstance(found, MeasurementError):
                not_measured(replay_name(edge), found)
            else:
                figure(replay_name(edge), found.code, 2)
    missing = []
    for seed in (None, *seeds):
        for edge in edges:
            found = results[balance_name(edge, seed)]
            if isinstance(found, MeasurementError):
                not_measured(balance_name(edge, seed), found)
                missing.append(balance_name(edge, seed))
            else:
                figure(balance_name(edge, seed), found.code, 2)
    if not seeds:
        return
    seeded = [results[balance_name(edge, seed)] for seed in seeds for edge in edges]
    if any(isinstance(found, MeasurementError) for found in seeded):
        not_measured("balance_margin_codes", f"{', '.join(missing)} are not measured")
    else:
        figure("balance_margin_codes", balance.margin(found.code for found in seeded), 2)


SEED_WORKERS = 2


def seed_balances(bench, start, step, t_ref, workers=SEED_WORKERS):
    """Printed lines of the latch balance at both lock points, nominal and under each seed.

    Both lock points' nominal balances, and then their smaller decks, run workers side by side.
    """
    edges = ("rising", "falling")
    listed = [Task("step", (), lambda: step), *balance_tasks(bench, start, t_ref, edges, balance.SEEDS)]
    results = tasks.run(listed, workers)
    for edge in edges:
        results.update(results.pop(copies_name(edge)))
    text = io.StringIO()
    with redirect_stdout(text):
        print_balances(results, edges, balance.SEEDS)
    return text.getvalue()


def seeds_main(named=None, default=ROOT / "build/seeds"):
    """The seeds bench: the latch balance at both lock points, nominal and under each mismatch seed.

    It makes every run it reads, the start code and the phase step included. named, a (band, fine),
    runs it at that code in place of the start code it finds.
    """
    started = cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = Bench(folder, vdd, cells=cells())
    t_ref = 1 / F_REF
    start = start_code(bench, named)
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}", flush=True)
    figure("start_cpu_s", cpu() - started, 0)

    mark = cpu()
    step = first_step(bench, start)
    figure("step_cpu_s", cpu() - mark, 0)

    mark = cpu()
    print(seed_balances(bench, start, step._replace(run=None), t_ref), end="")
    figure("balances_cpu_s", cpu() - mark, 0)
    figure("cpu_s", cpu() - started, 0)


def main(noise=True, tracking=True, extra=(), report=None, default=ROOT / "build/model", named=None):
    """The model bench at the corner signoff names, with its runs side by side.

    The wire-load study runs the same bench with noise and tracking off, which leave out the noise
    runs with model.rj_ps and the tracking-lock runs with track_lock_us. extra are more tasks that
    need only the start code, given it; report(results) prints their figures after the runs.
    named, a (band, fine), runs every run at that code in place of the start code the bench finds.
    """
    started = cpu()
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    bench = Bench(folder, vdd, cells=cells())
    target = N * F_REF
    t_ref = 1 / F_REF
    print(f"division_ratio = {N}")

    # The start code and the phase step head every chain of runs, so they never wait for a job slot.
    start = start_code(bench, named)
    print(f"start_band = {start.band}")
    print(f"start_fine = {start.fine}")
    print(f"start_frac = {start.frac}", flush=True)
    figure("band_ratio", band_ratio(start.table), 5)

    # The ring holds every band the start code measured near the target, as in the loop bench.
    ring = model_ring(start)

    def side(step, name, error, cycles):
        """beta of a phase step from one side, onto the rest point of the main step."""
        arrivals = bench.side_step(start.band, start.fine, step, error, cycles, name=name)
        return anchored_beta(arrivals, step.settled)

    # The rising lock point's nominal balance places the model's latch. The falling one and the
    # mismatch seeds are printed and no row, so they run in the seeds bench, and the planted strong
    # injection, which reruns this bench at every corner, does not rerun them.
    balances = balance_tasks(bench, start, t_ref, edges=("rising",), seeds=())

    # Every run that needs only the start code goes side by side: the phase step, which the single
    # pulses, the side steps and the balance wait for and so is listed first, the balance run and
    # the noise runs.
    listed = [Task("step", (), partial(first_step, bench, start)),
              *balances,
              *(noise_bench.tasks(bench, start, folder) if noise else ()),
              Task("step_late5", ("step",), partial(side, name="step_late5", error=SMALL_STEP,
                                                    cycles=SMALL_STEP_CYCLES)),
              Task("step_early5", ("step",), partial(side, name="step_early5", error=-SMALL_STEP,
                                                     cycles=SMALL_STEP_CYCLES))]
    listed.append(Task("pulses", ("step",), lambda step: bench.single_pulses(start.band, start.fine, step.dly,
                                                                             step.trajectory, step.neutral)))
    listed += [task(bench, start) for task in extra]
    results = tasks.run(listed, WORKERS)
    if report is not None:
        report(results)

    # phase step
    step = results["step"]
    figure("beta_late", step.beta, 4)
    figure("bandwidth_late_mhz", model.bandwidth(step.beta) / 1e6, 2)
    small = [results["step_late5"], results["step_early5"]]
    figure("beta_late_5ps", small[0], 4)
    figure("beta_early_5ps", small[1], 4)
    figure("beta_small", slope_through_rest(*small), 4)
    figure("bandwidth_mhz", model.bandwidth(slope_through_rest(*small)) / 1e6, 2)
    figure("neutral_ps", step.neutral * 1e12, 2)
    figure("trim_step_ps", step.trim.step * 1e12, 3)

    print_balances(results, edges=("rising",), seeds=())
    if isinstance(results["balance_rising"], MeasurementError):
        raise results["balance_rising"]
    step = step._replace(balance=results["balance_rising"].code, rising_balance=results["balance_rising"])
    figure("balance_margin_codes", balance.margin([step.balance]), 2)

    # random jitter: the ring's impulse sensitivity and .noise at bias points of its cycle
    if noise:
        for name, value, digits in noise_bench.figures(results, step.beta, folder):
            figure(name, value, digits)

    # the plant, as the loop bench builds it
    # The single pulses slip through the ring period only where no pull outgrows the slip, so a
    # pair that pulls harder locks the sweep and leaves a gap. That is a result of the design: the
    # figures that need the plant are left out, which signoff then reports as not measured.
    try:
        plant = measured_plant(ring, step, results["pulses"], vdd)
    except MeasurementError as error:
        not_measured("threshold*_mv, t_off0_ps, capture_early_ps, capture_late_ps, pull_early_ps, pull_late_ps, "
                     "band, fine, frac, dly, track_lock_us, residual_pct, spur_dbc", error)
        figure("runs_cpu_s", cpu() - started, 0)
        figure("cpu_s", cpu() - started, 0)
        return
    params = plant.params
    for index, level in enumerate(plant.levels):
        figure(f"threshold{index}_mv", level * 1e3, 1)
    print("t_off0 = latches.rise[0] - balance_rising * trim_step")
    figure("t_off0_ps", params.t_off0 * 1e12, 2)
    data, sources = step.run.data, step.run.sources
    period = step.trajectory[1]
    cycles = settled_cycles(len(sources))
    figure("t_off0_crossing_ps", (step.trim.intercept - step.neutral) * 1e12, 2)
    rising = crossings(data["t"], data["x0"], vdd / 2, "rise")
    settling = phase_step.arrivals(rising, sources, step.centre, period) - step.settled
    # A pattern that cannot be carried to the rest point leaves the model's spur figures out, which
    # signoff then reports as not measured, and the bench goes on to its other figures.
    try:
        pattern = disturbance(rising, sources, cycles, step.neutral, period, settling)
    except MeasurementError as error:
        pattern = error

    # g over a ring period from the single pulses
    write_injection(folder / "injection.txt", plant.errors, plant.shifts)

    # capture and peak pull on each side of the rising lock point
    # A table that never turns back is a result of the design, so it is reported, not raised.
    try:
        pull = capture(plant.errors, plant.shifts, period)
    except MeasurementError as error:
        not_measured("capture_early_ps, capture_late_ps, pull_early_ps, pull_late_ps", error)
    else:
        figure("capture_early_ps", pull.early * 1e12, 2)
        figure("capture_late_ps", pull.late * 1e12, 2)
        figure("pull_early_ps", pull.pull_early * 1e12, 3)
        figure("pull_late_ps", pull.pull_late * 1e12, 3)
    figure("runs_cpu_s", cpu() - started, 0)

    # the logic on the plant
    # A start-up that never calibrates, or a start that never locks, is a result of the design and
    # not a failed simulation: the bench says so and leaves out the figures that depend on it,
    # which signoff then reports as not measured.
    mark = cpu()
    (folder / "params.json").write_text(cosim.params_to_json(params))
    logic = folder / "logic"
    trace = cosim.run(logic, params, cosim.Start(), STARTUP_CYCLES, until="cal_done", extra=TRACKED_CYCLES,
                      writes=ratio_writes())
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
    if tracking:
        times = []
        for index in range(TRACK_PHASES):
            error = (index / TRACK_PHASES - 0.5) * period
            begin = cosim.Start(override=True, band=band, fine=MIDDLE, frac=0, dly=dly, error=error)
            times.append(cosim.run(logic, params, begin, TRACK_CYCLES, until="lock", writes=ratio_writes()))
        try:
            figure("track_lock_us", worst(rise_time(result) for result in times) * 1e6, 2)
        except MeasurementError as error:
            not_measured("track_lock_us", error)
    figure("logic_cpu_s", cpu() - mark, 0)

    # residual of the transistor ring at the tracked code
    mark = cpu()
    measured = bench.frequencies([(band, fine)] + ([(band, fine + 1)] if frac else []), name="residual")
    low = measured[band, fine]
    high = measured[band, fine + 1] if frac else low
    figure("residual_pct", residual(low, high, frac, target) * 100, 4)
    figure("residual_cpu_s", cpu() - mark, 0)

    # spur of the model at the tracked code, with the pulse's own pattern
    eps = model.epsilon(params, band, fine + frac / 16)
    if isinstance(pattern, MeasurementError):
        not_measured("spur_pulse_dbc, spur_dbc and the spur against the residual", pattern)
    else:
        figure("spur_pulse_dbc", model_spur(pattern, 0.0).worst_dbc, 2)
        figure("spur_dbc", model_spur(pattern, eps).worst_dbc, 2)

        # spur against the residual, with the same pattern
        (folder / "pattern.txt").write_text("position pattern_ps\n" + "".join(
            f"{index} {value * 1e12:.4f}\n" for index, value in enumerate(pattern)))
        (folder / "spur_residual.txt").write_text(spur_curve(pattern))
        print("\n".join(spur_sweep(pattern)), flush=True)
    figure("cpu_s", cpu() - started, 0)
