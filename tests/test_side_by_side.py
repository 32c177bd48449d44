"""ngspice.side_by_side: every task runs once, in order of start, as many at once as the idle cores allow."""

import threading
import time

from akimbo_pipe import ngspice


def tracked(count, hold_s=0.05):
    state = {"now": 0, "most": 0, "order": []}
    lock = threading.Lock()

    def task(index):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
            state["order"].append(index)
        time.sleep(hold_s)
        with lock:
            state["now"] -= 1
        return index * 10

    return state, [lambda index=index: task(index) for index in range(count)]


def test_busy_machine_runs_one_at_a_time():
    state, tasks = tracked(4)
    results = ngspice.side_by_side(tasks, idle=lambda: 0, settle_s=0.001)
    assert results == [0, 10, 20, 30]
    assert state["most"] == 1
    assert state["order"] == [0, 1, 2, 3]


def test_idle_machine_runs_all_at_once():
    state, tasks = tracked(4, hold_s=0.2)
    results = ngspice.side_by_side(tasks, idle=lambda: 8, settle_s=0.001)
    assert results == [0, 10, 20, 30]
    assert state["most"] == 4


def test_failure_reaches_the_caller():
    def fails():
        raise ngspice.BenchError("stopped")

    try:
        ngspice.side_by_side([fails], idle=lambda: 8, settle_s=0.001)
    except ngspice.BenchError as error:
        assert "stopped" in str(error)
    else:
        raise AssertionError("the failure was lost")


def test_idle_cores_is_a_count():
    assert isinstance(ngspice.idle_cores(), int)
