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


def test_waiting_decks_take_slots_in_rank_order():
    slots = spice_run.Slots(1, ranks=(("pulses", 0), ("lane", 0), ("frontend", 1)))
    order, ready = [], threading.Event()
    slots.acquire(0)

    def deck(name):
        with slots.hold(name):
            order.append(name)

    names = ["taps0", "frontend", "pulses0", "margin"]
    threads = [threading.Thread(target=deck, args=(name,)) for name in names]
    for thread in threads:
        thread.start()
        time.sleep(0.05)
    slots.release()
    for thread in threads:
        thread.join()
    # ranks first, then the order in which decks asked
    assert order == ["pulses0", "frontend", "taps0", "margin"]
    assert slots.rank("lane_cpre_off") == 0 and slots.rank("sampler_char") == 2


WAITER = """
import sys, time
sys.path.insert(0, sys.argv[1])
import spice_run
pool = spice_run.SlotPool(sys.argv[2], 1, poll=0.01)
pool.acquire(int(sys.argv[3]))
print("took", flush=True)
pool.release()
"""


def test_pool_lets_a_lower_rank_waiter_in_another_process_go_first(tmp_path):
    bench = str(Path(spice_run.__file__).parent)
    pool = spice_run.SlotPool(tmp_path, 1, poll=0.01)
    pool.acquire(0)
    first = subprocess.Popen([sys.executable, "-c", WAITER, bench, str(tmp_path), "0"], stdout=subprocess.PIPE, text=True)
    while not list(tmp_path.glob("rank0-*.wait")):
        time.sleep(0.01)
    got, later = [], threading.Event()

    def own():
        spice_run.SlotPool(tmp_path, 1, poll=0.01).acquire(3)
        got.append(time.monotonic())
        later.set()

    thread = threading.Thread(target=own)
    thread.start()
    time.sleep(0.2)
    assert not got, "a rank-3 deck took the slot while it was held"
    pool.release()
    assert first.stdout.readline().strip() == "took"
    first.wait()
    assert later.wait(5)
    thread.join()


def test_pool_ignores_the_marker_of_an_ended_process(tmp_path):
    (tmp_path / "rank0-1-1-0.wait").write_text("")
    start = time.monotonic()
    pool = spice_run.SlotPool(tmp_path, 1, poll=0.01)
    pool.acquire(5)
    pool.release()
    assert time.monotonic() - start < 0.5
    assert not list(tmp_path.glob("*.wait"))


def test_a_bench_without_decks_is_refused():
    with pytest.raises(ValueError):
        spice_run.Slots(0)


def test_a_heavy_deck_takes_its_weight_of_slots(tmp_path):
    pool = spice_run.SlotPool(tmp_path, 3, poll=0.01)
    slots = spice_run.Slots(3, pool, weights=(("taps", 2),))
    assert slots.weight("taps4") == 2 and slots.weight("lane0") == 1
    with slots.hold("taps0"):
        # one slot is left in the pool: a light deck of another process gets it, a heavy one does not
        start = time.monotonic()
        with spice_run.SlotPool(tmp_path, 3, poll=0.01):
            assert time.monotonic() - start < 0.5
        got = []
        other = spice_run.SlotPool(tmp_path, 3, poll=0.01)
        thread = threading.Thread(target=lambda: (other.acquire(weight=2), got.append(1), other.release()))
        thread.start()
        time.sleep(0.3)
        assert got == []
    thread.join(timeout=5)
    assert got == [1]


def test_a_deck_heavier_than_the_bound_is_refused(tmp_path):
    with pytest.raises(ValueError):
        spice_run.Slots(1, weights=(("taps", 2),)).acquire(weight=2)
    with pytest.raises(ValueError):
        spice_run.SlotPool(tmp_path, 1).acquire(weight=2)
