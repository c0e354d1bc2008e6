"""The MSM cross-check (udagecheck/findings/msm.py): eq. (2.6) against hand calculations, the fit
against a second simulation, the listed misses, and reports/msm.md against a run of today's decks."""
import math
from dataclasses import dataclass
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
])
def test_the_root_nearest_zero_in_both_orders(a, b, c, current, near, far):
    f = parabola(a, b, c, -0.5)
    roots = sorted([(-(2 * a * -0.5 + b) + s * math.sqrt(b * b - 4 * a * c + 4 * a * current)) / (2 * a) for s in (1, -1)],
                   key=abs)
    print(f"a={a}: roots {roots}")
    assert roots == pytest.approx([near, far], abs=1e-9)
    assert msm.recover(f, current) == pytest.approx(roots[0], abs=1e-12)


def test_a_point_past_the_vertex_is_listed_and_the_sweep_goes_on():
    # f = 2 VG² - 3 VG + 1 has its least value -0.125 at VG = 0.75 V; a current under it has no root
    f = parabola(2.0, -3.0, 1.0, -0.5)
    points = [msm.judge(DEVICE, f, s, i, msm.FROM_STEPS) for s, i in [(0.1, 2.52), (0.2, -0.2), (0.3, f.current(-0.2))]]
    frame = pd.DataFrame([p.__dict__ for p in points])
    print(frame)
    assert [p.note for p in points] == ["", msm.NO_ROOT, ""]
    assert math.isnan(points[1].recovered_mv) and math.isnan(points[1].miss_mv)
    assert points[2].recovered_mv == pytest.approx(300.0, abs=1e-9)
    out = msm.listed(frame)
    assert out[["device", "applied_mv", "note"]].values.tolist() == [[DEVICE, 200.0, msm.NO_ROOT]]
    text = msm.report(pd.DataFrame([found_row()]), frame, "test", "msm.png")
    assert f"| {DEVICE} | 200.000 | — | — | no real root |" in text


def test_a_zero_square_term_fails():
    with pytest.raises(msm.MsmError, match="no square term"):
        msm.recover(parabola(0.0, -3.0, 1.0, -0.5), 2.5)


# --- the list's bound -----------------------------------------------------------------------

@pytest.mark.parametrize("miss_mv, is_listed", [
    (5.001, True), (4.999, False), (-5.001, True), (-4.999, False), (10.0, True)])
def test_the_miss_bound(miss_mv, is_listed):
    frame = pd.DataFrame([msm.Point(DEVICE, msm.FROM_STEPS, 40.0, 1.0, 1.0, 40.0 + miss_mv, miss_mv, "")])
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
    (lambda v, i: (v, np.where(np.arange(i.size) == 7, np.nan, i)), "not finite"),
    (lambda v, i: (v[::-1], i), "do not rise"),
    (lambda v, i: (v, np.where(np.arange(i.size) == 7, 0.0, i)), "not positive"),
])
def test_a_garbled_sweep_fails(garble, message):
    v = np.linspace(-1.8, 0.0, 1801)
    with pytest.raises(msm.MsmError, match=message):
        msm.sweep_arrays(*garble(v, exponential(v)), DEVICE)


def test_a_current_into_the_drain_fails():
    with pytest.raises(ValueError, match="not a current out of the pfet's drain"):
        idvg.drain_current([1e-6, -1e-9, 1e-12], DEVICE)


def test_the_fit_stands_on_its_window_only():
    # an exact parabola inside |VTH0| - 0.1 … |VTH0| + 0.05 V, and a wild current just outside each end
    vg = np.round(np.arange(-1.0, -0.4 + 1e-9, 1e-3), 9)
    current = parabola().current(vg)
    low, high = VTH0 - msm.FIT_ABOVE, VTH0 + msm.FIT_BELOW
    current[(vg < low - 1e-6) | (vg > high + 1e-6)] = 1.0
    f = msm.fit(vg, current, VTH0, 666.67e-9, DEVICE)
    print(f)
    assert (f.a, f.b, f.c) == pytest.approx((A, B, C), rel=1e-6)
    assert f.rms < 1e-15 and f.points == 150
    # a wild current just inside the window moves the fit
    inside = current.copy()
    inside[np.flatnonzero(vg > low)[0]] = 1.0
    assert msm.fit(vg, inside, VTH0, 666.67e-9, DEVICE).rms > 1e-3


