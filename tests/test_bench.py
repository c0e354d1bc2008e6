"""The benchmark's budgets and its `ngspice -b` baseline"""
import json
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from udagecheck.liberty.arcs import Arc
from udagecheck.engine.characterize import Part
from udagecheck.engine.procedures.edge import Edge
from udagecheck.studies import baseline, bench, step_cost
from udagecheck.studies.bench import budget_of, grid_section, over_budget, timestep_section

# edges 34: widenings ≤ 3, transients ≤ 37 (the small grid below)
B = {"edges": 34, "transients": 37, "widenings": 3, "loads": 40}
FULL_BUDGET = dict(B, arcs=2, entries=15, pins=2)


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


@pytest.mark.parametrize("ours_larger", [True, False])
@pytest.mark.parametrize("relative, fails", [(0.99e-6, False), (1.01e-6, True)])
def test_the_baseline_check_at_its_limit(relative, fails, ours_larger):
    a, b = 0.1 * (1 + relative), 0.1
    ours = [[{"delay_rise": a if ours_larger else b, "slew_rise": 0.05}]]
    theirs = [[{"delay_rise": b if ours_larger else a, "slew_rise": 0.05}]]
    r = {"compare": baseline.compare(ours, theirs), "ours": {"edges": 2}, "baseline": {"edges": 2}}
    failures = bench.baseline_failures(r)
    print(relative, ours_larger, failures)
    assert bool(failures) == fails
    if fails:
        assert len(failures) == 1 and "delay_rise" in failures[0]


# --- the time-step study's section -----------------------------------------------------------------

def worst(error):
    return {"error": error, "corner": "tt_100C_1v80", "cell": "sky130_fd_sc_hd__nor3_4", "arc": "Y:A:negative_unate",
            "edge": "in rise, out fall", "input_transition": 0.0230506, "load": 0.00126468}


def candidate(name, options, window_steps, pincap, passes):
    return {"name": name, "step": {"options": options, "window_steps": window_steps, "ramp_steps": None},
            "edges": 1200, "failed": 0, "first_failure": None, "delay": worst(0.0004), "transition": worst(-0.0012), "pincap": pincap,
            "points": 90000, "points_ratio": 0.5, "cpu_ratio": 0.6, "passes": passes, "margin": passes}


def study(chosen, product):
    return {"run": "make timestep, commit 0000000", "netlists": [["tt_100C_1v80", "sky130_fd_sc_hd__nor3_4"]],
            "reference": {"name": "reference", "edges": 180, "delay": worst(0.00001), "transition": worst(0.00002),
                          "pincap": None, "step": {"options": "reltol=1e-05 chgtol=1e-18 method=gear",
                                                   "window_steps": 1600, "ramp_steps": None}},
            "check": {"options": "reltol=1e-06 chgtol=1e-19 method=gear", "window_steps": 6400, "every": 7},
            "candidates": [candidate("trap-6-100", "reltol=1e-06 chgtol=1e-18 method=trap", 100, worst(0.001), True),
                           candidate("trap-5-100", "reltol=1e-05 chgtol=1e-18 method=trap", 100, None, False)],
            "chosen": chosen, "product": product}


# two edges, old 2 s and 4 s, new 1 s and 3 s: 4/6 of the old wall time; edge ratios 0.5 and 0.75
COST_ROWS = [{"edge": 0, "step": "ramp-bound", "seconds": 2.0, "points": 400, "widenings": 0},
             {"edge": 0, "step": "trap-6-200", "seconds": 1.0, "points": 200, "widenings": 0},
             {"edge": 1, "step": "trap-6-200", "seconds": 3.0, "points": 300, "widenings": 1},
             {"edge": 1, "step": "ramp-bound", "seconds": 4.0, "points": 500, "widenings": 0}]
COST = {"cells": ["sky130_fd_sc_hd__nor3_4"], "cpus": [0], "old": "ramp-bound", "new": "trap-6-200",
        **step_cost.summary(pd.DataFrame(COST_ROWS))}


