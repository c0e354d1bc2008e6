"""The grid study's rule and limits"""
import itertools
import re
from collections import Counter
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from udagecheck import project
from udagecheck.liberty import arcs as arcs_mod, kit as kit_mod
from udagecheck.engine import gridfile
from udagecheck.studies import grids

I1 = [0.01, 0.1, 0.5, 1.5]
I2 = [0.001, 0.01, 0.05, 0.2]
ROOT = Path(__file__).resolve().parent.parent


def tables(f):
    """f for every table, or {table: f} with the other tables flat at 0.1 ns"""
    return {name: f.get(name, lambda s, c: 0.1) if isinstance(f, dict) else f for name in grids.TABLES}


def on_grid(f, i1, i2):
    return {name: [[t(s, c) for c in i2] for s in i1] for name, t in tables(f).items()}


def probed(f, i1, i2):
    p = grids.probes(i1, i2)
    for name, t in tables(f).items():
        p[name] = [t(s, c) for s, c in zip(p["input_transition"], p["load"])]
    return p


def group(i1=I1, i2=I2, arcs=1, name="Y:A:negative_unate"):
    return grids.Group("cell", name, list(i1), list(i2), list(i1), list(i2), arcs)


def refine(f, i1=I1, i2=I2, arcs=1, others=(), library_added=None):
    """The study's rounds on a cell whose group's every table is f(input_transition, load) in ns
    (or {table: f}); `others`: more (Group, f) of the cell; the cell is in the library if
    library_added is given. Returns the group, the limit that stopped the cell (or None) and the
    group's grid in every round."""
    g = group(i1, i2, arcs)
    pairs = [(g, f), *others]
    seen = []

    def run(corner):
        seen.append((list(g.index_1), list(g.index_2)))
        return {("cell", h.name): (on_grid(fh, h.index_1, h.index_2), probed(fh, h.index_1, h.index_2))
                for h, fh in pairs if not h.done}

    library = ("cell",) if library_added is not None else ()
    stopped = grids.refine({"cell": [h for h, _ in pairs]}, [project.FRESH], run, {"cell": {"probes": set()}},
                           library, library_added or 0)
    return g, stopped.get("cell"), seen


def bump(a, b, depth):
    """Zero outside [a, b], a parabola of `depth` ns at its centre inside: bilinear interpolation
    on grid lines at a and b misses it by 8/9 of `depth` at a third."""
    return lambda x: -depth * 4 * (x - a) * (b - x) / (b - a) ** 2 if a < x < b else 0.0


def third_depth(miss, base):
    """The depth that puts a third of the interval `miss` times past the 4.44 % bar on a value near base."""
    # at a third the bump is 8/9 of its depth; the error is that, the value base − it
    e = miss * grids.REL_BAR * base / (1 + miss * grids.REL_BAR)
    return e * 9 / 8


def bumps_on_index_2(sizes):
    """A table missing by sizes[n] × the bar at the thirds of index_2's interval n"""
    curves = [bump(a, b, third_depth(m, 0.1)) for m, (a, b) in zip(sizes, zip(I2, I2[1:]))]
    return lambda s, c: 0.1 + sum(curve(c) for curve in curves)


# --- probes ---------------------------------------------------------------------------------------

def test_a_7x7_grid_has_312_probes_at_the_thirds():
    index = [0.01, 0.02, 0.05, 0.1, 0.3, 0.8, 1.5]
    p = grids.probes(index, index)
    print(f"{len(p)} probes")
    assert len(p) == 6 * 2 * 7 * 2 + 36 * 4 == 312
    inside = p[(p["interval_1"] >= 0) & (p["interval_2"] >= 0)]
    assert len(inside) == 144
    a, b = index[5], index[6]
    assert (a + (b - a) / 3) == pytest.approx(grids.thirds(index)[10][0], rel=1e-6)
    assert grids.thirds(index)[11] == (pytest.approx(a + 2 * (b - a) / 3, rel=1e-6), 5)


