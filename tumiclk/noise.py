"""Random jitter estimate: the ring's impulse sensitivity from charge kicks and its noise from .noise at bias points."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model, ngspice, ring, start_code
from .phase_step import line_fit
from .waveform import MeasurementError, crossings, read_wrdata

STEP = 1e-12
RELTOL = 1e-3

# kicks
KICK_CHARGE = 2e-15
KICK_WIDTH = 4e-12
KICKS = 24
CHECKS = 8
SPACING = 5
SETTLE = 1.4
GUARD = 0.5
START = 0.4e-9
FIRST_KICK = 1.0e-9
LINEARITY_LIMIT = 0.1

# bias points and .noise
BIAS_POINTS = 16
NOISE_SWEEP = "dec 10 1k 1g"
PIN_HENRY = 1e9
GROUPS = ("stage_nmos", "stage_pmos", "bank", "loads")
# The loads reach a ring node through gates and off devices only, so their flicker is left out of
# the flicker sums to save ngspice's slow vector look-ups.
FLICKER_GROUPS = ("stage_nmos", "stage_pmos", "bank")
HELD = ("x0", "x1", "x2", "vdd", "vss", *ring.ENABLES, *ring.BITS)

# reference
REFERENCE_DBC = -150.0
REF_EDGE = 30e-12
REF_OHMS = 100
GRID_PER_DECADE = 20

ESTIMATE = ("random jitter is an estimate from the ring's impulse sensitivity (charge kicks in a transient) and "
            ".noise at bias points of the cycle, because ngspice has no periodic noise analysis")


class Sensitivity(NamedTuple):
    phase: np.ndarray       # s after x0's rising crossing, rising
    per_charge: np.ndarray  # timing shift of the ring per charge into x0, s/C, positive when edges come later
    period: float


class KickRun(NamedTuple):
    phase: np.ndarray       # of every kick, s after x0's rising crossing
    shift: np.ndarray       # s
    period: float           # median of the fitted lines
    intercept: float        # rising crossing of x0 on the line before the first kick
    data: dict


# ring deck with the top level's loads

def ring_lines(band, fine):
    """The ring at a fixed code with its node loads and the latches held in reset."""
    ports = ring.ENABLES + ring.BITS
    ties = "\n".join(f"V{port} {port} 0 {{{level}*vdd}}"
                     for port, level in zip(ports, ring.control_levels(band, fine)))
    # samp_ck stays low, because a clock edge kicks x0 through the latch and would land inside a
    # kick's window
    return f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
{ties}
Xring x0 x1 x2 {" ".join(ports)} vdd vss ring
{start_code.NODE_LOADS}Vsamp samp_src 0 0
Rsamp samp_src samp_ck 200
"""


def kick_source(times, charge, width=KICK_WIDTH):
    """PWL current into x0: a triangle of the given charge centred on every time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for moment in times:
        points += [f"{moment - width / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + width / 2:.6e} 0"]
    return f"Ikick 0 x0 pwl({' '.join(points)})"


def kick_deck(header, cells, band, fine, times, charge, stop, step=STEP):
    return f"""* impulse sensitivity: free-running ring with its loads, charge kicks into x0
{header}
{cells}
.include {ring.ASSEMBLY}

{ring_lines(band, fine)}
{kick_source(times, charge)}

