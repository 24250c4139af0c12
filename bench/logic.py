#!/usr/bin/env python3
"""Logic bench: tumiclk_ctrl in Icarus against the model's nominal and measured plants, and the Icarus reset test."""

import os
import resource
import subprocess
import sys
import time
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import cosim, misses as listed, model  # noqa: E402
from tumiclk.cosim import CTRL, Start  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

MISSES = ROOT / "tests/logic_misses.txt"
PLANTS = ROOT / "tests/cases"
CORNERS = ("typ", "slow", "fast")

# Nominal plant at typ, from the CI run of commit fa1344b (schematic): the ring bench
BAND0_CODE0 = 4.114e9
BAND15_CODE511 = 10.006e9
FINE_STEP_PCT = 0.0318
FINE_SPAN_PCT = 16.17
OVERLAP = 0.677

# and the loop bench's phase-step run, where samp_ck at dly 16 sits 6.2 ps ahead of the pulse centre.
# We take the pulse centre as the injection's neutral point.
BETA = 0.322
TRIM_STEP = 0.556e-12
SAMPLE_AHEAD = 6.2e-12

F_REF = 400e6
LOCK_LIMIT = 8000
RESIDUAL = 1e-3
OUT_OF_RANGE = 34.3
BALANCE_MOVE = 6
HOME_BAND = 8
MISREAD_NOISE = 0.2e-12

# Two bands whose mid-scale counts over the search's 128 reference cycles lie 3 either side of 128,
# as bands 13 and 14 nearly do at slow. The search keeps the upper band of a tie.
TIE_BAND = 13
TIE_COUNTS = (125, 131)
SEARCH_CYCLES = 128

# ctrl_state codes
SEARCH, TRACK = 1, 2

# CTRL words: enable, nsel in bits 2:1, start, duty_en
ENABLE = 0x01
START = 0x08
DUTY_EN = 0x20


def ctrl_word(n=16, start=False):
    return ENABLE | ((n - 14) << 1) | (START if start else 0) | DUTY_EN


def nominal(n=16, f_ref=F_REF):
    """The plant at typ. Latches and injection take the period of the target at n.

    The span is (f(511) - f(0)) over their mean, as the ring bench gives it, and the band ratio
    follows from the two end figures. The ring is given at band 8, the band the search keeps, as a
    measured plant gives its ring at the band it was measured in.
    """
    top = BAND0_CODE0 * (1 + FINE_SPAN_PCT / 200) / (1 - FINE_SPAN_PCT / 200)
    ratio = (BAND15_CODE511 / top) ** (1 / 15)
    ring = model.Ring(HOME_BAND, (0, 511), (BAND0_CODE0 * ratio ** HOME_BAND, top * ratio ** HOME_BAND), ratio)
    period = 1 / (n * f_ref)
    return model.Params(ring, model.Injection(BETA, period), model.Latches.ideal(period),
                        -SAMPLE_AHEAD - 16 * TRIM_STEP, TRIM_STEP, f_ref=f_ref)


def plant_file(n=16, corner="typ"):
    """The model bench's plant at a corner, measured at N = 16, or at typ at another N."""
    return PLANTS / (f"plant_{corner}.json" if n == 16 else f"plant_{corner}_n{n}.json")


def measured(n=16, f_ref=F_REF, corner="typ"):
    """The plant the model bench measured at a corner and division ratio (tests/cases/plant_*.json).

    The plant is taken at exactly the target period, so the latch instants and the single-pulse
    table are stretched from the period they were measured at, after wrapping, which for a plant
    measured at its own N moves them by a few fs at most.
    """
    path = plant_file(n, corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"no measured plant for N = {n} at {corner}: {error}") from error
    params = cosim.stretched(cosim.params_from_json(text), 1 / (n * f_ref))
    return replace(params, f_ref=f_ref)


def neutral(params, falling=False):
    """e of the rising lock point, or of the falling one: where the pull crosses zero upward nearest
    0, or nearest half a period.

    A measured table need not cross at exactly 0 (-1.6 ps at fast), and the ring settles where the
    pull is zero. Without a table the pull is a sine and the points sit at 0 and half a period.
    """
    injection = params.injection
    centre = injection.period / 2 if falling else 0.0
    if not len(injection.errors):
        return centre
    grid = np.linspace(centre - injection.period / 4, centre + injection.period / 4, 4001)
    pulls = np.array([injection.g(value) for value in grid])
    ups = np.nonzero((pulls[:-1] < 0) & (pulls[1:] >= 0))[0]
    if not ups.size:
        raise MeasurementError(f"the single-pulse table has no {'falling' if falling else 'rising'} lock point")
    index = ups[np.argmin(np.abs(grid[ups] - centre))]
    return grid[index] - pulls[index] * (grid[index + 1] - grid[index]) / (pulls[index + 1] - pulls[index])


