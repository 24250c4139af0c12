import math

import pytest

from tumiclk import start_code
from tumiclk.waveform import MeasurementError


def ring_model(base=4.0e9, ratio=1.05, span=0.16):
    """f = base ratio^band / (1 - span code / 511), and the stepped runs it answers."""
    def hertz(band, code):
        return base * ratio ** band / (1 - span * code / 511)

    runs = []

    def stepped(folder, settings, settle, window, header, cells, t_ref, step):
        runs.append((list(settings), window))
        return {setting: hertz(*setting) for setting in settings}

    return hertz, stepped, runs


def exact_code(target, band, base=4.0e9, ratio=1.05, span=0.16):
    return (1 - base * ratio ** band / target) * 511 / span


def test_band_and_fraction_of_a_known_ring(monkeypatch):
    hertz, stepped, runs = ring_model()
    monkeypatch.setattr(start_code, "stepped", stepped)
    found = start_code.search("unused", 6.4e9, header="", cells="")
    # band 8 is the one whose mid-scale is nearest 6.4 GHz in ratio, code 256 at 6.40 GHz
    assert found.band == 8
    assert found.fine + found.frac / 16 == pytest.approx(exact_code(6.4e9, 8), abs=1 / 16)
    assert abs(found.error) < 2e-5
    assert found.fine_error == pytest.approx(hertz(8, found.fine) / 6.4e9 - 1, abs=2e-6)
    # the code run spans a whole reference cycle
    assert runs[-1][1] == pytest.approx(start_code.T_REF)
    assert len(runs) <= 3


def test_slow_ring_lands_in_a_higher_band(monkeypatch):
    _, stepped, _ = ring_model(base=3.0e9)
    monkeypatch.setattr(start_code, "stepped", stepped)
    found = start_code.search("unused", 6.4e9, header="", cells="")
    assert found.band == 14
    assert found.fine + found.frac / 16 == pytest.approx(exact_code(6.4e9, 14, base=3.0e9), abs=1 / 16)


def test_given_band_replaces_the_nearest(monkeypatch):
    _, stepped, _ = ring_model()
    monkeypatch.setattr(start_code, "stepped", stepped)
    for band in (7, 9):
        found = start_code.search("unused", 6.4e9, header="", cells="", band=band)
        assert found.band == band
        assert found.fine + found.frac / 16 == pytest.approx(exact_code(6.4e9, band), abs=1 / 16)
    for band in (-1, 16):
        with pytest.raises(MeasurementError):
            start_code.search("unused", 6.4e9, header="", cells="", band=band)


def test_target_out_of_reach_fails(monkeypatch):
    _, stepped, _ = ring_model(base=2.0e9)
    monkeypatch.setattr(start_code, "stepped", stepped)
    with pytest.raises(MeasurementError, match="outside the fine range"):
        start_code.search("unused", 6.4e9, header="", cells="")


def test_fine_code_that_lowers_the_frequency_fails(monkeypatch):
    _, stepped, _ = ring_model(span=-0.16)
    monkeypatch.setattr(start_code, "stepped", stepped)
    with pytest.raises(MeasurementError, match="does not raise"):
        start_code.search("unused", 6.4e9, header="", cells="")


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
