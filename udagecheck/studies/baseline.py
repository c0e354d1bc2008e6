"""The benchmark's baseline"""
from __future__ import annotations

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..engine import characterize as ch
from ..engine import ngspice
from ..engine.procedures import edge as edge_mod
from ..engine.procedures import timing as timing_mod
from ..liberty import kit as kit_mod

CELL = "sky130_fd_sc_hd__nor3_4"
ENTRIES_1 = 4                 # input transitions (index_1 positions)
ENTRIES_2 = 5                 # loads (index_2 positions)
REL_TOL = 1e-6                # meas stores its result as printed (%e, 7 digits): equal decks agree
MARK = "udagecheck-edge"
_PRINTED = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
_FAILED = re.compile(r"failed!?$|out of interval", re.IGNORECASE)


class BaselineError(RuntimeError):
    """A baseline process that did not give every measure of an edge."""


# --- choosing the entries ---------------------------------------------------------------------

def spread(n: int, m: int) -> list[int]:
    """m positions of 0 … n-1, evenly spread, both ends included."""
    if not 2 <= m <= n:
        raise ValueError(f"cannot spread {m} positions over a grid axis of {n}")
    return [round(k * (n - 1) / (m - 1)) for k in range(m)]


def entry_part(part: ch.Part) -> tuple[ch.Part, dict]:
    """One Part holding the first arc of `part` on the chosen entries, its windows those of the
    arc's whole grid (cmax = the grid's largest load)."""
    arc, i1, i2 = part.arcs[0]
    p1, p2 = spread(len(i1), ENTRIES_1), spread(len(i2), ENTRIES_2)
    sel1, sel2 = [i1[k] for k in p1], [i2[k] for k in p2]
    cmax = part.cmax.get(arc.name, i2[-1])
    chosen = ch.Part(part.cell, part.variant, part.netlist, part.ports, part.inputs, part.outputs,
                     [(arc, sel1, sel2)], [], f"{part.cell} {part.variant} baseline entries",
                     {arc.name: cmax})
    return chosen, {"arc": arc.name, "grid": [len(i1), len(i2)], "index_1_positions": p1,
                    "index_2_positions": p2, "index_1": sel1, "index_2": sel2, "cmax": cmax}


# --- one ngspice -b process -------------------------------------------------------------------

def control_block(setup: ch.Setup, part: ch.Part, arc,
                  jobs: list[tuple[edge_mod.Edge, int]]) -> tuple[list[str], list[list[str]]]:
    """The `.control` block of one process, each (edge, widenings) with its measures printed; and
    each edge's measure names.

    The lines are the engine's own (procedures.timing.lines), in a control block because alter,
    tran and meas are interactive commands."""
    out, names = [".control", "set numdgt=12"], []
    for n, (e, attempt) in enumerate(jobs):
        lines, _t_end = timing_mod.lines(setup, part.inputs, part.outputs, arc, e, 2.0 ** attempt)
        names.append([l.split()[2] for l in lines if l.startswith("meas ")])
        out.append(f"echo {MARK}-begin {n}")
        for line in lines:
            # drop the last edge's vectors, as Ngspice.tran does, so a failed meas cannot read them
            if line.startswith("tran "):
                out.append("destroy all")
            out.append(line)
        out += [f"print {name}" for name in names[-1]]
        out.append(f"echo {MARK}-end {n}")
    return out + [".endc"], names


def batch_deck(cell_deck: str, control: list[str]) -> str:
    """The cell deck with a control block before its `.end`."""
    lines = cell_deck.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BaselineError("the cell deck does not end with .end")
    return "\n".join(lines[:-1] + control + [".end"]) + "\n"


def parse(stdout: str, n_edges: int) -> list[dict]:
    """Per edge of a process, in order: {"values": {measure: float}, "failed": [lines]}.

    Reads the `print` lines between an edge's markers; a process that stopped before an edge's end
    marker raises."""
    sections, current = [], None
    for raw in stdout.splitlines():
        line = raw.strip()
        if line == f"{MARK}-begin {len(sections)}":
            current = {"values": {}, "failed": []}
        elif line == f"{MARK}-end {len(sections)}" and current is not None:
            sections.append(current)
            current = None
        elif current is not None:
            m = _PRINTED.match(line)
            if m:
                current["values"][m.group(1)] = float(m.group(2))
            elif _FAILED.search(line):
                current["failed"].append(line)
    if len(sections) != n_edges:
        raise BaselineError(f"ngspice -b output holds {len(sections)} of {n_edges} edges")
    return sections


