"""Top-level decks of the loop bench: start code, phase-step run and the whole transistor loop."""

import math
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import balance, cosim, measure, model, phase_step, start_code
from .ngspice import ROOT, corner_header, run
from .phase_step import RELTOL, place
from .waveform import MeasurementError, crossings, read_wrdata

F_REF = 400e6
N = model.N
REF_EDGE = 30e-12
STEP = 1e-12
BRIDGE_OHMS = 100
PHASE_ERROR = 20e-12
SETTLED = 1e-12
TAIL = 16
SETTLE_MARGIN = 2

# phase-step run
STEP_CYCLES = 10
TRIM_CODES = 32
NOMINAL_TRIM = 0.95e-12
FREE_SOURCE = 1.15e-9
FIRST_PULSE = 1.0e-9

# single pulses
PHASES = 16
FIRST_EDGE = 0.3e-9
EARLIEST_SOURCE = 0.7e-9
PULSE_SETTLE = 2
PULSE_EDGES = 4
PULSE_GUARD = 0.6

# single pulses in one transient
# The reference is seven ring periods and a slip long, so each pulse meets x0 a slip earlier in its
# period than the one before, less what that one pulled. Seven periods just hold the settling and
# the four edges after a pulse and the guard before the next. The slip, a period over the count,
# must outrun the pull on an early edge (4.2 ps at most), or the ring would lock to the reference.
PULSE_PERIODS = 7
PULSE_COUNT = 14
FALL_LAUNCH = 45e-12     # falling reference edge to fall at pulsegen, as from the logic
SENSE_MARGIN = 10e-12
SENSE_SETTLE = 1.5       # ring periods from a pulse to the window that sets the next one's fall

# steps from either side
SIDE_MINIMUM = 2e-12

# Pins whose logic is not in the loop deck: N = 16, duty trim at mid-scale, chopper off
STATIC = {"nsel1": 1, "nsel0": 0,
          "up3": 0, "up2": 0, "up1": 0, "up0": 0, "dn3": 0, "dn2": 0, "dn1": 0, "dn0": 0, "chop": 0}

# d_cosim wrapper vectors, most significant bit first
LOGIC_IN = ["ref_ck_d", "rst_n_d", "div_ck_d", "bb0_d", "bb1_d", "bb2_d", "nsel1", "nsel0"]
FINE = [f"fine{i}_d" for i in range(8, -1, -1)]
LOGIC_OUT = ([f"cen{i}_d" for i in range(14, -1, -1)] + FINE
             + ["inj_en_d", "fall_d"] + [f"dly{i}_d" for i in range(4, -1, -1)] + ["lock"])
# ref_ck, fall and pulsegen's buffered copies show when fall switches the lag load
PROBES = ["ref_in", "clk_out", "xtop.x0", *FINE, "lock", "xtop.ref_ck", "xtop.fall", "xtop.xpulse.an",
          "xtop.xpulse.ap"]


def config_cells(bench="loop"):
    """Leaf cells of a bench as the sign-off configuration lists them; under signoff, its netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    try:
        config = tomllib.loads((ROOT / "signoff/tumiclk.toml").read_text())
        entries = {cell["name"]: cell for cell in config["cell"]}
        names = next(entry for entry in config["bench"] if entry["name"] == bench)["cell"]
        paths = [ROOT / (entries[name].get("schematic") or entries[name]["netlist"]) for name in names]
        return "\n".join(path.read_text() for path in paths)
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot collect the cells of bench {bench}: {error!r}") from error


def top_ports():
    cen = " ".join(f"cen{i}_d" for i in range(14, -1, -1))
    static = " ".join(STATIC)
    dly = " ".join(f"dly{i}_d" for i in range(4, -1, -1))
    return f"ref_in clk_out {cen} {' '.join(FINE)} inj_en_d fall_d {dly} {static} ref_ck_d div_ck_d bb0_d bb1_d bb2_d dec vdd 0"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_logic(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = ROOT / "rtl/tumiclk_cosim.sv"
    declared = set(re.findall(r"parameter\s+[^=;,]*?\b(\w+)\s*=", wrapper.read_text()))
    missing = sorted(set(parameters) - declared)
    if missing:
        raise MeasurementError(f"the logic wrapper has no parameter {', '.join(missing)}")
    # the wrapper goes first so that its timescale covers the rest
    sources = [str(wrapper)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                                      if not path.name.endswith("_cosim.sv"))
    command = ["iverilog", "-g2012", "-o", str(folder / "ctl.vvp"), "-s", "tumiclk_cosim",
               *(f"-Ptumiclk_cosim.{name}={value}" for name, value in parameters.items()), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")


def logic_preset(band, fine, frac, dly, hold=False, locked=True, falling=False):
    """The wrapper's override parameters for a loop started at these codes, on the falling lock point with falling."""
    parameters = {"OVR_EN": 1, "OVR_BAND": band, "OVR_FINE": fine, "OVR_FALL": int(falling)}
    if locked:
        parameters.update(OVR_FRAC=frac, OVR_LOCKED=1, OVR_DLY=dly)
    if hold:
        parameters["OVR_HOLD"] = 1
    return parameters


