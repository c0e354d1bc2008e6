"""The time step's cost, alternated"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import shutil
import sys
import time
from pathlib import Path

import pandas as pd

from .. import project
from ..engine import characterize as ch
from ..engine import pool as pool_mod
from ..engine.procedures import timing as timing_mod
from ..engine.procedures.edge import STEP
from ..liberty import kit as kit_mod
from . import baseline
from .timestep import CANDIDATES

OLD = "ramp-bound"            # the step before the time-step study
NEW = next(n for n, s in CANDIDATES.items() if s == STEP)

_sessions: dict = {}


def edge_seconds(args: tuple) -> dict:
    """Worker: one edge, its wall seconds without the model load, time points and widenings."""
    setup, part, arc, e = args
    key = (part.label, setup.step)
    if key not in _sessions:
        _sessions[key] = ch.Session(setup, part)
    session = _sessions[key]
    session.ngspice()
    widened = session.widenings
    t0 = time.perf_counter()
    v = session.edge(timing_mod, arc, e, ("delay", "slew", "points"))
    seconds = time.perf_counter() - t0
    if session.cache.hits:
        raise RuntimeError(f"{part.label}: a cache hit in the step-cost run; its cache must be empty")
    return {"seconds": seconds, "points": v["points"], "widenings": session.widenings - widened}


def edges(corner: str, cells: list[str]) -> tuple[list[tuple], dict]:
    """(part, arc, edge) of each cell's first arc on the baseline's spread entries, cell by cell."""
    k = kit_mod.kit(corner, cells)
    out = []
    for c in cells:
        part, _chosen = baseline.entry_part(ch.grid_parts(corner, c, k["cells"][c])[0])
        arc, i1, i2 = part.arcs[0]
        for slew in i1:
            for load in i2:
                out += [(part, arc, e) for e in timing_mod.edges(arc, slew, load, part.cmax[arc.name])]
    return out, k


def alternate(setups: dict, jobs: list[tuple]) -> pd.DataFrame:
    """Every edge under each step, one worker a step and cell, one edge at a time; the step that
    runs first alternates from edge to edge."""
    rows = []
    cells = list(dict.fromkeys(part.cell for part, _arc, _e in jobs))
    for cell in cells:
        # a new pair of workers a cell: each loads one deck
        with pool_mod.workers(1, None) as old, pool_mod.workers(1, None) as new:
            pools = {OLD: old, NEW: new}
            for n, (part, arc, e) in enumerate(jobs):
                if part.cell != cell:
                    continue
                order = [OLD, NEW] if n % 2 == 0 else [NEW, OLD]
                for name in order:
                    r = pools[name].apply(edge_seconds, ((setups[name], part, arc, e),))
                    rows.append({"edge": n, "step": name, "cell": part.cell, "first": name == order[0], **r})
        print(f"step cost: {cell} done, {len(rows) // 2} of {len(jobs)} edges", file=sys.stderr, flush=True)
    return pd.DataFrame(rows)


def summary(frame: pd.DataFrame) -> dict:
    """Seconds, time points and widenings per step; the new step's wall time per edge over the old's."""
    missing = {"edge", "step", "seconds", "points", "widenings"} - set(frame.columns)
    if missing:
        raise ValueError(f"step-cost rows without {', '.join(sorted(missing))}")
    wide = frame.pivot(index="edge", columns="step", values="seconds")
    if set(wide.columns) != {OLD, NEW} or wide.isna().any().any():
        raise ValueError("every edge needs a time under both steps")
    per_step = frame.groupby("step").agg(seconds=("seconds", "sum"), points=("points", "sum"),
                                         widenings=("widenings", "sum"), edges=("edge", "count"))
    return {"edges": int(len(wide)),
            "steps": {name: {"options": CANDIDATES[name].options(), **{k: float(v) for k, v in row.items()}}
                      for name, row in per_step.iterrows()},
            "ratio": float(wide[NEW].sum() / wide[OLD].sum()),
            "median_edge_ratio": float((wide[NEW] / wide[OLD]).median())}


def main(argv: list[str] | None = None) -> int:
    """Run on one core with nothing else on it:

        taskset -c 0 python -m udagecheck.studies.step_cost --work build/bench/steps --out build/bench/step_cost.json CELLS
    """
    ap = argparse.ArgumentParser(prog="python -m udagecheck.studies.step_cost")
    ap.add_argument("--corner", default=project.FRESH)
    ap.add_argument("--work", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    work = Path(a.work)
    shutil.rmtree(work, ignore_errors=True)
    jobs, k = edges(a.corner, list(dict.fromkeys(a.cells)))
    base = dataclasses.replace(ch.setup(a.corner, k, work / "cache"), build=str(work))
    setups = {name: dataclasses.replace(base, step=CANDIDATES[name]) for name in (OLD, NEW)}
    frame = alternate(setups, jobs)
    result = {"cells": list(dict.fromkeys(a.cells)), "cpus": sorted(os.sched_getaffinity(0)), "old": OLD,
              "new": NEW, **summary(frame)}
    Path(a.out).write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
