"""Duty bench: the seeded output buffer over its trim codes, the detector's offset, and duty_trim against them."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure, ngspice, ring, start_code
from .balance import _device_count, _seeded, _subckt
from .waveform import MeasurementError, crossings, read_wrdata

ROOT = ngspice.ROOT
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)

# A die whose untrimmed error and comparator offset lie the same way, and together reach beyond the
# trim's range at typ and slow. It has a row of its own and stays out of the seeds' figures.
DIE = "die7661"
DIE_DRAWS = (7661, 7771)
SIGMA = 15e-3
CODES = tuple(range(-15, 16))
STEP = 1e-12
WORKERS = 2
SEEDS_A_DECK = 4

# x2 record: whole ring periods in the half reference cycle where the latch clock is quiet
RECORD_PERIODS = 2
QUIET_AFTER = 0.15e-9
SETTLED_SPREAD = 0.5e-12
REPLAY_HARMONICS = 30       # a ring period
REPLAY_TOLERANCE = 0.5e-3
REPLAY_POINTS = 1024

# x2's source: the record's ring stage as a resistance, and how far the loaded node may stray from the record
SENSED_LOAD = "Xout2 x2 vdd vss outbufdummy"
NODE_TOLERANCE = 2e-3
STAGE_SETTLE = 50e-12

# trim codes: five replays of the record (ten ring periods) to settle after each change, the next one measured
SOURCE_OHMS = 100
CODE_EDGE = 10e-12
SETTLE_REPLAYS = 5
TIE_OHMS = 1000

# detector offset: first decision on a DC input, bisected over +-SPAN of out minus outb
REF_EDGE = 30e-12
REF_DELAY = 0.2e-9
READ_AFTER = 0.9e-9
SPAN = 0.16
ROUNDS = 8

TRIM_BENCH = ROOT / "bench/duty_table.sv"
TRIM_SOURCES = [ROOT / "rtl/duty_trim.sv"]
TRIM_CYCLES = 4000


# seeded copies

class Seeded(NamedTuple):
    seed: object     # a seed number, or the name of a die such as DIE
    outbuf: str      # subcircuit outbuf_seedN, or outbuf_NAME
    dutydet: str     # subcircuit dutydet_seedN, or dutydet_NAME
    values: tuple    # every delvtrand, outbuf's devices first, V


def label(seed):
    """seedN for a seed number, the name itself for a die."""
    return f"seed{seed}" if isinstance(seed, int) else str(seed)


def _copies(cells, seed, draw):
    buffer, detector = _subckt(cells, "outbuf"), _subckt(cells, "dutydet")
    buffer_values, detector_values = draw(_device_count(buffer), _device_count(detector))
    name = label(seed)
    return Seeded(seed, _seeded(buffer, f"outbuf_{name}", buffer_values),
                  _seeded(detector, f"dutydet_{name}", detector_values),
                  tuple(float(value) for value in (*buffer_values, *detector_values)))


def seeded(cells, seed, sigma=SIGMA):
    """Copies of outbuf and dutydet with a fixed-seed delvtrand on every device.

    One numpy default_rng(seed) draws the values in netlist order, outbuf's devices then dutydet's.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MeasurementError(f"seed {seed!r} is not a whole number")

    def draw(buffer, detector):
        values = np.random.default_rng(seed).normal(0.0, sigma, buffer + detector)
        return values[:buffer], values[buffer:]

    return _copies(cells, seed, draw)


def die(cells, sigma=SIGMA):
    """The die of the bench's own row, DIE: outbuf and dutydet with delvtrand drawn by legacy numpy.

    RandomState(DIE_DRAWS[0]) draws outbuf's devices and RandomState(DIE_DRAWS[1]) dutydet's, one
    draw a device line in netlist order.
    """
    def draw(buffer, detector):
        return (np.random.RandomState(DIE_DRAWS[0]).normal(0.0, sigma, buffer),
                np.random.RandomState(DIE_DRAWS[1]).normal(0.0, sigma, detector))

    return _copies(cells, DIE, draw)


# the ring's x2 waveform

class Record(NamedTuple):
    t: np.ndarray       # from 0 to span, uniform, at most STEP apart
    v: np.ndarray
    period: float       # ring period
    span: float         # RECORD_PERIODS periods
    load: np.ndarray = None     # current into the buffer's input stage on x2, A (none: no current)
    ohms: float = 0.0           # x2's source resistance


