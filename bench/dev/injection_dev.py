#!/usr/bin/env python3
"""Development benches for the injection path: refrx, pulsegen, injpair and strongarm."""

import argparse
import inspect
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from common import CORNERS, header, vdd_of  # noqa: E402
from tumiclk import loop, model, model_bench, ngspice  # noqa: E402
from tumiclk.waveform import MeasurementError, crossings, read_wrdata  # noqa: E402

BLOCKS = ["spice/refrx.sp", "spice/pulsegen.sp", "spice/injpair.sp", "spice/strongarm.sp"]
TREF = 2.5e-9
STEP = 0.5e-12
WORK = Path(os.environ.get("INJECTION_WORK", "/tmp/injpath"))
# the edge polarity the logic holds: 0 on a rising x0 edge, 1 on a falling one
FALL = int(os.environ.get("FALL", "0"))


def supplies(*names):
    return "".join(f"V{name} {name} 0 pwl(0 0 50p {{vdd}})\n" for name in names)


def reference_source(edges, vdd):
    """ref_in through 100 ohm, 30 ps 0-100% edges, rising at each time in edges."""
    points = ["0 0"]
    for rise in edges:
        points += [f"{rise:.5e} 0", f"{rise + 30e-12:.5e} {vdd}",
                   f"{rise + TREF / 2:.5e} {vdd}", f"{rise + TREF / 2 + 30e-12:.5e} 0"]
    return f"Vref src 0 pwl({' '.join(points)})\nRref src ref_in 100\n"


def code_sources(code, inj_en=1):
    lines = [f"Ven inj_en 0 {{{inj_en}*vdd}}", f"Vfall fall 0 {{{FALL}*vdd}}"]
    for bit in range(5):
        lines.append(f"Vd{bit} dly{bit} 0 {{{(code >> bit) & 1}*vdd}}")
    return "\n".join(lines) + "\n"


