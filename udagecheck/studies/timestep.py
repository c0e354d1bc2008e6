"""The time-step study"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import pandas as pd

from .. import project
from ..engine import characterize as ch
from ..engine import gridfile
from ..engine import pool as pool_mod
from ..engine.procedures import pincap as pincap_mod
from ..engine.procedures import timing as timing_mod
from ..engine.procedures.edge import STEP, Step
from ..liberty import kit as kit_mod

DELAY_BAR = 0.001             # 0.1 % of the reference delay ...
TRANSITION_BAR = 0.003        # ... and 0.3 % of the reference transition
FLOOR_NS = 0.020              # relative to at least 20 ps: near-zero delays are judged in ps
PINCAP_BAR = 0.003            # and 0.3 % of the reference pin capacitance
# The engine's step must hold half of each bar on the study's netlists, because they are five of
# the netlists the engine runs: a candidate at 95 % of a bar here can pass it on another cell.
MARGIN = 0.5
# Edges that stopped a candidate on "timestep too small" in a run of the engine (the grid study
# of 2026-12-20 at tmax = window/100): every candidate runs them as well.
FIXED_EDGES = [("tt_100C_1v80_aged", "sky130_fd_sc_hd__fa_1", "A->COUT:positive_unate:B0CIN1", 0.01, 0.007184033)]

CANDIDATES = {
    "ramp-bound": Step("gear", 1e-4, 1e-14, 400, 20),
    "trap-5-100": Step("trap", 1e-5, 1e-18, 100),
    "trap-5-400": Step("trap", 1e-5, 1e-18, 400),
    "gear-5-400": Step("gear", 1e-5, 1e-18, 400),
    "trap-6-100": Step("trap", 1e-6, 1e-18, 100),
    "trap-6-200": Step("trap", 1e-6, 1e-18, 200),
    "gear-6-100": Step("gear", 1e-6, 1e-18, 100),
}
# reltol 1e-5 and a quarter of the finest candidate's window step
REFERENCE = Step("gear", 1e-5, 1e-18, 1600)
# the reference's own convergence, on a sample: ten times tighter, four times finer (at reltol 1e-7
# ngspice stops on "timestep too small" at the corners of the fastest ramps)
CHECK = Step("gear", 1e-6, 1e-19, 6400)
CELLS = ["sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__clkinv_8"]
# fa_1 aged too: its Vnbti sources on inner nodes are where a step stopped on "timestep too small"
NETLISTS = [(project.FRESH, c) for c in CELLS] + [("tt_100C_1v80_aged", "sky130_fd_sc_hd__fa_1")]
CHECK_EVERY = 7               # the check runs the entries whose i + j is a multiple of 7
KEY = ["corner", "cell", "arc", "input_transition", "load", "edge"]    # and "kind": timing or pincap


def edges_of_part(args: tuple) -> list[dict]:
    """Worker: every edge of a part (table entries, then pin capacitance) with its time points
    and the CPU seconds of its `tran` runs (zero on a cache hit)."""
    setup, part, every = args
    session = ch.Session(setup, part)
    rows = []

    def one(procedure, arc, e, keep, record):
        ng = ch.ngspice._instance
        before = ng.tran_cpu if ng else 0.0
        try:
            v = {**session.edge(procedure, arc, e, keep + ("points",)), "failed": ""}
        except ch.ngspice.SpiceError as error:       # a candidate that fails an edge fails
            v = {"points": 0, "failed": str(error).splitlines()[0]}
        ng = ch.ngspice._instance
        cpu = (ng.tran_cpu if ng else 0.0) - before
        rows.append({"corner": setup.corner, **record, **v, "cpu": cpu})

    for arc, index_1, index_2 in part.arcs:
        cmax = part.cmax.get(arc.name, index_2[-1])
        entries = [(s, c) for i, s in enumerate(index_1) for j, c in enumerate(index_2) if (i + j) % every == 0]
        for slew, load in entries:
            for e in timing_mod.edges(arc, slew, load, cmax):
                edge = ("in rise" if e.rising else "in fall") + (", out rise" if e.out_rising else ", out fall")
                one(timing_mod, arc, e, ("delay", "slew"),
                    {"kind": "timing", "cell": part.cell, "arc": arc.name, "input_transition": slew,
                     "load": load, "edge": edge})
    for pin, arc, slew, load, cmax in part.pincaps:
        for e in pincap_mod.edges(pin, arc, slew, load, cmax):
            one(pincap_mod, arc, e, ("charge",),
                {"kind": "pincap", "cell": part.cell, "arc": f"{pin} capacitance", "input_transition": slew,
                 "load": load, "edge": "in rise" if e.rising else "in fall"})
    return rows


def fixed_parts(step: Step, cache: Path, k: dict) -> list[tuple]:
    """Jobs of FIXED_EDGES: each a one-entry part of its arc, with the window of its grid's last load."""
    jobs = []
    for corner, c, arc_name, slew, load in FIXED_EDGES:
        setup = replace(ch.setup(corner, k, cache), step=step)
        nl = project.netlist(corner, c)
        for p in ch.cell_parts(c, k["cells"][c], str(nl.resolve()), project.CORNERS[corner][4], gridfile.load(c)):
            for arc, _i1, i2 in p.arcs:
                if arc.name == arc_name:
                    jobs.append((setup, ch.Part(p.cell, p.variant, p.netlist, p.ports, p.inputs, p.outputs,
                                                [(arc, [slew], [load])], cmax={arc.name: i2[-1]}), 1))
    if len(jobs) != len(FIXED_EDGES):
        raise ValueError("an edge of FIXED_EDGES names no arc of its cell")
    return jobs