def test_bilinear_off_the_grid_in_both_axes_and_in_the_last_interval():
    # the last interval's four corners all differ: 1, 2, 3, 4 ns
    table = np.ones((4, 4))
    table[2, 2], table[2, 3], table[3, 2], table[3, 3] = 1.0, 2.0, 3.0, 4.0
    s, c = 0.5 + 0.3 * (1.5 - 0.5), 0.05 + 0.6 * (0.2 - 0.05)
    hand = 0.7 * 0.4 * 1.0 + 0.7 * 0.6 * 2.0 + 0.3 * 0.4 * 3.0 + 0.3 * 0.6 * 4.0
    value = grids.bilinear(I1, I2, table, [(s, c)])[0]
    print(f"bilinear {value:.6f} ns, hand value {hand:.6f} ns")
    assert value == pytest.approx(hand, rel=1e-12)
    # on a grid line it is linear along the other axis
    assert grids.bilinear(I1, I2, table, [(1.5, c)])[0] == pytest.approx(0.4 * 3.0 + 0.6 * 4.0)
    with pytest.raises(ValueError):
        grids.bilinear(I1, I2, table, [(1.6, c)])


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
def test_a_probe_just_inside_and_just_past_the_percent_bar(share, missed):
    # every value 100 ps: 4.44 % is 4.4 ps, above the 1.78 ps bar
    p = probed(lambda s, c: 0.1, I1, I2)
    k = p.index[(p["interval_1"] == 2) & (p["interval_2"] == 1)][0]
    p.loc[k, "cell_fall"] = 0.1 / (1 - share * grids.REL_BAR)
    found = grids.misses(I1, I2, on_grid(lambda s, c: 0.1, I1, I2), p)
    print(f"share {share}: {len(found)} misses")
    assert (len(found) == 1) is missed
    if missed:
        assert (found.loc[0, "table"], found.loc[0, "interval_1"], found.loc[0, "interval_2"]) == ("cell_fall", 2, 1)


@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
def test_a_probe_just_inside_and_just_past_the_ps_bar(share, missed):
    # every value 10 ps: 4.44 % is 0.44 ps, so the 1.78 ps bar decides
    p = probed(lambda s, c: 0.01, I1, I2)
    p.loc[0, "rise_transition"] = 0.01 + share * grids.ABS_BAR_NS
    assert (len(grids.misses(I1, I2, on_grid(lambda s, c: 0.01, I1, I2), p)) == 1) is missed


# --- the rounds ---------------------------------------------------------------------------------

def test_a_bilinear_table_gets_no_point():
    g, stopped, seen = refine(lambda s, c: 0.05 + 0.3 * s + 2.0 * c + 1.5 * s * c)
    print(f"added {g.added(1)}, {g.added(2)} in {g.rounds} rounds")
    assert (g.added(1), g.added(2), g.rounds, len(g.last), stopped) == ([], [], 1, 0, None)


@pytest.mark.parametrize("miss, added", [(0.99, False), (1.01, True)])
def test_a_third_just_under_the_bar_adds_nothing_and_one_just_past_adds_the_midpoint(miss, added):
    # curvature along index_1 in its last interval only
    curve = bump(0.5, 1.5, third_depth(miss, 0.1))
    g, stopped, seen = refine(lambda s, c: 0.1 + curve(s))
    print(f"miss {miss}: added {g.added(1)}, {g.added(2)} in {g.rounds} rounds")
    assert g.added(2) == [] and stopped is None
    if added:
        # the midpoint, then both halves probed again: a quarter of the error each, so they pass
        assert g.added(1) == [1.0] and g.rounds == 2 and g.last.empty
    else:
        assert g.added(1) == [] and g.rounds == 1