.ic v(x0)=0 v(x1)={{vdd}} v(x2)={{vdd/2}}
.save v(x0) v(x1) v(x2)
.option method=trap reltol={RELTOL}
.tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata kick.txt v(x0) v(x1) v(x2)
.endc
.end
"""


def first_kick(period, start=START, guard=GUARD):
    """FIRST_KICK, or later where the ring's period leaves fewer than three edges before it.

    The line before the first kick needs three edges. At 6.4 GHz 1 ns leaves 3.3 periods, at
    5.6 GHz only 2.9.
    """
    return max(FIRST_KICK, start + (3 + guard + 0.1) * period)


def kick_times(count, period, first=None, spacing=SPACING):
    """Kicks spacing periods apart plus a count-th of a period, so their phases step through the cycle."""
    first = first_kick(period) if first is None else first
    return first + np.arange(count) * (spacing + 1 / count) * period


def kick_shifts(edges, kicks, period, stop, begin=START, settle=SETTLE, guard=GUARD):
    """Phase and timing shift of every kick from lines through the rising edges on either side.

    Edges from settle periods after a kick to guard periods before the next are fitted. The lines
    either side of a kick share one period and the shift is the step between them, positive when
    the edges come later. The phase is the kick's time after the rising edge on the line before it.
    Also returns the median period of the lines and the first line's intercept.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kick times must rise")
    if edges.ndim != 1:
        raise MeasurementError("edge times must be one-dimensional")
    lows = [begin] + list(kicks + settle * period)
    highs = list(kicks - guard * period) + [stop]
    windows = [edges[(edges > low) & (edges < high)] for low, high in zip(lows, highs)]
    lines = [line_fit(window) for window in windows]

    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        (before, before_period), (after, after_period) = lines[index], lines[index + 1]
        if abs(after_period / before_period - 1) > 0.01:
            raise MeasurementError(f"ring period {before_period:.4e} s before kick {index}, {after_period:.4e} s after")
        first, second = windows[index], windows[index + 1]
        offset = round((second[0] - before) / before_period)
        counts = np.concatenate([np.arange(first.size), offset + np.arange(second.size)])
        step = np.concatenate([np.zeros(first.size), np.ones(second.size)])
        terms = np.column_stack([np.ones(counts.size), counts, step])
        _, _, shift = np.linalg.lstsq(terms, np.concatenate([first, second]), rcond=None)[0]
        if abs(shift) > before_period / 4:
            raise MeasurementError(f"kick {index} moved the ring by {shift * 1e12:.2f} ps, too far to count edges")
        count = (kick - before) / before_period
        phases.append((count - math.floor(count)) * before_period)
        shifts.append(float(shift))
    fitted = float(np.median([line[1] for line in lines]))
    return np.array(phases), np.array(shifts), fitted, lines[0][0]


def whole_steps(moment, step=STEP):
    """A stop time on the step grid; a stop between steps once collapsed ngspice's last step below its minimum."""
    return math.ceil(moment / step - 1e-6) * step


def kick_run(folder, header, cells, vdd, band, fine, times, charge, period):
    stop = whole_steps(times[-1] + SPACING * period)
    ngspice.run(folder, kick_deck(header, cells, band, fine, times, charge, stop), "kick", stop)
    data = read_wrdata(Path(folder) / "kick.txt", ["x0", "x1", "x2"])
    edges = crossings(data["t"], data["x0"], vdd / 2, "rise")
    phase, shift, fitted, intercept = kick_shifts(edges, times, period, stop)
    return KickRun(phase, shift, fitted, intercept, data)


def sensitivity(run, charge):
    """Shift per charge against the phase, sorted; the kicks must cover the cycle."""
    order = np.argsort(run.phase)
    phase = run.phase[order]
    gaps = np.diff(np.append(phase, phase[0] + run.period))
    if phase.size < 4 or gaps.max() > 2.5 * run.period / phase.size:
        raise MeasurementError(f"the kicks leave {gaps.max() * 1e12:.1f} ps of the cycle unmeasured")
    return Sensitivity(phase, run.shift[order] / charge, run.period)


def check_times(first, count, intercept, period, phases, shifts, spacing=SPACING):
    """Kick times that land on the given phases, each at least spacing periods after the one before.

    The line through the edges before the first kick is carried on, moved by every earlier kick's
    expected shift.
    """
    times = []
    moved = 0.0
    earliest = first
    for phase, shift in zip(phases, shifts):
        base = intercept + moved + phase
        times.append(base + math.ceil((earliest - base) / period) * period)
        earliest = times[-1] + spacing * period
        moved += shift
    return np.array(times)


