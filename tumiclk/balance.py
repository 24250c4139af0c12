"""Latch balance: the dly code at which bb0 flips with the x0 edge at rest, and seeded latch mismatch.

The nominal balance comes from the phase-step deck, ring and all, with each swept dly code held for
HOLD_CYCLES reference cycles and bb0 read in the last. A seed's balance is the nominal
one moved by the seed's shift, which a smaller deck measures: the ring is replaced by the x0 edge
that the nominal run recorded at its decision, replayed every cycle, and copies of the latches and
pulsegen's sampling path, one without mismatch and one for each seed, run side by side. That deck
holds dly at one code and moves the edge in place of samp_ck, because a trim bit just switched in
delays samp_ck in its first cycle and, at slow, changes its edge so that its mid-rail crossing no
longer orders the decisions.
"""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ngspice, phase_step
from .waveform import MeasurementError, crossings, read_wrdata

TRIM_CODES = 32
SETTLE_CYCLES = 1
# A trim cell just switched in delays samp_ck by up to 9.6 ps and reshapes its edge in its first
# cycle only, so the sweep holds every code this many cycles and reads bb0 in the last.
HOLD_CYCLES = 2
WINDOW = 3
# Every copy in a smaller deck runs as many cycles as the deck's widest window, so the copies'
# windows are kept short, and a copy whose flip lies beyond its window goes on to the next round.
SEED_WINDOW = 2
# At the falling lock point the smaller deck's nominal copy balances 1.3 to 4.2 codes below the full
# deck (typ, slow and fast in CI), so the copies' first window starts this many codes lower there.
REPLAY_FALLING_SHIFT = -3.0
# samp_ck crosses mid-rail about this far ahead of the x0 edge where bb0 flips. Only the first
# window of the search leans on it.
DECISION_DELAY = 1e-12
# Where the falling lock point balances against the rising one, for the first window only. With
# fall set, the pair pulls a falling edge as it pulls a rising one, and both balance close together.
FALLING_SHIFT = 0.0
READ_AT = 0.9
REST_SPREAD = 0.2e-12

# the replayed edge: a window of the recorded x0 around its crossing, in ring periods either side,
# the smaller deck's maximum time step, and where in each cycle x0 returns to its first level.
# The step is the phase-step deck's 1 ps: at 2 ps the fast corner's deck stopped on the reference's
# falling edge (timestep too small at ref_in).
REPLAY_HALF = 0.3
REPLAY_STEP = 1e-12
RETURN_AT = 0.75
RETURN_EDGE = 20e-12
REPLAY_FIRST = 1.0e-9
# samp_ck may move this much from cycle to cycle at a held dly code before the smaller deck fails
HELD_SPREAD = 0.5e-12
# the nodes and blocks that the smaller deck keeps; the ring and its loads go
# The injection pair only loads the pulses and the replayed x0, which is a source, and pulsegen's
# pulse formers and drivers do not reach samp_ck, so the smaller deck carries pulsegen's sampling
# path alone (sampling_path).
REPLAY_DROPPED = ("Xring", "Xinj", "Xinj_dummy1", "Xinj_dummy2", "Xpresc_dummy0", "Xpresc1", "Xpresc_dummy2",
                  "Xout_dummy0", "Xout_dummy1", "Xout2")
REPLAY_WIRED = ["ref_ck", "inj_n", "inj_p", "samp_ck", "bb0", "bb1", "bb2", "inj_en", "fall"] + \
    [f"dly{k}" for k in range(phase_step.DLY_BITS)]
SAMPLING_CELL = "pulsegen_sampling"
REPLAY_PROBES = ["x0", "samp_ck", "bb0_d"]
# the smaller deck's copies share only these nodes, each driven by an ideal source
COPY_SHARED = frozenset({"vdd", "vss", "0", "ref_src"})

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


class Edge(NamedTuple):
    """The x0 edge at a latch decision, as recorded, s after its cycle's source edge."""
    t: np.ndarray
    v: np.ndarray
    crossing: float     # vdd / 2, s after the source edge
    falling: bool