def test_a_table_needing_three_points_on_an_axis_gets_three_then_stops():
    # 6 × the bar at the thirds of index_2's last interval: its halves miss by about 1.5, its quarters pass
    g, stopped, seen = refine(bumps_on_index_2([0, 0, 6]))
    print(f"added {g.added(2)} in {g.rounds} rounds, index_2 by round {[i2 for _, i2 in seen]}")
    assert g.added(1) == [] and g.added(2) == [0.0875, 0.125, 0.1625] and stopped is None
    # the round after the third point judges every probe passing and adds nothing
    assert g.rounds == len(seen) == 4 and g.done and g.last.empty
    assert seen[-1] == (g.index_1, g.index_2)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_with_three_misses_every_interval_gets_its_midpoint_largest_first(order):
    # three index_2 intervals miss by 3, 2 and 1.5 times the bar, placed in every order
    sizes = [3.0, 2.0, 1.5]
    g, stopped, seen = refine(bumps_on_index_2([sizes[k] for k in order]))
    middles = grids.midpoints(I2)

    # a point added in round r is first on the grid of round r + 1, seen[r]
    rounds = [next(r for r, (_, i2) in enumerate(seen) if m in i2) for m in middles]
    print(f"order {order}: midpoints {middles} added in rounds {rounds}")
    assert g.added(2) == middles and g.added(1) == [] and stopped is None and g.last.empty
    assert rounds == [1 + sizes.index(sizes[k]) for k in order]


@pytest.mark.parametrize("first", [0, 1])
def test_choose_takes_the_larger_miss_in_both_orders(first):
    rows = [{"interval_1": 0, "interval_2": -1, "axis_1": True, "axis_2": False, "miss": 1.2},
            {"interval_1": 2, "interval_2": 1, "axis_1": True, "axis_2": True, "miss": 1.7}]
    missed = pd.DataFrame(rows if first == 0 else rows[::-1])
    print(f"{missed['miss'].tolist()}: {grids.choose(missed)}")
    assert grids.choose(missed) == (2, 1)
    # a probe on an index_2 line proposes nothing on index_2
    assert grids.choose(missed[missed["interval_2"] == -1]) == (0, None)


@pytest.mark.parametrize("along", ["index_1", "index_2", "both"])
def test_a_miss_inside_a_cell_is_laid_to_the_curved_axis(along):
    # curvature in the last interval of index_1, of index_2, or of both at once
    curve_1 = bump(0.5, 1.5, third_depth(3, 0.1)) if along != "index_2" else (lambda x: 0.0)
    curve_2 = bump(0.05, 0.2, third_depth(3, 0.1)) if along != "index_1" else (lambda x: 0.0)
    f = lambda s, c: 0.1 + curve_1(s) + curve_2(c)
    found = grids.misses(I1, I2, on_grid(f, I1, I2), probed(f, I1, I2))
    # the cell of the grid where both last intervals meet
    inside = found[(found["interval_1"] == 2) & (found["interval_2"] == 2)]
    print(f"{along}: {len(inside)} misses inside the last cell, laid to {inside[['axis_1', 'axis_2']].drop_duplicates().values.tolist()}")
    assert not inside.empty
    assert inside["axis_1"].all() == (along != "index_2") and inside["axis_2"].all() == (along != "index_1")
    assert grids.choose(found) == ((2 if along != "index_2" else None), (2 if along != "index_1" else None))


# --- the limits ---------------------------------------------------------------------------------

