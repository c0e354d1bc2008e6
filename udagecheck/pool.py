"""The worker pool"""
from __future__ import annotations

import ctypes
import multiprocessing
import os
import signal
import sys
from contextlib import contextmanager

PR_SET_PDEATHSIG = 1          # prctl(2)
STOPPING = (signal.SIGTERM, signal.SIGINT)

_points = None                # this run's count of points written to the cache, shared by its workers


class Stopped(Exception):
    def __init__(self, signum: int):
        self.signum = signum
        super().__init__(signal.Signals(signum).name)


def _stop(signum, _frame):
    raise Stopped(signum)


def _start_worker(points, parent: int) -> None:
    """Worker start: die with the parent, die at once on SIGTERM, leave SIGINT to the parent."""
    global _points
    _points = points
    # Ctrl-C reaches the whole process group; the parent ends the workers itself.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    # the default action kills a worker inside a long ngspice call, where a Python handler would wait
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    # the parent may have died before prctl took effect
    if os.getppid() != parent:
        os._exit(1)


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
def workers(n: int):
    """A fork pool of n workers. SIGTERM or SIGINT in the parent ends the workers, says how many
    points this run cached, and exits 128 + the signal's number."""
    ctx = multiprocessing.get_context("fork")
    points = ctx.Value("q", 0)
    pool = ctx.Pool(n, initializer=_start_worker, initargs=(points, os.getpid()))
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
