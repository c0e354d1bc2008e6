"""The grid study

A probe misses past 8/9 of the 5 % or 2 ps that a table must hold between its points: bilinear
error goes as t(1 − t), 2/9 at a third against 1/4 at the centre, so a third within 8/9 of the bar
leaves the midpoint within it on a locally quadratic table.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from .. import project
from ..engine import characterize as ch
from ..engine import gridfile
from ..liberty import arcs as arcs_mod
from ..liberty import kit as kit_mod

MAX_ADDED = 6                 # added points per axis per timing group
MAX_ENTRIES = 2400            # table entries per cell and corner
MAX_LIBRARY_ADDED = 600       # added table entries per corner over the library's cells
SHARE = 8 / 9                 # of the table's bar, at a third
REL_BAR = 0.05 * SHARE        # 4.44 % ...
ABS_BAR_NS = 0.002 * SHARE    # ... or 1.78 ps
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DIGITS = 7                    # significant digits of a probe or an added index value
VALUE_KEYS = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
              "rise_transition": "slew_rise", "fall_transition": "slew_fall"}


def _round(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


def _increasing(index: list[float]) -> None:
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise ValueError(f"index {index} is not strictly increasing with two or more points")


def midpoints(index: list[float]) -> list[float]:
    _increasing(index)
    return [_round((a + b) / 2) for a, b in zip(index, index[1:])]


def thirds(index: list[float]) -> list[tuple[float, int]]:
    """(value, interval) of the 1/3 and 2/3 points of every interval."""
    _increasing(index)
    return [(_round(a + k * (b - a) / 3), i) for i, (a, b) in enumerate(zip(index, index[1:])) for k in (1, 2)]


def probes(index_1: list[float], index_2: list[float]) -> pd.DataFrame:
    """Every probe of a grid: input_transition, load, and the interval it sits in on each axis
    (-1 on a grid line)."""
    t1, t2 = thirds(index_1), thirds(index_2)
    on1 = [(s, i, c, -1) for s, i in t1 for c in index_2]
    on2 = [(s, -1, c, j) for s in index_1 for c, j in t2]
    both = [(s, i, c, j) for s, i in t1 for c, j in t2]
    return pd.DataFrame(on1 + on2 + both, columns=["input_transition", "interval_1", "load", "interval_2"])


def bilinear(index_1: list[float], index_2: list[float], table, points) -> np.ndarray:
    """The table interpolated bilinearly at (input_transition, load) points inside the grid."""
    f = RegularGridInterpolator((np.asarray(index_1, float), np.asarray(index_2, float)),
                                np.asarray(table, float), method="linear", bounds_error=True)
    return f(np.asarray(points, float))


def misses(index_1: list[float], index_2: list[float], grid: dict, probed: pd.DataFrame) -> pd.DataFrame:
    """Probes past the bar, worst first (see judge)."""
    judged = judge(index_1, index_2, grid, probed)
    return judged[judged["miss"] > 1].reset_index(drop=True)


def judge(index_1: list[float], index_2: list[float], grid: dict, probed: pd.DataFrame) -> pd.DataFrame:
    """Every probe and table, worst first. `grid`: table → values on the grid; `probed`: probes()
    with a column per table. miss = the error over the larger of the two bars, so > 1 misses; axis_1
    and axis_2 say which axes the error is laid to (see blame)."""
    rows = []
    for name in TABLES:
        table = np.asarray(grid[name], float)
        if table.shape != (len(index_1), len(index_2)):
            raise ValueError(f"{name}: a {table.shape} table on a {len(index_1)}×{len(index_2)} grid")
        if name not in probed or probed[name].isna().any():
            raise ValueError(f"{name}: a probe has no value")
        interp = bilinear(index_1, index_2, table, probed[["input_transition", "load"]].to_numpy())
        sim = probed[name].to_numpy(float)
        frame = probed.drop(columns=list(TABLES), errors="ignore").assign(
            table=name, ngspice=sim, interpolated=interp, error=sim - interp,
            miss=np.abs(interp - sim) / np.maximum(REL_BAR * np.abs(sim), ABS_BAR_NS))
        rows.append(blame(index_1, index_2, frame))
    out = pd.concat(rows, ignore_index=True)
    return out.sort_values("miss", ascending=False, kind="stable").reset_index(drop=True)


def blame(index_1: list[float], index_2: list[float], frame: pd.DataFrame) -> pd.DataFrame:
    """Which axes a probe's error is laid to. A probe on a grid line: the axis it lies along. A
    probe inside a cell of the grid: bilinear error there is nearly the sum of each axis's own, and
    each is read off the probes at the same third on the cell's two grid lines across it; an axis
    carrying at least a third of that sum takes the blame (both when neither can be read)."""
    on_1 = frame[frame["interval_2"] < 0].set_index(["input_transition", "load"])["error"]
    on_2 = frame[frame["interval_1"] < 0].set_index(["input_transition", "load"])["error"]
    inside = (frame["interval_1"] >= 0) & (frame["interval_2"] >= 0)
    along_1, along_2 = [], []
    for s, i, c, j in frame.loc[inside, ["input_transition", "interval_1", "load", "interval_2"]].itertuples(index=False):
        lo, hi = index_2[j], index_2[j + 1]
        along_1.append(np.interp(c, [lo, hi], [on_1[(s, lo)], on_1[(s, hi)]]))
        lo, hi = index_1[i], index_1[i + 1]
        along_2.append(np.interp(s, [lo, hi], [on_2[(lo, c)], on_2[(hi, c)]]))
    e1, e2 = np.abs(along_1), np.abs(along_2)
    total = e1 + e2
    unread = total == 0
    frame = frame.assign(axis_1=frame["interval_2"] < 0, axis_2=frame["interval_1"] < 0)
    frame.loc[inside, "axis_1"] = unread | (e1 >= total / 3)
    frame.loc[inside, "axis_2"] = unread | (e2 >= total / 3)
    return frame


def choose(missed: pd.DataFrame) -> tuple[int | None, int | None]:
    """The interval on each axis whose midpoint is added this round: the one carrying the largest
    miss laid to that axis."""
    pick = []
    for axis in (1, 2):
        laid = missed[missed[f"axis_{axis}"]]
        if laid.empty:
            pick.append(None)
            continue
        worst = laid.groupby(f"interval_{axis}")["miss"].max()
        pick.append(int(worst[worst == worst.max()].index.min()))
    return pick[0], pick[1]


@dataclass
class Group:
    """One timing group under study: its grid as it grows."""
    cell: str
    name: str                    # pin:related_pin:timing_sense
    index_1: list
    index_2: list
    kit_1: list
    kit_2: list
    arcs: int = 1                # side-state arcs, each characterised at every grid point
    done: bool = False
    rounds: int = 0
    judged: pd.DataFrame = field(default=None, repr=False)  # every probe at the current grid, worst first
    probed: int = 0              # probes at the final grid, per corner

    @property
    def last(self) -> pd.DataFrame:
        """The probes that miss at the current grid."""
        return self.judged[self.judged["miss"] > 1]

    def added(self, axis: int) -> list:
        grid, kit = (self.index_1, self.kit_1) if axis == 1 else (self.index_2, self.kit_2)
        return [x for x in grid if x not in kit]

    def entries(self, n1: int | None = None, n2: int | None = None) -> int:
        """Table entries a corner: side-state arcs × grid points (of an n1 × n2 grid if given)."""
        return self.arcs * (n1 or len(self.index_1)) * (n2 or len(self.index_2))

    def kit_entries(self) -> int:
        return self.entries(len(self.kit_1), len(self.kit_2))


def group_name(pin: str, timing: dict) -> str:
    return f"{pin}:{timing['related_pin']}:{timing['timing_sense']}"


def simulate(corner: str, cells: list[str], groups: dict, workers: int, stats: dict) -> dict:
    """One round at one corner: every open group on its grid and at its probes; the run's
    transients and model loads are added to stats[cell].
    Returns {(cell, group name): (grid tables, probes with a column per table)}."""
    k = kit_mod.kit(corner, cells)
    setup = ch.setup(corner, k)
    variant = project.CORNERS[corner][4]
    parts, wanted = [], {}
    for c in cells:
        open_groups = {g.name: g for g in groups[c] if not g.done}
        if not open_groups:
            continue
        doc = {"groups": {g.name: {"index_1": g.index_1, "index_2": g.index_2} for g in groups[c]}}
        nl = netlist(corner, c)
        for p in ch.cell_parts(c, k["cells"][c], str(nl.resolve()), variant, doc):
            p.pincaps = []
            p.arcs = [(a, i1, i2) for a, i1, i2 in p.arcs if group_key(a) in open_groups]
            for a, i1, i2 in p.arcs:
                g = open_groups[group_key(a)]
                wanted[(c, g.name)] = g
                p.points[a.name] = list(probes(g.index_1, g.index_2)[["input_transition", "load"]]
                                        .itertuples(index=False, name=None))
            if p.arcs:
                parts.append(p)
    balanced = ch.balance(parts, workers)
    results = ch.run_parts(setup, balanced, workers)
    timing, points = {}, {}
    for p, r in zip(balanced, results):
        timing.update({(p.cell, name): v for name, v in r["timing"].items()})
        points.update({(p.cell, name): v for name, v in r["points"].items()})
        for key in ("transients", "loads"):
            stats[p.cell][key] += r["stats"][key]
    out = {}
    for (c, name), g in wanted.items():
        members = [a for a in arcs_mod.cell_arcs(k["cells"][c]) if group_key(a) == name]
        grid = {t: np.max([[[e[VALUE_KEYS[t]] for e in row] for row in timing[(c, a.name)]] for a in members], axis=0)
                for t in TABLES}
        probed = probes(g.index_1, g.index_2)
        for t in TABLES:
            probed[t] = np.max([[e[VALUE_KEYS[t]] for e in points[(c, a.name)]] for a in members], axis=0)
        out[(c, name)] = (grid, probed)
    return out


def group_key(arc) -> str:
    return f"{arc.pin}:{arc.related_pin}:{arc.timing_sense}"


def kit_groups(cells: list[str], k: dict) -> dict:
    """{cell: [Group]} on the kit's grids, from the kit structure `k` (liberty.kit.kit)."""
    groups = {}
    for c in cells:
        arcs = pd.Series([group_key(a) for a in arcs_mod.cell_arcs(k["cells"][c])]).value_counts()
        groups[c] = []
        for pin in k["cells"][c]["pins"]:
            for timing in pin.get("timing", []):
                i1, i2 = timing["tables"]["cell_rise"]["index_1"], timing["tables"]["cell_rise"]["index_2"]
                name = group_name(pin["name"], timing)
                groups[c].append(Group(c, name, list(i1), list(i2), list(i1), list(i2), int(arcs.get(name, 0))))
    return groups