class Balance(NamedTuple):
    code: float         # at the injection's neutral point
    neutral: float      # x0 edge at rest with the ring on frequency, s after the source edge
    offset: float       # samp_ck's crossing against the edge where bb0 flips, s
    gap: float          # codes between the readings either side of the flip
    intercept: float    # samp_ck at code 0 in this run, s after the source edge
    codes: tuple
    bits: tuple
    runs: int
    edge: Edge = None   # the x0 edge of the last swept cycle, where it was kept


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


def nearest_code(value, codes=TRIM_CODES):
    """The trim code nearest a code with a fraction, clipped to the trim."""
    return min(max(int(round(value)), 0), codes - 1)


def window(estimate, width=WINDOW, codes=TRIM_CODES):
    """Codes within width of the estimate, clipped to the trim."""
    centre = nearest_code(estimate, codes)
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
    """Netlist lines with each continuation joined to the last line that is not a comment.

    Unlike the parser in tumiclk.noise, comments stay, since the seeded copy is written back as
    text: a continuation's words go before the line's $ comment, and its own comment after it.
    """
    lines, last = [], None
    for line in text.splitlines():
        if line.startswith("+"):
            if last is None:
                raise MeasurementError("a subcircuit begins with a continuation line")
            words, _, comment = line[1:].partition("$")
            head, _, tail = lines[last].partition("$")
            comments = " ".join(part.strip() for part in (tail, comment) if part.strip())
            lines[last] = f"{head.rstrip()} {words.strip()}" + (f" $ {comments}" if comments else "")
        else:
            lines.append(line)
            if line.strip() and not line.lstrip().startswith("*"):
                last = len(lines) - 1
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


class SamplingPath(NamedTuple):
    text: str        # the subcircuit
    name: str
    ports: tuple     # pulsegen's ports
    kept: tuple      # those the cut keeps, in pulsegen's order


def sampling_path(pulsegen, name=SAMPLING_CELL):
    """SamplingPath of pulsegen cut to samp_ck's fan-in and the gates that load it.

    The fan-in is sampling_devices. Every other device whose gate sits on one of its nodes or on
    the reference input (a fan-in node too) stays, as the load it puts on them, and so does every capacitor on
    the nodes that remain.
    """
    lines = _logical_lines(pulsegen)
    ports = lines[0].split()[2:]
    fan_in = set(sampling_devices(pulsegen))
    devices = [line.split() for line in lines if _is_device(line)]
    nodes = {node.lower() for fields in devices if fields[0] in fan_in for node in fields[1:4]}
    driven = nodes - STOP_NODES
    kept = fan_in | {fields[0] for fields in devices if fields[2].lower() in driven}
    nodes |= {node.lower() for fields in devices if fields[0] in kept for node in fields[1:5]}
    body = []
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower().startswith(".ends"):
            continue
        if _is_device(line):
            if fields[0] in kept:
                body.append(line)
        elif fields[0][:1] in ("C", "c"):
            if {fields[1].lower(), fields[2].lower()} <= nodes | STOP_NODES:
                body.append(line)
        else:
            raise MeasurementError(f"pulsegen's line {fields[0]} is neither a device nor a capacitor")
    kept_ports = tuple(port for port in ports if port.lower() in nodes)
    text = "\n".join([f".subckt {name} {' '.join(kept_ports)}",
                      "* pulsegen's samp_ck path and its loads, cut from pulsegen by tumiclk.balance.sampling_path",
                      *body, f".ends {name}"])
    return SamplingPath(text + "\n", name, tuple(ports), kept_ports)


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
    value, drawn from one generator in the order latch 0, 1, 2, then pulsegen. pulsegen is the
    cell that the blocks' Xpulse names, whole or cut to its sampling path, and both draw the same
    values for a seed, since the cut keeps the sampling path's devices in their order.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MeasurementError(f"seed {seed!r} is not a whole number")
    named = [line.split()[-1] for line in blocks.splitlines() if line.split()[:1] == ["Xpulse"]]
    if len(named) != 1:
        raise MeasurementError(f"the blocks name {len(named)} pulsegen instances (Xpulse), not one")
    latch = _subckt(cells, "strongarm")
    pulsegen = _subckt(cells, named[0])
    sampling = sampling_devices(pulsegen)
    counts = [_device_count(latch)] * len(LATCHES) + [_device_count(pulsegen, sampling)]
    values = np.random.default_rng(seed).normal(0.0, SIGMA if sigma is None else sigma, sum(counts))

    copies, start = [], 0
    for index in range(len(LATCHES)):
        copies.append(_seeded(latch, f"strongarm_seed{seed}_{index}", values[start:start + counts[index]]))
        start += counts[index]
    copies.append(_seeded(pulsegen, f"{named[0]}_seed{seed}", values[start:], sampling))

    lines = []
    for line in blocks.splitlines():
        fields = line.split()
        if fields and fields[0] in LATCHES:
            fields[-1] = f"strongarm_seed{seed}_{LATCHES.index(fields[0])}"
        elif fields and fields[0] == "Xpulse":
            fields[-1] = f"{named[0]}_seed{seed}"
        lines.append(" ".join(fields))
    text = "\n".join(lines) + "\n"
    if text.count("_seed") != len(LATCHES) + 1:
        raise MeasurementError("the blocks do not name three latches and pulsegen")
    return Seeded("\n".join(copies) + "\n", text, tuple(float(value) for value in values))


