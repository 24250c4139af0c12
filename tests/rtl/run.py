#!/usr/bin/env python3
"""Run the control-logic testbenches in Icarus, lint with Verilator and synthesise with Yosys."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tumiclk import misses as listed  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

TESTS = ROOT / "tests/rtl"
BUILD = ROOT / "build/rtl"

# d_cosim wrappers are tops of their own; every other file under rtl/ belongs to tumiclk_ctrl.
WRAPPERS = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*_cosim.sv"))
CORE = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")
              if str(path.relative_to(ROOT)) not in WRAPPERS)

# Failing cases kept as listed misses: "bench: check text", a tab, then the reason.
MISSES = ROOT / "tests/rtl/misses.txt"


def bench_sources(path):
    """Sources named on the testbench's `// sources:` line; `core` stands for every file of tumiclk_ctrl."""
    for line in path.read_text().splitlines():
        if line.startswith("// sources:"):
            sources = []
            for word in line.split(":", 1)[1].split():
                sources += CORE if word == "core" else [word]
            missing = [source for source in sources if not (ROOT / source).is_file()]
            if missing:
                raise SystemExit(f"{path.name}: missing sources {missing}")
            return sources
    raise SystemExit(f"{path.name}: no `// sources:` line")


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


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


def lint(wrapper):
    top = Path(wrapper).stem
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", top, wrapper] + CORE)
    ok = code == 0 and "%Warning" not in text and "%Error" not in text
    print(("PASS" if ok else "FAIL") + f": verilator --lint-only -Wall, top {top}")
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
    try:
        misses = listed.read(MISSES)
    except MeasurementError as error:
        raise SystemExit(str(error))
    seen = set()
    for path in sorted(TESTS.glob("tb_*.sv")):
        good, bad = bench(path.stem, bench_sources(path), misses, seen)
        passed += good
        failed += bad
    if not WRAPPERS:
        raise SystemExit("no d_cosim wrapper under rtl/")
    for check in [lambda wrapper=wrapper: lint(wrapper) for wrapper in WRAPPERS] + [synthesis]:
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
