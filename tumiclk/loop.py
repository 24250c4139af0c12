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

from . import measure, model, phase_step, start_code
from .ngspice import ROOT, corner_header, run
from .waveform import MeasurementError, crossings, read_wrdata

F_REF = 400e6
N = 16
REF_EDGE = 30e-12
STEP = 1e-12
RELTOL = 1e-3
BRIDGE_OHMS = 100
PHASE_ERROR = 20e-12
SETTLED = 1e-12
TAIL = 16
SETTLE_MARGIN = 2

# phase-step run
STEP_CYCLES = 10
TRIM_CODES = 32
NOMINAL_TRIM = 0.56e-12
FREE_SOURCE = 1.15e-9
FIRST_PULSE = 1.0e-9

# Pins whose logic is not in the loop deck: N = 16, duty trim at mid-scale, chopper off
STATIC = {"nsel1": 1, "nsel0": 0,
          "up3": 0, "up2": 0, "up1": 0, "up0": 0, "dn3": 0, "dn2": 0, "dn1": 0, "dn0": 0, "chop": 0}

# d_cosim wrapper vectors, most significant bit first
LOGIC_IN = ["ref_ck_d", "rst_n_d", "div_ck_d", "bb0_d", "bb1_d", "bb2_d", "nsel1", "nsel0"]
FINE = [f"fine{i}_d" for i in range(8, -1, -1)]
LOGIC_OUT = ([f"cen{i}_d" for i in range(14, -1, -1)] + FINE
             + ["inj_en_d"] + [f"dly{i}_d" for i in range(4, -1, -1)] + ["lock", "lol"])
PROBES = ["ref_in", "clk_out", "xtop.x0", *FINE, "lock"]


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
    return f"ref_in clk_out {cen} {' '.join(FINE)} inj_en_d {dly} {static} ref_ck_d div_ck_d bb0_d bb1_d bb2_d dec vdd 0"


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


def place(trajectory, delay, error, earliest):
    """Source edge that puts an edge of the free-running trajectory error after source + delay."""
    intercept, period = trajectory
    index = math.ceil((earliest + delay + error - intercept) / period)
    return intercept + index * period - error - delay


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

    def phase_step(self, band, fine, eps, cycles=STEP_CYCLES, error=PHASE_ERROR, f_ref=F_REF, probes=()):
        """beta, neutral point and samp_ck trim from a phase step at the first pulse, the logic left out.

        probes adds nodes to the step run's saved waveforms.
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

        # The latch's kickback on x0 depends on where samp_ck fires, so the decay runs at the
        # estimated trim code and the second code comes only in the last two cycles.
        estimate = min(max(16 + round((centre - early) / NOMINAL_TRIM), 0), TRIM_CODES - 1)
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
        return PhaseStep(fit.beta, fit.settled, neutral, fit.rms, centre, trim, (estimate, other), dly, result,
                         rising)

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
        edge's neutral delay.
        """
        vdd = self.vdd
        t_ref = 1 / f_ref
        folder = self.folder / name
        parameters = {"OVR_EN": 1, "OVR_BAND": band, "OVR_FINE": fine}
        if locked:
            parameters.update(OVR_FRAC=frac, OVR_LOCKED=1, OVR_DLY=dly)
        if hold:
            parameters["OVR_HOLD"] = 1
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


def model_params(start, step, f_ref=F_REF, n=N, latches=None):
    """model.Params from the start-code search and the phase-step run of this bench.

    The ring's period is linear in the fine code with the search's slope, and the band ratio comes
    from its two mid-scale bands. g has the slope beta that the phase step measured from the same
    20 ps error, and without measured switching instants the latches are taken as equal stage
    delays.
    """
    middle = 256
    base = min((code for band, code in start.table if band == start.band), key=lambda code: abs(code - start.fine))
    hertz = start.table[start.band, base]

    def at(code):
        return hertz * (1 - start.slope * (base - middle)) / (1 - start.slope * (code - middle))

    ratio = start_code.band_ratio(start.table, middle)
    ring = model.Ring(start.band, (base - 32, base + 32), (at(base - 32), at(base + 32)), ratio)
    period = 1 / (n * f_ref)
    latches = model.Latches.ideal(period) if latches is None else latches
    return model.Params(ring, model.Injection.linear(step.beta, period), latches, step.trim.intercept - step.neutral,
                        step.trim.step, step.neutral, f_ref)


def model_calibration(folder, params, cycles=CALIBRATION_CYCLES):
    """The logic on the model's plant from reset, through band search, lock and calibration.

    Returns the trace's last row as a dict: the band, fine code, fraction and dly it settled on.
    """
    from . import cosim

    trace = cosim.run(folder, params, cosim.Start(), cycles, until="cal_done")
    if not trace["cal_done"][-1]:
        raise MeasurementError(f"the model's calibration did not finish in {cycles} reference cycles")
    return {name: int(trace[name][-1]) for name in ("band", "fine", "frac", "dly")}


def model_settling(folder, params, band, fine, frac, dly, start_phase, cycles):
    """e before every pulse of the model's loop from the transistor loop's own start, the logic preset locked."""
    from . import cosim

    start = cosim.Start(override=True, band=band, fine=fine, frac=frac, dly=dly, locked=True, error=start_phase)
    return cosim.run(folder, params, start, cycles)["error"]


def settling_error_pct(model_errors, loop_errors, tail=TAIL):
    """Time for the phase error to fall to 1/e of its start, model against transistors, in % of the latter."""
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
