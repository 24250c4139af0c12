"""Kit standard cells as ngspice subcircuits, for runs outside signoff."""

import re

from .ngspice import pdk_root
from .waveform import MeasurementError


def kit_cells(names):
    """Subcircuits of the named ASAP7 cells with their parasitic sub-blocks, devices as N-elements."""
    path = pdk_root() / "asap7/netlist/asap7sc7p5t_28_R.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    bodies = re.findall(r"^\.subckt\s+\S+.*?^\.ends.*?$", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    wanted = []
    for name in names:
        parts = [body for block, body in zip(blocks, bodies)
                 if block == name or block.startswith(f"PM_{name}%")]
        if not any(block == name for block in blocks):
            raise MeasurementError(f"kit cell {name} not found in {path}")
        wanted.extend(parts)
    out = "\n".join(wanted)
    out = re.sub(r"^M(\S+)(.*?)\bW=\S+\s*", r"NM\1\2", out, flags=re.MULTILINE)
    out = re.sub(r"\$[XY]2?=\S+", "", out)
    return out + "\n"