def balance(params, falling=False):
    """dly code, with a fraction, at which the x0 latch reading flips with the x0 edge at the
    injection's neutral point, of the rising lock point or of the falling one.

    The flip is where samp_ck meets x0's crossing of the latch threshold, low to high on a rising
    edge and high to low on a falling one, taken in the ring period that puts it nearest the middle
    of the trim. The pair pulls the two lock points unequally and the latch crossings are not half a
    period apart, so the two balances differ by a code or two.
    """
    latches = params.latches
    edge = neutral(params, falling)
    instant = (latches.fall[0] if falling else latches.rise[0]) + edge
    middle = (params.t_off0 + 15.5 * params.trim_step - instant) / latches.period
    crossing = instant + round(middle) * latches.period
    code = (crossing - params.t_off0) / params.trim_step
    below = latches.sample(params.t_off(code - 0.01) - edge)[0]
    above = latches.sample(params.t_off(code + 0.01) - edge)[0]
    if (below, above) != ((1, 0) if falling else (0, 1)):
        raise MeasurementError(f"the x0 latch reads {below} then {above} across dly {code:.2f}, not a "
                               f"{'falling' if falling else 'rising'} flip")
    return code


def on_falling(params, trace):
    """True when the loop ends on the falling lock point, its x0 edge nearer half a period than 0."""
    return bool(abs(trace["error"][-1]) > params.latches.period / 4)


def settled_balance(params, trace):
    """(balance of the lock point the loop ended on, its name)."""
    falling = on_falling(params, trace)
    return balance(params, falling), "falling" if falling else "rising"


def moved(params, codes):
    """The same plant with samp_ck moved so that the balance sits `codes` later in the trim."""
    return replace(params, t_off0=params.t_off0 - codes * params.trim_step)


def out_of_range(params):
    """The same plant with samp_ck moved so that the balance sits past the top of the trim."""
    return moved(params, OUT_OF_RANGE - balance(params))


def check_plant(params):
    """The built ring must give back every ring bench figure, or they were misread."""
    ring = params.ring
    low, high = ring.frequency(0, 0), ring.frequency(0, 511)
    span = (high - low) / ((high + low) / 2) * 100
    step = (ring.frequency(0, 256) / ring.frequency(0, 255) - 1) * 100
    overlap = (high - ring.frequency(1, 0)) / (ring.frequency(1, 511) - ring.frequency(1, 0))
    ends = (low / BAND0_CODE0, ring.frequency(15, 511) / BAND15_CODE511)
    if (max(abs(end - 1) for end in ends) > 1e-9 or abs(span - FINE_SPAN_PCT) > 0.01
            or abs(step / FINE_STEP_PCT - 1) > 0.05 or abs(overlap - OVERLAP) > 0.02):
        raise MeasurementError(f"nominal ring gives a span of {span:.2f}%, a step of {step:.4f}% and an "
                               f"overlap of {overlap:.3f}")


def code_for(params, band, hertz):
    """Fine code, with a fraction, at which the ring runs at hertz in band."""
    codes = np.arange(512)
    frequencies = np.array([params.ring.frequency(band, code) for code in codes])
    if not frequencies[0] <= hertz <= frequencies[-1]:
        raise MeasurementError(f"{hertz / 1e9:.3f} GHz is outside band {band}")
    return float(np.interp(hertz, frequencies, codes))


def residual(params, trace, n=16, cycles=64):
    """Free-running error at the mean code over the last cycles; the sigma-delta repeats within 16."""
    band = int(trace["band"][-1])
    return model.epsilon(params, band, float(np.mean(trace["fine"][-cycles:])), n)


def first(trace, name, value=1, after=0):
    hits = np.nonzero(trace[name][after:] == value)[0]
    return int(hits[0]) + after if hits.size else None


