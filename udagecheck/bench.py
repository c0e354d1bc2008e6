"""The benchmark (reports/bench.md): an empty-cache run and a full-cache rerun, on all cores and on
2, and beside them the baseline of udagecheck/baseline.py (a new `ngspice -b` per table entry).

Counts, not seconds, are what it judges (architecture section 12), against budgets from the grids
the run uses (characterize.cell_parts): every table entry is two edges and every input pin's
capacitance two more, one transient each; window widenings may add at most WIDEN_SHARE of those
edges; model loads at most MAX_LOADS; a full-cache rerun loads nothing and runs no transient. Every
run must look up exactly the budget's edges (cache hits + misses), so the budget counts the run's
grids. The baseline's delays and slews must equal the engine's on the same decks. Any breach
exits non-zero.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import characterize, flow

MAX_LOADS = 40
EDGES_PER_ENTRY = 2           # related pin rising, then falling: one transient each
EDGES_PER_PIN = 2             # rise_capacitance, fall_capacitance
WIDEN_SHARE = 10              # widenings ≤ edges // WIDEN_SHARE (10 %)
STATS = ("transients", "loads", "widenings", "hits", "misses", "seconds")


def budget_of(parts: list) -> dict:
    """Largest counts allowed for these parts (characterize.Part: arcs with their grids, pincaps)."""
    entries = sum(len(i1) * len(i2) for p in parts for _arc, i1, i2 in p.arcs)
    pins = sum(len(p.pincaps) for p in parts)
    edges = EDGES_PER_ENTRY * entries + EDGES_PER_PIN * pins
    return {"arcs": sum(len(p.arcs) for p in parts), "entries": entries, "pins": pins,
            "edges": edges, "widenings": edges // WIDEN_SHARE,
            "transients": edges + edges // WIDEN_SHARE, "loads": MAX_LOADS}


def run_parts_of(corner: str, cells: list[str]) -> list:
    """The parts a characterisation of these cells runs, on the grids it uses."""
    k = flow.kit(corner, cells)
    parts = []
    for c in cells:
        nl = flow.netlist(corner, c)
        if not nl.is_file():
            raise SystemExit(f"{nl} is missing: the budget needs the netlist (make netlists)")
        parts += characterize.cell_parts(c, k["cells"][c], str(nl.resolve()), flow.CORNERS[corner][4],
                                         flow.grids(c))
    return parts


def over_budget(stats: dict, b: dict, full_cache: bool) -> list[str]:
    """What a run's counts break: the budget rows, the edges looked up, and on a full cache any
    load or transient."""
    missing = [k for k in STATS if k not in stats]
    if missing:
        raise KeyError(f"the run's stats carry no {', '.join(missing)}: the budget cannot be judged")
    out = []
    for what in ("transients", "widenings", "loads"):
        if stats[what] > b[what]:
            out.append(f"{stats[what]} {what}, over the budget of {b[what]}")
    if stats["hits"] + stats["misses"] != b["edges"]:
        out.append(f"{stats['hits'] + stats['misses']} edges looked up, not the grids' {b['edges']}")
    if full_cache:
        for what in ("transients", "loads"):
            if stats[what]:
                out.append(f"{stats[what]} {what} on a full cache (must be 0)")
    return out


def run(corner: str, cells: list[str], cache: Path, cpus: str | None, stats: Path) -> dict:
    cmd = [sys.executable, "-m", "udagecheck.cli", "characterize", "--corner", corner,
           "--cache", str(cache), "--stats", str(stats), "--no-liberty", *cells]
    if cpus:
        cmd = ["taskset", "-c", cpus] + cmd
    subprocess.run(cmd, check=True)
    return json.loads(stats.read_text())


def baseline(corner: str, work: Path) -> dict:
    """udagecheck.baseline on core 0: the engine and the ngspice -b processes, serially."""
    out = work / "baseline.json"
    subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "udagecheck.baseline", "--corner", corner,
                    "--work", str(work / "baseline"), "--out", str(out)], check=True)
    return json.loads(out.read_text())


def baseline_failures(r: dict) -> list[str]:
    c = r["compare"]
    out = [f"baseline: {m}" for m in c["mismatches"]]
    if r["ours"]["edges"] != r["baseline"]["edges"]:
        out.append(f"baseline: {r['baseline']['edges']} edges against the engine's {r['ours']['edges']}")
    return out


def grid_source(cells: list[str]) -> str:
    study = [c for c in cells if flow.grids(c)]
    if not study:
        return "the kit's"
    return (f"the frozen study grids grids/CELL.json of {len(study)} of {len(cells)} cells"
            + (", the kit's for the others" if len(study) < len(cells) else ""))


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def report(corner: str, cells: list[str], b: dict, rows: list, base: dict, failures: list[str],
           run_id: str) -> list[str]:
    cores, usable = os.cpu_count(), len(os.sched_getaffinity(0))
    lines = [f"# Characterisation benchmark: {', '.join(short(c) for c in cells)} at {corner}", "",
             f"Run: {run_id}. Machine: {cores} cores"
             + (f" ({usable} usable)" if usable != cores else "") + ". "
             f"One fresh variant: {b['arcs']} side-state arcs, {b['entries']} table entries on the grids "
             f"the run uses ({grid_source(cells)}), {b['pins']} input pins: {b['edges']} edges, one transient each from the "
             "operating point of its starting vector. Each configuration starts from its own empty "
             "cache, then reruns on the full one.", "",
             "| cores | cache | transients | model loads | widenings | cache hits | seconds | transients/s |",
             "|---|---|---|---|---|---|---|---|"]
    for label, kind, s in rows:
        rate = f"{s['transients'] / s['seconds']:.2f}" if s["transients"] else "—"
        lines.append(f"| {label} | {kind} | {s['transients']} | {s['loads']} | {s['widenings']} | "
                     f"{s['hits']} | {s['seconds']:.1f} | {rate} |")
    by = {(lab, k): s for lab, k, s in rows}
    labels = list(dict.fromkeys(lab for lab, _k, _s in rows))
    cols = lambda f: " | ".join(f(by[(lab, "empty cache")], by[(lab, "full cache")]) for lab in labels)
    lines += ["", "Budgets, from the grids:", "",
              "| budget | limit | " + " | ".join(l.split(" (")[0] for l in labels) + " |",
              "|---|---|" + "---|" * len(labels),
              f"| transients ≤ edges + 10 % for widenings (empty cache) | {b['transients']} | "
              f"{cols(lambda e, f: str(e['transients']))} |",
              f"| window widenings ≤ 10 % of the edges (empty cache) | {b['widenings']} | "
              f"{cols(lambda e, f: str(e['widenings']))} |",
              f"| model loads (empty cache) | {b['loads']} | {cols(lambda e, f: str(e['loads']))} |",
              f"| edges looked up = edges (empty / full cache) | {b['edges']} | "
              f"{cols(lambda e, f: str(e['hits'] + e['misses']) + ' / ' + str(f['hits'] + f['misses']))} |",
              f"| full-cache rerun: model loads, transients | 0, 0 | "
              f"{cols(lambda e, f: str(f['loads']) + ', ' + str(f['transients']))} |"]
    e, o, t, c = base["entries"], base["ours"], base["baseline"], base["compare"]
    lines += ["", f"Baseline: {t['edges'] // 2} entries of {short(base['cell'])} {e['arc']}, index_1 positions "
              f"{', '.join(map(str, e['index_1_positions']))} × index_2 positions "
              f"{', '.join(map(str, e['index_2_positions']))} of its {e['grid'][0]}×{e['grid'][1]} grid "
              f"(spread, both ends), on one core (taskset -c 0), same decks; an edge that widens reruns "
              f"in a process of its own. {base['ngspice']}.", "",
              "| run | seconds | edges | transients | model loads | s per edge |", "|---|---|---|---|---|---|",
              f"| `ngspice -b`, a new process per entry | {t['seconds']:.1f} | {t['edges']} | "
              f"{t['transients']} | {t['loads']} | {t['seconds'] / t['edges']:.3f} |",
              f"| udagecheck, one libngspice worker, empty cache | {o['seconds']:.1f} | {o['edges']} | "
              f"{o['transients']} | {o['loads']} | {o['seconds'] / o['edges']:.3f} |", "",
              f"Ratio (baseline s per edge over ours): {base['ratio']:.1f}. Delays and slews: {c['values']} "
              f"values, largest relative difference {c['largest_relative']:.1e} (limit {c['tolerance']:.0e}).",
              "", "Result: " + ("every budget met, the baseline's values equal ours." if not failures
                                else "FAILED: " + "; ".join(failures))]
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.bench")
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", default="tt_100C_1v80")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    cells = list(dict.fromkeys(a.cells))
    work = flow.BUILD / "bench"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    b = budget_of(run_parts_of(a.corner, cells))
    base = baseline(a.corner, work)
    failures = baseline_failures(base)
    all_cpus = len(os.sched_getaffinity(0))
    rows = []
    for label, cpus, n in ((f"{all_cpus} cores", None, all_cpus), ("2 cores (taskset -c 0,1)", "0,1", 2)):
        cache = work / f"cache-{n}"
        for kind in ("empty cache", "full cache"):
            s = run(a.corner, cells, cache, cpus, work / f"stats-{n}-{kind[:4]}.json")
            rows.append((label, kind, s))
            failures += [f"{label}, {kind}: {f}" for f in over_budget(s, b, kind == "full cache")]
    lines = report(a.corner, cells, b, rows, base, failures, flow.run_identity("make bench"))
    Path(a.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
