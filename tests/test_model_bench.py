import math
from contextlib import nullcontext
from types import SimpleNamespace

import numpy as np
import pytest

from tumiclk import model, model_bench, phase_step
from tumiclk.cosim import COLUMNS, Trace
from tumiclk.loop import PhaseStep
from tumiclk.waveform import MeasurementError

PS = 1e-12
T = 156.25 * PS
T_REF = 2.5e-9
VDD = 0.7


# switching instants

def ring_waves(levels=(0.0, 0.0, 0.0), periods=20, step=0.05 * PS):
    """Sine-shaped x0, x1 and x2 of a ring with equal stage delays, and where each crosses its level.

    x0 rises through mid-rail at 0, x1 falls T/6 later and x2 rises T/3 later. levels are the
    thresholds' distances from mid-rail in V.
    """
    t = np.arange(0, periods * T, step)
    amplitude = VDD / 2
    data = {"t": t,
            "x0": VDD / 2 + amplitude * np.sin(2 * np.pi * t / T),
            "x1": VDD / 2 - amplitude * np.sin(2 * np.pi * (t - T / 6) / T),
            "x2": VDD / 2 + amplitude * np.sin(2 * np.pi * (t - T / 3) / T)}
    shift = [T / (2 * np.pi) * math.asin(level / amplitude) for level in levels]
    rise = (shift[0], 4 * T / 6 + shift[1], 2 * T / 6 + shift[2])
    fall = (T / 2 - shift[0], T / 6 - shift[1], 5 * T / 6 - shift[2])
    return data, tuple(VDD / 2 + level for level in levels), rise, fall


def test_switching_instants_of_an_even_ring_are_the_ideal_ones():
    data, levels, _, _ = ring_waves()
    latches = model_bench.switching_instants(data, levels, [(2 * T, 8 * T), (11 * T, 18 * T)], VDD)
    ideal = model.Latches.ideal(T)
    assert latches.period == pytest.approx(T, rel=1e-9, abs=0)
    assert latches.rise == pytest.approx(ideal.rise, abs=0.01 * PS)
    assert latches.fall == pytest.approx(ideal.fall, abs=0.01 * PS)


def test_switching_instants_follow_each_threshold():
    # x1's threshold 50 mV high: it reads low earlier on its falling edge and high later on its rising one
    data, levels, rise, fall = ring_waves((0.02, 0.05, -0.03))
    latches = model_bench.switching_instants(data, levels, [(2 * T, 8 * T), (11 * T, 18 * T)], VDD)
    assert latches.rise == pytest.approx(rise, abs=0.01 * PS)
    assert latches.fall == pytest.approx(fall, abs=0.01 * PS)
    assert latches.fall[1] < T / 6 - 3 * PS
    assert latches.rise[1] > 4 * T / 6 + 3 * PS
    # x0 crosses its own threshold after it crosses mid-rail
    assert 0.5 * PS < latches.rise[0] < 2 * PS


def test_switching_instants_refuse_a_glitch_or_a_missing_node():
    data, levels, _, _ = ring_waves()
    glitch = (data["t"] > 5.3 * T) & (data["t"] < 5.35 * T)
    data["x1"] = np.where(glitch, VDD, data["x1"])
    with pytest.raises(MeasurementError, match="spread"):
        model_bench.switching_instants(data, levels, [(2 * T, 8 * T)], VDD)
    data, levels, _, _ = ring_waves()
    del data["x2"]
    with pytest.raises(MeasurementError, match="x2"):
        model_bench.switching_instants(data, levels, [(2 * T, 8 * T)], VDD)
    data, levels, _, _ = ring_waves()
    with pytest.raises(MeasurementError):
        model_bench.switching_instants(data, levels, [(25 * T, 30 * T)], VDD)


# latch thresholds