def record_deck(header, cells, band, fine, stop, t_ref, step=STEP):
    ports = ring.ENABLES + ring.BITS
    levels = ring.control_levels(band, fine)
    controls = "\n".join(f"V{port} {port}_s 0 {{{level}*vdd}}\nR{port} {port}_s {port} {ring.SOURCE_OHMS}"
                         for port, level in zip(ports, levels))
    loads = start_code.loads(t_ref)
    if loads.count(SENSED_LOAD) != 1:
        raise MeasurementError(f"the node loads do not hold '{SENSED_LOAD}' once")
    # a zero-volt source reads the current the buffer's input stage draws from x2
    loads = loads.replace(SENSED_LOAD, "Vsense x2 x2_load 0\nXout2 x2_load vdd vss outbufdummy")
    return f"""* duty bench: the ring's x2 at the start code, top-level node loads
{header}
{cells}
.include {ring.ASSEMBLY}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{controls}
Xring x0 x1 x2 {' '.join(ports)} vdd vss ring
{loads}
.ic v(x0)=0 v(x1)={{vdd}} v(x2)={{vdd/2}}
.option method=trap reltol={ring.RELTOL}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata x2.txt v(x2) i(Vsense)
.endc
.end
"""


def quiet_window(t_ref):
    """(begin, end) of the half reference cycle between the latch clock's falling and next rising edge."""
    # start_code.loads: the latch clock rises at 0.1 ns and falls half a reference period later
    fall = 0.1e-9 + t_ref / 2
    return fall + QUIET_AFTER, 0.1e-9 + t_ref - start_code.SAMPLE_EDGE


def cut_record(t, v, vdd, begin, end, periods=RECORD_PERIODS, step=STEP, load=None):
    """Record of whole periods of v from its first rising mid-rail crossing after begin, before end.

    The periods before the record must agree with it, which shows the ring has settled. load is
    the current into the buffer's input stage on the same time axis (zero where not given).
    """
    rises = crossings(t, v, vdd / 2, "rise")
    ahead = rises[rises < begin]
    rises = rises[rises >= begin]
    if rises.size < periods + 1 or rises[periods] > end:
        raise MeasurementError(f"fewer than {periods} whole periods of x2 between {begin:.4e} and {end:.4e} s")
    if ahead.size < 3:
        raise MeasurementError("fewer than two periods of x2 ahead of the record, so its settling is unknown")
    lengths = np.diff(rises[:periods + 1])
    earlier = np.diff(ahead[-3:])
    period = float(lengths.mean())
    if np.ptp(np.concatenate([lengths, earlier])) > SETTLED_SPREAD:
        raise MeasurementError(f"x2's periods {np.concatenate([earlier, lengths]) * 1e12} ps differ by more than "
                               f"{SETTLED_SPREAD * 1e12:.1f} ps: the ring has not settled")
    span = float(rises[periods] - rises[0])
    points = int(np.ceil(span / step)) + 1
    grid = np.linspace(0.0, span, points)
    values = np.interp(rises[0] + grid, t, v)
    # both ends sit on the same crossing, so the replay joins without a step
    values[0] = values[-1] = vdd / 2
    current = np.zeros_like(grid) if load is None else np.interp(rises[0] + grid, t, load)
    current[-1] = current[0]
    return Record(grid, values, period, span, current)


def record(folder, header, cells, vdd, band, fine, t_ref, step=STEP):
    """x2 at the start code and the current its buffer draws, with the ring stage's resistance."""
    begin, end = quiet_window(t_ref)
    stop = end
    ngspice.run(folder, record_deck(header, cells, band, fine, stop, t_ref, step), "x2", stop)
    data = read_wrdata(Path(folder) / "x2.txt", ["x2", "load"])
    rec = cut_record(data["t"], data["x2"], vdd, begin, end, load=data["load"])
    return rec._replace(ohms=stage_ohms(Path(folder) / "stage", header, cells, vdd, band, fine))


# the ring stage's output resistance

def stage_deck(header, cells, band, fine):
    """Two copies of the stage that drives x2 at the band, input at either rail, output held at mid-rail."""
    ports = ring.ENABLES + ring.BITS
    levels = dict(zip(ports, ring.control_levels(band, fine)))
    enables = " ".join(ring.ENABLES)
    controls = "\n".join(f"V{port} {port}_s 0 {{{levels[port]}*vdd}}\nR{port} {port}_s {port} {ring.SOURCE_OHMS}"
                         for port in ring.ENABLES)
    return f"""* duty bench: output resistance of the ring stage at mid-rail
{header}
{cells}
Vdd vdd 0 {{vdd}}
{controls}
Vin_up in_up 0 0
Vin_dn in_dn 0 {{vdd}}
Vup out_up 0 {{vdd/2}}
Vdn out_dn 0 {{vdd/2}}
Xup in_up out_up {enables} vdd 0 ringstage
Xdn in_dn out_dn {enables} vdd 0 ringstage
.option method=trap reltol={ring.RELTOL}
.tran 1p {STAGE_SETTLE:.4e} 0 1p uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata stage.txt i(Vup) i(Vdn)
.endc
.end
"""


