#!/usr/bin/env python3
"""Flow bench: tumiclk_ctrl through the kit's stock OpenROAD flow, then slack at each library corner."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tumiclk import flow, ngspice, ring  # noqa: E402
from tumiclk.waveform import MeasurementError  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
DESIGN = "tumiclk_ctrl"
# The flow runs as one job of the sign-off's, on one thread and below the loop bench's priority, like
# the simulations of the other benches.
THREADS = 1
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def run(command, log, env=None):
    """Runs command with its output in log; False where it fails."""
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
    if result.returncode != 0:
        print(f"{command[0]} failed with exit code {result.returncode}, see {log}")
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("[ERROR"):
                print(line)
        return False
    return True


def library_files(flow_home, make_args, folder):
    """The slow and fast Liberty files, as the flow resolves them from its platform."""
    log = folder / "libraries.log"
    names = [f"print-{variable}" for variable in CORNERS.values()]
    if not run(["make", "-s", "-C", str(flow_home), *make_args, *names], log):
        raise MeasurementError("the flow's make could not list its libraries")
    files = {}
    for corner, variable in CORNERS.items():
        lines = [line for line in log.read_text().splitlines() if line.startswith(f"{variable}: ")]
        if len(lines) != 1 or not lines[0].split(": ", 1)[1].split():
            raise MeasurementError(f"{log}: no single {variable} line")
        files[corner] = lines[0].split(": ", 1)[1].split()
        for path in files[corner]:
            if not Path(path).is_file():
                raise MeasurementError(f"{variable} names {path}, which does not exist")
    return files


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("FLOW_HOME does not hold the stock OpenROAD flow")
        return 1
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            print(f"{tool} is not installed")
            return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow/run")).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make_args = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # RTL to routed design
    os.nice(ngspice.YIELDING_NICENESS)
    with ngspice.job_slot(wait=True):
        if not run(["make", "-C", str(flow_home), *make_args], folder / "flow.log"):
            return 1
    results = work / "results/asap7" / DESIGN / "base"
    logs = work / "logs/asap7" / DESIGN / "base"

    figures = {}
    try:
        figures["route_violations"] = flow.route_violations((logs / "5_2_route.log").read_text())
        libraries = library_files(flow_home, make_args, folder)

        # one library corner at a time, with the routed parasitics
        crossings = {}
        for corner, files in libraries.items():
            env = dict(os.environ, FLOW_RESULTS=str(results), TIMING_LIBS=" ".join(files),
                       TUMICLK_SDC=str(ROOT / "flow/tumiclk_ctrl.sdc"), FLOW_HOME=str(flow_home))
            log = folder / f"timing_{corner}.log"
            if not run(["openroad", "-exit", "-no_init", str(ROOT / "flow/timing.tcl")], log, env):
                return 1
            slack = flow.timing(log.read_text())
            figures[f"setup_slack_{corner}_ns"] = slack["setup_ns"]
            figures[f"hold_slack_{corner}_ns"] = slack["hold_ns"]
            crossings[corner] = slack["bare_crossings"]

        env = dict(os.environ, FLOW_RESULTS=str(results))
        log = folder / "design.log"
        if not run(["openroad", "-exit", "-no_init", str(ROOT / "flow/design.tcl")], log, env):
            return 1
        figures.update(flow.design(log.read_text()))
    except (OSError, MeasurementError) as error:
        print(f"flow figures could not be read: {error}")
        return 1

    # A path between clocks with no scheme of its own is timed as if the clocks were related, so its
    # slack means nothing and the constraints are incomplete.
    for corner, count in crossings.items():
        if count:
            print(f"{count} clock-domain crossings at the {corner} corner have no exception in the SDC, "
                  f"see {folder / f'timing_{corner}.log'}")
            return 1

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"cpu_s = {ring.child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
