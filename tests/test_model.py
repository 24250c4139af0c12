import math

import numpy as np
import pytest

from tumiclk import measure, model
from tumiclk.waveform import MeasurementError

PS = 1e-12
T_OUT = 1 / 6.4e9


def params(beta=0.32, slow_pct=0.0, t_off0=-16 * 0.56 * PS):
    """A ring that is slow_pct slow at code 256 of band 8, 0.03 % a code."""
    codes = (0, 256, 511)
    hertz = tuple(6.4e9 / (1 + slow_pct / 100) * (1 + 0.0003 * (code - 256)) for code in codes)
    ring = model.Ring(8, codes, hertz)
    return model.Params(ring, model.Injection(beta, T_OUT), model.Latches.ideal(T_OUT), t_off0, 0.56 * PS)


# loop dynamics

def test_bandwidth_closed_form():
    # beta 0.5: cos(wT) = (1 + 0.25 - 0.5) / 1 = 0.75, acos 0.7227 rad of 2 pi at 400 MHz
    assert model.bandwidth(0.5) == pytest.approx(46.01e6, rel=1e-3)


def test_bandwidth_is_the_minus_3_db_point_of_h():
    for beta in (0.16, 0.322, 0.45):
        f3 = model.bandwidth(beta)
        assert abs(model.transfer(beta, f3)) == pytest.approx(1 / math.sqrt(2), rel=1e-9, abs=0)
        assert abs(model.transfer(beta, 0.9 * f3)) > 1 / math.sqrt(2)


def test_bandwidth_rows_map_to_beta():
    # the specification's 10 to 40 MHz correspond to beta of about 0.145 and 0.456
    assert model.bandwidth(0.145) == pytest.approx(10e6, rel=0.03)
    assert model.bandwidth(0.456) == pytest.approx(40e6, rel=0.03)
    assert model.bandwidth(0.644) > 1.5 * model.bandwidth(0.322)


def test_bandwidth_of_a_very_strong_pull_is_half_the_reference_rate():
    assert model.bandwidth(0.95) == pytest.approx(200e6)


@pytest.mark.parametrize("beta", [0.0, -0.3, 2.0, float("nan")])
def test_bandwidth_refuses_an_unstable_beta(beta):
    with pytest.raises(MeasurementError):
        model.bandwidth(beta)


def test_fixed_run_decays_by_one_minus_beta():
    trace = model.run_fixed(params(beta=0.32), 8, 256, 12, error=2 * PS)
    errors = np.array(trace.errors)
    assert errors[1] / errors[0] == pytest.approx(0.68, rel=0.01)
    assert errors[5] / errors[4] == pytest.approx(0.68, rel=0.01)


def test_slow_ring_rests_late_by_eps_tref_over_beta():
    p = params(beta=0.32, slow_pct=0.01)
    eps = model.epsilon(p, 8, 256)
    assert eps == pytest.approx(1e-4, rel=1e-6)
    trace = model.run_fixed(p, 8, 256, 60)
    # 1e-4 x 2.5 ns / 0.32 = 0.781 ps late
    assert trace.errors[-1] == pytest.approx(0.781 * PS, rel=0.01, abs=0)
    fast = model.run_fixed(params(beta=0.32, slow_pct=-0.01), 8, 256, 60)
    assert fast.errors[-1] == pytest.approx(-0.781 * PS, rel=0.01, abs=0)


def test_settling_time_of_a_decay():
    errors = np.concatenate([20 * PS * 0.68 ** np.arange(30), np.zeros(16)])
    # 20 / e = 7.358 ps lies between 9.248 ps (cycle 2) and 6.289 ps (cycle 3)
    assert model.settling_time(errors) == pytest.approx(2 + (9.248 - 7.358) / (9.248 - 6.289), abs=2e-3)


