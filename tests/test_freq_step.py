import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import freq_step  # noqa: E402
from tumiclk import model  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

# a ring whose period falls by 1e-4 of 156.25 ps every code from code 0
PERIOD = 156.25e-12
RING = model.Ring(8, (0, 512), (1 / PERIOD, 1 / (PERIOD * (1 - 512e-4))))


def test_offset_code_moves_up_for_a_faster_ring_and_down_for_a_slower_one():
    # at code 200 the period is 0.98 of code 0's, so 0.08 % faster needs 0.98 / 1.0008 (code 207.83)
    # and 0.08 % slower 0.98 / 0.9992 (code 192.15)
    up = freq_step.offset_code(RING, 8, 200.0, 0.08)
    down = freq_step.offset_code(RING, 8, 200.0, -0.08)
    assert up[0] + up[1] / 16 == pytest.approx(207.83, abs=0.04)
    assert down[0] + down[1] / 16 == pytest.approx(192.15, abs=0.04)
    for fine, frac in (up, down):
        ratio = RING.frequency(8, fine + frac / 16) / RING.frequency(8, 200.0)
        assert abs(ratio - 1) * 100 == pytest.approx(0.08, abs=0.001)


def test_offset_code_keeps_whole_sixteenths():
    fine, frac = freq_step.offset_code(RING, 8, 100.5, 0.01)
    assert isinstance(fine, int) and isinstance(frac, int) and 0 <= frac < 16


def test_offset_code_refuses_the_ends_and_garbage():
    with pytest.raises(MeasurementError):
        freq_step.offset_code(RING, 8, 508.0, 0.08)
    with pytest.raises(MeasurementError):
        freq_step.offset_code(RING, 8, 3.0, -0.08)
    with pytest.raises(MeasurementError):
        freq_step.offset_code(RING, 8, 200.0, float("nan"))


def test_rest_phase_is_the_mean_of_the_last_cycles():
    errors = [20e-12, 10e-12] + [3e-12, 5e-12] * 4
    assert freq_step.rest_phase(errors, 8) == pytest.approx(4e-12)
    assert freq_step.rest_phase([9e-12, -1e-12, 1e-12], 2) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        freq_step.rest_phase(errors, 11)
    with pytest.raises(MeasurementError):
        freq_step.rest_phase(errors[:-1] + [float("nan")], 8)


def test_ring_code_is_fine_and_fraction_over_the_tail():
    trace = {"fine": np.array([190] * 4 + [196, 197] * 8), "frac": np.array([0] * 4 + [8] * 16)}
    assert freq_step.ring_code(trace) == pytest.approx(197.0)
    with pytest.raises(MeasurementError):
        freq_step.ring_code({"fine": np.array([1, 2]), "frac": np.array([0, 0])})