def stage_resistance(up, down, vdd):
    """Mean of the pull-up and pull-down resistances at mid-rail, from the currents into the held outputs.

    ngspice's current of a source flows into its positive node, so the pull-up stage gives a positive
    current and the pull-down stage a negative one.
    """
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down >= 0:
        raise MeasurementError(f"the ring stage drives {up:.4g} A up and {down:.4g} A down at mid-rail")
    return float(0.5 * (vdd / 2 / up + vdd / 2 / -down))


def stage_ohms(folder, header, cells, vdd, band, fine):
    ngspice.run(folder, stage_deck(header, cells, band, fine), "stage", STAGE_SETTLE)
    data = read_wrdata(Path(folder) / "stage.txt", ["up", "down"])
    return stage_resistance(float(data["up"][-1]), float(data["down"][-1]), vdd)


def series(rec, harmonics, tolerance=REPLAY_TOLERANCE, points=REPLAY_POINTS):
    """Fourier coefficients of the record to harmonics of 1 / span: mean, then complex amplitudes.

    Fails where the series misses the record by more than tolerance anywhere on a uniform grid.
    """
    if harmonics < 1 or 2 * harmonics >= points:
        raise MeasurementError(f"{harmonics} harmonics on {points} points")
    grid = np.linspace(0.0, rec.span, points, endpoint=False)
    values = np.interp(grid, rec.t, rec.v)
    coefficients = np.fft.rfft(values) / points
    kept = coefficients.copy()
    kept[harmonics + 1:] = 0
    error = float(np.max(np.abs(np.fft.irfft(kept * points, points) - values)))
    if error > tolerance:
        raise MeasurementError(f"{harmonics} harmonics miss the record by {error * 1e3:.2f} mV, more than "
                               f"{tolerance * 1e3:.2f} mV")
    return coefficients[:harmonics + 1]


def open_circuit(rec):
    """The source voltage that gives the record on x2 behind rec.ohms while the buffer draws rec.load."""
    if rec.load is None:
        return rec
    if np.shape(rec.load) != np.shape(rec.v) or not np.all(np.isfinite(rec.load)):
        raise MeasurementError("the buffer's input current does not cover the record")
    return rec._replace(v=rec.v + rec.ohms * rec.load)


def replay_source(rec, node="x2_open", harmonics=REPLAY_HARMONICS * RECORD_PERIODS):
    """An ideal source on node that repeats the open-circuit voltage behind x2, as its Fourier series.

    Each buffer hangs on node through rec.ohms, the ring stage's resistance, and the source is the
    record plus that resistance times the current the buffer's input stage drew in the record.
    At code 0 a buffer then sees the recorded x2, and at any other code the change of its input
    current loads its own node as it would in the ring.
    """
    # Every corner of a PWL is a breakpoint, after which ngspice cuts its step tenfold. A PWL of
    # the record at 1 ps held the buffer deck near 0.22 ps a step; the series has no breakpoints.
    coefficients = series(open_circuit(rec), harmonics)
    omega = 2 * np.pi / rec.span
    terms = [f"{coefficients[0].real:.6f}"]
    terms += [f"{2 * abs(value):.6e}*cos({k * omega:.9e}*time{np.angle(value):+.6f})"
              for k, value in enumerate(coefficients[1:], start=1)]
    return f"B{node} {node} 0 V={' + '.join(terms)}"


# the buffer over its trim codes

def code_bits(code):
    """(up, dn) bank codes of a signed trim code."""
    if not -15 <= code <= 15:
        raise MeasurementError(f"trim code {code} outside -15 to 15")
    return (code, 0) if code >= 0 else (0, -code)


class Schedule(NamedTuple):
    hold: float          # per code
    changes: tuple       # when each code after the first is applied
    windows: tuple       # (begin, end) in which the measured periods open
    stop: float


def schedule(rec, codes=CODES, settle=SETTLE_REPLAYS):
    """Code times: each code held for settle + 1 replays, the last replay measured.

    A code changes half a ring period into its hold, away from x2's rising edge, so the out edge
    that closes the previous code's last period comes before the change.
    """
    hold = (settle + 1) * rec.span
    lead = rec.span
    starts = [lead + index * hold for index in range(len(codes))]
    changes = tuple(start + rec.period / 2 for start in starts[1:])
    windows = tuple((start + settle * rec.span, start + hold) for start in starts)
    # a whole period past the last hold, so the edge that closes its last period is in, however late the buffer
    return Schedule(hold, changes, windows, starts[-1] + hold + rec.period)


def code_sources(plan, codes=CODES, edge=CODE_EDGE):
    lines = []
    for side, index in (("up", 0), ("dn", 1)):
        for bit in range(4):
            levels = [(code_bits(code)[index] >> bit) & 1 for code in codes]
            points = [f"0 {{{levels[0]}*vdd}}"]
            for moment, before, after in zip(plan.changes, levels[:-1], levels[1:]):
                if before != after:
                    points.append(f"{moment:.6e} {{{before}*vdd}} {moment + edge:.6e} {{{after}*vdd}}")
            lines.append(f"V{side}{bit} {side}{bit}_src 0 PWL({' '.join(points)})")
    return "\n".join(lines)


