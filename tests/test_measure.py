import numpy as np
import pytest

from tumiclk.measure import average_power, deterministic_jitter_pp, lock_error_pp, phase_error, spur_dbc
from tumiclk.waveform import MeasurementError, crossings

N = 16
T_REF = 2.5e-9
T_OUT = T_REF / N
PS = 1e-12


def reference(cycles, jitter=0.0):
    edges = 0.2e-9 + T_REF * np.arange(cycles + 1)
    if jitter:
        edges += np.random.default_rng(7).normal(0.0, jitter, edges.size)
    return edges


def output(ref, pattern, offset=0.3 * T_OUT):
    """One edge per slot of every reference cycle, displaced by pattern(cycle, slot).

    The ring keeps running for one cycle past the last reference edge, as it does in a simulation.
    """
    cycle, slot = np.divmod(np.arange(N * ref.size), N)
    periods = np.append(np.diff(ref), ref[-1] - ref[-2])
    return ref[cycle] + slot * periods[cycle] / N + offset + pattern(cycle, slot)


def sawtooth(step):
    return lambda cycle, slot: step * slot


def level_dbc(amplitude):
    return 20 * np.log10(np.pi * amplitude / T_OUT)


# phase error

def test_sawtooth_error_is_known():
    ref = reference(12)
    edges = output(ref, sawtooth(0.1 * PS))
    times, errors = phase_error(edges, ref, N)

    kept = edges[edges < ref[-1]]
    np.testing.assert_array_equal(times, kept)
    slot = np.arange(kept.size) % N
    np.testing.assert_allclose(errors, 0.1 * PS * (slot - slot.mean()), rtol=0, atol=1e-19)


def test_late_edge_gives_positive_error():
    ref = reference(12)
    edges = output(ref, lambda cycle, slot: np.where((cycle == 5) & (slot == 3), 2 * PS, 0.0))
    times, errors = phase_error(edges, ref, N)
    late = np.argmin(np.abs(times - (ref[5] + 3.3 * T_OUT + 2 * PS)))
    assert errors[late] == pytest.approx(2 * PS * (1 - 1 / times.size), abs=1e-19)
    assert np.all(np.delete(errors, late) < 0)


def test_grid_follows_reference_jitter():
    ref = reference(12, jitter=2 * PS)
    edges = output(ref, sawtooth(0.1 * PS))
    _, errors = phase_error(edges, ref, N)
    slot = np.arange(errors.size) % N
    np.testing.assert_allclose(errors, 0.1 * PS * (slot - slot.mean()), rtol=0, atol=1e-18)


# lock error and deterministic jitter

def test_lock_error_of_sawtooth():
    ref = reference(20)
    edges = output(ref, sawtooth(0.1 * PS))
    assert lock_error_pp(edges, ref, N) / PS == pytest.approx(1.5, rel=1e-6)


def test_lock_error_uses_last_cycles_only():
    ref = reference(20)
    edges = output(ref, lambda cycle, slot: np.where(cycle < 12, 3 * PS * slot, 0.1 * PS * slot))
    assert lock_error_pp(edges, ref, N, last_cycles=8) / PS == pytest.approx(1.5, rel=1e-6)
    assert lock_error_pp(edges, ref, N, last_cycles=9) / PS == pytest.approx(45, rel=1e-6)


def test_rising_edges_are_measured_not_falling():
    # Only the rising edges carry the sawtooth, so a swapped edge reads as a clean clock.
    ref = reference(20)
    rise = output(ref, sawtooth(0.1 * PS))
    fall = output(ref, lambda cycle, slot: 0.0 * slot, offset=0.8 * T_OUT)
    ramp = 10 * PS
    t = np.sort(np.concatenate([rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]))
    v = np.where(np.isin(t, rise + ramp / 2) | np.isin(t, fall - ramp / 2), 0.7, 0.0)

    measured = crossings(t, v, 0.35, "rise")
    np.testing.assert_allclose(measured, rise, rtol=0, atol=1e-18)
    assert lock_error_pp(measured, ref, N) / PS == pytest.approx(1.5, rel=1e-6)
    assert lock_error_pp(crossings(t, v, 0.35, "fall"), ref, N) < 1e-3 * PS


def test_gradual_slip_counts_whole_period():
    ref = reference(20)
    start = N * 13
    drift = lambda cycle, slot: T_OUT * np.clip((N * cycle + slot - start) / (5 * N), 0.0, 1.0)
    edges = output(ref, drift)
    assert lock_error_pp(edges, ref, N) / PS == pytest.approx(T_OUT / PS, rel=1e-6, abs=0)

    _, errors = phase_error(edges, ref, N)
    assert (errors[-1] - errors[0]) / PS == pytest.approx(T_OUT / PS, rel=1e-6, abs=0)