def test_a_group_missing_at_a_limit_stops_and_its_cell_is_left_out(monkeypatch):
    # fall_transition 30 × the bar at the thirds of index_1's last interval: 7 points to pass
    depth = third_depth(30, 0.1)
    curve = bump(0.5, 1.5, depth)
    g, stopped, seen = refine({"fall_transition": lambda s, c: 0.1 + curve(s)})
    print(f"stopped: {stopped}; index_1 {g.index_1}")
    assert stopped == f"{g.name} would add point {grids.MAX_ADDED + 1} on index_1, past {grids.MAX_ADDED} per axis"
    assert len(g.added(1)) == grids.MAX_ADDED and seen[-1] == (g.index_1, g.index_2) and not g.last.empty

    doc = grids.document([g], [project.FRESH], {"probes": g.probed, "transients": 0, "loads": 0}, "test run",
                         {project.FRESH: "0" * 64}, stopped)
    found = gridfile.misses(doc, project.FRESH)
    assert doc["stopped"] == stopped and [m["group"] for m in found] == [g.name]
    miss = found[0]

    # hand calculation: the parabola less its chord between the grid points either side of the probe
    s = miss["input_transition"]
    lo, hi = max(x for x in g.index_1 if x < s), min(x for x in g.index_1 if x > s)
    value, error = 0.1 + curve(s), -depth * 4 * (s - lo) * (hi - s)
    print(f"{miss['table']} at {s} ns in [{lo}, {hi}]: {miss['error_ps']:+.4f} ps, {miss['error_pct']:+.3f} %; "
          f"hand calculation {error * 1e3:+.4f} ps, {100 * error / value:+.3f} %")
    assert miss["table"] == "fall_transition"
    assert miss["ngspice_ns"] == pytest.approx(value, abs=1e-6)
    assert miss["error_ps"] == pytest.approx(error * 1e3, abs=1e-3)
    assert miss["error_pct"] == pytest.approx(100 * error / value, rel=1e-3)

    monkeypatch.setattr(gridfile, "load", lambda cell: doc)
    left = gridfile.left_out(["cell"], project.FRESH)
    print(f"left out: {gridfile.reason('cell', left['cell'])}")
    assert left == {"cell": miss}


@pytest.mark.parametrize("sizes, need", [((6, 6, 0.5), 6), ((6, 6, 2), 7)])
def test_the_added_points_limit_just_inside_and_just_past(sizes, need, monkeypatch):
    # 6 × the bar takes 3 points in an interval, 2 × takes 1
    with monkeypatch.context() as m:
        m.setattr(grids, "MAX_ADDED", 99)
        free, _, _ = refine(bumps_on_index_2(sizes))
    g, stopped, seen = refine(bumps_on_index_2(sizes))
    print(f"misses {sizes}: {len(free.added(2))} points without the limit, {len(g.added(2))} with it; stopped: {stopped}")
    assert len(free.added(2)) == need and free.last.empty
    if need <= grids.MAX_ADDED:
        assert g.added(2) == free.added(2) and stopped is None
    else:
        assert stopped == f"{g.name} would add point {need} on index_2, past {grids.MAX_ADDED} per axis"
        assert len(g.added(2)) == grids.MAX_ADDED and not g.last.empty


@pytest.mark.parametrize("arcs, other_arcs, entries", [(99, 20, 2400), (98, 21, 2401)])
def test_the_entries_limit_just_inside_and_just_past(arcs, other_arcs, entries):
    # a 4×4 group growing to 4×5 and a passing 3×7 group: 20 and 21 entries an arc
    assert arcs * 20 + other_arcs * 21 == entries
    other = group([0.01, 0.1, 1.5], [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.2], other_arcs, "Y:B:negative_unate")
    g, stopped, seen = refine(bumps_on_index_2([0, 0, 2]), arcs=arcs, others=[(other, lambda s, c: 0.1)])
    print(f"{entries} entries after the round: added {g.added(2)}, {grids.cell_entries([g, other])} entries; stopped: {stopped}")
    if entries <= grids.MAX_ENTRIES:
        assert stopped is None and g.added(2) == [0.125] and grids.cell_entries([g, other]) == entries
    else:
        assert stopped == f"{entries} table entries a corner, past {grids.MAX_ENTRIES} per cell"
        assert g.added(2) == [] and g.done and other.done and len(seen) == 1