BANK_PINS = [f"up{bit}" for bit in range(3, -1, -1)] + [f"dn{bit}" for bit in range(3, -1, -1)]

# the detector's nodes up to its input swap
AVERAGER_NODES = {"out", "outb", "a1", "a2", "b1", "b2", "vss"}


def averager_load(cells):
    """dutydet's two RC sections a side as a subcircuit dutydet_load (out, outb, vss).

    They are all that out and outb see of the detector: its comparator sits behind them and, in
    precharge, draws no current.
    """
    kept = []
    for line in _subckt(cells, "dutydet").splitlines():
        fields = line.split()
        if fields and fields[0][:1].upper() in "RC" and set(fields[1:3]) <= AVERAGER_NODES:
            kept.append(line)
    resistors = sum(1 for line in kept if line[:1].upper() == "R")
    capacitors = len(kept) - resistors
    if resistors != 4 or capacitors < 4:
        raise MeasurementError(f"dutydet's averagers should be 4 resistors and 4 capacitors or more, found "
                               f"{resistors} and {capacitors}")
    return "\n".join([".subckt dutydet_load out outb vss", *kept, ".ends"])


def buffer_deck(header, cells, copies, rec, plan, step=STEP, codes=CODES):
    """Seeded buffers on the replayed x2, each with its detector's averagers and the 20 fF on out."""
    blocks = []
    for copy in copies:
        s = copy.seed
        pins = " ".join(f"{pin}_{s}" for pin in BANK_PINS)
        blocks.append("\n".join([
            f"* {label(s)}",
            *(f"R{pin}_{s} {pin}_src {pin}_{s} {SOURCE_OHMS}" for pin in BANK_PINS),
            f"Rsource_{s} x2_open x2_{s} {rec.ohms:.4f}",
            f"Xout_{s} x2_{s} {pins} out_{s} outb_{s} vdd 0 outbuf_{label(s)}",
            f"Cload_{s} out_{s} 0 20f",
            f"Cw_out_{s} out_{s} 0 {{cwire}}",
            f"Cw_outb_{s} outb_{s} 0 {{cwire}}",
            f"Xdet_{s} out_{s} outb_{s} 0 dutydet_load",
        ]))
    ic = " ".join(f"v(xdet_{copy.seed}.{node})={{vdd/2}}" for copy in copies for node in ("a1", "a2", "b1", "b2"))
    saved = " ".join(f"v(out_{copy.seed}) v(outb_{copy.seed}) v(x2_{copy.seed})" for copy in copies)
    return f"""* duty bench: seeded output buffers over the trim codes on the ring's x2
{header}
{cells}
{chr(10).join(copy.outbuf for copy in copies)}
{averager_load(cells)}
Vdd vdd 0 {{vdd}}
{replay_source(rec)}
{code_sources(plan, codes)}
{chr(10).join(blocks)}
.ic {ic}
.option method=trap reltol={ring.RELTOL}
.tran {step:.4e} {plan.stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata buffer.txt {saved}
.endc
.end
"""


class Sweep(NamedTuple):
    duty: np.ndarray     # of out at each code of CODES, fraction
    diff: np.ndarray     # mean of out less mean of outb at each code, V
    node_error: float = float("nan")    # largest distance of x2 from the record at code 0, V


def average(t, v, begin, end):
    """Time average of v from begin to end, trapezoidal on the simulator's own steps."""
    inside = (t > begin) & (t < end)
    span = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.trapezoid(values, span) / (end - begin))


def code_figures(t, out, outb, vdd, windows, periods=RECORD_PERIODS):
    """Sweep of one buffer: duty of out and the difference of averages over each code's whole periods."""
    rises = crossings(t, out, vdd / 2, "rise")
    falls = crossings(t, out, vdd / 2, "fall")
    duties, diffs = [], []
    for begin, end in windows:
        opening = np.nonzero((rises >= begin) & (rises < end))[0]
        if opening.size != periods or opening[-1] + 1 >= rises.size:
            raise MeasurementError(f"{opening.size} whole periods of out open between {begin:.4e} and "
                                   f"{end:.4e} s, expected {periods}")
        first, last = rises[opening[0]], rises[opening[-1] + 1]
        duties.append(measure.mean_duty(rises, falls, begin, end))
        diffs.append(average(t, out - outb, first, last))
    return Sweep(np.array(duties), np.array(diffs))


def node_error(t, node, rec, begin, end):
    """Largest distance of node from the record over [begin, end], the record repeating from time 0."""
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples of x2 between {begin:.4e} and {end:.4e} s")
    expected = np.interp(np.mod(t[inside], rec.span), rec.t, rec.v)
    return float(np.max(np.abs(node[inside] - expected)))