def linearity(sens, phases, shifts, charge):
    """Worst departure of shifts from charge times the sensitivity at their phases, a share of the largest."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or phases.size < 1:
        raise MeasurementError("the check run needs a shift for every phase")
    expected = charge * np.interp(phases, sens.phase, sens.per_charge, period=sens.period)
    largest = charge * np.abs(sens.per_charge).max()
    if largest == 0:
        raise MeasurementError("no kick moved the ring")
    return float(np.abs(shifts - expected).max() / largest)


# bias points

def node_delays(data, vdd, intercept, period, end):
    """How far x1 and x2 run behind x0, s, from their rising crossings in the free-running window."""
    delays = [0.0]
    for name in ("x1", "x2"):
        rising = crossings(data["t"], data[name], vdd / 2, "rise")
        rising = rising[(rising > intercept) & (rising < end)]
        if rising.size < 2:
            raise MeasurementError(f"{rising.size} rising crossings of {name} before the first kick")
        lags = (rising[:2] - intercept) % period
        if abs(lags[1] - lags[0]) > 0.02 * period:
            raise MeasurementError(f"{name} does not keep its place behind x0")
        delays.append(float(lags[0]))
    # x1 is x0 delayed two thirds of a period and x2 one third, in a ring of three equal stages
    for delay, share in zip(delays[1:], (2 / 3, 1 / 3)):
        if abs(delay - share * period) > period / 12:
            raise MeasurementError(f"node delays {delays[1] * 1e12:.1f} and {delays[2] * 1e12:.1f} ps "
                                   f"do not fit a three-stage ring of period {period * 1e12:.1f} ps")
    return np.array(delays)


def bias_points(data, intercept, period, nodes, count=BIAS_POINTS):
    """Instants through one free-running period, s after x0's rising crossing, and every node's level there.

    Returns the instants, the ring nodes' levels (instant, node) and the other nodes' (instant, node).
    """
    instants = np.arange(count) * period / count
    if intercept + instants[-1] > data["t"][-1]:
        raise MeasurementError("the state run ends inside the bias period")

    def levels(names):
        return np.array([[np.interp(intercept + moment, data["t"], data[name]) for name in names]
                         for moment in instants])

    return instants, levels(["x0", "x1", "x2"]), levels(nodes)


# netlist devices and their groups

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def master(words):
    """Model or subcircuit of an instance line: the last word before any parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasurementError(f"cannot read the instance line {' '.join(words)}")
    return plain[-1].lower()


class Flat(NamedTuple):
    devices: list           # (name as ngspice's noise analysis reports it, model) of every N device
    nodes: list             # every net, dotted inside subcircuits as ngspice names them


def flatten(netlist, top):
    """Devices and nets under the top-level lines, through the subcircuits of netlist."""
    subcircuits = {}
    current = None
    for line in logical_lines(netlist):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif key == ".ends":
            current = None
        elif current is not None and key[0] in "nx":
            subcircuits[current][1].append(words)

    found = []
    nets = []

    def net(name, path, mapping):
        name = name.lower()
        if name in mapping:
            return mapping[name]
        full = ".".join(path + [name]) if path and name != "0" else name
        if full not in nets:
            nets.append(full)
        return full

    def walk(lines, path, mapping):
        for words in lines:
            name = words[0].lower()
            target = master(words)
            plain = [word for word in words[1:] if "=" not in word]
            terminals = [net(word, path, mapping) for word in plain[:-1]]
            if name[0] == "x":
                if target not in subcircuits:
                    raise MeasurementError(f"no subcircuit {target} for {'.'.join(path + [name])}")
                ports, body = subcircuits[target]
                if len(ports) != len(terminals):
                    raise MeasurementError(f"{'.'.join(path + [name])}: {len(terminals)} nets for "
                                           f"{len(ports)} ports of {target}")
                walk(body, path + [name], dict(zip(ports, terminals)))
            elif not path:
                raise MeasurementError(f"device {name} outside a subcircuit")
            else:
                found.append(("n." + ".".join(path + [name]), target))

    walk([line.split() for line in logical_lines(top) if line[0].lower() in "nx"], [], {})
    return Flat(found, [name for name in nets if name != "0"])


def group_of(name, model_name):
    path = name.split(".")
    if path[1] == "xring" and path[2].startswith("xstage"):
        if model_name.startswith("nmos"):
            return "stage_nmos"
        if model_name.startswith("pmos"):
            return "stage_pmos"
        raise MeasurementError(f"{name}: model {model_name} is neither NMOS nor PMOS")
    return "bank" if path[1] == "xring" else "loads"