def test_settling_time_reads_the_error_against_its_own_final_value():
    # 18 ps decaying by 0.68 a cycle onto 2 ps: the distance from 2 ps falls to 18 / e = 6.622 ps
    # between 8.323 ps (cycle 2) and 5.660 ps (cycle 3)
    errors = 2 * PS + 18 * PS * 0.68 ** np.arange(40)
    expected = 2 + (8.323 - 6.622) / (8.323 - 5.660)
    assert model.settling_time(errors) == pytest.approx(expected, abs=2e-3)
    assert model.settling_time(-errors) == pytest.approx(expected, abs=2e-3)
    # the same decay onto -3 ps or 0 ps reads the same
    assert model.settling_time(errors - 5 * PS) == pytest.approx(expected, abs=2e-3)
    assert model.settling_time(errors - 2 * PS) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("final", [0.0, 3 * PS, -4 * PS])
def test_settling_time_of_a_known_time_constant(final):
    # time constants of 2 and 4 cycles, exp(-k / tau) onto a nonzero final value
    k = np.arange(60)
    for tau in (2.0, 4.0):
        errors = final + 20 * PS * np.exp(-k / tau)
        assert model.settling_time(errors) == pytest.approx(tau, rel=0.02)


def test_settling_time_catches_a_factor_of_two_both_ways():
    k = np.arange(60)
    short = 1.5 * PS + 20 * PS * np.exp(-k / 2.5)
    long = -0.5 * PS + 20 * PS * np.exp(-k / 5.0)
    assert model.settling_time(long) / model.settling_time(short) == pytest.approx(2.0, rel=0.03)
    assert model.settling_time(short) / model.settling_time(long) == pytest.approx(0.5, rel=0.03)


def test_settling_time_is_not_read_against_zero():
    # onto 6 ps from 20 ps: against zero the 1/e point (7.36 ps) comes far later than against 6 ps
    k = np.arange(60)
    errors = 6 * PS + 14 * PS * np.exp(-k / 3.0)
    assert model.settling_time(errors) == pytest.approx(3.0, rel=0.02)
    against_zero = -3.0 * math.log((20 / math.e - 6) / 14)
    assert against_zero > 5


def test_settling_time_tells_beta_from_one_and_a_half_beta():
    slow = model.run_fixed(params(beta=0.32), 8, 256, 40, error=20 * PS).errors
    fast = model.run_fixed(params(beta=0.48), 8, 256, 40, error=20 * PS).errors
    difference = abs(model.settling_time(fast) - model.settling_time(slow)) / model.settling_time(slow)
    assert difference > 0.2


def test_settling_time_refuses_short_or_flat_runs():
    with pytest.raises(MeasurementError):
        model.settling_time(np.ones(10))
    with pytest.raises(MeasurementError):
        model.settling_time(np.zeros(40))
    with pytest.raises(MeasurementError):
        model.settling_time(np.concatenate([[1.0, np.nan], np.zeros(30)]))
    with pytest.raises(MeasurementError):
        model.settling_time(np.full((20, 2), 1.0))
    # a trajectory that has not come to rest before its last cycles
    with pytest.raises(MeasurementError):
        model.settling_time(20 * PS * 0.98 ** np.arange(40))


# spur

def test_drift_spur():
    assert model.drift_spur_dbc(1e-4) == pytest.approx(20 * math.log10(16e-4))
    assert model.drift_spur_dbc(-1e-4) == model.drift_spur_dbc(1e-4)
    assert model.drift_spur_dbc(2e-4) - model.drift_spur_dbc(1e-4) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        model.drift_spur_dbc(0.0)


def test_sawtooth_of_a_drift():
    beta, eps = 0.32, 1e-4
    steady = model.lock_error(beta, eps)
    phase = model.output_phase([steady] * 4, beta, eps)
    cycle = phase[:16]
    # the edge drifts eps Tref / N an output period, and eps Tref over the reference cycle
    assert np.diff(cycle) == pytest.approx(np.full(15, eps * 2.5e-9 / 16), rel=1e-6, abs=0)
    assert cycle[0] + eps * 2.5e-9 == pytest.approx(steady)
    slow = model.output_phase([-steady] * 4, beta, -eps)
    assert np.all(np.diff(slow[:16]) < 0)