def run_step(step: Step, netlists: list[tuple], cache: Path, workers: int, every: int = 1,
             fixed: bool = True) -> pd.DataFrame:
    """Every edge of the grids of (corner, cell) netlists under one Step, and FIXED_EDGES, on a
    pool; one row an edge."""
    k = kit_mod.kit(project.FRESH, [c for _corner, c in netlists] + [c for _corner, c, *_rest in FIXED_EDGES])
    jobs = fixed_parts(step, cache, k) if fixed else []
    for corner, c in netlists:
        setup = replace(ch.setup(corner, k, cache), step=step)
        nl = project.netlist(corner, c)
        if not nl.is_file():
            raise SystemExit(f"{nl} is missing: make the {corner} netlists first")
        parts = ch.cell_parts(c, k["cells"][c], str(nl.resolve()), project.CORNERS[corner][4], gridfile.load(c))
        if every > 1:
            for p in parts:
                p.pincaps = []
        jobs += [(setup, p, every) for p in parts]
    with pool_mod.workers(workers) as pool:
        results = pool.map(edges_of_part, jobs, chunksize=1)
    return pd.DataFrame([r for rows in results for r in rows])


def errors(candidate: pd.DataFrame, reference: pd.DataFrame) -> pd.DataFrame:
    """Per edge: the candidate's delay and transition error against the reference, relative to
    the reference value (delays relative to at least FLOOR_NS), and the pin-capacitance error."""
    if "failed" in reference and reference["failed"].astype(bool).any():
        raise ValueError("the reference failed an edge")
    if "failed" in candidate:
        candidate = candidate[~candidate["failed"].astype(bool)]
    m = candidate.merge(reference, on=KEY, suffixes=("", "_ref"), how="left", validate="one_to_one")
    if len(m) != len(candidate) or m["kind_ref"].isna().any():
        raise ValueError("the reference lacks edges of the candidate")
    timing = m["kind"] == "timing"
    for kind, columns in ((timing, ["delay", "slew", "delay_ref", "slew_ref"]), (~timing, ["charge", "charge_ref"])):
        if kind.any() and m.loc[kind, columns].isna().any().any():
            raise ValueError(f"an edge has no value in {', '.join(columns)}")
    out = m[KEY + ["points", "cpu"]].copy()
    out["delay_error"] = ((m["delay"] - m["delay_ref"]) / (m["delay_ref"].abs().clip(lower=FLOOR_NS * 1e-9))).where(timing)
    out["transition_error"] = ((m["slew"] - m["slew_ref"]) / m["slew_ref"]).where(timing)
    out["pincap_error"] = ((m["charge"] - m["charge_ref"]) / m["charge_ref"]).where(~timing) \
        if "charge_ref" in m else float("nan")
    return out


