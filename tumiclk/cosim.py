"""tumiclk_ctrl in Icarus through cocotb, its loops closed around model.Plant."""

import fcntl
import json
import logging
import shutil
import sys
import tempfile
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .model import Injection, Latches, Params, Ring
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TOP = "tumiclk_ctrl"
TEST_MODULE = "tumiclk.cocotb_plant"
CONFIG_VARIABLE = "TUMICLK_COSIM_CONFIG"

# every column of the trace, one value a reference cycle
COLUMNS = ("cycle", "ref", "error", "band", "fine", "frac", "inj_en", "fall", "dly", "n", "bb0", "bb1", "bb2",
           "lock", "lol", "err", "lost", "cal_done", "cal_end", "ctrl_state", "count",
           "chop", "up", "dn", "duty_done", "duty_err", "dec", "divider")

# APB addresses
CTRL, STATUS, CODES, TRIM, COUNT = range(5)


@dataclass(frozen=True)
class Start:
    """How the logic and the plant start.

    With override low the logic starts from reset (band search, tracking, lock, calibration and
    duty trim). With override high the ovr_* inputs carry band, fine, frac, dly, locked, hold and
    the edge polarity fall, and tracking starts at once. error (s) and count place the plant's x0
    edge and divider.
    """
    override: bool = False
    band: int = 8
    fine: int = 256
    frac: int = 0
    dly: int = 16
    locked: bool = False
    hold: bool = False
    fall: bool = False
    error: float = 0.0
    count: int = 0


class Trace(dict):
    """Columns of a run as numpy arrays, keyed by the names in COLUMNS, and the APB reads."""

    def __init__(self, columns, reads=()):
        super().__init__(columns)
        self.reads = [tuple(read) for read in reads]

    @property
    def length(self):
        return len(self["cycle"])