def control(stop, vectors, name):
    # The operating point is skipped and the supplies ramp up instead, because gmin stepping with
    # the OSDI models can report a singular matrix on an internal device node.
    return f"""
.option method=trap
.tran {STEP} {stop} uic
.control
run
wrdata {name}.dat {' '.join(vectors)}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


def simulate(folder, deck, name, stop, vectors):
    text = deck + control(stop, vectors, name)
    old = Path(folder) / f"{name}.sp"
    # reuse a finished run of the same deck
    if not (old.is_file() and old.read_text() == text and (Path(folder) / f"{name}.dat").is_file()):
        ngspice.run(folder, text, name, stop)
    return read_wrdata(Path(folder) / f"{name}.dat", vectors)


def average_power(data, current, start, stop, vdd):
    window = (data["t"] >= start) & (data["t"] <= stop)
    return -vdd * np.trapezoid(data[current][window], data["t"][window]) / (stop - start)


def pulse_edges(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    return rises, falls


# reference path: refrx, pulsegen, loads

LATCH_LOADS = """
Xsa0 samp_ck xa qa vdd_sa 0 strongarm
Xsa1 samp_ck xb qb vdd_sa 0 strongarm
Xsa2 samp_ck xc qc vdd_sa 0 strongarm
Vxa xa 0 {0.5*vdd}
Vxb xb 0 {0.4*vdd}
Vxc xc 0 {0.6*vdd}
Cqa qa 0 0.5f
Cqb qb 0 0.5f
Cqc qc 0 0.5f
"""


def path_deck(corner, code, inj_en=1, node_load=True):
    _, vdd, _, _ = CORNERS[corner]
    edges = [0.1e-9 + k * TREF for k in range(3)]
    deck = ["* injection path bench", header(corner), ngspice.cells_text(BLOCKS)]
    deck.append(supplies("vdd", "vdd_rx", "vdd_pg", "vdd_sa"))
    deck.append(reference_source(edges, vdd))
    deck.append(code_sources(code, inj_en))
    deck.append("Xrx ref_in ref_ck vdd_rx 0 refrx\n")
    deck.append("Xpg ref_ck inj_en fall dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd_pg 0 pulsegen\n")
    deck.append("Xinj x inj_n inj_p vdd 0 injpair\n")
    if node_load:
        deck.append("Vx x 0 {0.5*vdd}\n")
    deck.append(LATCH_LOADS)
    return "\n".join(deck), edges, vdd


PATH_VECTORS = ["v(ref_in)", "v(ref_ck)", "v(inj_n)", "v(inj_p)", "v(samp_ck)",
                "i(Vvdd_rx)", "i(Vvdd_pg)", "i(Vvdd_sa)"]


def run_path(corner, code, inj_en=1, tag=""):
    deck, edges, vdd = path_deck(corner, code, inj_en)
    folder = WORK / f"path_{corner}_{code}_{inj_en}{tag}"
    data = simulate(folder, deck, "path", 2 * TREF + 0.4e-9, PATH_VECTORS)
    return data, edges, vdd


def first_after(times, start, label):
    later = times[times >= start]
    if later.size == 0:
        raise MeasurementError(f"no {label} after {start * 1e12:.0f} ps")
    return later[0]


def measure_path(data, edges, vdd):
    """Figures of the second reference cycle, so that the supply ramp has settled."""
    t = data["t"]
    half = vdd / 2
    start = edges[1] - 0.05e-9
    result = {}

    def edge(name, level, kind, after=start):
        return first_after(crossings(t, data[name], level, kind), after, f"{name} {kind}")

    in_rise = edge("v(ref_in)", half, "rise")
    in_fall = edge("v(ref_in)", half, "fall")
    ck_rise = edge("v(ref_ck)", half, "rise")
    ck_fall = edge("v(ref_ck)", half, "fall", in_fall)
    result["refrx_rise_delay_ps"] = (ck_rise - in_rise) * 1e12
    result["refrx_fall_delay_ps"] = (ck_fall - in_fall) * 1e12
    result["refrx_rise_2080_ps"] = (edge("v(ref_ck)", 0.8 * vdd, "rise")
                                    - edge("v(ref_ck)", 0.2 * vdd, "rise")) * 1e12
    result["refrx_fall_8020_ps"] = (edge("v(ref_ck)", 0.2 * vdd, "fall", in_fall)
                                    - edge("v(ref_ck)", 0.8 * vdd, "fall", in_fall)) * 1e12

    window = (t > start) & (t < edges[2] - 0.05e-9)
    if np.max(data["v(inj_n)"][window]) > half:
        n_rise = edge("v(inj_n)", half, "rise")
        n_fall = edge("v(inj_n)", half, "fall", n_rise)
        p_fall = edge("v(inj_p)", half, "fall")
        p_rise = edge("v(inj_p)", half, "rise", p_fall)
        centre_n = (n_rise + n_fall) / 2
        centre_p = (p_fall + p_rise) / 2
        centre = (centre_n + centre_p) / 2
        result["inj_n_width_ps"] = (n_fall - n_rise) * 1e12
        result["inj_p_width_ps"] = (p_rise - p_fall) * 1e12
        result["centre_skew_ps"] = (centre_n - centre_p) * 1e12
        result["ref_in_to_centre_ps"] = (centre - in_rise) * 1e12
        samp_rise = edge("v(samp_ck)", half, "rise")
        result["samp_minus_centre_ps"] = (samp_rise - centre) * 1e12
    else:
        samp_rise = edge("v(samp_ck)", half, "rise")
    result["inj_n_max"] = float(np.max(data["v(inj_n)"][window]))
    result["inj_p_min"] = float(np.min(data["v(inj_p)"][window]))
    result["ref_in_to_samp_ps"] = (samp_rise - in_rise) * 1e12
    result["samp_high_ps"] = (edge("v(samp_ck)", half, "fall", samp_rise) - samp_rise) * 1e12
    stop = edges[2] - 0.05e-9
    result["refrx_power_uw"] = average_power(data, "i(Vvdd_rx)", start, stop, vdd) * 1e6
    result["pulsegen_power_uw"] = average_power(data, "i(Vvdd_pg)", start, stop, vdd) * 1e6
    result["latch3_power_uw"] = average_power(data, "i(Vvdd_sa)", start, stop, vdd) * 1e6
    return result


def path(args):
    corners = args.corners
    with ThreadPoolExecutor(3) as pool:
        jobs = {}
        for corner in corners:
            for code in (0, 16, 31):
                jobs[(corner, code, 1)] = pool.submit(run_path, corner, code)
            jobs[(corner, 16, 0)] = pool.submit(run_path, corner, 16, 0)
            if args.steps:
                for code in range(32):
                    if code not in (0, 16, 31):
                        jobs[(corner, code, 1)] = pool.submit(run_path, corner, code)
        results = {key: measure_path(*job.result()) for key, job in jobs.items()}
    for corner in corners:
        print(f"== {corner}")
        base = results[(corner, 16, 1)]
        for key, value in base.items():
            print(f"  {key:24s} {value:9.2f}")
        for code in (0, 31):
            print(f"  samp at code {code:2d}: {results[(corner, code, 1)]['samp_minus_centre_ps']:7.2f} ps")
        off = results[(corner, 16, 0)]
        print(f"  inj_en=0: inj_n max {off['inj_n_max']:.3f} V, inj_p min {off['inj_p_min']:.3f} V,"
              f" pulsegen {off['pulsegen_power_uw']:.1f} uW")
        if args.steps:
            delays = [results[(corner, code, 1)]["samp_minus_centre_ps"] for code in range(32)]
            steps = np.diff(delays)
            print("  trim (ps): " + " ".join(f"{d:.2f}" for d in delays))
            print(f"  step mean {np.mean(steps):.3f} min {np.min(steps):.3f} max {np.max(steps):.3f} ps")


# phase response of a ring to one pulse

STAND_IN_RING = """
.subckt standin_inv in out vdd vss
Nmp out in vdd vdd pmos_rvt nfin={fins}
Nmn out in vss vss nmos_rvt nfin={fins}
Cn out vss {load}
.ends
Xr0 x0 x1 vdd 0 standin_inv
Xr1 x1 x2 vdd 0 standin_inv
Xr2 x2 x0 vdd 0 standin_inv
"""

# fins and node capacitor that put the stand-in ring near 6.4 GHz at each corner
STAND_IN = {"typ": (176, 200e-15), "slow": (276, 200e-15), "fast": (115, 200e-15)}

NODE_LOADS = """
Xinj x0 inj_n inj_p vdd 0 injpair
Xinj1 x1 0 vdd vdd 0 injpair
Xinj2 x2 0 vdd vdd 0 injpair
Xsa0 samp_ck x0 q0 vdd_sa 0 strongarm
Xsa1 samp_ck x1 q1 vdd_sa 0 strongarm
Xsa2 samp_ck x2 q2 vdd_sa 0 strongarm
Cq0 q0 0 0.5f
Cq1 q1 0 0.5f
Cq2 q2 0 0.5f
"""


# band and fine code that put the ring near 6.4 GHz at each corner
RING_CODES = {"typ": (7, 314), "slow": (13, 292), "fast": (2, 298)}


def ring_text(corner, codes=None):
    """The project's ring when it is there, else a three-inverter stand-in."""
    if not (ROOT / "spice/ringstage.sp").is_file():
        fins, load = STAND_IN[corner]
        return STAND_IN_RING.format(fins=fins, load=f"{load:.4e}")
    band, fine = codes or RING_CODES[corner]
    lines = [ngspice.cells_text(["spice/ringstage.sp", "spice/finebank.sp", "spice/ring.sp"])]
    enables = " ".join(f"en{k}" for k in range(14, -1, -1))
    bits = " ".join(f"f{k}" for k in range(8, -1, -1))
    lines.append(f"Xring x0 x1 x2 {enables} {bits} vdd 0 ring")
    for k in range(15):
        lines.append(f"Ven{k} en{k} 0 {{{int(k < band)}*vdd}}")
    for k in range(9):
        lines.append(f"Vf{k} f{k} 0 {{{(fine >> k) & 1}*vdd}}")
    return "\n".join(lines) + "\n"