def settled(setup, section: dict, names: list[str], e: edge_mod.Edge) -> dict | None:
    """An edge's measures, or None when its output had not reached its final rail at the window's
    end (it reruns widened). Raises on a missing or failed measure of a settled edge."""
    v = section["values"]
    for name in ("v_start", "v_end"):
        if name not in v:
            raise BaselineError(f"{e.vector()}: measure {name} missing from the ngspice -b output "
                                f"({'; '.join(section['failed']) or 'not printed'})")
    if not edge_mod.at_rail(setup, v["v_start"], not e.out_rising):
        raise BaselineError(f"{e.vector()}: output starts at {v['v_start']} V, not at its rail")
    if not edge_mod.at_rail(setup, v["v_end"], e.out_rising):
        return None
    missing = [n for n in names if n not in v]
    if missing or section["failed"]:
        raise BaselineError(f"{e.vector()}, {e.slew} ns, {e.load} pF: measure(s) "
                            f"{', '.join(missing) or 'failed'} in the ngspice -b output: "
                            f"{'; '.join(section['failed']) or 'not printed'}")
    return {n: v[n] for n in names}


SPICEINIT = "set num_threads=1\n"   # one thread per ngspice run; ngspice 45 ignores OMP_NUM_THREADS


def run_process(binary: str, deck: Path, text: str) -> str:
    """One `ngspice -b` on a deck file written here; its stdout. Error lines on stderr raise.
    The deck's folder holds a .spiceinit that sets one thread, which ngspice reads at start."""
    deck.write_text(text)
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    r = subprocess.run([binary, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    errors = [l for l in r.stderr.splitlines() if ngspice._ERROR.search(l) and not ngspice._HARMLESS.search(l)]
    if r.returncode or errors:
        raise BaselineError(f"ngspice -b {deck} exited {r.returncode}: {'; '.join(errors)}\n"
                            f"{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return r.stdout


def run_baseline(setup: ch.Setup, part: ch.Part, work: Path, binary: str) -> dict:
    """Every entry of `part` by a new ngspice -b process each; widened edges rerun in a process of
    their own. Returns the entries' values (ns, as the engine gives them) and the counts.

    A process per entry is how characterisers that start a simulator per point work. An edge whose
    output has not reached its final rail at the window's end (v_end) reruns at the doubled window,
    as the engine widens it."""
    arc, i1, i2 = part.arcs[0]
    cmax = part.cmax[arc.name]
    derate = setup.header.get("slew_derate_from_library", 1.0)
    deck_text = ch.cell_deck(setup, part)
    queue = []
    for i, slew in enumerate(i1):
        for j, load in enumerate(i2):
            queue.append([((i, j), e, 0) for e in timing_mod.edges(arc, slew, load, cmax)])
    values = {(i, j): {} for i in range(len(i1)) for j in range(len(i2))}
    processes = transients = widenings = 0
    t0 = time.time()
    while queue:
        jobs = queue.pop(0)
        control, names = control_block(setup, part, arc, [(e, a) for _k, e, a in jobs])
        out = run_process(binary, work / f"process-{processes:03d}.sp", batch_deck(deck_text, control))
        processes += 1
        transients += len(jobs)
        for (key, e, attempt), section, edge_names in zip(jobs, parse(out, len(jobs)), names):
            v = settled(setup, section, edge_names, e)
            if v is None:
                if attempt == edge_mod.WIDENINGS:
                    raise BaselineError(f"{e.vector()}, {e.slew} ns, {e.load} pF: not settled after "
                                        f"{attempt} widenings")
                widenings += 1
                queue.insert(0, [(key, e, attempt + 1)])
            else:
                values[key].update(timing_mod.values(e, v, derate))
    seconds = time.time() - t0
    rows = [[values[(i, j)] for j in range(len(i2))] for i in range(len(i1))]
    return {"rows": rows, "seconds": seconds, "processes": processes, "loads": processes,
            "transients": transients, "widenings": widenings, "edges": 2 * len(i1) * len(i2)}


# --- the engine on the same entries -------------------------------------------------------------

def run_engine(setup: ch.Setup, part: ch.Part, log: Path) -> dict:
    """The entries through characterize.run_parts in one worker, on setup's (empty) cache."""
    arc, i1, i2 = part.arcs[0]
    t0 = time.time()
    res = ch.run_parts(setup, [part], workers=1, log=log)[0]
    seconds = time.time() - t0
    s = res["stats"]
    if s["hits"]:
        raise BaselineError(f"the engine's run found {s['hits']} cache hits: its cache was not empty")
    return {"rows": res["timing"][arc.name], "seconds": seconds, "loads": s["loads"],
            "transients": s["transients"], "widenings": s["widenings"], "edges": 2 * len(i1) * len(i2)}


def compare(ours: list, theirs: list, rel: float = REL_TOL) -> dict:
    """Every value of every entry, relative difference; the values outside `rel` listed."""
    n, worst, bad = 0, 0.0, []
    for i, (row_a, row_b) in enumerate(zip(ours, theirs, strict=True)):
        for j, (a, b) in enumerate(zip(row_a, row_b, strict=True)):
            if set(a) != set(b):
                bad.append(f"entry ({i}, {j}): values {sorted(a)} against {sorted(b)}")
                continue
            for name in sorted(a):
                n += 1
                d = abs(a[name] - b[name]) / max(abs(a[name]), abs(b[name]))
                worst = max(worst, d)
                if d > rel:
                    bad.append(f"entry ({i}, {j}) {name}: {a[name]:.7g} ns (udagecheck) against "
                               f"{b[name]:.7g} ns (ngspice -b), {d:.2e} relative")
    if n == 0:
        raise BaselineError("nothing to compare")
    return {"values": n, "largest_relative": worst, "tolerance": rel, "mismatches": bad}


def per_edge(seconds: float, edges: int) -> float:
    return seconds / edges


def ratio(baseline: dict, ours: dict) -> float:
    """Baseline seconds per edge over ours: how many times slower a process per entry is."""
    return per_edge(baseline["seconds"], baseline["edges"]) / per_edge(ours["seconds"], ours["edges"])


def binary_version(binary: str) -> str:
    r = subprocess.run([binary, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-\d+\S*", r.stdout + r.stderr)
    if not m:
        raise BaselineError(f"{binary} -v printed no version")
    return m.group(0)


def main(argv: list[str] | None = None) -> int:
    """The engine on the entries (one worker, an empty cache of its own), then the processes
    serially; seconds, counts and the comparison of every delay and slew as JSON:

        taskset -c 0 python -m udagecheck.studies.baseline --work build/bench/baseline --out build/bench/baseline.json
    """
    ap = argparse.ArgumentParser(prog="python -m udagecheck.studies.baseline")
    ap.add_argument("--corner", default="tt_100C_1v80")
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--work", required=True, help="folder for decks, the engine's cache and run folders")
    ap.add_argument("--out", required=True, help="JSON of seconds, counts and the comparison")
    a = ap.parse_args(argv)
    binary = shutil.which("ngspice")
    if not binary:
        raise SystemExit("ngspice (the program, for `ngspice -b`) is not on PATH: the baseline cannot run")
    work = Path(a.work)
    shutil.rmtree(work, ignore_errors=True)
    (work / "decks").mkdir(parents=True)
    k = kit_mod.kit(a.corner, [a.cell])
    setup = dataclasses.replace(ch.setup(a.corner, k, work / "engine-cache"), build=str(work))
    part, chosen = entry_part(ch.grid_parts(a.corner, a.cell, k["cells"][a.cell])[0])
    ours = run_engine(setup, part, work / "engine.log")
    theirs = run_baseline(setup, part, work / "decks", binary)
    result = {"cell": a.cell, "entries": chosen, "cpus": sorted(os.sched_getaffinity(0)),
              "ngspice": binary_version(binary),
              "ours": {k: v for k, v in ours.items() if k != "rows"},
              "baseline": {k: v for k, v in theirs.items() if k != "rows"},
              "ratio": ratio(theirs, ours), "compare": compare(ours["rows"], theirs["rows"])}
    Path(a.out).write_text(json.dumps(result, indent=1))
    print(json.dumps({k: result[k] for k in ("ours", "baseline", "ratio")}), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
