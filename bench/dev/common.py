"""Corner headers and a ring-like clock source for the development decks."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tumiclk import ngspice  # noqa: E402
from tumiclk.waveform import crossings, read_wrdata  # noqa: E402,F401

CORNERS = {
    "typ": ("TT", 0.7, 25, 1.0),
    "slow": ("SS", 0.665, 125, 1.15),
    "fast": ("FF", 0.735, -40, 0.85),
    "slowcold": ("SS", 0.665, -40, 1.15),
    "fasthot": ("FF", 0.665, 125, 0.85),
}


def header(corner):
    process, vdd, temp, scale = CORNERS[corner]
    return "\n".join([
        f".include {ngspice.pdk_root()}/asap7/models/ngspice/7nm_{process}.pm",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rscale={scale}",
        f".param cscale={scale}",
        ".param cwire=0.15e-15",
        "",
    ])


def vdd_of(corner):
    return CORNERS[corner][1]


def ring_source(node, freq, supply="vsrc", edge=20e-12, load=6e-15, delay=0.0, duty=0.5):
    """A pulse through 200 ohm into two inverters, loaded so the edges look like a ring node's."""
    period = 1.0 / freq
    width = period * duty - edge
    return "\n".join([
        f"Vclk{node} {node}_s 0 PULSE(0 {{vdd}} {delay} {edge} {edge} {width} {period})",
        f"Rclk{node} {node}_s {node}_r 200",
        f"Nsp1{node} {node}_i {node}_r {supply} {supply} pmos_rvt nfin=2",
        f"Nsn1{node} {node}_i {node}_r 0 0 nmos_rvt nfin=2",
        f"Nsp2{node} {node} {node}_i {supply} {supply} pmos_rvt nfin=4",
        f"Nsn2{node} {node} {node}_i 0 0 nmos_rvt nfin=4",
        f"Cclk{node} {node} 0 {load}",
        "",
    ])


def spice_files(*names):
    """Block files from spice/, or from the path in <NAME>_FILE when a variant is under test."""
    paths = [Path(os.environ.get(f"{name.upper()}_FILE", ROOT / "spice" / f"{name}.sp")) for name in names]
    return "\n".join(path.read_text() for path in paths)


def transient(step, stop, vectors):
    """Deck lines from the integration method to .end: one uic transient and a wrdata of vectors."""
    return [
        ".option method=trap",
        f".tran {step} {stop} uic",
        ".control",
        "run",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        f"wrdata wave.txt {vectors}",
        ".endc",
        ".end",
    ]