def cell_entries(groups: list[Group]) -> int:
    return sum(g.entries() for g in groups)


def cell_added(groups: list[Group]) -> int:
    return sum(g.entries() - g.kit_entries() for g in groups)


def limit_passed(groups: list[Group], grown: dict, library_added: int | None) -> str | None:
    """The first limit that this round's points would pass for a cell, or None.

    `grown`: group name → (n1, n2) after the round; `library_added`: the added entries of the
    library's cells before the round, None for a cell outside the library."""
    for g in groups:
        if g.name in grown:
            for axis, n, kit in ((1, grown[g.name][0], g.kit_1), (2, grown[g.name][1], g.kit_2)):
                if n - len(kit) > MAX_ADDED:
                    return f"{g.name} would add point {n - len(kit)} on index_{axis}, past {MAX_ADDED} per axis"
    after = sum(g.entries(*grown.get(g.name, (None, None))) for g in groups)
    if after > MAX_ENTRIES:
        return f"{after} table entries a corner, past {MAX_ENTRIES} per cell"
    if library_added is not None:
        total = library_added + after - cell_entries(groups)
        if total > MAX_LIBRARY_ADDED:
            return f"{total} added entries a corner over the library's cells, past {MAX_LIBRARY_ADDED}"
    return None


def refine(groups: dict, corners: list[str], run, stats: dict, library: tuple = (),
           library_added: int = 0) -> dict:
    """Rounds until no open group adds a point: `run(corner)` gives every open group's grid tables
    and probes at that corner. A cell whose next points would pass a limit stops refining with the
    probes it has; cells in `library` share MAX_LIBRARY_ADDED with `library_added`, the added
    entries of library cells outside the study. Returns {cell: the limit that stopped it}."""
    stopped = {}
    library_added += sum(cell_added(groups[c]) for c in groups if c in library)
    while any(not g.done for gs in groups.values() for g in gs):
        by_corner = {corner: run(corner) for corner in corners}
        for c, gs in groups.items():
            grown = {}
            for g in gs:
                if g.done:
                    continue
                found = []
                for corner in corners:
                    grid, probed = by_corner[corner][(c, g.name)]
                    found.append(judge(g.index_1, g.index_2, grid, probed).assign(corner=corner))
                    stats[c]["probes"] |= {(corner, g.name, s, l) for s, l in
                                           zip(probed["input_transition"], probed["load"])}
                g.judged = (pd.concat(found, ignore_index=True).sort_values("miss", ascending=False, kind="stable")
                            .reset_index(drop=True))
                g.probed = len(probes(g.index_1, g.index_2))
                g.rounds += 1
                i, j = choose(g.last)
                if i is None and j is None:
                    g.done = True
                    continue
                grown[g.name] = (i, j)
            if not grown:
                continue

            # the cell's next points against the limits: all of them, or the cell stops
            sizes = {g.name: (len(g.index_1) + (grown[g.name][0] is not None),
                              len(g.index_2) + (grown[g.name][1] is not None)) for g in gs if g.name in grown}
            before = cell_entries(gs)
            why = limit_passed(gs, sizes, library_added if c in library else None)
            if why:
                stopped[c] = why
                for g in gs:
                    g.done = True
                print(f"{c}: stops refining, {why}", file=sys.stderr, flush=True)
                continue
            for g in gs:
                if g.name not in grown:
                    continue
                i, j = grown[g.name]
                if i is not None:
                    g.index_1 = sorted(g.index_1 + [midpoints(g.index_1)[i]])
                if j is not None:
                    g.index_2 = sorted(g.index_2 + [midpoints(g.index_2)[j]])
                print(f"{c} {g.name}: round {g.rounds}, {len(g.last)} probes miss, worst "
                      f"{g.last['miss'].iloc[0]:.3f} × the bar; grid now {len(g.index_1)}×{len(g.index_2)}",
                      file=sys.stderr, flush=True)
            if c in library:
                library_added += cell_entries(gs) - before
    return stopped