def trajectory(data, vdd, end, edge="rise"):
    """Line through the free-running edges of x0 from 0.4 ns to end: (intercept, period)."""
    edges = crossings(data["t"], data["x0"], vdd / 2, edge)
    return phase_step.line_fit(edges[(edges > 0.4e-9) & (edges < end)])


def settle_cycle(errors, tail=TAIL, tolerance=SETTLED):
    """First cycle from which every phase error stays within tolerance of the mean of the last tail cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < tail + 1:
        raise MeasurementError(f"{errors.size} cycles, fewer than {tail + 1}")
    final = errors[-tail:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def cycles_to_settle(beta, error=PHASE_ERROR, tolerance=SETTLED):
    return math.ceil(math.log(error / tolerance) / -math.log(1 - beta))


def code_at(data, bits, moment, vdd):
    value = 0
    for name in bits:
        value = 2 * value + int(np.interp(moment, data["t"], data[name]) > vdd / 2)
    return value


def pulse_shift(edges, moment, period, first=FIRST_EDGE, settle=PULSE_SETTLE, guard=PULSE_GUARD):
    """(e, g) of one pulse: the edge train's error against moment before it, and the pulse's correction.

    Lines are fitted through the x0 edges from first to guard periods before moment and from
    settle periods after it. e is the before-line's edge nearest moment, less moment, and g is
    that edge less the after-line's edge nearest it, so a pulse that pulls a late edge earlier
    has g > 0.
    """
    edges = np.asarray(edges, dtype=float)
    lines = []
    for name, inside in (("before", (edges > first) & (edges < moment - guard * period)),
                         ("after", edges > moment + settle * period)):
        intercept, fitted = phase_step.line_fit(edges[inside])
        if abs(fitted / period - 1) > 0.05:
            raise MeasurementError(f"ring period {fitted:.4e} s {name} the pulse, expected about {period:.4e} s")
        lines.append((intercept, fitted))
    (before, before_period), (after, after_period) = lines
    edge = before + round((moment - before) / before_period) * before_period
    moved = after + round((edge - after) / after_period) * after_period
    return edge - moment, edge - moved


class PulsePlan(NamedTuple):
    source: float             # first reference edge, s
    t_ref: float              # reference period of the deck, s
    moments: np.ndarray       # each pulse at the neutral point, s
    fall: bool                # edge polarity of the first pulse
    sensing: phase_step.FallSensing
    stop: float


def pulse_plan(trajectory, neutral, count=PULSE_COUNT, periods=PULSE_PERIODS):
    """Reference and fall sensing of count single pulses in one transient.

    The first pulse meets the free-running trajectory's rising edge a quarter period early, less
    half a slip, and each later one a slip earlier in the ring's period, less what the pulses
    before it pulled. fall for a pulse is read from x0 between the one before it and the falling
    reference edge that launches it: the window is the half period around the pulse's moment,
    carried back a whole number of ring periods.
    """
    period = trajectory[1]
    if count < 4 or not period > 0:
        raise MeasurementError(f"{count} pulses on a ring period of {period} s")
    slip = period / count
    t_ref = periods * period + slip
    error = -period / 4 + slip / 2
    source = place(trajectory, neutral, error, EARLIEST_SOURCE)
    while source + neutral - PULSE_GUARD * period - FIRST_EDGE < 3.2 * period:
        source += period
    sources = source + t_ref * np.arange(count)
    moments = sources + neutral

    launches = sources[:-1] + t_ref / 2 + FALL_LAUNCH
    back = np.ceil((moments[1:] + period / 4 + 2 * SENSE_MARGIN - launches) / period)
    centres = moments[1:] - back * period
    if np.any(centres - period / 4 < moments[:-1] + SENSE_SETTLE * period):
        raise MeasurementError(f"the neutral point {neutral * 1e12:.1f} ps leaves no settled x0 edge to set fall "
                               "from before the falling reference edge")
    windows = tuple(zip(centres - period / 4, centres + period / 4))
    sensing = phase_step.FallSensing(windows, tuple(centres + period / 4 + SENSE_MARGIN), tuple(launches))
    stop = moments[-1] + (PULSE_SETTLE + PULSE_EDGES + 0.5) * period
    return PulsePlan(source, t_ref, moments, abs(error) > period / 4, sensing, stop)


def pulse_train(edges, moments, period, first=FIRST_EDGE, settle=PULSE_SETTLE, guard=PULSE_GUARD):
    """(e, g) of every pulse of a train, each read as pulse_shift reads a pulse of its own.

    A pulse's lines take x0's edges from settle periods after the pulse before it to guard
    periods before the pulse after it, and at least PULSE_EDGES of them after the pulse.
    """
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.ndim != 1 or moments.size == 0 or np.any(np.diff(moments) < (settle + guard + 3) * period):
        raise MeasurementError("the pulses of a train must come in order, each with three free periods or more")
    points = []
    for index, moment in enumerate(moments):
        begin = first if index == 0 else moments[index - 1] + settle * period
        end = moments[index + 1] - guard * period if index + 1 < moments.size else np.inf
        inside = edges[(edges > begin) & (edges < end)]
        after = np.count_nonzero(inside > moment + settle * period)
        if after < PULSE_EDGES:
            raise MeasurementError(f"{after} x0 edges after pulse {index}, need {PULSE_EDGES}")
        points.append(pulse_shift(inside, moment, period, first=begin, settle=settle, guard=guard))
    return points


def polarity_held(error, fall, period):
    """Whether fall is the edge polarity the logic holds at e: high where |e| is over a quarter period."""
    return (abs(error) > period / 4) == bool(fall)


def polarity_kept(points, falls, period):
    """The points whose pulse had fall as the logic would hold it."""
    if len(points) != len(falls):
        raise MeasurementError(f"{len(points)} pulses and {len(falls)} edge polarities")
    return [point for point, fall in zip(points, falls) if polarity_held(point[0], fall, period)]


def fall_levels(data, moments, launches, vdd, settle=0.1e-9, window=60e-12):
    """fall at each pulse moment, checked to switch only just after a launch."""
    if "fall" not in data:
        raise MeasurementError("the run has no fall waveform")
    found = crossings(data["t"], data["fall"], vdd / 2, "both")
    launches = np.asarray(launches, dtype=float)
    for moment in found[found > settle]:
        if not np.any((moment > launches) & (moment < launches + window)):
            raise MeasurementError(f"fall crosses at {moment * 1e9:.4f} ns, away from every launch")
    return [bool(np.interp(moment, data["t"], data["fall"]) > vdd / 2) for moment in moments]


def injection_table(points, period):
    """Errors and shifts of the single pulses, sorted by error within half a period either way."""
    if len(points) < 4:
        raise MeasurementError(f"{len(points)} single pulses, need four or more")
    errors = np.array([point[0] for point in points], dtype=float)
    shifts = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(shifts))):
        raise MeasurementError("non-finite single-pulse result")
    errors = np.mod(errors + period / 2, period) - period / 2
    order = np.argsort(errors)
    errors, shifts = errors[order], shifts[order]
    gaps = np.diff(np.concatenate([errors, [errors[0] + period]]))
    if gaps.max() > 2.5 * period / len(points):
        raise MeasurementError(f"the single pulses leave a gap of {gaps.max() * 1e12:.1f} ps in the ring period")
    return tuple(errors), tuple(shifts)


def anchored_beta(arrivals, rest):
    """beta of a phase step onto a known rest point, s after the source edge like the arrivals.

    Least squares of d[k+1] - rest = (1 - beta) (d[k] - rest) over the whole run, so a pull that
    saturates far from lock reads as the run's mean ratio rather than bending a one-pole fit's
    own rest point away.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or arrivals.size < 3:
        raise MeasurementError(f"{arrivals.size} arrivals, need three or more")
    if not (np.all(np.isfinite(arrivals)) and math.isfinite(rest)):
        raise MeasurementError("non-finite arrival or rest point")
    before, after = arrivals[:-1] - rest, arrivals[1:] - rest
    if abs(before[0]) < SIDE_MINIMUM:
        raise MeasurementError(f"the step starts {abs(before[0]) * 1e12:.2f} ps from rest, too small for a beta")
    ratio = float(before @ after / (before @ before))
    if not 0 < ratio < 1:
        raise MeasurementError(f"the phase does not decay onto {rest * 1e12:.2f} ps (ratio {ratio:.3f} a cycle)")
    return 1 - ratio