def latch_run(kick=0.1):
    """samp_ck high for the first half of every cycle; each replica node kicked up while it is high."""
    t = np.arange(0, 5 * T_REF, 1 * PS)
    sources = T_REF * np.arange(5)
    phase = np.mod(t - 80 * PS, T_REF)
    high = phase < T_REF / 2
    data = {"t": t, "samp_ck": np.where(high, VDD, 0.0)}
    # the kick starts 10 ps after samp_ck rises
    kicked = high & (phase > 10 * PS)
    data["xlatch0.ref"] = 0.31 + kick * kicked
    data["xlatch1.ref"] = 0.33 + kick * kicked
    data["xlatch2.ref"] = 0.35 + kick * kicked
    return data, sources


def test_threshold_is_the_replica_where_samp_ck_rises():
    data, sources = latch_run()
    levels = model_bench.thresholds(data, sources, [1, 2], VDD)
    assert levels == pytest.approx((0.31, 0.33, 0.35), abs=1e-6)


def test_threshold_refuses_a_missing_replica_or_a_lost_edge():
    data, sources = latch_run()
    del data["xlatch1.ref"]
    with pytest.raises(MeasurementError, match="xlatch1.ref"):
        model_bench.thresholds(data, sources, [1, 2], VDD)
    data, sources = latch_run()
    data["samp_ck"] = np.where(data["t"] < 2 * T_REF, data["samp_ck"], 0.0)
    with pytest.raises(MeasurementError, match="samp_ck"):
        model_bench.thresholds(data, sources, [1, 2], VDD)
    data, sources = latch_run()
    data["xlatch2.ref"] = np.full(data["t"].shape, 0.69)
    with pytest.raises(MeasurementError, match="mid-rail"):
        model_bench.thresholds(data, sources, [1, 2], VDD)


def test_settled_cycles_come_before_the_second_trim_code():
    assert model_bench.settled_cycles(10) == [4, 5, 6, 7]
    assert model_bench.settled_cycles(10, 2) == [6, 7]
    with pytest.raises(MeasurementError):
        model_bench.settled_cycles(6)


# pulse's own disturbance

def locked_edges(pattern, neutral=77 * PS, cycles=10, period=T_REF / 16 * (1 + 1e-4), errors=None, slope=None):
    """x0 rising edges of a ring pulsed every cycle: each cycle a line from the pulse, plus pattern by position.

    With errors and slope, cycle k's pattern grows by slope times errors[k].
    """
    sources = 1e-9 + T_REF * np.arange(cycles)
    offsets = 0.3 * PS * np.sin(np.arange(cycles))
    errors = np.zeros(cycles) if errors is None else errors
    slope = np.zeros(16) if slope is None else slope
    edges = [sources[0] + neutral + period * np.arange(-6, 0)]
    for source, offset, error in zip(sources, offsets, errors):
        edges.append(source + neutral + offset + period * np.arange(16) + pattern + slope * error)
    return np.concatenate(edges), sources, neutral, period


def test_disturbance_is_read_against_each_cycle_line():
    pattern = np.zeros(16)
    pattern[:4] = [-0.5 * PS, -0.1 * PS, -0.08 * PS, -0.06 * PS]
    edges, sources, neutral, period = locked_edges(pattern)
    found = model_bench.disturbance(edges, sources, [6, 7], neutral, period)
    assert found == pytest.approx(pattern, abs=1e-16)


def test_disturbance_is_carried_to_the_rest_point():
    pattern = np.zeros(16)
    pattern[:3] = [-0.65 * PS, -0.1 * PS, -0.08 * PS]
    slope = np.zeros(16)
    slope[0] = 0.07
    # a decay of 0.8 a cycle from 20 ps leaves 4 to 8 ps in cycles 4 to 7
    errors = 20 * PS * 0.8 ** np.arange(10)
    edges, sources, neutral, period = locked_edges(pattern, errors=errors, slope=slope)
    found = model_bench.disturbance(edges, sources, [4, 5, 6, 7], neutral, period, errors)
    assert found == pytest.approx(pattern, abs=1e-16)
    # the plain mean sits 0.07 times the mean error away, about 0.4 ps
    mean = model_bench.disturbance(edges, sources, [4, 5, 6, 7], neutral, period)
    assert mean[0] - pattern[0] == pytest.approx(0.07 * errors[4:8].mean(), rel=1e-6, abs=0)