# the balance run

def schedule(codes, settle=SETTLE_CYCLES, hold=HOLD_CYCLES):
    """(dly of every cycle, the cycle in which each code is read).

    The first code runs settle cycles and is read in the next, since it is never switched in.
    Every later code is held hold cycles and read in its last.
    """
    codes = [int(code) for code in codes]
    if not codes or settle < 0 or hold < 1:
        raise MeasurementError(f"no sweep of codes {codes} with {settle} settling and {hold} held cycles")
    cycles = [codes[0]] * (settle + 1) + [code for code in codes[1:] for _ in range(hold)]
    reads = [settle + hold * index for index in range(len(codes))]
    return cycles, reads


def sweep(folder, header, cells, vdd, band, fine, source, codes, falling, rest, period, blocks=phase_step.BLOCKS,
          settle=SETTLE_CYCLES, hold=HOLD_CYCLES, **options):
    """One run through schedule's cycles.

    Returns bb0 at each code's read cycle (schedule), the x0 edge before the pulse and samp_ck in
    every cycle, and the run.
    """
    t_ref = options.get("t_ref", phase_step.T_REF)
    cycles, reads = schedule(codes, settle, hold)
    run = phase_step.simulate(folder, header, cells, vdd, band, fine, source, len(cycles), cycles,
                              probes=["bb0_d"], blocks=blocks, fall=falling, **options)
    bits = read_bits(run.data, "bb0_d", run.sources[reads] + READ_AT * t_ref, vdd)
    edges = crossings(run.data["t"], run.data["x0"], vdd / 2, "fall" if falling else "rise")
    arrivals = phase_step.arrivals(edges, run.sources, rest, period)
    samples = phase_step.sample_delays(run.data, run.sources, vdd, t_ref)
    return bits, arrivals, samples, run


