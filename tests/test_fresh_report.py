"""reports/fresh.md's figures: relative error above the 20 ps floor, ps below it, sign kept; the
kit's points found in our grid; the histograms' bins; signoff's figure and its run."""
import hashlib
import json
import subprocess
from pathlib import Path

import pytest
from PIL import Image

from udagecheck import project
from udagecheck.reports import fresh as fresh_mod


def test_entry_errors_against_a_closed_form():
    ours = [[0.110, 0.019], [0.045, -0.050]]
    kit = [[0.100, 0.015], [0.050, -0.060]]
    rel, small = fresh_mod.entry_errors(ours, kit)
    # 0.110 vs 0.100: +10 %; 0.045 vs 0.050: -10 %; -0.050 vs -0.060 (|kit| ≥ 20 ps): -16.7 %
    assert rel == pytest.approx([0.10, -0.10, (-0.050 + 0.060) / -0.060])
    assert small == pytest.approx([4.0])          # 19 ps against 15 ps, in ps


def test_floor_edge_just_past_and_under():
    rel, small = fresh_mod.entry_errors([[0.0201, 0.0199]], [[0.0200, 0.0199]])
    assert len(rel) == 1 and len(small) == 1


def test_largest_keeps_sign_in_both_orders():
    assert fresh_mod.largest([0.05, -0.08]) == -0.08
    assert fresh_mod.largest([-0.08, 0.05]) == -0.08
    assert fresh_mod.largest([0.08, -0.05]) == 0.08
    with pytest.raises(ValueError):
        fresh_mod.largest([])


def test_shape_mismatch_fails():
    with pytest.raises(ValueError):
        fresh_mod.entry_errors([[0.1, 0.2]], [[0.1]])


# A 2 × 3 table, every entry different, with a negative kit delay (-50 ps) and a near-zero one (4 ps).
KIT = [[0.100, 0.040, -0.050], [0.200, 0.004, 0.080]]
OURS = [[0.110, 0.035, -0.045], [0.150, 0.010, 0.090]]


def test_table_figures_against_a_closed_form():
    f = fresh_mod.figures(*fresh_mod.entry_errors(OURS, KIT))
    # rel: +0.10, -0.125, (-0.045 + 0.050) / -0.050 = -0.10, -0.25, +0.125; 4 ps kit entry: +6 ps
    assert f["n"] == 5 and f["n_small"] == 1
    assert f["signed_median_pct"] == pytest.approx(-10.0, abs=1e-9)     # sorted: -25 -12.5 -10 10 12.5
    assert f["abs_median_pct"] == pytest.approx(12.5, abs=1e-9)         # sorted: 10 10 12.5 12.5 25
    assert f["largest_pct"] == pytest.approx(-25.0, abs=1e-9)
    assert f["largest_small_ps"] == pytest.approx(6.0, abs=1e-9)


def test_table_largest_in_both_orders():
    # -25 % (row 1) against +30 %: the larger positive, after and before the negative
    ours = [[0.110, 0.035, -0.045], [0.150, 0.010, 0.104]]
    for o, k in ((ours, KIT), (ours[::-1], KIT[::-1])):
        assert fresh_mod.figures(*fresh_mod.entry_errors(o, k))["largest_pct"] == pytest.approx(30.0, abs=1e-9)
    # -25 % against +12.5 %: the larger negative, after and before the positive
    for o, k in ((OURS, KIT), (OURS[::-1], KIT[::-1])):
        assert fresh_mod.figures(*fresh_mod.entry_errors(o, k))["largest_pct"] == pytest.approx(-25.0, abs=1e-9)


def test_figures_with_nothing_over_the_floor_are_nan_not_zero():
    f = fresh_mod.figures([], [1.5, -2.5])
    assert f["n"] == 0 and f["signed_median_pct"] != f["signed_median_pct"]
    assert f["largest_small_ps"] == -2.5


def test_bin_counts_on_edges_and_past_the_last():
    values = [-5.0, 0.0, 9.99, 10.0, 19.99, 20.0, 35.0]
    # below 0 | [0, 10) | [10, 20) | at or above 20
    assert fresh_mod.bin_counts(values, (0.0, 10.0, 20.0)) == [1, 2, 2, 2]
    with pytest.raises(ValueError, match="NaN"):
        fresh_mod.bin_counts([float("nan")], (0.0, 10.0))
    with pytest.raises(ValueError, match="increasing"):
        fresh_mod.bin_counts([1.0], (0.0, 0.0))


