"""The characterisation benchmark"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .. import project
from ..engine import characterize, gridfile
from ..liberty import kit as kit_mod

MAX_LOADS = 40
EDGES_PER_ENTRY = 2           # related pin rising, then falling: one transient each
EDGES_PER_PIN = 2             # rise_capacitance, fall_capacitance
WIDEN_SHARE = 10              # widenings ≤ edges // WIDEN_SHARE (10 %)
STATS = ("transients", "loads", "widenings", "hits", "misses", "seconds")


def budget_of(parts: list) -> dict:
    """Largest counts allowed for these parts (characterize.Part: arcs with their grids, pincaps).

    Counts are judged, never seconds, which are only reported."""
    entries = sum(len(i1) * len(i2) for p in parts for _arc, i1, i2 in p.arcs)
    pins = sum(len(p.pincaps) for p in parts)
    edges = EDGES_PER_ENTRY * entries + EDGES_PER_PIN * pins
    return {"arcs": sum(len(p.arcs) for p in parts), "entries": entries, "pins": pins,
            "edges": edges, "widenings": edges // WIDEN_SHARE,
            "transients": edges + edges // WIDEN_SHARE, "loads": MAX_LOADS}


def run_parts_of(corner: str, cells: list[str]) -> list:
    """The parts a characterisation of these cells runs, on the grids it uses."""
    k = kit_mod.kit(corner, cells)
    return [p for c in cells for p in characterize.grid_parts(corner, c, k["cells"][c])]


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
    """udagecheck.studies.baseline on core 0: the engine and the ngspice -b processes, serially."""
    out = work / "baseline.json"
    subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "udagecheck.studies.baseline", "--corner", corner,
                    "--work", str(work / "baseline"), "--out", str(out)], check=True)
    return json.loads(out.read_text())


def step_cost(corner: str, work: Path, cells: list[str]) -> dict:
    """udagecheck.studies.step_cost on core 0: the old and the new step alternated on the same edges."""
    out = work / "step_cost.json"
    subprocess.run(["taskset", "-c", "0", sys.executable, "-m", "udagecheck.studies.step_cost", "--corner", corner,
                    "--work", str(work / "steps"), "--out", str(out), *cells], check=True)
    return json.loads(out.read_text())


# programs whose runs share the cores with the bench's
RUNS = ("ngspice", "udagecheck", "signoff", "yosys", "sta", "klayout", "make")


def other_runs() -> list[str]:
    """'pid command' of the runs on the machine outside this bench's session."""
    mine, out = os.getsid(0), []
    for d in Path("/proc").glob("[0-9]*"):
        try:
            argv = (d / "cmdline").read_bytes().split(b"\0")
            sid = os.getsid(int(d.name))
        except (OSError, ProcessLookupError):
            continue
        words = [Path(w.decode(errors="replace")).name for w in argv if w]
        if sid != mine and any(w in RUNS or w.startswith("udagecheck") for w in words):
            out.append(f"{d.name} {' '.join(words)[:80]}")
    return sorted(out)


def baseline_failures(r: dict) -> list[str]:
    """The baseline's delays and slews must equal the engine's, on as many edges."""
    c = r["compare"]
    out = [f"baseline: {m}" for m in c["mismatches"]]
    if r["ours"]["edges"] != r["baseline"]["edges"]:
        out.append(f"baseline: {r['baseline']['edges']} edges against the engine's {r['ours']['edges']}")
    return out


def grid_source(cells: list[str]) -> str:
    study = [c for c in cells if gridfile.load(c)]
    if not study:
        return "the kit's"
    return (f"the frozen study grids grids/CELL.json of {len(study)} of {len(cells)} cells"
            + (", the kit's for the others" if len(study) < len(cells) else ""))


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def idle_text(idle: dict) -> str:
    """The machine beside the bench: load average and other runs."""
    text = f"Load average (1 min) {idle['load']:.2f} before the bench and {idle['load_end']:.2f} after it. "
    if idle["others"]:
        return text + (f"NOT IDLE: {len(idle['others'])} other run(s) at the start ({'; '.join(idle['others'][:5])}), "
                       "so the seconds below are not figures.")
    return text + ("No other run (" + ", ".join(RUNS) + ") was on the machine at the start, so the "
                   "seconds below are figures of an idle machine.")