def grouped(found):
    groups = {name: [] for name in GROUPS}
    for name, model_name in found:
        groups[group_of(name, model_name)].append(name)
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise MeasurementError(f"no devices in {', '.join(empty)}")
    return groups


# .noise at the bias points

def hold_lines(voltages):
    """Every ring node held by a source, its current read through a zero-volt source and a 1-ohm CCVS."""
    lines = []
    for node, level in enumerate(voltages):
        lines += [f"Vhold{node} h{node} 0 dc {level:.6f} ac 1", f"Vsense{node} h{node} x{node} 0",
                  f"Hsense{node} s{node} 0 Vsense{node} 1"]
    return "\n".join(lines)


def pin_lines(nodes, levels):
    return "\n".join(f"Vpin{index} pin{index} 0 dc {level:.6f}\nLpin{index} pin{index} {node} {PIN_HENRY:g}"
                     for index, (node, level) in enumerate(zip(nodes, levels)))


def state_deck(header, cells, band, fine, nodes, stop, step=STEP):
    names = " ".join(f"v({node})" for node in ["x0", "x1", "x2"] + list(nodes))
    return f"""* free-running ring with its loads, every node saved: the bias points of the noise run
{header}
{cells}
.include {ring.ASSEMBLY}

{ring_lines(band, fine)}

.ic v(x0)=0 v(x1)={{vdd}} v(x2)={{vdd/2}}
.save {names}
.option method=trap reltol={RELTOL}
.tran {step:.4e} {stop:.6e} {START:.6e} {step:.4e} uic
.control
set wr_vecnames
set wr_singlescale
run
wrdata state.txt {names}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


def read_columns(path, names=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or values.shape[0] < 1 or values.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names for {values.shape[1]} columns")
    if names is not None and header[1:] != list(names):
        raise MeasurementError(f"{path}: columns {header[1:]}, expected {list(names)}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: non-finite values")
    return dict(zip(header, values.T))


def read_state(path, nodes):
    """{node: waveform} and the time axis of the state run."""
    names = [f"v({node})" for node in ["x0", "x1", "x2"] + list(nodes)]
    columns = read_columns(path, names)
    data = {"t": columns["time"]}
    data.update({name[2:-1]: columns[name] for name in names})
    if np.any(np.diff(data["t"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data


def noise_names(groups):
    return ["total", *groups, *(f"{name}_flicker" for name in groups if name in FLICKER_GROUPS)]


def noise_control(voltages, pins, groups, first=0):
    """Per bias point and node: the noise into the node, summed by device group and for flicker alone.

    The files are numbered from bias point first, so that parts of the cycle can run as decks of their own.
    """
    sums = [f"let {name} = " + " + ".join(f"onoise_{member}^2" for member in members)
            for name, members in groups.items()]
    sums += [f"let {name}_flicker = " + " + ".join(f"onoise_{member}_1overf^2" for member in members)
             for name, members in groups.items() if name in FLICKER_GROUPS]
    lines = ["set wr_vecnames", "set wr_singlescale"]
    for point, (levels, pinned) in enumerate(zip(voltages, pins), start=first):
        lines += [f"alter vhold{node} dc={level:.6f}" for node, level in enumerate(levels)]
        lines += [f"alter vpin{index} dc={level:.6f}" for index, level in enumerate(pinned)]
        for node in range(3):
            lines += [f"noise v(s{node}) vhold{node} {NOISE_SWEEP} 1", "setplot previous",
                      "let total = onoise_spectrum^2", *sums,
                      f"wrdata noise_{point}_{node}.txt {' '.join(noise_names(groups))}", "destroy all"]
    return "\n".join(lines)


def noise_deck(header, cells, band, fine, voltages, nodes, pins, groups, first=0):
    # Every other node is pinned at its transient value through a large inductor. At DC the devices
    # then sit exactly at the transient's bias, stack nodes that float on leakage between edges
    # included, and at the analysis frequencies the inductor is open, so the devices' noise is
    # neither shorted nor filtered. From its own zero start, ngspice's operating point of this deck
    # meets singular matrices on the off devices and takes hundreds of iterations.
    return f"""* ring noise: every ring node held at a bias point, current noise into each
{header}
{cells}
.include {ring.ASSEMBLY}

