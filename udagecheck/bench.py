"""The benchmark (reports/bench.md): a clean-cache run and a full-cache rerun, on all cores and on 2.

Counts, not seconds, are what it judges: it fails when a run exceeds its budget row
(architecture section 12) or when a full-cache rerun loads a model.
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
ENTRIES_PER_ARC = 81          # a 9 × 9 grid, the largest the grid study makes


def budget(corner: str, cells: list[str]) -> dict:
    """Largest counts allowed for one variant of these cells."""
    k = flow.kit(corner)
    n_arcs = sum(len(characterize.arcs_mod.cell_arcs(k["cells"][c])) for c in cells)
    n_pins = sum(sum(p["direction"] == "input" for p in k["cells"][c]["pins"]) for c in cells)
    return {"arcs": n_arcs, "transients": n_arcs * ENTRIES_PER_ARC + n_pins,
            "loads": MAX_LOADS}


def over_budget(stats: dict, b: dict, full_cache: bool) -> list[str]:
    """What a run's counts break: the budget rows, and on a full cache any load or transient."""
    out = []
    for what in ("transients", "loads"):
        if stats[what] > b[what]:
            out.append(f"{stats[what]} {what}, over the budget of {b[what]}")
        if full_cache and stats[what]:
            out.append(f"{stats[what]} {what} on a full cache (must be 0)")
    return out


def run(corner: str, cells: list[str], cache: Path, cpus: str | None, stats: Path) -> dict:
    cmd = [sys.executable, "-m", "udagecheck.cli", "characterize", "--corner", corner,
           "--cache", str(cache), "--stats", str(stats), "--no-liberty", *cells]
    if cpus:
        cmd = ["taskset", "-c", cpus] + cmd
    subprocess.run(cmd, check=True)
    return json.loads(stats.read_text())


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.bench")
    ap.add_argument("--out", required=True)
    ap.add_argument("--corner", default="tt_100C_1v80")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    work = flow.BUILD / "bench"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    b = budget(a.corner, a.cells)
    all_cpus = len(os.sched_getaffinity(0))
    rows, failures = [], []
    for label, cpus, n in ((f"{all_cpus} cores", None, all_cpus), ("2 cores (taskset -c 0,1)", "0,1", 2)):
        cache = work / f"cache-{n}"
        for kind in ("empty cache", "full cache"):
            s = run(a.corner, a.cells, cache, cpus, work / f"stats-{n}-{kind[:4]}.json")
            rows.append((label, kind, s))
            failures += [f"{label}, {kind}: {f}" for f in over_budget(s, b, kind == "full cache")]
    run_id = flow.run_identity("make bench")
    lines = [f"# Characterisation benchmark: {', '.join(c.removeprefix('sky130_fd_sc_hd__') for c in a.cells)} "
             f"at {a.corner}", "",
             f"Run: {run_id}. One fresh variant; {b['arcs']} side-state arcs on the kit's grids, pin "
             f"capacitances; budget: at most {b['transients']} transients and {b['loads']} model loads. "
             "Each configuration starts from its own empty cache, then reruns on the full one.", "",
             "| cores | cache | transients | model loads | seconds | transients/s | cache hits |",
             "|---|---|---|---|---|---|---|"]
    for label, kind, s in rows:
        rate = s["transients"] / s["seconds"] if s["seconds"] else 0.0
        lines.append(f"| {label} | {kind} | {s['transients']} | {s['loads']} | {s['seconds']:.1f} | "
                     f"{rate:.2f} | {s['hits']} |")
    lines += ["", "Budget: " + ("every run within it." if not failures else "EXCEEDED: " + "; ".join(failures))]
    Path(a.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
