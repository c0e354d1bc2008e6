"""The benchmark's budgets and its `ngspice -b` baseline: limits, counts, the parser, the ratio."""
from types import SimpleNamespace

import pytest

from udagecheck import baseline
from udagecheck.arcs import Arc
from udagecheck.bench import budget_of, over_budget
from udagecheck.characterize import Part
from udagecheck.procedures.edge import Edge

# edges 34: widenings ≤ 3, transients ≤ 37 (the small grid below)
B = {"edges": 34, "transients": 37, "widenings": 3, "loads": 40}


def stats(**kw):
    s = {"transients": 34, "widenings": 0, "loads": 2, "hits": 0, "misses": 34, "seconds": 1.0}
    s.update(kw)
    return s


def test_budget_from_a_small_grid_equals_the_count():
    a = Arc("Y", "A", "negative_unate", (("B", 0),), 0)
    b = Arc("Y", "B", "negative_unate", (("A", 0),), 0)
    part = Part("cell", "fresh", "cell.spice", [], ["A", "B"], ["Y"],
                [(a, [0.01, 0.1], [0.001, 0.01, 0.1]), (b, [0.01, 0.1, 1.0], [0.001, 0.01, 0.1])],
                [("A", a, 0.1, 0.01, 0.1), ("B", b, 0.1, 0.01, 0.1)])
    # (2×3 + 3×3) entries × 2 edges + 2 pins × 2 edges = 34; 10 % of 34 is 3 (rounded down)
    assert budget_of([part]) == {"arcs": 2, "entries": 15, "pins": 2, "edges": 34,
                                 "widenings": 3, "transients": 37, "loads": 40}


def test_every_row_at_its_limit_passes():
    assert over_budget(stats(transients=37, widenings=3, loads=40), B, False) == []


@pytest.mark.parametrize("row, value", [("transients", 38), ("widenings", 4), ("loads", 41)])
def test_one_past_each_limit_fails(row, value):
    out = over_budget(stats(**{row: value}), B, False)
    assert len(out) == 1 and row in out[0]


def test_a_run_that_looks_up_other_edges_than_the_grids_fails():
    assert "looked up" in over_budget(stats(misses=33), B, False)[0]


def test_full_cache_rerun_must_load_nothing_and_run_nothing():
    full = dict(transients=0, loads=0, hits=34, misses=0)
    assert over_budget(stats(**full), B, True) == []
    assert "full cache" in over_budget(stats(**dict(full, loads=1)), B, True)[0]
    assert "full cache" in over_budget(stats(**dict(full, transients=1, misses=1, hits=33)), B, True)[0]


def test_stats_without_widenings_cannot_be_judged():
    s = stats()
    del s["widenings"]
    with pytest.raises(KeyError):
        over_budget(s, B, False)


# --- the baseline's ngspice -b output ------------------------------------------------------------

SAMPLE = """
Circuit: * udagecheck cell deck: sky130_fd_sc_hd__nor3_4, netlist variant fresh, corner tt_100c_1v80

udagecheck-edge-begin 0
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
No. of Data Rows : 541
v_start             =  1.800000e+00
v_end               =  3.335419e-03
delay               =  1.908431e-11 targ=  7.741764e-11 trig=  5.833333e-11
slew                =  1.806904e-11 targ=  8.729852e-11 trig=  6.922948e-11
v_start = 1.800000000000e+00
v_end = 3.335419000000e-03
delay = 1.908431000000e-11
slew = 1.806904000000e-11
udagecheck-edge-end 0
udagecheck-edge-begin 1
Doing analysis at TEMP = 100.000000 and TNOM = 27.000000
No. of Data Rows : 541
v_start             =  2.419994e-08
v_end               =  1.712140e+00
delay               =  1.090406e-10 targ=  1.673739e-10 trig=  5.833333e-11
slew                =  7.947970e-11 targ=  2.183670e-10 trig=  1.388873e-10
v_start = 2.419994000000e-08
v_end = 1.712140000000e+00
delay = 1.090406000000e-10
slew = 7.947970000000e-11
udagecheck-edge-end 1
Note: Simulation executed from .control section
"""
SETUP = SimpleNamespace(vdd=1.8)
NAMES = ["v_start", "v_end", "delay", "slew"]
FALL = Edge("A", True, (("B", 0), ("C", 0)), "Y", False, 0.01, 0.0005, 0.162974)
RISE = Edge("A", False, (("B", 0), ("C", 0)), "Y", True, 0.01, 0.0005, 0.162974)


def test_parser_reads_the_printed_measures():
    s = baseline.parse(SAMPLE, 2)
    assert baseline.settled(SETUP, s[0], NAMES, FALL) == {
        "v_start": 1.8, "v_end": 3.335419e-03, "delay": 1.908431e-11, "slew": 1.806904e-11}
    # 1.71214 V is not within 2 % of 1.8 V: the edge had not settled and reruns widened
    assert baseline.settled(SETUP, s[1], NAMES, RISE) is None


def test_parser_fails_on_a_missing_measure():
    text = SAMPLE.replace("delay = 1.908431000000e-11\n", "")
    with pytest.raises(baseline.BaselineError, match="delay"):
        baseline.settled(SETUP, baseline.parse(text, 2)[0], NAMES, FALL)
    with pytest.raises(baseline.BaselineError, match="v_end"):
        baseline.settled(SETUP, baseline.parse(SAMPLE.replace("v_end = 3.335419000000e-03\n", ""), 2)[0],
                         NAMES, FALL)


def test_parser_fails_on_a_failed_measure():
    failed = (" meas tran slew trig v(y) val=1.44 td=0 fall=1 targ v(y) val=0.36 td=0 fall=1 failed!\n"
              "udagecheck-edge-end 0")
    text = SAMPLE.replace("slew = 1.806904000000e-11\nudagecheck-edge-end 0", failed)
    with pytest.raises(baseline.BaselineError, match="slew"):
        baseline.settled(SETUP, baseline.parse(text, 2)[0], NAMES, FALL)


def test_parser_fails_on_an_output_that_stops_early():
    with pytest.raises(baseline.BaselineError, match="1 of 2 edges"):
        baseline.parse(SAMPLE.split("udagecheck-edge-begin 1")[0], 2)


def test_ratio_is_baseline_seconds_per_edge_over_ours():
    # 120 s over 40 edges (3 s an edge) against 20 s over 40 edges (0.5 s an edge)
    assert baseline.ratio({"seconds": 120.0, "edges": 40}, {"seconds": 20.0, "edges": 40}) == 6.0


def test_spread_takes_both_ends():
    assert baseline.spread(7, 4) == [0, 2, 4, 6]
    assert baseline.spread(7, 5) == [0, 2, 3, 4, 6]


def test_a_value_past_the_tolerance_is_a_mismatch():
    ours = [[{"delay_rise": 0.1, "slew_rise": 0.05}]]
    assert baseline.compare(ours, [[{"delay_rise": 0.1 * (1 + 0.9e-6), "slew_rise": 0.05}]])["mismatches"] == []
    bad = baseline.compare(ours, [[{"delay_rise": 0.1 * (1 + 2e-6), "slew_rise": 0.05}]])["mismatches"]
    assert len(bad) == 1 and "delay_rise" in bad[0]