def buffer_sweep(folder, header, cells, copies, rec, vdd, step=STEP, codes=CODES):
    plan = schedule(rec, codes)
    ngspice.run(folder, buffer_deck(header, cells, copies, rec, plan, step, codes), "buffer", plan.stop)
    names = [f"{node}_{copy.seed}" for copy in copies for node in ("out", "outb", "x2")]
    data = read_wrdata(Path(folder) / "buffer.txt", names)
    window = plan.windows[codes.index(0)]
    sweeps = {}
    for copy in copies:
        s = copy.seed
        sweep = code_figures(data["t"], data[f"out_{s}"], data[f"outb_{s}"], vdd, plan.windows)
        error = node_error(data["t"], data[f"x2_{s}"], rec, *window)
        if error > NODE_TOLERANCE:
            raise MeasurementError(f"seed {s}: x2 strays {error * 1e3:.2f} mV from the record at code 0, more "
                                   f"than {NODE_TOLERANCE * 1e3:.1f} mV")
        sweeps[s] = sweep._replace(node_error=error)
    return sweeps


def balance(sweep, codes=CODES):
    """Duty of out where the difference of averages crosses zero, interpolated between the two codes around it.

    The difference must rise through zero exactly once over the codes.
    """
    diff = np.asarray(sweep.diff, dtype=float)
    duty = np.asarray(sweep.duty, dtype=float)
    if diff.shape != (len(codes),) or duty.shape != diff.shape:
        raise MeasurementError(f"a sweep needs {len(codes)} codes of duty and difference")
    if not (np.all(np.isfinite(diff)) and np.all(np.isfinite(duty))):
        raise MeasurementError("non-finite value in the sweep")
    signs = np.sign(diff)
    if np.any(signs == 0):
        index = int(np.nonzero(signs == 0)[0][0])
        return float(duty[index])
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size != 1:
        raise MeasurementError(f"the difference of averages changes sign {changes.size} times over the codes, "
                               "so the balance is not one point")
    index = int(changes[0])
    if diff[index] > 0:
        raise MeasurementError(f"the difference of averages falls through zero between codes {codes[index]} "
                               f"and {codes[index + 1]}")
    share = -diff[index] / (diff[index + 1] - diff[index])
    return float(duty[index] + share * (duty[index + 1] - duty[index]))


def duty_slope(sweep):
    """Difference of averages per unit of duty, V, a least-squares line over the codes."""
    slope = np.polyfit(sweep.duty, sweep.diff, 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"the detector's input does not rise with the duty ({slope:.4g} V)")
    return float(slope)


# detector offset

# ref_ck carries in the top level pulsegen's three 4-fin input inverters and the kit buffer that
# takes it to the logic, besides the detector
REF_LOADS = """\
Nlan{i}p lan{i} ref_ck{i} vdd vdd pmos_rvt nfin=4
Nlan{i}n lan{i} ref_ck{i} 0 0 nmos_rvt nfin=4
Nlap{i}p lap{i} ref_ck{i} vdd vdd pmos_rvt nfin=4
Nlap{i}n lap{i} ref_ck{i} 0 0 nmos_rvt nfin=4
Nlas{i}p las{i} ref_ck{i} vdd vdd pmos_rvt nfin=4
Nlas{i}n las{i} ref_ck{i} 0 0 nmos_rvt nfin=4
Xbuf_ref_ck{i} 0 vdd ref_ck{i} ref_ck_d{i} BUFx2_ASAP7_75t_R
Cw_lan{i} lan{i} 0 {{cwire}}
Cw_lap{i} lap{i} 0 {{cwire}}
Cw_las{i} las{i} 0 {{cwire}}
Cw_ref_ck{i} ref_ck{i} 0 {{cwire}}
Cw_ref_ck_d{i} ref_ck_d{i} 0 {{cwire}}
"""


class Probe(NamedTuple):
    seed: int
    chop: int
    diff: float      # out less outb, V
    history: int = 0     # the decision the detector's latch holds from the cycle before