def rest_point(arrivals, spread=REST_SPREAD):
    """Where the x0 edge rests: the mean of the arrivals when they hold still, else the end of their decay."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size < 2 or not np.all(np.isfinite(arrivals)):
        raise MeasurementError("the edge's rest needs two finite arrivals or more")
    if np.ptp(arrivals) <= spread:
        return float(np.mean(arrivals))
    return phase_step.decay(arrivals, minimum_step=spread).settled


class Search:
    """One window search: the codes to sweep next, and the flip once bb0 turns inside a window.

    read takes a window's readings, and result holds (codes, runs, offset, gap, found) once done.
    """

    def __init__(self, estimate, width, falling):
        self.codes = window(estimate, width)
        self.width = width
        self.falling = bool(falling)
        self.runs = 0
        self.swept = set()
        self.result = None

    @property
    def done(self):
        return self.result is not None

    def read(self, bits, leads, found=None):
        """Take the readings of the current window; True once the flip is placed, False where the next window is due.

        leads is samp_ck's lead over the edge at each code of the window. A flip beyond an end of
        the trim raises OutOfTrim, and readings with no single flip raise MeasurementError.
        """
        if self.done:
            raise MeasurementError("the search has already placed its flip")
        if len(bits) != len(self.codes) or len(leads) != len(self.codes):
            raise MeasurementError(f"{len(bits)} readings and {len(leads)} leads for a window of "
                                   f"{len(self.codes)} codes")
        codes = list(self.codes)
        self.runs += 1
        self.swept.add(tuple(codes))
        try:
            offset, gap = flip(leads, bits, self.falling)
        except OutOfWindow as error:
            following = next_window(codes, error.above, self.width)
            if following is None:
                raise OutOfTrim(f"bb0 does not flip within dly 0 to {TRIM_CODES - 1}: {error}") from error
            # Two neighbouring windows that each read one way throughout, toward each other, put
            # the flip at the code they share: it reads early as the last code switched in and
            # late as the settled first one. The balance is taken there, to within one code.
            if tuple(following) not in self.swept:
                self.codes = following
                return False
            index = len(codes) - 1 if error.above else 0
            neighbour = index - 1 if error.above else index + 1
            offset, gap = float(leads[index]), float(abs(leads[index] - leads[neighbour]))
        self.result = (codes, self.runs, offset, gap, found)
        return True


def search(sweep_window, estimate, width, falling):
    """(codes, runs, offset, gap, found) from windows of codes swept until bb0 flips inside one.

    sweep_window(codes, runs) returns the readings of one window as (bits, leads, found), leads
    being samp_ck's lead over the edge in each swept cycle.
    """
    state = Search(estimate, width, falling)
    while not state.done:
        state.read(*sweep_window(state.codes, state.runs + 1))
    return state.result


def measure(folder, header, cells, vdd, band, fine, eps, trim_step, trajectory, rest, estimate,
            falling=False, first=1.0e-9, settle=SETTLE_CYCLES, hold=HOLD_CYCLES, width=WINDOW, keep_edge=False,
            **options):
    """Balance code at the neutral point, searching windows of codes until bb0 flips inside one.

    trajectory is the free-running line of the x0 edges that the run holds (rising or falling),
    and rest where that edge is expected to rest after its source edge; the run places it there.
    keep_edge keeps the x0 edge of the last swept cycle, for the seeds' smaller deck.
    """

    # The reference runs at the ring's own frequency at this code (eps is the ring's relative
    # error, positive when fast), so the edge rests at the neutral point. We do not correct by
    # eps Tref / beta, because beta is measured at the rising lock point only.
    t_ref = options.pop("t_ref", phase_step.T_REF) / (1 + eps)
    source = phase_step.place(trajectory, rest, 0.0, first)
    period = trajectory[1]

    # Each bb0 goes with samp_ck's own lead over the edge in its read cycle, and the first code,
    # never switched in, places the trim line.
    def sweep_window(codes, runs):
        name = Path(folder) if runs == 1 else Path(folder) / f"window{runs}"
        bits, arrivals, samples, run = sweep(name, header, cells, vdd, band, fine, source, codes, falling, rest,
                                             period, settle=settle, hold=hold, t_ref=t_ref, **options)
        reads = schedule(codes, settle, hold)[1]
        return bits, samples[reads] - arrivals[reads], (bits, arrivals, samples, run)

    codes, runs, offset, gap, (bits, arrivals, samples, run) = search(sweep_window, estimate, width, falling)
    reads = schedule(codes, settle, hold)[1]
    neutral = rest_point(arrivals)
    intercept = samples[reads[0]] - trim_step * codes[0]
    code = (neutral + offset - intercept) / trim_step
    edge = None
    if keep_edge:
        last = len(run.sources) - 1
        edge = decision_edge(run.data, run.sources, last, samples[last], vdd, period, falling)
    return Balance(code, neutral, offset, gap / trim_step, intercept, tuple(codes), bits, runs, edge)


# the seeds' smaller deck

def decision_edge(data, sources, cycle, sample, vdd, period, falling, half=REPLAY_HALF):
    """The x0 edge nearest samp_ck's rise in one cycle, half ring periods either side of its crossing.

    sample is samp_ck's rise in that cycle, s after its source edge. The edge must lie within a
    quarter period of it and go from one side of mid-rail to the other across the window.
    """
    if "x0" not in data:
        raise MeasurementError("no waveform of x0")
    t, x0 = data["t"], data["x0"]
    source = sources[cycle]
    edges = crossings(t, x0, vdd / 2, "fall" if falling else "rise")
    if edges.size == 0:
        raise MeasurementError("no x0 edge at the decision")
    nearest = edges[np.argmin(np.abs(edges - (source + sample)))]
    if abs(nearest - source - sample) > period / 4:
        raise MeasurementError(f"the nearest x0 edge is {(nearest - source - sample) * 1e12:.1f} ps from samp_ck")
    inside = (t >= nearest - half * period) & (t <= nearest + half * period)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("too few samples of the x0 edge at the decision")
    times, volts = t[inside] - source, x0[inside]
    before, after = (volts[0] > vdd / 2), (volts[-1] > vdd / 2)
    if before != falling or after == falling:
        raise MeasurementError("the window around the x0 edge does not go across mid-rail")
    return Edge(times, volts, float(nearest - source), bool(falling))


def replay_blocks(path=None, blocks=phase_step.BLOCKS):
    """The phase-step blocks without the ring, its loads and the injection pair, whose x0, x1 and x2 the smaller deck drives.

    With path, a SamplingPath, Xpulse is pulsegen's sampling path alone.
    """
    kept, dropping = [], False
    for line in blocks.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "+":
            if not dropping:
                kept.append(line)
            continue
        dropping = fields[0] in REPLAY_DROPPED
        if dropping:
            continue
        if fields[0] == "Xpulse" and path is not None:
            if len(fields) != len(path.ports) + 2:
                raise MeasurementError(f"Xpulse has {len(fields) - 2} nodes for pulsegen's {len(path.ports)} ports")
            nodes = dict(zip(path.ports, fields[1:-1]))
            line = " ".join(["Xpulse", *(nodes[port] for port in path.kept), path.name])
        kept.append(line)
    text = "\n".join(kept) + "\n"
    if "Xlatch0" not in text or "Xpulse" not in text:
        raise MeasurementError("the blocks hold no latch 0 or no pulsegen")
    return text


def sampling_cells(cells):
    """(cells, blocks) of the smaller deck: the cells with pulsegen's sampling path added, and the blocks that use it."""
    path = sampling_path(_subckt(cells, "pulsegen"))
    return cells + "\n" + path.text, replay_blocks(path)