def test_spur_of_the_sawtooth_edge_train():
    beta, eps = 0.32, 1e-4
    steady = model.lock_error(beta, eps)
    phase = model.output_phase([steady] * 64, beta, eps)
    reference = np.arange(65) * 2.5e-9
    edges = np.arange(phase.size) * 2.5e-9 / 16 + phase + 50 * PS
    spur = measure.spur_dbc(edges, reference, 16, last_cycles=32)
    assert spur.worst_dbc == pytest.approx(model.drift_spur_dbc(eps), abs=0.3)


# noise

def test_white_phase_noise_integrates_to_known_jitter():
    frequency = np.logspace(4, np.log10(200e6), 400)
    # 1e-14 rad^2/Hz over 200 MHz is 1.414 mrad, 35.17 fs at 6.4 GHz
    assert model.jitter_rms(frequency, np.full(400, 1e-14), 6.4e9) == pytest.approx(35.17e-15, rel=1e-3, abs=0)
    assert model.jitter_rms(frequency, np.full(400, 4e-14), 6.4e9) == pytest.approx(70.34e-15, rel=1e-3, abs=0)


def test_dbc_per_hz_to_phase_psd():
    assert model.dbc_to_phase_psd(-150) == pytest.approx(2e-15, abs=0)


def test_output_psd_low_and_high_pass():
    beta = 0.32
    low, nyquist = 1e3, 200e6
    frequency = np.array([low, nyquist * (1 - 1e-9)])

    # ring noise only below f_ref / 2 reaches the pulsed edge as |1 - H|^2, with nothing folded in
    def first_zone(offsets):
        return np.where(offsets < nyquist, 1.0, 0.0)

    reference = model.output_psd(frequency, beta, 1.0, lambda offsets: np.zeros_like(offsets))
    ring = model.edge_psds(frequency, beta, 0.0, first_zone)[0]
    assert reference[0] == pytest.approx(256, rel=1e-3)
    assert ring[0] < 1e-4
    # at z = -1, H = beta / (2 - beta) and 1 - H = 2 (1 - beta) / (2 - beta)
    assert ring[1] == pytest.approx((2 * 0.68 / 1.68) ** 2, rel=1e-6)
    assert reference[1] == pytest.approx(256 * (0.32 / 1.68) ** 2, rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [
    (np.array([1e5, 200e6]), np.array([1e-14, 1e-14])),
    (np.array([1e4, 1e6]), np.array([1e-14, 1e-14])),
    (np.array([1e4, 200e6]), np.array([1e-14, np.nan])),
    (np.array([200e6, 1e4]), np.array([1e-14, 1e-14])),
    (np.array([1e4]), np.array([1e-14])),
])
def test_jitter_refuses_a_short_or_garbled_psd(frequency, psd):
    with pytest.raises(MeasurementError):
        model.jitter_rms(frequency, psd, 6.4e9)


# plant

def test_latches_read_early_and_late_edges():
    latches = model.Latches.ideal(T_OUT)
    # sampled 1 ps after x0's rising edge: x0 high, x1 not yet fallen, x2 low
    assert latches.sample(1 * PS) == (1, 1, 0)
    assert latches.sample(-1 * PS) == (0, 1, 0)
    # either side of the falling edge the window flips: x1 low, x2 high
    assert latches.sample(T_OUT / 2 + 1 * PS) == (0, 0, 1)
    assert latches.sample(T_OUT / 2 - 1 * PS) == (1, 0, 1)
    assert latches.sample(T_OUT + 1 * PS) == latches.sample(1 * PS)


