"""Latch balance: the dly code at which bb0 flips with the x0 edge at rest, and seeded latch mismatch."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import phase_step
from .waveform import MeasurementError, crossings

TRIM_CODES = 32
SETTLE_CYCLES = 1
WINDOW = 3
SEED_WINDOW = 5
# samp_ck crosses mid-rail about this far ahead of the x0 edge where bb0 flips. Only the first
# window of the search leans on it.
DECISION_DELAY = 1e-12
# The falling edge rests about 2 ps later than the rising one, and its balance about 2.5 ps.
FALLING_SHIFT = 2.5e-12
READ_AT = 0.9
REST_SPREAD = 0.2e-12

SIGMA = 15e-3
SEEDS = (1, 2, 3, 4)
LATCHES = ("Xlatch0", "Xlatch1", "Xlatch2")
STOP_NODES = {"vdd", "vss", "0"}


class OutOfWindow(MeasurementError):
    """bb0 read one way at every code of the window; above tells on which side the flip lies."""

    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


class OutOfTrim(MeasurementError):
    """bb0 reads one way from one end of the trim to the other."""


class Balance(NamedTuple):
    code: float         # at the injection's neutral point
    neutral: float      # x0 edge at rest with the ring on frequency, s after the source edge
    offset: float       # samp_ck's crossing against the edge where bb0 flips, s
    gap: float          # codes between the readings either side of the flip
    intercept: float    # samp_ck at code 0 in this run, s after the source edge
    codes: tuple
    bits: tuple
    runs: int


# reading the latch

def read_bits(data, name, moments, vdd):
    """Logic level of a node at each moment; a level between the rails is an error."""
    if name not in data:
        raise MeasurementError(f"no waveform of {name}")
    t = data["t"]
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0 or moments.min() < t[0] or moments.max() > t[-1]:
        raise MeasurementError(f"{name} is not saved over every reading")
    levels = np.interp(moments, t, data[name])
    if not np.all(np.isfinite(levels)):
        raise MeasurementError(f"non-finite level of {name}")
    unsettled = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(unsettled):
        where = moments[np.argmax(unsettled)]
        raise MeasurementError(f"{name} sits at {levels[unsettled][0]:.3f} V at {where:.4e} s, neither high nor low")
    return tuple(int(level > vdd / 2) for level in levels)


def flip(positions, bits, falling=False):
    """(midpoint, gap) between the latest early and the earliest late reading, by position.

    Positions are codes or samp_ck's lead over the edge, in any order. samp_ck ahead of a rising
    x0 edge reads 0 and behind it reads 1. On a falling edge both read inverted.
    """
    positions = np.asarray(positions, dtype=float)
    bits = np.asarray(bits)
    if positions.ndim != 1 or positions.size < 2 or positions.shape != bits.shape:
        raise MeasurementError("the balance needs a bb0 reading at each of two positions or more")
    if not np.all(np.isfinite(positions)):
        raise MeasurementError("non-finite position in a balance sweep")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"bb0 readings {bits.tolist()} are not bits")
    order = np.argsort(positions, kind="stable")
    positions, bits = positions[order], bits[order].astype(int)
    if np.any(np.diff(positions) == 0):
        raise MeasurementError("two readings of a balance sweep at one position")
    late = bits ^ int(falling)
    if np.all(late == 0):
        raise OutOfWindow(f"bb0 reads early at every position ({bits.tolist()})", above=True)
    if np.all(late == 1):
        raise OutOfWindow(f"bb0 reads late at every position ({bits.tolist()})", above=False)
    # One reading out of order next to the flip is taken as metastable, and the flip then spans
    # it. More than one misreading against the best split is an error.
    count = late.size
    misread = np.array([np.count_nonzero(late[:split] == 1) + np.count_nonzero(late[split:] == 0)
                        for split in range(count + 1)])
    if misread[1:count].min() > 1 or misread[1:count].min() >= min(misread[0], misread[count]):
        if np.all(np.diff(late) <= 0):
            edge = "falling" if falling else "rising"
            raise MeasurementError(f"bb0 flips the wrong way for a {edge} x0 edge: {bits.tolist()}")
        raise MeasurementError(f"bb0 flips more than once along the sweep: {bits.tolist()}")
    best = np.nonzero(misread[1:count] == misread[1:count].min())[0] + 1
    if misread[best[0]] == 1 and not (best.size == 2 and best[1] - best[0] == 2):
        raise MeasurementError(f"bb0 flips more than once along the sweep: {bits.tolist()}")
    low, high = positions[best[0] - 1], positions[best[-1]]
    return float(0.5 * (low + high)), float(high - low)


def margin(codes, trim_codes=TRIM_CODES):
    """Smallest distance of any balance code to either end of the trim, in codes."""
    codes = [float(code) for code in codes]
    if not codes or not all(np.isfinite(codes)):
        raise MeasurementError(f"no trim margin of {codes!r}")
    return min(min(code, trim_codes - 1 - code) for code in codes)


def window(estimate, width=WINDOW, codes=TRIM_CODES):
    """Codes within width of the estimate, clipped to the trim."""
    centre = min(max(int(round(estimate)), 0), codes - 1)
    return list(range(max(centre - width, 0), min(centre + width, codes - 1) + 1))


def next_window(previous, above, width=WINDOW, codes=TRIM_CODES):
    """Codes beyond a window that read one way throughout, overlapping it by its end code."""
    if above:
        if previous[-1] >= codes - 1:
            return None
        return list(range(previous[-1], min(previous[-1] + 2 * width, codes - 1) + 1))
    if previous[0] <= 0:
        return None
    return list(range(max(previous[0] - 2 * width, 0), previous[0] + 1))


# seeded mismatch

def _subckt(cells, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", cells, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the cells")
    return match.group(0)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _is_device(line):
    return line[:1] in ("N", "n")


def sampling_devices(pulsegen):
    """Names of the devices in samp_ck's fan-in, traced back from samp_ck to the subcircuit's inputs."""
    lines = _logical_lines(pulsegen)
    ports = lines[0].split()[2:]
    stops = STOP_NODES | {port.lower() for port in ports if port.lower() != "samp_ck"}
    devices = [line.split() for line in lines if _is_device(line)]
    nodes, found = {"samp_ck"}, []
    grown = True
    while grown:
        grown = False
        for fields in devices:
            if fields[0] in found:
                continue
            drain, gate, source = (node.lower() for node in fields[1:4])
            if drain in nodes or source in nodes:
                found.append(fields[0])
                new = {drain, gate, source} - stops - nodes
                nodes |= new
                grown = True
    if not found:
        raise MeasurementError("pulsegen has no device on samp_ck")
    return found


def _seeded(text, name, values, devices=None):
    """The subcircuit renamed, with delvtrand on each listed device (every device without a list)."""
    lines = _logical_lines(text)
    header = lines[0].split()
    lines[0] = " ".join([header[0], name, *header[2:]])
    index = 0
    for number, line in enumerate(lines):
        if not _is_device(line) or (devices is not None and line.split()[0] not in devices):
            continue
        if "delvtrand" in line.lower():
            raise MeasurementError(f"{line.split()[0]} already carries delvtrand")
        if index >= len(values):
            raise MeasurementError(f"{name} has more devices than the {len(values)} values given")
        body, _, comment = line.partition("$")
        lines[number] = f"{body.rstrip()} delvtrand={values[index]:.6e}" + (f" ${comment}" if comment else "")
        index += 1
    if index != len(values):
        raise MeasurementError(f"{name} has {index} devices for {len(values)} values")
    return "\n".join(lines)


def _device_count(text, devices=None):
    return sum(1 for line in _logical_lines(text)
               if _is_device(line) and (devices is None or line.split()[0] in devices))


class Seeded(NamedTuple):
    cells: str       # seeded copies, to follow the cells
    blocks: str      # phase-step blocks with the seeded copies in place
    values: tuple    # every delvtrand in the order written, V


def seeded(cells, seed, sigma=None, blocks=phase_step.BLOCKS):
    """Copies of the three latches and pulsegen with a fixed-seed delvtrand on each device.

    Every device of every latch and every device of pulsegen's sampling path gets its own
    value, drawn from one generator in the order latch 0, 1, 2, then pulsegen.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MeasurementError(f"seed {seed!r} is not a whole number")
    latch = _subckt(cells, "strongarm")
    pulsegen = _subckt(cells, "pulsegen")
    sampling = sampling_devices(pulsegen)
    counts = [_device_count(latch)] * len(LATCHES) + [_device_count(pulsegen, sampling)]
    values = np.random.default_rng(seed).normal(0.0, SIGMA if sigma is None else sigma, sum(counts))

    copies, start = [], 0
    for index in range(len(LATCHES)):
        copies.append(_seeded(latch, f"strongarm_seed{seed}_{index}", values[start:start + counts[index]]))
        start += counts[index]
    copies.append(_seeded(pulsegen, f"pulsegen_seed{seed}", values[start:], sampling))

    lines = []
    for line in blocks.splitlines():
        fields = line.split()
        if fields and fields[0] in LATCHES:
            fields[-1] = f"strongarm_seed{seed}_{LATCHES.index(fields[0])}"
        elif fields and fields[0] == "Xpulse":
            fields[-1] = f"pulsegen_seed{seed}"
        lines.append(" ".join(fields))
    text = "\n".join(lines) + "\n"
    if text.count("_seed") != len(LATCHES) + 1:
        raise MeasurementError("the blocks do not name three latches and pulsegen")
    return Seeded("\n".join(copies) + "\n", text, tuple(float(value) for value in values))


