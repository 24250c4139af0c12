"""Phase-step run: reference path, injection pair, ring and latches with their loads, and no logic."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ngspice
from .waveform import MeasurementError, crossings, read_wrdata

T_REF = 2.5e-9
REF_EDGE = 30e-12
STEP = 1e-12
RELTOL = 1e-3
DLY_BITS = 5

RING_IC = {"x0": 0.0, "x1": 1.0, "x2": 0.0}
PROBES = ["x0", "ref_in", "samp_ck", "inj_n", "inj_p"]

# The prescaler's and output buffer's input stages stand in for the real blocks on x1 and x2,
# and kit buffers load ref_ck and the latch outputs as the logic's bridges do in the top level.
BLOCKS = """\
Xrefrx ref_in ref_ck vdd vss refrx
Xpulse ref_ck inj_en fall dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd vss pulsegen
Xring x0 x1 x2 cen14 cen13 cen12 cen11 cen10 cen9 cen8 cen7 cen6 cen5 cen4 cen3 cen2 cen1 cen0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss ring
Xinj x0 inj_n inj_p vdd vss injpair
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
Xbuf_ref_ck vss vdd ref_ck ref_ck_d BUFx2_ASAP7_75t_R
Xbuf_bb0 vss vdd bb0 bb0_d BUFx2_ASAP7_75t_R
Xbuf_bb1 vss vdd bb1 bb1_d BUFx2_ASAP7_75t_R
Xbuf_bb2 vss vdd bb2 bb2_d BUFx2_ASAP7_75t_R
"""
WIRED = (["x0", "x1", "x2", "ref_ck", "inj_n", "inj_p", "samp_ck", "bb0", "bb1", "bb2", "inj_en", "fall"]
         + [f"dly{k}" for k in range(DLY_BITS)] + [f"cen{k}" for k in range(15)] + [f"fine{k}" for k in range(9)])


def place(trajectory, delay, error, earliest):
    """Source edge that puts an edge of the free-running trajectory error after source + delay."""
    intercept, period = trajectory
    index = math.ceil((earliest + delay + error - intercept) / period)
    return intercept + index * period - error - delay


class Run(NamedTuple):
    data: dict
    sources: np.ndarray   # start of every reference source edge, s
    dly: list             # dly code of every reference cycle


def code_levels(band, fine):
    levels = {f"cen{k}": int(k < band) for k in range(15)}
    levels.update({f"fine{k}": (fine >> k) & 1 for k in range(9)})
    return levels


def dly_source(bit, codes, sources, t_ref=T_REF):
    """PWL of one dly bit, switching half a reference cycle after each source edge."""
    level = [(code >> bit) & 1 for code in codes]
    points = [f"0 {{{level[0]}*vdd}}"]
    for cycle in range(1, len(level)):
        if level[cycle] != level[cycle - 1]:
            moment = sources[cycle - 1] + 0.6 * t_ref
            points += [f"{moment:.6e} {{{level[cycle - 1]}*vdd}}", f"{moment + 10e-12:.6e} {{{level[cycle]}*vdd}}"]
    return f"Vdly{bit} dly{bit}_src 0 pwl({' '.join(points)})\nRdly{bit} dly{bit}_src dly{bit} 1k"


def supplies(ref_delay, t_ref=T_REF):
    """The rails and the reference source, whose first edge starts ref_delay into the run."""
    high = t_ref / 2 - REF_EDGE
    return f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref ref_src 0 PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {high:.6e} {t_ref:.6e})
Rref ref_src ref_in 100"""


def transient(saved, output, step, stop, method="trap", reltol=1e-3):
    """A deck's end: the saved vectors, a transient from the initial conditions, and wrdata into output."""
    return f""".save {saved}
.option method={method} reltol={reltol}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata {output} {saved}
.endc
.end
"""


def fall_source(start, moments):
    """PWL of fall from level start, flipping with a 10 ps edge at each of moments."""
    moments = sorted(float(moment) for moment in moments)
    if moments[0] <= 0 or any(later - earlier < 20e-12 for earlier, later in zip(moments, moments[1:])):
        raise MeasurementError(f"fall flips at {moments} s, which are not positive and 20 ps apart")
    level = int(start)
    points = [f"0 {{{level}*vdd}}"]
    for moment in moments:
        points += [f"{moment:.6e} {{{level}*vdd}}", f"{moment + 10e-12:.6e} {{{1 - level}*vdd}}"]
        level = 1 - level
    return f"Vfall fall_src 0 pwl({' '.join(points)})\nRfall fall_src fall 1k"


CLOCK_WIDTH = 10e-12


class FallSensing(NamedTuple):
    windows: tuple    # (begin, end) s of every window, one a launch
    takes: tuple      # when each window's reading is taken, s
    launches: tuple   # when each reading reaches fall, s


def pulse_source(name, spans):
    """PWL source V{name} on node {name}_src, at vdd for each (begin, end) of spans, 1 ps edges."""
    points = ["0 0"]
    for begin, end in spans:
        points += [f"{begin:.6e} 0", f"{begin + 1e-12:.6e} {{vdd}}", f"{end:.6e} {{vdd}}", f"{end + 1e-12:.6e} 0"]
    return f"V{name} {name}_src 0 pwl({' '.join(points)})"


