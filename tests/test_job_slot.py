"""Job slots shared by the benches' simulations (tumiclk.ngspice.job_slot)."""

import subprocess
import sys
import threading

import pytest

from tumiclk.ngspice import job_slot
from tumiclk.waveform import MeasurementError


def test_slots_are_handed_out_until_none_is_free(tmp_path):
    with job_slot(wait=False, folder=tmp_path, count=2) as first:
        with job_slot(wait=False, folder=tmp_path, count=2) as second:
            with job_slot(wait=False, folder=tmp_path, count=2) as third:
                assert (first, second, third) == (0, 1, None)
        with job_slot(wait=False, folder=tmp_path, count=2) as again:
            assert again == 1


def test_a_waiting_run_starts_only_once_a_slot_is_freed(tmp_path):
    released = threading.Event()
    taken = []

    def waiter():
        with job_slot(wait=True, folder=tmp_path, count=1, poll=0.01) as index:
            taken.append((index, released.is_set()))

    with job_slot(wait=False, folder=tmp_path, count=1) as held:
        assert held == 0
        thread = threading.Thread(target=waiter)
        thread.start()
        thread.join(0.2)
        assert thread.is_alive() and not taken
        released.set()
    thread.join(10)
    assert taken == [(0, True)]


def test_a_slot_is_freed_when_its_holder_dies(tmp_path):
    holder = subprocess.Popen([sys.executable, "-c", (
        "import fcntl, sys, time\n"
        f"handle = open({str(tmp_path / 'slot0')!r}, 'a')\n"
        "fcntl.flock(handle, fcntl.LOCK_EX)\n"
        "print('held', flush=True)\n"
        "time.sleep(60)\n")], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with job_slot(wait=False, folder=tmp_path, count=1) as index:
            assert index is None
    finally:
        holder.kill()
        holder.wait()
    with job_slot(wait=False, folder=tmp_path, count=1) as index:
        assert index == 0


def test_an_error_in_the_block_frees_the_slot(tmp_path):
    with pytest.raises(RuntimeError):
        with job_slot(wait=False, folder=tmp_path, count=1):
            raise RuntimeError("simulation failed")
    with job_slot(wait=False, folder=tmp_path, count=1) as index:
        assert index == 0


@pytest.mark.parametrize("count", [0, -1, True, 2.0, "8"])
def test_a_garbled_slot_count_fails(tmp_path, count):
    with pytest.raises(MeasurementError):
        with job_slot(wait=False, folder=tmp_path, count=count):
            pass