# the balance run

def sweep(folder, header, cells, vdd, band, fine, source, codes, falling, rest, period, blocks=phase_step.BLOCKS,
          settle=SETTLE_CYCLES, **options):
    """One run: settle cycles at the first code, then one reference cycle a code.

    Returns bb0 in every swept cycle, and the x0 edge before the pulse and samp_ck in every cycle.
    """
    t_ref = options.get("t_ref", phase_step.T_REF)
    cycles = settle + len(codes)
    run = phase_step.simulate(folder, header, cells, vdd, band, fine, source, cycles,
                              [codes[0]] * settle + list(codes), probes=["bb0_d"], blocks=blocks, **options)
    bits = read_bits(run.data, "bb0_d", run.sources[settle:] + READ_AT * t_ref, vdd)
    edges = crossings(run.data["t"], run.data["x0"], vdd / 2, "fall" if falling else "rise")
    arrivals = phase_step.arrivals(edges, run.sources, rest, period)
    samples = phase_step.sample_delays(run.data, run.sources, vdd, t_ref)
    return bits, arrivals, samples


def rest_point(arrivals, spread=REST_SPREAD):
    """Where the x0 edge rests: the mean of the arrivals when they hold still, else the end of their decay."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size < 2 or not np.all(np.isfinite(arrivals)):
        raise MeasurementError("the edge's rest needs two finite arrivals or more")
    if np.ptp(arrivals) <= spread:
        return float(np.mean(arrivals))
    return phase_step.decay(arrivals, minimum_step=spread).settled


def measure(folder, header, cells, vdd, band, fine, eps, trim_step, trajectory, rest, estimate,
            falling=False, seed=None, first=1.0e-9, settle=SETTLE_CYCLES, width=WINDOW, **options):
    """Balance code at the neutral point, searching windows of codes until bb0 flips inside one.

    trajectory is the free-running line of the x0 edges that the run holds (rising or falling),
    and rest where that edge is expected to rest after its source edge; the run places it there.
    """
    from .loop import place

    # The reference runs at the ring's own frequency at this code (eps is the ring's relative
    # error, positive when fast), so the edge rests at the neutral point. We do not correct by
    # eps Tref / beta, because beta at the falling lock point is about half the rising one.
    t_ref = options.pop("t_ref", phase_step.T_REF) / (1 + eps)
    blocks = phase_step.BLOCKS
    if seed is not None:
        copies = seeded(cells, seed)
        cells, blocks = cells + "\n" + copies.cells, copies.blocks
    source = place(trajectory, rest, 0.0, first)
    period = trajectory[1]

    # A bit that is switched in starts from the keeper's full vdd, which delays samp_ck by up to
    # 4 ps in its first cycle. So each cycle's bb0 goes with samp_ck's own lead over the edge
    # in that cycle, and only the first swept cycle, at the settling code, places the trim line.
    codes, runs = window(estimate, width), 0
    while True:
        runs += 1
        name = Path(folder) if runs == 1 else Path(folder) / f"window{runs}"
        bits, arrivals, samples = sweep(name, header, cells, vdd, band, fine, source, codes, falling, rest, period,
                                        blocks=blocks, settle=settle, t_ref=t_ref, **options)
        try:
            offset, gap = flip(samples[settle:] - arrivals[settle:], bits, falling)
            break
        except OutOfWindow as error:
            codes = next_window(codes, error.above, width)
            if codes is None:
                raise OutOfTrim(f"bb0 does not flip within dly 0 to {TRIM_CODES - 1}: {error}") from error

    neutral = rest_point(arrivals)
    intercept = samples[settle] - trim_step * codes[0]
    code = (neutral + offset - intercept) / trim_step
    return Balance(code, neutral, offset, gap / trim_step, intercept, tuple(codes), bits, runs)


def of_step(bench, step, band, fine, eps, falling=False, seed=None, name=None, t_ref=phase_step.T_REF):
    """Balance at one lock point of a loop.Bench, placed and estimated from its phase-step run."""
    from .loop import RELTOL

    trajectory = step.falling if falling else step.trajectory
    if trajectory is None:
        raise MeasurementError("the phase-step run carries no free-running trajectory of that edge")
    if name is None:
        name = "balance_" + ("falling" if falling else "rising") + ("" if seed is None else f"_seed{seed}")
    balanced = step.neutral - DECISION_DELAY + (FALLING_SHIFT if falling else 0.0)
    estimate = (balanced - step.trim.intercept) / step.trim.step
    return measure(bench.folder / name, bench.header, bench.cells, bench.vdd, band, fine, eps,
                   step.trim.step, trajectory, step.neutral, estimate, falling=falling, seed=seed,
                   width=WINDOW if seed is None else SEED_WINDOW, step=bench.step,
                   method=bench.method, reltol=RELTOL, t_ref=t_ref)