def measured_pulse(bench, *args):
    """Bench.single_pulse with the CPU of its simulation, for a worker process that runs nothing else."""
    before = child_cpu()
    point = bench.single_pulse(*args)
    return point, child_cpu() - before


def code_drift(table, fine, frac, tail=TAIL):
    """Mean fine code over the last tail cycles of a loop run, less its start code fine + frac / 16.

    table holds a row a reference cycle and one more at the run's end, which is left out.
    """
    codes = np.array([row[3] for row in table[:-1]], dtype=float)
    if codes.size < tail:
        raise MeasurementError(f"{codes.size} cycles in the loop run, fewer than {tail}")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("non-finite fine code in the loop run")
    return float(codes[-tail:].mean() - (fine + frac / 16))


class PhaseStep(NamedTuple):
    beta: float
    settled: float       # rest of the x0 edge, s after the source edge
    neutral: float       # the same with the start code's drift taken out
    rms: float
    centre: float        # injection pulse centre, s after the source edge
    trim: phase_step.Trim
    codes: tuple         # the two dly codes measured
    dly: int
    run: phase_step.Run = None        # the step run, with any extra probes
    trajectory: tuple = None          # free-running x0 rising edges: (intercept, period)
    balance: float = None             # dly code where bb0 flips at the rising lock point, at the neutral point
    falling: tuple = None             # free-running x0 falling edges: (intercept, period)
    rising_balance: object = None     # the balance.Balance behind balance, with its x0 edge where kept