def test_disturbance_of_a_settled_run_is_the_mean():
    pattern = np.zeros(16)
    pattern[0] = -0.65 * PS
    errors = np.full(10, 0.01 * PS)
    edges, sources, neutral, period = locked_edges(pattern, errors=errors)
    found = model_bench.disturbance(edges, sources, [4, 5, 6, 7], neutral, period, errors)
    assert found == pytest.approx(pattern, abs=1e-16)
    errors = np.full(10, 3 * PS)
    with pytest.raises(MeasurementError, match="too few"):
        model_bench.disturbance(edges, sources, [4, 5, 6, 7], neutral, period, errors)


def test_disturbance_needs_every_edge_of_the_cycle():
    edges, sources, neutral, period = locked_edges(np.zeros(16))
    edges = np.delete(edges, 6 + 7 * 16 + 2)
    with pytest.raises(MeasurementError):
        model_bench.disturbance(edges, sources, [6, 7], neutral, period)


# single pulses

def pulsed(error, shift, moment=0.9e-9, period=T, stop=2.0e-9):
    """Edges late by error against moment before the pulse and pulled earlier by shift after it."""
    first = moment + error - period * np.floor((moment + error) / period)
    edges = first + period * np.arange(int(stop / period) + 1)
    edges = edges[edges < stop]
    return np.where(edges > moment + period / 2, edges - shift, edges)


@pytest.mark.parametrize("error, shift", [(10 * PS, 3 * PS), (-20 * PS, -6 * PS), (70 * PS, -1.5 * PS)])
def test_pulse_shift_gives_error_and_correction(error, shift):
    edges = pulsed(error, shift)
    found = model_bench.pulse_shift(edges, 0.9e-9, T)
    assert found == pytest.approx((error, shift), abs=1e-16)


def test_pulse_shift_refuses_a_short_run_or_a_lost_edge():
    edges = pulsed(10 * PS, 3 * PS, stop=1.4e-9)
    with pytest.raises(MeasurementError):
        model_bench.pulse_shift(edges, 0.9e-9, T)
    edges = np.delete(pulsed(10 * PS, 3 * PS), -3)
    with pytest.raises(MeasurementError):
        model_bench.pulse_shift(edges, 0.9e-9, T)
    edges = pulsed(10 * PS, 3 * PS, period=2 * T)
    with pytest.raises(MeasurementError):
        model_bench.pulse_shift(edges, 0.9e-9, T)


def test_injection_table_sorts_and_wraps_the_errors():
    errors = (np.arange(16) / 16 - 0.5) * T
    shifts = 0.3 * T / (4 * np.pi) * np.sin(4 * np.pi * errors / T)
    points = list(zip(errors, shifts))[::-1]
    # a pulse read just past half a period late belongs just past half a period early
    points[-1] = (T / 2 + 1 * PS, points[-1][1])
    found_errors, found_shifts = model_bench.injection_table(points, T)
    assert found_errors[0] == pytest.approx(-T / 2 + 1 * PS, abs=0)
    assert np.all(np.diff(found_errors) > 0)
    assert found_shifts[8] == pytest.approx(0.0, abs=1e-18)
    assert found_shifts[9] == pytest.approx(shifts[9])


def test_injection_table_refuses_gaps_and_garbage():
    errors = (np.arange(16) / 16 - 0.5) * T
    points = [(error, 0.0) for error in errors]
    with pytest.raises(MeasurementError, match="gap"):
        model_bench.injection_table(points[:8], T)
    with pytest.raises(MeasurementError):
        model_bench.injection_table(points[:3], T)
    points[4] = (float("nan"), 0.0)
    with pytest.raises(MeasurementError):
        model_bench.injection_table(points, T)


# residual

def test_residual_weights_the_frequencies_by_the_fraction():
    assert model_bench.residual(6.39e9, 6.41e9, 0, 6.4e9) == pytest.approx(6.39 / 6.4 - 1)
    assert model_bench.residual(6.39e9, 6.41e9, 8, 6.4e9) == pytest.approx(0.0, abs=1e-12)
    # 12 parts of fine and 4 of fine + 1: 6.395 GHz
    assert model_bench.residual(6.39e9, 6.41e9, 4, 6.4e9) == pytest.approx(-0.078125e-2)
    assert model_bench.residual(6.41e9, 6.39e9, 4, 6.4e9) == pytest.approx(0.078125e-2)


