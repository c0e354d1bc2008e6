"""The grid study's rule (udagecheck/grids.py): which centres miss, which points are added."""
import itertools

import pytest

from udagecheck import grids

I1 = [0.01, 0.1, 0.5, 1.5]
I2 = [0.001, 0.01, 0.05, 0.2]


def table(f, i1=I1, i2=I2):
    return [[f(s, c) for c in i2] for s in i1]


def tables(f, i1=I1, i2=I2):
    return {name: table(f, i1, i2) for name in grids.TABLES}


def centres(f, i1=I1, i2=I2):
    return tables(f, grids.midpoints(i1), grids.midpoints(i2))


def bilinear(s, c):
    return 0.05 + 0.3 * s + 2.0 * c + 1.5 * s * c        # exact under bilinear interpolation


def test_a_group_that_needs_no_points_gets_none():
    misses = grids.centre_misses(tables(bilinear), centres(bilinear))
    assert misses == []
    assert grids.choose(I1, I2, misses) == ([], [])


def test_never_more_than_two_per_axis_and_the_kit_points_kept():
    curved = lambda s, c: 0.02 + 0.5 * s ** 0.5 + 3.0 * c ** 0.5      # misses at most centres
    misses = grids.centre_misses(tables(curved), centres(curved))
    assert len({i for _m, i, _j, _t in misses}) == 3 and len({j for _m, _i, j, _t in misses}) == 3
    add1, add2 = grids.choose(I1, I2, misses)
    assert len(add1) == 2 and len(add2) == 2
    assert set(I1) <= set(sorted(I1 + add1)) and set(I2) <= set(sorted(I2 + add2))
    assert all(a not in I1 for a in add1) and all(a not in I2 for a in add2)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_the_largest_misses_win_in_any_order(order):
    # three slew intervals miss by 3, 2 and 1.5 times the bar; the first two intervals win
    base = [(3.0, 0, 0, "cell_rise"), (2.0, 1, 0, "cell_rise"), (1.5, 2, 0, "cell_fall")]
    add1, add2 = grids.choose(I1, I2, [base[k] for k in order])
    assert add1 == grids.midpoints(I1)[:2]
    assert add2 == [grids.midpoints(I2)[0]]


@pytest.mark.parametrize("share, misses", [(0.99, False), (1.01, True)])
def test_a_centre_just_inside_and_just_past_the_percent_bar(share, misses):
    # every value 100 ps: 5 % is 5 ps, above the 2 ps bar; the centre off by share × 5 ps
    kit = tables(lambda s, c: 0.1)
    cen = centres(lambda s, c: 0.1)
    cen["cell_fall"][1][2] = 0.1 / (1 - share * 0.05)      # |0.1 - x| = share × 5 % of x
    found = grids.centre_misses(kit, cen)
    assert bool(found) is misses
    if misses:
        assert found[0][1:] == (1, 2, "cell_fall")


@pytest.mark.parametrize("share, misses", [(0.99, False), (1.01, True)])
def test_a_centre_just_inside_and_just_past_the_ps_bar(share, misses):
    # every value 10 ps: 5 % is 0.5 ps, so the 2 ps bar decides
    kit = tables(lambda s, c: 0.01)
    cen = centres(lambda s, c: 0.01)
    cen["rise_transition"][0][0] = 0.01 + share * 0.002
    assert bool(grids.centre_misses(kit, cen)) is misses


def test_the_interpolation_at_a_centre_is_the_mean_of_its_corners():
    # corners 1, 2, 3, 4 ns in the last interval of both axes, all different: mean 2.5
    kit = tables(lambda s, c: 1.0)
    kit["cell_rise"][2][2], kit["cell_rise"][2][3], kit["cell_rise"][3][2], kit["cell_rise"][3][3] = 1, 2, 3, 4
    cen = centres(lambda s, c: 1.0)
    for i, j in itertools.product(range(3), range(3)):       # every centre at its corners' mean
        cen["cell_rise"][i][j] = sum(kit["cell_rise"][a][b] for a in (i, i + 1) for b in (j, j + 1)) / 4
    assert cen["cell_rise"][2][2] == 2.5
    assert grids.centre_misses(kit, cen) == []
    cen["cell_rise"][2][2] = 2.5 * 1.06
    assert [m[1:] for m in grids.centre_misses(kit, cen)] == [(2, 2, "cell_rise")]


def test_garbled_inputs_fail():
    with pytest.raises(ValueError, match="centres"):
        grids.centre_misses(tables(bilinear), tables(bilinear))
    with pytest.raises(ValueError, match="strictly increasing"):
        grids.midpoints([0.1, 0.1, 0.2])
    with pytest.raises(ValueError, match="strictly increasing"):
        grids.midpoints([0.1])


def test_the_committed_grids_hold_the_kit_points_and_at_most_two_more_per_axis(monkeypatch):
    import json
    from pathlib import Path

    from udagecheck import flow
    root = Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    kit = flow.kit("tt_100C_1v80")
    for cell in flow.CELLS:
        doc = flow.grids(cell)
        assert doc is not None, f"grids/{cell.removeprefix('sky130_fd_sc_hd__')}.json is missing"
        assert "make grids" in doc["generator"] and doc["run"]
        groups = {f"{p['name']}:{t['related_pin']}:{t['timing_sense']}": t["tables"]["cell_rise"]
                  for p in kit["cells"][cell]["pins"] for t in p.get("timing", [])}
        assert set(doc["groups"]) == set(groups), cell
        for name, g in doc["groups"].items():
            for axis in ("index_1", "index_2"):
                kit_points = groups[name][axis]
                assert set(kit_points) <= set(g[axis]), (cell, name, axis)
                assert len(g[axis]) - len(kit_points) <= grids.MAX_ADDED, (cell, name, axis)
                assert g[axis] == sorted(g[axis])
    json.dumps(doc)
