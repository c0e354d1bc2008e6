"""A stopped run, the cache it leaves, and a worker's result after other decks"""
import dataclasses
import json
import multiprocessing
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import cache as cache_mod, characterize as ch
from udagecheck.engine.procedures import timing as timing_mod
from udagecheck.studies import baseline

ROOT = Path(__file__).resolve().parent.parent
RUN = [sys.executable, str(ROOT / "tests" / "run_small.py")]
FRESH, AGED = "tt_100C_1v80", "tt_100C_1v80_aged"
NOR3 = "sky130_fd_sc_hd__nor3_4"
# the nor3_4 A->Y entry where the engine and `ngspice -b` once differed by 1.5e-6 (a rounded tstop)
SLEW, LOAD = 0.122474, 0.00344101


def group_processes(pgid: int) -> list[str]:
    """'pid command' of every live process in a process group."""
    out = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        # pid (comm) state ppid pgrp ...
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[2]) == pgid and fields[0] != "Z":
            out.append(f"{stat.parent.name} {text[text.index('(') + 1:text.rindex(')')]}")
    return out


def gone_within(pgid: int, seconds: float) -> list[str]:
    """The group's processes left after `seconds` (none once it is empty)."""
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        left = group_processes(pgid)
        if not left:
            return []
        time.sleep(0.1)
    return group_processes(pgid)


