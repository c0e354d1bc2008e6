"""The worker pool"""
from __future__ import annotations

import multiprocessing
import os
import signal
import sys
import threading
import time
from contextlib import contextmanager

WATCH_S = 0.2                 # a worker looks for its parent this often
STOPPING = (signal.SIGTERM, signal.SIGINT)

_points = None                # this run's count of points written to the cache, shared by its workers
_owner = None                 # the process that runs the pool and handles its stop signals


class Stopped(Exception):
    def __init__(self, signum: int):
        self.signum = signum
        super().__init__(signal.Signals(signum).name)


def _stop(signum, _frame):
    """The parent's handler of SIGTERM and SIGINT. A worker that the pool has just forked holds it
    until its initializer runs, and an exception raised there can be swallowed (multiprocessing
    runs its after-fork hooks under `except Exception`), which left a replacement worker alive and
    `pool.join` waiting for it. Such a worker takes the signal's default action instead."""
    if os.getpid() != _owner:
        signal.signal(signum, signal.SIG_DFL)
        os.kill(os.getpid(), signum)
        return
    raise Stopped(signum)


def _watch(parent: int) -> None:
    """Exit the worker once its parent has died (it is then adopted by another process)."""
    while os.getppid() == parent:
        time.sleep(WATCH_S)
    os._exit(1)


def _start_worker(points, parent: int) -> None:
    """Worker start: leave SIGINT to the parent, die at once on SIGTERM, die with the parent."""
    global _points
    _points = points
    # Ctrl-C reaches the whole process group; the parent ends the workers itself.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    # the default action kills a worker inside a long ngspice call, where a Python handler would wait
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    # A thread, not prctl(PR_SET_PDEATHSIG): that signal follows the thread that forked the worker,
    # and the pool forks replacements from a thread that ends at terminate, killing a worker
    # that holds the task queue's lock. ctypes releases the GIL, so the thread runs during ngspice.
    # The thread starts with SIGTERM blocked, so the signal always lands on the main thread,
    # where `cached` holds it off.
    old = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGTERM})
    threading.Thread(target=_watch, args=(parent,), daemon=True).start()
    signal.pthread_sigmask(signal.SIG_SETMASK, old)


def cached(put) -> None:
    """Write one point to the cache and count it; a SIGTERM waits until both are done, so the
    count a stopped run gives is the entries it wrote."""
    old = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGTERM})
    try:
        put()
        if _points is not None:
            with _points.get_lock():
                _points.value += 1
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, old)


@contextmanager
def workers(n: int, tasks_per_worker: int | None = 1):
    """A fork pool of n workers. SIGTERM or SIGINT in the parent ends the workers, says how many
    points this run cached, and exits 128 + the signal's number.

    A worker runs one task (a part, one model load) and exits, because each deck that a libngspice
    session sources makes its next `source` slower, by about 21 s with the sky130 models."""
    global _owner
    ctx = multiprocessing.get_context("fork")
    points = ctx.Value("q", 0)
    _owner = os.getpid()
    pool = ctx.Pool(n, initializer=_start_worker, initargs=(points, os.getpid()),
                    maxtasksperchild=tasks_per_worker)
    previous = {s: signal.signal(s, _stop) for s in STOPPING}
    try:
        yield pool
    except Stopped as stop:
        pool.terminate()
        pool.join()
        print(f"udagecheck: stopped by {stop}; {n} worker{'s' if n != 1 else ''} ended; {points.value} points of this run "
              "are in the cache, and a rerun reads them", file=sys.stderr, flush=True)
        raise SystemExit(128 + stop.signum) from None
    finally:
        for s, handler in previous.items():
            signal.signal(s, handler)
        pool.terminate()
        pool.join()