def test_histogram_counts_a_known_set(tmp_path):
    # in %: -40 (open bin below -30), -30 (first edge), -12.5 (an edge), 30 (last edge), 75 (past it)
    rel_a = [-0.40, -0.30, -0.125, 0.30, 0.75]
    rel_b = [-0.125, -0.11]
    records = [{"cell": "sky130_fd_sc_hd__nor3_4", "table": "cell_rise", "rel": rel_a, "small": [-12.0, 10.0]},
               {"cell": "sky130_fd_sc_hd__clkinv_8", "table": "cell_fall", "rel": rel_b, "small": [1.0]},
               {"cell": "sky130_fd_sc_hd__clkinv_8", "table": "rise_transition", "rel": [0.5], "small": []}]
    d = fresh_mod.histogram(records, ("cell_rise", "cell_fall"), "delays", "tt_100C_1v80",
                            tmp_path / "h.png", "a run")
    a, b = d["rel"]["sky130_fd_sc_hd__nor3_4"], d["rel"]["sky130_fd_sc_hd__clkinv_8"]
    assert len(a) == len(fresh_mod.REL_EDGES_PCT) + 1 and sum(a) == 5 and sum(b) == 2
    assert a[0] == 1 and a[1] == 1 and a[-1] == 2      # -40 | [-30, -27.5) | 30 and 75
    assert a[8] == 1                                  # [-12.5, -10): bin 8 opened by edge 7
    assert b[8] == 2                                  # -12.5 and -11
    assert d["n_rel"] == 7                            # the transition record is not a delay
    s = d["small"]["sky130_fd_sc_hd__nor3_4"]
    assert s[0] == 1 and s[-1] == 1 and sum(s) == 2   # -12 ps below -10, +10 ps on the last edge
    assert d["n_small"] == 3


def test_kit_points_in_a_grid_with_added_points():
    kit = {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01]}
    ours = {"index_1": [0.01, 0.05, 0.1 * (1 + 5e-10)], "index_2": [0.001, 0.004, 0.01],
            "values": [[10 * i + j for j in range(3)] for i in range(3)]}
    assert fresh_mod.on_kit_points(ours, kit) == [[0, 2], [20, 22]]


def test_a_grid_missing_a_kit_point_fails():
    kit = {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01]}
    ours = {"index_1": [0.01, 0.1 * (1 + 1e-8)], "index_2": [0.001, 0.01], "values": [[1, 2], [3, 4]]}
    with pytest.raises(ValueError, match="kit point 0.1 is missing"):
        fresh_mod.on_kit_points(ours, kit, "nor3_4 cell_rise")
    ours = {"index_1": [0.01, 0.1], "index_2": [0.001], "values": [[1], [3]]}
    with pytest.raises(ValueError, match="kit point 0.01 is missing"):
        fresh_mod.on_kit_points(ours, kit)


def _signoff(tmp_path, data, lib=b"library\n"):
    (tmp_path / "build/lib").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build/lib/c.lib").write_bytes(lib)
    p = tmp_path / "report.json"
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return p


def test_signoff_report_missing_garbled_or_without_the_figure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    lib = Path("build/lib/c.lib")
    sha = hashlib.sha256(b"library\n").hexdigest()
    good = {"version": "1.6c", "verdict": "PARTIAL", "figures": {"a": 9.5}, "inputs": {"build/lib/c.lib": sha}}
    with pytest.raises(SystemExit, match="nowhere/report.json is missing"):
        fresh_mod.signoff_run(Path("nowhere/report.json"), "a", lib)
    for bad, says in (("{not json", "is not JSON"), ("[1, 2]", "has no figures"),
                      ({**good, "figures": {"b": 1.0}}, "has no figure a"),
                      ({**good, "figures": {"a": "ten"}}, "figure a is not a number"),
                      ({**good, "inputs": {}}, "names no build/lib/c.lib"),
                      ({**good, "inputs": {"build/lib/c.lib": "0" * 64}}, "not the one there now")):
        p = _signoff(tmp_path, bad)
        with pytest.raises(SystemExit, match=f"report.json.*{says}") as e:
            fresh_mod.signoff_run(p, "a", lib)
        assert str(p) in str(e.value)
    value, run = fresh_mod.signoff_run(_signoff(tmp_path, good), "a", lib)
    assert value == 9.5
    assert "report.json" in run and "signoff 1.6c" in run and sha[:12] in run