def summary(name: str, step: Step, e: pd.DataFrame, cost: pd.DataFrame) -> dict:
    """Worst errors, where they are, the time points and the tran CPU seconds of a candidate."""
    def worst(column):
        if e[column].isna().all():
            return None
        i = e[column].abs().idxmax()
        r = e.loc[i]
        return {"error": float(r[column]), "corner": r["corner"], "cell": r["cell"], "arc": r["arc"], "edge": r["edge"],
                "input_transition": float(r["input_transition"]), "load": float(r["load"])}
    d, t, q = worst("delay_error"), worst("transition_error"), worst("pincap_error")
    failed = cost[cost["failed"].astype(bool)] if "failed" in cost else cost.iloc[:0]
    return {"name": name, "step": {"options": step.options(), "window_steps": step.window_steps,
                                   "ramp_steps": step.ramp_steps},
            "edges": int(len(cost)), "failed": int(len(failed)),
            "first_failure": None if failed.empty else {k: (v.item() if hasattr(v, "item") else v)
                                                       for k, v in failed.iloc[0][KEY + ["failed"]].items()},
            "delay": d, "transition": t, "pincap": q,
            "points": int(cost["points"].sum()), "cpu": float(cost["cpu"].sum()),
            **judged(failed.empty, d, t, q)}


def judged(ran: bool, d: dict | None, t: dict | None, q: dict | None) -> dict:
    """passes: every edge ran and holds the bars; margin: and holds MARGIN of each bar."""
    def within(share):
        return bool(ran and d and t and abs(d["error"]) <= share * DELAY_BAR
                    and abs(t["error"]) <= share * TRANSITION_BAR and (q is None or abs(q["error"]) <= share * PINCAP_BAR))
    return {"passes": within(1.0), "margin": within(MARGIN)}


def choose(summaries: list[dict]) -> str | None:
    """The candidate with the fewest time points of those that hold MARGIN of each bar; None when
    none does. CPU seconds are reported, never used to choose."""
    passing = [s for s in summaries if s["margin"]]
    return min(passing, key=lambda s: (s["points"], s["name"]))["name"] if passing else None


def rejudge(study_json: dict, workers: int, work: Path) -> dict:
    """An earlier study's candidates judged again with FIXED_EDGES run under each of them and the
    reference, and the choice made anew; the figures of the earlier run stand beside them."""
    cache = work / "cache"
    reference = run_step(REFERENCE, [], cache, workers)
    out = dict(study_json, candidates=[])
    for c in study_json["candidates"]:
        step = CANDIDATES[c["name"]]
        shutil.rmtree(work / "candidate", ignore_errors=True)
        frame = run_step(step, [], work / "candidate", workers)
        extra = summary(c["name"], step, errors(frame, reference), frame)
        worst = lambda kind: max((w for w in (c[kind], extra[kind]) if w), key=lambda w: abs(w["error"]), default=None)
        merged = dict(c, fixed_edges=extra["edges"], failed=c["failed"] + extra["failed"],
                      first_failure=c["first_failure"] or extra["first_failure"],
                      delay=worst("delay"), transition=worst("transition"), pincap=worst("pincap"))
        merged.update(judged(merged["failed"] == 0, merged["delay"], merged["transition"], merged["pincap"]))
        out["candidates"].append(merged)
    out["chosen"] = choose(out["candidates"])
    out["rule"] = rule()
    return out