def test_plant_samples_a_late_edge_low():
    plant = model.Plant(params(t_off0=0.0), error=3 * PS)
    step = plant.cycle(8, 256, True, dly=0)
    assert step.bits == (0, 1, 0)
    plant = model.Plant(params(t_off0=0.0), error=-3 * PS)
    assert plant.cycle(8, 256, True, dly=0).bits == (1, 1, 0)


def test_divider_counts_ring_edges():
    p = params(slow_pct=3.0)
    plant = model.Plant(p)
    edges = rises = 0
    for _ in range(200):
        step = plant.cycle(8, 256, False, 16)
        edges += len(step.edges)
        rises += len(step.divider)
    assert edges == pytest.approx(200 * 16 / 1.03, abs=1)
    assert rises == edges // 16
    assert model.Plant(p).cycle(8, 256, False, 16, n=14).edges


def wrapped_about_rising(p, error, noises):
    """e before every pulse at band 8, code 256, wrapped about the rising point as written out here."""
    period = p.ring.period(8, 256)
    drift = model.epsilon(p, 8, 256) / p.f_ref
    errors = []
    for noise in noises:
        errors.append(error)
        drifted = error - p.injection.g(error) + drift + noise
        error = drifted - period * math.floor(drifted / period + 0.5)
    return errors


def plant_errors(p, error, noises, **polarity):
    plant = model.Plant(p, error, **polarity)
    return [plant.cycle(8, 256, True, 16, noise=noise).error for noise in noises]


def noise(cycles, rms=0.3 * PS):
    return np.random.default_rng(7).normal(0.0, rms, cycles)


def test_plant_started_at_the_falling_point_stays_near_it():
    # a fast ring rests 0.781 ps early of the falling point, on the far side of a wrap about 0
    p = params(beta=0.32, slow_pct=-0.01)
    errors = np.array(plant_errors(p, T_OUT / 2 + 3 * PS, noise(300), falling=True))
    assert np.all(np.abs(errors - T_OUT / 2) < 4 * PS)
    assert np.max(np.abs(np.diff(errors))) < 2 * PS
    fixed = model.run_fixed(p, 8, 256, 60, error=T_OUT / 2 + 3 * PS, falling=True).errors
    assert np.all(np.abs(np.array(fixed) - T_OUT / 2) < 4 * PS)
    assert fixed[-1] == pytest.approx(T_OUT / 2 - 0.781 * PS, abs=0.01 * PS)


def test_plant_without_the_polarity_wraps_about_the_rising_point():
    p = params(beta=0.32, slow_pct=-0.01)
    start, cycles = T_OUT / 2 + 3 * PS, noise(300)
    expected = wrapped_about_rising(p, start, cycles)
    assert plant_errors(p, start, cycles) == expected
    assert plant_errors(p, start, cycles, falling=0) == expected
    assert plant_errors(p, start, cycles, falling=False) == expected
    # The edge reads half a period early and late in turn, and follows the falling wrap modulo a
    # period. The two part by a few fs, since g repeats at 1 / 6.4 GHz and the wrap at this ring's period.
    assert np.max(np.abs(np.diff(expected))) > 0.9 * T_OUT
    period = p.ring.period(8, 256)
    falling = np.array(plant_errors(p, start, cycles, falling=True))
    assert np.array(expected[1:]) == pytest.approx(falling[1:] - period * np.round(falling[1:] / period),
                                                   abs=0.05 * PS)


@pytest.mark.parametrize("slow_pct, start", [(0.01, 20 * PS), (-0.01, -30 * PS), (0.0, 0.0)])
def test_rising_start_keeps_the_wrap_about_zero_exactly(slow_pct, start):
    p = params(beta=0.32, slow_pct=slow_pct)
    assert plant_errors(p, start, noise(200)) == wrapped_about_rising(p, start, noise(200))
    assert model.run_fixed(p, 8, 256, 50, error=start).errors == wrapped_about_rising(p, start, np.zeros(50))


