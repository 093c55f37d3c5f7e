"""Processor slots of the benches"""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 2)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    return tmp_path


def most_at_once(runs, level):
    """Largest number of holders at once over runs threads that each hold a slot briefly."""
    held, most, lock = [0], [0], threading.Lock()

    def work():
        with spice.processor_slot(level):
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(runs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=30)
    assert not any(thread.is_alive() for thread in threads)
    return most[0]


def served_order(first, second):
    """Order in which a waiter of level first, then one of level second, get a slot freed after both wait."""
    order, release = [], threading.Event()

    def holder():
        with spice.processor_slot(spice.NORMAL):
            release.wait(timeout=30)

    def waiter(level):
        with spice.processor_slot(level):
            order.append(level)

    holders = [threading.Thread(target=holder) for _ in range(2)]
    for thread in holders:
        thread.start()
    while len(list(spice.SLOT_FOLDER.glob("waiting-*"))) or not all(t.is_alive() for t in holders):
        time.sleep(0.01)
    time.sleep(0.05)
    waiters = [threading.Thread(target=waiter, args=(level,)) for level in (first, second)]
    for thread in waiters:
        thread.start()
        time.sleep(0.05)
    release.set()
    for thread in holders + waiters:
        thread.join(timeout=30)
    assert not any(thread.is_alive() for thread in holders + waiters)
    return order


def test_runs_never_exceed_the_slots(two_slots):
    print("six runs on two slots hold at most two at once")
    assert most_at_once(6, spice.NORMAL) == 2
    assert most_at_once(6, spice.FILLER) == 2


def test_higher_priority_is_served_first(two_slots):
    print("a filler that waits first gets its slot after a chain run that waits beside it")
    assert served_order(spice.FILLER, spice.CHAIN) == [spice.CHAIN, spice.FILLER]
    print("and in the other order too")
    assert served_order(spice.CHAIN, spice.FILLER) == [spice.CHAIN, spice.FILLER]


def test_marks_of_ended_processes_are_cleared(two_slots):
    print("a chain run's mark left by an ended process does not hold a filler back")
    mark = two_slots / "waiting-999999999-1-2"
    mark.touch()
    assert most_at_once(4, spice.FILLER) == 2
    assert not mark.exists()


def test_unreadable_mark_fails(two_slots):
    print("a waiting mark without its priority stops the run")
    (two_slots / "waiting-1-2").touch()
    with pytest.raises(spice.SimulationError):
        with spice.processor_slot(spice.NORMAL):
            pass


def test_unknown_priority_fails(two_slots):
    with pytest.raises(ValueError):
        with spice.processor_slot(7):
            pass


def test_bench_and_thread_priorities():
    print("the bench's priority holds for its threads, and a thread's own overrides it for that thread only")
    assert spice.current_priority() == spice.NORMAL
    seen = {}
    with spice.bench_priority(spice.CHAIN):
        assert spice.current_priority() == spice.CHAIN

        def filler():
            with spice.run_priority(spice.FILLER):
                seen["filler"] = spice.current_priority()

        def other():
            seen["other"] = spice.current_priority()

        for target in (filler, other):
            thread = threading.Thread(target=target)
            thread.start()
            thread.join()
    assert seen == {"filler": spice.FILLER, "other": spice.CHAIN}
    assert spice.current_priority() == spice.NORMAL
