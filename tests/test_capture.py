import numpy as np
import pytest

from tumiclk import model_bench
from tumiclk.waveform import MeasurementError

PS = 1e-12
T = 156.25 * PS

# single pulses at typ before the capture was balanced: (error, shift) in ps
MEASURED = [(-68.376, 2.817), (-58.610, 5.079), (-48.845, 5.322), (-39.079, 3.139), (-29.313, -0.097),
            (-19.547, -1.976), (-9.782, -1.728), (-0.016, 0.152), (9.750, 3.488), (19.520, 6.253),
            (29.286, 6.151), (39.051, 2.420), (48.817, -1.333), (58.583, -2.910), (68.333, -2.333),
            (78.099, -0.179)]


def table(rows):
    errors, shifts = zip(*rows)
    return np.array(errors) * PS, np.array(shifts) * PS


def sine(amplitude=3.0, offset=0.0, phases=16):
    """g of a symmetric pair: a lock point at offset and captures a quarter period either side."""
    errors = (np.arange(phases) / phases - 0.5) * T
    return errors, amplitude * PS * np.sin(4 * np.pi * (errors - offset) / T)


def test_symmetric_pull_captures_a_quarter_period_each_side():
    found = model_bench.capture(*sine(), T)
    assert found.early == pytest.approx(T / 4, abs=0.01 * PS)
    assert found.late == pytest.approx(T / 4, abs=0.01 * PS)
    assert found.pull_early == pytest.approx(3 * PS, rel=1e-6, abs=0)
    assert found.pull_late == pytest.approx(3 * PS, rel=1e-6, abs=0)


def test_measured_table_turns_early_near_30_ps_and_late_near_45_ps():
    found = model_bench.capture(*table(MEASURED), T)
    # -39.079 + 9.766 * 3.139 / 3.236 and 39.051 + 9.766 * 2.420 / 3.753
    assert found.early == pytest.approx(29.606 * PS, abs=0.01 * PS)
    assert found.late == pytest.approx(45.348 * PS, abs=0.01 * PS)
    assert found.pull_early == pytest.approx(1.976 * PS, abs=0)
    assert found.pull_late == pytest.approx(6.253 * PS, abs=0)


def test_mirrored_table_swaps_the_sides():
    mirrored = sorted((-error, -shift) for error, shift in MEASURED)
    errors, shifts = table(mirrored)
    # the mirror spans 146.5 ps from its first error, so it still fits one period
    found = model_bench.capture(errors, shifts, T)
    assert found.early == pytest.approx(45.348 * PS, abs=0.01 * PS)
    assert found.late == pytest.approx(29.606 * PS, abs=0.01 * PS)
    assert found.pull_early == pytest.approx(6.253 * PS, abs=0)
    assert found.pull_late == pytest.approx(1.976 * PS, abs=0)


def test_capture_is_read_from_the_neutral_point_and_across_the_wrap():
    # lock point 5 ps late: the capture reaches 34 ps early and 44 ps late of the neutral point
    found = model_bench.capture(*sine(offset=5 * PS), T)
    assert found.early == pytest.approx(T / 4 - 5 * PS, abs=0.3 * PS)
    assert found.late == pytest.approx(T / 4 + 5 * PS, abs=0.3 * PS)

    # a pull that holds one sign up to the table's ends turns only across the wrap
    errors = (np.arange(16) / 16 - 0.5) * T
    shifts = 2 * PS * np.sin(2 * np.pi * errors / T)
    found = model_bench.capture(errors, shifts, T)
    assert found.early == pytest.approx(T / 2, abs=0.01 * PS)
    assert found.late == pytest.approx(T / 2, abs=0.01 * PS)


def test_a_pull_of_twice_the_size_doubles_the_peaks_only():
    errors, shifts = table(MEASURED)
    once = model_bench.capture(errors, shifts, T)
    twice = model_bench.capture(errors, 2 * shifts, T)
    assert twice.early == pytest.approx(once.early, abs=0)
    assert twice.late == pytest.approx(once.late, abs=0)
    assert twice.pull_early == pytest.approx(2 * once.pull_early, abs=0)
    assert twice.pull_late == pytest.approx(2 * once.pull_late, abs=0)


def test_a_pull_of_the_wrong_sign_has_no_lock_point_at_the_neutral_point():
    errors, shifts = sine()
    with pytest.raises(MeasurementError, match="lock point"):
        model_bench.capture(errors, -shifts, T)


def test_a_table_without_a_sign_change_fails():
    errors, _ = sine()
    with pytest.raises(MeasurementError, match="never changes sign"):
        model_bench.capture(errors, np.full(16, 1.5 * PS), T)


def test_garbled_tables_fail():
    errors, shifts = sine()
    with pytest.raises(MeasurementError):
        model_bench.capture(errors[:3], shifts[:3], T)
    with pytest.raises(MeasurementError):
        model_bench.capture(errors, shifts[:-1], T)
    with pytest.raises(MeasurementError):
        model_bench.capture(errors[::-1], shifts[::-1], T)
    broken = shifts.copy()
    broken[4] = np.nan
    with pytest.raises(MeasurementError):
        model_bench.capture(errors, broken, T)
