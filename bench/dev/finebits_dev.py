"""Fine-bit development bench: bank bit-line timing at a code carry."""

import argparse
import sys
from pathlib import Path

import numpy as np

from common import CORNERS, ROOT, crossings, header, ngspice, read_wrdata, spice_files, vdd_of
from tumiclk.kit import kit_cells
from tumiclk.waveform import MeasurementError

BITS = list(range(8, -1, -1))
BANKS = (0, 1, 2)
EDGE = 10e-12
HOLD = 1.25e-9
SETTLE = 1e-9
STEP = 0.25e-12
T_REF = 2.5e-9
SUPPLIES = (("banks", "idd"), ("buffers", "ibuf"), ("driver", "idrv"))


def path_lines(driver, buffer_supply="vdd", driver_supply="vdd"):
    """The fine bits' lines of the top-level deck, from the bridges' nets to the ring's."""
    if not driver:
        return [f"Xbuf_fine{k} vss {buffer_supply} fine{k}_d fine{k} BUFx2_ASAP7_75t_R" for k in BITS]
    lines = [f"Xbuf_fine{k} vss {buffer_supply} fine{k}_d fine{k}_buf BUFx2_ASAP7_75t_R" for k in BITS]
    inputs = " ".join(f"fine{k}_buf" for k in BITS)
    outputs = " ".join(f"fine{k}" for k in BITS)
    lines.append(f"Xfinedrv {inputs} {outputs} {driver_supply} vss finedrv")
    lines += [f"Cw_fine{k}_buf fine{k}_buf vss {{cwire}}" for k in BITS]
    return lines


def path_subckt(driver):
    """The bridge-to-bank path with the wire loads of the top level, on its own supplies."""
    ports = " ".join(f"fine{k}_d" for k in BITS)
    fine = " ".join(f"fine{k}" for k in BITS)
    lines = [f".subckt finepath {ports} x0 x1 x2 vdd vbuf vdrv vss"]
    lines += [f"Cw_fine{k} fine{k} vss {{cwire}}" for k in BITS]
    lines += path_lines(driver, "vbuf", "vdrv")
    lines += [f"Xbank{n} x{n} {fine} vdd vss finebank" for n in BANKS]
    lines.append(".ends")
    return "\n".join(lines)


def code_sources(codes, vdd, hold, settle=SETTLE, ohms=None):
    """One ideal 10 ps source a bit, the bridge's drive; code j is applied at settle + (j - 1) hold.

    With ohms, each source reaches its fine{k}_d net through that resistance.
    """
    lines = []
    for k in BITS:
        points = [f"0 {((codes[0] >> k) & 1) * vdd}"]
        for index in range(1, len(codes)):
            start = settle + (index - 1) * hold
            points.append(f"{start:.6e} {((codes[index - 1] >> k) & 1) * vdd}")
            points.append(f"{start + EDGE:.6e} {((codes[index] >> k) & 1) * vdd}")
        if ohms is None:
            lines.append(f"Vfine{k} fine{k}_d 0 PWL({' '.join(points)})")
        else:
            lines.append(f"Vfine{k} fine{k}_s 0 PWL({' '.join(points)})")
            lines.append(f"Rfine{k} fine{k}_s fine{k}_d {ohms}")
    return "\n".join(lines)


def step_times(codes, hold, settle=SETTLE):
    """Mid-edge time of every code change."""
    return [settle + (index - 1) * hold + EDGE / 2 for index in range(1, len(codes))]


def line_names():
    return [f"x{n}_b{k}" for n in BANKS for k in BITS]


def line_bit(name):
    return int(name.split("_b")[1])


def vectors():
    lines = [f"v(xpath.xbank{n}.b{k})" for n in BANKS for k in BITS]
    return lines + ["i(vdd)", "i(vbuf)", "i(vdrv)"]


