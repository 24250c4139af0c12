import hashlib
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import fall_toggle  # noqa: E402
from tumiclk import ngspice, phase_step  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7
T_REF = 2.5e-9
PERIOD = 156.25e-12
CENTRE = 90 * PS
SOURCES = 1.15e-9 + T_REF * np.arange(10)
STEP = 0.5 * PS


def ring(corrections, period=PERIOD, stop=None):
    """x0 of a ring that each pulse pulls earlier by its correction, over a 20 ps ramp at the pulse.

    The phase only grows, so every rising crossing of half swing is a whole cycle of it.
    """
    stop = SOURCES[-1] + T_REF if stop is None else stop
    t = np.arange(0, stop, STEP)
    cycles = (t - 0.07e-9) / period
    for source, correction in zip(SOURCES, corrections):
        cycles += np.clip((t - source - CENTRE) / (20 * PS), 0, 1) * correction / period
    return {"t": t, "x0": VDD / 2 * (1 - np.cos(2 * np.pi * cycles - np.pi / 2))}


def decaying(extra=None, chosen=7):
    pulled = [8 * PS * 0.6 ** k for k in range(len(SOURCES))]
    if extra is not None:
        pulled[chosen] += extra
    return pulled


# measurement

def test_corrections_read_each_pulse_with_pulling_earlier_positive():
    found = fall_toggle.corrections(ring(decaying()), SOURCES, CENTRE, PERIOD, VDD)
    assert found == pytest.approx(decaying()[:-1], abs=0.02 * PS)
    assert found[0] > 0


def test_known_shift_is_found_at_the_chosen_pulse_only():
    tied, toggled = ring(decaying()), ring(decaying(extra=1.7 * PS))
    assert fall_toggle.shift(tied, toggled, SOURCES, CENTRE, PERIOD, 7, VDD) == pytest.approx(1.7 * PS, abs=0.03 * PS)
    assert fall_toggle.shift(tied, toggled, SOURCES, CENTRE, PERIOD, 6, VDD) == pytest.approx(0, abs=0.03 * PS)
    assert fall_toggle.shift(tied, toggled, SOURCES, CENTRE, PERIOD, 8, VDD) == pytest.approx(0, abs=0.03 * PS)


def test_swapped_runs_give_the_opposite_sign():
    tied, toggled = ring(decaying()), ring(decaying(extra=1.7 * PS))
    assert fall_toggle.shift(toggled, tied, SOURCES, CENTRE, PERIOD, 7, VDD) == pytest.approx(-1.7 * PS, abs=0.03 * PS)
    # a pulse that pulls less reads as a negative shift
    weaker = ring(decaying(extra=-0.9 * PS))
    assert fall_toggle.shift(tied, weaker, SOURCES, CENTRE, PERIOD, 7, VDD) == pytest.approx(-0.9 * PS, abs=0.03 * PS)


def test_ring_drift_drops_out_of_the_shift():
    # a ring 0.05 % fast comes 1.25 ps earlier every reference cycle, in both runs alike
    fast = PERIOD * (1 - 5e-4)
    tied, toggled = ring(decaying(), fast), ring(decaying(extra=1.7 * PS), fast)
    drifted = fall_toggle.corrections(tied, SOURCES, CENTRE, fast, VDD)
    assert drifted[3] == pytest.approx(decaying()[3] + 1.25 * PS, abs=0.05 * PS)
    assert fall_toggle.shift(tied, toggled, SOURCES, CENTRE, fast, 7, VDD) == pytest.approx(1.7 * PS, abs=0.03 * PS)