def sensed_fall(start, sensing, vdd):
    """fall from level start, set at each launch to 0 if x0 rose inside the window before it, else to 1.

    A rising x0 edge clocks the window's level into a flip-flop, which the take moment reads
    after the window closes, so the reading is the x0 edge itself and not x0's level, whose duty
    cycle would move one of the two bounds.
    """
    windows = [tuple(map(float, window)) for window in sensing.windows]
    takes = [float(moment) for moment in sensing.takes]
    launches = [float(moment) for moment in sensing.launches]
    if not windows or not len(windows) == len(takes) == len(launches):
        raise MeasurementError("fall sensing needs one window, take and launch for each launch")
    order = [moment for window, take, launch in zip(windows, takes, launches) for moment in (*window, take, launch)]
    if order[0] <= 0 or any(later - earlier < 5e-12 for earlier, later in zip(order, order[1:])):
        raise MeasurementError("fall sensing moments are not positive, in order and 5 ps apart")
    # XSPICE's gates and bridges wait 1 ns unless told, so every delay is set.
    return f"""{pulse_source("sense_window", windows)}
{pulse_source("sense_take", [(moment, moment + CLOCK_WIDTH) for moment in takes])}
{pulse_source("sense_launch", [(moment, moment + CLOCK_WIDTH) for moment in launches])}
Asense_in [x0 sense_window_src sense_take_src sense_launch_src] [sense_x0 sense_window sense_take sense_launch] sense_in
.model sense_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Asense_edge sense_window sense_x0 NULL NULL sense_inside NULL sense_flop
Asense_take sense_inside sense_take NULL NULL sense_near NULL sense_flop
Asense_launch sense_near sense_launch NULL NULL NULL fall_level sense_hold
.model sense_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model sense_hold d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={1 - int(start)})
Asense_out [fall_level] [fall_src] sense_out
.model sense_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
Rfall fall_src fall 1k"""


def deck(header, cells, vdd, band, fine, ref_delay, cycles, dly, inject=True, step=STEP, stop=None,
         method="trap", reltol=1e-3, t_ref=T_REF, probes=(), blocks=BLOCKS, fall=False, fall_flips=(),
         fall_sensing=None):
    """The phase-step deck, saving PROBES and then any extra probes.

    fall is the edge polarity that the logic would hold: set near the falling-edge lock point.
    With fall_flips, fall starts at that level and flips at each of these moments (s). With
    fall_sensing, a FallSensing, it starts there and the deck sets it from x0 at each launch.
    Without either, it is tied.
    """
    sources = ref_delay + t_ref * np.arange(cycles)
    stop = sources[-1] + t_ref if stop is None else stop
    codes = list(dly) + [dly[-1]] * (cycles - len(dly))
    ties = code_levels(band, fine)
    ties["inj_en"] = int(inject)
    ties["fall"] = int(fall)
    if fall_sensing is not None and len(fall_flips):
        raise MeasurementError("fall is either flipped at given moments or sensed from x0, not both")

    def driven(name, level):
        if name == "fall" and fall_sensing is not None:
            return sensed_fall(fall, fall_sensing, vdd)
        if name == "fall" and len(fall_flips):
            return fall_source(fall, fall_flips)
        return f"V{name} {name}_src 0 {{{level}*vdd}}\nR{name} {name}_src {name} 1k"

    static = "\n".join(driven(name, level) for name, level in ties.items())
    trims = "\n".join(dly_source(bit, codes, sources, t_ref) for bit in range(DLY_BITS))
    wires = "\n".join(f"Cw_{name} {name} vss {{cwire}}" for name in WIRED)
    ic = " ".join(f"v({node})={level * vdd:.6f}" for node, level in RING_IC.items())
    saved = " ".join(f"v({name})" for name in PROBES + list(probes))
    text = f"""* phase step: reference path, injection pair, ring and latches
{header}
{cells}
.include {ngspice.ROOT}/spice/ring.sp

{supplies(ref_delay, t_ref)}
{blocks}
{wires}
{static}
{trims}

.ic {ic}
{transient(saved, "phase.txt", step, stop, method, reltol)}"""
    return text, sources[:cycles], codes[:cycles], stop


def simulate(folder, header, cells, vdd, band, fine, ref_delay, cycles, dly, probes=(), blocks=BLOCKS, **options):
    text, sources, codes, stop = deck(header, cells, vdd, band, fine, ref_delay, cycles, dly, probes=probes,
                                      blocks=blocks, **options)
    ngspice.run(folder, text, "phase", stop)
    return Run(read_wrdata(Path(folder) / "phase.txt", PROBES + list(probes)), sources, codes)


# measurements

