"""Job slots shared by the benches' simulations (tumiclk.ngspice.job_slot)."""

import subprocess
import sys
import threading

import pytest

from tumiclk.ngspice import job_slot
from tumiclk.waveform import MeasurementError


def test_slots_then_extra_marks_are_handed_out_to_runs_that_never_wait(tmp_path):
    with job_slot(wait=False, folder=tmp_path, count=2) as first:
        with job_slot(wait=False, folder=tmp_path, count=2) as second:
            with job_slot(wait=False, folder=tmp_path, count=2) as third:
                with job_slot(wait=False, folder=tmp_path, count=2) as fourth:
                    with job_slot(wait=False, folder=tmp_path, count=2) as fifth:
                        assert (first, second, third, fourth, fifth) == (
                            ("slot", 0), ("slot", 1), ("extra", 0), ("extra", 1), None)
        with job_slot(wait=False, folder=tmp_path, count=2) as again:
            assert again == ("slot", 1)


def waiting(folder, count, released, taken):
    def waiter():
        with job_slot(wait=True, folder=folder, count=count, poll=0.01) as name:
            taken.append((name, released.is_set()))
    thread = threading.Thread(target=waiter)
    thread.start()
    return thread


def test_a_waiting_run_starts_only_once_a_slot_is_freed(tmp_path):
    released, taken = threading.Event(), []
    with job_slot(wait=False, folder=tmp_path, count=1) as held:
        assert held == ("slot", 0)
        thread = waiting(tmp_path, 1, released, taken)
        thread.join(0.2)
        assert thread.is_alive() and not taken
        released.set()
    thread.join(10)
    assert taken == [(("slot", 0), True)]


def holding(path):
    """A process of its own that holds path's flock until it is killed."""
    holder = subprocess.Popen([sys.executable, "-c", (
        "import fcntl, time\n"
        f"handle = open({str(path)!r}, 'a')\n"
        "fcntl.flock(handle, fcntl.LOCK_EX)\n"
        "print('held', flush=True)\n"
        "time.sleep(60)\n")], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    return holder


def test_a_waiting_run_leaves_a_free_slot_to_a_run_on_an_extra_mark(tmp_path):
    # Two slots: one held, the other free, and a run that never waits holds an extra mark.
    # The free slot stands for that run, so a waiting run starts only once the mark goes.
    released, taken = threading.Event(), []
    with job_slot(wait=False, folder=tmp_path, count=2) as held:
        assert held == ("slot", 0)
        holder = holding(tmp_path / "extra0")
        try:
            thread = waiting(tmp_path, 2, released, taken)
            thread.join(0.2)
            assert thread.is_alive() and not taken
            released.set()
        finally:
            holder.kill()
            holder.wait()
        thread.join(10)
    assert taken == [(("slot", 1), True)]


def test_a_slot_is_freed_when_its_holder_dies(tmp_path):
    holder = holding(tmp_path / "slot0")
    try:
        with job_slot(wait=False, folder=tmp_path, count=1) as name:
            assert name == ("extra", 0)
    finally:
        holder.kill()
        holder.wait()
    with job_slot(wait=False, folder=tmp_path, count=1) as name:
        assert name == ("slot", 0)


def test_an_error_in_the_block_frees_the_slot(tmp_path):
    with pytest.raises(RuntimeError):
        with job_slot(wait=False, folder=tmp_path, count=1):
            raise RuntimeError("simulation failed")
    with job_slot(wait=True, folder=tmp_path, count=1, poll=0.01) as name:
        assert name == ("slot", 0)


@pytest.mark.parametrize("count", [0, -1, True, 2.0, "8"])
def test_a_garbled_slot_count_fails(tmp_path, count):
    with pytest.raises(MeasurementError):
        with job_slot(wait=False, folder=tmp_path, count=count):
            pass


def test_a_thread_without_waiting_takes_an_extra_mark_while_others_wait(tmp_path, monkeypatch):
    from tumiclk import ngspice
    monkeypatch.setattr(ngspice, "_waits_for_slot", True)
    found = {}

    def run(name, first):
        if first:
            with ngspice.without_waiting():
                with job_slot(folder=tmp_path, count=1) as held:
                    found[name] = held
        else:
            with job_slot(folder=tmp_path, count=1, poll=0.01) as held:
                found[name] = held

    with job_slot(wait=False, folder=tmp_path, count=1):
        head = threading.Thread(target=run, args=("head", True))
        head.start()
        head.join(10)
        other = threading.Thread(target=run, args=("other", False))
        other.start()
        other.join(0.2)
        assert found == {"head": ("extra", 0)} and other.is_alive()
    other.join(10)
    assert found["other"] == ("slot", 0)
    with ngspice.without_waiting():
        pass
    assert getattr(ngspice._thread, "wait", None) is None