def study(cells: list[str], corners: list[str], workers: int | None = None, command: str = "make grids",
          library_added: int | None = None) -> dict:
    """Run the study for cells over corners; returns {cell: grids document}. The library's cells
    among them share the library's limit with `library_added`, the added entries of its cells
    outside the study (default: read from their frozen grids)."""
    workers = workers or len(os.sched_getaffinity(0))
    run = project.run_identity(command)          # the commit that runs, not the one at the end
    netlists = {c: {corner: gridfile.sha256(netlist(corner, c)) for corner in corners} for c in cells}
    groups = kit_groups(cells, kit_mod.kit(project.FRESH, cells))
    if library_added is None:
        others = [gridfile.load(c) for c in project.CELLS if c not in cells]
        library_added = sum(gridfile.added_entries(doc) for doc in others if doc)
    stats = {c: {"probes": set(), "transients": 0, "loads": 0} for c in cells}
    stopped = refine(groups, corners, lambda corner: simulate(corner, cells, groups, workers, stats), stats,
                     tuple(c for c in cells if c in project.CELLS), library_added)
    return {c: document(groups[c], corners, {**stats[c], "probes": len(stats[c]["probes"])}, run,
                        netlists[c], stopped.get(c)) for c in cells}


def netlist(corner: str, cell: str) -> Path:
    nl = project.netlist(corner, cell)
    if not nl.is_file():
        raise SystemExit(f"{nl} is missing: make the {corner} netlist first")
    return nl


