"""Processor slots of the benches"""

import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_report  # noqa: E402
import spice  # noqa: E402


def slots(tmp_path, monkeypatch, count):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", count)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    return tmp_path


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    return slots(tmp_path, monkeypatch, 2)


@pytest.fixture
def five_slots(tmp_path, monkeypatch):
    return slots(tmp_path, monkeypatch, 5)


def most_at_once(runs, level, long_run=False, taken=None):
    """Largest number of holders at once over runs threads that each hold a slot briefly.

    taken, a list, collects the index of every slot held.
    """
    held, most, lock = [0], [0], threading.Lock()

    def work():
        with spice.processor_slot(level, "brief", long_run) as index:
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
                if taken is not None:
                    taken.append(index)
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
        with spice.processor_slot(spice.NORMAL, "holder"):
            release.wait(timeout=30)

    def waiter(level):
        with spice.processor_slot(level, "waiter"):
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


def test_short_bench_is_served_before_the_chain(two_slots):
    print("a chain run that waits first gets its slot after a short bench's run that waits beside it")
    assert served_order(spice.CHAIN, spice.SHORT) == [spice.SHORT, spice.CHAIN]
    print("and in the other order too")
    assert served_order(spice.SHORT, spice.CHAIN) == [spice.SHORT, spice.CHAIN]


def test_long_runs_never_take_the_last_two_slots(five_slots):
    print("eight long runs on five slots hold at most three at once, slots 0 to 2 only")
    taken = []
    assert most_at_once(8, spice.CHAIN, long_run=True, taken=taken) == 3
    assert len(taken) == 8 and set(taken) <= {0, 1, 2}
    print("other runs take the highest slots first")
    assert spice.slot_order(False) == [4, 3, 2, 1, 0]
    assert spice.slot_order(True) == [0, 1, 2]


@pytest.mark.parametrize("count", [1, 2])
def test_long_runs_take_every_slot_of_a_small_machine(tmp_path, monkeypatch, count):
    print(f"with {count} slots a long run has no cap")
    slots(tmp_path, monkeypatch, count)
    assert spice.slot_order(True) == list(range(count))
    assert most_at_once(4, spice.CHAIN, long_run=True) == count


def test_short_runs_get_slots_beside_waiting_long_runs(five_slots):
    print("five long chain runs hold three slots, and normal runs still get the other two while two long runs wait")
    release, holding = threading.Event(), []

    def holder():
        with spice.processor_slot(spice.CHAIN, "long", long_run=True) as index:
            holding.append(index)
            release.wait(timeout=30)

    holders = [threading.Thread(target=holder) for _ in range(5)]
    for thread in holders:
        thread.start()
    while len(holding) < 3 or len(list(five_slots.glob("waiting-*"))) < 2:
        time.sleep(0.01)
    assert sorted(holding) == [0, 1, 2]
    taken = []
    try:
        assert most_at_once(6, spice.NORMAL, taken=taken) == 2
        assert set(taken) == {3, 4}
        print("the long runs still wait, with their marks left")
        assert len(list(five_slots.glob("waiting-*"))) == 2
    finally:
        release.set()
        for thread in holders:
            thread.join(timeout=30)
    assert not any(thread.is_alive() for thread in holders)


def test_a_freed_low_slot_goes_to_the_waiting_long_chain_run(five_slots):
    print("with every slot held, a freed low slot goes to a long chain run before a normal run that waits first")
    releases, finished = [threading.Event() for _ in range(5)], threading.Event()
    holding, order = [], []

    def holder(number, long_run):
        with spice.processor_slot(spice.NORMAL, "holder", long_run) as index:
            holding.append((number, index))
            releases[number].wait(timeout=30)

    def waiter(level, long_run):
        with spice.processor_slot(level, "waiter", long_run):
            order.append(level)
            finished.wait(timeout=30)

    holders = [threading.Thread(target=holder, args=(number, number < 3)) for number in range(5)]
    for thread in holders:
        thread.start()
    while len(holding) < 5:
        time.sleep(0.01)
    waiters = [threading.Thread(target=waiter, args=(spice.NORMAL, False)),
               threading.Thread(target=waiter, args=(spice.CHAIN, True))]
    for thread in waiters:
        thread.start()
        time.sleep(0.05)
    while len(list(five_slots.glob("waiting-*"))) < 2:
        time.sleep(0.01)
    low = next(number for number, index in holding if index == 0)
    releases[low].set()
    while not order:
        time.sleep(0.01)
    assert order == [spice.CHAIN]
    finished.set()
    for release in releases:
        release.set()
    for thread in holders + waiters:
        thread.join(timeout=30)
    assert order == [spice.CHAIN, spice.NORMAL]


def test_a_long_wait_writes_one_line_that_the_report_reads(two_slots, monkeypatch, capsys):
    print("a run that waits for a slot writes its name, wait and bench minute on standard error")
    monkeypatch.setattr(spice, "WAIT_SHOWN", 0.0)
    print("the bench started ten minutes before")
    monkeypatch.setattr(spice, "BENCH_START", time.monotonic() - 600)
    release, holding = threading.Event(), []

    def holder():
        with spice.processor_slot(spice.CHAIN, "holder") as index:
            holding.append(index)
            release.wait(timeout=30)

    holders = [threading.Thread(target=holder) for _ in range(2)]
    for thread in holders:
        thread.start()
    while len(holding) < 2:
        time.sleep(0.01)
    capsys.readouterr()

    def waiter_run():
        with spice.processor_slot(spice.SHORT, "line_tt/deck 5ps"):
            pass

    waiter = threading.Thread(target=waiter_run)
    waiter.start()
    while not list(two_slots.glob("waiting-*")):
        time.sleep(0.01)
    time.sleep(0.2)
    release.set()
    for thread in holders + [waiter]:
        thread.join(timeout=30)
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert captured.out == "" and len(lines) == 1
    assert lines[0].startswith("slot wait: run line_tt/deck_5ps waited ")
    assert "=" not in lines[0]
    seconds, minute = cpu_report.longest_wait(captured.err)
    assert seconds >= 0.1
    assert 10.0 <= minute < 20.0


def test_a_short_wait_writes_nothing(two_slots, capsys):
    print("a run that finds a free slot writes no wait line")
    with spice.processor_slot(spice.NORMAL, "quick"):
        pass
    assert capsys.readouterr().err == ""


def test_marks_of_ended_processes_are_cleared(two_slots):
    print("a chain run's mark left by an ended process does not hold a filler back")
    mark = two_slots / "waiting-999999999-1-2-2"
    mark.touch()
    assert most_at_once(4, spice.FILLER) == 2
    assert not mark.exists()


@pytest.mark.parametrize("mark", ["waiting-1-2", "waiting-1-2-3", "waiting-1-2-x-2"])
def test_unreadable_mark_fails(two_slots, mark):
    print(f"a waiting mark {mark} without its priority and reach stops the run")
    (two_slots / mark).touch()
    with pytest.raises(spice.SimulationError):
        with spice.processor_slot(spice.NORMAL, "run"):
            pass


def test_unknown_priority_fails(two_slots):
    with pytest.raises(ValueError):
        with spice.processor_slot(7, "run"):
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