def ring_deck(corner, ref_edge, inj_en, code=16, codes=None):
    _, vdd, _, _ = CORNERS[corner]
    deck = ["* single pulse into a running ring", header(corner), ngspice.cells_text(BLOCKS)]
    deck.append(supplies("vdd", "vdd_rx", "vdd_pg", "vdd_sa"))
    deck.append(reference_source([ref_edge], vdd))
    deck.append(code_sources(code, inj_en))
    deck.append("Xrx ref_in ref_ck vdd_rx 0 refrx\n")
    deck.append("Xpg ref_ck inj_en fall dly4 dly3 dly2 dly1 dly0 inj_n inj_p samp_ck vdd_pg 0 pulsegen\n")
    deck.append(ring_text(corner, codes))
    deck.append(NODE_LOADS)
    deck.append(".ic v(x1)={vdd}\n")
    return "\n".join(deck), vdd


RING_STOP = 2.8e-9
RING_VECTORS = ["v(x0)", "v(x1)", "v(inj_n)", "v(inj_p)", "v(samp_ck)", "i(Vvdd)"]


def run_ring(corner, ref_edge, inj_en, tag, codes=None):
    deck, vdd = ring_deck(corner, ref_edge, inj_en, codes=codes)
    data = simulate(WORK / f"ring_{corner}_{tag}", deck, "ring", RING_STOP, RING_VECTORS)
    return data, vdd