def document(groups: list[Group], corners: list[str], counts: dict, run: str, netlists: dict,
             stopped: str | None = None) -> dict:
    out = {}
    for g in groups:
        worst = {}
        for corner, w in g.judged.groupby("corner", sort=False).head(1).set_index("corner").iterrows():
            worst[corner] = {"miss_over_bar": round(float(w["miss"]), 4), "table": w["table"],
                             "input_transition": float(w["input_transition"]), "load": float(w["load"]),
                             "ngspice_ns": round(float(w["ngspice"]), 7),
                             "interpolated_ns": round(float(w["interpolated"]), 7)}
        out[g.name] = {"index_1": g.index_1, "index_2": g.index_2, "added_1": g.added(1), "added_2": g.added(2),
                       "arcs": g.arcs, "rounds": g.rounds, "probes": g.probed,
                       "probes_missed": {corner: int((g.last["corner"] == corner).sum()) for corner in corners},
                       "worst": worst}
    return {"generator": "udagecheck/studies/grids.py (make grids); frozen: characterisation and CI read this file "
                         "and never rebuild it",
            "run": run, "corners": corners, "netlists": netlists,
            "rule": f"thirds of every interval against bilinear interpolation of the grid; a probe misses "
                    f"past {REL_BAR:.2%} and {ABS_BAR_NS * 1e3:.2f} ps; per round the worst interval's "
                    f"midpoint per axis while a probe misses; the kit's points kept",
            "limits": {"added_per_axis": MAX_ADDED, "entries_per_cell": MAX_ENTRIES,
                       "library_added_entries": MAX_LIBRARY_ADDED},
            "stopped": stopped,
            "counts": {**counts, "entries": sum(g.entries() for g in groups),
                       "added_entries": sum(g.entries() - g.kit_entries() for g in groups)},
            "groups": out}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.studies.grids")
    ap.add_argument("--corner", action="append", dest="corners",
                    help="a corner to study (repeat; default tt_100C_1v80 and tt_100C_1v80_aged)")
    ap.add_argument("--out", default="grids")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    corners = a.corners or [project.FRESH, project.AGED]
    docs = study(list(dict.fromkeys(a.cells)), corners, a.jobs)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    for c, doc in docs.items():
        p = out / f"{c.removeprefix('sky130_fd_sc_hd__')}.json"
        p.write_text(json.dumps(doc, indent=1) + "\n")
        added = {g: (len(v["added_1"]), len(v["added_2"])) for g, v in doc["groups"].items()
                 if v["added_1"] or v["added_2"]}
        print(f"wrote {p}: {len(added)} of {len(doc['groups'])} timing groups get points {added}; "
              f"{doc['counts']['entries']} entries ({doc['counts']['added_entries']} added); "
              f"{doc['counts']['probes']} probes, {doc['counts']['transients']} transients, "
              f"{doc['counts']['loads']} model loads", file=sys.stderr)
        for corner in corners:
            for m in gridfile.misses(doc, corner):
                print(f"left out at {corner}: {gridfile.reason(c, m)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