def test_missing_or_short_waveform_fails():
    tied = ring(decaying())
    with pytest.raises(MeasurementError, match="x0"):
        fall_toggle.shift(tied, {"t": tied["t"]}, SOURCES, CENTRE, PERIOD, 7, VDD)
    with pytest.raises(MeasurementError):
        fall_toggle.shift(tied, ring(decaying(), stop=SOURCES[6]), SOURCES, CENTRE, PERIOD, 7, VDD)
    with pytest.raises(MeasurementError):
        fall_toggle.shift(tied, {"t": tied["t"], "x0": np.zeros_like(tied["t"])}, SOURCES, CENTRE, PERIOD, 7, VDD)
    with pytest.raises(MeasurementError, match="no pulse after"):
        fall_toggle.shift(tied, tied, SOURCES, CENTRE, PERIOD, 9, VDD)


def test_chosen_pulse_is_the_first_near_the_rest_point():
    arrivals = 89.5 * PS + np.array([20, 12, 7, 4, 2.2, 1.3, 0.8, 0.5, 0.3, 0.2]) * PS
    assert fall_toggle.chosen_pulse(arrivals, 89.5 * PS, last=7) == 6
    assert fall_toggle.chosen_pulse(arrivals, 89.5 * PS, last=7, lead=fall_toggle.HELD) == 6
    # never before the flips have their cycles, and never past last
    assert fall_toggle.chosen_pulse(np.full(10, 89.5 * PS), 89.5 * PS, last=7) == fall_toggle.LEAD
    assert fall_toggle.chosen_pulse(np.full(10, 89.5 * PS), 89.5 * PS, last=7, lead=fall_toggle.HELD) == 4
    with pytest.raises(MeasurementError):
        fall_toggle.chosen_pulse(arrivals, 89.5 * PS, last=5)


def test_flip_comes_on_the_falling_reference_edge_two_cycles_ahead():
    moment = fall_toggle.flip_moment(SOURCES, 7, T_REF)
    assert moment == pytest.approx(SOURCES[5] + 1.25e-9 + 45 * PS, abs=1e-18)
    # between the pulses of cycles 5 and 6, and clear of both
    assert SOURCES[5] + CENTRE + 0.5e-9 < moment < SOURCES[6]
    with pytest.raises(MeasurementError):
        fall_toggle.flip_moment(SOURCES, 1, T_REF)


def test_fall_edges_are_checked_where_they_were_asked():
    t = np.arange(0, 20e-9, STEP)
    raised = np.where(t > 9.9e-9, VDD, 0.0)
    back = np.where(t > 14.9e-9, 0.0, raised)
    assert fall_toggle.fall_edges({"t": t, "fall": raised}, VDD, [9.9e-9]) == pytest.approx([9.9e-9], abs=1 * PS)
    assert fall_toggle.fall_edges({"t": t, "fall": back}, VDD, [14.9e-9, 9.9e-9]) == pytest.approx(
        [9.9e-9, 14.9e-9], abs=1 * PS)
    with pytest.raises(MeasurementError):
        fall_toggle.fall_edges({"t": t, "fall": raised}, VDD, [12.4e-9])
    with pytest.raises(MeasurementError):
        fall_toggle.fall_edges({"t": t, "fall": back}, VDD, [9.9e-9])
    with pytest.raises(MeasurementError):
        fall_toggle.fall_edges({"t": t, "fall": raised}, VDD, [9.9e-9, 14.9e-9])
    with pytest.raises(MeasurementError, match="fall"):
        fall_toggle.fall_edges({"t": t}, VDD, [9.9e-9])
    with pytest.raises(MeasurementError):
        fall_toggle.fall_edges({"t": t, "fall": np.zeros_like(t)}, VDD, [9.9e-9])
    # a fall tied high charges from zero in the run's first picoseconds, which is no flip
    charged = np.where(t > 2 * PS, VDD, 0.0)
    assert fall_toggle.fall_edges({"t": t, "fall": np.where(t > 14.9e-9, 0.0, charged)}, VDD,
                                  [14.9e-9]) == pytest.approx([14.9e-9], abs=1 * PS)
    with pytest.raises(MeasurementError):
        fall_toggle.fall_edges({"t": t, "fall": charged}, VDD, [14.9e-9])


