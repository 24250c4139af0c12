"""Start code of the loop: the ring with the top level's node loads, codes stepped in one transient."""

import math
from pathlib import Path
from typing import NamedTuple

from . import ngspice, ring
from .waveform import MeasurementError

T_REF = 2.5e-9
STEP = 1e-12
SAMPLE_EDGE = 20e-12

# Every ring node carries what it carries in the top level: an injection pair held off (the
# real one on x0, dummies on x1 and x2), a latch input, and a prescaler and output buffer input
# stage. The latches are clocked at the reference rate, because a clocked latch loads its node
# a little more than an idle one, so every frequency window spans whole reference cycles.
NODE_LOADS = """\
Xinj x0 vss vdd vdd vss injpair
Xinj_dummy1 x1 vss vdd vdd vss injpair
Xinj_dummy2 x2 vss vdd vdd vss injpair
Xpresc_dummy0 x0 vdd vss prescdummy
Xpresc1 x1 vdd vss prescdummy
Xpresc_dummy2 x2 vdd vss prescdummy
Xout_dummy0 x0 vdd vss outbufdummy
Xout_dummy1 x1 vdd vss outbufdummy
Xout2 x2 vdd vss outbufdummy
Xlatch0 samp_ck x0 bb0 vdd vss strongarm
Xlatch1 samp_ck x1 bb1 vdd vss strongarm
Xlatch2 samp_ck x2 bb2 vdd vss strongarm
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_bb0 bb0 vss {cwire}
Cw_bb1 bb1 vss {cwire}
Cw_bb2 bb2 vss {cwire}
Cw_samp_ck samp_ck vss {cwire}
"""

CELLS = ["spice/ringstage.sp", "spice/finebank.sp", "spice/injpair.sp", "spice/prescdummy.sp",
         "spice/outbufdummy.sp", "spice/strongarm.sp"]


def loads(t_ref=T_REF):
    """NODE_LOADS and the latch clock, a reference-rate square wave through 200 ohm."""
    high = t_ref / 2 - SAMPLE_EDGE
    return NODE_LOADS + (f"Vsamp samp_src 0 PULSE(0 {{vdd}} 0.1n {SAMPLE_EDGE} {SAMPLE_EDGE} "
                         f"{high:.6e} {t_ref:.6e})\nRsamp samp_src samp_ck 200\n")


class StartCode(NamedTuple):
    band: int
    fine: int
    frac: int
    error: float          # fine + frac / 16 against the target, relative
    fine_error: float     # the whole code fine alone
    slope: float          # relative period per fine code, at mid-scale
    table: dict           # {(band, code): Hz} of every stepped code


def band_ratio(table, code=ring.CODES // 2):
    """Frequency ratio of one band to the next, from the two furthest bands measured at code."""
    bands = sorted(band for band, at in table if at == code)
    if len(bands) < 2:
        raise MeasurementError(f"the start code measured fewer than two bands at code {code}")
    low, high = bands[0], bands[-1]
    ratio = (table[high, code] / table[low, code]) ** (1 / (high - low))
    if not math.isfinite(ratio) or ratio <= 1:
        raise MeasurementError(f"band {high} is not faster than band {low}")
    return ratio


def stepped(folder, settings, settle, window, header, cells, t_ref=T_REF, step=STEP):
    """{(band, code): Hz} from one transient, settle then window seconds a setting."""
    spans = ring.windows(len(settings), settle, settle + window)
    frequencies = ring.simulate(folder, settings, header=header, cells=cells, loads=loads(t_ref),
                                spans=spans, step=step)
    return dict(zip(settings, frequencies))


def search(folder, target, header=None, cells=None, t_ref=T_REF, step=STEP, band=None):
    """Band, fine code and fraction nearest target, from two stepped transients.

    The first gives two bands at mid-scale, whose ratio sets the band step, and a middle band at
    two codes for the fine slope. The second measures the estimated code over a whole reference
    cycle and takes the fraction from that slope, and runs again if the code was more than two
    codes off. band, where given, replaces the band whose mid-scale lies nearest the target.
    """
    if band is not None and not 0 <= band < ring.BANDS:
        raise MeasurementError(f"band {band} is outside 0 to {ring.BANDS - 1}")
    folder = Path(folder)
    header = ngspice.corner_header() if header is None else header
    cells = ngspice.cells_text(CELLS) if cells is None else cells
    middle = ring.CODES // 2
    low_band, high_band, slope_band = 2, 13, 7

    # band ratio and fine slope, coarse
    settings = [(low_band, middle), (high_band, middle), (slope_band, middle // 2), (slope_band, 3 * middle // 2)]
    table = stepped(folder / "coarse", settings, 0.3e-9, 0.7e-9, header, cells, t_ref, step)
    ratio = (table[high_band, middle] / table[low_band, middle]) ** (1 / (high_band - low_band))
    if ratio <= 1:
        raise MeasurementError(f"band {high_band} is not faster than band {low_band}")
    period_low, period_high = 1 / table[slope_band, middle // 2], 1 / table[slope_band, 3 * middle // 2]
    slope = (period_low - period_high) / middle / (0.5 * (period_low + period_high))
    if slope <= 0:
        raise MeasurementError(f"a higher fine code does not raise band {slope_band}'s frequency")

    # Every code adds the same capacitance, so the period is taken as linear in the code with
    # the same relative slope in every band.
    def relative(code, base):
        return (1 - slope * (base - middle)) / (1 - slope * (code - middle))

    def solve(hertz, base):
        return middle + (1 - hertz / target * (1 - slope * (base - middle))) / slope

    def mid_scale(band):
        return table[low_band, middle] * ratio ** (band - low_band)

    if band is None:
        band = min(range(ring.BANDS), key=lambda candidate: abs(math.log(target / mid_scale(candidate))))
    code = solve(mid_scale(band), middle)

    # the code over a whole reference cycle
    for attempt in range(3):
        measured = min(max(int(round(code)), 0), ring.CODES - 1)
        table.update(stepped(folder / f"code{attempt}", [(band, measured)], 0.3e-9, t_ref, header, cells,
                             t_ref, step))
        code = solve(table[band, measured], measured)
        if abs(code - measured) <= 2 or not 0 < measured < ring.CODES - 1:
            break
    else:
        raise MeasurementError(f"no fine code settled near {target / 1e9:.4f} GHz in band {band}")
    sixteenths = round(16 * code)
    fine, frac = divmod(sixteenths, 16)
    if not 0 <= fine < ring.CODES or (fine == ring.CODES - 1 and frac):
        raise MeasurementError(f"band {band} reaches {target / 1e9:.4f} GHz at code {code:.1f}, "
                               f"outside the fine range")

    def error(at):
        return table[band, measured] / target * relative(at, measured) - 1

    return StartCode(band, fine, frac, error(sixteenths / 16), error(fine), slope, table)
