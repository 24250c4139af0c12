import threading
import time

import pytest

from tumiclk.tasks import Task, run
from tumiclk.waveform import MeasurementError


def test_inputs_reach_their_task_in_order():
    tasks = [Task("sum", ("a", "b"), lambda a, b: a - b), Task("a", (), lambda: 5), Task("b", (), lambda: 2)]
    assert run(tasks, 2) == {"a": 5, "b": 2, "sum": 3}
    # swapped inputs give the other sign
    tasks[0] = Task("sum", ("b", "a"), lambda b, a: a - b)
    assert run(tasks, 1)["sum"] == 3


def test_first_listed_ready_task_starts_first():
    order = []

    def note(name):
        return lambda *_: order.append(name)

    tasks = [Task("root", (), note("root")), Task("late", ("root",), note("late")),
             Task("early", (), note("early")), Task("after", ("root",), note("after"))]
    run(tasks, 1)
    # late waited on root while early was ready, and still goes ahead of it once root is done
    assert order == ["root", "late", "early", "after"]


def test_never_more_than_workers_at_once():
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def busy():
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1

    run([Task(f"t{index}", (), busy) for index in range(9)], 3)
    assert state["most"] == 3


def test_a_failure_stops_later_starts_and_is_raised():
    started = []

    def fail():
        raise MeasurementError("broken run")

    tasks = [Task("bad", (), fail), Task("next", ("bad",), lambda _: started.append("next")),
             Task("other", (), lambda: time.sleep(0.05) or started.append("other")),
             Task("queued", (), lambda: started.append("queued"))]
    with pytest.raises(MeasurementError, match="broken run"):
        run(tasks, 2)
    # other was running beside bad and is waited for; nothing starts after the failure
    assert started == ["other"]


@pytest.mark.parametrize("tasks, workers, message", [
    ([Task("a", ("b",), lambda b: b)], 1, "which no task makes"),
    ([Task("a", (), lambda: 1), Task("a", (), lambda: 2)], 1, "listed twice"),
    ([Task("a", ("b",), lambda b: b), Task("b", ("a",), lambda a: a)], 2, "wait on each other"),
    ([Task("a", (), lambda: 1)], 0, "workers"),
    ([Task("a", (), lambda: 1)], 2.0, "workers"),
])
def test_bad_graphs_fail(tasks, workers, message):
    with pytest.raises(MeasurementError, match=message):
        run(tasks, workers)