def rule() -> str:
    return (f"bars: delay {DELAY_BAR:.1%} (of at least {FLOOR_NS * 1e3:g} ps), transition {TRANSITION_BAR:.1%}, "
            f"pin capacitance {PINCAP_BAR:.1%}; chosen: the fewest time points of the candidates that run every "
            f"edge and hold {MARGIN:.0%} of each bar")


def study(netlists: list[tuple], workers: int, work: Path) -> dict:
    cache = work / "cache"
    print(f"time-step study: reference {REFERENCE.options()}, tmax = window/{REFERENCE.window_steps}",
          file=sys.stderr, flush=True)
    reference = run_step(REFERENCE, netlists, cache, workers)
    check = run_step(CHECK, netlists, cache, workers, CHECK_EVERY)
    sample = errors(reference.merge(check[KEY], on=KEY), check)
    out = {"netlists": [list(n) for n in netlists], "reference": summary("reference", REFERENCE, sample, reference),
           "check": {"options": CHECK.options(), "window_steps": CHECK.window_steps, "every": CHECK_EVERY},
           "candidates": []}
    for name, step in CANDIDATES.items():
        # each candidate from an empty cache of its own, so that its CPU seconds are its own
        print(f"time-step study: candidate {name}", file=sys.stderr, flush=True)
        shutil.rmtree(work / "candidate", ignore_errors=True)
        frame = run_step(step, netlists, work / "candidate", workers)
        out["candidates"].append(summary(name, step, errors(frame, reference), frame))
    base = next(s for s in out["candidates"] if s["name"] == "ramp-bound")
    for s in out["candidates"]:
        s["cpu_ratio"] = s["cpu"] / base["cpu"]
        s["points_ratio"] = s["points"] / base["points"]
    out["chosen"] = choose(out["candidates"])
    out["product"] = next((n for n, s in CANDIDATES.items() if s == STEP), None)
    out["rule"] = rule()
    return out


def main(argv: list[str] | None = None) -> int:
    """The study, or --rejudge of an earlier one. It fails unless the engine's Step
    (procedures/edge.STEP) is the candidate chosen against the converged reference."""
    ap = argparse.ArgumentParser(prog="python -m udagecheck.studies.timestep")
    ap.add_argument("--out", default=str(project.BUILD / "timestep" / "study.json"))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--rejudge", default=None, help="judge an earlier study's JSON again (FIXED_EDGES, rule)")
    a = ap.parse_args(argv)
    work = Path(a.out).parent
    work.mkdir(parents=True, exist_ok=True)
    workers = a.jobs or len(os.sched_getaffinity(0))
    if a.rejudge:
        earlier = json.loads(Path(a.rejudge).read_text())
        run = project.run_identity(f"python -m udagecheck.studies.timestep --rejudge {a.rejudge}")
        result = rejudge(earlier, workers, work)
        result["run"] = f"{earlier['run']}; fixed edges and choice: {run}"
    else:
        run = project.run_identity("make timestep")          # the commit that runs, not the one at the end
        result = study(NETLISTS, workers, work)
        result["run"] = run
    result["product"] = next((n for n, s in CANDIDATES.items() if s == STEP), None)
    Path(a.out).write_text(json.dumps(result, indent=1) + "\n")
    for s in result["candidates"]:
        print(f"{s['name']:12} {s['step']['options']:40} failed {s['failed']} delay {s['delay']['error']:+.4%} "
              f"transition {s['transition']['error']:+.4%} pincap {s['pincap']['error']:+.4%} "
              f"points {s['points']} ({s['points_ratio']:.2f}) cpu {s['cpu']:.0f} s ({s['cpu_ratio']:.2f}) "
              f"{'passes' if s['passes'] else 'fails'}{', within the margin' if s['margin'] else ''}", file=sys.stderr)
    print(f"chosen: {result['chosen']}; the product's Step: {result['product']}", file=sys.stderr)
    return 0 if result["chosen"] is not None and result["chosen"] == result["product"] else 1


if __name__ == "__main__":
    sys.exit(main())