class LoopRun(NamedTuple):
    table: list          # (cycle, time s, phase error s, fine, lock) a reference cycle
    lock_error: float
    spur: measure.Spur
    dj: float
    power: float
    start_phase: float
    settle: int
    lock: int
    cpu: float
    method: str


class Bench:
    def __init__(self, folder, vdd, header=None, cells=None, step=STEP, method="trap"):
        self.folder = Path(folder)
        self.vdd = vdd
        self.header = corner_header() if header is None else header
        self.cells = config_cells() if cells is None else cells
        self.step = step
        self.method = method

    def start_code(self, f_ref=F_REF):
        return start_code.search(self.folder / "start", N * f_ref, self.header, self.cells, 1 / f_ref, self.step)

    def frequencies(self, settings, name="codes", f_ref=F_REF):
        """{(band, code): Hz} of the ring with its top-level loads, a reference cycle a setting."""
        return start_code.stepped(self.folder / name, settings, 0.3e-9, 1 / f_ref, self.header, self.cells,
                                  1 / f_ref, self.step)

    def side_step(self, band, fine, step, error, cycles=STEP_CYCLES, f_ref=F_REF, name="side"):
        """Arrivals before each pulse from a phase step of error against the rest point of step.

        step is the PhaseStep run at the same code, whose free-running trajectory places the
        first pulse and whose first trim code is held through the run.
        """
        t_ref = 1 / f_ref
        source = place(step.trajectory, step.settled, error, FIRST_PULSE)
        result = phase_step.simulate(self.folder / name, self.header, self.cells, self.vdd, band, fine, source, cycles,
                                     [step.codes[0]] * cycles, step=self.step, method=self.method, reltol=RELTOL,
                                     t_ref=t_ref)
        edges = crossings(result.data["t"], result.data["x0"], self.vdd / 2, "rise")
        arrivals = phase_step.arrivals(edges, result.sources, step.centre, step.trajectory[1])
        lines = ["cycle arrival_ps"] + [f"{k} {arrival * 1e12:.3f}" for k, arrival in enumerate(arrivals)]
        (self.folder / name / "cycles.txt").write_text("\n".join(lines) + "\n")
        return arrivals

    def single_pulse(self, band, fine, dly, trajectory, neutral, index, phases=PHASES, f_ref=F_REF):
        """(e, g) of one pulse in a deck of its own, index of phases ring periods from the neutral point.

        trajectory is a phase-step run's free-running line of x0 rising edges (intercept, period).
        fall is set as the logic holds it once the ring rests there: where the pulse is nearer a
        falling x0 edge than a rising one.
        """
        period = trajectory[1]
        error = (index / phases - 0.5) * period
        source = place(trajectory, neutral, error, EARLIEST_SOURCE)
        # the line before the pulse needs three periods of edges, which 0.7 ns leaves at 6.4 GHz
        # only for some phases and at 5.6 GHz for none
        while source + neutral - PULSE_GUARD * period - FIRST_EDGE < 3.2 * period:
            source += period
        moment = source + neutral
        stop = moment + (PULSE_SETTLE + PULSE_EDGES + 0.5) * period
        result = phase_step.simulate(self.folder / f"pulse{index:02d}", self.header, self.cells, self.vdd, band,
                                     fine, source, 1, [dly], stop=stop, step=self.step, method=self.method,
                                     reltol=RELTOL, t_ref=1 / f_ref, fall=abs(error) > period / 4)
        edges = crossings(result.data["t"], result.data["x0"], self.vdd / 2, "rise")
        return pulse_shift(edges, moment, period)

    def single_pulses(self, band, fine, dly, trajectory, neutral, count=PULSE_COUNT):
        """(e, g) of count single pulses from one transient, the ring slipping through a period between them.

        trajectory is a phase-step run's free-running line of x0 rising edges (intercept, period).
        The deck sets fall from x0 before each pulse, and a pulse whose measured e shows the
        other polarity is dropped. Every pulse's e, g and fall go to pulses.txt.
        """
        period = trajectory[1]
        plan = pulse_plan(trajectory, neutral, count)
        folder = self.folder / "pulses"
        result = phase_step.simulate(folder, self.header, self.cells, self.vdd, band, fine, plan.source, count, [dly],
                                     probes=["fall"], stop=plan.stop, step=self.step, method=self.method,
                                     reltol=RELTOL, t_ref=plan.t_ref, fall=plan.fall, fall_sensing=plan.sensing)
        falls = fall_levels(result.data, plan.moments, plan.sensing.launches, self.vdd)
        edges = crossings(result.data["t"], result.data["x0"], self.vdd / 2, "rise")
        points = pulse_train(edges, plan.moments, period)
        kept = polarity_kept(points, falls, period)
        lines = ["pulse time_ns error_ps shift_ps fall kept"]
        lines += [f"{k} {moment * 1e9:.4f} {e * 1e12:.3f} {g * 1e12:.3f} {int(fall)} "
                  f"{int(polarity_held(e, fall, period))}"
                  for k, (moment, (e, g), fall) in enumerate(zip(plan.moments, points, falls))]
        (folder / "pulses.txt").write_text("\n".join(lines) + "\n")
        return kept

    def phase_step(self, band, fine, eps, cycles=STEP_CYCLES, error=PHASE_ERROR, f_ref=F_REF, probes=(),
                   with_balance=True, keep_edge=False):
        """beta, neutral point and samp_ck trim from a phase step at the first pulse, the logic left out.

        probes adds nodes to the step run's saved waveforms. with_balance adds a second run for the
        latch balance at the rising lock point, and keep_edge keeps its x0 edge for the seeds.
        """
        t_ref = 1 / f_ref
        options = dict(step=self.step, method=self.method, reltol=RELTOL, t_ref=t_ref)
        vdd = self.vdd

        # trajectory, pulse centre and samp_ck at code 16, injection from one late pulse
        free = phase_step.simulate(self.folder / "free", self.header, self.cells, vdd, band, fine, FREE_SOURCE, 1,
                                   [16], stop=FREE_SOURCE + 0.3e-9, **options)
        centre = phase_step.pulse_centres(free.data, free.sources, vdd, t_ref)[0]
        early = phase_step.sample_delays(free.data, free.sources, vdd, t_ref)[0]
        end = FREE_SOURCE + centre - 0.1e-9
        rising = trajectory(free.data, vdd, end)
        falling = trajectory(free.data, vdd, end, "fall")

        # The latch's kickback on x0 depends on where samp_ck fires, so the decay runs near the
        # code where the latch balances an edge at the pulse centre, and the second code comes
        # only in the last two cycles.
        lead = centre - balance.DECISION_DELAY - early
        estimate = min(max(16 + round(lead / NOMINAL_TRIM), 0), TRIM_CODES - 1)
        other = estimate - 8 if estimate >= 16 else estimate + 8
        codes = [estimate] * (cycles - 2) + [other] * 2
        source = place(rising, centre, error, FIRST_PULSE)
        result = phase_step.simulate(self.folder / "step", self.header, self.cells, vdd, band, fine, source,
                                     cycles, codes, probes=probes, **options)
        edges = crossings(result.data["t"], result.data["x0"], vdd / 2, "rise")
        arrivals = phase_step.arrivals(edges, result.sources, centre, rising[1])
        fit = phase_step.decay(arrivals[:cycles - 1])
        neutral = phase_step.neutral(fit.settled, eps, fit.beta, t_ref)
        samples = phase_step.sample_delays(result.data, result.sources, vdd, t_ref)
        trim = phase_step.trim_line([estimate, other], [samples[cycles - 3], samples[cycles - 1]])
        dly = phase_step.trim_code(trim, neutral, TRIM_CODES)

        lines = ["cycle time_ns arrival_ps dly samp_ps"]
        lines += [f"{k} {result.sources[k] * 1e9:.4f} {arrivals[k] * 1e12:.3f} {codes[k]} {samples[k] * 1e12:.3f}"
                  for k in range(cycles)]
        (self.folder / "step" / "cycles.txt").write_text("\n".join(lines) + "\n")
        step = PhaseStep(fit.beta, fit.settled, neutral, fit.rms, centre, trim, (estimate, other), dly, result,
                         rising, falling=falling)
        if not with_balance:
            return step
        found = balance.of_step(self, step, band, fine, eps, t_ref=t_ref, keep_edge=keep_edge)
        return step._replace(balance=found.code, rising_balance=found)

    def deck(self, source, stop, f_ref, method, logic):
        vdd = self.vdd
        t_ref = 1 / f_ref
        # tie-offs through 1 kOhm, like any other source in the bench
        static = "\n".join(f"V{name} {name}_src 0 {vdd if level else 0}\nR{name} {name}_src {name} 1k"
                           for name, level in STATIC.items())
        ins = " ".join(f"{name}_dig" for name in LOGIC_IN)
        outs = " ".join(f"{name}_dig" for name in LOGIC_OUT)
        ic = " ".join(f"v(xtop.{node})={level * vdd:.6f}" for node, level in phase_step.RING_IC.items())
        high = t_ref / 2 - REF_EDGE
        # Each bridge output reaches its kit buffer through a driver's resistance. Straight onto
        # the gate, the bridge's ideal source stalled trap integration at the slow process
        # ("timestep too small" on the bridge's branch current).
        drivers = "\n".join(f"Rdrv_{name} {name}_drv {name} {BRIDGE_OHMS}" for name in LOGIC_OUT)
        return f"""* tumiclk closed loop
{self.header}
{self.cells}
.include {ROOT}/spice/ring.sp
.include {ROOT}/spice/tumiclk.sp

Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {source:.6e} {REF_EDGE} {REF_EDGE} {high:.6e} {t_ref:.6e})
Rref ref_src ref_in 100
Xtop {top_ports()} tumiclk
Cload clk_out 0 20f
{static}

* logic in Icarus, bridges with 10 ps edges
Vrst rst_n_d 0 PWL(0 0 100p 0 110p {vdd})
Aadc [{" ".join(LOGIC_IN)}] [{ins}] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
Actl [{ins}] [{outs}] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["{logic}"] delay=20p
Adac [{outs}] [{" ".join(f"{name}_drv" for name in LOGIC_OUT)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
{drivers}

.ic {ic}
.save {" ".join(f"v({name})" for name in PROBES)} i(Vdd)
.option method={method} reltol={RELTOL}
.tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata probes.txt {" ".join(f"v({name})" for name in PROBES)} i(Vdd)
.endc
.end
"""

    def loop(self, band, fine, frac, dly, step, cycles, f_ref=F_REF, hold=False, locked=True, falling=False,
             error=PHASE_ERROR, name="loop"):
        """The whole top level from a phase error against the neutral point, logic preset by the override.

        step is the PhaseStep of this band and fine code, for the neutral point. With falling, x0's
        falling edge starts near the falling-edge lock point, which we take to share the rising
        edge's neutral delay, and the logic's edge polarity is preset to it.
        """
        vdd = self.vdd
        t_ref = 1 / f_ref
        folder = self.folder / name
        parameters = logic_preset(band, fine, frac, dly, hold, locked, falling)
        compile_logic(folder, parameters)

        logic = folder / "ctl.vvp"
        edge = "fall" if falling else "rise"
        method = self.method

        # The top level leaves its initial condition a little differently from the phase-step
        # deck, so x0's trajectory comes from a free-running run of the top level itself.
        free = folder / "free"
        stop = FIRST_PULSE + 0.3e-9
        run(free, self.deck(10e-9, stop, f_ref, method, logic), stop_time=stop)
        data = read_wrdata(free / "probes.txt", PROBES + ["i"])
        data["x0"] = data["xtop.x0"]
        path = trajectory(data, vdd, stop, edge)

        source = place(path, step.neutral, error, FIRST_PULSE)
        stop = source + cycles * t_ref + 0.2e-9
        before = child_cpu()
        run(folder, self.deck(source, stop, f_ref, method, logic), stop_time=stop)
        cpu = child_cpu() - before

        data = read_wrdata(folder / "probes.txt", PROBES + ["i"])
        sources = source + t_ref * np.arange(cycles + 1)
        ref = crossings(data["t"], data["ref_in"], vdd / 2, "rise")
        out = crossings(data["t"], data["clk_out"], vdd / 2, "rise")
        if ref.size != cycles + 1:
            raise MeasurementError(f"{ref.size} reference edges in the loop run, expected {cycles + 1}")
        x0 = crossings(data["t"], data["xtop.x0"], vdd / 2, edge)
        errors = phase_step.arrivals(x0, sources, step.neutral, t_ref / N) - step.neutral
        table = [(k, sources[k], errors[k], code_at(data, FINE, sources[k] + t_ref / 2, vdd),
                  code_at(data, ["lock"], sources[k] + t_ref / 2, vdd)) for k in range(cycles)]
        table.append((cycles, sources[cycles], errors[cycles], code_at(data, FINE, stop, vdd),
                      code_at(data, ["lock"], stop, vdd)))
        write_table(folder / "cycles.txt", table)

        return LoopRun(table,
                       measure.lock_error_pp(out, ref, N, last_cycles=TAIL),
                       measure.spur_dbc(out, ref, N, last_cycles=TAIL),
                       measure.deterministic_jitter_pp(out, ref, N, last_cycles=TAIL),
                       measure.average_power(data["t"], data["i"], vdd, ref[-TAIL - 1], ref[-1]),
                       float(errors[0]), settle_cycle(errors), table[-1][4], cpu, method)


