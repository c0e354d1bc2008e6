"""The time-step study's errors, bars and choice"""
import itertools

import pandas as pd
import pytest

from udagecheck.engine.procedures.edge import STEP
from udagecheck.studies import timestep

CELL = "sky130_fd_sc_hd__nand2_1"
ARC = "Y:A:negative_unate"
# two timing edges at different entries, then one pin-capacitance edge (seconds, coulombs)
REFERENCE = pd.DataFrame([
    {"kind": "timing", "corner": "tt_100C_1v80", "cell": CELL, "arc": ARC, "input_transition": 0.1, "load": 0.01, "edge": "in rise, out fall",
     "delay": 100e-12, "slew": 50e-12, "points": 400, "cpu": 0.2},
    {"kind": "timing", "corner": "tt_100C_1v80", "cell": CELL, "arc": ARC, "input_transition": 0.5, "load": 0.05, "edge": "in fall, out rise",
     "delay": 120e-12, "slew": 60e-12, "points": 500, "cpu": 0.3},
    {"kind": "pincap", "corner": "tt_100C_1v80", "cell": CELL, "arc": "A capacitance", "input_transition": 0.1, "load": 0.01, "edge": "in rise",
     "charge": 4e-15, "points": 300, "cpu": 0.1},
])


def candidate(changes=None, reference=REFERENCE):
    """The reference with some values replaced: {row: {column: value}}."""
    frame = reference.copy()
    for row, values in (changes or {}).items():
        for column, value in values.items():
            frame.loc[row, column] = value
    return frame


def judge(frame, reference=REFERENCE):
    return timestep.summary("candidate", STEP, timestep.errors(frame, reference), frame)


def test_an_equal_candidate_passes_with_no_error():
    s = judge(candidate())
    print(f"equal: delay {s['delay']['error']}, transition {s['transition']['error']}, "
          f"pincap {s['pincap']['error']}, {s['points']} points")
    assert s["passes"] and s["delay"]["error"] == 0 and s["transition"]["error"] == 0
    assert s["edges"] == 3 and s["points"] == 1200


def test_hand_calculation_at_one_point():
    # (100.05 - 100.00) / 100.00 = +0.05 %; (50.2 - 50.0) / 50.0 = +0.4 %
    e = timestep.errors(candidate({0: {"delay": 100.05e-12, "slew": 50.2e-12}}), REFERENCE)
    print(f"delay error {e.loc[0, 'delay_error']:+.4%}, transition error {e.loc[0, 'transition_error']:+.4%}")
    assert e.loc[0, "delay_error"] == pytest.approx(0.0005, rel=1e-9)
    assert e.loc[0, "transition_error"] == pytest.approx(0.004, rel=1e-9)


@pytest.mark.parametrize("column, reference, error, passes", [
    ("delay", 100e-12, 0.00099, True), ("delay", 100e-12, 0.00101, False),
    ("delay", 100e-12, -0.00099, True), ("delay", 100e-12, -0.00101, False),
    ("slew", 50e-12, 0.00299, True), ("slew", 50e-12, 0.00301, False),
    ("slew", 50e-12, -0.00299, True), ("slew", 50e-12, -0.00301, False)])
def test_the_bar_flips_passes(column, reference, error, passes):
    s = judge(candidate({0: {column: reference * (1 + error)}}))
    kind = "delay" if column == "delay" else "transition"
    print(f"{kind} error {s[kind]['error']:+.4%}: {'passes' if s['passes'] else 'fails'}")
    assert s[kind]["error"] == pytest.approx(error, rel=1e-6)
    assert s["passes"] is passes


@pytest.mark.parametrize("reference", [0.0, 0.5e-12, -3e-12])
@pytest.mark.parametrize("offset_ps, passes", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False)])
def test_a_small_delay_is_judged_against_the_floor(reference, offset_ps, passes):
    # 0.1 % of the 20 ps floor is 0.02 ps
    ref = candidate({0: {"delay": reference}})
    s = judge(candidate({0: {"delay": reference + offset_ps * 1e-12}}, ref), ref)
    print(f"reference {reference * 1e12:g} ps, off by {offset_ps:+g} ps: delay error {s['delay']['error']:+.4%}, "
          f"{'passes' if s['passes'] else 'fails'}")
    assert s["delay"]["error"] == pytest.approx(offset_ps / 20, rel=1e-6)
    assert s["passes"] is passes