def test_slip_ahead_counts_whole_period():
    ref = reference(20)
    start = N * 13
    drift = lambda cycle, slot: -T_OUT * np.clip((N * cycle + slot - start) / (5 * N), 0.0, 1.0)
    assert lock_error_pp(output(ref, drift), ref, N) / PS == pytest.approx(T_OUT / PS, rel=1e-6, abs=0)


def test_missing_edge_counts_whole_period():
    ref = reference(20)
    edges = np.delete(output(ref, sawtooth(0.0)), N * 16 + 5)
    assert lock_error_pp(edges, ref, N) / PS == pytest.approx(T_OUT / PS, rel=1e-6, abs=0)


def test_deterministic_jitter_drops_the_aperiodic_part():
    ref = reference(20)
    wander = 0.4 * PS
    edges = output(ref, lambda cycle, slot: 0.1 * PS * slot + wander * (-1.0) ** cycle)
    assert lock_error_pp(edges, ref, N) / PS == pytest.approx(1.5 + 0.8, rel=1e-6)
    assert deterministic_jitter_pp(edges, ref, N) / PS == pytest.approx(1.5, rel=1e-6)


def test_deterministic_jitter_edge_at_reference_edge():
    # Edges sitting right on the reference edge land on either side of it, which must not
    # move them to another position of the cycle.
    ref = reference(20)
    dither = lambda cycle, slot: 0.2 * PS * slot + np.where(slot == 0, 0.05 * PS * (-1.0) ** cycle, 0.0)
    edges = output(ref, dither, offset=0.0)
    assert deterministic_jitter_pp(edges, ref, N) / PS == pytest.approx(3.0, rel=1e-6)


# spur

@pytest.mark.parametrize("eps", [4e-4, -4e-4, 1e-3])
def test_spur_of_drifting_ring(eps):
    ref = reference(20)
    step = T_OUT * (1 / (1 + eps) - 1)
    spur = spur_dbc(output(ref, sawtooth(step)), ref, N)

    exact = 20 * np.log10(np.pi * abs(step) / T_OUT / np.sin(np.pi / N))
    assert spur.reference_dbc == pytest.approx(exact, abs=1e-6)
    assert spur.reference_dbc == pytest.approx(20 * np.log10(N * abs(eps)), abs=0.1)
    assert spur.worst_harmonic == 1


def test_spur_of_sinusoid():
    ref = reference(20)
    amplitude = 0.5 * PS
    edges = output(ref, lambda cycle, slot: amplitude * np.sin(2 * np.pi * slot / N + 0.4))
    spur = spur_dbc(edges, ref, N)
    assert spur.reference_dbc == pytest.approx(level_dbc(amplitude), abs=1e-6)
    assert spur.levels_dbc.size == 7
    assert np.all(spur.levels_dbc[1:] < spur.reference_dbc - 100)


@pytest.mark.parametrize("first, third", [(0.5 * PS, 0.8 * PS), (0.8 * PS, 0.5 * PS)])
def test_worst_spur_is_the_largest(first, third):
    ref = reference(20)
    pattern = lambda cycle, slot: (first * np.cos(2 * np.pi * slot / N)
                                   + third * np.cos(2 * np.pi * 3 * slot / N + 1.0))
    spur = spur_dbc(output(ref, pattern), ref, N)
    assert spur.reference_dbc == pytest.approx(level_dbc(first), abs=1e-6)
    assert spur.worst_dbc == pytest.approx(level_dbc(max(first, third)), abs=1e-6)
    assert spur.worst_harmonic == (3 if third > first else 1)


def test_spur_ignores_half_reference_wander():
    ref = reference(20)
    clean = spur_dbc(output(ref, sawtooth(0.05 * PS)), ref, N)
    wander = spur_dbc(output(ref, lambda cycle, slot: 0.05 * PS * slot + 0.3 * PS * (-1.0) ** cycle), ref, N)
    assert wander.reference_dbc == pytest.approx(clean.reference_dbc, abs=1e-6)


# garbled input

MEASURES = [
    lambda out, ref, n=N: phase_error(out, ref, n),
    lambda out, ref, n=N: lock_error_pp(out, ref, n),
    lambda out, ref, n=N: deterministic_jitter_pp(out, ref, n),
    lambda out, ref, n=N: spur_dbc(out, ref, n),
]