def tied(params, band=TIE_BAND, counts=TIE_COUNTS, n=16):
    """The same plant with band and the one above it measured at counts at mid-scale, each on the
    plant's own fine slope, and every other band by the ratio of the two counts."""
    ring = params.ring
    lines = []
    for offset, count in enumerate(counts):
        scale = count / SEARCH_CYCLES * n * params.f_ref / ring.frequency(ring.band, 256)
        lines.append((band + offset, tuple(ring.codes), tuple(hertz * scale for hertz in ring.hertz)))
    return replace(params, ring=model.Ring(*lines[0], counts[1] / counts[0], (lines[1],)))


def search_sums(trace):
    """{band: the two-window sum the search decided on there}, the count on the last cycle of the
    search's first stay in each band."""
    rows = list(zip(trace["band"], trace["ctrl_state"], trace["count"]))
    sums = {}
    for (band, state, count), (after, state_after, _) in zip(rows, rows[1:]):
        if state == SEARCH and (after != band or state_after != SEARCH) and int(band) not in sums:
            sums[int(band)] = int(count)
    return sums


def locked_start(params, band=None, **changes):
    band = params.ring.band if band is None else band
    code = code_for(params, band, 16 * params.f_ref)
    fine, frac = int(code), min(15, round((code - int(code)) * 16))
    settings = dict(override=True, band=band, fine=fine, frac=frac, dly=round(balance(params)), locked=True)
    return Start(**{**settings, **changes})


# cases

def startup(folder, plant, shift=0):
    params = moved(plant(), shift)
    trace = cosim.run(folder, params, Start(), 12000, until="duty_done", duty=(-3.4, 0.0))
    lock = first(trace, "lock")
    calibrated = first(trace, "cal_done")
    dly = int(trace["dly"][-1])
    eps = residual(params, trace)
    target, edge = settled_balance(params, trace)
    ok = (lock is not None and lock < LOCK_LIMIT and calibrated is not None
          and not trace["cal_end"][-1] and abs(dly - target) <= 1 and abs(eps) < RESIDUAL
          and not np.any(trace["lol"]) and not np.any(trace["err"]) and np.all(trace["lock"][lock:])
          and trace["duty_done"][-1] and not trace["duty_err"][-1])
    return ok, (f"lock at cycle {lock}, band {int(trace['band'][-1])}, calibrated at {calibrated} to dly {dly} "
                f"(balance {target:.2f} at the {edge} edge), cal_end {int(trace['cal_end'][-1])}, residual "
                f"{eps * 100:.4f}%, duty trim {int(trace['up'][-1]) - int(trace['dn'][-1])}")


def band_tie(folder, plant):
    params = tied(plant())
    trace = cosim.run(folder, params, Start(), 12000, until="cal_done", extra=64)
    sums = search_sums(trace)
    read = (sums.get(TIE_BAND), sums.get(TIE_BAND + 1))
    tracking = first(trace, "ctrl_state", TRACK)
    lock = first(trace, "lock")
    calibrated = first(trace, "cal_done")
    dly = int(trace["dly"][-1])
    target, edge = settled_balance(params, trace)
    eps = residual(params, trace)
    ok = (read == TIE_COUNTS and tracking is not None and np.all(trace["band"][tracking:] == TIE_BAND + 1)
          and lock is not None and calibrated is not None and trace["lock"][-1] and not trace["cal_end"][-1]
          and abs(dly - target) <= 1 and abs(eps) < RESIDUAL and not np.any(trace["lol"])
          and not np.any(trace["err"]))
    return ok, (f"bands {TIE_BAND} and {TIE_BAND + 1} read {read[0]} and {read[1]}, search kept band "
                f"{int(trace['band'][tracking]) if tracking is not None else None}, lock at cycle {lock}, "
                f"calibrated at {calibrated} to dly {dly} (balance {target:.2f} at the {edge} edge) in band "
                f"{int(trace['band'][-1])}, cal_end {int(trace['cal_end'][-1])}, residual {eps * 100:.4f}%")


def no_band(folder, f_ref, side):
    params = nominal(f_ref=f_ref)
    trace = cosim.run(folder, params, Start(), 4000, until="err", extra=32)
    ok = bool(trace["err"][-1] and not np.any(trace["inj_en"]) and not trace["lock"][-1]
              and trace["ctrl_state"][-1] == 3)
    return ok, (f"{f_ref / 1e6:.0f} MHz ({side}): err {int(trace['err'][-1])} at cycle {first(trace, 'err')}, "
                f"band {int(trace['band'][-1])}, injection {'never on' if not np.any(trace['inj_en']) else 'on'}")


