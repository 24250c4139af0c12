"""Ring oscillator decks: frequency per band and fine code, the ring figures, and the code nearest a target."""

import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .waveform import MeasurementError, crossings, read_wrdata

BANDS = 16
CODES = 512
ENABLES = [f"en{k}" for k in range(14, -1, -1)]
BITS = [f"f{k}" for k in range(8, -1, -1)]
CELLS = ["spice/ringstage.sp", "spice/finebank.sp"]
ASSEMBLY = ngspice.ROOT / "spice/ring.sp"

# The ring bench takes the 1 ps maximum step of every other deck, so its frequencies agree with
# the start code's and the model bench's. At 0.5 ps it took 518 s of CPU at typ against 280 s, for
# a largest fine step 2.4 % smaller (0.03185 % against 0.03261 %) and ranges within 0.02 %.
STEP = 1e-12
RELTOL = 1e-4
START = 0.4e-9
EDGE = 10e-12
SOURCE_OHMS = 100.0
LOAD_FF = 1.5

# Segment lengths are set from a floor on the frequency (band 0, code 0 at the slow corner,
# with margin) that rises 5% a band, so the slow corner still has enough edges.
FLOOR_HZ = 2.9e9
BAND_RATIO = 1.05
SETTLE_PERIODS = 1.3
WINDOW_PERIODS = 2.7

CARRY_CODES = sorted({code for k in range(9) for code in (2 ** k - 1, 2 ** k)})


def control_levels(band, code):
    """Logic level (0 or 1) of every enable and fine bit, in port order."""
    if not 0 <= band < BANDS or not 0 <= code < CODES:
        raise ValueError(f"band {band} or code {code} out of range")
    enables = [1 if k < band else 0 for k in range(14, -1, -1)]
    bits = [(code >> k) & 1 for k in range(8, -1, -1)]
    return enables + bits


def segment_times(band):
    """(settle, length) of one segment in band, in seconds."""
    period = 1.0 / (FLOOR_HZ * BAND_RATIO ** band)
    return SETTLE_PERIODS * period, (SETTLE_PERIODS + WINDOW_PERIODS) * period


def plan(settings):
    """(begin, end, settle) of every segment; the first one also carries the start-up."""
    spans = []
    time = START
    for index, (band, _) in enumerate(settings):
        settle, length = segment_times(band)
        spans.append((0.0 if index == 0 else time, time + length, time + settle))
        time += length
    return spans