def run(folder, params, start, cycles, *, until=None, extra=0, watch_from=0, writes=(), reads=(), gaps=(),
        duty=None, divider_delay=0.0, reference_steps=(), noise=0.0, seed=1):
    """Run tumiclk_ctrl in Icarus against model.Plant for up to `cycles` reference cycles.

    folder          build folder, made if needed; the logic is compiled there once and reused
    params          model.Params, or its JSON text as params_to_json writes it
    start           Start
    cycles          reference cycles to run
    until           name of a trace column: stop `extra` cycles after the first cycle from
                    watch_from on where it is nonzero
    writes          (cycle, address, data) APB writes, begun at that cycle's reference edge
    reads           (cycle, address) APB reads, begun likewise; the values land in Trace.reads as
                    (cycle, address, data)
    gaps            (cycle, length) spells with the reference stopped: no ref_ck edge, no pulse and
                    no latch update, while the ring runs free and div_ck keeps going
    duty            None, or (error, offset) in trim codes for the duty detector: the buffer's duty
                    error at up = dn = 0, which each code of up - dn raises by one, and the
                    comparator's offset. dec stays low without it.
    divider_delay   s added to every div_ck edge (the divider's own delay)
    reference_steps (cycle, s) timing errors of the reference from that cycle on, passed to
                    Plant.cycle as `reference`; ref_ck itself stays on its grid
    noise, seed     rms of the ring's own timing noise over a reference cycle (s), Gaussian from
                    numpy's default_rng(seed), passed to Plant.cycle as `noise`

    Returns a Trace with a row for every reference cycle from the first edge after reset:

    cycle       index from 0
    ref         1 when ref_ck had its edge this cycle
    error       e before this cycle's pulse, s
    band, fine, frac, n
                codes the ring runs at after this edge (band = ones in cen, n from nsel)
    inj_en, dly, lock, lol, err, lost, cal_done, cal_end, ctrl_state, count, chop, up, dn,
    duty_done, duty_err
                the logic's outputs just after this edge; inj_en and dly act on the next pulse
                and its sample, as the logic's outputs settle after this one
    fall        the edge polarity just after this edge, the one this edge's pulse sees, since
                fall only changes on the falling ref_ck edge
    bb0..bb2    latch bits sampled at this edge, read by the logic at the next one
    dec         the duty decision set after this edge
    divider     last div_ck rise of the cycle as the plant places it, s after this edge, NaN
                without one (the simulator rounds it to 1 ps)

    Raises MeasurementError on a build failure, a failed cocotb test or a missing trace.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = params if isinstance(params, str) else params_to_json(params)
    config = {
        "params": text,
        "start": asdict(start),
        "cycles": int(cycles),
        "until": until,
        "extra": int(extra),
        "watch_from": int(watch_from),
        "writes": [list(map(int, write)) for write in writes],
        "reads": [list(map(int, read)) for read in reads],
        "gaps": [list(map(int, gap)) for gap in gaps],
        "duty": None if duty is None else [float(value) for value in duty],
        "divider_delay": float(divider_delay),
        "reference_steps": [[int(cycle), float(value)] for cycle, value in reference_steps],
        "noise": float(noise),
        "seed": int(seed),
    }
    if until is not None and until not in COLUMNS:
        raise MeasurementError(f"no trace column {until!r} to stop on")

    build = build_logic(folder)
    work = Path(tempfile.mkdtemp(prefix="run", dir=folder))
    config["trace"] = str(work / "trace.json")
    (work / "config.json").write_text(json.dumps(config))

    runner = _runner()
    results = work / "results.xml"
    log = work / "sim.log"
    try:
        with _sys_path(ROOT):
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                        build_dir=build, test_dir=work,
                        results_xml=str(results), log_file=log, timescale=("1ps", "1ps"),
                        extra_env={CONFIG_VARIABLE: str(work / "config.json")})
    except (RuntimeError, SystemExit, OSError) as error:
        raise MeasurementError(f"cocotb run failed ({error}), see {log}:\n{_tail(log)}") from error

    from cocotb_tools.runner import get_results
    try:
        tests, failed = get_results(results)
    except (RuntimeError, OSError) as error:
        raise MeasurementError(f"no cocotb results in {work}:\n{_tail(log)}") from error
    if tests != 1 or failed:
        raise MeasurementError(f"the cocotb test failed, see {log}:\n{_tail(log)}")
    trace = read_trace(config["trace"])
    shutil.rmtree(work, ignore_errors=True)
    return trace


def build_logic(folder):
    """Compile every rtl/*.sv but the d_cosim wrappers in folder/sim_build, once; returns that folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    if not sources:
        raise MeasurementError("no RTL under rtl/")

    # Callers may share a folder, so the compile is serialised and skipped once up to date.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner = _runner()
        try:
            runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                         log_file=folder / "build.log")
        except (RuntimeError, SystemExit, OSError) as error:
            raise MeasurementError(f"Icarus build of {TOP} failed:\n{_tail(folder / 'build.log')}") from error
        if not (build / "sim.vvp").is_file():
            raise MeasurementError(f"Icarus build left no sim.vvp in {build}:\n{_tail(folder / 'build.log')}")
    return build


# params as JSON

def params_to_json(params):
    ring, injection, latches = params.ring, params.injection, params.latches
    return json.dumps({
        "ring": {"band": int(ring.band), "codes": list(map(float, ring.codes)), "hertz": list(map(float, ring.hertz)),
                 "ratio": float(ring.ratio),
                 "others": [{"band": int(band), "codes": list(map(float, codes)), "hertz": list(map(float, hertz))}
                            for band, codes, hertz in ring.others]},
        "injection": {"beta": float(injection.beta), "period": float(injection.period),
                      "errors": list(map(float, injection.errors)), "shifts": list(map(float, injection.shifts))},
        "latches": {"period": float(latches.period), "rise": list(map(float, latches.rise)),
                    "fall": list(map(float, latches.fall))},
        "t_off0": float(params.t_off0),
        "trim_step": float(params.trim_step),
        "neutral": float(params.neutral),
        "f_ref": float(params.f_ref),
    })


def params_from_json(text):
    try:
        data = json.loads(text)
        # a plant written before the ring carried further bands has no others
        others = tuple((int(entry["band"]), tuple(entry["codes"]), tuple(entry["hertz"]))
                       for entry in data["ring"].get("others", ()))
        ring = Ring(int(data["ring"]["band"]), tuple(data["ring"]["codes"]), tuple(data["ring"]["hertz"]),
                    float(data["ring"]["ratio"]), others)
        injection = Injection(float(data["injection"]["beta"]), float(data["injection"]["period"]),
                              tuple(data["injection"]["errors"]), tuple(data["injection"]["shifts"]))
        latches = Latches(float(data["latches"]["period"]), tuple(data["latches"]["rise"]),
                          tuple(data["latches"]["fall"]))
        return Params(ring, injection, latches, float(data["t_off0"]), float(data["trim_step"]),
                      float(data["neutral"]), float(data["f_ref"]))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MeasurementError(f"params JSON not readable: {error!r}") from error


# plants at another division ratio

def wrapped(params):
    """The same plant with every latch instant and t_off0 within half a ring period of x0's crossing.

    A measured instant can come a whole period on (the x0 latch at 156.0 ps for -0.25 ps), which the
    latches read alike at their own period but which a stretch to another period moves by the
    stretch times a period.
    """
    latches = params.latches
    period = latches.period

    def near(value):
        return value - period * round(value / period)

    latches = Latches(period, tuple(near(value) for value in latches.rise),
                      tuple(near(value) for value in latches.fall))
    return replace(params, latches=latches, t_off0=near(params.t_off0))


def stretched(params, period):
    """The plant at another ring period: the single-pulse table and the latch instants scale with it.

    t_off0 and the trim step stay in seconds, because they belong to the pulse path, so the instants
    are wrapped first (wrapped) and only their distance from x0's crossing is stretched.
    """
    if not period > 0:
        raise MeasurementError(f"ring period {period!r} s")
    params = wrapped(params)
    injection, latches = params.injection, params.latches

    # Each table is stretched from its own period, since the pulse runs and the latch runs may have
    # measured the ring a few fs apart.
    scale = period / injection.period
    injection = Injection(injection.beta, period, tuple(value * scale for value in injection.errors),
                          tuple(value * scale for value in injection.shifts))
    scale = period / latches.period
    latches = Latches(period, tuple(value * scale for value in latches.rise),
                      tuple(value * scale for value in latches.fall))
    return replace(params, injection=injection, latches=latches)


# trace

def read_trace(path):
    try:
        data = json.loads(Path(path).read_text())
        columns = {name: np.asarray(data["columns"][name], dtype=float) for name in COLUMNS}
        reads = data["reads"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"no readable trace at {path}: {error!r}") from error
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1 or lengths == {0}:
        raise MeasurementError(f"{path}: columns of lengths {sorted(lengths)}")
    if not np.all(np.isfinite(columns["error"])):
        raise MeasurementError(f"{path}: non-finite phase error")
    return Trace(columns, reads)


# helpers

def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise MeasurementError(f"cocotb is not installed for {sys.executable} ({error})") from error
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)
    return runner


class _sys_path:
    """The runner hands sys.path to the simulator as PYTHONPATH, so the repository must be on it."""

    def __init__(self, path):
        self.path = str(path)
        self.added = False

    def __enter__(self):
        if self.path not in sys.path:
            sys.path.append(self.path)
            self.added = True

    def __exit__(self, *exc):
        if self.added:
            sys.path.remove(self.path)


def _tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


# the code where tracking rests
TRACKED_CYCLES = 64


def tracked_code(trace, tail=TRACKED_CYCLES):
    """(band, fine, frac, dly) from the last tail cycles of a start-up run: the mean code to a sixteenth."""
    if trace.length < tail or not np.any(trace["cal_done"]):
        raise MeasurementError("the start-up run did not finish its calibration")
    last = slice(trace.length - tail, trace.length)
    for name in ("band", "dly"):
        if np.ptp(trace[name][last]) != 0:
            raise MeasurementError(f"{name} still moves after the calibration")
    if not np.all(trace["lock"][last]):
        raise MeasurementError("the logic is out of lock after the calibration")
    code = np.mean(trace["fine"][last] + trace["frac"][last] / 16)
    fine, frac = divmod(int(round(16 * code)), 16)
    return int(trace["band"][-1]), fine, frac, int(trace["dly"][-1])
