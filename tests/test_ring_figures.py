"""Ring figures from a frequency table."""

import pytest

from tumiclk import ring
from tumiclk.waveform import MeasurementError


def linear_table(base_hz=4.0e9, ratio=1.05, span=0.16):
    """f = f0(b) (1 + span code / 511), f0(b) = base ratio^b, for every code the bench uses."""
    codes = ring.CARRY_CODES + [511]
    return {(band, code): base_hz * ratio ** band * (1 + span * code / 511)
            for band in range(ring.BANDS) for code in codes}


def test_known_answer():
    table = linear_table()
    # the largest step is the first, where the frequency is lowest
    assert ring.fine_step_pct(table) == pytest.approx(0.16 / 511 * 100, rel=1e-9, abs=0)
    assert ring.fine_span_pct(table) == pytest.approx(0.16 / 1.08 * 100, rel=1e-9, abs=0)
    # band b tops out at 1.16 f0(b), band b + 1 starts at 1.05 f0(b) and spans 0.168 f0(b)
    assert ring.overlap_of_span(table) == pytest.approx(0.11 / (0.16 * 1.05), rel=1e-9, abs=0)


def test_step_going_the_wrong_way_counts_by_size():
    table = linear_table()
    # an MSB of half weight: code 256 sits 127 LSBs below code 255
    table[(0, 256)] = table[(0, 255)] * (1 - 127 * 0.16 / 511 / 1.08)
    assert ring.fine_step_pct(table) > 3


def test_swapped_bands_give_the_same_overlap():
    table = linear_table()
    assert ring.overlap_of_span(table, bands=[5, 4]) == pytest.approx(
        ring.overlap_of_span(table, bands=[4, 5]), rel=1e-12)


def test_code_order_reversed_gives_negative_span():
    table = linear_table()
    table[(7, 0)], table[(7, 511)] = table[(7, 511)], table[(7, 0)]
    assert ring.fine_span_pct(table) < 0


def test_gap_between_bands_is_negative():
    table = linear_table(ratio=1.25)
    assert ring.overlap_of_span(table) < 0


@pytest.mark.parametrize("figure", [ring.fine_step_pct, ring.fine_span_pct, ring.overlap_of_span])
def test_missing_frequency_raises(figure):
    table = linear_table()
    del table[(0, 511)]
    del table[(0, 128)]
    with pytest.raises(MeasurementError):
        figure(table)