def pwl(levels, spans, edge=EDGE):
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            begin = spans[index][0]
            points.append(f"{begin:.6e} {{{levels[index - 1]}*vdd}}")
            points.append(f"{begin + edge:.6e} {{{levels[index]}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def windows(count, settle, length, start=START):
    """(begin, end, settle) of count equal segments, settle seconds into each one."""
    return [(0.0 if index == 0 else start + index * length, start + (index + 1) * length,
             start + index * length + settle) for index in range(count)]


def deck(settings, header, cells, load_ff=LOAD_FF, source_ohms=SOURCE_OHMS, step=STEP,
         supply=False, loads=None, spans=None, reltol=RELTOL):
    """A ring deck stepping through settings, a list of (band, code), one segment each.

    Control lines switch with 10 ps edges through source_ohms. load_ff goes on every node
    for the latch, injection, divider and buffer inputs the loop adds, unless loads gives
    those stages' own netlist lines. spans overrides the segment plan.
    """
    spans = plan(settings) if spans is None else spans
    if len(spans) != len(settings):
        raise ValueError(f"{len(settings)} settings for {len(spans)} segments")
    stop = spans[-1][1]
    levels = np.array([control_levels(band, code) for band, code in settings])
    ports = ENABLES + BITS
    sources = []
    for column, port in enumerate(ports):
        sources.append(f"V{port} {port}_s 0 {pwl(list(levels[:, column]), spans)}")
        sources.append(f"R{port} {port}_s {port} {source_ohms}")
    probes = "v(x0) v(vdd) i(vdd)" if supply else "v(x0)"
    lines = [
        "* ring oscillator, one band and fine code a segment",
        header,
        cells,
        f".include {ASSEMBLY}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *sources,
        f"Xring x0 x1 x2 {' '.join(ports)} vdd vss ring",
        *([f"Cload{k} x{k} vss {load_ff}f" for k in range(3)] if loads is None else [loads]),
        ".ic v(x0)=0 v(x1)={vdd} v(x2)={vdd/2}",
        f".option method=trap reltol={reltol}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        ".control",
        "run",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        # steps near 1e-22 s after each control edge need more than ten digits of time
        "set numdgt=15",
        f"wrdata ring.txt {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), spans


def segment_period(rising, falling, begin, end):
    """Period from the rising and falling edges inside (begin, end), one slope for both."""
    numerator = 0.0
    denominator = 0.0
    count = 0
    for edges in (rising, falling):
        edges = edges[(edges > begin) & (edges < end)]
        if edges.size < 2:
            continue
        index = np.arange(edges.size) - (edges.size - 1) / 2
        numerator += np.sum(index * (edges - edges.mean()))
        denominator += np.sum(index * index)
        count += edges.size
    if count < 4 or denominator == 0:
        raise MeasurementError(f"too few edges between {begin:.3e} and {end:.3e} s ({count})")
    return numerator / denominator


def simulate(folder, settings, header=None, cells=None, supply=False, **options):
    """Frequency in Hz of every (band, code) in settings, from one transient run in folder.

    With supply=True, returns (frequencies, supply power in W per segment).
    """
    header = ngspice.corner_header() if header is None else header
    cells = ngspice.cells_text(CELLS) if cells is None else cells
    text, spans = deck(settings, header, cells, supply=supply, **options)
    ngspice.run(folder, text, "ring", spans[-1][1])
    names = ["x0", "vdd", "idd"] if supply else ["x0"]
    wave = read_wrdata(Path(folder) / "ring.txt", names)
    time, node = wave["t"], wave["x0"]
    late = time > START
    level = 0.5 * (node[late].max() + node[late].min())
    rising = crossings(time, node, level, "rise")
    falling = crossings(time, node, level, "fall")
    frequencies = []
    powers = []
    for _, end, settle in spans:
        frequencies.append(1.0 / segment_period(rising, falling, settle, end))
        if supply:
            edges = rising[(rising > settle) & (rising < end)]
            if edges.size < 2:
                raise MeasurementError(f"too few rising edges for power before {end:.3e} s")
            inside = (time >= edges[0]) & (time <= edges[-1])
            energy = np.trapezoid(-wave["vdd"][inside] * wave["idd"][inside], time[inside])
            powers.append(energy / (edges[-1] - edges[0]))
    return (frequencies, powers) if supply else frequencies


def frequency(folder, band, code, **options):
    """Frequency in Hz of one band and fine code."""
    return simulate(folder, [(band, code)], **options)[0]


def split(settings, count):
    """settings cut, in order, into at most count runs of about equal simulated time."""
    lengths = np.array([segment_times(band)[1] for band, _ in settings])
    bounds = np.cumsum(lengths) / lengths.sum()
    runs = [[] for _ in range(count)]
    for setting, bound in zip(settings, bounds):
        runs[min(int((bound - 1e-9) * count), count - 1)].append(setting)
    return [run for run in runs if run]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_runs(folder, runs, workers, **options):
    """{(band, code): Hz} over every run that worked, one subfolder a run, and the errors."""
    folder = Path(folder)

    def one(index):
        try:
            return runs[index], simulate(folder / f"run{index}", runs[index], **options), None
        except MeasurementError as error:
            return runs[index], None, error

    table = {}
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for settings, frequencies, error in pool.map(one, range(len(runs))):
            if error is not None:
                errors.append(error)
            else:
                table.update(zip(settings, frequencies))
    return table, errors


# figures

def lookup(table, band, code):
    try:
        return table[(band, code)]
    except KeyError:
        raise MeasurementError(f"no frequency for band {band}, code {code}") from None


def fine_step_pct(table, bands=(0, BANDS - 1)):
    """Largest step at a carry (2^k - 1 to 2^k) of the given bands, % of frequency.

    The magnitude counts, so a step that goes the wrong way fails as a large one.
    """
    steps = []
    for band in bands:
        for k in range(9):
            low = lookup(table, band, 2 ** k - 1)
            high = lookup(table, band, 2 ** k)
            steps.append(abs(high - low) / low * 100)
    return max(steps)


def fine_span_pct(table, bands=range(BANDS)):
    """Smallest (f(511) - f(0)) / f_mid over the bands, %, with f_mid the mean of the two."""
    spans = []
    for band in bands:
        low = lookup(table, band, 0)
        high = lookup(table, band, CODES - 1)
        spans.append((high - low) / (0.5 * (high + low)) * 100)
    return min(spans)


def overlap_of_span(table, bands=range(BANDS)):
    """Smallest overlap of adjacent bands, as a share of the wider of their two spans.

    Each band is the interval from code 0 to code 511; a gap gives a negative overlap.
    """
    bands = list(bands)
    shares = []
    for lower, upper in zip(bands[:-1], bands[1:]):
        a = sorted((lookup(table, lower, 0), lookup(table, lower, CODES - 1)))
        b = sorted((lookup(table, upper, 0), lookup(table, upper, CODES - 1)))
        overlap = min(a[1], b[1]) - max(a[0], b[0])
        shares.append(overlap / max(a[1] - a[0], b[1] - b[0]))
    return min(shares)


def nearest_code(target_hz, band, folder, probe_codes=(128, 384), **options):
    """Fine code in band whose frequency is nearest target_hz, and that frequency.

    The period is close to linear in the code, because every code adds the same capacitance,
    so two codes give an estimate and one more run around it confirms the nearest.
    """
    folder = Path(folder)
    low, high = probe_codes
    f_low, f_high = simulate(folder / "probe", [(band, low), (band, high)], **options)
    slope = (1 / f_high - 1 / f_low) / (high - low)
    guess = int(round(low + (1 / target_hz - 1 / f_low) / slope))
    guess = min(max(guess, 0), CODES - 1)
    measured = {}
    for _ in range(4):
        codes = [code for code in range(guess - 2, guess + 3)
                 if 0 <= code < CODES and code not in measured]
        if codes:
            frequencies = simulate(folder / f"check{guess}", [(band, code) for code in codes],
                                   **options)
            measured.update(zip(codes, frequencies))
        best = min(measured, key=lambda code: abs(measured[code] - target_hz))
        neighbours = [code for code in (best - 1, best + 1) if 0 <= code < CODES]
        if all(code in measured for code in neighbours):
            return best, measured[best]
        guess = best
    raise MeasurementError(f"no fine code settled near {target_hz:.6e} Hz in band {band}")
