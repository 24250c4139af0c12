import tomllib

import numpy as np
import pytest

from loading import load_file
from tumiclk.waveform import MeasurementError

dither = load_file("bench/dither.py", "dither_bench")

PS = 1e-12
N = 16
T_REF = 2.45e-9
T_OUT = T_REF / N


def one_pole(cycles, beta, drift_high, drift_low, codes, start=3 * PS):
    """Phase error before each pulse, e[k+1] = (1 - beta) e[k] + drift of cycle k's code."""
    errors = [start]
    for code in codes[:cycles - 1]:
        errors.append((1 - beta) * errors[-1] + (drift_high if code == dither.HIGH else drift_low))
    return np.array(errors)


# alternation

def test_alternation_recovers_the_step_under_a_trend():
    k = np.arange(16)
    labels = k % 2 == 1
    phase = 2 * PS - 0.3 * PS * k + 0.01 * PS * k ** 2 + np.where(labels, 0.4 * PS, 0.0)
    assert dither.alternation(phase, labels) == pytest.approx(0.4 * PS, rel=1e-6, abs=0)
    assert dither.alternation(phase, ~labels) == pytest.approx(-0.4 * PS, rel=1e-6, abs=0)


def test_alternation_sees_no_step_in_a_smooth_phase():
    # the last of a settling at 0.8 a cycle, from 1 ps
    k = np.arange(16)
    phase = 1 * PS * 0.8 ** k
    assert abs(dither.alternation(phase, k % 2 == 1)) < 0.02 * PS


def test_alternation_needs_both_kinds_and_finite_values():
    phase = np.zeros(16)
    with pytest.raises(MeasurementError):
        dither.alternation(phase, np.ones(16, dtype=bool))
    with pytest.raises(MeasurementError):
        dither.alternation(phase[:4], np.arange(4) % 2 == 1)
    phase[3] = np.nan
    with pytest.raises(MeasurementError):
        dither.alternation(phase, np.arange(16) % 2 == 1)


# ripple and kick

def test_expected_ripple_matches_the_one_pole_loop():
    beta, f_low, f_high = 0.27, 6.399e9, 6.401e9
    step = (f_high - f_low) / 6.4e9
    codes = [dither.LOW, dither.HIGH] * 20
    errors = one_pole(40, beta, -step * T_REF / 2, step * T_REF / 2, codes)
    before = np.array(codes[:39])
    measured = dither.alternation(errors[-16:], before[-16:] == dither.HIGH)
    expected = dither.expected_ripple(f_low, f_high, T_REF, beta)
    # the faster code, HIGH, leaves the edge earlier, by 0.44 ps here
    assert expected == pytest.approx(-step * T_REF / (2 - beta), abs=0)
    assert expected == pytest.approx(-0.443 * PS, rel=1e-2, abs=0)
    assert measured == pytest.approx(expected, rel=1e-3, abs=0)
    assert dither.carry_kick(measured, expected, beta) == pytest.approx(0, abs=1e-3 * PS)


def test_carry_kick_recovers_a_planted_kick_with_its_sign():
    beta, f_low, f_high = 0.27, 6.399e9, 6.401e9
    step = (f_high - f_low) / 6.4e9
    codes = [dither.LOW, dither.HIGH] * 20
    before = np.array(codes[:39])
    expected = dither.expected_ripple(f_low, f_high, T_REF, beta)
    for kick in (4 * PS, -1 * PS):
        # a late f8 leaves the bank heavy just after stepping up, so the HIGH cycle starts slow
        errors = one_pole(40, beta, -step * T_REF / 2 + kick, step * T_REF / 2 - kick, codes)
        measured = dither.alternation(errors[-16:], before[-16:] == dither.HIGH)
        assert dither.carry_kick(measured, expected, beta) == pytest.approx(kick, rel=1e-3, abs=0)


# half-rate spur

def reference(cycles):
    return 0.2e-9 + T_REF * np.arange(cycles + 1)


def output(ref, error):
    """One edge per slot, displaced by error(edge index)."""
    index = np.arange(N * ref.size)
    cycle, slot = np.divmod(index, N)
    return ref[cycle] + slot * T_REF / N + 0.3 * T_OUT + error(index)


def test_half_rate_spur_of_a_known_tone():
    ref = reference(24)
    for amplitude in (0.5 * PS, 1.0 * PS):
        edges = output(ref, lambda m: amplitude * np.cos(2 * np.pi * m / (2 * N) + 0.4))
        worst, levels = dither.half_rate_spur(edges, ref, N)
        assert worst == pytest.approx(20 * np.log10(np.pi * amplitude / T_OUT), abs=0.1)
        assert levels.size == N // 2
        assert levels[0] == worst


def test_half_rate_spur_ignores_reference_rate_patterns_and_drift():
    ref = reference(24)
    sawtooth = output(ref, lambda m: 0.2 * PS * (m % N))
    assert dither.half_rate_spur(sawtooth, ref, N)[0] < -90
    drift = output(ref, lambda m: 3 * PS * m / (N * 24))
    assert dither.half_rate_spur(drift, ref, N)[0] < -90


def test_half_rate_spur_rejects_odd_folds_and_short_records():
    ref = reference(24)
    edges = output(ref, lambda m: 0 * m)
    with pytest.raises(MeasurementError):
        dither.half_rate_spur(edges, ref, N, last_cycles=15)
    with pytest.raises(MeasurementError):
        dither.half_rate_spur(edges, ref[:10], N)


# band and reference

