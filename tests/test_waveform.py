from pathlib import Path

import numpy as np
import pytest

from tumiclk.waveform import MeasurementError, crossings, mean_period, read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12


# read_wrdata on the pulse-into-RC run (wrdata_rc.sp)

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_rc.txt", ["a", "b"])
    assert set(data) == {"t", "a", "b"}
    assert data["t"].size == 84
    assert data["t"][0] == 0.0
    assert data["t"][-1] == pytest.approx(400e-12, rel=1e-9, abs=0)
    assert data["a"].max() == pytest.approx(0.7, rel=1e-9, abs=0)
    assert 0.69 < data["b"][np.searchsorted(data["t"], 110e-12)] < 0.7


def test_pulse_edges_from_wrdata():
    # The pulse ramps are 10 ps from 10 ps on, so the mid-rail crossings are exact.
    data = read_wrdata(CASES / "wrdata_rc.txt", ["a", "b"])
    rise = crossings(data["t"], data["a"], 0.35, "rise")
    fall = crossings(data["t"], data["a"], 0.35, "fall")
    np.testing.assert_allclose(rise / PS, [15, 215], rtol=0, atol=1e-6)
    np.testing.assert_allclose(fall / PS, [115, 315], rtol=0, atol=1e-6)


def test_truncated_wrdata_raises():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_truncated.txt", ["a", "b"])


def test_wrong_vector_count_raises():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_rc.txt", ["a"])
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_rc.txt", ["a", "b", "c"])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["a", "b"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.txt", ["a", "b"])


@pytest.mark.parametrize("damage", ["nan", "time reversed", "header"])
def test_damaged_wrdata_raises(tmp_path, damage):
    lines = (CASES / "wrdata_rc.txt").read_text().splitlines()
    if damage == "nan":
        lines[20] = lines[20].replace(lines[20].split()[1], "nan", 1)
    elif damage == "time reversed":
        lines[20], lines[21] = lines[21], lines[20]
    else:
        lines.insert(0, "time v(a) time v(b)")
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


# crossings

def test_crossings_of_sine():
    period = 100 * PS
    t = np.linspace(0.0, 5 * period, 5001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / period)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    np.testing.assert_allclose(rise / PS, [100, 200, 300, 400], rtol=0, atol=1e-6)
    np.testing.assert_allclose(fall / PS, [50, 150, 250, 350, 450], rtol=0, atol=1e-6)
    np.testing.assert_allclose(crossings(t, v, 0.35, "both"), np.sort(np.concatenate([rise, fall])))


def test_crossings_of_uneven_ramp():
    # A 30% duty pulse train with unequal ramps tells rise from fall and checks the interpolation.
    t = np.array([0, 10, 30, 40, 70, 100, 120, 130, 160]) * PS
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise") / PS, [20, 110], rtol=0, atol=1e-9)
    np.testing.assert_allclose(crossings(t, v, 0.35, "fall") / PS, [55, 145], rtol=0, atol=1e-9)
    np.testing.assert_allclose(crossings(t, v, 0.175, "rise") / PS, [15, 105], rtol=0, atol=1e-9)


def test_crossing_at_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.35, 0.7, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.35, "rise"), [1.0])
    np.testing.assert_allclose(crossings(t, v, 0.35, "fall"), [2.5])


@pytest.mark.parametrize("case", ["nan", "unsorted", "unequal", "one sample", "two dimensions"])
def test_garbled_crossings_raise(case):
    t = np.linspace(0.0, 1e-9, 101)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / 1e-10)
    t, v = {
        "nan": (t, np.where(t > 5e-10, np.nan, v)),
        "unsorted": (t[::-1], v),
        "unequal": (t, v[:-1]),
        "one sample": (t[:1], v[:1]),
        "two dimensions": (t.reshape(-1, 1), v.reshape(-1, 1)),
    }[case]
    with pytest.raises(MeasurementError):
        crossings(t, v, 0.35)


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# mean_period

def test_mean_period_through_alternating_jitter():
    edges = 3e-10 + 156.25 * PS * np.arange(40) + 2 * PS * (-1.0) ** np.arange(40)
    assert mean_period(edges) / PS == pytest.approx(156.25, rel=1e-3)
    assert mean_period(edges, skip=10) / PS == pytest.approx(156.25, rel=1e-3)


def test_mean_period_exact():
    edges = 1e-9 + 156.25 * PS * np.arange(10)
    assert mean_period(edges) / PS == pytest.approx(156.25, rel=1e-9, abs=0)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9], [1e-9, np.nan, 3e-9, 4e-9], [1e-9, 3e-9, 2e-9, 4e-9],
                                   [[1e-9, 2e-9], [3e-9, 4e-9]]])
def test_garbled_period_raises(edges):
    with pytest.raises(MeasurementError):
        mean_period(edges)


def test_skip_leaves_too_few_raises():
    with pytest.raises(MeasurementError):
        mean_period(np.arange(5) * 1e-10, skip=3)