def start(build: Path) -> subprocess.Popen:
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen(RUN + ["--build", str(build)], cwd=ROOT, env=env, start_new_session=True,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def after_first_part(p: subprocess.Popen) -> list[str]:
    """stderr up to the first finished part's progress line."""
    lines = []
    for line in p.stderr:
        lines.append(line)
        print(line, end="")
        if line.startswith("[1/"):
            return lines
    raise AssertionError("the run ended before its first part finished:\n" + "".join(lines))


def entries(root: Path) -> list[Path]:
    return [f for f in root.rglob("*.json") if not f.name.startswith(".tmp-")]


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_a_stopped_run_ends_its_workers_and_a_rerun_reads_its_points(tmp_path, signum):
    p = start(tmp_path)
    after_first_part(p)
    if signum == signal.SIGINT:
        os.killpg(p.pid, signum)                 # Ctrl-C reaches the whole group
    else:
        os.kill(p.pid, signum)                   # a scheduler's time-out reaches the parent alone
    left = gone_within(p.pid, 5.0)
    rest = p.stderr.read()
    print(rest)
    assert left == [], f"processes left 5 s after {signum.name}: {left}"
    assert p.wait() == 128 + signum
    m = re.search(rf"stopped by {signum.name}; 2 workers ended; (\d+) points of this run are in the cache", rest)
    assert m, rest

    # every entry whole, and as many as the run said
    cached = entries(tmp_path / "cache")
    for f in cached:
        assert isinstance(json.loads(f.read_text()), dict), f
    assert int(m.group(1)) == len(cached)
    assert 0 < len(cached) < 36
    if signum == signal.SIGINT:
        return

    # the rerun looks every cached point up and runs the others
    r = subprocess.run(RUN + ["--build", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, check=True)
    totals = json.loads(r.stdout)
    print(totals)
    assert totals == {"hits": len(cached), "misses": 36 - len(cached), "transients": 36 - len(cached)}


def test_workers_of_a_killed_parent_exit_by_themselves(tmp_path):
    p = start(tmp_path)
    after_first_part(p)
    os.kill(p.pid, signal.SIGKILL)
    p.wait()
    left = gone_within(p.pid, 5.0)
    assert left == [], f"workers left 5 s after their parent was killed: {left}"


def test_each_part_runs_in_a_worker_of_its_own(tmp_path):
    # a libngspice session's every `source` makes the next one slower, so no worker loads twice
    setup, part = one_entry(FRESH, "sky130_fd_sc_hd__clkinv_8", tmp_path / "cache", tmp_path, 0.1, 0.01)
    arc, slews, loads = part.arcs[0]
    parts = [dataclasses.replace(part, arcs=[(arc, slews, [load])], label=f"part {n}")
             for n, load in enumerate([0.01, 0.02, 0.03])]
    results = ch.run_parts(setup, parts, workers=1)
    print([(r["label"], r["stats"]["pid"], r["stats"]["loads"]) for r in results])
    assert len({r["stats"]["pid"] for r in results}) == 3
    assert [r["stats"]["loads"] for r in results] == [1, 1, 1]


def test_a_cache_entry_cut_short_is_refused(tmp_path):
    c = cache_mod.Cache(tmp_path)
    c.put("ab" * 32, {"delay": 5.764021e-11, "slew": 4.063576e-11})
    whole = c.path("ab" * 32).read_text()
    for n in (len(whole) - 1, len(whole) // 2, 0):
        c.path("ab" * 32).write_text(whole[:n])
        with pytest.raises(cache_mod.CacheError, match="does not parse"):
            c.get("ab" * 32)


# --- one deck after other decks -------------------------------------------------------------------

def one_entry(corner: str, cell: str, cache: Path, build: Path, slew: float, load: float):
    k = kit_mod.kit(FRESH, [cell])
    nl = project.netlist(corner, cell).resolve()
    assert nl.is_file(), f"{nl} is missing: make the {corner} netlists first"
    s = dataclasses.replace(ch.setup(corner, k, cache), build=str(build))
    part = ch.cell_parts(cell, k["cells"][cell], str(nl), project.CORNERS[corner][4])[0]
    arc, _i1, i2 = part.arcs[0]
    part.arcs, part.pincaps, part.cmax = [(arc, [slew], [load])], [], {arc.name: i2[-1]}
    return s, part


def test_a_deck_gives_the_same_bits_after_another_deck(tmp_path):
    first = one_entry(FRESH, NOR3, tmp_path / "cache-alone", tmp_path, SLEW, LOAD)
    alone = ch.run_parts(first[0], [first[1]], workers=1)[0]

    # one worker: the aged nor3_4, then the same deck as above. One other deck is enough, and the
    # same subcircuit name on another netlist is the likeliest to leave state behind; each more
    # deck sourced makes the next load slower (design review V4)
    others = [one_entry(AGED, NOR3, tmp_path / "cache-after", tmp_path, SLEW, LOAD),
              one_entry(FRESH, NOR3, tmp_path / "cache-after", tmp_path, SLEW, LOAD)]
    parts = [p for _s, p in others]
    assert [p.variant for p in parts] == ["aged", "fresh"]
    # the engine gives each part a fresh worker; this pool's one worker runs both
    with multiprocessing.get_context("fork").Pool(1) as pool:
        after = pool.map(ch.run_part, [(s, p) for s, p in others], chunksize=1)
    assert len({r["stats"]["pid"] for r in after}) == 1
    assert after[1]["stats"]["transients"] == 2 and after[1]["stats"]["loads"] == 1
    a, b = alone["timing"][first[1].arcs[0][0].name], after[1]["timing"][parts[1].arcs[0][0].name]
    print(a, b)
    assert a == b
    assert after[0]["timing"] != b                      # the aged deck really ran another netlist


def test_the_engine_and_ngspice_b_agree_on_an_edge(tmp_path):
    setup, part = one_entry(FRESH, NOR3, tmp_path / "cache", tmp_path, SLEW, LOAD)
    ours = ch.run_parts(setup, [part], workers=1)[0]["timing"][part.arcs[0][0].name][0][0]
    arc = part.arcs[0][0]
    edges = timing_mod.edges(arc, SLEW, LOAD, part.cmax[arc.name])
    control, names = baseline.control_block(setup, part, arc, [(e, 0) for e in edges])
    deck = tmp_path / "batch" / "deck.sp"
    deck.parent.mkdir()
    out = baseline.run_process("ngspice", deck, baseline.batch_deck(ch.cell_deck(setup, part), control))
    theirs = {}
    derate = setup.header.get("slew_derate_from_library", 1.0)
    for e, section, n in zip(edges, baseline.parse(out, len(edges)), names):
        theirs.update(timing_mod.values(e, baseline.settled(setup, section, n, e), derate))
    print(ours, theirs)
    # meas keeps seven digits; numdgt=12 prints them all
    assert set(ours) == set(theirs)
    for name in ours:
        assert ours[name] == pytest.approx(theirs[name], rel=1e-12), name


def swallowing(signum: int) -> None:
    """A child that signals itself where an exception is swallowed, as multiprocessing's after-fork
    hooks swallow one, then waits."""
    try:
        os.kill(os.getpid(), signum)
        time.sleep(1)
    except Exception:
        pass
    time.sleep(30)


@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_a_worker_signalled_before_its_initializer_dies(signum):
    """A process forked under the run's stop handlers, before a worker's initializer replaces them,
    takes the signal's default action: `pool.terminate` once sent SIGTERM to a replacement worker
    that swallowed it and lived on, and `pool.join` waited for it."""
    from udagecheck.engine import pool as pool_mod
    ctx = multiprocessing.get_context("fork")
    with pool_mod.workers(1):
        child = ctx.Process(target=swallowing, args=(signum,))
        child.start()
        child.join(10)
        alive = child.is_alive()
        if alive:
            child.kill()
            child.join()
    print(f"{signal.Signals(signum).name}: child {'lived on' if alive else 'ended'}, exit code {child.exitcode}")
    assert not alive and child.exitcode == -signum