def deck(corner, codes, driver, xlevel, hold, step):
    vdd = vdd_of(corner)
    stop = SETTLE + (len(codes) - 1) * hold
    cells = spice_files("finebank", *(["finedrv"] if driver else []))
    return "\n".join([
        "* fine bits from the bridge to the banks",
        header(corner),
        cells,
        kit_cells(["BUFx2_ASAP7_75t_R"]),
        path_subckt(driver),
        "Vdd vdd 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        # The ring nodes are held still. A moving node couples the same share onto every
        # bit line of its bank, so it shifts all bits alike.
        *[f"Vx{n} x{n} 0 {{{xlevel}*vdd}}" for n in BANKS],
        code_sources(codes, vdd, hold),
        f"Xpath {' '.join(f'fine{k}_d' for k in BITS)} x0 x1 x2 vdd vbuf vdrv 0 finepath",
        # uic, because the operating point of the bank's gate-to-line capacitors is singular
        ".option method=trap",
        f".tran {step} {stop:.6e} 0 {step} uic",
        ".control",
        "run",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        f"wrdata wave.txt {' '.join(vectors())}",
        ".endc",
        ".end",
        "",
    ]), stop


def switch_delays(t, lines, before, after, when, vdd, window):
    """Delay from the code change at `when` to each moving bit line's mid-rail crossing.

    A bit line is the complement of its bit. Every line of a changed bit must cross exactly once,
    in its own direction, within the window, and every other line must not cross at all.
    """
    delays = {}
    for name, wave in lines.items():
        bit = line_bit(name)
        moved = ((before ^ after) >> bit) & 1
        rises, falls = (crossings(t, wave, vdd / 2, edge) for edge in ("rise", "fall"))
        rises = rises[(rises > when) & (rises < when + window)]
        falls = falls[(falls > when) & (falls < when + window)]
        if not moved:
            if rises.size or falls.size:
                raise MeasurementError(f"{name} crosses mid-rail but its bit holds")
            continue
        rising = not (after >> bit) & 1
        wanted, other = (rises, falls) if rising else (falls, rises)
        if wanted.size != 1 or other.size:
            raise MeasurementError(f"{name}: {wanted.size} {'rising' if rising else 'falling'} "
                                   f"and {other.size} opposite crossings after {when * 1e12:.0f} ps")
        delays[name] = wanted[0] - when
    if not delays:
        raise MeasurementError(f"no bit changes from {before} to {after}")
    return delays


def skew(delays):
    values = list(delays.values())
    return max(values) - min(values)


def average_power(t, current, start, stop, vdd):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("power window holds no samples")
    return -vdd * np.trapezoid(current[window], t[window]) / (stop - start)


def simulate(work, corner, codes, driver, xlevel, tag, hold=HOLD, step=STEP):
    folder = Path(work) / f"{tag}_{corner}"
    text, stop = deck(corner, codes, driver, xlevel, hold, step)
    ngspice.run(folder, text, "finebits", stop)
    return read_wrdata(folder / "wave.txt", line_names() + ["idd", "ibuf", "idrv"])


def carry(work, corner, driver, xlevel, tag):
    """Bit-line delays at 255 -> 256 -> 255."""
    codes = [255, 256, 255]
    data = simulate(work, corner, codes, driver, xlevel, f"{tag}_carry")
    lines = {name: data[name] for name in line_names()}
    vdd = vdd_of(corner)
    result = []
    for index, when in enumerate(step_times(codes, HOLD)):
        delays = switch_delays(data["t"], lines, codes[index], codes[index + 1], when, vdd, HOLD * 0.8)
        result.append((codes[index], codes[index + 1], delays))
    return result


def toggle_power(work, corner, driver, xlevel, tag, low, high, cycles=8):
    """Average supply power with the code stepping between low and high every reference cycle."""
    codes = [low] + [high if index % 2 else low for index in range(1, 2 * cycles + 1)]
    data = simulate(work, corner, codes, driver, xlevel, f"{tag}_power{low}_{high}", T_REF, 1e-12)
    vdd = vdd_of(corner)
    start = SETTLE
    stop = SETTLE + 2 * cycles * T_REF
    return {name: average_power(data["t"], data[current], start, stop, vdd) for name, current in SUPPLIES}


