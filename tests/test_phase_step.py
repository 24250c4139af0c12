import numpy as np
import pytest

from tumiclk import phase_step
from tumiclk.waveform import MeasurementError

T_REF = 2.5e-9
N = 16
PS = 1e-12
DELAY = 60 * PS


def locked_ring(beta, rest, eps, start, cycles=12, first=1e-9):
    """Rising edges of a ring whose phase before pulse k follows d[k+1] = (1 - beta) d[k] + beta rest - eps Tref.

    Returns the edges, the source edges and the phase before each pulse, against its source edge.
    """
    period = T_REF * (1 - eps) / N
    sources = first + T_REF * np.arange(cycles)
    phases = [start]
    edges = list(sources[0] + start + period * np.arange(-N, 1))
    for source in sources:
        after = (1 - beta) * phases[-1] + beta * rest
        edges += list(source + after + period * np.arange(1, N + 1))
        phases.append(after - eps * T_REF)
    return np.array(edges), sources, np.array(phases[:cycles])


def test_arrivals_recover_the_phase_before_each_pulse():
    edges, sources, phases = locked_ring(0.3, 60 * PS, 2e-4, 72 * PS)
    found = phase_step.arrivals(edges, sources, DELAY, T_REF / N)
    assert found == pytest.approx(phases, abs=1e-15)


def test_decay_gives_beta_and_rest():
    edges, sources, phases = locked_ring(0.25, 60 * PS, 0.0, 72 * PS)
    fit = phase_step.decay(phase_step.arrivals(edges, sources, DELAY, T_REF / N))
    assert fit.beta == pytest.approx(0.25, rel=1e-6)
    assert fit.settled == pytest.approx(60 * PS, abs=1e-16)
    assert fit.rms < 1e-16


def test_a_fast_ring_rests_early_of_the_neutral_point():
    eps = 3e-4
    edges, sources, phases = locked_ring(0.2, 60 * PS, eps, 50 * PS, cycles=30)
    fit = phase_step.decay(phase_step.arrivals(edges, sources, DELAY, T_REF / N))
    assert fit.settled == pytest.approx(60 * PS - eps * T_REF / 0.2, abs=1e-15)
    assert fit.settled < 60 * PS
    assert phase_step.neutral(fit.settled, eps, fit.beta) == pytest.approx(60 * PS, abs=1e-15)


def test_growing_phase_is_no_decay():
    delays = 60 * PS + 2 * PS * 1.2 ** np.arange(8)
    with pytest.raises(MeasurementError, match="does not decay"):
        phase_step.decay(delays)


def test_decay_needs_cycles_and_a_step():
    with pytest.raises(MeasurementError, match="five or more"):
        phase_step.decay([1e-11, 2e-11, 3e-11])
    with pytest.raises(MeasurementError, match="too small"):
        phase_step.decay(60 * PS + 0.5 * PS * 0.7 ** np.arange(8))


def test_missing_edge_breaks_the_line():
    edges = 1e-9 + 156 * PS * np.arange(10)
    with pytest.raises(MeasurementError, match="consecutive"):
        phase_step.line_fit(np.delete(edges, 4))


def test_trim_line_and_code():
    codes = np.array([16, 31, 0, 24, 8])
    samples = 70 * PS + 0.56 * PS * (codes - 16)
    line = phase_step.trim_line(codes, samples)
    assert line.step == pytest.approx(0.56 * PS, rel=1e-9, abs=0)
    assert line.worst < 1e-18
    # neutral 6.2 ps after code 16: eleven codes later
    assert phase_step.trim_code(line, 76.2 * PS) == 27
    with pytest.raises(MeasurementError, match="outside"):
        phase_step.trim_code(line, 90 * PS)


def test_trim_that_advances_samp_ck_fails():
    codes = np.array([0, 16, 31])
    with pytest.raises(MeasurementError, match="does not delay"):
        phase_step.trim_line(codes, 70 * PS - 0.5 * PS * codes)
    with pytest.raises(MeasurementError, match="two dly codes"):
        phase_step.trim_line([16, 16], [70 * PS, 70 * PS])


def square(t, rises, width, vdd=0.7, edge=10 * PS):
    """A waveform rising at each time in rises and falling width later, with linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge, 0, 1) * np.clip((rise + width + edge - t) / edge, 0, 1))
    return vdd * v


def test_sample_delays_and_pulse_centres():
    t = np.arange(0, 6e-9, 0.5 * PS)
    sources = np.array([1e-9, 3.5e-9])
    samp = square(t, sources + 70 * PS, 1.2e-9)
    inj_n = square(t, sources + 65 * PS, 20 * PS)
    inj_p = 0.7 - square(t, sources + 67 * PS, 20 * PS)
    data = {"t": t, "samp_ck": samp, "inj_n": inj_n, "inj_p": inj_p}
    # crossings at half swing sit half an edge after each ramp starts
    assert phase_step.sample_delays(data, sources, 0.7) == pytest.approx([75 * PS] * 2, abs=1e-15)
    assert phase_step.pulse_centres(data, sources, 0.7) == pytest.approx([81 * PS] * 2, abs=1e-15)


def test_reference_period_reaches_the_deck_and_the_windows():
    t_ref = 2.45e-9
    text, sources, _, stop = phase_step.deck("", "", 0.7, 8, 256, 1e-9, 3, [16, 24], t_ref=t_ref)
    assert sources == pytest.approx(1e-9 + t_ref * np.arange(3), abs=1e-18)
    assert stop == pytest.approx(sources[-1] + t_ref, abs=1e-18)
    assert f"{t_ref:.6e})" in text
    # the trim change comes 0.6 of a reference period after the first source edge
    assert f"{1e-9 + 0.6 * t_ref:.6e}" in text
    # a samp_ck edge 1.26 ns late lies inside half of a 2.6 ns period and outside half of 2.5 ns
    t = np.arange(0, 4e-9, 0.5 * PS)
    data = {"t": t, "samp_ck": square(t, np.array([1e-9 + 1.26e-9]), 0.3e-9)}
    assert phase_step.sample_delays(data, np.array([1e-9]), 0.7, 2.6e-9)[0] == pytest.approx(1.265e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        phase_step.sample_delays(data, np.array([1e-9]), 0.7)


def test_pulse_of_the_wrong_polarity_is_no_pulse():
    t = np.arange(0, 3e-9, 0.5 * PS)
    sources = np.array([1e-9])
    inj = square(t, sources + 65 * PS, 20 * PS)
    data = {"t": t, "samp_ck": inj, "inj_n": inj, "inj_p": inj}
    with pytest.raises(MeasurementError, match="inj_p"):
        phase_step.pulse_centres(data, sources, 0.7)
    with pytest.raises(MeasurementError, match="samp_ck"):
        phase_step.sample_delays({"t": t, "samp_ck": np.zeros_like(t)}, sources, 0.7)


def test_edge_polarity_is_tied_as_asked():
    rising, *_ = phase_step.deck("", "", 0.7, 8, 256, 1e-9, 3, [16])
    falling, *_ = phase_step.deck("", "", 0.7, 8, 256, 1e-9, 3, [16], fall=True)
    assert "Vfall fall_src 0 {0*vdd}" in rising and "Vfall fall_src 0 {1*vdd}" not in rising
    assert "Vfall fall_src 0 {1*vdd}" in falling and "Vfall fall_src 0 {0*vdd}" not in falling
    assert "Xpulse ref_ck inj_en fall dly4" in rising and "Cw_fall fall vss" in rising