def replay_source(edge, sources, vdd, t_ref, return_at=RETURN_AT, shifts=None):
    """PWL of x0: the recorded edge in every cycle, moved by that cycle's shift (s, later when positive), and back late in the cycle."""
    if edge.t.size < 2 or np.any(np.diff(edge.t) <= 0):
        raise MeasurementError("the recorded x0 edge is not a rising time series")
    shifts = np.zeros(len(sources)) if shifts is None else np.asarray(shifts, dtype=float)
    if shifts.shape != (len(sources),) or not np.all(np.isfinite(shifts)):
        raise MeasurementError("the replayed edge needs one finite shift a cycle")
    first, last = float(edge.v[0]), float(edge.v[-1])
    back = edge.crossing + return_at * t_ref
    if back <= edge.t[-1] + shifts.max() or back + RETURN_EDGE >= edge.t[0] + shifts.min() + t_ref:
        raise MeasurementError("x0 cannot return between two replayed edges")
    points = [(0.0, first)]
    for source, shift in zip(sources, shifts):
        points += [(source + shift + moment, level) for moment, level in zip(edge.t, edge.v)]
        points += [(source + back, last), (source + back + RETURN_EDGE, first)]
    return "Vx0 x0 0 pwl(" + " ".join(f"{moment:.9e} {level:.6f}" for moment, level in points) + ")"


