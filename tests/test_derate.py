"""Derate per arc (udagecheck/findings/derate.py, design review R2): ratios only at or above 20 ps."""
import os
import re
import shutil
from pathlib import Path

import pytest

from udagecheck import cli, project
from udagecheck.liberty import kit as kit_mod
from udagecheck.findings import derate

ROOT = Path(__file__).resolve().parent.parent
I1, I2 = [0.01, 0.5, 1.5], [0.001, 0.01]
TIMING = {"related_pin": "C", "timing_sense": "negative_unate"}


def group(rise, fall):
    t = lambda v: {"index_1": I1, "index_2": I2, "values": v}
    return {"cell_rise": t(rise), "cell_fall": t(fall)}


# fresh cell_fall holds a negative (-54 ps) and a near-zero (+1 ps) entry at the slowest slew
FRESH = group([[0.05, 0.08], [0.10, 0.14], [0.20, 0.26]],
              [[0.03, 0.06], [0.021, 0.04], [-0.054, 0.001]])
AGED = group([[0.0505, 0.0808], [0.1010, 0.1449], [0.2020, 0.2626]],      # 1.01 but 1.035 at [1][1]
             [[0.0303, 0.0606], [0.0212, 0.0404], [-0.060, 0.0016]])


def test_negative_and_near_zero_entries_carry_no_ratio():
    d, small = derate.arc_derate("c", "Y", TIMING, FRESH, AGED)
    # largest ratio: cell_rise at 0.5 ns, 0.01 pF, 0.1449 / 0.14 = 1.035
    assert (d.edge, d.slew, d.load) == ("rise", 0.5, 0.01)
    assert d.derate == pytest.approx(0.1449 / 0.14)
    assert [(s.edge, s.slew, s.load) for s in small] == [("fall", 1.5, 0.001), ("fall", 1.5, 0.01)]
    assert small[0].difference_ps == pytest.approx(-6.0)      # faster: never a slowdown
    assert small[1].difference_ps == pytest.approx(0.6)
    # the near-zero entry's ratio (1.6) and the negative one's (1.11) would have won
    assert d.derate < 0.0016 / 0.001 and d.derate < -0.060 / -0.054


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_the_worst_is_picked_in_both_orders(first):
    big, less = 0.0212 / 0.02, 0.0206 / 0.02        # 1.06 against 1.03, unequal
    ones = [[0.02, 0.02], [0.02, 0.02], [0.02, 0.02]]
    hi = [[0.02, 0.02], [0.02, 0.0212], [0.02, 0.02]]
    lo = [[0.02, 0.0206], [0.02, 0.02], [0.02, 0.02]]
    aged = group(hi, lo) if first == "rise" else group(lo, hi)
    d, small = derate.arc_derate("c", "Y", TIMING, group(ones, ones), aged)
    assert d.edge == first and d.derate == pytest.approx(big) and d.derate != pytest.approx(less)
    assert (d.slew, d.load) == (0.5, 0.01)
    assert small == []


@pytest.mark.parametrize("fresh, counted", [(0.0199, False), (0.0201, True), (0.020, True)])
def test_the_floor_just_under_and_just_past(fresh, counted):
    v = [[fresh, 0.5], [0.5, 0.5], [0.5, 0.5]]
    a = [[fresh * 2, 0.5], [0.5, 0.5], [0.5, 0.5]]
    d, small = derate.arc_derate("c", "Y", TIMING, group(v, v), group(a, a))
    assert (d.derate == pytest.approx(2.0)) is counted
    assert (len(small) == 2) is not counted


