"""Kick development bench: the free-running ring's phase step at each fine-code change."""

import argparse
import sys
from pathlib import Path

import numpy as np

from common import CORNERS, ROOT, crossings, header, ngspice, read_wrdata, spice_files, vdd_of
from finebits_dev import BITS, code_sources, line_bit, path_lines, step_times, switch_delays
from tumiclk import ring, start_code
from tumiclk.kit import kit_cells
from tumiclk.waveform import MeasurementError

BAND = 13
SETTLE = 1.2e-9
HOLD = 2.5e-9
STEP = 1e-12
GUARD = 0.25e-9
BRIDGE_OHMS = 100
# x0, and the lines of bits 8, 7 and 0 in bank 0
LINES = {f"x0_b{k}": f"v(xring.xbank0.b{k})" for k in (8, 7, 0)}
PROBES = {"x0": "v(x0)", **LINES}
CELLS = ["ringstage", "finebank", "finedrv", "injpair", "prescdummy", "outbufdummy", "strongarm"]


def deck(corner, codes, band=BAND):
    """The ring with the top level's node loads and fine path, codes stepped in one transient."""
    vdd = vdd_of(corner)
    stop = SETTLE + (len(codes) - 1) * HOLD
    enables = [f"Ven{k} cen{k} 0 {{{1 if k < band else 0}*vdd}}" for k in range(15)]
    cens = " ".join(f"cen{k}" for k in range(14, -1, -1))
    fines = " ".join(f"fine{k}" for k in BITS)
    return "\n".join([
        "* ring with the fine path, fine code stepped",
        header(corner),
        spice_files(*CELLS),
        kit_cells(["BUFx2_ASAP7_75t_R"]),
        f".include {ring.ASSEMBLY}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *enables,
        code_sources(codes, vdd, HOLD, SETTLE, BRIDGE_OHMS),
        *path_lines(True),
        *[f"Cw_fine{k} fine{k} vss {{cwire}}" for k in BITS],
        f"Xring x0 x1 x2 {cens} {fines} vdd vss ring",
        start_code.loads(),
        ".ic v(x0)=0 v(x1)={vdd} v(x2)={vdd/2}",
        ".option method=trap reltol=1e-4",
        f".tran {STEP} {stop:.6e} 0 {STEP} uic",
        ".control",
        "run",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        "set numdgt=15",
        f"wrdata wave.txt {' '.join(PROBES.values())}",
        ".endc",
        ".end",
        "",
    ]), stop


