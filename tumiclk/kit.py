"""Kit standard cells as ngspice subcircuits, from the kit's CDL netlist.

The kit's .sp views carry parasitic networks with sub-ohm resistors on sub-attofarad nodes. Inside
the closed loop they hold ngspice's time step near 0.03 ps, so the interface buffers use the
transistors of the CDL view with the port order of the .sp view.
"""

import re
import sys
from pathlib import Path

from .ngspice import pdk_root
from .waveform import MeasurementError


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"kit cell {name} not found")
    return match.group(1).split(), match.group(2)


def kit_cell(name):
    netlist = pdk_root() / "asap7/netlist"
    try:
        cdl = (netlist / "asap7sc7p5t_28_R.cdl").read_text()
        spice = (netlist / "asap7sc7p5t_28_R.sp").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the kit netlists: {error}") from error
    ports, _ = _subckt(spice, name)
    cdl_ports, body = _subckt(cdl, name)
    if sorted(ports) != sorted(cdl_ports):
        raise MeasurementError(f"{name}: ports differ between the .sp and .cdl views")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].upper().startswith("M") or len(fields) < 6:
            raise MeasurementError(f"{name}: unexpected line in the CDL view: {line!r}")
        fins = [field for field in fields[6:] if field.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise MeasurementError(f"{name}: no fin count in {line!r}")
        lines.append(f"N{fields[0]} {' '.join(fields[1:6])} {fins[0]}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def kit_cells(names):
    return "".join(kit_cell(name) for name in names)


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m tumiclk.kit FOLDER CELL...")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:]:
        (folder / f"{name}.sp").write_text(
            f"* {name}, transistors of the kit's CDL view; written by tumiclk/kit.py\n" + kit_cell(name))


if __name__ == "__main__":
    main(sys.argv[1:])