def test_garbled_or_mismatched_tables_fail():
    with pytest.raises(derate.DerateError, match="grids differ"):
        bad = {k: dict(v, index_2=[0.001, 0.02]) for k, v in AGED.items()}
        derate.arc_derate("c", "Y", TIMING, FRESH, bad)
    with pytest.raises(derate.DerateError, match="no cell_fall"):
        derate.arc_derate("c", "Y", TIMING, FRESH, {"cell_rise": AGED["cell_rise"]})
    with pytest.raises(derate.DerateError, match="finite"):
        nan = {k: dict(v, values=[[float("nan"), 0.1]] + v["values"][1:]) for k, v in AGED.items()}
        derate.arc_derate("c", "Y", TIMING, FRESH, nan)
    with pytest.raises(derate.DerateError, match="is not 3×2"):
        derate.arc_derate("c", "Y", TIMING, FRESH, {k: dict(v, values=v["values"][:2]) for k, v in AGED.items()})


def test_a_missing_or_garbled_library_fails(tmp_path):
    cell = "sky130_fd_sc_hd__nor3_4"
    with pytest.raises(derate.DerateError, match="absent.lib is missing"):
        derate.load_library(tmp_path / "absent.lib", [cell])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("garbled") {\n    cell ("x") {\n')
    with pytest.raises(derate.DerateError, match="garbled.lib: does not parse"):
        derate.load_library(garbled, [cell])
    other = tmp_path / "other.lib"
    other.write_text('library ("other") {\n    cell ("x") {\n    }\n}\n')
    with pytest.raises(derate.DerateError, match=f"other.lib: holds no cell {cell}"):
        derate.load_library(other, [cell])


def test_nor3_4_c_to_y_at_1p5_ns_carries_no_ratio(monkeypatch):
    """Design review R2's case on this project's own tables, read from the merged libraries: nor3_4
    C→Y cell_fall at the kit's slowest input transition has negative and near-zero fresh delays."""
    monkeypatch.chdir(ROOT)
    cell = "sky130_fd_sc_hd__nor3_4"
    fresh = derate.load_library(ROOT / "build/lib/tt_100C_1v80.lib", [cell])[cell]
    aged = derate.load_library(ROOT / "build/lib/tt_100C_1v80_aged.lib", [cell])[cell]
    kit_cell = kit_mod.kit("tt_100C_1v80")["cells"][cell]
    derates, small = derate.cell_derates(cell, kit_cell, fresh, aged)
    c = next(d for d in derates if d.related_pin == "C")
    at_1p5 = [s for s in small if s.related_pin == "C" and s.edge == "fall" and s.slew == 1.5]
    assert at_1p5 and min(s.fresh for s in at_1p5) < 0 < max(s.fresh for s in at_1p5)
    # the pMOS weakens, so the falling output at slow input gets earlier: never counted as a slowdown
    assert all(s.aged < s.fresh for s in at_1p5)
    assert c.fresh >= derate.FLOOR_NS and (c.edge, c.slew) != ("fall", 1.5)
    ratios = [s.aged / s.fresh for s in at_1p5]
    assert max(ratios) > c.derate       # a ratio on those entries would have won the arc


def test_written_files_keep_the_entry_and_round_only_the_figures(tmp_path):
    d, small = derate.arc_derate("sky130_fd_sc_hd__c", "Y", TIMING, FRESH, AGED)
    out, out_small = tmp_path / "derate.csv", tmp_path / "derate_small.csv"
    derate.write([d], small, out, out_small, "run x")
    head, columns, row = out.read_text().splitlines()
    print(columns, row, sep="\n")
    assert head == "# run x"
    assert columns == "cell,pin,related_pin,timing_sense,edge,derate,at_slew_ns,at_load_pf,fresh_ps,aged_ps"
    assert row == "c,Y,C,negative_unate,rise,1.035,0.5,0.01,140.0,144.9"
    lines = out_small.read_text().splitlines()
    assert lines[1].endswith("slew_ns,load_pf,fresh_ps,aged_ps,aged_minus_fresh_ps")
    # the load 0.001 pF stays whole; aged - fresh in ps, negative where the aged entry is faster
    assert lines[2:] == ["c,Y,C,negative_unate,fall,1.5,0.001,-54.0,-60.0,-6.0",
                         "c,Y,C,negative_unate,fall,1.5,0.01,1.0,1.6,0.6"]


# --- derate.csv written again from the merged libraries (X1) -------------------------------------

def write_again(root: Path, out: Path) -> tuple[Path, Path]:
    """reports/derate.csv and derate_small.csv as `make reports` writes them, from root's build/lib."""
    written = (out / "derate.csv", out / "derate_small.csv")
    assert cli.main(["derate", "--out", str(written[0]), "--small", str(written[1]), *project.CELLS]) == 0
    return written


def test_derate_csv_is_the_one_the_merged_libraries_give(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    written = write_again(ROOT, tmp_path)
    for new, name in zip(written, ("derate.csv", "derate_small.csv")):
        found = derate.differences(new, ROOT / "reports" / name)
        print(f"reports/{name}: {len(new.read_text().splitlines()) - 2} rows written again, {found or 'equal'}")
        assert not found, "\n".join(found)


def scale_entry(lib: Path, cell: str, table: str, slew: float, load: float, factor: float) -> float:
    """Multiply one entry of the first `table` of `cell` in a merged library; returns its old value."""
    text = lib.read_text()
    start = text.index(f'cell ("{cell}")')
    at = text.index(f"{table} (", start)
    end = text.index("}", at)
    block = text[at:end]
    index_1 = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', block).group(1).split(",")]
    index_2 = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', block[block.index("values ("):])
    i, j = index_1.index(slew), index_2.index(load)
    values = [x.strip() for x in rows[i].split(",")]
    old = float(values[j])
    values[j] = "%.10g" % (old * factor)
    block = block.replace(f'"{rows[i]}"', f'"{", ".join(values)}"', 1)
    lib.write_text(text[:at] + block + text[end:])
    return old


def test_one_aged_entry_changed_fails_naming_the_file(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "build/lib").mkdir(parents=True)
    for corner in project.LIBRARY_CORNERS:
        shutil.copy(ROOT / "build/lib" / f"{corner}.lib", copy / "build/lib")
    for link in ("build/kit", "build/netlists", "grids", "profiles"):
        os.symlink(ROOT / link, copy / link)
    monkeypatch.chdir(copy)

    # the entry that carries clkinv_8's derate, 1 % later
    row = next(l for l in (ROOT / "reports/derate.csv").read_text().splitlines() if l.startswith("clkinv_8,"))
    _cell, _pin, _related, _sense, edge, _d, slew, load, *_ = row.split(",")
    old = scale_entry(copy / "build/lib" / f"{project.AGED}.lib", "sky130_fd_sc_hd__clkinv_8", f"cell_{edge}",
                      float(slew), float(load), 1.01)
    print(f"clkinv_8 aged cell_{edge} at {slew} ns, {load} pF: {old} ns, 1 % later")
    written = write_again(copy, tmp_path)
    found = derate.differences(written[0], ROOT / "reports/derate.csv")
    print("\n".join(found))
    assert len(found) == 1 and found[0].startswith(f"{ROOT / 'reports/derate.csv'} differs")
    assert "clkinv_8" in found[0] and found[0].endswith("run 'make reports' and commit it")
    assert not derate.differences(written[1], ROOT / "reports/derate_small.csv")


def test_differences_of_a_missing_or_changed_file(tmp_path):
    a, b = tmp_path / "a.csv", tmp_path / "b.csv"
    a.write_text("# run one\nx,y\n1,2\n")
    b.write_text("# run two\nx,y\n1,2\n")
    assert derate.differences(a, b) == []
    assert derate.differences(a, tmp_path / "absent.csv") == [f"{tmp_path / 'absent.csv'} is missing: run 'make reports' and commit it"]
    b.write_text("# run two\nx,y\n1,3\n")
    assert "line 3: committed '1,3', written now '1,2'" in derate.differences(a, b)[0]
    b.write_text("# run two\nx,y\n1,2\n1,2\n")
    assert "3 committed lines, 2 written now" in derate.differences(a, b)[0]
