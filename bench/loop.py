#!/usr/bin/env python3
"""Closed transistor loop: every analog block as transistors, the control logic in d_cosim."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import measure  # noqa: E402
from tumiclk.kit import kit_cells  # noqa: E402
from tumiclk.ngspice import cells_text, corner_header, run  # noqa: E402
from tumiclk.waveform import MeasurementError, crossings, mean_period, read_wrdata  # noqa: E402

LEAVES = ["refrx", "pulsegen", "injpair", "ringstage", "finebank", "presc23", "swallow",
          "strongarm", "outbuf", "dutydet", "prescdummy", "outbufdummy"]
KIT = ["BUFx2_ASAP7_75t_R"]

F_REF = 400e6
T_REF = 1 / F_REF
N = 16
TARGET = N * F_REF
REF_EDGE = 30e-12
STEP = T_REF / N / 200
CYCLES = 40
PHASE_ERROR = 20e-12
FREE_REF_DELAY = 1e-9

# Pins whose logic is not built yet: N = 16, duty trim at mid-scale, chopper off
STATIC = {"nsel1": 1, "nsel0": 0,
          "up3": 0, "up2": 0, "up1": 0, "up0": 0, "dn3": 0, "dn2": 0, "dn1": 0, "dn0": 0, "chop": 0}

# d_cosim wrapper vectors, most significant bit first
LOGIC_IN = ["ref_ck_d", "rst_n_d", "div_ck_d", "bb0_d", "bb1_d", "bb2_d", "nsel1", "nsel0"]
LOGIC_OUT = ([f"cen{i}_d" for i in range(14, -1, -1)] + [f"fine{i}_d" for i in range(8, -1, -1)]
             + ["inj_en_d"] + [f"dly{i}_d" for i in range(4, -1, -1)] + ["lock", "lol"])


def top_ports():
    cen = " ".join(f"cen{i}_d" for i in range(14, -1, -1))
    fine = " ".join(f"fine{i}_d" for i in range(8, -1, -1))
    static = " ".join(STATIC)
    dly = " ".join(f"dly{i}_d" for i in range(4, -1, -1))
    return f"ref_in clk_out {cen} {fine} inj_en_d {dly} {static} ref_ck_d div_ck_d bb0_d bb1_d bb2_d dec vdd 0"


def workers():
    return max(1, (os.cpu_count() or 3) // 3)


class Loop:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.header = corner_header()
        self.cells = cells_text([f"spice/{name}.sp" for name in LEAVES])
        if not os.environ.get("SIGNOFF_NETLIST"):
            self.cells += kit_cells(KIT)
        self.ring_ic = None

    def compile_logic(self, folder, band, fine):
        folder.mkdir(parents=True, exist_ok=True)
        # the wrapper goes first so that its timescale covers the rest
        wrapper = ROOT / "rtl/tumiclk_cosim.sv"
        sources = [str(wrapper)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv") if path != wrapper)
        command = ["iverilog", "-g2012", "-o", str(folder / "ctl.vvp"), "-s", "tumiclk_cosim",
                   f"-Ptumiclk_cosim.OVR_BAND={band}", f"-Ptumiclk_cosim.OVR_FINE={fine}", *sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")

    def deck(self, ref_delay, stop, probes, ic, inject=True, method="trap"):
        vdd = self.vdd
        # tie-offs through 1 kOhm, like any other source in the bench
        static = "\n".join(f"V{name} {name}_src 0 {vdd if level else 0}\nR{name} {name}_src {name} 1k"
                           for name, level in STATIC.items())
        ins = " ".join(f"{name}_dig" for name in LOGIC_IN)
        outs = " ".join(f"{name}_dig" for name in LOGIC_OUT)
        analog_in = " ".join(LOGIC_IN)
        # a free-running deck holds injection off and leaves the logic's inj_en unconnected
        analog_out = " ".join(name if inject or name != "inj_en_d" else "inj_en_open" for name in LOGIC_OUT)
        if not inject:
            static += "\nVinj_off inj_off 0 0\nRinj_off inj_off inj_en_d 1k"
        ic_line = " ".join(f"v(xtop.{node})={value:.6f}" for node, value in ic.items())
        high = T_REF / 2 - REF_EDGE
        return f"""* tumiclk closed loop
{self.header}
{self.cells}
.include {ROOT}/spice/ring.sp
.include {ROOT}/spice/tumiclk.sp

Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {high:.6e} {T_REF:.6e})
Rref ref_src ref_in 100
Xtop {top_ports()} tumiclk
Cload clk_out 0 20f
{static}

* logic in Icarus, bridges with 10 ps edges
Vrst rst_n_d 0 PWL(0 0 100p 0 110p {vdd})
Aadc [{analog_in}] [{ins}] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
Actl [{ins}] [{outs}] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["ctl.vvp"] delay=20p
Adac [{outs}] [{analog_out}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)

