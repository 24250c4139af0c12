"""Output buffer development bench: duty over the trim codes in one transient."""

import argparse
from pathlib import Path

import numpy as np

from common import crossings, header, ngspice, read_wrdata, ring_source, spice_files, transient, vdd_of

CODES = [(up, 0) for up in range(16)] + [(0, dn) for dn in range(1, 16)]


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


def deck(corner, freq, hold, step, duty_in=0.5):
    stop = hold * len(CODES)
    text = "\n".join([
        "* output buffer bench",
        header(corner),
        spice_files("outbuf"),
        "Vsrc vsrc 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        ring_source("x2", freq, duty=duty_in),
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
    args = parser.parse_args()
    period = 1 / args.freq
    hold = 10 * period
    text, stop = deck(args.corner, args.freq, hold, args.step, args.duty)
    folder = Path(args.folder)
    ngspice.run(folder, text, "outbuf", stop)
    w = read_wrdata(folder / "wave.txt", ["x2", "out", "outb", "ibuf"])
    vdd = vdd_of(args.corner)
    t = w["t"]
    rows = []
    for slot, (up, dn) in enumerate(CODES):
        t0, t1 = slot * hold + 5 * period, (slot + 1) * hold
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
    ups = [r[2] for r in rows if r[1] == 0]
    dns = [rows[0][2]] + [r[2] for r in rows if r[1] > 0]
    steps = np.abs(np.diff(ups)).tolist() + np.abs(np.diff(dns)).tolist()
    order = sorted(rows, key=lambda r: r[8])
    for low, high in zip(order[:-1], order[1:]):
        if low[8] <= 0 <= high[8]:
            share = -low[8] / (high[8] - low[8])
            print(f"detector balance at out duty {100 * (low[2] + share * (high[2] - low[2])):.2f} %")
    print(f"range {100 * (ups[-1] - ups[0]):+.2f} / {100 * (dns[-1] - dns[0]):+.2f} %, "
          f"step min {100 * min(steps):.2f} max {100 * max(steps):.2f} %")


if __name__ == "__main__":
    main()
