"""Simulations of one bench side by side: each task starts once its inputs are done, the first listed first."""

from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from typing import Callable, NamedTuple

from .waveform import MeasurementError


class Task(NamedTuple):
    name: str
    inputs: tuple        # names of the tasks whose results work takes, in order
    work: Callable       # work(*results of inputs)


def run(tasks, workers):
    """{name: result} of every task, at most workers of them running at a time.

    A task starts once all its inputs have finished; among the tasks ready to start, the one listed
    first goes first, so a bench lists its longest chain ahead. The first task that raises stops any
    further start; the running ones are waited for and the error is raised.
    """
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise MeasurementError(f"{workers!r} workers; a bench needs one or more")
    names = [task.name for task in tasks]
    if len(set(names)) != len(names):
        raise MeasurementError(f"a task name is listed twice in {names}")
    for task in tasks:
        unknown = [name for name in task.inputs if name not in names]
        if unknown:
            raise MeasurementError(f"task {task.name} takes {', '.join(unknown)}, which no task makes")

    results = {}
    waiting = list(tasks)
    running = {}
    failure = None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            if failure is None:
                for task in list(waiting):
                    if len(running) >= workers:
                        break
                    if all(name in results for name in task.inputs):
                        waiting.remove(task)
                        future = pool.submit(task.work, *(results[name] for name in task.inputs))
                        running[future] = task
            if not running:
                if failure is not None:
                    break
                raise MeasurementError(f"tasks {', '.join(task.name for task in waiting)} wait on each other")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                task = running.pop(future)
                error = future.exception()
                if error is None:
                    results[task.name] = future.result()
                elif failure is None:
                    failure = error
    if failure is not None:
        raise failure
    return results