def test_the_rms_residual_against_a_hand_calculation():
    # five equally spaced points: x² plus e·(1, -4, 6, -4, 1), a fourth difference that no cubic has,
    # so the fit is x² itself and the rms residual is e·sqrt((1 + 16 + 36 + 16 + 1) / 5) = e·sqrt(14)
    vg = np.linspace(VTH0 - msm.FIT_ABOVE, VTH0 + msm.FIT_BELOW, 5)
    e = 1e-9
    f = msm.fit(vg, vg ** 2 + e * np.array([1, -4, 6, -4, 1]), VTH0, 1e-6, DEVICE)
    assert (f.a, f.b, f.c) == pytest.approx((1.0, 0.0, 0.0), abs=1e-12)
    assert f.rms == pytest.approx(e * math.sqrt(14), rel=1e-6)


def test_a_sweep_that_misses_the_window_fails():
    vg = np.linspace(-0.75, 0.0, 751)
    with pytest.raises(msm.MsmError, match="does not span the fit window"):
        msm.fit(vg, parabola().current(vg), VTH0, 666.67e-9, DEVICE)


def test_an_aged_shift_on_a_step_is_run_once():
    s = msm.shifts([0.04, 0.044133])
    assert [x for x, _ in s].count(0.04) == 1 and (0.04, msm.FROM_CELLS) in s
    assert [x for x, _ in s] == sorted(x for x, _ in s) and len(s) == len(msm.SHIFTS) + 1


# --- the deck session ------------------------------------------------------------------------

DIVIDER = "* a divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.end\n"


@dataclass
class Vectors:
    names: list
    label: str = "divider"


def divider_job(args):
    setup, job = args
    names = job.names
    session = ch.DeckSession(setup, "divider", DIVIDER, [])
    before = ch.counts()
    v = session.vectors(["dc v1 0 1 0.5"], names)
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


def test_a_missing_or_non_finite_vector_fails_and_caches_nothing(tmp_path, monkeypatch):
    s = divider_setup(tmp_path)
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
    dev = found.set_index("device").loc[DEVICE]
    f = msm.Fit(dev["vth0_mv"] * 1e-3, dev["i_th_na"] * 1e-9, dev["a"], dev["b"], dev["c"], dev["points"], dev["rms_na"] * 1e-9)
    at = points[(points["device"] == DEVICE) & (points["applied_mv"] == 40.0)].iloc[0]
    fitted = f.current(f.vth0 + 0.04) * 1e9
    print(f"{DEVICE} at VTH0 {f.vth0 * 1e3:.3f} mV, 40 mV: fitted {fitted:.3f} nA, direct {at['id_na']:.3f} nA, "
          f"rms residual {dev['rms_na']:.3f} nA")
    assert abs(fitted - at["id_na"]) <= 3 * dev["rms_na"]
    # the shift weakens the pfet, by about a 40 mV share of its subthreshold slope
    assert at["id_na"] < 0.7 * dev["i_th_na"]


def test_the_direct_current_at_vth0_is_i_th(run):
    found, _points = run
    for _, r in found.iterrows():
        print(f"{r['device']}: I_TH {r['i_th_na']:.4f} nA, direct {r['at_vth0_na']:.4f} nA")
        assert r["at_vth0_na"] == pytest.approx(r["i_th_na"], rel=1e-4)


def test_every_pfet_of_the_cells_is_a_device(run):
    found, points = run
    assert found["device"].tolist() == ["pfet_01v8_hvt w=0.42 l=0.15", "pfet_01v8_hvt w=0.79 l=0.15", DEVICE]
    assert points.groupby("device").size().tolist() == [len(msm.SHIFTS) + 2] * 3


def test_the_committed_report_is_todays(run):
    found, points = run
    text = msm.report(found, points, "now", "msm.png")
    assert msm.differences(text, ROOT / "reports/msm.md") == []


def test_a_changed_or_missing_report_differs(tmp_path):
    committed = tmp_path / "msm.md"
    committed.write_text("# title\n\nRun: then.\n\n| a | 1 |\n")
    assert msm.differences("# title\n\nRun: now.\n\n| a | 1 |\n", committed) == []
    assert "line 4" in msm.differences("# title\n\nRun: now.\n\n| a | 2 |\n", committed)[0]
    assert "is missing" in msm.differences("", tmp_path / "none.md")[0]