def free_run(args):
    def one(job):
        corner, band = job
        codes = (band, args.fine) if band is not None else None
        data, vdd = run_ring(corner, 10e-9, 0, f"free_{band}_{args.fine}", codes)
        edges = crossings(data["t"], data["v(x0)"], vdd / 2, "rise")
        edges = edges[edges > 1e-9]
        period = np.mean(np.diff(edges))
        power = average_power(data, "i(Vvdd)", edges[0], edges[-1], vdd)
        return f"{corner} band {band} fine {args.fine}: {1e-9 / period:.3f} GHz, ring and node loads {power * 1e3:.3f} mW"

    jobs = [(corner, band) for corner in args.corners for band in (args.bands or [None])]
    with ThreadPoolExecutor(3) as pool:
        for line in pool.map(one, jobs):
            print(line)


def pulse_centre(data, vdd, after):
    t = data["t"]
    half = vdd / 2
    n_rise = first_after(crossings(t, data["v(inj_n)"], half, "rise"), after, "inj_n rise")
    n_fall = first_after(crossings(t, data["v(inj_n)"], half, "fall"), n_rise, "inj_n fall")
    p_fall = first_after(crossings(t, data["v(inj_p)"], half, "fall"), after, "inj_p fall")
    p_rise = first_after(crossings(t, data["v(inj_p)"], half, "rise"), p_fall, "inj_p rise")
    return (n_rise + n_fall + p_fall + p_rise) / 4, min(n_rise, p_fall), max(n_fall, p_rise)


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def phase_response(corner, fine=None, only=None):
    """Shift of the x0 edges against the phase of the nearest rising x0 edge to the pulse centre."""
    free, vdd = run_ring(corner, 10e-9, 0, "free")
    t = free["t"]
    free_edges = crossings(t, free["v(x0)"], vdd / 2, "rise")
    free_edges = free_edges[free_edges > 1e-9]
    period = np.mean(np.diff(free_edges))

    # ref_in to pulse centre, from a first pulse
    target = 1.2e-9
    probe, _ = run_ring(corner, target - 45e-12, 1, "probe")
    latency = pulse_centre(probe, vdd, target - 100e-12)[0] - (target - 45e-12)
    anchor = free_edges[np.argmin(np.abs(free_edges - target))]
    offsets = [k * period / 16 for k in range(16)]
    if only is not None:
        offsets = [period / 2 * half + offset for half, offset in only]
    if fine is not None:
        offsets += list(fine)

    def one(offset):
        ref_edge = anchor - offset - latency
        data, _ = run_ring(corner, ref_edge, 1, f"{offset * 1e12:+.2f}")
        centre, start, stop = pulse_centre(data, vdd, ref_edge)
        edges = crossings(data["t"], data["v(x0)"], vdd / 2, "rise")
        late = free_edges[free_edges > centre + 0.8e-9]
        moved = np.array([edges[np.argmin(np.abs(edges - e))] for e in late])
        shift = moved - late
        nearest = free_edges[np.argmin(np.abs(free_edges - centre))]
        theta = wrap(nearest - centre, period)
        during = (data["t"] >= start) & (data["t"] <= stop)
        x0 = data["v(x0)"][during]
        return theta, float(np.mean(shift)), float(np.ptp(shift)), float(x0.min()), float(x0.max())

    with ThreadPoolExecutor(3) as pool:
        rows = list(pool.map(one, offsets))
    rows.sort()
    return period, latency, np.array(rows)