@pytest.mark.parametrize("error, passes", [(0.0029, True), (0.0031, False), (-0.0031, False)])
def test_pin_capacitance_is_held_to_its_bar(error, passes):
    s = judge(candidate({2: {"charge": 4e-15 * (1 + error)}}))
    print(f"pincap error {s['pincap']['error']:+.4%}: {'passes' if s['passes'] else 'fails'}")
    assert s["pincap"]["error"] == pytest.approx(error, rel=1e-6)
    assert s["passes"] is passes


@pytest.mark.parametrize("column, kind", [("delay", "delay"), ("slew", "transition")])
@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_worst_is_the_larger_absolute_error_and_where_it_is(column, kind, larger, sign):
    smaller = 1 - larger
    errors = {larger: sign * 0.0008, smaller: -sign * 0.0005}
    s = judge(candidate({row: {column: REFERENCE.loc[row, column] * (1 + errors[row])} for row in (0, 1)}))
    w = s[kind]
    print(f"{kind}: rows {errors}, worst {w['error']:+.4%} at {w['edge']}, {w['input_transition']} ns, {w['load']} pF")
    where = REFERENCE.loc[larger]
    assert w["error"] == pytest.approx(sign * 0.0008, rel=1e-6)
    assert (w["cell"], w["arc"], w["edge"], w["input_transition"], w["load"]) == (
        where["cell"], where["arc"], where["edge"], where["input_transition"], where["load"])


def test_a_reference_without_an_edge_of_the_candidate_fails():
    with pytest.raises(ValueError, match="lacks") as info:
        timestep.errors(candidate(), REFERENCE.drop(index=1))
    print(f"reference without an edge: {info.type.__name__}: {info.value}")


@pytest.mark.parametrize("garbled", ["candidate", "reference"])
def test_a_frame_without_slew_fails(garbled):
    frames = {"candidate": candidate(), "reference": REFERENCE}
    frames[garbled] = frames[garbled].drop(columns="slew")
    with pytest.raises(Exception) as info:
        judge(frames["candidate"], frames["reference"])
    print(f"{garbled} without slew: {info.type.__name__}: {info.value}")


# an edge whose error cannot be computed is an edge not shown within the bar
@pytest.mark.parametrize("frame, column", [("candidate", "delay"), ("candidate", "slew"), ("reference", "slew")])
def test_an_edge_without_a_value_never_passes(frame, column):
    frames = {"candidate": candidate(), "reference": REFERENCE}
    frames[frame] = candidate({1: {column: float("nan")}}, frames[frame])
    try:
        s = judge(frames["candidate"], frames["reference"])
    except (ValueError, KeyError) as e:
        print(f"{frame} {column} missing: {type(e).__name__}: {e}")
        return
    print(f"{frame} {column} missing: {'passes' if s['passes'] else 'fails'}, {s['edges']} edges")
    assert not s["passes"]


def summary(name, points, passes):
    return {"name": name, "points": points, "passes": passes, "margin": passes}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_choose_takes_the_passing_candidate_with_fewest_points(order):
    candidates = [summary("fewer", 1000, True), summary("more", 2000, True), summary("failing", 500, False)]
    chosen = timestep.choose([candidates[i] for i in order])
    print(f"order {[candidates[i]['name'] for i in order]}: chose {chosen}")
    assert chosen == "fewer"


def test_choose_gives_none_when_none_passes():
    assert timestep.choose([summary("a", 500, False), summary("b", 1000, False)]) is None
    assert timestep.choose([]) is None
    print("none passing: None")


def test_a_candidate_that_fails_an_edge_fails_and_a_failed_reference_stops():
    failed = candidate().assign(failed="")
    failed.loc[1, ["delay", "slew", "failed"]] = [float("nan"), float("nan"), "timestep too small"]
    s = judge(failed)
    print(f"one failed edge: {s['failed']} failed, first {s['first_failure']}, {'passes' if s['passes'] else 'fails'}")
    assert (s["failed"], s["passes"]) == (1, False) and s["first_failure"]["failed"] == "timestep too small"
    assert judge(candidate().assign(failed=""))["passes"]
    with pytest.raises(ValueError, match="reference failed"):
        timestep.errors(candidate(), failed)


@pytest.mark.parametrize("share, margin", [(0.49, True), (0.51, False)])
def test_the_choice_needs_half_of_each_bar(share, margin):
    # a delay error just under and just past half of 0.1 %: within the bar both times
    s = judge(candidate({0: {"delay": 100e-12 * (1 + share * timestep.DELAY_BAR)}}))
    print(f"delay error {s['delay']['error']:+.4%}: passes {s['passes']}, margin {s['margin']}")
    assert s["passes"] and s["margin"] is margin
    fewer = dict(s, name="fewer", points=1)
    assert timestep.choose([fewer, {"name": "more", "points": 2, "margin": True}]) == ("fewer" if margin else "more")
