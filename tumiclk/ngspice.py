"""Running ngspice decks in their own folders, one thread each."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


# signoff starts the benches side by side, and the closed-loop bench's one long run is the longest
# path of the sign-off, so the other benches run their simulations at this niceness and leave it its
# core. A run that heads a chain (without_waiting) keeps full priority, since the loop bench may be
# waiting on it through the run cache.
YIELDING_NICENESS = 10


# Job slots, one a core, shared by every bench on the machine. signoff starts every bench and
# corner at once, and a phase-step deck took 52% more CPU with sixteen copies running on 8 cores
# than alone, against 22% more with eight. A yielding bench's run waits for a free slot. The
# closed-loop bench's runs never wait: each takes a free slot, or else an extra mark, and a
# yielding run leaves as many free slots as there are extra marks, so the runs stay one a core.
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"tumiclk-slots-{os.getuid()}"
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


# Run cache

# The model, loop and seeds benches at one corner start from the same start code, phase step and
# rising balance, and a planted fault reruns a bench whose ring-only decks it does not change. A run
# whose deck is the same circuit and analysis as one already made, on the same ngspice, takes that
# run's output files instead of simulating again; a second caller waits on the first one's lock.
# The key is the deck with its comments, blank lines and unused subcircuits left out and every
# included file's text hashed in, so a change to any cell the deck reaches gives a new key. Decks
# that load a co-simulator or code model, or read a file other than by .include, always run.
RUN_CACHE = os.environ.get("TUMICLK_RUN_CACHE") or str(Path(tempfile.gettempdir()) / f"tumiclk-runs-{os.getuid()}")
UNCACHED = re.compile(r"d_cosim|codemodel|\bfile\s*=|^\s*\.(?:lib|load)\b|^\s*(?:load|source)\b",
                      re.IGNORECASE | re.MULTILINE)
_digests = {}


def _file_digest(path):
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise MeasurementError(f"the deck includes {path}, which cannot be read: {error}") from error
    stamp = (str(path.resolve()), status.st_size, status.st_mtime_ns)
    if stamp not in _digests:
        _digests[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[stamp]


def _instance_cell(line):
    """The subcircuit an X line instantiates: its last word that is no parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


class _Relative(Exception):
    """An .include that names its file relative to the run folder."""


def _logical_lines(text):
    """Lines without comments or blanks, continuation lines joined to theirs."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _expanded(lines, depth=0):
    """lines with the project's own included files written out and the kit's models as digests."""
    if depth > 8:
        raise MeasurementError("the deck's .include files nest more than 8 deep")
    out = []
    for line in lines:
        words = line.split(maxsplit=1)
        if words[0].lower() in (".include", ".inc") and len(words) == 2:
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute():
                raise _Relative(path)
            if pdk_root() in path.parents:
                out.append(f".include sha256:{_file_digest(path)}")
            else:
                try:
                    text = path.read_text()
                except OSError as error:
                    raise MeasurementError(f"the deck includes {path}, which cannot be read: {error}") from error
                out += _expanded(_logical_lines(text), depth + 1)
        else:
            out.append(line)
    return out


def used_text(deck_text):
    """The deck's lines that can change its result.

    The title, comments and blank lines are left out, the project's included files are written
    out, and only the subcircuits that the top level reaches are kept. Where an instance names a
    subcircuit that the deck does not define, every subcircuit is kept.
    """
    lines = _expanded(_logical_lines("\n".join(deck_text.splitlines()[1:])))
    top, cells, inside = [], {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = line.split()[1].lower()
            cells[inside] = [line]
        elif word == ".ends" and inside is not None:
            cells[inside].append(line)
            inside = None
        elif inside is not None:
            cells[inside].append(line)
        else:
            top.append(line)
    if inside is not None:
        raise MeasurementError(f"subcircuit {inside} has no .ends")

    used, pending = set(), [_instance_cell(line) for line in top if line[0] in "xX"]
    while pending:
        name = pending.pop()
        if name not in cells:
            used = set(cells)
            break
        if name not in used:
            used.add(name)
            pending += [_instance_cell(line) for line in cells[name][1:] if line[0] in "xX"]
    return "\n".join([*top, *(line for name in sorted(used) for line in cells[name])])


def run_key(deck_text, spiceinit):
    """The cache key of a deck, or None where the deck must always run."""
    if UNCACHED.search(deck_text):
        return None
    binary = shutil.which("ngspice")
    if binary is None:
        raise MeasurementError("ngspice is not on PATH")
    digest = hashlib.sha256(f"ngspice {_file_digest(binary)}\n{spiceinit}\n".encode())
    # signoff's own start-up file; its source path names the project's folder and is left out
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if userinit:
        lines = Path(userinit, ".spiceinit").read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.startswith("setcs sourcepath")).encode())
    try:
        digest.update(used_text(deck_text).encode())
    except _Relative:
        return None
    return digest.hexdigest()


def _outputs(folder):
    return {path.name: (status.st_size, status.st_mtime_ns)
            for path in folder.iterdir() if path.is_file() and (status := path.stat())}


@contextmanager
def _cached(key):
    """The cache entry's folder for key, its lock held for the block; None without a key."""
    if key is None:
        yield None
        return
    cache = Path(RUN_CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield cache / key
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


# An entry keeps the run's log as LOG, since the log is named after the caller's deck name, which
# the key leaves out, and the note of the run that made it as ORIGIN.
ENTRY_LOG = "LOG"
ENTRY_ORIGIN = "ORIGIN"


def _store(entry, folder, files, log, note):
    partial = entry.with_name(f"{entry.name}.{os.getpid()}.partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir()
    for name in files:
        shutil.copy2(folder / name, partial / (ENTRY_LOG if name == log.name else name))
    (partial / ENTRY_ORIGIN).write_text(note)
    os.rename(partial, entry)


def _restore(entry, folder, log):
    for path in entry.iterdir():
        if path.name != ENTRY_ORIGIN:
            shutil.copyfile(path, log if path.name == ENTRY_LOG else folder / path.name)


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
    """Write deck_text into folder and run ngspice in batch mode there, or take the cached run of the same deck.

    Raises MeasurementError when ngspice fails, reports an error or stops short of stop_time.
    Returns the log text.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = spiceinit_text()
    (folder / ".spiceinit").write_text(spiceinit)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    key = run_key(deck_text, spiceinit) if timeout is None else None
    with _cached(key) as entry:
        if entry is not None and entry.is_dir():
            _restore(entry, folder, log)
            (folder / f"{name}.cached").write_text(f"taken from the run cache, key {key}\n"
                                                   + (entry / ENTRY_ORIGIN).read_text())
            text = log.read_text(errors="replace")
            check_log(deck, log, 0, text)
            check_stop(deck, log, text, stop_time)
        else:
            before = _outputs(folder)
            env = dict(os.environ, OMP_NUM_THREADS="1")
            niced = _yields and getattr(_thread, "wait", None) is not False
            with job_slot(), open(log, "w") as handle:
                result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                        stderr=subprocess.STDOUT, env=env, timeout=timeout,
                                        preexec_fn=_lower_priority if niced else None)
            text = log.read_text(errors="replace")
            check_log(deck, log, result.returncode, text)
            check_stop(deck, log, text, stop_time)
            if entry is not None:
                after = _outputs(folder)
                made = [name_ for name_, stamp in after.items()
                        if before.get(name_) != stamp and name_ not in (deck.name, ".spiceinit")]
                _store(entry, folder, made, log, f"first run in {folder}\n")
    return text
