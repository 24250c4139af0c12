"""Figures from the logic's OpenROAD flow: its detailed-route log and our own timing and design reports."""

import math
import re

from tumiclk.waveform import MeasurementError

# no path of this logic can have a microsecond of slack
MAX_SLACK_S = 1e-6
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)


def route_violations(log):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise MeasurementError("the detailed-route log gives no violation count")
    if "Complete detail routing" not in log:
        raise MeasurementError("the detailed-route log does not reach the end of routing")
    last = counts[-1]
    if not last.isdigit():
        raise MeasurementError(f"garbled violation count {last!r}")
    return int(last)


def _fields(text, names):
    """{name: value string} for lines 'name value' in text; each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"expected one '{name}' line, found {len(values)}")
        found[name] = values[0]
    return found


def _number(name, value):
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: {value!r} is not finite")
    return number


def timing(text):
    """Worst setup and hold slack in ns and the count of crossings with no scheme, from timing.tcl's output.

    The slacks are printed in the library's time unit, which the report gives in seconds.
    """
    fields = _fields(text, ("time_unit_s", "setup_slack", "hold_slack", "bare_crossings"))
    unit = _number("time_unit_s", fields["time_unit_s"])
    if not 1e-15 <= unit <= 1e-6:
        raise MeasurementError(f"implausible time unit {unit} s")
    crossings = fields["bare_crossings"]
    if not crossings.isdigit():
        raise MeasurementError(f"garbled crossing count {crossings!r}")
    figures = {"bare_crossings": int(crossings)}
    for check in ("setup", "hold"):
        slack = _number(f"{check}_slack", fields[f"{check}_slack"]) * unit
        # OpenSTA gives a huge slack where nothing is constrained, which is no pass
        if abs(slack) > MAX_SLACK_S:
            raise MeasurementError(f"{check} slack of {slack:g} s: no constrained path")
        figures[f"{check}_ns"] = slack * 1e9
    return figures


def design(text):
    """Standard cells (no fillers, taps or decaps) and core area in um2, from design.tcl's output."""
    fields = _fields(text, ("cells", "core_area_um2"))
    if not fields["cells"].isdigit() or int(fields["cells"]) == 0:
        raise MeasurementError(f"garbled cell count {fields['cells']!r}")
    area = _number("core_area_um2", fields["core_area_um2"])
    if area <= 0:
        raise MeasurementError(f"core area {area} um2")
    return {"cells": int(fields["cells"]), "core_area_um2": area}