def half_harmonic(folder, plant):
    params = plant()
    band = params.ring.band
    code = code_for(params, band, 16.5 * F_REF)
    trace = cosim.run(folder, params, Start(override=True, band=band, fine=round(code)), LOCK_LIMIT,
                      until="lock", extra=256)
    lock = first(trace, "lock")
    eps = residual(params, trace)
    sums = trace["count"][130::64]
    ok = (lock is not None and abs(eps) < RESIDUAL and trace["count"][-1] == 128
          and np.all(trace["lock"][lock:]))
    return ok, (f"started at code {round(code)} (16.5 x ref), sums {', '.join(str(int(value)) for value in sums[:4])}, "
                f"lock at cycle {lock}, code {int(trace['fine'][-1])}, residual {eps * 100:.4f}%, "
                f"count {int(trace['count'][-1])}")


def falling_edge(folder, plant):
    params = plant()
    band = params.ring.band
    code = code_for(params, band, 16 * F_REF)
    period = params.ring.period(band, code)
    start = Start(override=True, band=band, fine=round(code), error=0.45 * period)
    trace = cosim.run(folder, params, start, 3000)
    lock = first(trace, "lock")
    tail = slice(-1280, None)
    distance = np.max(period / 2 - np.abs(trace["error"][tail])) / period
    codes = trace["fine"][tail]
    ok = (lock is not None and np.all(trace["lock"][lock:]) and distance < 0.1
          and codes.max() - codes.min() <= 8 and not np.any(trace["lol"]))
    return ok, (f"lock at cycle {lock}, over the last 1280 cycles within {distance:.3f} of a period from the "
                f"falling x0 edge, code {int(codes.min())}..{int(codes.max())}")


def misread(folder, plant):
    params = plant()
    start = locked_start(params)
    trace = cosim.run(folder, params, start, 800)
    t_ref = 1 / F_REF
    place = float(np.nanmean(trace["divider"][-256:]))

    # The divider's own delay centres its edge on the next reference edge, where the simulator's
    # 1 ps grid splits it at 0.5 ps before. A steady fraction repeats every 16 cycles, which would
    # put every window boundary at the same place in the dither, so a little ring noise is added.
    trace = cosim.run(folder, params, start, 64 * 40, divider_delay=t_ref - 0.5e-12 - place,
                      noise=MISREAD_NOISE)
    sums = trace["count"][256::64]
    misreads = int(np.sum((sums == 127) | (sums == 129)))
    codes = trace["fine"][256:]
    ok = (misreads > 0 and np.all(trace["lock"]) and not np.any(trace["lol"])
          and codes.max() - codes.min() <= 4)
    return ok, (f"divider edge {place * 1e12:.1f} ps after the reference edge, moved onto the next one: "
                f"{misreads} of {sums.size} sums read 127 or 129, lock "
                f"{'held' if np.all(trace['lock']) else 'lost'}, code {int(codes.min())}..{int(codes.max())}")


def reference_loss(folder, plant):
    params = plant()
    begin, length = 2500, 200
    trace = cosim.run(folder, params, Start(), 6000, gaps=[(begin, length)])
    late = slice(begin + 40, begin + length)
    dropped = bool(np.all(trace["lock"][late] == 0) and np.all(trace["lol"][late] == 1))
    searched = first(trace, "ctrl_state", 1, begin)
    relock = first(trace, "lock", 1, begin + length)
    ok = (trace["lock"][begin - 1] and dropped and searched is not None and relock is not None
          and np.all(trace["lock"][relock:]) and trace["lol"][-1] and abs(residual(params, trace)) < RESIDUAL)
    return ok, (f"reference stopped for {length} cycles: lock {'dropped' if dropped else 'stayed'} with lol, "
                f"search again at cycle {searched}, lock again {relock - begin - length if relock else None} "
                f"cycles after the return")


