import math

import pytest

from tumiclk import start_code
from tumiclk.waveform import MeasurementError


TARGET = 6.4e9
SPAN = 0.16
MIDDLE_SHARE = 1 - SPAN * 256 / 511


def ring_model(band8=6.3e9, ratio=1.05, offsets=None):
    """A ring at band8 Hz in band 8 at mid-scale, ratio a band and offsets[band] off that step, its
    period linear in the code over a span of SPAN; and the stepped runs it answers."""
    offsets = offsets or {}

    def hertz(band, code):
        return band8 * ratio ** (band - 8) * offsets.get(band, 1.0) * MIDDLE_SHARE / (1 - SPAN * code / 511)

    runs = []

    def stepped(folder, settings, settle, window, header, cells, t_ref, step):
        runs.append((list(settings), window))
        return {setting: hertz(*setting) for setting in settings}

    return hertz, stepped, runs


def exact_code(hertz, band):
    return (1 - hertz(band, 256) * MIDDLE_SHARE / TARGET) * 511 / SPAN


def search(monkeypatch, stepped):
    monkeypatch.setattr(start_code, "stepped", stepped)
    return start_code.search("unused", TARGET, header="", cells="")


def test_band_and_fraction_of_a_known_ring(monkeypatch):
    hertz, stepped, runs = ring_model()
    found = search(monkeypatch, stepped)
    # bands 8 and 9 run at 6.30 and 6.615 GHz at mid-scale, so band 8 is nearest in ratio
    assert found.band == 8
    assert found.fine + found.frac / 16 == pytest.approx(exact_code(hertz, 8), abs=1 / 16)
    assert abs(found.error) < 2e-5
    assert found.fine_error == pytest.approx(hertz(8, found.fine) / TARGET - 1, abs=2e-6)
    # one coarse run, then both bands at mid-scale and near the target in one run, a whole
    # reference cycle a setting
    assert len(runs) == 2
    settings, window = runs[1]
    assert window == pytest.approx(start_code.T_REF)
    assert sorted(settings) == sorted([(8, 256), (8, round(exact_code(hertz, 8))), (9, 256),
                                       (9, round(exact_code(hertz, 9)))])
    assert found.near == {setting: hertz(*setting) for setting in settings}
    assert all(found.table[setting] == found.near[setting] for setting in settings)


def test_slow_ring_lands_in_a_higher_band(monkeypatch):
    hertz, stepped, _ = ring_model(band8=TARGET / 1.05 ** 6.4)
    found = search(monkeypatch, stepped)
    assert found.band == 14
    assert found.fine + found.frac / 16 == pytest.approx(exact_code(hertz, 14), abs=1 / 16)
    assert {band for band, _ in found.near} == {14, 15}


@pytest.mark.parametrize("upper, band", [(131.0, 9), (131.1, 8)])
def test_band_nearest_the_target_in_ratio(monkeypatch, upper, band):
    # 125 counts lies 2.37 % below the target and 131 counts 2.34 % above it
    hertz, stepped, _ = ring_model(band8=125 / 128 * TARGET, ratio=131 / 125, offsets={9: upper / 131})
    found = search(monkeypatch, stepped)
    assert hertz(9, 256) / TARGET * 128 == pytest.approx(upper)
    assert found.band == band


def test_band_is_chosen_on_the_measured_mid_scales(monkeypatch):
    # The coarse step puts band 9 at 6.615 GHz, but bands 8 and 9 run 1.5 and 3 % slow, at 6.205
    # and 6.417 GHz, so band 9 lies nearest. Band 9 is also measured near the target again, since
    # the coarse step put its code 80 codes off.
    hertz, stepped, runs = ring_model(offsets={8: 0.985, 9: 0.97})
    found = search(monkeypatch, stepped)
    assert found.band == 9
    assert found.fine + found.frac / 16 == pytest.approx(exact_code(hertz, 9), abs=1 / 16)
    assert len(runs) == 3 and runs[2][1] == pytest.approx(start_code.T_REF)
    assert {band for band, _ in found.near} == {8, 9}


