"""A machine-wide pool of simulator slots.

Sign-off starts every bench point at once and lets nice levels share the cores, and its benches start several
ngspice runs each, so without a bound about ninety runs shared the 8 cores (run ci-p1) and each ran slower than
alone, the model's settling deck about 18 CPU minutes against 8.3 to 9.3 in the pool (runs ci-1225d and ci-1225e;
doc/failures.rst, sign-off time, attempt 8). Every ngspice run of the benches and the model takes a slot of this pool first: at most CORES runs at once,
and URGENT_EXTRA more for runs below URGENT_NICE (the lock runs' chains), so that a long block-bench run that holds a
slot never holds them up. A waiter is served in the order of its nice level, then of its arrival.

A slot is an exclusive lock on a file of the pool's folder, so the kernel frees it when its holder ends; a waiter
is a file named by its level, arrival and process, which its holder removes, and any waiter removes one whose
process has ended.
"""
import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

CORES = int(os.environ.get("PLL_CORES") or os.cpu_count() or 1)
URGENT_NICE = 5
URGENT_EXTRA = 4
POLL_SECONDS = 0.2
# levels run from -20 to 19; the offset keeps the names' sort order that of the levels
LEVEL_OFFSET = 20


class PoolError(Exception):
    pass


def folder():
    return Path(os.environ.get("PLL_CORES_DIR") or Path(tempfile.gettempdir()) / f"pll-cores-{os.getuid()}")


def ticket_name(level, arrival_ns, pid, thread):
    return f"{level + LEVEL_OFFSET:02d}-{arrival_ns:020d}-{pid}-{thread}"


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def waiting(queue):
    """Names of the live waiters in the order that they are served; the files of ended processes are removed."""
    names = []
    for path in queue.iterdir():
        parts = path.name.split("-")
        if len(parts) != 4 or not all(part.isdigit() for part in parts):
            continue
        if alive(int(parts[2])):
            names.append(path.name)
        else:
            path.unlink(missing_ok=True)
    return sorted(names)


def try_slots(pool, indices):
    """Open and lock every free slot of those indices; returns the open files that hold a lock, in their order."""
    held = []
    for index in indices:
        handle = open(pool / f"slot-{index:02d}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        held.append(handle)
    return held


def slot_order(level, cores=None):
    """The slots that a run at this level may take, in the order that it tries them: an urgent run tries the extra
    slots first, so that the cores' slots stay free for the others."""
    cores = CORES if cores is None else cores
    if cores < 1:
        raise PoolError(f"a pool of {cores} cores serves no run")
    shared = list(range(cores))
    return list(range(cores, cores + URGENT_EXTRA)) + shared if level < URGENT_NICE else shared


def release(handle):
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


@contextmanager
def slot(extra_nice=0):
    """Hold a slot of the pool for the block: a run at the process's nice level plus extra_nice."""
    level = os.nice(0) + extra_nice
    order = slot_order(level)
    pool = folder()
    queue = pool / "waiting"
    queue.mkdir(parents=True, exist_ok=True)
    own = ticket_name(level, time.time_ns(), os.getpid(), threading.get_ident())
    (queue / own).touch()
    handle = None
    try:
        while handle is None:
            names = waiting(queue)
            rank = names.index(own) if own in names else 0
            # the waiters ahead take the free slots first, and one that more waiters precede than it has slots
            # cannot be served yet
            held = try_slots(pool, order) if rank < len(order) else []
            if rank < len(held):
                handle = held.pop(0)
            for other in held:
                release(other)
            if handle is None:
                time.sleep(POLL_SECONDS)
    finally:
        (queue / own).unlink(missing_ok=True)
    try:
        yield
    finally:
        release(handle)
