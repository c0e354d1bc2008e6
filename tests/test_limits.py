"""Limits of the characteriser: the rail tolerance, the window doublings, and the pin limits."""
import pytest

from udagecheck import characterize as ch
from udagecheck import ngspice
from udagecheck.arcs import Arc


def setup():
    return ch.Setup("tt_100C_1v80", "tt", 1.8, 100.0, "models.lib", {}, build="unused")


def test_rail_tolerance_just_under_and_just_past():
    s = setup()
    tol = ch.RAIL_TOLERANCE * 1.8
    assert ch._settled(s, {"v_after": 1.8 - 0.99 * tol}, {"v_after": 1})
    assert not ch._settled(s, {"v_after": 1.8 - 1.01 * tol}, {"v_after": 1})
    assert not ch._settled(s, {"v_after": 1.01 * tol}, {"v_after": 0})


class FakeNg:
    """Answers every meas with the same value: an output that never reaches its rail."""
    def __init__(self, value):
        self.value, self.runs, self.log = value, 0, []

    def command(self, line):
        return []

    def tran(self, *a):
        self.runs += 1

    def meas(self, line):
        return self.value


def test_a_point_that_never_settles_fails_after_the_last_doubling(tmp_path):
    ng = FakeNg(0.9)
    make = lambda scale: (["tran 1e-12 1e-9 0 1e-12", "meas tran v_after FIND v(y) AT=1e-9"],
                          {"rails": {"v_after": 1}})
    with pytest.raises(ngspice.SpiceError, match="window doublings"):
        ch._measure(setup(), lambda: ng, tmp_path / "deck.sp", make, "point")
    assert ng.runs == ch.SETTLE_TRIES


def test_a_point_that_settles_runs_once(tmp_path):
    ng = FakeNg(1.8)
    make = lambda scale: (["tran 1e-12 1e-9 0 1e-12", "meas tran v_after FIND v(y) AT=1e-9"],
                          {"rails": {"v_after": 1}})
    assert ch._measure(setup(), lambda: ng, tmp_path / "deck.sp", make, "point") == {"v_after": 1.8}
    assert ng.runs == 1


def _kit_cell():
    return {"pins": [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
                     {"name": "Y", "direction": "output", "function": "(!A&!B)",
                      "timing": [{"related_pin": "A", "timing_sense": "negative_unate"},
                                 {"related_pin": "B", "timing_sense": "negative_unate"}]}]}


@pytest.mark.parametrize("order", [0, 1])
def test_pin_limits_are_the_smallest_last_grid_point_in_both_orders(order):
    grids = [([0.01, 1.5], [0.001, 0.5]), ([0.01, 1.2], [0.001, 0.8])]
    if order:
        grids.reverse()
    arcs = [Arc("Y", "A", "negative_unate", (("B", 0),), 0), Arc("Y", "B", "negative_unate", (("A", 0),), 1)]
    entry = {"delay_1": 1e-11, "slew_1": 1e-11, "delay_2": 1e-11, "slew_2": 1e-11}
    part = ch.Part("c", "fresh", "n", [], ["A", "B"], ["Y"],
                   [(a, g[0], g[1]) for a, g in zip(arcs, grids)])
    res = {"timing": {a.name: [[entry] * 2] * 2 for a in arcs}, "pincap": {}}
    m = ch.assemble(_kit_cell(), [part], [res])
    assert m["pins"]["Y"] == {"max_capacitance": 0.5, "max_transition": 1.2}


def test_crossings_counts_a_glitch_and_a_missing_edge():
    t = [0, 1, 2, 3, 4, 5]
    assert ch.crossings(t, [0, 0, 1, 1, 1, 1], 0, 5, 0.5) == 1
    assert ch.crossings(t, [0, 1, 0, 1, 1, 1], 0, 5, 0.5) == 3
    assert ch.crossings(t, [0, 0, 0, 0, 0, 0], 0, 5, 0.5) == 0
    assert ch.crossings(t, [0, 1, 0, 1, 1, 1], 2, 5, 0.5) == 1     # only inside the window