class Copy(NamedTuple):
    """One copy of the smaller deck's latches and sampling path, on nodes of its own."""
    name: str        # suffix of its nodes and instances: nominal, seed3
    blocks: str      # replay_blocks, on this copy's cells
    code: int        # dly held through the run
    shifts: tuple    # the replayed edge's shift in each swept cycle, s, later when positive


def _renamed(line, suffix, shared=COPY_SHARED):
    """An element line with its name and every node outside shared carrying suffix."""
    fields = line.split()
    kind = fields[0][:1].lower() if fields else ""
    if kind == "x":
        if any("=" in field for field in fields):
            raise MeasurementError(f"{fields[0]} carries parameters, which a copy cannot rename")
        count = len(fields) - 2
    elif kind in ("r", "c", "v"):
        count = 2
    else:
        raise MeasurementError(f"the smaller deck cannot copy the line {line.strip()!r}")
    nodes = [node if node.lower() in shared else node + suffix for node in fields[1:1 + count]]
    return " ".join([fields[0] + suffix, *nodes, *fields[1 + count:]])


def copy_probes(copies):
    return [f"{probe}_{copy.name}" for copy in copies for probe in REPLAY_PROBES]


def replay_deck(header, cells, vdd, edge, copies, settle=SETTLE_CYCLES, t_ref=phase_step.T_REF,
                first=REPLAY_FIRST, step=REPLAY_STEP, method="trap", reltol=1e-3):
    """(deck, sources, stop): copies side by side, each with x0 replayed and dly held at its code.

    Each copy runs settle cycles at its first shift, then one cycle a shift, and holds its last
    shift until the longest copy ends. Only the rails and the reference source are shared, and
    those are ideal, so no copy loads another. x1 and x2 sit at the levels that latch 0's input
    has on either side of the edge's crossing, since they only load samp_ck through their latches.
    """
    names = [copy.name for copy in copies]
    if not names:
        raise MeasurementError("the smaller deck needs one copy or more")
    if len(set(names)) != len(names) or not all(re.fullmatch(r"[a-z][a-z0-9]*", name) for name in names):
        raise MeasurementError(f"copy names {names} are not distinct lowercase words")
    for copy in copies:
        if not 0 <= copy.code < TRIM_CODES:
            raise MeasurementError(f"{copy.name}: dly {copy.code} is outside the trim")
        if len(copy.shifts) == 0:
            raise MeasurementError(f"{copy.name}: no shift to sweep")
    cycles = settle + max(len(copy.shifts) for copy in copies)
    sources = first + t_ref * np.arange(cycles)
    stop = sources[-1] + t_ref
    rails = phase_step.supplies(first, t_ref).splitlines()
    reference = rails.pop()
    if not reference.startswith("Rref"):
        raise MeasurementError(f"the supplies end in {reference!r}, not the reference's resistor")

    parts = []
    for copy in copies:
        # the pulses' nets and their ties only where the copy still uses them
        used = {node for line in copy.blocks.splitlines() for node in line.split()[1:]}
        swept = [copy.shifts[0]] * settle + list(copy.shifts)
        swept += [copy.shifts[-1]] * (cycles - len(swept))
        held = [int(copy.code)] * cycles
        ties = {"inj_en": 1, "fall": int(edge.falling)}
        lines = [reference, *(line for line in copy.blocks.splitlines() if line.strip()),
                 replay_source(edge, sources, vdd, t_ref, shifts=swept), "Vx1 x1 0 {vdd}", "Vx2 x2 0 0"]
        for name, level in ties.items():
            if name in used:
                lines += [f"V{name} {name}_src 0 {{{level}*vdd}}", f"R{name} {name}_src {name} 1k"]
        lines += [f"Cw_{name} {name} vss {{cwire}}" for name in REPLAY_WIRED if name in used]
        for bit in range(phase_step.DLY_BITS):
            lines += phase_step.dly_source(bit, held, sources, t_ref).splitlines()
        parts.append("\n".join([f"* {copy.name}", *(_renamed(line, "_" + copy.name) for line in lines)]))

    saved = " ".join(f"v({name})" for name in copy_probes(copies))
    text = f"""* latch balance: the x0 edge of a phase-step run replayed into copies of the latches and pulsegen's sampling path
{header}
{cells}

{chr(10).join(rails)}

{chr(10).join(parts)}

{phase_step.transient(saved, "replay.txt", step, stop, method, reltol)}"""
    return text, sources, stop