def test_step_cost_ratio_against_a_hand_calculation():
    c = step_cost.summary(pd.DataFrame(COST_ROWS))
    print(c)
    assert c["edges"] == 2
    assert c["ratio"] == pytest.approx(4.0 / 6.0, rel=1e-12)
    assert c["median_edge_ratio"] == pytest.approx(0.625, rel=1e-12)
    assert c["steps"]["trap-6-200"]["widenings"] == 1 and c["steps"]["ramp-bound"]["points"] == 900


def test_step_cost_is_new_over_old_in_either_order_of_the_rows():
    c = step_cost.summary(pd.DataFrame(COST_ROWS[::-1]))
    assert c["ratio"] == pytest.approx(4.0 / 6.0, rel=1e-12)


@pytest.mark.parametrize("rows", [COST_ROWS[:3], [{k: v for k, v in r.items() if k != "seconds"} for r in COST_ROWS]])
def test_step_cost_without_every_time_fails(rows):
    with pytest.raises(ValueError):
        step_cost.summary(pd.DataFrame(rows))


def test_the_step_cost_paragraph_gives_the_ratio():
    text = "\n".join(bench.step_cost_lines(COST))
    print(text)
    assert "trap-6-200 over ramp-bound: 0.67 (median of the edges' own ratios 0.62)" in text
    assert "| ramp-bound | reltol=0.0001 chgtol=1e-14 method=gear | 2 | 6.0 | 3.0000 | 900 | 0 |" in text


def test_a_run_in_another_session_is_found_and_one_in_ours_is_not():
    code = "import time; time.sleep(30)"
    theirs = subprocess.Popen([sys.executable, "-c", code, "udagecheck-other"], start_new_session=True)
    ours = subprocess.Popen([sys.executable, "-c", code, "udagecheck-ours"])
    try:
        found = bench.other_runs()
        print(found)
        assert any(f.startswith(f"{theirs.pid} ") for f in found)
        assert not any(f.startswith(f"{ours.pid} ") for f in found)
    finally:
        theirs.kill()
        ours.kill()


def test_a_bench_beside_another_run_says_its_seconds_are_no_figures():
    assert "NOT IDLE: 1 other run(s)" in bench.idle_text({"load": 3.2, "load_end": 3.0, "others": ["12 ngspice -b x.sp"]})
    assert "figures of an idle machine" in bench.idle_text({"load": 0.1, "load_end": 0.2, "others": []})


def test_the_engine_running_the_chosen_step_passes():
    lines, failures = timestep_section(study("trap-6-100", "trap-6-100"), COST)
    print("\n".join(lines))
    assert failures == []


def test_the_engine_running_another_step_fails():
    lines, failures = timestep_section(study("trap-6-100", "trap-5-100"), COST)
    print(failures)
    assert len(failures) == 1 and "trap-6-100" in failures[0] and "trap-5-100" in failures[0]


def test_a_study_where_nothing_passes_fails():
    # the engine runs no candidate and the study chose none
    s = study(None, None)
    for c in s["candidates"]:
        c["passes"] = False
    lines, failures = timestep_section(s, COST)
    print(failures)
    assert len(failures) == 1


def test_a_candidate_without_pin_capacitance_prints_a_dash():
    lines, _ = timestep_section(study("trap-6-100", "trap-6-100"), COST)
    rows = {line.split(" | ")[0].removeprefix("| "): line.strip("|").split("|") for line in lines
            if line.startswith("| trap-")}
    print(rows["trap-5-100"])
    assert rows["trap-5-100"][6].strip() == "—"
    assert rows["trap-6-100"][6].strip().startswith("+0.100%")


# --- the grid study's section -----------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
BUF = "sky130_fd_sc_hd__buf_1"
# the kit's 7×7 grid of buf_1 with one point added on each axis
KIT_1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
KIT_2 = [0.0005, 0.00126468, 0.00319885, 0.00809106, 0.0204652, 0.0517641, 0.13093]
ADDED_1, ADDED_2 = [0.0380918], [0.00564496]
# per corner and round: probes of the 8×8 final grid 14×8 + 8×14 + 14×14 = 420, entries 8×8 = 64;
# 2 rounds: 968 points; × 2 edges × 1 side-state arc × 2 corners = 3872 edges, + 3872 // 10 = 387
# for widenings
BUDGET = 4259


