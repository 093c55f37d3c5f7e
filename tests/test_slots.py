"""Processor slots of the benches"""

import os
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
    monkeypatch.setattr(spice, "SLOT_POLL", {True: 0.01, False: 0.02})
    return tmp_path


def most_at_once(runs, priority):
    """Largest number of holders at once over runs threads that each hold a slot briefly."""
    held, most, lock = [0], [0], threading.Lock()

    def work():
        with spice.processor_slot(priority):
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


def test_runs_never_exceed_the_slots(two_slots):
    print("six runs on two slots hold at most two at once")
    assert most_at_once(6, False) == 2


def test_others_leave_a_slot_for_a_chain_bench(two_slots):
    print("with a chain bench alive, other runs hold at most one of two slots")
    (two_slots / f"chain-{os.getpid()}").touch()
    assert most_at_once(4, False) == 1
    print("the chain bench's own runs take both")
    assert most_at_once(4, True) == 2


def test_marks_of_ended_processes_are_cleared(two_slots):
    print("a chain mark of an ended process does not hold a slot back")
    (two_slots / "chain-999999999").touch()
    assert most_at_once(4, False) == 2
    assert not (two_slots / "chain-999999999").exists()


def test_chain_mark_lasts_while_the_bench_runs(two_slots):
    with spice.chain_bench():
        assert spice.CHAIN.is_set()
        assert (two_slots / f"chain-{os.getpid()}").exists()
    assert not spice.CHAIN.is_set()
    assert not (two_slots / f"chain-{os.getpid()}").exists()