def offset_deck(header, cells, copies, probes, vdd, t_ref, step=STEP):
    """Seeded detectors, each clocked through its own refrx, on a DC difference of out and outb.

    The averagers start at their settled levels, so the first decision reads the DC input.
    """
    dutydets = {copy.seed: copy.dutydet for copy in copies}
    lines, ic = [], []
    for i, probe in enumerate(probes):
        high, low = vdd / 2 + probe.diff / 2, vdd / 2 - probe.diff / 2
        inp, inm = (low, high) if probe.chop else (high, low)
        lines += [
            f"* {label(probe.seed)}, chop {probe.chop}, dec held at {probe.history}, "
            f"out - outb {probe.diff * 1e3:.4f} mV",
            f"Rref{i} ref_src ref_in{i} 100",
            f"Xrefrx{i} ref_in{i} ref_ck{i} vdd 0 refrx",
            REF_LOADS.format(i=i).rstrip(),
            f"Vchop{i} chop_src{i} 0 {probe.chop * vdd}",
            f"Rchop{i} chop_src{i} chop{i} {TIE_OHMS}",
            f"Vo{i} out_src{i} 0 {high:.7f}",
            f"Ro{i} out_src{i} out{i} {SOURCE_OHMS}",
            f"Vob{i} outb_src{i} 0 {low:.7f}",
            f"Rob{i} outb_src{i} outb{i} {SOURCE_OHMS}",
            f"Cload{i} out{i} 0 20f",
            f"Xdet{i} out{i} outb{i} chop{i} ref_ck{i} dec{i} vdd 0 dutydet_{label(probe.seed)}",
            f"Cw_dec{i} dec{i} 0 {{cwire}}",
        ]
        ic += [f"v(out{i})={high:.7f}", f"v(outb{i})={low:.7f}", f"v(chop{i})={probe.chop * vdd}"]
        ic += [f"v(xdet{i}.{node})={high:.7f}" for node in ("a1", "a2")]
        ic += [f"v(xdet{i}.{node})={low:.7f}" for node in ("b1", "b2")]
        ic += [f"v(xdet{i}.inp)={inp:.7f}", f"v(xdet{i}.inm)={inm:.7f}"]
        ic += [f"v(dec{i})={probe.history * vdd}", f"v(xdet{i}.decb)={(1 - probe.history) * vdd}"]
    stop = REF_DELAY + READ_AFTER + 0.05e-9
    high_time = t_ref / 2 - REF_EDGE
    used = list(dict.fromkeys(probe.seed for probe in probes))
    text = f"""* duty bench: detector decisions on a DC input
{header}
{cells}
{chr(10).join(dutydets[seed] for seed in used)}
Vdd vdd 0 {{vdd}}
Vref ref_src 0 PULSE(0 {{vdd}} {REF_DELAY:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {high_time:.6e} {t_ref:.6e})
{chr(10).join(lines)}
.ic {' '.join(ic)}
.option method=trap reltol={ring.RELTOL}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata decisions.txt {' '.join(f'v(dec{i})' for i in range(len(probes)))}
.endc
.end
"""
    return text, stop


