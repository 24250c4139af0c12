"""Divider development bench: presc23 and swallow from a ring-like source."""

import argparse
import random

import numpy as np

from common import crossings, header, ngspice, read_wrdata, ring_source, spice_files, transient, vdd_of

STORAGE = ["xpre.a", "xpre.b"] + [f"xsw.{n}{k}" for k in range(4) for n in ("m", "s")]


def deck(corner, freq, nsel, stop, seed, step, load):
    rng = random.Random(seed)
    vdd = vdd_of(corner)
    ic = " ".join(f"v({node})={rng.choice([0, vdd])}" for node in STORAGE) if seed else ""
    nsel1, nsel0 = (nsel >> 1) & 1, nsel & 1
    return "\n".join([
        "* divider bench",
        header(corner),
        spice_files("presc23", "swallow"),
        "Vsrc vsrc 0 {vdd}",
        "Vpre vpre 0 {vdd}",
        "Vsw vsw 0 {vdd}",
        f"Vn1 nsel1 0 {nsel1 * vdd}",
        f"Vn0 nsel0 0 {nsel0 * vdd}",
        ring_source("x1", freq, load=load),
        "Xpre x1 mc q vpre 0 presc23",
        "Xsw q nsel1 nsel0 mc div_ck vsw 0 swallow",
        "Cdiv div_ck 0 0.5f",
        f".ic {ic}" if ic else "",
        *transient(step, stop, "v(x1) v(q) v(mc) v(div_ck) i(vpre) i(vsw)"),
        "",
    ])


def analyse(folder, corner, freq):
    names = ["x1", "q", "mc", "div_ck", "ipre", "isw"]
    w = read_wrdata(folder / "wave.txt", names)
    half = vdd_of(corner) / 2
    ring = crossings(w["t"], w["x1"], half, "rise")
    div_rise = crossings(w["t"], w["div_ck"], half, "rise")
    div_fall = crossings(w["t"], w["div_ck"], half, "fall")
    counts = [int(np.sum((ring > a) & (ring <= b))) for a, b in zip(div_rise[:-1], div_rise[1:])]
    result = {"counts": counts}
    if len(div_rise) >= 3:
        t0, t1 = div_rise[-3], div_rise[-1]
        sel = (w["t"] >= t0) & (w["t"] <= t1)
        t = w["t"][sel]
        vdd = vdd_of(corner)
        result["p_pre_uw"] = -np.trapezoid(w["ipre"][sel], t) / (t1 - t0) * vdd * 1e6
        result["p_sw_uw"] = -np.trapezoid(w["isw"][sel], t) / (t1 - t0) * vdd * 1e6
        falls = div_fall[(div_fall > t0) & (div_fall < div_rise[-2])]
        if falls.size:
            result["duty"] = (falls[0] - t0) / (div_rise[-2] - t0)
        # 20-80 % edges of div_ck
        v = w["div_ck"]
        lo = crossings(w["t"], v, 0.2 * vdd, "rise")
        hi = crossings(w["t"], v, 0.8 * vdd, "rise")
        if lo.size and hi.size:
            k = np.searchsorted(hi, lo[-1])
            if k < hi.size:
                result["rise_ps"] = (hi[k] - lo[-1]) * 1e12
        lo = crossings(w["t"], w["x1"], 0.2 * vdd, "rise")
        hi = crossings(w["t"], w["x1"], 0.8 * vdd, "rise")
        k = np.searchsorted(hi, lo[-1])
        if k < hi.size:
            result["x1_rise_ps"] = (hi[k] - lo[-1]) * 1e12
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--freq", type=float, default=6.4e9)
    parser.add_argument("--nsel", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--step", type=float, default=1e-12)
    parser.add_argument("--load", type=float, default=6e-15)
    parser.add_argument("--folder", default="/tmp/divider/run")
    args = parser.parse_args()
    from pathlib import Path
    folder = Path(args.folder)
    stop = args.cycles * 16 / args.freq + 2e-9
    ngspice.run(folder, deck(args.corner, args.freq, args.nsel, stop, args.seed, args.step, args.load),
                "divider", stop)
    result = analyse(folder, args.corner, args.freq)
    print(args.corner, f"{args.freq / 1e9:.2f}GHz", "nsel", args.nsel, "seed", args.seed, result)


if __name__ == "__main__":
    main()