def test_both_wraps_count_the_same_ring_edges():
    p = params(beta=0.32, slow_pct=-0.01)
    counts = []
    for falling in (False, True):
        plant = model.Plant(p, T_OUT / 2 + 3 * PS, falling=falling)
        steps = [plant.cycle(8, 256, True, 16, noise=value) for value in noise(300)]
        counts.append((sum(len(step.edges) for step in steps), sum(len(step.divider) for step in steps)))
    assert abs(counts[0][0] - counts[1][0]) <= 1
    assert abs(counts[0][1] - counts[1][1]) <= 1
    assert counts[1][0] == pytest.approx(300 * 16, abs=1)


@pytest.mark.parametrize("falling", [True, 1, np.bool_(True), np.int64(1)])
def test_plant_takes_a_bool_or_one_as_falling(falling):
    assert model.Plant(params(), falling=falling).falling is True


@pytest.mark.parametrize("falling", [2, -1, 0.5, 1.0, "1", "falling", None])
def test_garbled_edge_polarity_fails(falling):
    with pytest.raises(MeasurementError):
        model.Plant(params(), falling=falling)


def test_ring_interpolates_period_and_steps_bands():
    ring = model.Ring(8, (0, 511), (6.0e9, 7.0e9), ratio=1.05)
    assert ring.frequency(8, 0) == pytest.approx(6.0e9)
    assert ring.frequency(8, 511) == pytest.approx(7.0e9)
    middle = 1 / (0.5 / 6.0e9 + 0.5 / 7.0e9)
    assert ring.frequency(8, 255.5) == pytest.approx(middle)
    assert ring.frequency(9, 0) == pytest.approx(6.3e9)
    assert ring.frequency(7, 0) == pytest.approx(6.0e9 / 1.05)


def table_ring(ratio=1.05):
    """Bands 5 and 9 measured, each on its own line, band 9 a little off the ratio from band 5."""
    return model.Ring(5, (100, 256), (5.2e9, 5.4e9), ratio, ((9, (256, 300, 400), (6.7e9, 6.8e9, 7.0e9)),))


def test_ring_table_keeps_each_measured_band_on_its_own_codes():
    ring = table_ring()
    for band, code, hertz in ((5, 100, 5.2e9), (5, 256, 5.4e9), (9, 256, 6.7e9), (9, 300, 6.8e9), (9, 400, 7.0e9)):
        assert ring.frequency(band, code) == pytest.approx(hertz, rel=1e-12, abs=0)
    assert ring.frequency(9, 350) == pytest.approx(1 / (0.5 / 6.8e9 + 0.5 / 7.0e9), rel=1e-12, abs=0)
    # beyond its end codes a band keeps the line of its end segment
    assert ring.period(9, 500) - ring.period(9, 400) == pytest.approx(ring.period(9, 400) - ring.period(9, 300))
    assert ring.code(9, 1 / (0.5 / 6.8e9 + 0.5 / 7.0e9)) == pytest.approx(350.0, abs=1e-9)


def test_ring_table_scales_other_bands_from_the_nearest_measured_one():
    ring = table_ring()
    # between the two, each side from its own measured band; band 7, as near to both, from the lower
    assert ring.frequency(6, 256) == pytest.approx(5.4e9 * 1.05, rel=1e-12, abs=0)
    assert ring.frequency(7, 256) == pytest.approx(5.4e9 * 1.05 ** 2, rel=1e-12, abs=0)
    assert ring.frequency(8, 300) == pytest.approx(6.8e9 / 1.05, rel=1e-12, abs=0)
    # beyond them
    assert ring.frequency(12, 400) == pytest.approx(7.0e9 * 1.05 ** 3, rel=1e-12, abs=0)
    assert ring.frequency(2, 100) == pytest.approx(5.2e9 / 1.05 ** 3, rel=1e-12, abs=0)
    for band in range(16):
        for code in (0, 150, 333, 511):
            assert ring.code(band, ring.frequency(band, code)) == pytest.approx(code, abs=1e-9)


