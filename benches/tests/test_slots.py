"""The decks' slot pool: a bound across processes, and a bench's own bound inside it."""
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1])]

import spice_run  # noqa: E402

HOLDER = """
import sys, time
sys.path.insert(0, sys.argv[1])
import spice_run
with spice_run.SlotPool(sys.argv[2], int(sys.argv[3]), poll=0.01):
    print("held", flush=True)
    time.sleep(float(sys.argv[4]))
"""


def test_pool_holds_other_processes_to_its_count(tmp_path):
    bench = str(Path(spice_run.__file__).parent)
    holders = [subprocess.Popen([sys.executable, "-c", HOLDER, bench, str(tmp_path), "2", "1.5"],
                                stdout=subprocess.PIPE, text=True) for _ in range(2)]
    for holder in holders:
        assert holder.stdout.readline().strip() == "held"
    start = time.monotonic()
    with spice_run.SlotPool(tmp_path, 2, poll=0.01):
        waited = time.monotonic() - start
    for holder in holders:
        holder.wait()
    assert waited > 0.5


def test_pool_lets_a_deck_through_while_a_slot_is_free(tmp_path):
    pool = spice_run.SlotPool(tmp_path, 2, poll=0.01)
    with pool:
        start = time.monotonic()
        with spice_run.SlotPool(tmp_path, 2, poll=0.01):
            assert time.monotonic() - start < 0.5


def test_own_bound_and_pool_together(tmp_path):
    slots = spice_run.Slots(1, spice_run.SlotPool(tmp_path, 3, poll=0.01))
    inside, most = [0], [0]
    lock = threading.Lock()

    def deck():
        with slots:
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=deck) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 1


def test_a_pool_without_slots_is_refused(tmp_path):
    with pytest.raises(ValueError):
        spice_run.SlotPool(tmp_path, 0)