# the model on the loop bench's own measurements

CALIBRATION_CYCLES = 20000


def model_params(start, step, f_ref=F_REF, n=N, latches=None, injection=None):
    """model.Params from the start-code search and the phase-step run of this bench.

    The ring is the search's table of the bands measured near the target (start_code.model_ring).
    Without a measured injection, g has the slope beta of the phase step. Without measured
    switching instants the latches are taken as equal stage delays.
    """
    balance = getattr(step, "balance", None)
    if balance is None or not math.isfinite(balance):
        raise MeasurementError(f"the phase-step run gave no latch balance ({balance!r}), so the model "
                               "has no sampling offset")
    ring = start_code.model_ring(start)
    period = 1 / (n * f_ref)
    latches = model.Latches.ideal(period) if latches is None else latches
    injection = model.Injection.linear(step.beta, period) if injection is None else injection

    # The model's latch must balance at the dly code where the transistor latch does, with the
    # edge at the neutral point, so samp_ck reaches x0's crossing exactly at that code.
    t_off0 = latches.rise[0] - balance * step.trim.step
    return model.Params(ring, injection, latches, t_off0, step.trim.step, step.neutral, f_ref)


def model_calibration(folder, params, band=None, cycles=CALIBRATION_CYCLES):
    """The logic on the model's plant from reset, through band search, lock and calibration.

    Returns the code where tracking rests after the calibration, as a dict of band, fine, frac
    and dly. With band given, the band the phase step ran in, a calibration resting in another
    band fails, since the transistor runs at the tracked code would leave the measured plant.
    """
    trace = cosim.run(folder, params, cosim.Start(), cycles, until="cal_done", extra=cosim.TRACKED_CYCLES)
    if not trace["cal_done"][-1]:
        raise MeasurementError(f"the model's calibration did not finish in {cycles} reference cycles")
    code = dict(zip(("band", "fine", "frac", "dly"), cosim.tracked_code(trace, cosim.TRACKED_CYCLES)))
    if band is not None and code["band"] != band:
        raise MeasurementError(f"the model's calibration rests in band {code['band']}, and the phase step ran in "
                               f"band {band}")
    return code


