"""Duty detector development bench: outbuf drives dutydet, chop toggles every decision."""

import argparse
from pathlib import Path

import numpy as np

from common import crossings, header, ngspice, read_wrdata, ring_source, spice_files, transient, vdd_of
from outbuf_dev import ring_replay


def deck(corner, up, dn, stop, duty_in, step, source=None):
    codes = []
    for bit in range(4):
        codes.append(f"Vup{bit} up{bit} 0 {{{(up >> bit) & 1}*vdd}}")
        codes.append(f"Vdn{bit} dn{bit} 0 {{{(dn >> bit) & 1}*vdd}}")
    return "\n".join([
        "* duty detector bench",
        header(corner),
        spice_files("outbuf", "dutydet"),
        "Vsrc vsrc 0 {vdd}",
        "Vbuf vbuf 0 {vdd}",
        "Vdet vdet 0 {vdd}",
        ring_source("x2", 6.4e9, duty=duty_in) if source is None else source,
        "\n".join(codes),
        "Xout x2 up3 up2 up1 up0 dn3 dn2 dn1 dn0 out outb vbuf 0 outbuf",
        "Cload out 0 {20f*cscale}",
        "Vck ck_s 0 PULSE(0 {vdd} 1.25n 20p 20p 1.23n 2.5n)",
        "Rck ck_s ck_r 200",
        "Nck1p ck_i ck_r vsrc vsrc pmos_rvt nfin=2",
        "Nck1n ck_i ck_r 0 0 nmos_rvt nfin=2",
        "Nck2p clk ck_i vsrc vsrc pmos_rvt nfin=4",
        "Nck2n clk ck_i 0 0 nmos_rvt nfin=4",
        "Vchop chop 0 PULSE(0 {vdd} 2.5n 10p 10p 2.49n 5n)",
        "Xdet out outb chop clk dec vdet 0 dutydet",
        "Cdec dec 0 0.5f",
        ".ic v(xdet.a1)={vdd/2} v(xdet.a2)={vdd/2} v(xdet.b1)={vdd/2} v(xdet.b2)={vdd/2}",
        *transient(step, stop, "v(out) v(clk) v(chop) v(dec) v(xdet.a2) v(xdet.b2) v(xdet.inp) v(xdet.inm) i(vdet)"),
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--up", type=int, default=0)
    parser.add_argument("--dn", type=int, default=0)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--stop", type=float, default=30e-9)
    parser.add_argument("--folder", default="/tmp/divider/dutydet")
    parser.add_argument("--source", choices=["ring", "pulse"], default="ring",
                        help="x2 replayed from the ring at the loop's start code, or the pulse through two inverters")
    args = parser.parse_args()
    folder = Path(args.folder)
    source = ring_replay(args.corner, 6.4e9, folder / "ring") if args.source == "ring" else None
    ngspice.run(folder, deck(args.corner, args.up, args.dn, args.stop, args.duty, 1e-12, source), "dutydet", args.stop)
    names = ["out", "clk", "chop", "dec", "a2", "b2", "inp", "inm", "idet"]
    w = read_wrdata(folder / "wave.txt", names)
    vdd = vdd_of(args.corner)
    t = w["t"]
    rise = crossings(t, w["out"], vdd / 2, "rise")
    fall = crossings(t, w["out"], vdd / 2, "fall")
    late = rise[rise > args.stop / 2]
    period = np.mean(np.diff(late))
    highs = [fall[np.searchsorted(fall, r)] - r for r in late[:-1]]
    print(f"{args.corner} up {args.up} dn {args.dn}: out duty {100 * np.mean(highs) / period:.2f} %")
    decisions = crossings(t, w["clk"], vdd / 2, "rise")
    for edge in decisions:
        k = np.searchsorted(t, edge + 0.8e-9)
        j = np.searchsorted(t, edge)
        if k >= t.size:
            break
        print(f"  {edge * 1e9:6.2f} ns chop {int(w['chop'][j] > vdd / 2)} dec {int(w['dec'][k] > vdd / 2)}"
              f"  a2-b2 {1e3 * (w['a2'][j] - w['b2'][j]):+7.2f} mV")
    window = (t > args.stop - 10e-9)
    for name in ("a2", "b2"):
        v = w[name][window]
        # ripple: peak-to-peak over one ring period late in the run, away from the decision instants
        t_w = t[window]
        span = (t_w > t_w[0] + 1.5e-9) & (t_w < t_w[0] + 1.5e-9 + 1 / 6.4e9)
        print(f"  {name} mean {v.mean():.4f} V, ripple over a ring period {1e3 * np.ptp(v[span]):.3f} mV,"
              f" p-p over 10 ns {1e3 * np.ptp(v):.2f} mV")
    power = -np.trapezoid(w["idet"][window], t[window]) / 10e-9 * vdd
    print(f"  detector supply power {power * 1e6:.2f} uW")


if __name__ == "__main__":
    main()