@pytest.mark.parametrize("library_added, total", [(596, 600), (597, 601)])
def test_the_library_limit_just_inside_and_just_past(library_added, total):
    # one point on index_2 adds 4 entries to the 4×4 grid of one arc
    g, stopped, seen = refine(bumps_on_index_2([0, 0, 2]), library_added=library_added)
    print(f"{library_added} added entries before: added {g.added(2)}; stopped: {stopped}")
    if total <= grids.MAX_LIBRARY_ADDED:
        assert stopped is None and g.added(2) == [0.125]
    else:
        assert stopped == f"{total} added entries a corner over the library's cells, past {grids.MAX_LIBRARY_ADDED}"
        assert g.added(2) == [] and len(seen) == 1
    # a cell outside the library is not held to it
    outside, stopped, _ = refine(bumps_on_index_2([0, 0, 2]))
    assert stopped is None and outside.added(2) == [0.125]

def test_garbled_inputs_fail():
    p = probed(lambda s, c: 0.1, I1, I2)
    with pytest.raises(ValueError, match="grid"):
        grids.misses(I1, I2, on_grid(lambda s, c: 0.1, I1[:3], I2), p)
    p.loc[3, "cell_rise"] = np.nan
    with pytest.raises(ValueError, match="no value"):
        grids.misses(I1, I2, on_grid(lambda s, c: 0.1, I1, I2), p)
    with pytest.raises(ValueError, match="strictly increasing"):
        grids.thirds([0.1, 0.1, 0.2])
    with pytest.raises(ValueError, match="strictly increasing"):
        grids.midpoints([0.1])


# --- the frozen grids ----------------------------------------------------------------------------

def test_the_committed_grids_keep_the_kit_points_within_the_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    kit = kit_mod.kit(project.FRESH)
    docs = {cell: gridfile.load(cell) for cell in project.CELLS}
    missing = [project.short(c) for c, doc in docs.items() if doc is None]
    old = [project.short(c) for c, doc in docs.items() if doc and not {"netlists", "limits"} <= doc.keys()]
    assert not missing, f"no grids file for {', '.join(missing)}"
    assert not old, (f"grids/ of {', '.join(old)} are in the format before the limits (no netlists or limits): "
                     f"regenerate them with make grids")
    limits = {"added_per_axis": grids.MAX_ADDED, "entries_per_cell": grids.MAX_ENTRIES,
              "library_added_entries": grids.MAX_LIBRARY_ADDED}
    added = 0
    for cell, doc in docs.items():
        name = f"grids/{project.short(cell)}.json"
        assert "make grids" in doc["generator"] and doc["run"], name
        assert doc["corners"] == [project.FRESH, project.AGED], name
        for corner in doc["corners"]:
            assert re.fullmatch("[0-9a-f]{64}", doc["netlists"].get(corner, "")), (name, corner)
        assert doc["limits"] == limits, name

        # the kit's groups, grids and side-state arcs
        kit_tables = {grids.group_name(p["name"], t): t["tables"]["cell_rise"]
                      for p in kit["cells"][cell]["pins"] for t in p.get("timing", [])}
        arcs = Counter(grids.group_key(a) for a in arcs_mod.cell_arcs(kit["cells"][cell]))
        assert set(doc["groups"]) == set(kit_tables), name
        for group_name, g in doc["groups"].items():
            assert g["arcs"] == arcs[group_name], (name, group_name)
            for axis in (1, 2):
                index, kit_points = g[f"index_{axis}"], kit_tables[group_name][f"index_{axis}"]
                assert set(kit_points) <= set(index) and index == sorted(index), (name, group_name, axis)
                assert g[f"added_{axis}"] == [x for x in index if x not in kit_points], (name, group_name, axis)
                assert len(g[f"added_{axis}"]) <= grids.MAX_ADDED, (name, group_name, axis)
        assert gridfile.entries(doc) <= grids.MAX_ENTRIES, name
        added += gridfile.added_entries(doc)
        print(f"{name}: {gridfile.entries(doc)} entries, {gridfile.added_entries(doc)} added; stopped: {doc['stopped']}")
    print(f"library: {added} added entries")
    assert added <= grids.MAX_LIBRARY_ADDED