@pytest.mark.parametrize("low, high, frac", [(6.39e9, 6.41e9, 16), (6.39e9, 6.41e9, -1), (6.39e9, 6.41e9, 2.5),
                                             (6.39e9, 6.41e9, True), (None, 6.41e9, 4), (6.39e9, math.nan, 4)])
def test_residual_refuses_a_bad_code_or_frequency(low, high, frac):
    with pytest.raises(MeasurementError):
        model_bench.residual(low, high, frac, 6.4e9)


def test_band_ratio_from_the_furthest_bands():
    table = {(2, 256): 5e9, (13, 256): 5e9 * 1.05 ** 11, (7, 128): 5.1e9, (7, 384): 5.3e9}
    assert model_bench.band_ratio(table) == pytest.approx(1.05, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        model_bench.band_ratio({(2, 256): 5e9, (7, 128): 5.1e9})
    with pytest.raises(MeasurementError):
        model_bench.band_ratio({(2, 256): 5e9, (13, 256): 4e9})


# spur

def ramp(eps):
    return np.arange(16) * eps * T_REF / 16


def test_spur_of_the_drift_alone_is_the_sawtooth():
    for eps in (1e-4, -4e-4):
        spur = model_bench.model_spur(np.zeros(16), eps)
        assert spur.worst_harmonic == 1
        assert spur.worst_dbc == pytest.approx(model.drift_spur_dbc(eps), abs=0.1)


def test_spur_of_one_displaced_edge():
    # one edge of 16 moved by d: every harmonic has 2 d / 16 of amplitude, pi d / (8 T) radians over 2
    pattern = np.zeros(16)
    pattern[0] = -0.5 * PS
    spur = model_bench.model_spur(pattern, 0.0)
    assert spur.worst_dbc == pytest.approx(20 * math.log10(math.pi * 0.5 * PS / (8 * T)), abs=1e-6)
    assert np.ptp(spur.levels_dbc) < 1e-6


def test_spur_adds_drift_and_pattern_edge_by_edge():
    eps = 2e-4
    alone = model_bench.model_spur(np.zeros(16), eps).reference_dbc
    same = model_bench.model_spur(ramp(eps), eps).reference_dbc
    against = model_bench.model_spur(-0.5 * ramp(eps), eps).reference_dbc
    assert same - alone == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert against - alone == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_spur_refuses_a_garbled_pattern():
    with pytest.raises(MeasurementError):
        model_bench.model_spur(np.zeros(15), 1e-4)
    pattern = np.zeros(16)
    pattern[3] = math.nan
    with pytest.raises(MeasurementError):
        model_bench.model_spur(pattern, 1e-4)
    with pytest.raises(MeasurementError):
        model_bench.model_spur(np.zeros(16), math.inf)


def test_residual_and_eps_have_opposite_signs():
    assert model_bench.residual_epsilon(0.1) == pytest.approx(1 / 1.001 - 1)
    assert model_bench.residual_epsilon(-0.1) == pytest.approx(1 / 0.999 - 1)
    assert model_bench.residual_epsilon(0.1) < 0 < model_bench.residual_epsilon(-0.1)


def test_spur_crossing_of_the_drift_alone_is_the_sawtooth_level():
    # 20 log10(16 |eps|) reaches -35 dBc at |eps| = 1.11e-3 and -40 dBc at 6.25e-4
    for level, reach in ((-35, 0.1111), (-40, 0.0625)):
        for side in (-1, 1):
            found = model_bench.spur_crossing(np.zeros(16), level, side)
            assert found == pytest.approx(side * reach, rel=0.01)
            assert model_bench.spur_at_residual(np.zeros(16), found) == pytest.approx(level, abs=0.01)


def test_spur_crossing_comes_first_on_the_side_the_pattern_drifts():
    # a pattern that looks like a slow drift of 3e-4 adds to a slow ring (negative residual) and
    # takes from a fast one, so -40 dBc (|eps| = 6.25e-4) comes at 3.25e-4 slow and 9.25e-4 fast
    pattern = ramp(3e-4)
    slow = model_bench.spur_crossing(pattern, -40, -1)
    fast = model_bench.spur_crossing(pattern, -40, 1)
    assert slow == pytest.approx(-0.0325, rel=0.02)
    assert fast == pytest.approx(0.0925, rel=0.02)
    flipped = model_bench.spur_crossing(-pattern, -40, -1), model_bench.spur_crossing(-pattern, -40, 1)
    assert flipped[0] == pytest.approx(-fast, rel=0.02)
    assert flipped[1] == pytest.approx(-slow, rel=0.02)


def test_spur_crossing_of_a_level_never_reached_gives_no_number():
    # the sawtooth of 0.5 % is -22 dBc
    assert model_bench.spur_crossing(np.zeros(16), -10, 1) is None
    assert model_bench.spur_crossing(np.zeros(16), -10, -1) is None
    lines = model_bench.spur_sweep(np.zeros(16), levels=(-10,))
    missed = [line for line in lines if line.startswith("spur10_residual")]
    assert len(missed) == 2
    assert all("not reached" in line and "=" not in line for line in missed)


def test_spur_crossing_of_a_pattern_already_past_the_level_is_zero():
    pattern = np.zeros(16)
    pattern[0] = -10 * PS
    assert model_bench.spur_at_residual(pattern, 0.0) > -40
    assert model_bench.spur_crossing(pattern, -40, 1) == 0.0


def test_spur_crossing_refuses_a_bad_side_or_sweep():
    with pytest.raises(MeasurementError):
        model_bench.spur_crossing(np.zeros(16), -35, 0)
    with pytest.raises(MeasurementError):
        model_bench.spur_crossing(np.zeros(16), math.nan, 1)
    with pytest.raises(MeasurementError):
        model_bench.spur_crossing(np.zeros(15), -35, 1)


def test_spur_sweep_prints_each_residual_and_crossing():
    pattern = ramp(3e-4)
    lines = dict(line.split(" = ") for line in model_bench.spur_sweep(pattern))
    assert list(lines)[:6] == ["spur_res_m0p1_dbc", "spur_res_m0p05_dbc", "spur_res_m0p025_dbc",
                               "spur_res_p0p025_dbc", "spur_res_p0p05_dbc", "spur_res_p0p1_dbc"]
    assert all(name.isidentifier() for name in lines)
    assert float(lines["spur_res_m0p05_dbc"]) == pytest.approx(model_bench.spur_at_residual(pattern, -0.05), abs=0.01)
    assert float(lines["spur_res_m0p05_dbc"]) > float(lines["spur_res_p0p05_dbc"]) + 5
    assert float(lines["spur40_residual_neg_pct"]) == pytest.approx(-0.0325, rel=0.02)
    assert float(lines["spur35_residual_pos_pct"]) > float(lines["spur40_residual_pos_pct"]) > 0


def test_spur_curve_rows_run_from_slow_to_fast():
    rows = model_bench.spur_curve(ramp(3e-4), reach=0.1, step=0.05).splitlines()
    assert rows[0] == "residual_pct spur_dbc"
    values = [tuple(map(float, row.split())) for row in rows[1:]]
    assert [residual for residual, _ in values] == [-0.1, -0.05, 0.0, 0.05, 0.1]
    assert values[0][1] == pytest.approx(model_bench.spur_at_residual(ramp(3e-4), -0.1), abs=1e-3)


# the logic's runs

def trace(rows, **columns):
    data = {name: np.zeros(rows) for name in COLUMNS}
    data["cycle"] = np.arange(rows, dtype=float)
    for name, values in columns.items():
        data[name] = np.asarray(values, dtype=float)
    return Trace(data)


def test_tracked_code_is_the_mean_of_the_last_cycles():
    rows = 200
    frac = np.where(np.arange(rows) % 4 == 0, 15, 14)
    run = trace(rows, band=np.full(rows, 8), fine=np.full(rows, 178), frac=frac, dly=np.full(rows, 27),
                lock=np.ones(rows), cal_done=np.arange(rows) > 120)
    assert model_bench.tracked_code(run) == (8, 178, 14, 27)
    fine = np.where(np.arange(rows) % 2 == 0, 178, 179)
    run = trace(rows, band=np.full(rows, 8), fine=fine, frac=np.full(rows, 12), dly=np.full(rows, 27),
                lock=np.ones(rows), cal_done=np.arange(rows) > 120)
    # 178.75 and 179.75 average to 179.25
    assert model_bench.tracked_code(run) == (8, 179, 4, 27)


def test_tracked_code_refuses_an_unfinished_run():
    rows = 200
    good = dict(band=np.full(rows, 8), fine=np.full(rows, 178), frac=np.zeros(rows), dly=np.full(rows, 27),
                lock=np.ones(rows), cal_done=np.arange(rows) > 120)
    for name, values in (("cal_done", np.zeros(rows)), ("lock", np.arange(rows) < 190),
                         ("dly", np.where(np.arange(rows) < 180, 26, 27)), ("band", np.arange(rows) // 150 + 7)):
        with pytest.raises(MeasurementError):
            model_bench.tracked_code(trace(rows, **dict(good, **{name: values})))


def test_rise_time_and_worst():
    run = trace(300, lock=np.arange(300) >= 100)
    assert model_bench.rise_time(run) == pytest.approx(100 / 400e6)
    with pytest.raises(MeasurementError):
        model_bench.rise_time(trace(300))
    assert model_bench.worst([3e-6, 5e-6]) == 5e-6
    assert model_bench.worst([5e-6, 3e-6]) == 5e-6
    with pytest.raises(MeasurementError):
        model_bench.worst([3e-6, math.nan])
    with pytest.raises(MeasurementError):
        model_bench.worst([])


def test_slope_through_rest_is_the_secant_across_both_sides():
    # g of 0.35 e late and 0.15 e early: across +-5 ps the secant is 0.25
    assert model_bench.slope_through_rest(0.35, 0.15) == pytest.approx(0.25)
    assert model_bench.slope_through_rest(0.15, 0.35) == pytest.approx(0.25)
    assert model.bandwidth(model_bench.slope_through_rest(0.35, 0.15)) == pytest.approx(model.bandwidth(0.25))


@pytest.mark.parametrize("late, early", [(float("nan"), 0.2), (0.3, 0.0), (2.5, 0.2), (0.3, -0.1)])
def test_slope_through_rest_refuses_a_bad_beta(late, early):
    with pytest.raises(MeasurementError):
        model_bench.slope_through_rest(late, early)


# the latch balance's tasks, in the model bench and in the seeds bench

def test_model_bench_runs_only_the_rising_nominal_balance():
    listed = model_bench.balance_tasks(None, None, 2.5e-9, edges=("rising",), seeds=())
    assert [(task.name, task.inputs) for task in listed] == [("balance_rising", ("step",))]


def test_seeds_bench_runs_both_lock_points_and_every_seed_in_one_task_a_lock_point():
    listed = model_bench.balance_tasks(None, None, 2.5e-9)
    inputs = {task.name: task.inputs for task in listed}
    assert inputs == {"balance_rising": ("step",), "copies_rising": ("step", "balance_rising"),
                      "balance_falling": ("step",), "copies_falling": ("step", "balance_falling")}


def found(code):
    return SimpleNamespace(code=code)


def test_balances_print_the_margin_of_the_worst_seed(capsys):
    results = {"balance_rising": found(14.4), "balance_falling": found(15.0),
               "balance_replay_rising": found(13.5), "balance_replay_falling": found(12.5)}
    for seed, (rising, falling) in enumerate([(14.4, 13.0), (21.5, 15.0), (16.4, 14.0), (11.4, 17.1)], start=1):
        results[f"balance_seed{seed}_rising"], results[f"balance_seed{seed}_falling"] = found(rising), found(falling)
    model_bench.print_balances(results)
    out = capsys.readouterr().out
    # seed 2 rising sits 31 - 21.5 = 9.5 codes from the top end, nearer than any other to either end
    assert "balance_margin_codes = 9.50" in out
    assert "balance_seed2_rising = 21.50" in out and "balance_replay_falling = 12.50" in out
    # the same worst in the other order
    results["balance_seed2_rising"], results["balance_seed4_falling"] = found(17.1), found(21.5)
    model_bench.print_balances(results)
    assert "balance_margin_codes = 9.50" in capsys.readouterr().out


def test_a_balance_not_measured_leaves_out_the_margin(capsys):
    results = {name: found(16.0) for name in ["balance_rising", "balance_falling", "balance_replay_rising",
                                              "balance_replay_falling"]}
    for seed in (1, 2, 3, 4):
        for edge in ("rising", "falling"):
            results[f"balance_seed{seed}_{edge}"] = found(16.0)
    results["balance_seed3_falling"] = MeasurementError("bb0 does not flip within dly 0 to 31")
    model_bench.print_balances(results)
    out = capsys.readouterr().out
    assert "not measured: balance_seed3_falling, because bb0 does not flip" in out
    assert "balance_margin_codes =" not in out
    assert "not measured: balance_margin_codes, because balance_seed3_falling are not measured" in out
    # the model bench prints its rising balance alone, and nothing of the seeds
    model_bench.print_balances({"balance_rising": found(14.44)}, edges=("rising",), seeds=())
    assert capsys.readouterr().out == "balance_rising = 14.44\n"


def seed_results(monkeypatch, copies=None):
    """seed_balances on stand-ins: full decks at 14.44 rising and 15.0 falling, and a smaller deck a code lower
    than the full one, seed s half a code a seed higher."""
    from tumiclk import balance
    edge = balance.Edge(np.array([0.0, 1e-12]), np.array([0.0, 0.7]), 0.5e-12, False)
    measured, asked = [], []

    def of_step(bench, step, band, fine, eps, falling=False, keep_edge=False, **options):
        measured.append((falling, keep_edge))
        return balance.Balance(15.0 if falling else 14.44, 0, 0, 1, 0, (), (), 1, edge._replace(falling=falling))

    def of_copies(bench, step, nominal, seeds=balance.SEEDS, **options):
        asked.append((nominal.edge.falling, tuple(seeds)))
        if copies is not None:
            return copies(nominal, seeds)
        return {seed: nominal._replace(code=nominal.code - 1 + 0.5 * (seed or 0)) for seed in (None, *seeds)}

    monkeypatch.setattr(balance, "of_step", of_step)
    monkeypatch.setattr(balance, "of_copies", of_copies)
    monkeypatch.setattr(model_bench.ngspice, "without_waiting", nullcontext)
    start = SimpleNamespace(band=8, fine=193, fine_error=0.0)
    trim = phase_step.Trim(1e-12, 60e-12, 0.0)
    step = PhaseStep(0.3, 77e-12, 77e-12, 0.0, 70e-12, trim, (16, 8), 16, None, (0.0, 156e-12),
                     falling=(78e-12, 156e-12))
    text = model_bench.seed_balances(None, start, step, 2.5e-9)
    return text.splitlines(), measured, asked


def test_seed_balances_run_both_lock_points_and_a_smaller_deck_each(monkeypatch):
    lines, measured, asked = seed_results(monkeypatch)
    assert sorted(measured) == [(False, True), (True, True)]
    assert sorted(asked) == [(False, (1, 2, 3, 4)), (True, (1, 2, 3, 4))]
    assert "balance_rising = 14.44" in lines and "balance_falling = 15.00" in lines
    assert "balance_replay_rising = 13.44" in lines and "balance_seed4_rising = 16.44" in lines
    assert "balance_replay_falling = 14.00" in lines and "balance_seed4_falling = 17.00" in lines
    # seed 4 falling sits 31 - 17 = 14 codes from the top, the nearest of all to either end
    assert lines[-1] == "balance_margin_codes = 14.00"


def test_seed_balances_report_a_copy_that_failed_alone(monkeypatch):
    from tumiclk import balance

    def copies(nominal, seeds):
        found = {seed: nominal._replace(code=nominal.code - 1 + 0.5 * (seed or 0)) for seed in (None, *seeds)}
        if nominal.edge.falling:
            found[3] = balance.OutOfTrim("bb0 does not flip within dly 0 to 31")
        return found

    lines, *_ = seed_results(monkeypatch, copies)
    assert "not measured: balance_seed3_falling, because bb0 does not flip within dly 0 to 31" in lines
    assert "balance_seed3_rising = 15.94" in lines and "balance_seed4_falling = 17.00" in lines
    assert "not measured: balance_margin_codes, because balance_seed3_falling are not measured" in lines

    # without the smaller deck's nominal copy no seed of that lock point has a figure
    lines, *_ = seed_results(monkeypatch, lambda nominal, seeds: {
        **{seed: nominal._replace(code=16.0) for seed in (None, *seeds)},
        **({None: MeasurementError("replay.sp: ngspice exit 1")} if nominal.edge.falling else {})})
    assert "not measured: balance_replay_falling, because replay.sp: ngspice exit 1" in lines
    for seed in (1, 2, 3, 4):
        assert (f"not measured: balance_seed{seed}_falling, because the balance it moves from is not measured "
                "(replay.sp: ngspice exit 1)") in lines
        assert f"balance_seed{seed}_rising = 14.44" in lines


# the plant both benches build

def plant_step(balance=13.5, trim_step=1.0 * PS):
    sources = 1e-9 + T_REF * np.arange(11)
    run = phase_step.Run({}, sources, [16] * 10)
    return PhaseStep(0.36, 88 * PS, 89 * PS, 0.1 * PS, 88 * PS, phase_step.Trim(trim_step, 70 * PS, 0.0), (16, 8), 16,
                     run, (0.0, T), balance)


def fake_latches(monkeypatch, rise0):
    latches = model.Latches(T, (rise0, 4 * T / 6, 2 * T / 6), (T / 2, T / 6, 5 * T / 6))
    monkeypatch.setattr(model_bench, "thresholds", lambda *args: (0.34, 0.35, 0.36))
    monkeypatch.setattr(model_bench, "switching_instants", lambda *args: latches)
    return latches


def test_measured_plant_places_the_latch_at_the_balance_and_takes_the_pulses(monkeypatch):
    latches = fake_latches(monkeypatch, 3 * PS)
    points = [((index / 16 - 0.5) * T, (0.3 if index < 8 else -0.2) * PS * index) for index in range(16)][::-1]
    ring = model.Ring(8, (128.0, 256.0), (6.3e9, 6.5e9))
    plant = model_bench.measured_plant(ring, plant_step(balance=13.5, trim_step=1.0 * PS), points, VDD)
    assert plant.params.t_off0 == pytest.approx(3 * PS - 13.5 * PS)
    assert plant.params.latches is latches and plant.params.ring is ring
    assert plant.levels == (0.34, 0.35, 0.36)
    assert list(plant.errors) == sorted(plant.errors)
    assert plant.params.injection.shifts == plant.shifts
    nearest = int(np.argmin(np.abs(np.asarray(plant.errors) - points[0][0])))
    assert plant.errors[nearest] == pytest.approx(points[0][0])
    assert plant.shifts[nearest] == pytest.approx(points[0][1])

    # a later balance and a larger trim step move the latch the other way as far
    later = model_bench.measured_plant(ring, plant_step(balance=16.5, trim_step=2.0 * PS), points, VDD)
    assert later.params.t_off0 == pytest.approx(3 * PS - 33 * PS)


@pytest.mark.parametrize("balance", [None, math.nan])
def test_measured_plant_needs_the_balance_and_enough_pulses(monkeypatch, balance):
    fake_latches(monkeypatch, 3 * PS)
    ring = model.Ring(8, (128.0, 256.0), (6.3e9, 6.5e9))
    points = [((index / 16 - 0.5) * T, 0.0) for index in range(16)]
    with pytest.raises(MeasurementError, match="balance"):
        model_bench.measured_plant(ring, plant_step(balance=balance), points, VDD)
    with pytest.raises(MeasurementError):
        model_bench.measured_plant(ring, plant_step(), points[:3], VDD)
