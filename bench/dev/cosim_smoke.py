#!/usr/bin/env python3
"""d_cosim smoke test: the control logic in Icarus under ngspice, started from override codes."""

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tumiclk.ngspice import run  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

# the wrapper goes first so that its timescale covers the rest
WRAPPER = ROOT / "rtl/tumiclk_cosim.sv"
RTL = [WRAPPER] + sorted(path for path in (ROOT / "rtl").glob("*.sv")
                         if not path.name.endswith("_cosim.sv"))
OUTPUTS = ([f"cen{i}" for i in range(14, -1, -1)] + [f"f{i}" for i in range(8, -1, -1)] + ["inj_en", "fall"]
           + [f"dly{i}" for i in range(4, -1, -1)] + ["lock"])
STOP = 100e-9


def compile_logic(folder, band, fine):
    command = ["iverilog", "-g2012", "-o", str(folder / "ctl.vvp"),
               "-P", f"tumiclk_cosim.OVR_BAND={band}", "-P", f"tumiclk_cosim.OVR_FINE={fine}",
               "-s", "tumiclk_cosim"] + [str(path) for path in RTL]
    subprocess.run(command, check=True)


def read_bits(log, tag):
    bits = {}
    for name in OUTPUTS:
        match = re.search(rf"^{tag}_{name}\s*=\s*(\S+)", log, flags=re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"no value for {name} at {tag}")
        volts = float(match.group(1))
        if 0.1 < volts < 0.6:
            raise MeasurementError(f"{name} at {tag} sits at {volts:.3f} V, neither 0 nor 1")
        bits[name] = int(volts > 0.35)
    return bits


def word(bits, names):
    value = 0
    for name in names:
        value = 2 * value + bits[name]
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--fine", type=int, default=207)
    parser.add_argument("--folder", default=str(ROOT / "build/cosim_smoke"))
    args = parser.parse_args()

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, args.band, args.fine)
    deck = (Path(__file__).parent / "cosim_smoke.sp").read_text()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    log = run(folder, deck, name="cosim_smoke", stop_time=STOP)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    failures = 0
    for tag in ("reset", "mid", "end"):
        bits = read_bits(log, tag)
        cen = word(bits, OUTPUTS[:15])
        fine = word(bits, OUTPUTS[15:24])
        dly = word(bits, OUTPUTS[26:31])
        band = bin(cen).count("1")
        good = (cen == (1 << args.band) - 1 and fine == args.fine and bits["inj_en"] == 1
                and dly == 16)
        failures += not good
        print(f"{tag:5s}: cen {cen:015b} (band {band}) fine {fine} inj_en {bits['inj_en']} "
              f"dly {dly} lock {bits['lock']} fall {bits['fall']} {'ok' if good else 'WRONG'}")
    steps = re.findall(r"^\s*(?:Transient time|Transient timepoints|Total iterations).*$", log,
                       flags=re.MULTILINE | re.IGNORECASE)
    print(f"cpu {cpu:.2f} s, wall {wall:.2f} s for {STOP * 1e9:.0f} ns at a 0.78 ps step")
    for line in steps:
        print(line.strip())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
