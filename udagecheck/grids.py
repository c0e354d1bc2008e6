"""The grid study (architecture section 3, design review R8): `make grids`, never run by CI.

For every timing group of a cell, ngspice runs the table at the centre of every interval of the
kit's grid (index_1 × index_2 midpoints, each entry the slowest side state, as the table's own
entries are) and compares it with bilinear interpolation of the table on the kit's grid, which at
an interval's centre is the mean of its four corners. A centre misses when it is off by more than
5 % and more than 2 ps in any of cell_rise, cell_fall, rise_transition and fall_transition. Each
missed centre proposes its midpoints on both axes; per axis at most MAX_ADDED of them are added,
those carrying the largest misses. The kit's points are all kept.

The result is frozen in grids/CELL.json with the run that made it; characterisation and CI read it
and never refine (flow.grids). The unseen-points gate never feeds back into a grid.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

from . import characterize as ch
from . import flow

MAX_ADDED = 2                 # added points per axis per timing group
REL_BAR = 0.05                # a centre within 5 % ...
ABS_BAR_NS = 0.002            # ... or within 2 ps of the interpolation passes
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DIGITS = 7                    # significant digits of an added index value


def midpoints(index: list[float]) -> list[float]:
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index {index} is not strictly increasing with two or more points")
    return [float(f"{(a + b) / 2:.{DIGITS}g}") for a, b in zip(index, index[1:])]


def centre_misses(kit_tables: dict, centre_tables: dict) -> list[tuple[float, int, int, str]]:
    """(miss, i, j, table) of every centre that misses: miss = the error over the larger of the
    two bars (so > 1 misses), interpolation = mean of the interval's four corners."""
    out = []
    for name in TABLES:
        grid, centre = kit_tables[name], centre_tables[name]
        n1, n2 = len(grid), len(grid[0])
        if len(centre) != n1 - 1 or any(len(r) != n2 - 1 for r in centre) or any(len(r) != n2 for r in grid):
            raise ValueError(f"{name}: a {n1}×{n2} table needs {n1 - 1}×{n2 - 1} centres")
        for i in range(n1 - 1):
            for j in range(n2 - 1):
                interp = (grid[i][j] + grid[i + 1][j] + grid[i][j + 1] + grid[i + 1][j + 1]) / 4
                sim = centre[i][j]
                err = abs(interp - sim)
                miss = err / max(REL_BAR * abs(sim), ABS_BAR_NS)
                if miss > 1:
                    out.append((miss, i, j, name))
    return out


def choose(index_1: list, index_2: list, misses: list) -> tuple[list, list]:
    """At most MAX_ADDED midpoints per axis, those whose intervals carry the largest misses."""
    mid1, mid2 = midpoints(index_1), midpoints(index_2)
    worst1: dict[int, float] = {}
    worst2: dict[int, float] = {}
    for miss, i, j, _name in misses:
        worst1[i] = max(worst1.get(i, 0.0), miss)
        worst2[j] = max(worst2.get(j, 0.0), miss)
    pick = lambda worst: sorted(sorted(worst, key=lambda k: (-worst[k], k))[:MAX_ADDED])
    return [mid1[i] for i in pick(worst1)], [mid2[j] for j in pick(worst2)]


def group_name(arc) -> str:
    return f"{arc.pin}:{arc.related_pin}:{arc.timing_sense}"


def study(corner: str, cells: list[str], workers: int | None = None) -> dict:
    """Run the study for cells; returns {cell: grids document}."""
    k = flow.kit(corner)
    s = flow.setup(corner, k)
    variant = flow.CORNERS[corner][4]
    plan = []          # (cell, kit parts, centre parts)
    for c in cells:
        nl = flow.netlist(corner, c)
        if not nl.exists():
            raise SystemExit(f"{nl} is missing: run 'make netlists' first")
        kit_parts = ch.cell_parts(c, k["cells"][c], str(nl.resolve()), variant, grids=None)
        centre_parts = []
        for p in kit_parts:
            arcs = [(a, midpoints(i1), midpoints(i2)) for a, i1, i2 in p.arcs]
            centre_parts.append(ch.Part(p.cell, p.variant, p.netlist, p.ports, p.inputs, p.outputs, arcs, [],
                                        p.label + " centres", {a.name: i2[-1] for a, _i1, i2 in p.arcs}))
        for p in kit_parts:
            p.pincaps = []
        plan.append((c, kit_parts, centre_parts))
    every = [p for _c, kp, cp in plan for p in kp + cp]
    results = ch.run_parts(s, every, workers or len(os.sched_getaffinity(0)))
    run = flow.run_identity("make grids")
    docs, n = {}, 0
    for c, kit_parts, centre_parts in plan:
        kres = results[n:n + len(kit_parts)]
        cres = results[n + len(kit_parts):n + len(kit_parts) + len(centre_parts)]
        n += len(kit_parts) + len(centre_parts)
        on_kit = ch.assemble(k["cells"][c], kit_parts, kres)["timing"]
        at_centres = ch.assemble(k["cells"][c], centre_parts, cres)["timing"]
        groups = {}
        for pin in k["cells"][c]["pins"]:
            if pin["direction"] != "output":
                continue
            for g, timing in enumerate(pin["timing"]):
                kt, ct = on_kit[pin["name"]][g], at_centres[pin["name"]][g]
                i1, i2 = kt["cell_rise"]["index_1"], kt["cell_rise"]["index_2"]
                misses = centre_misses({t: kt[t]["values"] for t in TABLES}, {t: ct[t]["values"] for t in TABLES})
                add1, add2 = choose(i1, i2, misses)
                worst = max(misses, default=None)
                name = f"{pin['name']}:{timing['related_pin']}:{timing['timing_sense']}"
                groups[name] = {
                    "index_1": sorted(i1 + add1), "index_2": sorted(i2 + add2),
                    "added_1": add1, "added_2": add2, "centres": (len(i1) - 1) * (len(i2) - 1),
                    "centres_missed": len({(i, j) for _m, i, j, _t in misses}),
                    "worst": None if worst is None else {
                        "miss_over_bar": round(worst[0], 4), "table": worst[3],
                        "index_1": midpoints(i1)[worst[1]], "index_2": midpoints(i2)[worst[2]]}}
        docs[c] = {"generator": "udagecheck/grids.py (make grids); frozen: characterisation and CI "
                                "read this file and never rebuild it",
                   "run": run, "corner": corner,
                   "rule": f"interval centres against bilinear interpolation on the kit's grid; a centre "
                           f"misses past {REL_BAR:.0%} and {ABS_BAR_NS * 1e3:g} ps; at most {MAX_ADDED} "
                           f"added points per axis per timing group; the kit's points kept",
                   "groups": groups}
    return docs


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.grids")
    ap.add_argument("--corner", default="tt_100C_1v80")
    ap.add_argument("--out", default="grids")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    docs = study(a.corner, a.cells, a.jobs)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for c, doc in docs.items():
        p = out / f"{c.removeprefix('sky130_fd_sc_hd__')}.json"
        p.write_text(json.dumps(doc, indent=1) + "\n")
        added = {g: (len(v["added_1"]), len(v["added_2"])) for g, v in doc["groups"].items()
                 if v["added_1"] or v["added_2"]}
        print(f"wrote {p}: {len(added)} of {len(doc['groups'])} timing groups get points {added}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