def replay_sweep(folder, header, cells, vdd, edge, copies, settle=SETTLE_CYCLES, t_ref=phase_step.T_REF,
                 **options):
    """{name: (bits, samples)} of every copy in one run of the smaller deck, or the error that leaves a copy unread.

    bits is bb0 in each of the copy's swept cycles, and samples samp_ck in every cycle of the
    deck, s after the source edge. A run that fails leaves every copy unread.
    """
    text, sources, stop = replay_deck(header, cells, vdd, edge, copies, settle=settle, t_ref=t_ref, **options)
    try:
        ngspice.run(folder, text, "replay", stop)
        data = read_wrdata(Path(folder) / "replay.txt", copy_probes(copies))
    except MeasurementError as error:
        return {copy.name: error for copy in copies}
    readings = {}
    for copy in copies:
        try:
            moments = sources[settle:settle + len(copy.shifts)] + READ_AT * t_ref
            bits = read_bits(data, f"bb0_d_{copy.name}", moments, vdd)
            own = {"t": data["t"], "samp_ck": data[f"samp_ck_{copy.name}"]}
            readings[copy.name] = (bits, phase_step.sample_delays(own, sources, vdd, t_ref))
        except MeasurementError as error:
            readings[copy.name] = error
    return readings


def copy_name(seed):
    return "nominal" if seed is None else f"seed{seed}"


def replayed(folder, header, cells, vdd, edge, trim_step, estimate, code=None, seeds=SEEDS, settle=SETTLE_CYCLES,
             width=SEED_WINDOW, t_ref=phase_step.T_REF, **options):
    """{seed: Balance} of the smaller deck, None for the nominal copy, or the error that leaves a copy without one.

    The nominal copy and a seeded copy for each seed run side by side, one deck a round. dly is
    held at code (the estimate's nearest by default) in every copy, so samp_ck never sees a bit
    just switched in, and each copy's edge moves instead: a code c of its search is the edge moved
    (code - c) trim steps, which is samp_ck's place at code c against the edge at rest. Every copy
    searches its own windows from the estimate, and each round after the first holds only the
    copies whose bb0 did not flip inside their last window.
    """
    code = nearest_code(estimate) if code is None else int(code)
    cells, blocks = sampling_cells(cells)
    keys = [None, *seeds]
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"seeds {list(seeds)} are listed twice")
    own_blocks = {None: blocks}
    for seed in seeds:
        copies = seeded(cells, seed, blocks=blocks)
        cells += "\n" + copies.cells
        own_blocks[seed] = copies.blocks

    searches = {seed: Search(estimate, width, edge.falling) for seed in keys}
    results, rounds = {}, 0
    while searches:
        rounds += 1
        shifts = {seed: (code - np.asarray(state.codes, dtype=float)) * trim_step for seed, state in searches.items()}
        copies = [Copy(copy_name(seed), own_blocks[seed], code, tuple(shifts[seed])) for seed in searches]
        name = Path(folder) if rounds == 1 else Path(folder) / f"round{rounds}"
        readings = replay_sweep(name, header, cells, vdd, edge, copies, settle=settle, t_ref=t_ref, **options)
        for seed, state in list(searches.items()):
            reading = readings[copy_name(seed)]
            if isinstance(reading, MeasurementError):
                results[seed] = reading
                del searches[seed]
                continue
            bits, samples = reading
            held = samples[settle:settle + len(state.codes)]
            try:
                if not state.read(bits, held - (edge.crossing + shifts[seed]), (bits, held)):
                    continue
                results[seed] = _held_balance(state.result, edge, trim_step, code)
            except MeasurementError as error:
                results[seed] = error
            del searches[seed]
    return {seed: results[seed] for seed in keys}


