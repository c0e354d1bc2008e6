"""The MSM cross-check"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from udagecheck import project
from udagecheck.engine import characterize as ch, ngspice
from udagecheck.engine.procedures import idvg
from udagecheck.findings import msm

ROOT = Path(__file__).resolve().parent.parent
DEVICE = "pfet_01v8_hvt w=1 l=0.15"
# a parabola of the size the w=1 l=0.15 hvt device fits (A/V², A/V, A) and its VTH0, V
A, B, C, VTH0 = 3.254e-5, 3.821e-5, 1.139e-5, -0.7109


def parabola(a=A, b=B, c=C, vth0=VTH0, i_th=666.67e-9):
    return msm.Fit(vth0, i_th, a, b, c, 150, 4.2e-9)


# --- eq. (2.6) ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.005, 0.04, 0.08])
def test_eq_2_6_gives_a_known_shift_back(shift):
    f = parabola()
    current = f.current(VTH0 + shift)
    r = msm.recover(f, current)
    print(f"applied {shift * 1e3:g} mV, recovered {r * 1e3:.9f} mV")
    assert abs(r - shift) < 1e-9


def test_eq_2_6_against_a_hand_calculation():
    # f(VG) = 2 VG² - 3 VG + 1 at VTH0 = -0.5 V, shifted by 0.1 V: ID = f(-0.4) = 0.32 + 1.2 + 1 = 2.52.
    # B² - 4AC + 4A·ID = 9 - 8 + 20.16 = 21.16, whose root is 4.6; -(2A·VTH0 + B) = 5; the roots are
    # (5 ± 4.6) / 4 = 2.4 and 0.1, and 0.1 is nearest zero.
    f = parabola(2.0, -3.0, 1.0, -0.5)
    assert f.current(-0.4) == pytest.approx(2.52, abs=1e-12)
    assert msm.recover(f, 2.52) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("a, b, c, current, near, far", [
    # a > 0: the root nearest zero is the one with the minus sign, (5 - 4.6) / 4
    (2.0, -3.0, 1.0, 2.52, 0.1, 2.4),
    # the same parabola negated: the root nearest zero has the plus sign, (-5 + 4.6) / -4
    (-2.0, 3.0, -1.0, -2.52, 0.1, 2.4),
    # f(VTH0 + r) = 2r² - 5r + 3 at ID = 3 + 2 · 0.02 · 2.52: roots -0.02 and 2.52 on both sides of zero
    (2.0, -3.0, 1.0, 3.1008, -0.02, 2.52),
    # 2 VG² + 6.6 VG + 3 at ID = 0.68: B² - 4AC + 4A·ID = 43.56 - 24 + 5.44 = 25, and
    # -(2A·VTH0 + B) = -4.6, so the roots are (-4.6 ± 5) / 4 = 0.1 and -2.4, the far one the least
    (2.0, 6.6, 3.0, 0.68, 0.1, -2.4),
])
def test_the_root_nearest_zero_in_both_orders(a, b, c, current, near, far):
    f = parabola(a, b, c, -0.5)
    for r in (near, far):
        assert f.current(-0.5 + r) == pytest.approx(current, abs=1e-12)
    r = msm.recover(f, current)
    print(f"a={a}, b={b}, c={c}, ID={current}: roots {near} and {far}, recovered {r}")
    assert r == pytest.approx(near, abs=1e-12)


def test_a_point_past_the_vertex_is_listed_and_the_sweep_goes_on(tmp_path):
    # the w=1 parabola's least value is C - B²/4A = 1.139e-5 - 1.4600e-9 / 1.3016e-4 = 173.0 nA at
    # VG = -B/2A = -0.5871 V; a 150 mV shift puts the operating point past it, where a subthreshold
    # current of 120 nA lies under the parabola
    f = parabola()
    assert f.current(f.vertex) == pytest.approx(173.0e-9, rel=1e-3)
    assert VTH0 + 0.15 > f.vertex
    shifted = [(0.04, f.current(VTH0 + 0.04)), (0.15, 120e-9), (0.06, f.current(VTH0 + 0.06))]
    points = [msm.judge(DEVICE, f, s, i, msm.FROM_STEPS) for s, i in shifted]
    frame = pd.DataFrame([p.__dict__ for p in points])
    print(frame)
    assert [p.note for p in points] == ["", msm.NO_ROOT, ""]
    assert math.isnan(points[1].recovered_mv) and math.isnan(points[1].miss_mv)
    assert points[2].recovered_mv == pytest.approx(60.0, abs=1e-6)
    out = msm.listed(frame)
    assert out[["device", "applied_mv", "note"]].values.tolist() == [[DEVICE, 150.0, msm.NO_ROOT]]
    text = msm.report(pd.DataFrame([found_row()]), frame, "test", "msm.png")
    assert f"| {DEVICE} | 150.000 | — | — | no real root |" in text
    msm.plot(frame, tmp_path / "msm.png", "test")
    assert (tmp_path / "msm.png").stat().st_size > 0


def test_a_shift_past_the_fit_window_is_listed():
    f = parabola()
    at, past = (msm.judge(DEVICE, f, s, f.current(VTH0 + s), msm.FROM_CELLS) for s in (0.1, 0.1 + 1e-6))
    print(at, past, sep="\n")
    assert (at.note, past.note) == ("", msm.OUTSIDE)
    frame = pd.DataFrame([at.__dict__, past.__dict__])
    assert msm.listed(frame)["applied_mv"].tolist() == [past.applied_mv]


def test_a_zero_square_term_fails():
    print("a = 0: eq. (2.6) divides by 2A")
    with pytest.raises(msm.MsmError, match="no square term"):
        msm.recover(parabola(0.0, -3.0, 1.0, -0.5), 2.5)


# --- the list's bound -----------------------------------------------------------------------

@pytest.mark.parametrize("miss_mv, is_listed", [
    (5.001, True), (5.0, False), (4.999, False), (-5.001, True), (-4.999, False), (10.0, True)])
def test_the_miss_bound(miss_mv, is_listed):
    frame = pd.DataFrame([msm.Point(DEVICE, msm.FROM_STEPS, 40.0, 1.0, 1.0, 40.0 + miss_mv, miss_mv, "")])
    print(f"miss {miss_mv} mV: listed {len(msm.listed(frame)) == 1}")
    assert (len(msm.listed(frame)) == 1) == is_listed


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_largest_miss_is_picked_in_both_orders(order):
    # a -3 mV miss at 90 mV against a +2 mV one at 95 mV: the larger size wins whatever its sign
    rows = {1: (90.0, -3.0), 2: (95.0, 2.0)}
    frame = pd.DataFrame([msm.Point(DEVICE, msm.FROM_STEPS, rows[k][0], 1.0, 1.0, rows[k][0] + rows[k][1], rows[k][1], "")
                          for k in order])
    worst = msm.largest_misses(frame).iloc[0]
    assert (worst["largest_miss_mv"], worst["at_mv"]) == (-3.0, 90.0)
    assert math.isnan(worst["first_listed_mv"]) and worst["listed"] == 0


# --- the sweep, VTH0 and the fit -------------------------------------------------------------

def exponential(vg, v1=-0.7, i1=500e-9, slope=0.09):
    """A current that falls by e every `slope` V toward the off state, i1 at v1."""
    return i1 * np.exp(-(vg - v1) / slope)


@pytest.mark.parametrize("v1", [-0.7003, -0.0004])
def test_vth0_off_the_grid_and_in_the_last_interval(v1):
    # log-linear interpolation is exact on an exponential: VTH0 lands on v1 between two points
    vg = np.linspace(-1.8, 0.0, 1801)
    vth0 = msm.threshold(vg, exponential(vg, v1), 500e-9, DEVICE)
    print(f"v1 {v1} V, VTH0 {vth0:.12f} V")
    assert vth0 == pytest.approx(v1, abs=1e-12)


def test_a_current_that_never_or_twice_crosses_i_th_fails():
    vg = np.linspace(-1.8, 0.0, 1801)
    with pytest.raises(msm.MsmError, match="0 times"):
        msm.threshold(vg, exponential(vg) * 1e-6, 500e-9, DEVICE)
    twice = exponential(vg)
    twice[-100:] = 1e-3
    with pytest.raises(msm.MsmError, match="2 times"):
        msm.threshold(vg, twice, 500e-9, DEVICE)


@pytest.mark.parametrize("garble, message", [
    (lambda v, i: (v[:0], i[:0]), "holds 0 gate voltages"),
    (lambda v, i: (v, i[:-1]), "as many of one"),
    (lambda v, i: (v[::-1], i), "do not rise"),
])
def test_a_garbled_sweep_fails(garble, message):
    # a value that is not finite fails in DeckSession.vectors, a current that is not positive in
    # idvg.drain_current (both tested below)
    v = np.linspace(-1.8, 0.0, 1801)
    print(f"garbled sweep: expecting '{message}'")
    with pytest.raises(msm.MsmError, match=message):
        msm.sweep_arrays(*garble(v, exponential(v)), DEVICE)


def test_a_current_into_the_drain_fails():
    print("i(vd) of -1 nA at point 1")
    with pytest.raises(ValueError, match="not a current out of the pfet's drain"):
        idvg.drain_current([1e-6, -1e-9, 1e-12], DEVICE)


def test_the_fit_stands_on_its_window_only():
    # VTH0 = -0.7109 V: the window is -0.7609 … -0.6109 V (|VG| from 0.6109 to 0.7609 V), written out
    # here so that swapped bounds fail; an exact parabola inside, a wild current outside
    vg = np.round(np.arange(-1.0, -0.4 + 1e-9, 1e-3), 9)
    clean = parabola().current(vg)
    wild = lambda at: np.where(np.isclose(vg, at), 1.0, clean)
    outside = np.where((vg < -0.7609) | (vg > -0.6109), 1.0, clean)
    f = msm.fit(vg, outside, VTH0, 666.67e-9, DEVICE)
    print(f)
    assert (f.a, f.b, f.c) == pytest.approx((A, B, C), rel=1e-6)
    assert f.rms < 1e-15 and f.points == 150
    for at, inside in [(-0.761, False), (-0.760, True), (-0.611, True), (-0.610, False)]:
        rms = msm.fit(vg, wild(at), VTH0, 666.67e-9, DEVICE).rms
        print(f"a wild current at {at} V: rms residual {rms:.3g} A")
        assert (rms > 1e-3) == inside


def test_the_rms_residual_against_a_hand_calculation():
    # five equally spaced points: x² plus e·(1, -4, 6, -4, 1), a fourth difference that no cubic has,
    # so the fit is x² itself and the rms residual is e·sqrt((1 + 16 + 36 + 16 + 1) / 5) = e·sqrt(14)
    vg = np.linspace(VTH0 - msm.FIT_ABOVE, VTH0 + msm.FIT_BELOW, 5)
    e = 1e-9
    f = msm.fit(vg, vg ** 2 + e * np.array([1, -4, 6, -4, 1]), VTH0, 1e-6, DEVICE)
    print(f"rms residual {f.rms:.6g} A against {e * math.sqrt(14):.6g} A")
    assert (f.a, f.b, f.c) == pytest.approx((1.0, 0.0, 0.0), abs=1e-12)
    assert f.rms == pytest.approx(e * math.sqrt(14), rel=1e-6)


def test_a_sweep_that_misses_the_window_fails():
    vg = np.linspace(-0.75, 0.0, 751)
    print("a sweep from -0.75 V against a window from -0.7609 V")
    with pytest.raises(msm.MsmError, match="does not span the fit window"):
        msm.fit(vg, parabola().current(vg), VTH0, 666.67e-9, DEVICE)


def test_an_aged_shift_on_a_step_is_run_once():
    s = msm.shifts([0.04, 0.044133])
    print(s)
    assert [x for x, _ in s].count(0.04) == 1 and (0.04, msm.FROM_CELLS) in s
    assert [x for x, _ in s] == sorted(x for x, _ in s) and len(s) == len(msm.SHIFTS) + 1


# --- the deck session ------------------------------------------------------------------------

DIVIDER = "* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.end\n"


@dataclass
class Vectors:
    names: list
    lines: list = field(default_factory=lambda: ["dc v1 0 1 0.5"])
    label: str = "divider"


def divider_job(args):
    setup, job = args
    session = ch.DeckSession(setup, "divider", DIVIDER, [])
    before = ch.counts()
    v = session.vectors(job.lines, job.names)
    return {"values": v, "stats": ch.part_stats(session, before, 0.0)}


def divider_setup(tmp_path):
    return ch.Setup("nokit", "tt", 1.8, 25.0, "", {}, build=str(tmp_path), cache=str(tmp_path / "cache"))


def test_a_dc_point_is_run_once_and_then_read_from_the_cache(tmp_path):
    s = divider_setup(tmp_path)
    first = ch.run_parts(s, [Vectors(["v-sweep", "b"])], workers=1, job=divider_job)[0]
    again = ch.run_parts(s, [Vectors(["v-sweep", "b"])], workers=1, job=divider_job)[0]
    print(first["stats"], again["stats"])
    assert first["values"]["b"] == pytest.approx([0.0, 0.25, 0.5])
    assert (first["stats"]["sweeps"], again["stats"]["sweeps"], again["stats"]["hits"]) == (1, 0, 1)
    assert again["values"] == first["values"]


@pytest.mark.parametrize("lines", [[], ["alter v1 dc = 1"], ["dc v1 0 1 0.5", "op"], ["op", "alter v1 dc = 1"]])
def test_control_lines_without_one_closing_analysis_fail(tmp_path, lines):
    print(f"lines {lines}")
    with pytest.raises(ngspice.SpiceError, match="must end in their one dc or op line"):
        ch.run_parts(divider_setup(tmp_path), [Vectors(["b"], lines)], workers=1, job=divider_job)


def test_a_missing_or_non_finite_vector_fails_and_caches_nothing(tmp_path, monkeypatch):
    s = divider_setup(tmp_path)
    print("a vector the deck does not make, then every vector with an infinite value")
    with pytest.raises(ngspice.SpiceError, match="no real vector 'nowhere'"):
        ch.run_parts(s, [Vectors(["v-sweep", "nowhere"])], workers=1, job=divider_job)
    monkeypatch.setattr(ngspice.Ngspice, "vector", lambda self, name: [1.0, math.inf])
    with pytest.raises(ngspice.SpiceError, match="not finite"):
        ch.run_parts(s, [Vectors(["b"])], workers=1, job=divider_job)
    assert not list((tmp_path / "cache").rglob("*.json"))


# --- ngspice ---------------------------------------------------------------------------------

def found_row():
    return {"device": DEVICE, "cells": "nor3_4 (12)", "vth0_mv": -710.9, "i_th_na": 666.67, "at_vth0_na": 666.67,
            "a": A, "b": B, "c": C, "points": 150, "rms_na": 4.2, "vertex_mv": 123.7}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        print("the MSM sweep of every pfet device of the library's cells")
        yield msm.cross_check(project.CELLS, cache=tmp_path_factory.mktemp("msm-cache"))


def test_the_fit_at_40_mv_against_the_direct_current(run):
    found, points = run
    device_row = found.set_index("device").loc[DEVICE]
    f = msm.Fit(device_row["vth0_mv"] * 1e-3, device_row["i_th_na"] * 1e-9, device_row["a"], device_row["b"],
                device_row["c"], device_row["points"], device_row["rms_na"] * 1e-9)
    at = points[(points["device"] == DEVICE) & (points["applied_mv"] == 40.0)].iloc[0]
    fitted = f.current(f.vth0 + 0.04) * 1e9
    print(f"{DEVICE} at VTH0 {f.vth0 * 1e3:.3f} mV, 40 mV: fitted {fitted:.3f} nA, direct {at['id_na']:.3f} nA, "
          f"rms residual {device_row['rms_na']:.3f} nA")
    assert abs(fitted - at["id_na"]) <= 3 * device_row["rms_na"]
    assert at["fit_na"] == pytest.approx(fitted, rel=1e-12)
    # the shift weakens the pfet, by about a 40 mV share of its subthreshold slope
    assert at["id_na"] < 0.7 * device_row["i_th_na"]


def test_the_direct_current_at_vth0_is_i_th(run):
    found, _points = run
    for _, r in found.iterrows():
        print(f"{r['device']}: I_TH {r['i_th_na']:.4f} nA, direct {r['at_vth0_na']:.4f} nA")
        assert r["at_vth0_na"] == pytest.approx(r["i_th_na"], rel=1e-4)


def test_every_pfet_of_the_cells_is_a_device(run):
    found, points = run
    print(found[["device", "cells"]])
    assert found["device"].tolist() == ["pfet_01v8_hvt w=0.42 l=0.15", "pfet_01v8_hvt w=0.79 l=0.15", DEVICE]
    assert points.groupby("device").size().tolist() == [len(msm.SHIFTS) + 2] * 3


def test_the_committed_report_is_todays(run):
    found, points = run
    text = msm.report(found, points, "now", "msm.png")
    print(f"{len(points)} points against reports/msm.md")
    assert msm.differences(text, ROOT / "reports/msm.md") == []


def test_a_changed_or_missing_report_differs(tmp_path):
    committed = tmp_path / "msm.md"
    committed.write_text("# title\n\nRun: then.\n\n| a | 1 |\n")
    print("another run line, then another figure, then no committed page")
    assert msm.differences("# title\n\nRun: now.\n\n| a | 1 |\n", committed) == []
    assert "line 4" in msm.differences("# title\n\nRun: now.\n\n| a | 2 |\n", committed)[0]
    assert "is missing" in msm.differences("", tmp_path / "none.md")[0]


def test_the_sweep_goes_on_past_a_point_with_no_real_root(tmp_path):
    # the w=1 l=0.15 hvt device at 40, 150 and 60 mV: 150 mV lies past its parabola's vertex
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        _kit, process, vdd, temp, _variant = project.CORNERS[project.FRESH]
        s = ch.Setup(project.FRESH, process, vdd, temp, str(project.models()), {}, build=str(tmp_path),
                     cache=str(tmp_path / "cache"))
        job = msm.DeviceJob(idvg.Device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
                            [(0.04, msm.FROM_STEPS), (0.15, msm.FROM_STEPS), (0.06, msm.FROM_STEPS)])
        result = ch.run_parts(s, [job], workers=1, job=msm.run_device)[0]
    for p in result["points"]:
        print(p)
    assert [p.note for p in result["points"]] == ["", msm.NO_ROOT, ""]
    assert [round(p.recovered_mv) for p in result["points"] if p.note == ""] == [39, 59]