def test_runs_flip_on_falling_reference_edges_in_order():
    # fall is raised two cycles ahead of the flip back, and every run starts low like the phase step
    assert fall_toggle.RUNS["rise_to_fall"] == (fall_toggle.LEAD,)
    assert fall_toggle.RUNS["fall_to_rise"] == (fall_toggle.HELD, fall_toggle.LEAD)
    assert fall_toggle.RUNS["held_fall"] == (fall_toggle.HELD,)
    assert fall_toggle.SHIFTS == {"rise_to_fall": "step", "fall_to_rise": "held_fall"}
    moments = [fall_toggle.flip_moment(SOURCES, 7, T_REF, lead) for lead in fall_toggle.RUNS["fall_to_rise"]]
    assert moments == pytest.approx([SOURCES[3] + 1.295e-9, SOURCES[5] + 1.295e-9], abs=1e-18)


# deck

# sha256 of decks rendered before fall could be flipped, with the project's folder as ROOT
TIED_DECKS = [
    (("* header", "* cells", 0.7, 8, 193, 1.15e-9, 10, [14] * 8 + [22] * 2),
     dict(probes=["x1", "x2", "xlatch0.ref"]),
     "f7242386032bffc8cbf623c195c0ec08db8d5cbb35cb08bb973d809c5b75a449"),
    (("* header", "* cells", 0.7, 8, 193, 1.15e-9, 10, [14] * 8 + [22] * 2),
     dict(fall=True),
     "7a6833e292f5e8acd797ee7c2588c7ec9634b6272a5ed2d6af3b038cbb0fe852"),
    (("* header", "* cells", 0.63, 9, 300, 0.8e-9, 1, [16]),
     dict(stop=2.0e-9, step=0.5e-12, method="gear", reltol=1e-4, t_ref=2.6e-9, fall=True, inject=False),
     "29705f583bf3ea81dcefe512cfa98a10277f1cbd7622a8a66d77ab4bcd3988c6"),
]


@pytest.mark.parametrize("args, options, digest", TIED_DECKS)
def test_tied_deck_text_is_unchanged(args, options, digest):
    for extra in ({}, {"fall_flips": ()}, {"fall_flips": []}):
        text, *_ = phase_step.deck(*args, **options, **extra)
        assert hashlib.sha256(text.replace(str(ngspice.ROOT), "ROOT").encode()).hexdigest() == digest


@pytest.mark.parametrize("start", [False, True])
def test_flipped_deck_differs_in_the_fall_source_alone(start):
    args = ("* header", "* cells", 0.7, 8, 193, 1.15e-9, 10, [14] * 8 + [22] * 2)
    tied, *_ = phase_step.deck(*args, fall=start)
    flipped, *_ = phase_step.deck(*args, fall=start, fall_flips=[14.9442e-9])
    changed = [(a, b) for a, b in zip(tied.splitlines(), flipped.splitlines()) if a != b]
    level, other = int(start), 1 - int(start)
    assert len(tied.splitlines()) == len(flipped.splitlines())
    assert changed == [(f"Vfall fall_src 0 {{{level}*vdd}}",
                        f"Vfall fall_src 0 pwl(0 {{{level}*vdd}} 1.494420e-08 {{{level}*vdd}} "
                        f"1.495420e-08 {{{other}*vdd}})")]


def test_fall_source_flips_back_and_refuses_bad_moments():
    text = phase_step.fall_source(0, [3e-9, 1e-9])
    assert text.splitlines()[0] == ("Vfall fall_src 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} 1.010000e-09 {1*vdd} "
                                    "3.000000e-09 {1*vdd} 3.010000e-09 {0*vdd})")
    assert text.splitlines()[1] == "Rfall fall_src fall 1k"
    for moments in ([0.0], [-1e-9], [1e-9, 1.005e-9]):
        with pytest.raises(MeasurementError):
            phase_step.fall_source(1, moments)