def _held_balance(result, edge, trim_step, code):
    """Balance of one copy's finished search, with samp_ck held still at its dly code."""
    codes, runs, offset, gap, (bits, held) = result
    if np.ptp(held) > HELD_SPREAD:
        raise MeasurementError(f"samp_ck moves by {np.ptp(held) * 1e12:.2f} ps at the held dly {code}")
    intercept = float(np.mean(held)) - trim_step * code
    found = (edge.crossing + offset - intercept) / trim_step
    return Balance(found, edge.crossing, offset, gap / trim_step, intercept, tuple(codes), bits, runs)


def shifted(nominal, replay_nominal, replay_seed):
    """A seed's balance: the nominal deck's code moved by the seed's shift in the smaller deck."""
    codes = [found.code for found in (nominal, replay_nominal, replay_seed)]
    if not all(np.isfinite(codes)):
        raise MeasurementError(f"no seed shift from codes {codes}")
    return replay_seed._replace(code=nominal.code + replay_seed.code - replay_nominal.code)


def of_step(bench, step, band, fine, eps, falling=False, name=None, t_ref=phase_step.T_REF, keep_edge=False):
    """Nominal balance at one lock point of a loop.Bench, placed and estimated from its phase-step run."""

    trajectory = step.falling if falling else step.trajectory
    if trajectory is None:
        raise MeasurementError("the phase-step run carries no free-running trajectory of that edge")
    if name is None:
        name = "balance_" + ("falling" if falling else "rising")
    balanced = step.neutral - DECISION_DELAY + (FALLING_SHIFT if falling else 0.0)
    estimate = (balanced - step.trim.intercept) / step.trim.step
    return measure(bench.folder / name, bench.header, bench.cells, bench.vdd, band, fine, eps,
                   step.trim.step, trajectory, step.neutral, estimate, falling=falling, width=WINDOW,
                   keep_edge=keep_edge, step=bench.step, method=bench.method, reltol=phase_step.RELTOL, t_ref=t_ref)


def of_copies(bench, step, nominal, seeds=SEEDS, name=None, t_ref=phase_step.T_REF):
    """A lock point's balance in the smaller deck, nominal and under each seed, from the nominal run's edge.

    Returns replayed's {seed: Balance or error}, None for the nominal copy. dly is held at the
    code nearest the nominal balance in every copy, and every copy's search starts there, or
    REPLAY_FALLING_SHIFT from there at the falling lock point. The reference runs at Tref as in
    the nominal run, and the shift of a seed from the nominal copy is what its figure takes.
    """

    if nominal.edge is None:
        raise MeasurementError("the nominal balance kept no x0 edge to replay")
    falling = nominal.edge.falling
    if name is None:
        name = "replay_" + ("falling" if falling else "rising")
    estimate = nominal.code + (REPLAY_FALLING_SHIFT if falling else 0.0)
    return replayed(bench.folder / name, bench.header, bench.cells, bench.vdd, nominal.edge, step.trim.step,
                    estimate, code=nearest_code(nominal.code), seeds=seeds, step=bench.step,
                    method=bench.method, reltol=phase_step.RELTOL, t_ref=t_ref)