def slope_at_lock(rows, period, near):
    """beta and the lock phase from the zero of the shift with negative slope nearest to near."""
    theta, shift = rows[:, 0], rows[:, 1]
    order = np.argsort(theta)
    theta, shift = theta[order], shift[order]
    best = None
    for i in range(len(theta) - 1):
        if shift[i] > 0 >= shift[i + 1]:
            zero = theta[i] + (theta[i + 1] - theta[i]) * shift[i] / (shift[i] - shift[i + 1])
            if best is None or abs(wrap(zero - near, period)) < abs(wrap(best[0] - near, period)):
                close = np.argsort(np.abs(theta - zero))[:4]
                beta = -np.polyfit(theta[close], shift[close], 1)[0]
                best = (zero, beta)
    if best is None:
        raise MeasurementError("the shift never crosses zero downwards")
    return best


def gain(args):
    for corner in args.corners:
        fine = [-6e-12, -3e-12, 3e-12, 6e-12] if args.fine else None
        period, latency, rows = phase_response(corner, fine=fine)
        print(f"== {corner}: ring {1e-9 / period:.3f} GHz, ref_in to pulse centre {latency * 1e12:.1f} ps")
        print("  theta_ps  shift_ps  spread_ps  x0_min  x0_max")
        for theta, shift, spread, low, high in rows:
            print(f"  {theta * 1e12:8.2f} {shift * 1e12:9.3f} {spread * 1e12:9.3f} {low:7.3f} {high:7.3f}")
        for name, near in (("rising", 0.0), ("falling", period / 2)):
            zero, beta = slope_at_lock(rows, period, near)
            print(f"  {name} lock at theta {zero * 1e12:6.2f} ps, beta {beta:.3f}")


# StrongARM latch

LATCH_PERIOD = 1e-9


def ring_threshold(corner):
    """Self-biased input level of the ring's stage (in tied to out), the latch's intended threshold."""
    _, vdd, _, _ = CORNERS[corner]
    band, _ = RING_CODES[corner]
    deck = ["* ring stage threshold", header(corner), ngspice.cells_text(["spice/ringstage.sp"])]
    deck.append(supplies("vdd"))
    enables = " ".join(f"en{k}" for k in range(14, -1, -1))
    deck.append(f"Xstage x x {enables} vdd 0 ringstage")
    for k in range(15):
        deck.append(f"Ven{k} en{k} 0 {{{int(k < band)}*vdd}}")
    data = simulate(WORK / f"vm_{corner}", "\n".join(deck) + "\n", "vm", 300e-12, ["v(x)"])
    return float(data["v(x)"][-1])


def latch_deck(corner, levels, source_ohms=50, node_farads=250e-15):
    """One latch clocked at 1 GHz, inp stepping to levels[k] (volts) before each rising clk edge."""
    _, vdd, _, _ = CORNERS[corner]
    deck = ["* strongarm latch", header(corner), ngspice.cells_text(["spice/strongarm.sp"])]
    deck.append(supplies("vdd", "vdd_sa"))
    points = ["0 0"]
    # one warm-up cycle while ref settles after the supply ramp
    first = 1.5e-9
    for k in range(-1, len(levels) + 1):
        rise = first + k * LATCH_PERIOD
        points += [f"{rise:.5e} {vdd}", f"{rise + 10e-12:.5e} 0",
                   f"{rise + LATCH_PERIOD / 2:.5e} 0", f"{rise + LATCH_PERIOD / 2 + 10e-12:.5e} {vdd}"]
    points[0] = f"0 {vdd}"
    # the buffer inverts, so clk rises 10 ps or so after each of these falling edges
    deck.append(f"Vck ck0 0 pwl({' '.join(points)})")
    # clock buffer like the one in pulsegen
    deck.append("Nmcp clk ck0 vdd vdd pmos_rvt nfin=6\nNmcn clk ck0 0 0 nmos_rvt nfin=6")
    deck.append("Nmcp2 ck0b ck0 vdd vdd pmos_rvt nfin=2\nNmcn2 ck0b ck0 0 0 nmos_rvt nfin=2")
    points = [f"0 {levels[0]:.6f}"]
    for k, level in enumerate(levels):
        change = first + k * LATCH_PERIOD - 0.3e-9
        points += [f"{change:.5e} {levels[max(k - 1, 0)]:.6f}", f"{change + 20e-12:.5e} {level:.6f}"]
    deck.append(f"Vin src 0 pwl({' '.join(points)})")
    deck.append(f"Rin src inp {source_ohms}\nCin inp 0 {node_farads}")
    deck.append("Xsa clk inp q vdd_sa 0 strongarm\nCq q 0 0.5f")
    stop = first + len(levels) * LATCH_PERIOD + 0.2e-9
    return "\n".join(deck) + "\n", stop, vdd, first