def test_next_band_is_measured_where_the_two_do_not_bracket(monkeypatch):
    # band 9 runs 3.5 % slow, 6.383 GHz, below the target like band 8
    hertz, stepped, runs = ring_model(offsets={9: 0.965})
    found = search(monkeypatch, stepped)
    assert hertz(9, 256) < TARGET < hertz(10, 256)
    assert {band for band, _ in found.near} == {8, 9, 10}
    assert (10, 256) in runs[2][0]
    assert found.band == 9


def test_start_code_in_the_other_band_comes_from_the_table(monkeypatch):
    hertz, stepped, runs = ring_model()
    found = search(monkeypatch, stepped)
    made = len(runs)
    other = start_code.in_band(found, 9, TARGET)
    assert len(runs) == made
    assert other.band == 9 and other.near == found.near and other.table == found.table
    assert other.fine + other.frac / 16 == pytest.approx(exact_code(hertz, 9), abs=1 / 16)
    assert other.fine_error == pytest.approx(hertz(9, other.fine) / TARGET - 1, abs=2e-6)
    with pytest.raises(MeasurementError, match="not measured"):
        start_code.in_band(found, 10, TARGET)


def test_model_ring_carries_both_bands(monkeypatch):
    hertz, stepped, _ = ring_model(offsets={9: 1.01})
    found = search(monkeypatch, stepped)
    ring = start_code.model_ring(found)
    assert ring.band == found.band
    for band in (8, 9):
        for code in (150, 256, 400):
            assert ring.frequency(band, code) == pytest.approx(hertz(band, code), rel=1e-9)
    # beyond the table, by the mean band ratio from the nearest measured band
    ratio = start_code.band_ratio(found.table)
    assert ring.frequency(11, 256) == pytest.approx(hertz(9, 256) * ratio ** 2, rel=1e-12)
    assert ring.frequency(6, 256) == pytest.approx(hertz(8, 256) / ratio ** 2, rel=1e-12)


def test_band_measured_at_one_code_takes_the_search_slope():
    near = {(8, 256): 6.4e9, (9, 256): 6.7e9, (9, 200): 6.5e9}
    table = {(2, 256): 4.8e9, (13, 256): 8.2e9, **near}
    ring = start_code.measured_ring(table, near, 0.0003, 8)
    assert ring.frequency(8, 256) == pytest.approx(6.4e9, rel=1e-12)
    assert ring.period(8, 266) / ring.period(8, 256) == pytest.approx(1 - 0.003, rel=1e-9)
    assert ring.frequency(9, 200) == pytest.approx(6.5e9, rel=1e-12)


def test_target_out_of_reach_fails(monkeypatch):
    _, stepped, _ = ring_model(band8=4.0e9)
    with pytest.raises(MeasurementError, match="outside the fine range"):
        search(monkeypatch, stepped)


def test_fine_code_that_lowers_the_frequency_fails(monkeypatch):
    hertz, stepped, _ = ring_model()
    monkeypatch.setattr(start_code, "stepped", lambda *args: {setting: hertz(setting[0], 511 - setting[1])
                                                              for setting in args[1]})
    with pytest.raises(MeasurementError, match="does not raise"):
        start_code.search("unused", TARGET, header="", cells="")


def test_garbled_near_table_fails(monkeypatch):
    # band 9 measured slower than band 8 at mid-scale
    _, stepped, _ = ring_model(offsets={9: 0.9})
    with pytest.raises(MeasurementError, match="no faster"):
        search(monkeypatch, stepped)


def test_loads_clock_the_latches_at_the_reference_rate():
    text = start_code.loads(2.5e-9)
    assert "2.500000e-09" in text
    assert text.count("strongarm") == 3 and text.count("injpair") == 3
    assert math.isclose(float(text.split("PULSE(")[1].split()[5]), 2.5e-9 / 2 - start_code.SAMPLE_EDGE)


def test_band_ratio_from_the_furthest_bands_at_mid_scale():
    from tumiclk.start_code import band_ratio

    table = {(2, 256): 5.0e9, (13, 256): 5.0e9 * 1.05 ** 11, (7, 128): 9.9e9, (8, 193): 6.4e9}
    assert band_ratio(table) == pytest.approx(1.05)
    with pytest.raises(MeasurementError):
        band_ratio({(2, 256): 5.0e9, (8, 193): 6.4e9})
    with pytest.raises(MeasurementError):
        band_ratio({(2, 256): 5.0e9 * 1.05 ** 11, (13, 256): 5.0e9})
