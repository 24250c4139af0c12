"""Start code of the loop: the ring with the top level's node loads, codes stepped in one transient."""

import math
from pathlib import Path
from typing import NamedTuple

from . import model, ngspice, ring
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

MIDDLE = ring.CODES // 2
ATTEMPTS = 3

# A start code within this many codes of one measured in its band is taken from that band's own
# line. Further out the code is measured again, since the fine bank's steps are not all equal.
NEAR_CODES = 8

# a band measured at one code is given the line through codes this far either side of it
SPREAD = 32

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
    near: dict            # {(band, code): Hz} over whole reference cycles, mid-scale and near the target


def band_ratio(table, code=MIDDLE):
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


def measured_ring(table, near, slope, band=None):
    """model.Ring of the bands in near, each on its own codes, and any other band by the mean band ratio.

    band is the one the ring is given at, the lowest in near by default. A band measured at one
    code only takes the slope, the search's relative period per code.
    """
    bands = sorted({measured for measured, _ in near})
    if not bands:
        raise MeasurementError("the start code measured no band near the target")
    band = bands[0] if band is None else band
    if band not in bands:
        raise MeasurementError(f"band {band} was not measured near the target, only {bands}")
    lines = {}
    for measured in bands:
        codes = sorted(code for at, code in near if at == measured)
        hertz = [near[measured, code] for code in codes]
        if len(codes) == 1:
            base, at_base = codes[0], hertz[0]
            codes = [base - SPREAD, base + SPREAD]
            hertz = [at_base * (1 - slope * (base - MIDDLE)) / (1 - slope * (code - MIDDLE)) for code in codes]
        lines[measured] = (tuple(codes), tuple(hertz))
    others = tuple((measured, *lines[measured]) for measured in bands if measured != band)
    return model.Ring(band, *lines[band], band_ratio(table), others)


def model_ring(start):
    """The model's ring from a start code: the bands measured near the target, at the start code's band."""
    return measured_ring(start.table, start.near, start.slope, start.band)


def placed(line, band, target):
    """(fine, frac, error, fine_error) where line, a model.Ring, runs at target in band."""
    sixteenths = round(16 * line.code(band, target))
    fine, frac = divmod(sixteenths, 16)
    if not 0 <= fine < ring.CODES or (fine == ring.CODES - 1 and frac):
        raise MeasurementError(f"band {band} reaches {target / 1e9:.4f} GHz at code {sixteenths / 16:.1f}, "
                               f"outside the fine range")

    def error(at):
        return line.frequency(band, at) / target - 1

    return fine, frac, error(sixteenths / 16), error(fine)


def in_band(start, band, target):
    """The start code in another band measured near the target, from start's own table."""
    fine, frac, error, fine_error = placed(measured_ring(start.table, start.near, start.slope, band), band, target)
    return start._replace(band=band, fine=fine, frac=frac, error=error, fine_error=fine_error)


def named_code(start, band, fine, target):
    """start moved to a named band and fine code, its error read off the line that start measured in that band."""
    if not (0 <= band < ring.BANDS and 0 <= fine < ring.CODES):
        raise MeasurementError(f"band {band} code {fine} is outside the bands or fine codes")
    line = measured_ring(start.table, start.near, start.slope, band)
    error = line.frequency(band, fine) / target - 1
    return start._replace(band=band, fine=fine, frac=0, error=error, fine_error=error)


def search(folder, target, header=None, cells=None, t_ref=T_REF, step=STEP):
    """Band, fine code and fraction nearest target, from two stepped transients.

    The first gives two bands at mid-scale, whose ratio sets the band step, and a middle band at
    two codes for the fine slope. The second measures the two bands whose mid-scale frequencies
    bracket the target, each at mid-scale, where the band search counts, and at its estimated
    code, over a whole reference cycle a setting. It runs again for a band whose code came out
    more than NEAR_CODES from every code measured there, and for the next band where the measured
    mid-scales do not bracket the target. The start code is in the band whose mid-scale lies
    nearest the target.
    """
    folder = Path(folder)
    header = ngspice.corner_header() if header is None else header
    cells = ngspice.cells_text(CELLS) if cells is None else cells
    low_band, high_band, slope_band = 2, 13, 7

    # band ratio and fine slope, coarse
    settings = [(low_band, MIDDLE), (high_band, MIDDLE), (slope_band, MIDDLE // 2), (slope_band, 3 * MIDDLE // 2)]
    table = stepped(folder / "coarse", settings, 0.3e-9, 0.7e-9, header, cells, t_ref, step)
    ratio = (table[high_band, MIDDLE] / table[low_band, MIDDLE]) ** (1 / (high_band - low_band))
    if ratio <= 1:
        raise MeasurementError(f"band {high_band} is not faster than band {low_band}")
    period_low, period_high = 1 / table[slope_band, MIDDLE // 2], 1 / table[slope_band, 3 * MIDDLE // 2]
    slope = (period_low - period_high) / MIDDLE / (0.5 * (period_low + period_high))
    if slope <= 0:
        raise MeasurementError(f"a higher fine code does not raise band {slope_band}'s frequency")

    # Every code adds the same capacitance, so the period is taken as linear in the code with
    # the same relative slope in every band until a band is measured near the target.
    def estimate(mid_scale):
        return MIDDLE + (1 - mid_scale / target) / slope

    above = next((band for band in range(ring.BANDS)
                  if table[low_band, MIDDLE] * ratio ** (band - low_band) > target), ring.BANDS)
    guesses = {band: estimate(table[low_band, MIDDLE] * ratio ** (band - low_band))
               for band in (above - 1, above) if 0 <= band < ring.BANDS}

    # the bracketing bands over whole reference cycles
    near = {}
    for attempt in range(ATTEMPTS):
        settings = []
        for band, code in sorted(guesses.items()):
            for setting in ((band, MIDDLE), (band, min(max(int(round(code)), 0), ring.CODES - 1))):
                if setting not in near and setting not in settings:
                    settings.append(setting)
        near.update(stepped(folder / f"near{attempt}", settings, 0.3e-9, t_ref, header, cells, t_ref, step))
        table.update(near)
        line = measured_ring(table, near, slope)
        bands = sorted({band for band, _ in near})

        guesses = {}
        for band in bands:
            code = line.code(band, target)
            nearest = min((at for measured, at in near if measured == band), key=lambda at: abs(at - code))
            if abs(code - nearest) > NEAR_CODES and 0 < nearest < ring.CODES - 1:
                guesses[band] = code
        if near[bands[-1], MIDDLE] < target and bands[-1] + 1 < ring.BANDS:
            guesses[bands[-1] + 1] = estimate(near[bands[-1], MIDDLE] * ratio)
        if near[bands[0], MIDDLE] > target and bands[0] > 0:
            guesses[bands[0] - 1] = estimate(near[bands[0], MIDDLE] / ratio)
        if not guesses:
            break
    else:
        raise MeasurementError(f"no fine code settled near {target / 1e9:.4f} GHz in bands {sorted(guesses)}")

    band = min(bands, key=lambda candidate: abs(math.log(target / near[candidate, MIDDLE])))
    return StartCode(band, *placed(measured_ring(table, near, slope, band), band, target), slope, table, near)