def grid_document(transients):
    worst = {"miss_over_bar": 0.8123, "table": "cell_rise", "input_transition": 0.0380918, "load": 0.0005,
             "ngspice_ns": 0.05, "interpolated_ns": 0.0502}
    return {"run": "make grids, commit 0000000", "corners": ["tt_100C_1v80", "tt_100C_1v80_aged"],
            "counts": {"probes": 1464, "transients": transients, "loads": 4},
            "groups": {"X:A:positive_unate": {
                "index_1": sorted(KIT_1 + ADDED_1), "index_2": sorted(KIT_2 + ADDED_2),
                "added_1": ADDED_1, "added_2": ADDED_2, "rounds": 2, "probes": [], "probes_missed": 0,
                "worst": {"tt_100C_1v80": worst, "tt_100C_1v80_aged": dict(worst, miss_over_bar=0.9)}}}}


@pytest.mark.parametrize("transients, fails", [(BUDGET, False), (BUDGET + 1, True)])
def test_grid_study_transients_against_the_budget(tmp_path, monkeypatch, transients, fails):
    (tmp_path / "buf_1.json").write_text(json.dumps(grid_document(transients)))
    monkeypatch.chdir(ROOT)
    lines, failures = grid_section(tmp_path, [BUF])
    print("\n".join(lines[-1:] + failures))
    assert f"| {transients} | {BUDGET} |" in lines[-1] and "| 0.900 |" in lines[-1]
    assert len(failures) == fails
    if fails:
        assert str(BUDGET + 1) in failures[0] and str(BUDGET) in failures[0]


def test_a_missing_grids_file_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="buf_1.json"):
        grid_section(tmp_path, [BUF])
    print("missing grids file: SystemExit")


def test_report_gives_each_corner_its_rows_and_budgets():
    """Two corners, 8 and 2 cores each: a row per run under its corner, a budget table per corner
    whose columns are that corner's runs (the aged corner's transients differ from the fresh)."""
    run = lambda **kw: dict(stats(), **kw)
    rows = [(corner, label, kind, run(transients=t if kind == "empty cache" else 0))
            for corner, t in (("tt_100C_1v80", 34), ("tt_100C_1v80_aged", 36))
            for label in ("8 cores", "2 cores (taskset -c 0,1)") for kind in ("empty cache", "full cache")]
    side = {"seconds": 10.0, "edges": 4, "transients": 4, "loads": 1}
    base = {"cell": "sky130_fd_sc_hd__nor3_4", "ngspice": "ngspice-45", "ratio": 10.0,
            "entries": {"arc": "A->Y", "index_1_positions": [0], "index_2_positions": [0, 1], "grid": [2, 2]},
            "ours": side, "baseline": side, "compare": {"values": 8, "largest_relative": 0.0, "tolerance": 1e-6}}
    idle = {"load": 0.5, "load_end": 0.7, "others": []}
    lines = bench.report(["tt_100C_1v80", "tt_100C_1v80_aged"], ["sky130_fd_sc_hd__nor3_4"],
                         {"tt_100C_1v80": FULL_BUDGET, "tt_100C_1v80_aged": FULL_BUDGET}, rows, base, [], "run x", idle)
    text = "\n".join(lines)
    print(text)
    assert text.count("| tt_100C_1v80_aged | ") == 4 and text.count("| tt_100C_1v80 | ") == 4
    aged = lines[lines.index("Budgets at tt_100C_1v80_aged, from the grids:"):]
    assert aged[2] == "| budget | limit | 8 cores | 2 cores |"
    assert aged[4] == "| transients ≤ edges + 10 % for widenings (empty cache) | 37 | 36 | 36 |"
    fresh = lines[lines.index("Budgets at tt_100C_1v80, from the grids:"):]
    assert fresh[4] == "| transients ≤ edges + 10 % for widenings (empty cache) | 37 | 34 | 34 |"
    assert "Baseline at tt_100C_1v80:" in text