LATCH_VECTORS = ["v(clk)", "v(inp)", "v(q)", "v(xsa.on)", "v(xsa.op)", "v(xsa.ref)", "i(Vin)", "i(Vvdd_sa)"]


def run_latch(corner, levels, tag):
    deck, stop, vdd, first = latch_deck(corner, levels)
    data = simulate(WORK / f"latch_{corner}_{tag}", deck, "latch", stop, LATCH_VECTORS)
    return data, vdd, first


def decisions(data, vdd, first, count):
    """Per cycle: 1 when inp won, the clk to q delay where q moved, and the ref level before the edge."""
    t = data["t"]
    clk_rise = crossings(t, data["v(clk)"], vdd / 2, "rise")
    q_moves = crossings(t, data["v(q)"], vdd / 2, "both")
    rows = []
    for k in range(count):
        edge = first_after(clk_rise, first + k * LATCH_PERIOD - 0.1e-9, "clk rise")
        settled = np.interp(edge + 0.3e-9, t, data["v(q)"])
        moved = q_moves[(q_moves > edge) & (q_moves < edge + 0.4e-9)]
        delay = (moved[0] - edge) if moved.size else np.nan
        ref = np.interp(edge - 20e-12, t, data["v(xsa.ref)"])
        inp = np.interp(edge - 20e-12, t, data["v(inp)"])
        # charge drawn from the input source while the latch evaluates, as a step on a 250 fF node
        window = (t > edge - 20e-12) & (t < edge + 0.3e-9)
        current = data["i(Vin)"][window] - data["i(Vin)"][window][0]
        kick = abs(np.trapezoid(current, t[window])) / 250e-15
        rows.append((int(settled > vdd / 2), delay, ref, inp, kick))
    return rows