def kicks(edges, switches, guard=GUARD):
    """Phase step of an edge train at every switch, positive when the edges fall later.

    Each stretch between switches, less guard seconds after its switch, gets its own straight
    line through edge time against edge count. A step is the phase the later line has lost
    against the earlier one at the switch, in seconds, so a change of frequency alone reads zero.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must be finite and increasing")
    bounds = [edges[0]] + list(switches) + [edges[-1] + 1e-15]
    fits = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        start = begin if begin == edges[0] else begin + guard
        index = np.nonzero((edges >= start) & (edges < end))[0]
        if index.size < 4:
            raise MeasurementError(f"only {index.size} edges between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        fits.append(np.polyfit(index, edges[index], 1))
    steps = []
    for number, when in enumerate(switches):
        before, after = fits[number], fits[number + 1]
        count_before = (when - before[1]) / before[0]
        count_after = (when - after[1]) / after[0]
        steps.append((count_before - count_after) * after[0])
    return np.array(steps), np.array([fit[0] for fit in fits])


def simulate(work, corner, codes, tag):
    folder = Path(work) / f"{tag}_{corner}"
    text, stop = deck(corner, codes)
    ngspice.run(folder, text, "kick", stop)
    data = read_wrdata(folder / "wave.txt", list(PROBES))
    edges = crossings(data["t"], data["x0"], vdd_of(corner) / 2, "rise")
    return edges[edges > SETTLE / 2], data


def line_lag(data, codes, switches, vdd):
    """At every switch, the mean mid-rail delay of the falling bank lines minus that of the rising ones."""
    lines = {name: data[name] for name in LINES}
    lags = []
    for index, when in enumerate(switches):
        delays = switch_delays(data["t"], lines, codes[index], codes[index + 1], when, vdd, 0.8 * HOLD)
        # a line is the complement of its bit
        falling = [value for name, value in delays.items() if (codes[index + 1] >> line_bit(name)) & 1]
        rising = [value for name, value in delays.items() if not (codes[index + 1] >> line_bit(name)) & 1]
        if not falling or not rising:
            raise MeasurementError(f"no probed lines move against each other from {codes[index]} to {codes[index + 1]}")
        lags.append(np.mean(falling) - np.mean(rising))
    return np.array(lags)


def switch_phases(edges, switches):
    """Where each switch falls in the x0 cycle, 0 at a rising x0 edge."""
    phases = []
    for when in switches:
        index = np.searchsorted(edges, when)
        if index == 0 or index >= edges.size:
            raise MeasurementError(f"no x0 cycle around the switch at {when * 1e9:.3f} ns")
        phases.append((when - edges[index - 1]) / (edges[index] - edges[index - 1]))
    return np.array(phases)


def report(work, corner, low, high, count, tag):
    codes = [low] + [high if index % 2 else low for index in range(1, count + 1)]
    edges, data = simulate(work, corner, codes, f"{tag}_{low}_{high}")
    switches = step_times(codes, HOLD, SETTLE)
    steps, periods = kicks(edges, switches)
    phases = switch_phases(edges, switches)
    moved = [k for k in (8, 7, 0) if ((low ^ high) >> k) & 1]
    opposite = len({(high >> k) & 1 for k in moved}) == 2
    lags = line_lag(data, codes, switches, vdd_of(corner)) if opposite else None
    for name, part in (("up", slice(0, None, 2)), ("down", slice(1, None, 2))):
        order = np.argsort(phases[part])
        table = " ".join(f"{phase:.2f}:{step * 1e12:+.2f}" for phase, step in
                         zip(phases[part][order], steps[part][order]))
        print(f"{corner} {tag} {low}<->{high} {name}: mean {steps[part].mean() * 1e12:+.3f} ps, "
              f"range {steps[part].min() * 1e12:+.2f}..{steps[part].max() * 1e12:+.2f}; phase:ps {table}")
        if lags is not None:
            print(f"{corner} {tag} {low}<->{high} {name}: falling bank lines behind the rising ones by "
                  f"{' '.join(f'{lag * 1e12:+.1f}' for lag in lags[part][order])} ps, in the same order")
    # the first stretch holds the start-up
    print(f"{corner} {tag} {low}<->{high}: period at {low} {periods[2::2].mean() * 1e12:.4f} ps, "
          f"at {high} {periods[1::2].mean() * 1e12:.4f} ps")


def selftest():
    """Known answers for the step measurement."""
    period_low, period_high = 160e-12, 159.9e-12
    switches = [1.0e-9, 2.0e-9, 3.0e-9]
    late = [-2e-12, 1e-12, -0.5e-12]
    periods = [period_low, period_high, period_low, period_high]

    # edges where a phase, piecewise linear in time and stepped at each switch, crosses a whole count
    edges, phase, time = [], 0.3, 0.0
    for segment, end in enumerate(switches + [4.0e-9]):
        count = np.arange(np.ceil(phase), phase + (end - time) / periods[segment])
        edges += list(time + (count - phase) * periods[segment])
        phase += (end - time) / periods[segment]
        if segment < len(late):
            phase -= late[segment] / periods[segment + 1]
        time = end
    fitted = kicks(np.array(edges), switches, guard=0.1e-9)
    assert np.allclose(fitted[0], late, atol=1e-16), fitted[0]
    assert np.allclose(fitted[1], periods, atol=1e-18), fitted[1]

    # frequency change alone: no step
    flat, _ = kicks(np.array([k * 160e-12 for k in range(20)] + [19 * 160e-12 + k * 150e-12 for k in range(1, 20)]),
                    [19 * 160e-12], guard=0.0)
    assert abs(flat[0]) < 1e-16, flat
    for bad, where in ((np.array([0.0, 1e-12]), [0.5e-12]), (np.array(edges)[::-1], switches),
                       (np.array(edges), [3.95e-9]), (np.full(40, np.nan), switches)):
        try:
            kicks(bad, where, guard=0.1e-9)
        except MeasurementError:
            continue
        raise AssertionError("accepted a bad edge train")

    # bank lines: b8 falls 5 ps behind b7 and b0 at 255 -> 256, and they fall 3 ps behind b8 going back
    vdd, t = 0.7, np.linspace(0, 6e-9, 60001)
    first, second = step_times([255, 256, 255], HOLD, SETTLE)
    middle = 0.5 * (first + second)

    def ramp(at, rising):
        v = np.clip((t - at) / 10e-12 + 0.5, 0, 1) * vdd
        return v if rising else vdd - v

    low_bits = np.where(t < middle, ramp(first + 20e-12, True), ramp(second + 33e-12, False))
    data = {"t": t, "x0_b8": np.where(t < middle, ramp(first + 25e-12, False), ramp(second + 30e-12, True)),
            "x0_b7": low_bits, "x0_b0": low_bits}
    lags = line_lag(data, [255, 256, 255], [first, second], vdd)
    assert np.allclose(lags, [5e-12, 3e-12], atol=1e-15), lags
    try:
        held = np.full_like(t, vdd)
        line_lag({"t": t, "x0_b8": held, "x0_b7": held, "x0_b0": ramp(first + 20e-12, False)}, [0, 1], [first], vdd)
        raise AssertionError("accepted a carry with no line moving against the others")
    except MeasurementError:
        pass
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow", choices=list(CORNERS))
    parser.add_argument("--codes", nargs=2, type=int, default=[255, 256])
    parser.add_argument("--count", type=int, default=8, help="code changes")
    parser.add_argument("--tag", default="kick")
    parser.add_argument("--folder", default=str(ROOT / "build/kick"))
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    selftest()
    if args.selftest:
        return 0
    try:
        report(args.folder, args.corner, *args.codes, args.count, args.tag)
    except MeasurementError as error:
        print(f"{args.corner} {args.tag}: not measured ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