def calibration(folder, plant, dly):
    params = plant()
    start = locked_start(params, dly=dly)
    trace = cosim.run(folder, params, start, 12000, writes=[(10, CTRL, ctrl_word(start=True))],
                      until="cal_done", watch_from=200)
    lock = first(trace, "lock", 1, 200)
    done = first(trace, "cal_done", 1, 200)
    final = int(trace["dly"][-1])
    codes = trace["fine"][-1000:]
    target, edge = settled_balance(params, trace)
    ok = (done is not None and not trace["cal_end"][-1] and abs(final - target) <= 1 and trace["lock"][-1])
    return ok, (f"from dly {dly}: lock at cycle {lock}, calibration done at {done}, dly {final} against the "
                f"{edge} edge's balance at {target:.2f}, at_end {int(trace['cal_end'][-1])}, code "
                f"{int(codes.min())}..{int(codes.max())} over the last 1000 cycles")


def calibration_out_of_range(folder, plant):
    params = out_of_range(plant())
    trace = cosim.run(folder, params, Start(), 12000, until="cal_done")
    ok = bool(trace["cal_done"][-1] and trace["cal_end"][-1] and trace["dly"][-1] == 31 and trace["lock"][-1])
    return ok, (f"balance at dly {balance(params):.1f} (falling edge {balance(params, True):.1f}): done "
                f"{int(trace['cal_done'][-1])} at cycle {first(trace, 'cal_done')}, at_end "
                f"{int(trace['cal_end'][-1])}, dly {int(trace['dly'][-1])}, lock {int(trace['lock'][-1])}")


def duty_trim(folder, plant):
    params = plant()
    error, offset = -4.3, 2.6
    trace = cosim.run(folder, params, locked_start(params), 2000, until="duty_done", extra=4,
                      duty=(error, offset))
    code = int(trace["up"][-1]) - int(trace["dn"][-1])
    ok = bool(trace["duty_done"][-1] and not trace["duty_err"][-1] and not trace["chop"][-1]
              and abs(error + code) <= 0.75)
    return ok, (f"duty error {error} codes, comparator offset {offset} codes: settled at code {code}, "
                f"{error + code:+.2f} codes off")


def divide(folder, plant, n):
    params = plant(n=n)
    trace = cosim.run(folder, params, Start(), 12000, writes=[(0, CTRL, ctrl_word(n=n))], until="cal_done")
    lock = first(trace, "lock")
    eps = residual(params, trace, n)
    dly = int(trace["dly"][-1])
    target, edge = settled_balance(params, trace)
    ok = (trace["n"][-1] == n and lock is not None and trace["lock"][-1] and trace["count"][-1] == 128
          and abs(eps) < RESIDUAL and trace["cal_done"][-1] and not trace["cal_end"][-1]
          and abs(dly - target) <= 1)
    return ok, (f"N {int(trace['n'][-1])}: lock at cycle {lock}, band {int(trace['band'][-1])}, "
                f"residual {eps * 100:.4f}%, dly {dly} (balance {target:.2f} at the {edge} edge)")


CASES = [
    ("startup", startup),
    ("band_tie", band_tie),
    ("no_band_low", lambda folder, plant: no_band(folder, 250e6, "below band 0")),
    ("no_band_high", lambda folder, plant: no_band(folder, 650e6, "above band 15")),
    ("half_harmonic", half_harmonic),
    ("falling_edge", falling_edge),
    ("misread", misread),
    ("reference_loss", reference_loss),
    ("calibration_dly0", lambda folder, plant: calibration(folder, plant, 0)),
    ("calibration_dly31", lambda folder, plant: calibration(folder, plant, 31)),
    ("calibration_out_of_range", calibration_out_of_range),
    ("duty_trim", duty_trim),
    ("divide_14", lambda folder, plant: divide(folder, plant, 14)),
    ("divide_15", lambda folder, plant: divide(folder, plant, 15)),
    ("startup_balance_early", lambda folder, plant: startup(folder, plant, -BALANCE_MOVE)),
    ("startup_balance_late", lambda folder, plant: startup(folder, plant, BALANCE_MOVE)),
]

# The nominal plant runs every case but the moved balances, which would put its balance (27.15) past
# the trim. The measured plant of every corner reruns the cases that depend on the injection curve
# and the latch instants, under the same name with _measured and, but at typ, the corner added. The
# band limits and the duty trim do not, and the measured ring covers one band only. The divide cases
# run on the plants measured at N = 14 and 15, at typ only.
NOMINAL_CASES = tuple(name for name, _ in CASES if not name.startswith("startup_balance"))
MEASURED_CASES = ("startup", "half_harmonic", "falling_edge", "misread", "reference_loss", "calibration_dly0",
                  "calibration_dly31", "calibration_out_of_range", "startup_balance_early",
                  "startup_balance_late")