def garbled_cases():
    ref = reference(12)
    out = output(ref, sawtooth(0.1 * PS))
    unsorted = out.copy()
    unsorted[[40, 41]] = unsorted[[41, 40]]
    both = np.sort(np.concatenate([out, out + 0.5 * T_OUT]))
    glitch = np.sort(np.append(out, out[100] + 1 * PS))
    return {
        "empty output": ([], ref, N),
        "empty reference": (out, [], N),
        "one reference edge": (out, ref[:1], N),
        "nan output": (np.where(np.arange(out.size) == 30, np.nan, out), ref, N),
        "inf reference": (out, np.where(np.arange(ref.size) == 3, np.inf, ref), N),
        "unsorted output": (unsorted, ref, N),
        "unsorted reference": (out, ref[::-1], N),
        "repeated edge": (np.insert(out, 50, out[50]), ref, N),
        "two dimensions": (out.reshape(-1, N), ref, N),
        "text": (["a", "b", "c"], ref, N),
        "both edges": (both, ref, N),
        "glitch": (glitch, ref, N),
        "half n": (out, ref, N // 2),
        "double n": (out, ref, 2 * N),
        "zero n": (out, ref, 0),
        "fractional n": (out, ref, 16.0),
        "missing reference edge": (out, np.delete(ref, 6), N),
        "output stops early": (out[: N * 8], ref, N),
        "output starts late": (out[N * 6:], ref, N),
    }


@pytest.mark.parametrize("measure", MEASURES, ids=["phase", "lock", "dj", "spur"])
@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_raises(measure, case):
    out, ref, n = garbled_cases()[case]
    with pytest.raises(MeasurementError):
        measure(out, ref, n)



@pytest.mark.parametrize("drop", [3, 17])
def test_missing_reference_edge_is_named(drop):
    ref = reference(20)
    out = output(ref, sawtooth(0.1 * PS))
    with pytest.raises(MeasurementError, match="reference edge"):
        lock_error_pp(out, np.delete(ref, drop), N)

@pytest.mark.parametrize("measure", [lock_error_pp, deterministic_jitter_pp, spur_dbc])
def test_too_few_reference_cycles_raises(measure):
    ref = reference(6)
    out = output(ref, sawtooth(0.1 * PS))
    with pytest.raises(MeasurementError):
        measure(out, ref, N, last_cycles=8)
    with pytest.raises(MeasurementError):
        measure(out, ref, N, last_cycles=0)
    measure(out, ref, N, last_cycles=6)


# supply power

def ramp_supply():
    t = np.concatenate([np.linspace(0.0, 1e-9, 200), np.linspace(1e-9, 2e-9, 5)[1:]])
    current = -(1e-3 + 1e-3 * t / 1e-9)
    return t, current


def test_power_of_current_ramp():
    # Dense samples in the first half would bias a plain sample mean.
    t, current = ramp_supply()
    assert average_power(t, current, 0.7, 0.5e-9, 1.6e-9) / 1e-3 == pytest.approx(0.7 * 2.05, rel=1e-9, abs=0)
    assert average_power(t, current, 0.7, 0.0, 2e-9) / 1e-3 == pytest.approx(0.7 * 2, rel=1e-9, abs=0)


def test_power_with_supply_waveform():
    t, _ = ramp_supply()
    voltage = 0.6 + 0.1 * t / 1e-9
    assert average_power(t, np.full(t.size, -2e-3), voltage, 0.0, 2e-9) / 1e-3 == pytest.approx(1.4, rel=1e-9, abs=0)


@pytest.mark.parametrize("case", ["swapped sign", "start before data", "stop after data", "empty window",
                                  "nan current", "unsorted time", "short current", "empty", "zero supply"])
def test_garbled_power_raises(case):
    t, current = ramp_supply()
    arguments = {
        "swapped sign": (t, -current, 0.7, 0.0, 2e-9),
        "start before data": (t, current, 0.7, -1e-10, 1e-9),
        "stop after data": (t, current, 0.7, 0.0, 2.1e-9),
        "empty window": (t, current, 0.7, 1e-9, 1e-9),
        "nan current": (t, np.where(t > 1e-9, np.nan, current), 0.7, 0.0, 2e-9),
        "unsorted time": (t[::-1], current, 0.7, 0.0, 2e-9),
        "short current": (t, current[:-1], 0.7, 0.0, 2e-9),
        "empty": ([], [], 0.7, 0.0, 2e-9),
        "zero supply": (t, current, 0.0, 0.0, 2e-9),
    }[case]
    with pytest.raises(MeasurementError):
        average_power(*arguments)
