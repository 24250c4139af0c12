"""Divider over corners, input frequencies and nsel, three runs at a time."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import ngspice
from divider import analyse, deck

CASES = [(corner, freq, nsel, 1 + nsel)
         for corner in sys.argv[1].split(",")
         for freq in [float(f) * 1e9 for f in sys.argv[2].split(",")]
         for nsel in [int(n) for n in sys.argv[3].split(",")]]


def load(freq):
    """Source load; with SCALE_LOAD set the edges shrink with the period as a ring's would."""
    if os.environ.get("SCALE_LOAD"):
        return 6e-15 * 6.4e9 / freq
    return 6e-15


def one(case):
    corner, freq, nsel, seed = case
    folder = Path(f"/tmp/divider/sweep_{corner}_{freq / 1e9:.2f}_{nsel}")
    stop = 4 * 16 / freq + 2e-9
    try:
        ngspice.run(folder, deck(corner, freq, nsel, stop, seed, 1e-12, load(freq)), "divider", stop)
        result = analyse(folder, corner, freq)
    except Exception as error:  # report and go on with the others
        result = {"error": str(error)[:200]}
    return case, result


with ThreadPoolExecutor(3) as pool:
    for (corner, freq, nsel, seed), result in pool.map(one, CASES):
        shown = {k: (round(float(v), 3) if not isinstance(v, (list, str)) else v) for k, v in result.items()}
        print(corner, f"{freq / 1e9:.2f}", nsel, shown, flush=True)
