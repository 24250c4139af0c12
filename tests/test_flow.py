"""Figures of the flow bench from its logs and reports."""

import pytest

from tumiclk import flow
from tumiclk.waveform import MeasurementError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 117.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

TIMING = """\
time_unit_s 9.999999960041972e-13
setup_slack {setup}
hold_slack {hold}
bare_crossings {crossings}
"""


def test_violations_are_the_last_iteration():
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=42)) == 42


@pytest.mark.parametrize("log", [
    "",
    ROUTE_LOG.format(last="many"),
    ROUTE_LOG.format(last=3).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_missing_or_garbled_route_log_fails(log):
    with pytest.raises(MeasurementError):
        flow.route_violations(log)


def test_slack_in_ns_from_the_library_unit():
    figures = flow.timing(TIMING.format(setup="114.3419", hold="-8.8092", crossings=0))
    assert figures["setup_ns"] == pytest.approx(0.1143419, rel=1e-6)
    # a negative hold slack keeps its sign
    assert figures["hold_ns"] == pytest.approx(-0.0088092, rel=1e-6)
    assert figures["bare_crossings"] == 0


def test_setup_and_hold_are_not_swapped():
    figures = flow.timing(TIMING.format(setup="500", hold="20", crossings=3))
    assert figures["setup_ns"] == pytest.approx(0.5, rel=1e-6)
    assert figures["hold_ns"] == pytest.approx(0.02, rel=1e-6)
    assert figures["bare_crossings"] == 3


def test_unit_in_ns_scales_by_one():
    text = TIMING.format(setup="0.25", hold="0.01", crossings=0).replace("9.999999960041972e-13", "1e-09")
    assert flow.timing(text)["setup_ns"] == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    TIMING.format(setup="INF", hold="0.01", crossings=0),
    TIMING.format(setup="0.2", hold="nan", crossings=0),
    TIMING.format(setup="0.2", hold="0.01", crossings="x"),
    TIMING.format(setup="0.2", hold="0.01", crossings=0).replace("time_unit_s", "unit"),
    TIMING.format(setup="0.2", hold="0.01", crossings=0) + "setup_slack 0.3\n",
    TIMING.format(setup="0.2", hold="0.01", crossings=0).replace("9.999999960041972e-13", "1"),
    TIMING.format(setup="1000000000000000019884624838656.0000", hold="0.01", crossings=0),
    TIMING.format(setup="0.2", hold="-1e30", crossings=0),
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(MeasurementError):
        flow.timing(text)


def test_design_figures():
    assert flow.design("cells 3662\ncore_area_um2 1183.21\n") == {"cells": 3662, "core_area_um2": 1183.21}


@pytest.mark.parametrize("text", ["", "cells 0\ncore_area_um2 10\n", "cells 12\ncore_area_um2 -1\n",
                                  "cells twelve\ncore_area_um2 10\n"])
def test_missing_or_garbled_design_fails(text):
    with pytest.raises(MeasurementError):
        flow.design(text)
