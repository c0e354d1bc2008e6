"""reports/fresh.md's figures: relative error above the 20 ps floor, ps below it, sign kept."""
import json

import pytest

from udagecheck import report


def test_entry_errors_against_a_closed_form():
    ours = [[0.110, 0.019], [0.045, -0.050]]
    kit = [[0.100, 0.015], [0.050, -0.060]]
    rel, small = report.entry_errors(ours, kit)
    # 0.110 vs 0.100: +10 %; 0.045 vs 0.050: -10 %; -0.050 vs -0.060 (|kit| ≥ 20 ps): -16.7 %
    assert rel == pytest.approx([0.10, -0.10, (-0.050 + 0.060) / -0.060])
    assert small == pytest.approx([4.0])          # 19 ps against 15 ps, in ps


def test_floor_edge_just_past_and_under():
    rel, small = report.entry_errors([[0.0201, 0.0199]], [[0.0200, 0.0199]])
    assert len(rel) == 1 and len(small) == 1


def test_largest_keeps_sign_in_both_orders():
    assert report.largest([0.05, -0.08]) == -0.08
    assert report.largest([-0.08, 0.05]) == -0.08
    assert report.largest([0.08, -0.05]) == 0.08
    with pytest.raises(ValueError):
        report.largest([])


def test_shape_mismatch_fails():
    with pytest.raises(ValueError):
        report.entry_errors([[0.1, 0.2]], [[0.1]])


def test_signoff_figure_missing_or_absent(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        report.signoff_figure(tmp_path / "report.json", "x")
    (tmp_path / "report.json").write_text(json.dumps({"figures": {"a": 1.0}}))
    with pytest.raises(SystemExit, match="no figure x"):
        report.signoff_figure(tmp_path / "report.json", "x")
    assert report.signoff_figure(tmp_path / "report.json", "a") == 1.0
