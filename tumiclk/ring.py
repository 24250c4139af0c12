"""Ring oscillator decks: frequency per band and fine code, and the code nearest a target."""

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

STEP = 0.5e-12
RELTOL = 1e-4
START = 0.4e-9
SEGMENT = 1.0e-9
SETTLE = 0.35e-9
EDGE = 10e-12


def control_levels(band, code):
    """Logic level (0 or 1) of every enable and fine bit, in port order."""
    if not 0 <= band < BANDS or not 0 <= code < CODES:
        raise ValueError(f"band {band} or code {code} out of range")
    enables = [1 if k < band else 0 for k in range(14, -1, -1)]
    bits = [(code >> k) & 1 for k in range(8, -1, -1)]
    return enables + bits


def windows(count, start=START, segment=SEGMENT):
    """(begin, end) of every segment; the first one also carries the start-up."""
    return [(0.0 if index == 0 else start + index * segment, start + (index + 1) * segment)
            for index in range(count)]


def pwl(levels, spans, edge=EDGE):
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            begin = spans[index][0]
            points.append(f"{begin:.6e} {{{levels[index - 1]}*vdd}}")
            points.append(f"{begin + edge:.6e} {{{levels[index]}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def deck(settings, header, cells, load_ff=1.5, source_ohms=1000.0, segment=SEGMENT,
         step=STEP, supply=False):
    """A ring deck stepping through settings, a list of (band, code), one segment each.

    Control lines are driven from sources with 10 ps edges through source_ohms, which stands
    for the kit buffers that drive them in the loop. load_ff is put on every node for the
    latch, injection, divider and buffer inputs.
    """
    spans = windows(len(settings), segment=segment)
    stop = spans[-1][1]
    levels = np.array([control_levels(band, code) for band, code in settings])
    ports = ENABLES + BITS
    sources = []
    for column, port in enumerate(ports):
        sources.append(f"V{port} {port}_s 0 {pwl(list(levels[:, column]), spans)}")
        sources.append(f"R{port} {port}_s {port} {source_ohms}")
    controls = " ".join(ports)
    probes = "v(x0) v(vdd) i(vdd)" if supply else "v(x0)"
    lines = [
        "* ring oscillator, band and fine code by segment",
        header,
        cells,
        f".include {ASSEMBLY}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *sources,
        f"Xring x0 x1 x2 {controls} vdd vss ring",
        f"Cload0 x0 vss {load_ff}f",
        f"Cload1 x1 vss {load_ff}f",
        f"Cload2 x2 vss {load_ff}f",
        ".ic v(x0)=0 v(x1)={vdd} v(x2)={vdd/2}",
        f".option method=trap reltol={RELTOL}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        ".control",
        "run",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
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
    if count < 5 or denominator == 0:
        raise MeasurementError(f"too few edges between {begin:.3e} and {end:.3e} s ({count})")
    return numerator / denominator


def simulate(folder, settings, header=None, cells=None, settle=SETTLE, supply=False, **options):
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
    for index, (begin, end) in enumerate(spans):
        begin = (START if index == 0 else begin) + settle
        period = segment_period(rising, falling, begin, end)
        frequencies.append(1.0 / period)
        if supply:
            edges = rising[(rising > begin) & (rising < end)]
            inside = (time >= edges[0]) & (time <= edges[-1])
            energy = np.trapezoid(-wave["vdd"][inside] * wave["idd"][inside], time[inside])
            powers.append(energy / (edges[-1] - edges[0]))
    return (frequencies, powers) if supply else frequencies


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_parallel(folder, batches, workers, **options):
    """Runs each list of settings in batches in its own subfolder, workers at a time."""
    folder = Path(folder)

    def one(index):
        return simulate(folder / f"run{index}", batches[index], **options)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(batches))))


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