def test_fresh_report_end_to_end(tmp_path, monkeypatch):
    """A 2 × 2 kit table against our 3 × 3 grid holding one added point per axis."""
    monkeypatch.chdir(tmp_path)
    cell, corner = "sky130_fd_sc_hd__clkinv_8", "tt_100C_1v80"
    i1, i2 = [0.01, 1.5], [0.0005, 0.16]
    kit = {n: [[0.100, 0.200], [0.300, 0.010]] for n in fresh_mod.TABLES}
    ours = {n: [[0.080, 99.0, 0.210], [99.0, 99.0, 99.0], [0.330, 99.0, 0.013]] for n in fresh_mod.TABLES}
    kit_values = {cell: [{"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                          "tables": {n: {"index_1": i1, "index_2": i2, "values": v} for n, v in kit.items()}}]}
    kit_cells = {cell: {"pins": [{"name": "A", "direction": "input"},
                                 {"name": "Y", "direction": "output",
                                  "timing": [{"related_pin": "A", "timing_sense": "negative_unate"}]}]}}
    measured = {"timing": {"Y": [{n: {"index_1": [0.01, 0.1, 1.5], "index_2": [0.0005, 0.01, 0.16],
                                      "values": v} for n, v in ours.items()}]}}
    (tmp_path / "build/char" / corner).mkdir(parents=True)
    (tmp_path / "build/char" / corner / f"{cell}.json").write_text(json.dumps(measured))
    sha = hashlib.sha256(b"lib").hexdigest()
    (tmp_path / "build/lib").mkdir()
    (tmp_path / f"build/lib/{corner}.lib").write_bytes(b"lib")
    (tmp_path / "report.json").write_text(json.dumps({
        "version": "1.6c", "verdict": "PARTIAL", "inputs": {f"build/lib/{corner}.lib": sha},
        "figures": {f"kit_median_error_{corner}_extracted_pct": 9.83}}))
    monkeypatch.setattr(project, "kit_liberty", lambda _c: tmp_path / "kit.lib")
    monkeypatch.setattr(fresh_mod.kit_mod, "read_kit_table_values", lambda *_a: kit_values)
    monkeypatch.setattr(fresh_mod.kit_mod, "kit", lambda _c: {"cells": kit_cells})
    monkeypatch.setattr(project, "run_identity", lambda cmd: f"DATE, commit C, '{cmd}'")
    text = fresh_mod.fresh_report(corner, [cell], Path("reports/fresh.md"), "udagecheck fresh-report X",
                                  Path("report.json"))
    assert text == (tmp_path / "reports/fresh.md").read_text()
    assert "Generator: udagecheck/reports/fresh.py (fresh_report). Run (text and figures): DATE, commit C, " \
           "'udagecheck fresh-report X'." in text
    assert "= 9.83 % (bar: at most 10 %, margin 0.17 points), from report.json (signoff 1.6c" in text
    # kit points only (the 99 ns of the added points never enter): -20 %, +5 %, +10 %; +3 ps at 10 ps
    assert "| clkinv_8 | cell_rise | 3 | +5.00 | 10.00 | -20.00 | 1 | +3.00 |" in text
    assert "| clkinv_8 | A→Y | negative_unate | fall_transition | 3 | +5.00 | 10.00 | -20.00 | 1 | +3.00 |" in text
    for stem in fresh_mod.FIGURES:
        png = tmp_path / "reports" / f"{stem}.png"
        assert f"]({stem}.png)" in text and png.stat().st_size < 100_000
        meta = Image.open(png).text
        assert meta["Software"] == "udagecheck/reports/fresh.py (fresh_report)"
        assert "udagecheck/reports/fresh.py" in meta["Description"]
        assert "DATE, commit C, 'udagecheck fresh-report X'" in meta["Description"]
    # a grid without a kit point fails with the table named
    measured["timing"]["Y"][0]["cell_fall"]["index_2"] = [0.0005, 0.01, 0.17]
    (tmp_path / "build/char" / corner / f"{cell}.json").write_text(json.dumps(measured))
    with pytest.raises(ValueError, match="clkinv_8 A→Y group 0 cell_fall: kit point 0.16 is missing"):
        fresh_mod.fresh_report(corner, [cell], Path("reports/fresh.md"), "x", Path("report.json"))


def test_run_identity_marks_source_changes_and_not_generated_outputs(tmp_path, monkeypatch):
    """A rewritten report or Liberty file leaves the commit clean; a changed source file does not."""
    def git(*args):
        subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    for name in ("reports/a.md", "liberty/x/c.lib", "udagecheck/b.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("one\n")
    git("add", ".")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports/a.md").write_text("two\n")
    (tmp_path / "liberty/x/c.lib").write_text("two\n")
    clean = project.run_identity("make x")
    print(clean)
    assert "+changes" not in clean and clean.endswith("'make x'")
    (tmp_path / "udagecheck/b.py").write_text("two\n")
    assert "+changes, 'make x'" in project.run_identity("make x")