{ring_lines(band, fine)}
{hold_lines(voltages[0])}
{pin_lines(nodes, pins[0])}

* Sparse 1.3, because KLU breaks .noise
.option sparse
.control
{noise_control(voltages, pins, groups, first)}
.endc
.end
"""


class NodeNoise(NamedTuple):
    frequency: np.ndarray
    psd: dict               # name -> (node, bias point, frequency) A^2/Hz


def read_noise(folder, points, groups, first=0):
    """NodeNoise of bias points first to first + points - 1, from their files in folder."""
    names = noise_names(groups)
    frequency = None
    blocks = {name: [[None] * points for _ in range(3)] for name in names}
    for index in range(points):
        point = first + index
        for node in range(3):
            columns = read_columns(Path(folder) / f"noise_{point}_{node}.txt", names)
            if frequency is None:
                frequency = columns["frequency"]
            elif not np.array_equal(frequency, columns["frequency"]):
                raise MeasurementError(f"bias point {point}, node {node}: a different frequency sweep")
            if np.any(columns["total"] < 0):
                raise MeasurementError(f"bias point {point}, node {node}: negative noise power")
            parts = sum(columns[name] for name in groups)
            if np.any(np.abs(parts - columns["total"]) > 1e-3 * columns["total"]):
                raise MeasurementError(f"bias point {point}, node {node}: the device groups do not add up "
                                       "to the node's noise")
            for name in names:
                blocks[name][node][index] = columns[name]
    return NodeNoise(frequency, {name: np.array(blocks[name]) for name in names})


def joined(parts):
    """One NodeNoise from parts over consecutive bias points, in their order."""
    if not parts:
        raise MeasurementError("no part of the noise run to join")
    frequency = parts[0].frequency
    for part in parts[1:]:
        if not np.array_equal(part.frequency, frequency):
            raise MeasurementError("parts of the noise run have different frequency sweeps")
        if set(part.psd) != set(parts[0].psd):
            raise MeasurementError("parts of the noise run have different device groups")
    return NodeNoise(frequency, {name: np.concatenate([part.psd[name] for part in parts], axis=1)
                                 for name in parts[0].psd})


def ring_flat(cells):
    return flatten(cells + "\n" + ring.ASSEMBLY.read_text(),
                   f"Xring x0 x1 x2 {' '.join(ring.ENABLES + ring.BITS)} vdd vss ring\n" + start_code.NODE_LOADS)


class State(NamedTuple):
    data: dict
    nodes: list             # every node the noise run pins
    intercept: float        # first rising crossing of x0
    delays: np.ndarray      # of x0, x1 and x2 behind x0


def ring_state(folder, header, cells, vdd, band, fine, flat, period):
    """The kick run's free-running start again, every node saved, up to 3.2 periods past START."""
    nodes = [node for node in flat.nodes if node not in HELD]
    stop = whole_steps(START + 3.2 * period)
    ngspice.run(folder, state_deck(header, cells, band, fine, nodes, stop), "state", stop)
    data = read_state(Path(folder) / "state.txt", nodes)
    rising = crossings(data["t"], data["x0"], vdd / 2, "rise")
    if rising.size < 1:
        raise MeasurementError("x0 does not rise in the state run")
    delays = node_delays(data, vdd, rising[0], period, stop)
    return State(data, nodes, float(rising[0]), delays)


def ring_noise(folder, header, cells, band, fine, voltages, nodes, pins, groups, first=0):
    """NodeNoise at the given bias points, numbered from first, in one deck."""
    ngspice.run(folder, noise_deck(header, cells, band, fine, voltages, nodes, pins, groups, first), "noise")
    return read_noise(folder, len(voltages), groups, first)


# combination

