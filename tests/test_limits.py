"""Limits of the characteriser: the rail tolerance, the window widenings, and the pin limits."""
import pytest

from udagecheck.liberty.arcs import Arc
from udagecheck.engine import characterize as ch
from udagecheck.engine import ngspice
from udagecheck.engine.procedures import edge as edge_mod

EDGE = edge_mod.Edge("A", True, (("B", 0),), "Y", False, 0.01, 0.005, 0.1)


def setup():
    return ch.Setup("tt_100C_1v80", "tt", 1.8, 100.0, "models.lib", {}, build="unused")


def test_rail_tolerance_just_under_and_just_past():
    s = setup()
    tol = edge_mod.RAIL_TOLERANCE * 1.8
    assert edge_mod.at_rail(s, 1.8 - 0.99 * tol, True)
    assert not edge_mod.at_rail(s, 1.8 - 1.01 * tol, True)
    assert edge_mod.at_rail(s, 0.99 * tol, False)
    assert not edge_mod.at_rail(s, 1.01 * tol, False)


class FakeNg:
    """Answers v_start with the starting rail, v_end with `end`, a crossing waveform, and counts runs."""
    def __init__(self, end, start=1.8):
        self.end, self.start, self.runs, self.log, self.measures = end, start, 0, [], []

    def command(self, line):
        return []

    def tran(self, line):
        self.runs += 1

    def meas(self, line):
        name = line.split()[2]
        self.measures.append(name)
        return {"v_start": self.start, "v_end": self.end}.get(name, 1e-11)

    def vector(self, name):
        return [0.0, 1.0, 2.0] if name == "time" else [1.8, 0.9 + 1e-3, 0.0]


LINES = ["tran 1e-12 1e-9 0 1e-12", "meas tran v_start FIND v(y) AT=5e-11",
         "meas tran v_end FIND v(y) AT=1e-9", "meas tran delay TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1"]


def test_a_point_that_never_settles_fails_after_the_last_widening_naming_node_and_vector(tmp_path):
    ng = FakeNg(0.9)
    with pytest.raises(edge_mod.NotSettled) as e:
        edge_mod.measure(setup(), lambda: ng, tmp_path / "deck.sp", lambda s: (LINES, 2.0), EDGE, "point")
    assert ng.runs == edge_mod.WIDENINGS + 1
    for text in ("not settled", "output Y", "A 0→1, B=0", "0.01 ns", "0.005 pF"):
        assert text in str(e.value)
    assert "delay" not in ng.measures      # a measure never runs on an edge that has not finished


def test_a_point_that_settles_runs_once(tmp_path):
    ng = FakeNg(0.0)
    values, widened = edge_mod.measure(setup(), lambda: ng, tmp_path / "deck.sp", lambda s: (LINES, 2.0),
                                       EDGE, "point")
    assert (ng.runs, widened) == (1, 0)
    # points: the time points of the transient (three in the fake waveform); no tmax halving
    assert values == {"v_start": 1.8, "v_end": 0.0, "delay": 1e-11, "points": 3, "halvings": 0}


def test_an_output_that_does_not_start_at_its_rail_fails_at_once(tmp_path):
    ng = FakeNg(0.0, start=0.9)
    with pytest.raises(ngspice.SpiceError, match="starts at 0.9 V, not at its rail"):
        edge_mod.measure(setup(), lambda: ng, tmp_path / "deck.sp", lambda s: (LINES, 2.0), EDGE, "point")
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
    entry = {"delay_rise": 0.01, "slew_rise": 0.01, "delay_fall": 0.01, "slew_fall": 0.01}
    part = ch.Part("c", "fresh", "n", [], ["A", "B"], ["Y"],
                   [(a, g[0], g[1]) for a, g in zip(arcs, grids)])
    res = {"timing": {a.name: [[entry] * 2] * 2 for a in arcs}, "pincap": {}}
    m = ch.assemble(_kit_cell(), [part], [res])
    assert m["pins"]["Y"] == {"max_capacitance": 0.5, "max_transition": 1.2}


def test_crossings_counts_a_glitch_and_a_missing_edge():
    t = [0, 1, 2, 3, 4, 5]
    assert edge_mod.crossings(t, [0, 0, 1, 1, 1, 1], 0, 5, 0.5) == 1
    assert edge_mod.crossings(t, [0, 1, 0, 1, 1, 1], 0, 5, 0.5) == 3
    assert edge_mod.crossings(t, [0, 0, 0, 0, 0, 0], 0, 5, 0.5) == 0
    assert edge_mod.crossings(t, [0, 1, 0, 1, 1, 1], 2, 5, 0.5) == 1     # only inside the window


def test_pin_capacitance_sign_follows_the_edge():
    from udagecheck.engine.procedures import pincap
    assert pincap.capacitance(-2 * 1.8e-14, 1.8, True) == pytest.approx(0.02)
    assert pincap.capacitance(3 * 1.8e-14, 1.8, False) == pytest.approx(0.03)
    for q, rising in ((2 * 1.8e-14, True), (-3 * 1.8e-14, False), (0.0, True)):
        with pytest.raises(ValueError, match="not positive"):
            pincap.capacitance(q, 1.8, rising)