def print_code(code):
    """The tracked code as the benches print it: band, fine, frac and dly."""
    for name in ("band", "fine", "frac", "dly"):
        print(f"{name} = {code[name]}", flush=True)


def model_settling(folder, params, band, fine, frac, dly, start_phase, cycles, falling=False):
    """e before every pulse of the model's loop from the transistor loop's own start, the logic preset locked."""
    start = cosim.Start(override=True, band=band, fine=fine, frac=frac, dly=dly, locked=True, fall=falling,
                        error=start_phase)
    return cosim.run(folder, params, start, cycles)["error"]


def settling_error_pct(model_errors, loop_errors, tail=TAIL):
    """Settling time constants, each trajectory against its own final value, model against transistors.

    In % of the transistors' time constant.
    """
    loop_time = model.settling_time(loop_errors, tail)
    return abs(model.settling_time(model_errors, tail) - loop_time) / loop_time * 100


def write_table(path, table):
    lines = ["cycle time_ns phase_ps fine lock"]
    lines += [f"{k} {moment * 1e9:.4f} {error * 1e12:.3f} {fine} {lock}" for k, moment, error, fine, lock in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Columns of a loop run's cycle table: cycle, time in s, phase error in s, fine code, lock."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows or rows[0].split() != ["cycle", "time_ns", "phase_ps", "fine", "lock"]:
        raise MeasurementError(f"{path}: not a cycle table")
    try:
        values = np.array([[float(field) for field in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 5:
        raise MeasurementError(f"{path}: expected five columns and two rows or more")
    return {"cycle": values[:, 0].astype(int), "time": values[:, 1] * 1e-9, "phase": values[:, 2] * 1e-12,
            "fine": values[:, 3].astype(int), "lock": values[:, 4].astype(int)}