.ic {ic_line}
.option method={method} reltol=1e-4
.tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e} uic
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata probes.txt {" ".join(f"v({name})" for name in probes)} i(Vdd)
.endc
.end
"""

    def freerun(self, name, band, fine, ref_delay=FREE_REF_DELAY, stop=4e-9):
        folder = self.folder / name
        self.compile_logic(folder, band, fine)
        probes = ["xtop.x0", "ref_in", "xtop.samp_ck"]
        run(folder, self.deck(ref_delay, stop, probes, self.ring_ic, inject=False), stop_time=stop)
        data = read_wrdata(folder / "probes.txt", probes + ["i"])
        edges = crossings(data["t"], data["xtop.x0"], self.vdd / 2, "rise")
        edges = edges[edges > 0.8e-9]
        return {"freq": 1 / mean_period(edges), "edges": edges,
                "ref": crossings(data["t"], data["ref_in"], self.vdd / 2, "rise"),
                "samp": crossings(data["t"], data["xtop.samp_ck"], self.vdd / 2, "rise")}


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/loop")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    start = os.environ.get("LOOP_START", "rising")
    loop = Loop(folder, vdd)
    loop.ring_ic = {"x0": 0.0, "x1": vdd, "x2": 0.0}

    # band nearest the target at mid-scale, by bisection
    pool = ThreadPoolExecutor(workers())
    measured = {}

    def frequency(band, fine):
        if (band, fine) not in measured:
            measured[band, fine] = loop.freerun(f"band{band}_fine{fine}", band, fine)
        return measured[band, fine]["freq"]

    low, high = 0, 15
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, 256) < TARGET:
            low = middle
        else:
            high = middle
    ends = list(pool.map(lambda band: frequency(band, 256), [low, high]))
    band = low if abs(ends[0] - TARGET) <= abs(ends[1] - TARGET) else high

    # fine code by the secant method from two codes; the bank is not linear enough for one step
    codes = [128, 384]
    list(pool.map(lambda code: frequency(band, code), codes))
    for _ in range(3):
        lower, upper = sorted(codes[-2:])
        slope = (frequency(band, upper) - frequency(band, lower)) / (upper - lower)
        if slope <= 0:
            raise MeasurementError(f"fine code does not raise the frequency (slope {slope:.3e} Hz a code)")
        fine = int(round(codes[-1] + (TARGET - frequency(band, codes[-1])) / slope))
        if not 0 <= fine <= 511:
            raise MeasurementError(f"band {band} cannot reach {TARGET / 1e9:.3f} GHz (fine code {fine})")
        if fine in codes:
            break
        codes.append(fine)
        if abs(frequency(band, fine) / TARGET - 1) < 0.0002:
            break
    fine = min(codes, key=lambda code: abs(frequency(band, code) - TARGET))
    check = measured[band, fine]
    print(f"start_band = {band}")
    print(f"start_fine = {fine}")
    print(f"start_error_pct = {(check['freq'] / TARGET - 1) * 100:.4f}")

    # reference placed so that the first samp_ck edge lies PHASE_ERROR ahead of an x0 edge;
    # samp_ck's delay counts from the start of the source's edge, so the source's rise counts too
    if check["ref"].size == 0:
        raise MeasurementError("no reference edge in the free-running run")
    after = check["samp"][check["samp"] > check["ref"][0]]
    if after.size == 0 or after[0] - check["ref"][0] > T_REF / 2:
        raise MeasurementError("no samp_ck edge follows the reference edge")
    samp_delay = after[0] - FREE_REF_DELAY
    print(f"samp_delay_ps = {(after[0] - check['ref'][0]) * 1e12:.2f}")
    edge = check["edges"][check["edges"] > 1.2e-9][0]
    if start == "falling":
        edge += 0.5 * mean_period(check["edges"])
    ref_delay = edge - PHASE_ERROR - samp_delay
    while ref_delay > T_REF:
        ref_delay -= T_REF

    stop = ref_delay + CYCLES * T_REF + 0.2e-9
    run_folder = folder / "loop"
    loop.compile_logic(run_folder, band, fine)
    probes = ["ref_in", "clk_out", "xtop.x0"]
    # At the slow process trap integration stops 22.4 ns into this run with "timestep too
    # small", so the slow process runs with gear integration; the figure `gear` says which.
    method = "gear" if os.environ.get("SIGNOFF_PROCESS") == "ss" else "trap"
    run(run_folder, loop.deck(ref_delay, stop, probes, loop.ring_ic, method=method), stop_time=stop)
    print(f"gear = {1 if method == 'gear' else 0}")
    data = read_wrdata(run_folder / "probes.txt", probes + ["i"])
    ref = crossings(data["t"], data["ref_in"], vdd / 2, "rise")
    out = crossings(data["t"], data["clk_out"], vdd / 2, "rise")
    last = ref[-1] - 8 * T_REF

    # phase error at the first pulse, from the free-running x0 edges of the chosen sense before it
    x0 = crossings(data["t"], data["xtop.x0"], vdd / 2, "fall" if start == "falling" else "rise")
    first_samp = ref[0] + (after[0] - check["ref"][0])
    free = x0[(x0 > 0.5e-9) & (x0 < first_samp - 10e-12)]
    period = mean_period(free)
    predicted = free[-1] + period * np.round((first_samp - free[-1]) / period)
    print(f"start_phase_ps = {(predicted - first_samp) * 1e12:.2f}")

    print(f"lock_error_ps = {measure.lock_error_pp(out, ref, N, last_cycles=8) * 1e12:.3f}")
    spur = measure.spur_dbc(out, ref, N, last_cycles=16)
    print(f"spur_dbc = {spur.worst_dbc:.2f}")
    print(f"spur_harmonic = {spur.worst_harmonic}")
    print(f"dj_pp_ps = {measure.deterministic_jitter_pp(out, ref, N, last_cycles=8) * 1e12:.3f}")
    power = measure.average_power(data["t"], data["i"], vdd, last, ref[-1])
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.0f}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.SubprocessError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
