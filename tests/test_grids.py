"""The grid study's rule: probes at the thirds, the bar, the points it adds"""
import itertools
import json
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from udagecheck import flow, grids

I1 = [0.01, 0.1, 0.5, 1.5]
I2 = [0.001, 0.01, 0.05, 0.2]
ROOT = Path(__file__).resolve().parent.parent


def on_grid(f, i1, i2):
    return {name: [[f(s, c) for c in i2] for s in i1] for name in grids.TABLES}


def probed(f, i1, i2):
    p = grids.probes(i1, i2)
    for name in grids.TABLES:
        p[name] = [f(s, c) for s, c in zip(p["input_transition"], p["load"])]
    return p


def group(i1=I1, i2=I2):
    return grids.Group("cell", "Y:A:negative_unate", list(i1), list(i2), list(i1), list(i2))


def refine(f, i1=I1, i2=I2):
    """The study's rounds on one group whose every table is f(input_transition, load) in ns."""
    g = group(i1, i2)
    stats = {"cell": {"probes": set()}}
    run = lambda corner: {("cell", g.name): (on_grid(f, g.index_1, g.index_2), probed(f, g.index_1, g.index_2))}
    grids.refine({"cell": [g]}, ["fresh"], run, stats)
    return g


def bump(a, b, depth):
    """Zero outside [a, b], a parabola of `depth` ns at its centre inside: bilinear interpolation
    on grid lines at a and b misses it by 8/9 of `depth` at a third."""
    return lambda x: -depth * 4 * (x - a) * (b - x) / (b - a) ** 2 if a < x < b else 0.0


def third_depth(miss, base):
    """The depth that puts a third of the interval `miss` times past the 4.44 % bar on a value near base."""
    # at a third the bump is 8/9 of its depth; the error is that, the value base − it
    e = miss * grids.REL_BAR * base / (1 + miss * grids.REL_BAR)
    return e * 9 / 8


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
    g = refine(lambda s, c: 0.05 + 0.3 * s + 2.0 * c + 1.5 * s * c)
    assert (g.added(1), g.added(2), g.rounds, len(g.last)) == ([], [], 1, 0)


@pytest.mark.parametrize("miss, added", [(0.99, False), (1.01, True)])
def test_a_third_just_under_the_bar_adds_nothing_and_one_just_past_adds_the_midpoint(miss, added):
    # curvature along index_1 in its last interval only
    curve = bump(0.5, 1.5, third_depth(miss, 0.1))
    g = refine(lambda s, c: 0.1 + curve(s))
    print(f"miss {miss}: added {g.added(1)}, {g.added(2)} in {g.rounds} rounds")
    assert g.added(2) == []
    if added:
        # the midpoint, then both halves probed again: a quarter of the error each, so they pass
        assert g.added(1) == [1.0] and g.rounds == 2 and g.last.empty
    else:
        assert g.added(1) == [] and g.rounds == 1


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_with_three_misses_the_two_largest_win_in_any_order(order):
    # three index_2 intervals miss by 3, 2 and 1.5 times the bar, placed in every order
    sizes = [3.0, 2.0, 1.5]
    curves = [bump(a, b, third_depth(sizes[order[n]], 0.1)) for n, (a, b) in enumerate(zip(I2, I2[1:]))]
    g = refine(lambda s, c: 0.1 + sum(f(c) for f in curves))
    winners = sorted(grids.midpoints(I2)[n] for n in range(3) if sizes[order[n]] > 1.5)
    print(f"order {order}: added {g.added(2)}, left {g.last['miss'].max():.3f}")
    assert g.added(2) == winners and g.added(1) == []
    assert len(g.index_2) - len(I2) == grids.MAX_ADDED
    # the third interval's miss stays, reported
    assert g.last["miss"].max() == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("first", [0, 1])
def test_choose_takes_the_larger_miss_in_both_orders(first):
    rows = [{"interval_1": 0, "interval_2": -1, "axis_1": True, "axis_2": False, "miss": 1.2},
            {"interval_1": 2, "interval_2": 1, "axis_1": True, "axis_2": True, "miss": 1.7}]
    missed = pd.DataFrame(rows if first == 0 else rows[::-1])
    assert grids.choose(missed, 2, 2) == (2, 1)
    assert grids.choose(missed, 0, 2) == (None, 1)
    # a probe on an index_2 line proposes nothing on index_2
    assert grids.choose(missed[missed["interval_2"] == -1], 2, 2) == (0, None)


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
    assert grids.choose(found, 2, 2) == ((2 if along != "index_2" else None), (2 if along != "index_1" else None))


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

def test_the_committed_grids_hold_the_kit_points_and_at_most_two_more_per_axis(monkeypatch):
    monkeypatch.chdir(ROOT)
    kit = flow.kit(flow.FRESH)
    for cell in flow.CELLS:
        doc = flow.grids(cell)
        assert doc is not None, f"grids/{cell.removeprefix('sky130_fd_sc_hd__')}.json is missing"
        assert "make grids" in doc["generator"] and doc["run"]
        assert doc["corners"] == [flow.FRESH, "tt_100C_1v80_aged"], cell
        groups = {grids.group_name(p["name"], t): t["tables"]["cell_rise"]
                  for p in kit["cells"][cell]["pins"] for t in p.get("timing", [])}
        assert set(doc["groups"]) == set(groups), cell
        for name, g in doc["groups"].items():
            for axis in ("index_1", "index_2"):
                kit_points = groups[name][axis]
                assert set(kit_points) <= set(g[axis]), (cell, name, axis)
                assert len(g[axis]) - len(kit_points) <= grids.MAX_ADDED, (cell, name, axis)
                assert g[axis] == sorted(g[axis])
        print(f"{cell}: {sum(len(g['added_1']) + len(g['added_2']) for g in doc['groups'].values())} points added")
    json.dumps(doc)
