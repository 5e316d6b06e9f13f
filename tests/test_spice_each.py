"""Runs side by side in the ngspice runner"""

import threading
import time

import pytest

from ketzo import spice


def test_results_keep_the_order_of_the_items():
    # the first item ends last, so a list in order of ending would be reversed
    def work(item):
        time.sleep(0.02 * (3 - item))
        return item * 10

    assert spice.each(work, [0, 1, 2], workers=3) == [0, 10, 20]


def test_items_run_side_by_side_up_to_the_workers():
    running, most = [0], [0]
    lock = threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return item

    spice.each(work, range(6), workers=2)
    assert most[0] == 2


def test_an_error_is_raised_after_every_item_has_ended():
    ended = []

    def work(item):
        if item == 0:
            raise spice.SimulationError("run 0 failed")
        time.sleep(0.05)
        ended.append(item)
        return item

    with pytest.raises(spice.SimulationError, match="run 0 failed"):
        spice.each(work, [0, 1, 2], workers=3)
    assert sorted(ended) == [1, 2]


def test_one_worker_runs_in_turn():
    order = []
    spice.each(order.append, [3, 1, 2], workers=1)
    assert order == [3, 1, 2]
