"""Output buffer development bench: duty over the trim codes in one transient."""

import argparse
from pathlib import Path

import numpy as np

from common import ROOT, crossings, header, ngspice, read_wrdata, ring_source, spice_files, transient, vdd_of

from tumiclk import ring, start_code
from tumiclk.waveform import MeasurementError

CODES = [(up, 0) for up in range(16)] + [(0, dn) for dn in range(1, 16)]

# band and fine code where the loop starts at 6.4 GHz
RING_CODES = {"typ": (8, 193), "slow": (13, 332), "fast": (2, 319)}
RING_SETTLE = 2e-9
RING_STOP = 4e-9

# The off nodes of the trim legs take a few hundred picoseconds to follow a code change, so only
# the last ten periods of a code are measured.
MEASURED = 10


def code_sources(hold, edge=10e-12):
    """PWL sources for up3..up0 and dn3..dn0, one code per hold time."""
    lines = []
    for side, index in (("up", 0), ("dn", 1)):
        for bit in range(4):
            points = []
            for slot, code in enumerate(CODES):
                level = (code[index] >> bit) & 1
                start = slot * hold
                points.append(f"{start + (edge if slot else 0):.4e} {{{level}*vdd}}")
                points.append(f"{start + hold:.4e} {{{level}*vdd}}")
            lines.append(f"V{side}{bit} {side}{bit} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def ring_period(corner, folder):
    """One period of x2 from the ring at the loop's start code with the top level's node loads.

    Returns times from 0 to one period, starting and ending at a rising mid-rail crossing, and the
    voltages there.
    """
    band, code = RING_CODES[corner]
    cells = "\n".join((ROOT / name).read_text() for name in start_code.CELLS)
    text, _ = ring.deck([(band, code)], header(corner), cells, loads=start_code.loads(),
                        spans=[(0.0, RING_STOP, RING_SETTLE)])
    text = text.replace("wrdata ring.txt v(x0)", "wrdata ring.txt v(x2)")
    ngspice.run(folder, text, "ring", RING_STOP)
    w = read_wrdata(Path(folder) / "ring.txt", ["x2"])
    t, v = w["t"], w["x2"]
    level = 0.5 * (v[t > RING_SETTLE].max() + v[t > RING_SETTLE].min())
    rise = crossings(t, v, level, "rise")
    rise = rise[rise > RING_SETTLE]
    if rise.size < 3:
        raise MeasurementError(f"ring x2 has {rise.size} rising edges after settling")
    grid = np.linspace(rise[-2], rise[-1], 201)
    return grid - grid[0], np.interp(grid, t, v)


def ring_replay(corner, freq, folder):
    """x2 as the ring drives it, one measured period stretched to 1/freq and repeated, through 100 ohm."""
    times, volts = ring_period(corner, folder)
    times = times / times[-1] / freq
    volts[-1] = volts[0]
    points = " ".join(f"{a:.5e} {b:.5f}" for a, b in zip(times, volts))
    return "\n".join([
        f"Vring x2_s 0 PWL({points}) r=0",
        "Rring x2_s x2 100",
        "Cring x2 0 {cwire}",
    ])


def deck(corner, freq, hold, step, duty_in=0.5, source=None):
    stop = hold * len(CODES)
    text = "\n".join([
        "* output buffer bench",
        header(corner),
        spice_files("outbuf"),
        "Vsrc vsrc 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        ring_source("x2", freq, duty=duty_in) if source is None else source,
        code_sources(hold),
        "Xout x2 up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vbuf 0 outbuf",
        "Cload out 0 {20f*cscale}",
        *transient(step, stop, "v(x2) v(out) v(outb) i(vbuf)"),
        "",
    ])
    return text, stop


def duty(t, v, level, t0, t1):
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 2:
        return float("nan")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    highs = [fall[np.searchsorted(fall, r)] - r for r in rise[:-1] if np.searchsorted(fall, r) < fall.size]
    return float(np.mean(highs) / period)


def edge_time(t, v, vdd, t0, t1, edge):
    lo = crossings(t, v, 0.2 * vdd, edge)
    hi = crossings(t, v, 0.8 * vdd, edge)
    lo, hi = lo[(lo > t0) & (lo < t1)], hi[(hi > t0) & (hi < t1)]
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    times = [second[np.searchsorted(second, a)] - a for a in first if np.searchsorted(second, a) < second.size]
    return float(np.mean(times)) * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--freq", type=float, default=6.4e9)
    parser.add_argument("--folder", default="/tmp/divider/outbuf")
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--hold", type=int, default=20,
                        help="periods a code is held; the last ten are measured")
    parser.add_argument("--source", choices=["ring", "pulse"], default="ring",
                        help="x2 replayed from the ring at the loop's start code, or the pulse through two inverters")
    args = parser.parse_args()
    period = 1 / args.freq
    hold = args.hold * period
    folder = Path(args.folder)
    source = ring_replay(args.corner, args.freq, folder / "ring") if args.source == "ring" else None
    text, stop = deck(args.corner, args.freq, hold, args.step, args.duty, source)
    ngspice.run(folder, text, "outbuf", stop)
    w = read_wrdata(folder / "wave.txt", ["x2", "out", "outb", "ibuf"])
    vdd = vdd_of(args.corner)
    t = w["t"]
    rows = []
    for slot, (up, dn) in enumerate(CODES):
        t0, t1 = slot * hold + (args.hold - MEASURED) * period, (slot + 1) * hold
        sel = (t >= t0) & (t <= t1)
        power = -np.trapezoid(w["ibuf"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
        balance = np.trapezoid(w["out"][sel] - w["outb"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) / vdd
        level = np.trapezoid(w["out"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) / vdd
        rows.append((up, dn, duty(t, w["out"], vdd / 2, t0, t1), duty(t, w["outb"], vdd / 2, t0, t1),
                     duty(t, w["x2"], vdd / 2, t0, t1), edge_time(t, w["out"], vdd, t0, t1, "rise"),
                     edge_time(t, w["out"], vdd, t0, t1, "fall"), power, balance, level))
    print(f"{args.corner} {args.freq / 1e9:.2f} GHz")
    print(" up dn  out%   outb%  x2%   rise  fall  power_uW  avg(out-outb)% avg(out)%")
    for up, dn, d_out, d_outb, d_in, rise, fall, power, balance, level in rows:
        print(f"{up:3d}{dn:3d} {100 * d_out:6.2f} {100 * d_outb:6.2f} {100 * d_in:6.2f} {rise:5.1f} {fall:5.1f} {power * 1e6:7.1f} {100 * balance:7.2f} {100 * level:6.2f}")
    if any(np.isnan(r[2]) for r in rows):
        raise SystemExit("a code has no duty: too few edges in its slot")

    # signed code from dn 15 to up 15
    signed = sorted(rows, key=lambda r: r[0] - r[1])
    duties = np.array([r[2] for r in signed])
    steps = np.diff(duties)
    order = sorted(rows, key=lambda r: r[8])
    balances = []
    for low, high in zip(order[:-1], order[1:]):
        if low[8] <= 0 <= high[8]:
            share = -low[8] / (high[8] - low[8])
            balances.append(low[2] + share * (high[2] - low[2]))
    if not balances:
        raise SystemExit("avg(out) - avg(outb) keeps one sign over the codes: no detector balance")
    for balance in balances:
        print(f"detector balance at out duty {100 * balance:.2f} %")
    print(f"code 0 duty {100 * rows[0][2]:.2f} %, power {rows[0][7] * 1e6:.1f} uW")
    print(f"range {100 * (duties[-1] - rows[0][2]):+.2f} / {100 * (duties[0] - rows[0][2]):+.2f} %, "
          f"step min {100 * steps.min():.2f} max {100 * steps.max():.2f} %, "
          f"{'monotonic' if np.all(steps > 0) else 'NOT monotonic'}")


if __name__ == "__main__":
    main()