def latch(args):
    for corner in args.corners:
        vm = ring_threshold(corner)
        _, vdd, _, _ = CORNERS[corner]
        # the replica level first, from a short run
        data, _, first = run_latch(corner, [vm] * 2, "ref")
        ref = decisions(data, vdd, first, 2)[-1][2]

        # trip point: coarse then fine steps around the replica level
        coarse = [ref + 1e-3 * k for k in range(-10, 11)]
        data, _, first = run_latch(corner, coarse, "coarse")
        rows = decisions(data, vdd, first, len(coarse))
        ones = [level for level, row in zip(coarse, rows) if row[0]]
        zeros = [level for level, row in zip(coarse, rows) if not row[0]]
        if not ones or not zeros or max(zeros) > min(ones):
            raise MeasurementError(f"{corner}: no single trip point in +-10 mV ({[r[0] for r in rows]})")
        low = max(zeros)
        fine = [low + 0.1e-3 * k for k in range(11)]
        data, _, first = run_latch(corner, fine, "fine")
        rows = decisions(data, vdd, first, len(fine))
        flips = [level for level, row in zip(fine, rows) if row[0]]
        trip = flips[0] - 0.05e-3 if flips else low + 1.05e-3

        # resolution and clk to q with alternating small inputs
        report = []
        for delta in (10e-3, 1e-3, 0.1e-3, 0.01e-3):
            levels = [trip + delta * (1 if k % 2 else -1) for k in range(6)]
            data, _, first = run_latch(corner, levels, f"delta_{delta * 1e6:.0f}u")
            rows = decisions(data, vdd, first, len(levels))
            right = all(row[0] == (k % 2) for k, row in enumerate(rows))
            delays = [row[1] for row in rows[1:]]
            report.append((delta, right, np.nanmax(delays), rows))
        power = average_power(data, "i(Vvdd_sa)", first + LATCH_PERIOD, first + 5 * LATCH_PERIOD, vdd)
        print(f"== {corner}: ring stage threshold {vm * 1e3:.1f} mV, replica {ref * 1e3:.1f} mV, "
              f"trip {trip * 1e3:.2f} mV")
        print(f"  offset against the ring stage {(trip - vm) * 1e3:+.2f} mV, against the replica "
              f"{(trip - ref) * 1e3:+.2f} mV")
        for delta, right, worst, rows in report:
            kick = max(row[4] for row in rows)
            print(f"  +-{delta * 1e3:6.2f} mV: {'right' if right else 'WRONG'}, worst clk to q "
                  f"{worst * 1e12:6.1f} ps, kickback on a 250 fF node {kick * 1e3:.2f} mV")
        print(f"  power at 1 GHz {power * 1e6:.1f} uW, so {power * 0.4 * 1e6:.1f} uW at 400 MHz")


def balance(args):
    """Split of the response near both edges into the mid-rail pull and the net pull-down."""
    step = 6e-12
    only = [(half, sign * step) for half in (0, 1) for sign in (-1, 1)]
    for corner in args.corners:
        period, latency, rows = phase_response(corner, only=only)
        rows = [tuple(row) for row in rows]
        rising = [row for row in rows if abs(row[0]) < period / 4]
        falling = [row for row in rows if abs(row[0]) >= period / 4]
        rising.sort()
        falling.sort(key=lambda row: row[0] % period)
        rise_mean = np.mean([row[1] for row in rising])
        fall_mean = np.mean([row[1] for row in falling])
        rise_slope = -(rising[1][1] - rising[0][1]) / (rising[1][0] - rising[0][0])
        fall_slope = -(falling[1][1] - falling[0][1]) / ((falling[1][0] - falling[0][0]) % period)
        print(f"== {corner}: ring {1e-9 / period:.3f} GHz")
        for theta, shift, spread, low, high in rows:
            print(f"  theta {theta * 1e12:8.2f} ps shift {shift * 1e12:7.3f} ps x0 {low:.3f} to {high:.3f} V")
        print(f"  mean shift near the rising edge {rise_mean * 1e12:+.2f} ps, falling {fall_mean * 1e12:+.2f} ps")
        print(f"  slope near the rising edge {rise_slope:.3f}, falling {fall_slope:.3f}")


# pull on both sides: phase step and single pulses as the model bench runs them

PULL_WORK = Path("/tmp/pull")


def seeded_trim(args):
    """samp_ck after ref_in at some dly codes, with nominal devices and with each seed's mismatch.

    A seed's pulsegen is the model bench's seeded copy (tumiclk.balance.seeded): delvtrand at
    15 mV rms on every device of samp_ck's path, drawn from the seed.
    """
    from tumiclk import balance as latch_balance

    cells = model_cells()

    def one(job):
        corner, seed, code = job
        deck, edges, vdd = path_deck(corner, code)
        tag = "nominal"
        if seed:
            copies = latch_balance.seeded(cells, seed)
            copy = latch_balance._subckt(copies.cells, f"pulsegen_seed{seed}")
            deck = deck.replace(" pulsegen\n", f" pulsegen_seed{seed}\n") + "\n" + copy + "\n"
            tag = f"seed{seed}"
        data = simulate(WORK / f"trim_{corner}_{tag}_{code}", deck, "path", 2 * TREF + 0.4e-9, PATH_VECTORS)
        return job, measure_path(data, edges, vdd)["ref_in_to_samp_ps"]

    jobs = [(corner, seed, code) for corner in args.corners for seed in [0] + args.seeds for code in args.codes]
    with ThreadPoolExecutor(3) as pool:
        found = dict(pool.map(one, jobs))
    for corner in args.corners:
        print(f"== {corner}: ref_in to samp_ck (ps) at dly " + ", ".join(str(code) for code in args.codes))
        for seed in [0] + args.seeds:
            name = f"seed {seed}" if seed else "nominal"
            print(f"  {name:8s} " + " ".join(f"{found[(corner, seed, code)]:7.2f}" for code in args.codes))