def report(corners: list[str], cells: list[str], budgets: dict, rows: list, base: dict, failures: list[str],
           run_id: str, idle: dict) -> list[str]:
    """The bench's page: runs per corner and core count, budgets, the baseline."""
    cores, usable = os.cpu_count(), len(os.sched_getaffinity(0))
    first = budgets[corners[0]]
    lines = [f"# Characterisation benchmark: {', '.join(short(c) for c in cells)} at {' and '.join(corners)}", "",
             f"Run: {run_id}. Machine: {cores} cores"
             + (f" ({usable} usable)" if usable != cores else "") + ". " + idle_text(idle) + " "
             f"Each corner: {first['arcs']} side-state arcs, {first['entries']} table entries on the grids "
             f"the run uses ({grid_source(cells)}), {first['pins']} input pins: {first['edges']} edges, one "
             "transient each from the operating point of its starting vector. Each corner and core count "
             "starts from its own empty cache, then reruns on the full one.", "",
             "| corner | cores | cache | transients | model loads | widenings | cache hits | seconds | transients/s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, label, kind, s in rows:
        rate = f"{s['transients'] / s['seconds']:.2f}" if s["transients"] else "—"
        lines.append(f"| {corner} | {label} | {kind} | {s['transients']} | {s['loads']} | {s['widenings']} | "
                     f"{s['hits']} | {s['seconds']:.1f} | {rate} |")
    by = {(corner, lab, k): s for corner, lab, k, s in rows}
    runs = list(dict.fromkeys((corner, lab) for corner, lab, _k, _s in rows))
    for corner in corners:
        b = budgets[corner]
        labels = [lab for c, lab in runs if c == corner]
        cols = lambda f: " | ".join(f(by[(corner, lab, "empty cache")], by[(corner, lab, "full cache")])
                                    for lab in labels)
        lines += ["", f"Budgets at {corner}, from the grids:", "",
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
    lines += ["", f"Baseline at {corners[0]}: {t['edges'] // 2} entries of {short(base['cell'])} {e['arc']}, index_1 positions "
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


def step_cost_lines(cost: dict) -> list[str]:
    """The old and the new step alternated on the same edges (udagecheck/studies/step_cost.py)."""
    old, new = cost["steps"][cost["old"]], cost["steps"][cost["new"]]
    lines = ["", f"Cost of the step: {cost['edges']} edges (the first side-state arc of each of "
             f"{len(cost['cells'])} cells at the baseline's spread entries), each run under {cost['old']} and under "
             f"{cost['new']} in turn, one worker a step on core {', '.join(map(str, cost['cpus']))}, the step that runs "
             "first alternating from edge to edge. Wall seconds per edge, the model load left out.", "",
             "| step | options | edges | seconds | s per edge | time points | widenings |", "|---|---|---|---|---|---|---|"]
    for name, st in ((cost["old"], old), (cost["new"], new)):
        lines.append(f"| {name} | {st['options']} | {st['edges']:.0f} | {st['seconds']:.1f} | "
                     f"{st['seconds'] / st['edges']:.4f} | {st['points']:.0f} | {st['widenings']:.0f} |")
    lines += ["", f"Wall time per edge, {cost['new']} over {cost['old']}: {cost['ratio']:.2f} "
              f"(median of the edges' own ratios {cost['median_edge_ratio']:.2f})."]
    return lines


def timestep_section(study: dict, cost: dict) -> tuple[list[str], list[str]]:
    """reports/bench.md's time-step part from the study's JSON (udagecheck/studies/timestep.py) and the
    step-cost run."""
    from . import timestep
    where = lambda w: (f"{w['error']:+.3%} ({short(w['cell'])} {w['arc']}, {w['edge']}, "
                       f"{w['input_transition']:g} ns, {w['load'] * 1e3:g} fF, {w['corner']})") if w else "—"
    netlists = ", ".join(f"{short(c)} ({corner})" for corner, c in study["netlists"])
    ref, chk = study["reference"], study["check"]
    lines = ["", "## Time step", "",
             f"Study: {study['run']}. Every edge of the whole grids of {netlists} "
             f"(table entries and pin capacitance, {ref['edges']} edges where the reference was checked "
             f"and {study['candidates'][0]['edges']} in all), each candidate against the reference "
             f"{ref['step']['options']} with tmax = window/{ref['step']['window_steps']}. A candidate passes "
             f"when every delay is within {timestep.DELAY_BAR:.1%} (of the reference, or of "
             f"{timestep.FLOOR_NS * 1e3:g} ps where it is smaller) and every transition within "
             f"{timestep.TRANSITION_BAR:.1%}; pin capacitance is held to {timestep.PINCAP_BAR:.1%}. "
             f"The reference itself, against {chk['options']} with tmax = window/{chk['window_steps']} "
             f"at the entries whose i + j is a multiple of {chk['every']}: delay {where(ref['delay'])}, "
             f"transition {where(ref['transition'])}.", "",
             "| candidate | options | tmax | failed edges | worst delay error | worst transition error "
             "| worst pin capacitance error | time points | points ratio | `tran` CPU ratio | within the bars "
             f"| within {timestep.MARGIN:.0%} of them |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in study["candidates"]:
        st = c["step"]
        tmax = f"window/{st['window_steps']}" + (f", ramp/{st['ramp_steps']}" if st["ramp_steps"] else "")
        failed = f"{c['failed']}" + (f" ({c['first_failure']['failed']})" if c["failed"] else "")
        lines.append(f"| {c['name']} | {st['options']} | {tmax} | {failed} | {where(c['delay'])} | {where(c['transition'])} "
                     f"| {where(c['pincap'])} | {c['points']} | {c['points_ratio']:.2f} | {c['cpu_ratio']:.2f} "
                     f"| {'yes' if c['passes'] else 'no'} | {'yes' if c['margin'] else 'no'} |")
    fixed = ", ".join(f"{short(c)} {arc} at {slew:g} ns and {load * 1e3:g} fF ({corner})"
                      for corner, c, arc, slew, load in timestep.FIXED_EDGES)
    lines += ["", f"Every candidate also runs the edges that stopped one before: {fixed}. A candidate that stops "
              f"on an edge fails. The engine's step must hold {timestep.MARGIN:.0%} of each bar, because the study's "
              f"netlists are a few of those the engine runs. The candidate with the fewest time points of those is "
              f"{study['chosen']}; the engine's step is {study['product']}. The ratios are over ramp-bound, the step "
              "used until this study. CPU seconds are measured around each `tran` in its worker and are reported "
              "only, because the study does not record whether other work shared its cores. The cost of the step "
              "below is the figure."]
    lines += step_cost_lines(cost)
    if study["chosen"] is None:
        failures = ["time step: no candidate keeps every edge within the bars"]
    elif study["chosen"] != study["product"]:
        failures = [f"time step: the study chose {study['chosen']}, the engine runs {study['product']}"]
    else:
        failures = []
    return lines, failures


def grid_section(folder: Path, cells: list[str]) -> tuple[list[str], list[str]]:
    """reports/bench.md's grid-study part: its counts per cell from grids/CELL.json, and its budget."""
    from . import grids
    k = kit_mod.kit(project.FRESH, cells)
    lines = ["", "## Grid study", "",
             "`make grids` runs outside CI. Its budget per timing group and corner: each round at most "
             "the probes and the entries of the final grid, which no round's grid exceeds, two edges each "
             "for every side-state arc, and 10 % more transients for widenings.", "",
             "| cell | corners | run | groups given points | points added | probes | transients | budget "
             "| model loads | worst probe left (× the bar) |", "|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for c in cells:
        p = folder / f"{short(c)}.json"
        if not p.is_file():
            raise SystemExit(f"{p} is missing: the bench reports the grid study's counts")
        doc = json.loads(p.read_text())
        arcs = {}
        for a in characterize.arcs_mod.cell_arcs(k["cells"][c]):
            key = f"{a.pin}:{a.related_pin}:{a.timing_sense}"
            arcs[key] = arcs.get(key, 0) + 1
        edges = 0
        for name, g in doc["groups"].items():
            points = g["rounds"] * (len(grids.probes(g["index_1"], g["index_2"])) + len(g["index_1"]) * len(g["index_2"]))
            edges += EDGES_PER_ENTRY * arcs[name] * len(doc["corners"]) * points
        budget = edges + edges // WIDEN_SHARE
        n = doc["counts"]
        given = sum(1 for g in doc["groups"].values() if g["added_1"] or g["added_2"])
        added = sum(len(g["added_1"]) + len(g["added_2"]) for g in doc["groups"].values())
        worst = max(w["miss_over_bar"] for g in doc["groups"].values() for w in g["worst"].values())
        lines.append(f"| {short(c)} | {', '.join(doc['corners'])} | {doc['run'].split(',')[0]} | {given} of "
                     f"{len(doc['groups'])} | {added} | {n['probes']} | {n['transients']} | {budget} "
                     f"| {n['loads']} | {worst:.3f} |")
        if n["transients"] > budget:
            failures.append(f"grid study of {short(c)}: {n['transients']} transients, over the budget of {budget}")
    return lines, failures


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.studies.bench")
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", action="append", choices=project.LIBRARY_CORNERS,
                    help="a library corner to time (default: both); the baseline and the step cost run at the first")
    ap.add_argument("--timestep", required=True, help="the time-step study's JSON (make timestep)")
    ap.add_argument("--grids", required=True, help="the folder of the frozen grids")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    cells = list(dict.fromkeys(a.cells))
    corners = list(dict.fromkeys(a.corner or project.LIBRARY_CORNERS))
    work = project.BUILD / "bench"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    budgets = {corner: budget_of(run_parts_of(corner, cells)) for corner in corners}
    idle = {"load": os.getloadavg()[0], "others": other_runs()}
    base = baseline(corners[0], work)
    failures = baseline_failures(base)
    cost = step_cost(corners[0], work, cells)
    all_cpus = len(os.sched_getaffinity(0))
    rows = []
    for corner in corners:
        for label, cpus, n in ((f"{all_cpus} cores", None, all_cpus), ("2 cores (taskset -c 0,1)", "0,1", 2)):
            cache = work / f"cache-{corner}-{n}"
            for kind in ("empty cache", "full cache"):
                s = run(corner, cells, cache, cpus, work / f"stats-{corner}-{n}-{kind[:4]}.json")
                rows.append((corner, label, kind, s))
                failures += [f"{corner}, {label}, {kind}: {f}"
                             for f in over_budget(s, budgets[corner], kind == "full cache")]
    step_lines, step_failures = timestep_section(json.loads(Path(a.timestep).read_text()), cost)
    grid_lines, grid_failures = grid_section(Path(a.grids), cells)
    failures += step_failures + grid_failures
    idle["load_end"] = os.getloadavg()[0]
    lines = report(corners, cells, budgets, rows, base, failures, project.run_identity("make bench"), idle)
    lines += step_lines + grid_lines
    Path(a.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