def read_decisions(path, count, vdd, moment):
    """dec of each probe at moment; a level between 20 and 80 % of vdd is an error."""
    data = read_wrdata(path, [f"dec{i}" for i in range(count)])
    if not data["t"][0] <= moment <= data["t"][-1]:
        raise MeasurementError(f"{path}: the run does not reach the decision read at {moment:.4e} s")
    bits = []
    for i in range(count):
        level = float(np.interp(moment, data["t"], data[f"dec{i}"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"{path}: dec{i} sits at {level:.3f} V, neither high nor low")
        bits.append(int(level > vdd / 2))
    return bits


class Bisection:
    """The difference of averages at which one phase's decision flips, found by halving +-span.

    high is the decision read as a duty above the flip: dec with chop low, its inverse with chop high.
    """

    def __init__(self, span=SPAN):
        self.low, self.high = -span, span
        self.seen = set()

    def level(self):
        return 0.5 * (self.low + self.high)

    def read(self, high):
        self.seen.add(bool(high))
        if high:
            self.high = self.level()
        else:
            self.low = self.level()

    def flip(self):
        if self.seen != {False, True}:
            side = "above" if self.seen == {False} else "below"
            raise MeasurementError(f"the decision flips {side} the searched span, or never")
        return self.level()


def offsets(folder, header, cells, copies, vdd, t_ref, rounds=ROUNDS, workers=WORKERS, step=STEP, alone=()):
    """{seed: {(chop, history): flip}} in V of out less outb, history being the decision held before.

    The copies in alone get a deck of their own, so adding them leaves the others' decks as they were.
    """
    folder = Path(folder)
    keys = [(chop, history) for chop in (0, 1) for history in (0, 1)]
    searches = {(copy.seed, *key): Bisection() for copy in (*copies, *alone) for key in keys}
    # the same seeds a deck whatever the worker count
    groups = [copies[index::WORKERS] for index in range(WORKERS)]
    groups = [group for group in groups if group] + [[copy] for copy in alone]

    def one(index, group, round_):
        probes = [Probe(copy.seed, chop, searches[copy.seed, chop, history].level(), history)
                  for copy in group for chop, history in keys]
        text, stop = offset_deck(header, cells, group, probes, vdd, t_ref, step)
        where = folder / f"round{round_}" / f"deck{index}"
        ngspice.run(where, text, "offset", stop)
        bits = read_decisions(where / "decisions.txt", len(probes), vdd, REF_DELAY + READ_AFTER)
        return probes, bits

    with ThreadPoolExecutor(max_workers=min(workers, len(groups))) as pool:
        for round_ in range(rounds):
            for probes, bits in pool.map(lambda item: one(item[0], item[1], round_), enumerate(groups)):
                for probe, bit in zip(probes, bits):
                    searches[probe.seed, probe.chop, probe.history].read(bit ^ probe.chop)

    found = {}
    for copy in (*copies, *alone):
        try:
            found[copy.seed] = {key: searches[(copy.seed, *key)].flip() for key in keys}
        except MeasurementError as error:
            raise MeasurementError(f"{label(copy.seed)}: {error}") from error
    return found


# the trim logic on the measured table

FLIP_KEYS = ((0, 0), (0, 1), (1, 0), (1, 1))


def write_table(path, diffs, flips):
    """The plant's table in V: the flips of FLIP_KEYS (chop, history), then the difference of averages at each code."""
    diffs = np.asarray(diffs, dtype=float)
    try:
        values = [float(flips[key]) for key in FLIP_KEYS]
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"a table needs a flip for each (chop, history) of {FLIP_KEYS}") from error
    if diffs.shape != (len(CODES),):
        raise MeasurementError(f"a table needs {len(CODES)} codes")
    if not (np.all(np.isfinite(diffs)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite value in the trim table")
    lines = [" ".join(f"{value:.9e}" for value in values)] + [f"{value:.9e}" for value in diffs]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_trim(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "duty_table.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "duty_table_tb", str(TRIM_BENCH),
               *(str(path) for path in TRIM_SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


class Trim(NamedTuple):
    code: int
    range_err: int
    cycles: int


def parse_trim(text):
    """Trim of the testbench's output: code, range_err and cycles lines, done = 1, and no ERROR line."""
    if re.search(r"^ERROR", text, flags=re.MULTILINE):
        raise MeasurementError(f"the trim run failed: {text.strip()[-300:]}")
    found = {}
    for name in ("done", "code", "range_err", "cycles"):
        values = re.findall(rf"^{name} = (-?\d+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"the trim run printed {len(values)} '{name} =' lines, expected one")
        found[name] = int(values[0])
    if found["done"] != 1:
        raise MeasurementError(f"duty_trim did not finish in {found['cycles']} reference cycles")
    if not -15 <= found["code"] <= 15 or found["range_err"] not in (0, 1):
        raise MeasurementError(f"the trim run printed code {found['code']}, range_err {found['range_err']}")
    return Trim(found["code"], found["range_err"], found["cycles"])


def trim(folder, image, diffs, flips, name="table"):
    folder = Path(folder)
    table = folder / f"{name}.txt"
    write_table(table, diffs, flips)
    result = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+cycles={TRIM_CYCLES}"],
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse_trim(result.stdout)


# figures

def _numbers(values, what):
    if not values:
        raise MeasurementError(f"no values to pick the {what} from")
    numbers = {key: float(value) for key, value in values.items()}
    if not all(np.isfinite(value) for value in numbers.values()):
        raise MeasurementError(f"non-finite value among those to pick the {what} from")
    return numbers


def worst(values):
    """(key, value) of the largest magnitude in a {key: value} dict; the first key on a tie."""
    numbers = _numbers(values, "worst")
    key = max(numbers, key=lambda item: abs(numbers[item]))
    return key, abs(numbers[key])


def least(values):
    """(key, value) of the smallest value in a {key: value} dict."""
    numbers = _numbers(values, "least")
    key = min(numbers, key=numbers.get)
    return key, numbers[key]


def centre(flips, chop):
    """(flip, hysteresis) of one chop phase: midway between the flips after a low and a high reading, and
    half the first less the second, which is positive where the comparator leans to its last reading."""
    # dec = high ^ chop, so a low reading leaves the latch holding chop
    after_low, after_high = flips[chop, chop], flips[chop, 1 - chop]
    return 0.5 * (after_low + after_high), 0.5 * (after_low - after_high)


def at_code(sweep, code):
    return float(sweep.duty[CODES.index(code)])


# the closed duty loop, with duty_trim in d_cosim

LOGIC_IN = ["ref_ck_d", "rst_n_d", "dec"]
LOGIC_OUT = ["chop", "up3", "up2", "up1", "up0", "dn3", "dn2", "dn1", "dn0", "done", "range_err"]
# the outputs that reach the circuit, each through a kit buffer; done and range_err are read only
DRIVEN = LOGIC_OUT[:9]
BRIDGE_OHMS = 100
LOOP_PROBES = ["out", "outb", "ref_ck", "dec", *(f"{name}_drv" for name in LOGIC_OUT)]


def compile_loop_logic(folder):
    # d_cosim opens the image from the run folder, and ngspice lowercases a path it does not quote,
    # so the image goes by its absolute path
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ctl.vvp"
    # the wrapper goes first so that its timescale covers duty_trim
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "tumiclk_duty_cosim",
               str(ROOT / "rtl/tumiclk_duty_cosim.sv"), str(ROOT / "rtl/duty_trim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


def loop_deck(header, cells, copy, rec, vdd, t_ref, stop, logic, step=STEP):
    """The seeded buffer on the replayed x2 and its detector clocked through refrx, trimmed by the logic."""
    s = copy.seed
    ins = " ".join(f"{name}_dig" for name in LOGIC_IN)
    outs = " ".join(f"{name}_dig" for name in LOGIC_OUT)
    drivers = "\n".join(f"Rdrv_{name} {name}_drv {name}_buf {BRIDGE_OHMS}" for name in LOGIC_OUT)
    buffers = "\n".join(f"Xbuf_{name} 0 vdd {name}_buf {name} BUFx2_ASAP7_75t_R\nCw_{name} {name} 0 {{cwire}}"
                        for name in DRIVEN)
    high_time = t_ref / 2 - REF_EDGE
    ref = REF_LOADS.format(i="").rstrip()
    return f"""* duty bench: closed duty loop of {label(s)}, duty_trim in d_cosim
{header}
{cells}
{copy.outbuf}
{copy.dutydet}
Vdd vdd 0 {vdd}
{replay_source(rec)}
Rsource x2_open x2 {rec.ohms:.4f}
Xout x2 up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vdd 0 outbuf_{label(s)}
Cload out 0 20f
Cw_out out 0 {{cwire}}
Cw_outb outb 0 {{cwire}}

* reference path and detector
Vref ref_src 0 PULSE(0 {vdd} {REF_DELAY:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {high_time:.6e} {t_ref:.6e})
Rref ref_src ref_in 100
Xrefrx ref_in ref_ck vdd 0 refrx
{ref}
Xdet out outb chop ref_ck dec vdd 0 dutydet_{label(s)}
Cw_dec dec 0 {{cwire}}

* logic in Icarus, bridges with 10 ps edges, a kit buffer behind each output that drives the circuit
Vrst rst_n_d 0 PWL(0 0 100p 0 110p {vdd})
Aadc [{" ".join(LOGIC_IN)}] [{ins}] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
Actl [{ins}] [{outs}] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["{logic}"] delay=20p
Adac [{outs}] [{" ".join(f"{name}_drv" for name in LOGIC_OUT)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
{drivers}
{buffers}
Cw_done done_buf 0 {{cwire}}
Cw_range_err range_err_buf 0 {{cwire}}

.ic v(xdet.a1)={vdd / 2} v(xdet.a2)={vdd / 2} v(xdet.b1)={vdd / 2} v(xdet.b2)={vdd / 2}
.save {" ".join(f"v({name})" for name in LOOP_PROBES)}
.option method=trap reltol={ring.RELTOL}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata loop.txt {" ".join(f"v({name})" for name in LOOP_PROBES)}
.endc
.end
"""


class Loop(NamedTuple):
    code: int
    range_err: int
    done: int
    done_at: float       # s, the first time done is high; nan where it never rises
    duty: float          # of out over the last reference cycle
    cycles: int


def loop_figures(data, vdd, t_ref, stop):
    """Code, flags and end duty of a closed-loop run's probes."""
    t = data["t"]

    def level(name, moment):
        value = float(np.interp(moment, t, data[f"{name}_drv"]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise MeasurementError(f"{name} sits at {value:.3f} V at {moment:.4e} s, neither high nor low")
        return int(value > vdd / 2)

    end = t[-1]
    bits = {name: level(name, end) for name in LOGIC_OUT}
    up = sum(bits[f"up{k}"] << k for k in range(4))
    dn = sum(bits[f"dn{k}"] << k for k in range(4))
    if up and dn:
        raise MeasurementError(f"up {up} and dn {dn} both on at the end of the run")
    rises = crossings(t, data["done_drv"], vdd / 2, "rise")
    done_at = float(rises[0]) if rises.size else float("nan")
    if bits["done"] and not done_at < end - t_ref:
        raise MeasurementError(f"done rose at {done_at:.4e} s, inside the last reference cycle, so the end duty "
                               "would mix two codes")

    # the code is held from done on, so the last reference cycle is at the settled code
    out_rises = crossings(t, data["out"], vdd / 2, "rise")
    out_falls = crossings(t, data["out"], vdd / 2, "fall")
    duty_end = measure.mean_duty(out_rises, out_falls, end - t_ref, end)
    return Loop(up - dn, bits["range_err"], bits["done"], done_at, duty_end, int(round(stop / t_ref)))


def closed_loop(folder, header, cells, copy, rec, vdd, t_ref, cycles, step=STEP):
    folder = Path(folder)
    logic = compile_loop_logic(folder)
    stop = REF_DELAY + cycles * t_ref
    ngspice.run(folder, loop_deck(header, cells, copy, rec, vdd, t_ref, stop, logic, step), "loop", stop)
    data = read_wrdata(folder / "loop.txt", LOOP_PROBES)
    return loop_figures(data, vdd, t_ref, stop)