def test_ring_without_a_table_is_the_one_band_ring():
    plain = model.Ring(8, (0, 511), (6.0e9, 7.0e9), ratio=1.05)
    assert plain.others == ()
    assert model.Ring(8, (0, 511), (6.0e9, 7.0e9), 1.05, ()) == plain


@pytest.mark.parametrize("others", [
    ((9, (256, 300), (6.7e9,)),),
    ((9, (300, 256), (6.8e9, 6.7e9)),),
    ((9, (256, 300), (6.7e9, float("nan"))),),
    ((5, (256, 300), (6.7e9, 6.8e9)),),
    ((9.5, (256, 300), (6.7e9, 6.8e9)),),
    ((9, (256, 300)),),
    ((4, (256, 300), (5.5e9, 5.6e9)),),
    ((9, (256, 300), (6.7e9, 6.8e9)), (9, (0, 511), (6.0e9, 7.0e9))),
])
def test_garbled_ring_table_fails(others):
    with pytest.raises(MeasurementError):
        model.Ring(5, (100, 256), (5.2e9, 5.4e9), 1.05, others)


def test_code_of_a_ring_whose_code_lowers_the_frequency_fails():
    with pytest.raises(MeasurementError, match="does not raise"):
        model.Ring(8, (0, 511), (7.0e9, 6.0e9)).code(8, 6.4e9)


@pytest.mark.parametrize("build", [
    lambda: model.Ring(8, (256,), (6.4e9,)),
    lambda: model.Ring(8, (256, 0), (6.4e9, 6.0e9)),
    lambda: model.Ring(8, (0, 256), (6.0e9, -1.0)),
    lambda: model.Ring(8, (0, 256), (6.0e9, 6.4e9), ratio=0.95),
    lambda: model.Injection(float("nan"), T_OUT),
    lambda: model.Injection(0.3, T_OUT, (0.0, 1e-12), (0.0,)),
    lambda: model.Latches(T_OUT, (0.0, 0.0), (1.0, 1.0)),
    lambda: model.Params(model.Ring(8, (0, 511), (6e9, 7e9)), model.Injection(0.3, T_OUT),
                         model.Latches.ideal(T_OUT), 0.0, 0.0),
    lambda: model.Params(model.Ring(8, (0, 511), (6e9, 7e9)), model.Injection(0.3, T_OUT),
                         model.Latches.ideal(T_OUT), "garbled", 0.56e-12),
])
def test_missing_or_garbled_parameters_fail(build):
    with pytest.raises(MeasurementError):
        build()


def test_measured_injection_table_repeats_every_period():
    errors = tuple(np.linspace(0, T_OUT, 16, endpoint=False))
    shifts = tuple(0.3 * T_OUT / (4 * np.pi) * np.sin(4 * np.pi * np.array(errors) / T_OUT))
    table = model.Injection(0.3, T_OUT, errors, shifts)
    assert table.g(errors[3]) == pytest.approx(shifts[3])
    assert table.g(errors[3] - T_OUT) == pytest.approx(shifts[3])
    assert table.g(2 * PS) > 0 > table.g(-2 * PS)


def test_linear_injection_keeps_its_slope_to_an_eighth_of_a_period():
    table = model.Injection.linear(0.32, T_OUT)
    assert table.g(10 * PS) == pytest.approx(3.2 * PS, rel=1e-6, abs=0)
    assert table.g(-T_OUT / 8) == pytest.approx(-0.32 * T_OUT / 8)
    assert table.g(T_OUT / 2 + 5 * PS) == pytest.approx(1.6 * PS, rel=1e-6, abs=0)
    assert table.g(T_OUT / 4) == pytest.approx(0.0, abs=1e-18)