def model_cells():
    """The model bench's cells, each from the file in <NAME>_FILE when a variant is under test."""
    config = tomllib.loads((ROOT / "signoff/tumiclk.toml").read_text())
    entries = {cell["name"]: cell for cell in config["cell"]}
    names = next(entry for entry in config["bench"] if entry["name"] == "model")["cell"]
    paths = [os.environ.get(f"{name.upper()}_FILE") or ROOT / (entries[name].get("schematic")
                                                              or entries[name]["netlist"]) for name in names]
    return "\n".join(Path(path).read_text() for path in paths)


def pull_corner(corner, folder, pulses=True):
    vdd = vdd_of(corner)
    bench = loop.Bench(folder, vdd, header=header(corner), cells=model_cells())
    start = bench.start_code()
    print(f"== {corner}: band {start.band}, code {start.fine} + {start.frac}/16", flush=True)

    # The step's latch balance run is left out, as the model bench's figures here do not need it.
    extra = {"with_balance": False} if "with_balance" in inspect.signature(bench.phase_step).parameters else {}
    step = bench.phase_step(start.band, start.fine, start.fine_error, **extra)
    period = step.trajectory[1]
    print(f"  beta {step.beta:.4f}, bandwidth {model.bandwidth(step.beta) / 1e6:.2f} MHz, "
          f"neutral {step.neutral * 1e12:.2f} ps, pulse centre {step.centre * 1e12:.2f} ps, dly {step.dly}", flush=True)
    if not pulses:
        return

    def single(index):
        return bench.single_pulse(start.band, start.fine, step.dly, step.trajectory, step.neutral, index)

    with ThreadPoolExecutor(3) as pool:
        points = list(pool.map(single, range(loop.PHASES)))
    errors, shifts = loop.injection_table(points, period)
    lines = ["error_ps shift_ps"] + [f"{e * 1e12:.3f} {g * 1e12:.3f}" for e, g in zip(errors, shifts)]
    (folder / "injection.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"  {line}")
    try:
        found = model_bench.capture(errors, shifts, period)
    except MeasurementError as error:
        print(f"  capture not measured: {error}")
    else:
        print(f"  capture early {found.early * 1e12:.2f} ps, late {found.late * 1e12:.2f} ps; "
              f"peak pull early {found.pull_early * 1e12:.2f} ps, late {found.pull_late * 1e12:.2f} ps", flush=True)


def pull(args):
    for corner in args.corners:
        pull_corner(corner, PULL_WORK / args.name / corner, not args.step_only)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    p = sub.add_parser("path")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.add_argument("--steps", action="store_true")
    p.set_defaults(func=path)
    p = sub.add_parser("free")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.add_argument("--bands", nargs="+", type=int)
    p.add_argument("--fine", type=int, default=256)
    p.set_defaults(func=free_run)
    p = sub.add_parser("gain")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.add_argument("--fine", action="store_true")
    p.set_defaults(func=gain)
    p = sub.add_parser("latch")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.set_defaults(func=latch)
    p = sub.add_parser("balance")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.set_defaults(func=balance)
    p = sub.add_parser("trim")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.add_argument("--seeds", nargs="+", type=int, default=[1, 2, 3, 4])
    p.add_argument("--codes", nargs="+", type=int, default=[0, 14, 15, 16, 17, 31])
    p.set_defaults(func=seeded_trim)
    p = sub.add_parser("pull")
    p.add_argument("--corners", nargs="+", default=["typ"])
    p.add_argument("--name", default="dev", help="run folder under /tmp/pull")
    p.add_argument("--step-only", action="store_true", help="the phase-step run alone, for beta")
    p.set_defaults(func=pull)
    args = parser.parse_args()
    args.func(args)


if __name__ == "__main__":
    main()