def test_candidate_bands_are_the_nearest_predicted():
    probes = {(2, 256): 4.0e9, (13, 256): 4.0e9 * 1.05 ** 11}
    # 6.4 GHz is 4 GHz times 1.05^9.63
    assert dither.candidate_bands(probes) == [11, 12]
    with pytest.raises(MeasurementError):
        dither.candidate_bands({(2, 256): 5e9, (13, 256): 4e9})


def test_carry_band_takes_the_mean_of_the_two_codes():
    table = {(11, 255): 6.298e9, (11, 256): 6.30e9, (12, 255): 6.618e9, (12, 256): 6.62e9}
    band, f_ref = dither.carry_band(table)
    assert band == 11
    assert f_ref == pytest.approx(6.299e9 / 16)


def test_carry_band_rejects_missing_swapped_and_distant_codes():
    with pytest.raises(MeasurementError):
        dither.carry_band({(11, 255): 6.30e9})
    with pytest.raises(MeasurementError):
        dither.carry_band({(11, 255): 6.31e9, (11, 256): 6.30e9})
    with pytest.raises(MeasurementError):
        dither.carry_band({(11, 255): 6.998e9, (11, 256): 7.00e9})


# tables and configuration

def test_tail_rows_pair_each_pulse_with_the_code_before_it():
    table = [(k, k * T_REF, k * PS, 255 + k % 2, 1) for k in range(20)]
    phase, before = dither.tail_rows(table)
    assert phase[0] == pytest.approx(4 * PS, abs=0)
    assert before[0] == 255 + 3 % 2
    assert list(before[:3]) == [256, 255, 256]
    with pytest.raises(MeasurementError):
        dither.tail_rows(table[:16])


def as_table(errors, codes):
    return [(k, k * T_REF, error, code, 1) for k, (error, code) in enumerate(zip(errors, codes))]


def loop_run(codes, a, b_low, b_high, kick_up=0.0, kick_down=0.0, start=20 * PS):
    """Phase error before each pulse of the one-pole loop, with a kick in every cycle after a carry."""
    errors = [start]
    for k, code in enumerate(codes[:-1]):
        before = codes[k - 1] if k else code
        kick = kick_up if code > before else kick_down if code < before else 0.0
        errors.append(a * errors[-1] + (b_high if code == dither.HIGH else b_low) + kick)
    return np.array(errors)


def test_carry_kicks_recover_planted_kicks_against_the_held_model():
    a, b_low, b_high = 0.72, 0.52 * PS, -0.21 * PS
    held_low = as_table(loop_run([255] * 29, a, b_low, b_high), [255] * 29)
    held_high = as_table(loop_run([256] * 29, a, b_low, b_high), [256] * 29)
    model = dither.held_model(held_low, held_high)
    assert model == pytest.approx((a, b_low, b_high), rel=1e-6, abs=0)

    codes = [255, 255] + [256, 255] * 7 + [255, 256, 255, 255] * 3 + [256]
    run = as_table(loop_run(codes, a, b_low, b_high, kick_up=-2.0 * PS, kick_down=-1.5 * PS), codes)
    extra, carry = dither.residuals(run, model)
    assert list(carry[:4]) == [0, 0, 1, -1]
    up, down, still = dither.carry_kicks(extra, carry)
    assert up == pytest.approx(-2.0 * PS, rel=1e-6, abs=0)
    assert down == pytest.approx(-1.5 * PS, rel=1e-6, abs=0)
    assert still == pytest.approx(0, abs=1e-6 * PS)


def test_carry_kicks_need_carries_and_the_two_codes():
    a, b_low, b_high = 0.72, 0.52 * PS, -0.21 * PS
    model = (a, b_low, b_high)
    held = as_table(loop_run([255] * 29, a, b_low, b_high), [255] * 29)
    with pytest.raises(MeasurementError):
        dither.carry_kicks(*dither.residuals(held, model))
    with pytest.raises(MeasurementError):
        dither.residuals(as_table(np.zeros(20), [315] * 20), model)
    with pytest.raises(MeasurementError):
        dither.held_model(held, as_table(np.full(29, 1 * PS), [256] * 29)[:2])


def test_held_model_rejects_a_phase_that_does_not_settle():
    growing = as_table(1 * PS * 1.1 ** np.arange(20), [255] * 20)
    with pytest.raises(MeasurementError):
        dither.held_model(growing, growing)


def test_ripple_table(tmp_path):
    table = [(0, 1e-9, 20 * PS, 255, 1), (1, 3.45e-9, 14.5 * PS, 256, 1), (2, 5.9e-9, 10 * PS, 255, 1)]
    dither.write_ripple(tmp_path / "ripple.txt", table, (0.7, 0.5 * PS, -0.2 * PS))
    assert (tmp_path / "ripple.txt").read_text().splitlines() == [
        "cycle phase_ps fine fine_before extra_ps",
        "0 20.000 255 -1 0.000", "1 14.500 256 255 0.050", "2 10.000 255 256 -"]
    dither.write_ripple(tmp_path / "bare.txt", table)
    assert (tmp_path / "bare.txt").read_text().splitlines()[1] == "0 20.000 255 -1 -"


def test_wrapper_config_carries_the_loop_cells(tmp_path):
    dither.wrapper_config(tmp_path / "dither.toml")
    config = tomllib.loads((tmp_path / "dither.toml").read_text())
    loop_config = tomllib.loads((dither.ROOT / "signoff/tumiclk.toml").read_text())
    cells = next(entry for entry in loop_config["bench"] if entry["name"] == "loop")["cell"]
    assert config["include"] == "signoff/tumiclk.toml"
    assert config["bench"][0]["name"] == "dither"
    assert config["bench"][0]["cell"] == cells
