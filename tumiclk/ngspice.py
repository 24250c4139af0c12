"""Running ngspice decks in their own folders, one thread each."""

import fcntl
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


# signoff starts the benches side by side, and the closed-loop bench's one long run is the longest
# path of the sign-off, so the other benches run their simulations at this niceness and leave it its
# core. A run that heads a chain (without_waiting) keeps full priority, since the rest of its bench
# waits for it.
YIELDING_NICENESS = 10


# Job slots, one a core, shared by every bench of this checkout. signoff starts every bench and
# corner at once, and a phase-step deck took 52% more CPU with sixteen copies running on 8 cores
# than alone, against 22% more with eight. A yielding bench's run waits for a free slot. The
# closed-loop bench's runs never wait: each takes a free slot, or else an extra mark, and a
# yielding run leaves as many free slots as there are extra marks, so the runs stay one a core.
SLOT_FOLDER = ROOT / "build/slots"
SLOT_POLL = 0.2   # s between looks for a free slot
_waits_for_slot = False
_yields = False


def yield_to_loop(wait=True):
    """Run this process's simulations below the closed-loop bench's priority.

    With wait its runs also wait for a free job slot; the closed-loop bench's own single pulses,
    which its loop run's figures wait for, do not.
    """
    global _waits_for_slot, _yields
    _yields = True
    _waits_for_slot = bool(wait)


_thread = threading.local()


@contextmanager
def without_waiting():
    """Runs started by this thread inside the block never wait for a slot, as the loop bench's do.

    A bench runs the head of its longest chain this way, since every other run waits for it. They
    also keep full priority.
    """
    previous = getattr(_thread, "wait", None)
    _thread.wait = False
    try:
        yield
    finally:
        _thread.wait = previous


def slot_count():
    """One job slot for each core this process may run on."""
    return len(os.sched_getaffinity(0))


def _lock(path):
    """An open handle holding path's flock, or None if another holds it."""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _release(handles):
    for handle in handles:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def _keep_first(found, kind):
    """([handle], (kind, index)) of the first locked (index, handle) pair, the rest released.

    ([], None) when there is none.
    """
    _release(handle for _, handle in found[1:])
    return ([found[0][1]], (kind, found[0][0])) if found else ([], None)


@contextmanager
def job_slot(wait=None, folder=None, count=None, poll=SLOT_POLL):
    """Hold one of count job slots, lock files in folder, for the length of the block.

    With wait, the block starts once a slot is free beyond those that the extra marks of runs
    without a slot stand for. Without, it starts at once and holds a free slot, or else an extra
    mark. Yields ("slot", index) or ("extra", index), or None when every mark is held too. Slots
    and marks are flocks on files of their own, so the system frees them when their holder ends,
    however it ends.
    """
    if wait is None:
        wait = _waits_for_slot if getattr(_thread, "wait", None) is None else _thread.wait
    folder = SLOT_FOLDER if folder is None else Path(folder)
    count = slot_count() if count is None else count
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MeasurementError(f"{count!r} job slots; there must be one or more")
    folder.mkdir(parents=True, exist_ok=True)
    slots = [folder / f"slot{index}" for index in range(count)]
    extras = [folder / f"extra{index}" for index in range(count)]
    while True:
        free = [(index, handle) for index, handle in enumerate(map(_lock, slots)) if handle is not None]
        if not wait:
            if free:
                held, name = _keep_first(free, "slot")
            else:
                marks = [(index, handle) for index, handle in enumerate(map(_lock, extras)) if handle is not None]
                held, name = _keep_first(marks, "extra")
            break
        marked = 0
        for path in extras:
            handle = _lock(path)
            if handle is None:
                marked += 1
            else:
                _release([handle])
        if len(free) > marked:
            held, name = _keep_first(free, "slot")
            break
        _release(handle for _, handle in free)
        time.sleep(poll)
    try:
        yield name
    finally:
        _release(held)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit_text():
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise MeasurementError(f"missing {osdi}")
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=15",
        f"osdi {osdi}",
        "",
    ])


def corner_header(corner=None):
    """The corner's model and parameter lines: $SIGNOFF_HEADER under signoff, else typical."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return Path(header).read_text()
    corner = corner or "TT"
    return "\n".join([
        f".include {pdk_root()}/asap7/models/ngspice/7nm_{corner}.pm",
        ".temp 25",
        ".param vdd=0.7",
        ".param rscale=1.0",
        ".param cscale=1.0",
        ".param cwire=0.15e-15",
        "",
    ])


def cells_text(files):
    """Leaf cells: $SIGNOFF_NETLIST under signoff, else the project's own files."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    return "\n".join(Path(ROOT, name).read_text() for name in files)


def _lower_priority():
    os.nice(YIELDING_NICENESS)


def check_log(deck, log, returncode, text):
    # A d_cosim model whose simulator shows no ports (a path that ngspice lowercased, for one)
    # only warns, and the logic's outputs then sit at zero for the whole run.
    bad = re.findall(r"^.*(?:error|abort|singular|timestep too small|simulation interrupted"
                     r"|mismatched xspice/co-simulator).*$",
                     text, flags=re.IGNORECASE | re.MULTILINE)
    bad = [line for line in bad if "errors = 0" not in line.lower()]
    if returncode != 0 or bad:
        reason = bad[0].strip() if bad else "no error line in the log"
        raise MeasurementError(f"{deck}: ngspice exit {returncode}, {reason}; see {log}")


def check_stop(deck, log, text, stop_time):
    """Fail a transient that stopped short of stop_time (none given: no check)."""
    if stop_time is None:
        return
    match = re.findall(r"^\s*tran_end\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if not match or float(match[-1]) < 0.999 * stop_time:
        raise MeasurementError(f"{deck}: transient stopped short of {stop_time}; see {log}")


def run(folder, deck_text, name="deck", stop_time=None, timeout=None):
    """Write deck_text into folder and run ngspice in batch mode there.

    Raises MeasurementError when ngspice fails, reports an error or stops short of stop_time.
    Returns the log text.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    niced = _yields and getattr(_thread, "wait", None) is not False
    with job_slot(), open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, timeout=timeout, preexec_fn=_lower_priority if niced else None)
    text = log.read_text(errors="replace")
    check_log(deck, log, result.returncode, text)
    check_stop(deck, log, text, stop_time)
    return text
