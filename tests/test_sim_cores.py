import fcntl
import os
import threading
import time

import pytest

from sim import cores


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("PLL_CORES_DIR", str(tmp_path / "pool"))
    monkeypatch.setattr(cores, "CORES", 2)
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
    return tmp_path / "pool"


def locked(pool, index):
    """True when another holder has the slot's lock."""
    with open(pool / f"slot-{index:02d}", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def hold(pool, index):
    (pool).mkdir(parents=True, exist_ok=True)
    handle = open(pool / f"slot-{index:02d}", "a")
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handle


def test_a_run_holds_one_slot_and_frees_it(pool):
    with cores.slot(extra_nice=cores.URGENT_NICE + 1 - os.nice(0)):
        assert [locked(pool, index) for index in range(2)] == [True, False]
        assert list((pool / "waiting").iterdir()) == []
    assert not locked(pool, 0)


def test_urgent_runs_try_the_extra_slots_first():
    assert cores.slot_order(0, 2) == [2, 3, 4, 5, 0, 1]
    assert cores.slot_order(cores.URGENT_NICE, 2) == [0, 1]
    assert cores.slot_order(19, 3) == [0, 1, 2]
    with pytest.raises(cores.PoolError):
        cores.slot_order(19, 0)


def test_ticket_names_sort_by_level_then_arrival():
    names = [cores.ticket_name(6, 30, 1, 1), cores.ticket_name(0, 50, 1, 1), cores.ticket_name(-5, 90, 1, 1),
             cores.ticket_name(6, 20, 1, 1), cores.ticket_name(19, 10, 1, 1)]
    assert sorted(names) == [names[2], names[1], names[3], names[0], names[4]]


def waiting_run():
    """A run at nice 19 in a thread, and the event that it sets once it holds its slot."""
    started = threading.Event()

    def run():
        with cores.slot(extra_nice=19 - os.nice(0)):
            started.set()

    thread = threading.Thread(target=run)
    thread.start()
    return thread, started


def test_a_run_waits_while_every_slot_is_held(pool):
    held = [hold(pool, 0), hold(pool, 1)]
    thread, started = waiting_run()
    time.sleep(0.2)
    assert not started.is_set()
    cores.release(held.pop())
    thread.join(timeout=5)
    assert started.is_set()
    cores.release(held.pop())


def test_a_waiter_ahead_in_level_is_served_first(pool):
    held = [hold(pool, 0), hold(pool, 1)]
    queue = pool / "waiting"
    queue.mkdir(parents=True)
    # a live waiter of a lower level than the run's, which the run must let go first
    ahead = queue / cores.ticket_name(0, time.time_ns(), os.getpid(), 1)
    ahead.touch()
    thread, started = waiting_run()
    cores.release(held.pop())
    time.sleep(0.2)
    assert not started.is_set()
    ahead.unlink()
    thread.join(timeout=5)
    assert started.is_set()
    cores.release(held.pop())


def test_the_ticket_of_an_ended_process_is_removed(pool, tmp_path):
    queue = pool / "waiting"
    queue.mkdir(parents=True)
    child = os.fork()
    if child == 0:
        os._exit(0)
    os.waitpid(child, 0)
    stale = queue / cores.ticket_name(0, 1, child, 1)
    stale.touch()
    (queue / "notes.txt").touch()
    live = cores.ticket_name(6, 2, os.getpid(), 1)
    (queue / live).touch()
    assert cores.waiting(queue) == [live]
    assert not stale.exists()
