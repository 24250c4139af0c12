"""Output edges against the reference grid: phase error, lock error, spur, and supply power."""

from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError


class Spur(NamedTuple):
    """Sidebands in dBc at the reference harmonics below half the output frequency."""

    reference_dbc: float
    worst_dbc: float
    worst_harmonic: int
    levels_dbc: np.ndarray


def _times(name, values, minimum):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not an array of times ({error})") from error
    if times.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {times.shape}")
    if times.size < minimum:
        raise MeasurementError(f"{name}: {times.size} values, need at least {minimum}")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name}: non-finite values")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name}: times do not increase")
    return times


def _count(name, value, minimum=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise MeasurementError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def _placed(out_edges, ref_edges, n, last_cycles=None):
    """Output edges of the record (or of its last cycles) with their errors and grid slots."""
    n = _count("n", n)
    ref = _times("reference edges", ref_edges, 2)
    out = _times("output edges", out_edges, 2)

    # reference sanity
    periods = np.diff(ref)
    spread = periods / np.median(periods)
    worst = int(np.argmax(np.abs(spread - 1)))
    if abs(spread[worst] - 1) > 0.25:
        raise MeasurementError(f"reference interval {worst} is {spread[worst]:.2f} times the median: "
                               "a missing or extra reference edge")
    if last_cycles is not None:
        last_cycles = _count("last_cycles", last_cycles)
        if last_cycles > periods.size:
            raise MeasurementError(f"{periods.size} reference cycles, fewer than the {last_cycles} asked for")
        ref = ref[-(last_cycles + 1):]
        periods = periods[-last_cycles:]

    # grid phase in output cycles
    cycle = np.searchsorted(ref, out, side="right") - 1
    inside = (cycle >= 0) & (cycle < periods.size)
    times, cycle = out[inside], cycle[inside]
    if times.size < 2:
        raise MeasurementError(f"{times.size} output edges inside the reference record")
    phase = n * (cycle + (times - ref[cycle]) / periods[cycle])

    # edge train sanity
    spacing = np.diff(phase)
    if spacing.min() <= 0.5:
        index = int(np.argmin(spacing))
        raise MeasurementError(f"output edges at {times[index]:.6e} s are {spacing[index]:.2f} output periods "
                               "apart: an extra edge, both edges, or the wrong n")
    ratio = (times.size - 1) / (phase[-1] - phase[0])
    if abs(ratio - 1) > 0.25:
        raise MeasurementError(f"output runs at {ratio:.3f} times n times the reference: the wrong n or edge train")
    if phase[0] > 1.5 or phase[-1] < n * periods.size - 1.5:
        raise MeasurementError("output edges do not cover the reference record")

    # We count edges rather than wrap to the nearest grid point, so a slip keeps its whole period.
    index = np.arange(times.size)
    slots = index + int(np.round(np.mean(phase - index)))
    owner = np.clip(slots // n, 0, periods.size - 1)
    grid = ref[owner] + (slots - n * owner) * periods[owner] / n
    errors = times - grid
    return times, errors - errors.mean(), slots, periods


def _folded(out_edges, ref_edges, n, last_cycles):
    _, errors, slots, periods = _placed(out_edges, ref_edges, n, last_cycles)
    position = slots % n
    counts = np.bincount(position, minlength=n)
    if np.any(counts == 0):
        raise MeasurementError(f"no output edge at position {int(np.argmin(counts))} of the reference cycle")
    pattern = np.bincount(position, weights=errors, minlength=n) / counts
    return pattern, periods.mean() / n


def phase_error(out_edges, ref_edges, n):
    """Each output edge's timing error against the grid of n slots per reference interval.

    Returns (times, errors) in seconds, errors with their mean removed. Only edges between the
    first and last reference edge are placed. A slip stays in the error as a whole output period.
    """
    times, errors, _, _ = _placed(out_edges, ref_edges, n)
    return times, errors


def lock_error_pp(out_edges, ref_edges, n, last_cycles=8):
    """Peak-to-peak phase error in seconds over the last reference cycles of the record."""
    _, errors, _, _ = _placed(out_edges, ref_edges, n, last_cycles)
    return float(errors.max() - errors.min())


def deterministic_jitter_pp(out_edges, ref_edges, n, last_cycles=8):
    """Peak-to-peak in seconds of the error averaged by edge position in the reference cycle."""
    pattern, _ = _folded(out_edges, ref_edges, n, last_cycles)
    return float(pattern.max() - pattern.min())


def spur_dbc(out_edges, ref_edges, n, last_cycles=8):
    """Reference spurs of the output from the folded phase error, in dBc.

    Harmonic h of the reference, below half the output frequency, with phase amplitude phi in
    radians of the output gives a sideband of 20 log10(phi / 2). A sawtooth of N eps cycles
    peak-to-peak has phi = 2 N eps at the reference, which is the 20 log10(N eps) of a drifting ring.
    """
    n = _count("n", n, 3)
    pattern, out_period = _folded(out_edges, ref_edges, n, last_cycles)

    harmonics = np.arange(1, (n + 1) // 2)
    rotation = np.exp(-2j * np.pi * np.outer(harmonics, np.arange(n)) / n)
    amplitude = 2 / n * np.abs(rotation @ pattern)
    radians = 2 * np.pi * amplitude / out_period
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(radians / 2)

    worst = int(np.argmax(levels))
    return Spur(float(levels[0]), float(levels[worst]), int(harmonics[worst]), levels)


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power in watts drawn from a supply between t_start and t_stop.

    i_supply is the source's ngspice branch current, negative while it delivers power. vdd is its
    voltage, a number or a waveform on t.
    """
    t = _times("time", t, 2)
    current = np.asarray(i_supply, dtype=float)
    voltage = np.asarray(vdd, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(t.shape, float(voltage))
    if current.shape != t.shape or voltage.shape != t.shape:
        raise MeasurementError(f"supply current {current.shape} and voltage {voltage.shape} must match time {t.shape}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("supply current or voltage not finite")
    if np.any(voltage <= 0):
        raise MeasurementError("supply voltage must be positive")
    t_start, t_stop = float(t_start), float(t_stop)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t[0] <= t_start < t_stop <= t[-1]):
        raise MeasurementError(f"window {t_start} to {t_stop} s is not inside the data, {t[0]} to {t[-1]} s")

    # The time step varies, so integrate rather than average samples.
    power = -voltage * current
    inner = (t > t_start) & (t < t_stop)
    span = np.concatenate(([t_start], t[inner], [t_stop]))
    drawn = np.concatenate(([np.interp(t_start, t, power)], power[inner], [np.interp(t_stop, t, power)]))
    mean = np.trapezoid(drawn, span) / (t_stop - t_start)
    if mean < 0:
        raise MeasurementError(f"the supply absorbs {-mean:.3e} W: pass the source's own branch current")
    return float(mean)


# duty cycle

def duty_cycles(rising, falling):
    """Duty cycle of each whole period of an edge train, as a fraction.

    A period runs from one rising edge to the next, and its high time ends at the one falling edge
    between them. Returns (rising edges that open a period, duty of each).
    """
    rise = _times("rising edges", rising, 2)
    fall = np.asarray(falling, dtype=float)
    if fall.ndim != 1 or not np.all(np.isfinite(fall)):
        raise MeasurementError("falling edges must be a finite one-dimensional array")
    if fall.size and np.any(np.diff(fall) <= 0):
        raise MeasurementError("falling edges: times do not increase")

    # exactly one falling edge inside every period
    inside = np.searchsorted(fall, rise[1:], side="left") - np.searchsorted(fall, rise[:-1], side="right")
    if np.any(inside != 1):
        where = int(np.argmax(inside != 1))
        raise MeasurementError(f"{inside[where]} falling edges between the rising edges at {rise[where]:.6e} "
                               f"and {rise[where + 1]:.6e} s, expected one")
    ends = fall[np.searchsorted(fall, rise[:-1], side="right")]
    return rise[:-1], (ends - rise[:-1]) / np.diff(rise)


def mean_duty(rising, falling, start, stop):
    """Duty cycle over the whole periods that open in [start, stop): high time over their span."""
    opens, duties = duty_cycles(rising, falling)
    chosen = (opens >= start) & (opens < stop)
    if not np.any(chosen):
        raise MeasurementError(f"no whole period opens between {start:.6e} and {stop:.6e} s")
    rise = np.asarray(rising, dtype=float)
    index = np.nonzero(chosen)[0]
    periods = rise[index + 1] - rise[index]
    return float(np.sum(duties[index] * periods) / np.sum(periods))