def timing_rate(sens, instants, delays, psd):
    """PSD of the ring's timing drift rate, 1/Hz: the squared sensitivity times the noise over the cycle.

    psd[k, j] is the current noise into node k at instants[j] (s after x0's rising crossing), A^2/Hz,
    over any frequency axis. Node k is taken as x0 delayed by delays[k], so its sensitivity is x0's
    at instants[j] - delays[k]. The three nodes' samples are samples of one function of that phase,
    so they are merged and integrated over the cycle by the trapezoid rule, and the sum over the
    nodes is three times its mean.

    The noise at each bias point is taken at the offset frequency itself. White noise is so treated
    as cyclostationary, and flicker noise by the rms of the sensitivity over the cycle rather than
    its mean, which overstates its upconversion where rising and falling edges would cancel.
    """
    psd = np.asarray(psd, dtype=float)
    instants = np.asarray(instants, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if psd.ndim != 3 or psd.shape[:2] != (delays.size, instants.size) or psd.shape[2] < 1:
        raise MeasurementError(f"noise of shape {psd.shape} for {delays.size} nodes and {instants.size} instants")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise MeasurementError("the node noise must be finite and positive")
    period = sens.period
    phases = (instants[None, :] - delays[:, None]) % period
    weights = np.interp(phases, sens.phase, sens.per_charge, period=period) ** 2
    values = (weights[:, :, None] * psd).reshape(-1, psd.shape[2])
    phases = phases.ravel()
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    widths = np.diff(np.append(phases, phases[0] + period))
    mean = 0.5 * ((values + np.roll(values, -1, axis=0)) * widths[:, None]).sum(axis=0) / period
    return delays.size * mean


def phase_psd(rate, frequency, carrier):
    """Free-running phase PSD, rad^2/Hz, of a ring whose timing drifts at the given rate PSD."""
    return (carrier / np.asarray(frequency, dtype=float)) ** 2 * rate


def at_edges(frequency, rate, carrier, n=model.N, f_ref=model.F_REF):
    """The free ring's phase PSD read at its edges, rad^2/Hz, as a function of the offset up to n f_ref / 2.

    The function gives (carrier / f)^2 R(f) (x / sin x)^2 with x = pi f / (n f_ref), R being the rate
    PSD at the .noise frequencies. The factor adds the aliases of the edge rate, and it is exact for
    a white rate, whose phase at the edges is a discrete random walk. Above the sweep, which must
    reach half the reference rate, R is held at its last value, where it is white.
    """
    frequency = np.asarray(frequency, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if frequency.ndim != 1 or frequency.shape != rate.shape or frequency.size < 2:
        raise MeasurementError("the rate needs two frequencies or more, a value at each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or not np.all(np.isfinite(rate)) or np.any(rate <= 0):
        raise MeasurementError("the rate's frequencies must rise from above zero and its values be positive")
    if frequency[-1] < f_ref / 2 * (1 - 1e-9):
        raise MeasurementError(f"the rate stops at {frequency[-1]:.3g} Hz, below {f_ref / 2:.3g} Hz")

    def psd(offsets):
        offsets = np.asarray(offsets, dtype=float)
        if np.any(offsets < frequency[0] * (1 - 1e-9)) or np.any(offsets > n * f_ref / 2 * (1 + 1e-9)):
            raise MeasurementError(f"offsets outside {frequency[0]:.3g} to {n * f_ref / 2:.3g} Hz")
        held = np.minimum(offsets, frequency[-1])
        values = np.exp(np.interp(np.log(held), np.log(frequency), np.log(rate)))
        x = np.pi * offsets / (n * f_ref)
        return (carrier / offsets) ** 2 * values * (x / np.sin(x)) ** 2

    return psd


def loglog(frequency, values, grid):
    """values at the grid, interpolated on log scales; the grid must lie inside the frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"noise from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover the grid")
    if np.any(values <= 0):
        raise MeasurementError("noise must be positive to interpolate on a log scale")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def grid(band=model.JITTER_BAND, per_decade=GRID_PER_DECADE):
    """per_decade points a decade from the band's start, and its end."""
    count = math.ceil(per_decade * math.log10(band[1] / band[0]) - 1e-9)
    return np.append(band[0] * 10 ** (np.arange(count) / per_decade), band[1])


def ssb_dbc(s_phase):
    """Single-sideband level in dBc/Hz of a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phase, dtype=float) / 2)


# reference receiver

def receiver_deck(header, cells, vdd, t_ref, stop):
    high = t_ref / 2 - REF_EDGE
    return f"""* reference receiver: transfer curve and the reference's edge at its input
{header}
{cells}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vin in_dc 0 0
Xdc in_dc out_dc vdd vss refrx
Vref ref_src 0 PULSE(0 {{vdd}} 0.2n {REF_EDGE} {REF_EDGE} {high:.6e} {t_ref:.6e})
Rref ref_src ref_in {REF_OHMS}
Xrx ref_in ref_ck vdd vss refrx

.option method=trap reltol={RELTOL}
.control
dc Vin 0 {vdd} 1m
wrdata transfer.txt v(in_dc) v(xdc.r1)
tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e} uic
let tran_end = time[length(time)-1]
print tran_end
wrdata edge.txt v(ref_in)
.endc
.end
"""


def receiver_noise_deck(header, cells, level):
    return f"""* reference receiver at its switching point: input-referred noise
{header}
{cells}

Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vin ref_in 0 dc {level:.6f} ac 1
Xrx ref_in ref_ck vdd vss refrx

.option sparse
.control
set wr_vecnames
set wr_singlescale
noise v(ref_ck) vin {NOISE_SWEEP}
setplot previous
let input = inoise_spectrum^2
wrdata receiver.txt input
.endc
.end
"""


def switching_point(vin, first):
    """Input at which the first inverter's output equals its input, V."""
    difference = np.asarray(first, dtype=float) - np.asarray(vin, dtype=float)
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if index.size != 1:
        raise MeasurementError(f"the receiver's first stage crosses its input {index.size} times")
    k = index[0]
    return float(vin[k] + (vin[k + 1] - vin[k]) * difference[k] / (difference[k] - difference[k + 1]))


def edge_slope(t, v, level):
    """Slope of the first rising crossing of level, V/s, from the samples either side."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if index.size == 0:
        raise MeasurementError(f"no rising crossing of {level:.3f} V")
    k = index[0]
    slope = (v[k + 1] - v[k]) / (t[k + 1] - t[k])
    if slope <= 0:
        raise MeasurementError("the edge does not rise")
    return float(slope)


def receiver_timing(folder, header, cells, vdd, t_ref=1 / model.F_REF):
    """Timing PSD of the receiver's own noise, s^2/Hz, on the .noise frequencies; its switching point and slope.

    The chain's noise is referred to its input (output noise over the squared small-signal gain)
    and divided by the squared slope of the reference there. At mid-rail the chain's static gain is
    in the millions, far above what an edge sees, so its output noise over the output slope would
    overstate the jitter by that ratio.
    """
    folder = Path(folder)
    stop = 0.2e-9 + t_ref / 2
    ngspice.run(folder, receiver_deck(header, cells, vdd, t_ref, stop), "edge", stop)
    transfer = read_wrdata(folder / "transfer.txt", ["vin", "r1"])
    level = switching_point(transfer["vin"], transfer["r1"])
    edge = read_wrdata(folder / "edge.txt", ["ref_in"])
    slope = edge_slope(edge["t"], edge["ref_in"], level)

    ngspice.run(folder / "noise", receiver_noise_deck(header, cells, level), "noise")
    columns = read_columns(folder / "noise" / "receiver.txt", ["input"])
    return columns["frequency"], columns["input"] / slope ** 2, level, slope


def write_table(path, frequency, columns):
    """Offset frequency and SSB phase noise in dBc/Hz by column; a comment line says it is an estimate."""
    names = list(columns)
    lines = [" ".join(["frequency_hz"] + [f"{name}_dbc_hz" for name in names]), f"# {ESTIMATE}"]
    for index, offset in enumerate(frequency):
        lines.append(" ".join([f"{offset:.6e}"] + [f"{columns[name][index]:.3f}" for name in names]))
    Path(path).write_text("\n".join(lines) + "\n")