def report(work, corner, driver, xlevel, tag, power):
    for before, after, delays in carry(work, corner, driver, xlevel, tag):
        rising = {name: value for name, value in delays.items() if not (after >> line_bit(name)) & 1}
        falling = {name: value for name, value in delays.items() if name not in rising}
        by_bit = " ".join(f"b{k}={np.mean([delays[f'x{n}_b{k}'] for n in BANKS]) * 1e12:.2f}" for k in BITS)
        print(f"{corner} {tag} {before}->{after}: skew {skew(delays) * 1e12:.2f} ps, "
              f"lines rising {min(rising.values()) * 1e12:.2f}..{max(rising.values()) * 1e12:.2f} ps, "
              f"falling {min(falling.values()) * 1e12:.2f}..{max(falling.values()) * 1e12:.2f} ps")
        print(f"    mean delay by bit (ps): {by_bit}")
    if power:
        # held code for the leakage, the LSB every cycle, and the carry every cycle
        for low, high in ((256, 256), (256, 257), (255, 256)):
            watts = toggle_power(work, corner, driver, xlevel, tag, low, high)
            names = [name for name, _ in SUPPLIES if driver or name != "driver"]
            print(f"{corner} {tag} power {low}<->{high} every 2.5 ns (uW): "
                  + " ".join(f"{name} {watts[name] * 1e6:.3f}" for name in names))


def selftest():
    """Known answers for the crossing and skew measurement."""
    vdd = 0.7
    t = np.linspace(0, 200e-12, 2001)

    def ramp(start, rising):
        v = np.clip((t - start) / 10e-12, 0, 1) * vdd
        return v if rising else vdd - v

    # 255 -> 256: b0..b7 rise, b8 falls; mid-rail is 5 ps into each ramp
    lines = {f"x0_b{k}": ramp(20e-12 + k * 1e-12, k != 8) for k in BITS}
    delays = switch_delays(t, lines, 255, 256, 10e-12, vdd, 150e-12)
    expected = {f"x0_b{k}": 15e-12 + k * 1e-12 for k in BITS}
    assert all(abs(delays[name] - expected[name]) < 1e-15 for name in expected), delays
    assert abs(skew(delays) - 8e-12) < 1e-15

    # a line held still is ignored, one that moves against its bit is an error
    held = {"x0_b0": np.full_like(t, vdd), "x0_b8": ramp(30e-12, False)}
    assert abs(switch_delays(t, held, 0, 256, 10e-12, vdd, 150e-12)["x0_b8"] - 25e-12) < 1e-15
    failures = [
        ({"x0_b8": ramp(30e-12, True)}, 255, 256),  # swapped edge
        ({"x0_b0": ramp(30e-12, True)}, 0, 256),  # a held bit that moves
        ({"x0_b8": np.full_like(t, vdd)}, 255, 256),  # no crossing
        ({"x0_b8": ramp(30e-12, False) + ramp(60e-12, True) - vdd}, 255, 256),  # glitch
        ({"x0_b8": ramp(30e-12, False)}, 256, 256),  # nothing changes
    ]
    for case, before, after in failures:
        try:
            switch_delays(t, case, before, after, 10e-12, vdd, 150e-12)
        except MeasurementError:
            continue
        raise AssertionError(f"accepted {list(case)} for {before} -> {after}")
    try:
        switch_delays(t, {"x0_b8": np.full_like(t, np.nan)}, 255, 256, 10e-12, vdd, 150e-12)
        raise AssertionError("accepted a garbled wave")
    except MeasurementError:
        pass

    current = np.where(t < 100e-12, -1e-3, 0.0)
    assert abs(average_power(t, current, 0, 200e-12, vdd) - 0.35e-3) < 1e-6
    print("selftest passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="+", default=["slow"], choices=list(CORNERS))
    parser.add_argument("--driver", action="store_true", help="fine-bit drivers between the kit buffers and the banks")
    parser.add_argument("--xlevel", type=float, default=0.5, help="ring nodes as a fraction of vdd")
    parser.add_argument("--tag", default=None)
    parser.add_argument("--power", action="store_true")
    parser.add_argument("--folder", default=str(ROOT / "build/finebits"))
    parser.add_argument("--lines", action="store_true", help="print the top level's fine-bit lines")
    parser.add_argument("--selftest", action="store_true")
    args = parser.parse_args()
    selftest()
    if args.selftest:
        return 0
    if args.lines:
        print("\n".join(path_lines(True)))
        return 0
    tag = args.tag or ("finedrv" if args.driver else "direct")
    failed = False
    for corner in args.corner:
        try:
            report(args.folder, corner, args.driver, args.xlevel, tag, args.power)
        except MeasurementError as error:
            print(f"{corner} {tag}: not measured ({error})", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