DIVIDE_CASES = ("divide_14", "divide_15")


def all_cases():
    named = dict(CASES)
    cases = [(name, partial(named[name], plant=nominal)) for name in NOMINAL_CASES]
    for corner in CORNERS:
        plant = partial(measured, corner=corner)
        suffix = "_measured" if corner == "typ" else f"_measured_{corner}"
        names = MEASURED_CASES + (DIVIDE_CASES if corner == "typ" else ())
        cases += [(name + suffix, partial(named[name], plant=plant)) for name in names]
    return cases


# reset test

RESET_BENCH = ROOT / "tests/rtl/tb_reset.sv"

# Counts the bits of tb_reset's output vectors that are ever unknown while it runs, next to its own
# checks, which count unknown samples.
RESET_MONITOR = """\
module reset_bits;
    logic [85:0]  search = '0;
    logic [85:0]  override = '0;
    logic [171:0] locked = '0;
    logic [74:0]  wrapper = '0;

    always @(negedge tb_reset.ref_ck or negedge tb_reset.div_ck)
        if (tb_reset.running) begin
            for (int i = 0; i < 86; i++) begin
                if ($isunknown(tb_reset.all_search[i])) search[i] = 1'b1;
                if ($isunknown(tb_reset.all_override[i])) override[i] = 1'b1;
            end
            for (int i = 0; i < 172; i++)
                if ($isunknown(tb_reset.all_locked[i])) locked[i] = 1'b1;
            for (int i = 0; i < 75; i++)
                if ($isunknown(tb_reset.all_wrapper[i])) wrapper[i] = 1'b1;
        end

    final $display("unknown bits %0d", $countones(search) + $countones(override) + $countones(locked) +
                   $countones(wrapper));
endmodule
"""


def reset_sources():
    for line in RESET_BENCH.read_text().splitlines():
        if line.startswith("// sources:"):
            sources = []
            for word in line.split(":", 1)[1].split():
                if word == "core":
                    sources += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                                      if not path.name.endswith("_cosim.sv"))
                else:
                    sources.append(str(ROOT / word))
            return sources
    raise MeasurementError(f"{RESET_BENCH.name} names no sources")


def reset_test(folder):
    """Unknown output bits after reset, and the bench's own failed checks."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    monitor = folder / "reset_bits.sv"
    monitor.write_text(RESET_MONITOR)
    image = folder / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-o", str(image),
                               "-s", "tb_reset", "-s", "reset_bits", str(RESET_BENCH), str(monitor),
                               *reset_sources()], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"tb_reset does not compile:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    lines = result.stdout.splitlines()
    counted = [line for line in lines if line.startswith("unknown bits ")]
    if result.returncode != 0 or "DONE" not in lines or len(counted) != 1:
        raise MeasurementError(f"tb_reset did not finish (exit {result.returncode}):\n{result.stdout[-2000:]}")
    unknown = int(counted[0].split()[-1])
    failed = [line[5:].strip() for line in lines if line.startswith("FAIL:")]
    if unknown == 0 and any("unknown" in check for check in failed):
        raise MeasurementError("tb_reset fails on unknown outputs that the bit count missed")
    return unknown, failed


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_plant(nominal())
    try:
        misses = listed.read(MISSES)
    except MeasurementError as error:
        raise SystemExit(str(error))
    cases = all_cases()
    unknown_names = set(misses) - {name for name, _ in cases}
    if unknown_names:
        raise SystemExit(f"{MISSES}: no such case {sorted(unknown_names)}")

    failures = 0
    for name, case in cases:
        try:
            ok, text = case(folder)
        except MeasurementError as error:
            ok, text = False, f"could not run: {error}".splitlines()[0]
        if name in misses:
            if ok:
                print(f"FAIL {name}: listed as a miss but passes, take it off {MISSES.name}: {text}")
                failures += 1
            else:
                print(f"MISS {name}: {text} (listed: {misses[name]})")
        else:
            print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
            failures += not ok
        sys.stdout.flush()

    try:
        unknown, failed = reset_test(folder / "reset")
    except MeasurementError as error:
        print(f"reset test could not run: {error}")
        return 1
    for check in failed:
        print(f"reset test check failed: {check}")

    cpu = time.process_time() - started + child_cpu()
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
