#!/usr/bin/env python3
"""Run the control-logic testbenches in Icarus, lint with Verilator and synthesise with Yosys."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTS = ROOT / "tests/rtl"
BUILD = ROOT / "build/rtl"

# The wrapper comes first so its `timescale covers the files after it.
RTL = ["rtl/tumiclk_cosim.sv", "rtl/tumiclk_ctrl.sv", "rtl/freq_count.sv", "rtl/band_search.sv",
       "rtl/track.sv"]
CORE = RTL[1:]

# Failing cases kept as listed misses: "bench: check text", a tab, then the reason.
MISSES = ROOT / "tests/rtl/misses.txt"

BENCHES = {
    "tb_freq_count": ["rtl/freq_count.sv"],
    "tb_track": ["rtl/track.sv"],
    "tb_band_search": ["tests/rtl/ring_model.sv"] + CORE,
    "tb_loop": ["tests/rtl/ring_model.sv"] + CORE,
    "tb_reset": RTL,
}


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def listed_misses():
    misses = {}
    for line in MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            check, _, reason = line.partition("\t")
            if not reason.strip():
                raise SystemExit(f"{MISSES}: no reason for {check!r}")
            misses[check.strip()] = reason.strip()
    return misses


def bench(name, sources, misses, seen):
    """Compile and run one testbench. Returns (passed, failed) counts of its checks."""
    image = BUILD / f"{name}.vvp"
    code, text = run(["iverilog", "-g2012", "-I", str(TESTS), "-o", str(image),
                      str(TESTS / f"{name}.sv")] + sources)
    if code != 0:
        print(f"FAIL: {name} does not compile\n{text}")
        return 0, 1
    code, text = run(["vvp", "-n", str(image)])
    passed = failed = 0
    for line in text.splitlines():
        if line.startswith("PASS:"):
            passed += 1
        elif line.startswith("FAIL:"):
            check = f"{name}: {line[5:].strip()}"
            if check in misses:
                seen.add(check)
                print(f"MISS (listed): {check}")
                continue
            failed += 1
        else:
            continue
        print(f"{name}: {line}")
    # A bench that stops early or prints nothing has not run its checks.
    if code != 0 or "DONE" not in text.splitlines() or passed + failed == 0:
        print(f"FAIL: {name} did not finish (exit {code})\n{text[-2000:]}")
        failed += 1
    return passed, failed


def lint():
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "tumiclk_cosim"] + RTL)
    ok = code == 0 and "%Warning" not in text and "%Error" not in text
    print(("PASS" if ok else "FAIL") + ": verilator --lint-only -Wall")
    if not ok:
        print(text)
    return ok


def synthesis():
    script = f"read_slang {' '.join(CORE)}; synth -top tumiclk_ctrl; check -assert; stat"
    code, text = run(["yosys", "-p", script])
    statistics = text[text.rfind("Printing statistics"):]
    latches = [line for line in statistics.splitlines() if "$_DLATCH" in line or "$dlatch" in line]
    ok = code == 0 and not latches and "$_DFF" in text
    print(("PASS" if ok else "FAIL") + ": yosys read_slang and synth -top tumiclk_ctrl, no latch")
    if not ok:
        print(text[-3000:])
    return ok


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    passed = failed = 0
    misses = listed_misses()
    seen = set()
    for name, sources in BENCHES.items():
        good, bad = bench(name, sources, misses, seen)
        passed += good
        failed += bad
    for check in (lint, synthesis):
        if check():
            passed += 1
        else:
            failed += 1
    for check in sorted(set(misses) - seen):
        print(f"FAIL: listed miss did not fail, take it off the list: {check}")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