def line_fit(edges):
    """Intercept and period of a run of consecutive edges, by least squares on the edge index."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges, need three or more for a line")
    gaps = np.diff(edges)
    if np.any(gaps <= 0) or gaps.max() > 1.5 * np.median(gaps):
        raise MeasurementError("edges are not a run of consecutive periods")
    period, intercept = np.polyfit(np.arange(edges.size), edges, 1)
    return intercept, period


def arrivals(edges, sources, delay, period, first=0.4e-9, settle=4, guard=0.6):
    """Where the free-running edge train sits just before each pulse, against its source edge.

    Pulse k comes delay after sources[k]. The edges between the pulses before it (settle ring
    periods after the earlier pulse, guard periods before this one) are fitted with a line and
    carried to the edge nearest the pulse. Returns seconds after each source edge.
    """
    edges = np.asarray(edges, dtype=float)
    result = []
    for cycle, source in enumerate(sources):
        begin = first if cycle == 0 else sources[cycle - 1] + delay + settle * period
        end = source + delay - guard * period
        intercept, fitted = line_fit(edges[(edges > begin) & (edges < end)])
        if abs(fitted / period - 1) > 0.1:
            raise MeasurementError(f"ring period {fitted:.4e} s before pulse {cycle}, expected about {period:.4e} s")
        index = np.round((source + delay - intercept) / fitted)
        result.append(intercept + index * fitted - source)
    return np.array(result)


class Decay(NamedTuple):
    beta: float
    settled: float    # where the edge comes to rest, s after its source edge
    rms: float        # residual of the one-pole fit, s


def decay(delays, minimum_step=2e-12):
    """One-pole fit d[k+1] = (1 - beta) d[k] + beta settled to the phase before each pulse."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 5:
        raise MeasurementError(f"{delays.size} cycles, need five or more for the decay")
    if not np.all(np.isfinite(delays)):
        raise MeasurementError("non-finite phase")
    ratio, offset = np.polyfit(delays[:-1], delays[1:], 1)
    if not 0 < ratio < 1:
        raise MeasurementError(f"the phase does not decay (ratio {ratio:.3f} a cycle)")
    settled = offset / (1 - ratio)
    if abs(delays[0] - settled) < minimum_step:
        raise MeasurementError(f"the step is {abs(delays[0] - settled) * 1e12:.2f} ps, too small for a decay")
    residual = delays[1:] - (ratio * delays[:-1] + offset)
    return Decay(1 - ratio, settled, float(np.sqrt(np.mean(residual ** 2))))


def neutral(settled, eps, beta, t_ref=T_REF):
    """Where the edge would rest with no drift: a fast ring (eps > 0) rests eps Tref / beta early."""
    return settled + eps * t_ref / beta


class Trim(NamedTuple):
    step: float       # s a code, positive when a higher code delays samp_ck
    intercept: float  # samp_ck at code 0, s after the source edge
    worst: float      # largest distance of a code from the line, s


def trim_line(codes, samples):
    """Straight line of the samp_ck delay against the dly code, from two codes or more."""
    codes = np.asarray(codes, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if codes.shape != samples.shape or np.unique(codes).size < 2:
        raise MeasurementError("the trim needs samp_ck at two dly codes or more")
    step, intercept = np.polyfit(codes, samples, 1)
    if step <= 0:
        raise MeasurementError(f"a higher dly code does not delay samp_ck ({step * 1e12:.3f} ps a code)")
    return Trim(step, intercept, float(np.max(np.abs(samples - (intercept + step * codes)))))


def trim_code(line, target, codes=32):
    """dly code that puts samp_ck nearest target; outside 0 to codes - 1 is an error."""
    code = int(round((target - line.intercept) / line.step))
    if not 0 <= code < codes:
        raise MeasurementError(f"samp_ck reaches the neutral point at dly code {code}, outside 0 to {codes - 1}")
    return code


def sample_delays(data, sources, vdd, t_ref=T_REF):
    """samp_ck's rising crossing in every reference cycle, s after its source edge."""
    rises = crossings(data["t"], data["samp_ck"], vdd / 2, "rise")
    result = []
    for source in sources:
        later = rises[(rises > source) & (rises < source + t_ref / 2)]
        if later.size != 1:
            raise MeasurementError(f"{later.size} samp_ck edges in the half cycle after {source:.4e} s")
        result.append(later[0] - source)
    return np.array(result)


def pulse_centres(data, sources, vdd, t_ref=T_REF):
    """Mean of the inj_n and inj_p pulse centres in every reference cycle, s after its source edge."""
    result = []
    for source in sources:
        inside = (data["t"] > source) & (data["t"] < source + t_ref / 2)
        t = data["t"][inside]
        centres = []
        for name, kind in (("inj_n", ("rise", "fall")), ("inj_p", ("fall", "rise"))):
            first = crossings(t, data[name][inside], vdd / 2, kind[0])
            second = crossings(t, data[name][inside], vdd / 2, kind[1])
            if first.size != 1 or second.size != 1 or second[0] <= first[0]:
                raise MeasurementError(f"no single {name} pulse after {source:.4e} s")
            centres.append(0.5 * (first[0] + second[0]))
        result.append(np.mean(centres) - source)
    return np.array(result)
