"""set_timing_derate scripts per cell class (udagecheck/findings/derate_scripts.py)"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pandas as pd
import pytest
from liberty.parser import parse_liberty

from udagecheck import project
from udagecheck.engine import gridfile
from udagecheck.findings import derate, derate_scripts

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "sta/derate"


def row(cell, related, sense, edge, fresh, aged, cls="nor3", slew=1.5, load=0.0005):
    """One table entry, its ratio NaN under the floor as entry_table gives it."""
    return (cell, cls, related, "Y", sense, edge, slew, load, fresh, aged,
            aged / fresh if fresh >= derate.FLOOR_NS else math.nan)


def table(*rows):
    return pd.DataFrame(list(rows), columns=derate_scripts.COLUMNS)


def d(worst, cls, edge):
    return worst.loc[(cls, edge)]


# --- class derates on made-up tables ---------------------------------------------------------------

def test_d_is_summed_aged_over_summed_fresh():
    rise = row("c", "A", "negative_unate", "rise", 0.1, 0.11)
    falls = [row("c", "A", "negative_unate", "fall", 0.1, 0.11, slew=0.01),
             row("c", "A", "negative_unate", "fall", 0.2, 0.21, slew=0.1),
             row("c", "A", "negative_unate", "fall", 0.05, 0.06, slew=1.5)]
    worst = derate_scripts.class_derates(table(rise, *falls))
    print("three entries:", d(worst, "nor3", "rise")[["derate", "D", "entries"]].to_dict())
    assert (d(worst, "nor3", "rise")["D"], d(worst, "nor3", "rise")["entries"]) == ("1.08572", 3)

    # 19.9 ps is left out, 20 ps counts
    floor = [row("c", "A", "negative_unate", "fall", 0.0199, 0.05, slew=0.5),
             row("c", "A", "negative_unate", "fall", 0.020, 0.023, slew=0.7)]
    worst = derate_scripts.class_derates(table(rise, *falls, *floor))
    w = d(worst, "nor3", "rise")
    print("with 19.9 ps and 20 ps entries:", w[["derate", "D", "entries", "greatest_ratio"]].to_dict())
    assert (w["D"], w["entries"]) == ("1.08919", 4) and w["derate"] == pytest.approx(0.403 / 0.37, rel=1e-12)
    assert w["greatest_ratio"] == pytest.approx(1.2) and w["greatest_slew"] == 1.5


@pytest.mark.parametrize("first", ["nor3_1", "nor3_4"])
def test_the_least_and_greatest_ratio_are_picked_in_both_orders(first):
    second = "nor3_4" if first == "nor3_1" else "nor3_1"
    by_cell = {"nor3_1": [row("nor3_1", "A", "negative_unate", "fall", 0.1, 0.12, slew=0.01),
                          row("nor3_1", "A", "negative_unate", "fall", 0.1, 0.105, slew=0.1)],
               "nor3_4": [row("nor3_4", "A", "negative_unate", "fall", 0.1, 0.11, slew=0.3),
                          row("nor3_4", "A", "negative_unate", "fall", 0.1, 0.102, slew=1.5)]}
    rise = row("nor3_1", "A", "negative_unate", "rise", 0.1, 0.11)
    worst = derate_scripts.class_derates(table(*by_cell[first], rise, *by_cell[second]))
    w = d(worst, "nor3", "rise")
    print(f"{first} first:", w[["D", "least_cell", "least_ratio", "greatest_cell", "greatest_ratio"]].to_dict())
    assert (w["least_cell"], w["least_slew"], w["least_ratio"]) == ("nor3_4", 1.5, pytest.approx(1.02))
    assert (w["greatest_cell"], w["greatest_slew"], w["greatest_ratio"]) == ("nor3_1", 0.01, pytest.approx(1.2))
    assert w["D"] == "1.09250"


def test_the_first_of_equal_ratios_is_kept():
    t = table(row("c", "A", "positive_unate", "rise", 0.1, 0.12, slew=0.01),
              row("c", "A", "positive_unate", "rise", 0.2, 0.24, slew=0.1),
              row("c", "A", "positive_unate", "fall", 0.1, 0.11))
    w = d(derate_scripts.class_derates(t), "nor3", "rise")
    print(w[["least_slew", "greatest_slew"]].to_dict())
    assert (w["least_slew"], w["greatest_slew"]) == (0.01, 0.01)


@pytest.mark.parametrize("sense, output_rise_to, output_fall_to", [("negative_unate", "fall", "rise"),
                                                                   ("positive_unate", "rise", "fall")])
def test_a_unate_arc_maps_to_its_input_edge(sense, output_rise_to, output_fall_to):
    t = table(row("c", "A", sense, "rise", 0.1, 0.13), row("c", "A", sense, "fall", 0.1, 0.11))
    worst = derate_scripts.class_derates(t)
    print(sense, worst[["arcs", "D"]].to_dict("index"))
    assert float(d(worst, "nor3", output_rise_to)["D"]) == pytest.approx(1.30, abs=1e-5)
    assert float(d(worst, "nor3", output_fall_to)["D"]) == pytest.approx(1.10, abs=1e-5)
    assert d(worst, "nor3", output_rise_to)["arcs"] == f"c A->Y {sense} output rise"
    assert d(worst, "nor3", output_fall_to)["arcs"] == f"c A->Y {sense} output fall"


def test_a_non_unate_arc_counts_for_both_input_edges():
    t = table(row("c", "S", "non_unate", "rise", 0.1, 0.12), row("c", "S", "non_unate", "fall", 0.1, 0.11),
              row("c", "A", "negative_unate", "rise", 0.1, 0.115), row("c", "A", "negative_unate", "fall", 0.1, 0.105))
    worst = derate_scripts.class_derates(t)
    print(worst[["entries", "arcs", "D"]].to_dict("index"))
    assert (d(worst, "nor3", "rise")["D"], d(worst, "nor3", "rise")["entries"]) == ("1.11667", 3)
    assert (d(worst, "nor3", "fall")["D"], d(worst, "nor3", "fall")["entries"]) == ("1.15000", 3)
    assert d(worst, "nor3", "rise")["arcs"] == ("c S->Y non_unate output rise, c S->Y non_unate output fall, "
                                                "c A->Y negative_unate output fall")


def test_an_input_edge_with_no_ratio_fails_naming_the_class():
    t = table(row("c", "A", "negative_unate", "rise", 0.1, 0.12), row("c", "A", "negative_unate", "fall", 0.01, 0.02),
              row("b", "A", "negative_unate", "rise", 0.1, 0.11, cls="buf"),
              row("b", "A", "negative_unate", "fall", 0.1, 0.11, cls="buf"))
    with pytest.raises(derate_scripts.DerateScriptError, match=r"^class nor3: .* so -rise has no derate$") as e:
        derate_scripts.class_derates(t)
    print(e.value)


def test_an_unknown_timing_sense_fails():
    with pytest.raises(derate_scripts.DerateScriptError, match="c A->Y: timing_sense 'positive'") as e:
        derate_scripts.class_derates(table(row("c", "A", "positive", "rise", 0.1, 0.12)))
    print(e.value)


@pytest.mark.parametrize("kit_cell", [{}, {"cell_footprint": ""}, {"cell_footprint": "nor3"},
                                      {"cell_footprint": "sky130_fd_sc_hd__"}])
def test_a_cell_without_a_footprint_fails(kit_cell):
    with pytest.raises(derate_scripts.DerateScriptError, match="^sky130_fd_sc_hd__nor3_4: the kit gives no") as e:
        derate_scripts.cell_class("sky130_fd_sc_hd__nor3_4", kit_cell)
    print(e.value)
    assert derate_scripts.cell_class("x", {"cell_footprint": "sky130_fd_sc_hd__nor3"}) == "nor3"


def test_a_library_without_the_outputs_tables_fails():
    timing = {"related_pin": "A", "timing_sense": "negative_unate"}
    kit = {"cells": {"c": {"cell_footprint": "sky130_fd_sc_hd__inv",
                           "pins": [{"name": "Y", "direction": "output", "timing": [timing]}]}}}
    group = {"index_1": [0.1], "index_2": [0.01], "values": [[0.05]]}
    tables = {"c": {"timing": {"Y": [{"cell_rise": group, "cell_fall": group}]}}}
    with pytest.raises(derate.DerateError, match="c: no tables of output Y"):
        derate_scripts.entry_table(["c"], kit, tables, {"c": {"timing": {}}})
    with pytest.raises(derate.DerateError, match="c Y: 1 timing groups in the kit, 1 fresh, 2 aged"):
        derate_scripts.entry_table(["c"], kit, tables, {"c": {"timing": {"Y": tables["c"]["timing"]["Y"] * 2}}})
    entries = derate_scripts.entry_table(["c"], kit, tables, tables)
    print(entries[["cell", "class", "edge", "fresh", "ratio"]])
    assert list(entries["edge"]) == ["rise", "fall"] and list(entries["ratio"]) == [1.0, 1.0]


@pytest.mark.parametrize("ratio, written", [(1.2, "1.20000"), (1.200001, "1.20001"), (1.20001, "1.20001"),
                                            (1.2000100001, "1.20002"), (1.3, "1.30000"), (0.999860001, "0.99987")])
def test_d_is_rounded_up_just_past_the_fifth_decimal(ratio, written):
    print(ratio, derate_scripts.round_up(ratio))
    assert derate_scripts.round_up(ratio) == written and float(written) >= ratio


def test_a_left_out_cell_takes_its_class_out_and_all_tcl_says_why(tmp_path, monkeypatch):
    miss = {"group": "Y:A:cell_rise", "table": "cell_rise", "error_pct": 1.5, "error_ps": 0.9,
            "input_transition": 0.3, "load": 0.02, "miss_over_bar": 1.2}
    monkeypatch.setattr(gridfile, "left_out", lambda cells, corner: {cells[0]: miss} if corner == project.AGED else {})
    kit = {"cells": {"sky130_fd_sc_hd__nor3_4": {"cell_footprint": "sky130_fd_sc_hd__nor3"}}}
    left = derate_scripts.left_out_classes(["sky130_fd_sc_hd__nor3_4"], kit, project.AGED)
    t = table(row("b", "A", "positive_unate", "rise", 0.1, 0.11, cls="buf"),
              row("b", "A", "positive_unate", "fall", 0.1, 0.12, cls="buf"))
    (tmp_path / "nor3.tcl").write_text(derate_scripts.HEADER + "class nor3: an earlier run\n")
    (tmp_path / "mine.tcl").write_text("puts kept\n")
    derate_scripts.write(t, derate_scripts.class_derates(t), left, tmp_path, [Path("f.lib"), Path("a.lib")], "run x",
                         "profile p.toml")
    text = (tmp_path / "all.tcl").read_text()
    print(text)
    assert "# class nor3 left out: nor3_4 is left out of tt_100C_1v80_aged by its grid file: nor3_4 A->Y" in text
    assert sorted(p.name for p in tmp_path.glob("*.tcl")) == ["all.tcl", "buf.tcl", "mine.tcl"]


def test_a_class_script_states_d_and_its_spread(tmp_path):
    cell = "sky130_fd_sc_hd__buf_1"
    t = table(row(cell, "A", "positive_unate", "rise", 0.1, 0.105, cls="buf", slew=0.01, load=0.001),
              row(cell, "A", "positive_unate", "rise", 0.3, 0.33, cls="buf", slew=1.5, load=0.05),
              row(cell, "A", "positive_unate", "fall", 0.1, 0.102, cls="buf", slew=0.01, load=0.001),
              row(cell, "A", "positive_unate", "fall", 0.2, 0.21, cls="buf", slew=1.5, load=0.05),
              row(cell, "B", "positive_unate", "rise", 0.01, 0.02, cls="buf"),
              row(cell, "B", "positive_unate", "fall", 0.1, 0.1, cls="buf"))
    derate_scripts.write(t, derate_scripts.class_derates(t), {}, tmp_path, [Path("f.lib"), Path("a.lib")], "run x",
                         "profile p.toml")
    text = (tmp_path / "buf.tcl").read_text()
    print(text)
    assert ("# -rise 1.08750: summed aged over summed fresh delay of 2 entries (buf_1 A->Y positive_unate output "
            "rise); the ratio runs from 1.050000 (buf_1 A->Y output rise at 0.01 ns, 0.001 pF) to 1.100000 (buf_1 "
            "A->Y output rise at 1.5 ns, 0.05 pF), so D is -1.14 % to +3.57 % off those entries\n") in text
    assert "# -fall 1.03000: summed aged over summed fresh delay of 3 entries (buf_1 A->Y positive_unate " in text
    assert "# no ratio on buf_1 B->Y positive_unate output rise: every fresh entry is under 20 ps\n" in text
    assert text.count("# no ratio on") == 1
    assert "# D is summed aged over summed fresh delay over the entries where the fresh delay is 20 ps or more" in text


# --- the scripts on the merged libraries --------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The scripts written now from the merged libraries, their entry table and class derates."""
    out = tmp_path_factory.mktemp("derate")
    old = os.getcwd()
    os.chdir(ROOT)
    try:
        table, worst = derate_scripts.generate(project.CELLS, project.AGED, out, "test")
    finally:
        os.chdir(old)
    print(worst[["D", "entries", "least_ratio", "greatest_ratio"]].to_string())
    return out, worst, table


def test_the_committed_scripts_are_the_ones_the_libraries_give(written):
    found = derate_scripts.differences(COMMITTED, written[0])
    print(f"sta/derate: {len(list(written[0].glob('*.tcl')))} files written again, {found or 'equal'}")
    assert not found, "\n".join(found)


def test_a_changed_aged_library_fails_naming_the_file(written, tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "build/lib").mkdir(parents=True)
    for corner in project.LIBRARY_CORNERS:
        shutil.copy(ROOT / "build/lib" / f"{corner}.lib", copy / "build/lib")
    for link in ("build/kit", "grids"):
        os.symlink(ROOT / link, copy / link)
    monkeypatch.chdir(copy)

    # every aged cell_rise entry of clkinv_8 1 % later
    lib = copy / "build/lib" / f"{project.AGED}.lib"
    text = lib.read_text()
    at = text.index("values (", text.index("cell_rise (", text.index('cell ("sky130_fd_sc_hd__clkinv_8")')))
    end = text.index(");", at)
    lib.write_text(text[:at] + re.sub(r"\d+\.\d+(e-?\d+)?", lambda m: "%.10g" % (float(m.group()) * 1.01),
                                      text[at:end]) + text[end:])
    found = derate_scripts.check(project.CELLS, project.AGED, COMMITTED)
    print("\n".join(found))

    # cell_rise is clkinv's one output edge of an input fall, so its summed aged and -fall grow by 1 %
    changed = derate_scripts.round_up(1.01 * d(written[1], "clkinv", "fall")["derate"])
    print(f"clkinv -fall {d(written[1], 'clkinv', 'fall')['D']} becomes {changed}")
    assert len(found) == 1 and found[0].startswith(f"{COMMITTED / 'clkinv.tcl'} differs")
    assert f"written now '# -fall {changed}: " in found[0] and found[0].endswith("run 'make reports' and commit it")


def test_a_missing_extra_or_changed_script_is_a_difference(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir(), new.mkdir()
    for folder, run in ((old, "one"), (new, "two")):
        (folder / "a.tcl").write_text(f"# head\n# Run: {run}\nset_timing_derate x\n")
    assert derate_scripts.differences(old, new) == []
    (new / "b.tcl").write_text("# Run: two\n")
    (old / "c.tcl").write_text("# Run: one\n")
    (old / "a.tcl").write_text("# head\n# Run: one\nset_timing_derate y\n")
    found = derate_scripts.differences(old, new)
    print("\n".join(found))
    assert found == [f"{old / 'b.tcl'} is missing: run 'make reports' and commit it",
                     f"{old / 'c.tcl'} is not written from the merged libraries now: run 'make reports' and "
                     "commit its removal",
                     f"{old / 'a.tcl'} differs from the one written now from the merged libraries (committed "
                     "'set_timing_derate y', written now 'set_timing_derate x'): run 'make reports' and commit it"]


def test_the_generators_name_is_set_aside_and_the_libraries_are_not(tmp_path):
    """A script names the module of the run that wrote it (design review Y1), and the libraries it was
    written from on the same line."""
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir(), new.mkdir()
    (old / "a.tcl").write_text("# head\n# Generated by udagecheck/derate_scripts.py from aged.lib over fresh.lib; do not "
                               "edit.\n# Run: one\nset_timing_derate x\n")
    (new / "a.tcl").write_text("# head\n# Generated by udagecheck/findings/derate_scripts.py from aged.lib over fresh.lib; "
                               "do not edit.\n# Run: two\nset_timing_derate x\n")
    assert derate_scripts.differences(old, new) == []
    (new / "a.tcl").write_text("# head\n# Generated by udagecheck/findings/derate_scripts.py from other.lib over "
                               "fresh.lib; do not edit.\n# Run: two\nset_timing_derate x\n")
    found = derate_scripts.differences(old, new)
    print(found)
    assert len(found) == 1 and "other.lib over fresh.lib" in found[0]


def test_a_missing_library_fails_naming_it(tmp_path, monkeypatch):
    (tmp_path / "build/lib").mkdir(parents=True)
    shutil.copy(ROOT / "build/lib" / f"{project.FRESH}.lib", tmp_path / "build/lib")
    for link in ("build/kit", "grids"):
        os.symlink(ROOT / link, tmp_path / link)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(derate.DerateError, match=f"build/lib/{project.AGED}.lib is missing"):
        derate_scripts.generate(["sky130_fd_sc_hd__clkinv_8"], project.AGED, tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("edge, group", [("fall", "cell_rise"), ("rise", "cell_fall")])
def test_clkinv_d_against_a_hand_calculation(written, edge, group):
    """clkinv_8 has one timing group, negative_unate, so an input edge's entries are the whole table of
    the opposite output edge."""
    values = []
    for corner in (project.FRESH, project.AGED):
        lib = parse_liberty((ROOT / "build/lib" / f"{corner}.lib").read_text())
        cell = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == "sky130_fd_sc_hd__clkinv_8")
        values.append(cell.get_groups("pin", "Y")[0].get_groups("timing")[0].get_groups(group)[0].get_array("values"))
    fresh, aged = values
    kept = fresh >= 0.020
    hand = aged[kept].sum() / fresh[kept].sum()
    print(f"clkinv -{edge}: hand calculation {hand:.7f} over {kept.sum()} entries of {group}, "
          f"script {d(written[1], 'clkinv', edge)['D']}")
    assert float(d(written[1], "clkinv", edge)["D"]) == pytest.approx(hand, abs=1e-5)
    assert d(written[1], "clkinv", edge)["entries"] == kept.sum()


# --- OpenSTA: the derate moves the arrival of the edge its input edge causes ----------------------

def arrivals(folder, cell, pin, out, derates=None):
    """{output edge: arrival ns} of a one-cell design on the fresh library."""
    verilog = folder / "one.v"
    verilog.write_text(f"module one (a, y);\n  input a;\n  output y;\n  {cell} u1 (.{pin}(a), .{out}(y));\nendmodule\n")
    script = folder / "arrivals.tcl"
    script.write_text("\n".join([
        f"read_liberty {{{ROOT / 'build/lib' / f'{project.FRESH}.lib'}}}", f"read_verilog {{{verilog}}}",
        "link_design one", "create_clock -name vclk -period 10",
        "set_input_delay 0 -clock vclk [get_ports a]", "set_output_delay 0 -clock vclk [get_ports y]",
        # off the grid of input transition and load
        "set_input_transition 0.4 [get_ports a]", "set_load 0.05 [get_ports y]",
        f"source {{{derates}}}" if derates else "",
        "foreach edge {rise fall} {",
        "  set path [find_timing_paths -${edge}_to [get_ports y]]",
        "  puts \"ARRIVAL $edge [get_property [lindex [get_property $path points] end] arrival]\"", "}", ""]))
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and "Warning" not in log and "Error" not in log, log
    found = dict(re.findall(r"^ARRIVAL (rise|fall) (\S+)$", r.stdout, re.M))
    assert set(found) == {"rise", "fall"}, log
    return {edge: float(v) for edge, v in found.items()}


@pytest.mark.parametrize("cell, pin, out, cls, sense, swap_told", [
    ("sky130_fd_sc_hd__clkinv_8", "A", "Y", "clkinv", "negative_unate", True),
    ("sky130_fd_sc_hd__buf_1", "A", "X", "buf", "positive_unate", False)])
def test_opensta_moves_the_edge_that_the_input_edge_causes(written, tmp_path, cell, pin, out, cls, sense, swap_told):
    # the class D of each input edge
    factor = {edge: float(d(written[1], cls, edge)["D"]) for edge in ("rise", "fall")}
    apart = abs(factor["rise"] / factor["fall"] - 1) > 0.005
    if swap_told:
        assert apart, f"{cls}: -rise {factor['rise']} and -fall {factor['fall']} within 0.5 %, so a swap cannot be told"
    else:
        print(f"{cls}: -rise {factor['rise']} and -fall {factor['fall']} are "
              f"{abs(factor['rise'] / factor['fall'] - 1) * 100:.2f} % apart, so only the arrivals are checked, "
              "not that a swap would be told")
    # the input edge causing each output edge
    caused_by = {"fall": "rise", "rise": "fall"} if sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
    plain = arrivals(tmp_path, cell, pin, out)
    derated = arrivals(tmp_path, cell, pin, out, written[0] / "all.tcl")
    for output, edge in caused_by.items():
        moved = derated[output] / plain[output]
        print(f"{cls}: output {output} {plain[output]:.6f} -> {derated[output]:.6f} ns, x{moved:.5f}; "
              f"-{edge} {factor[edge]:.5f}")
        assert moved == pytest.approx(factor[edge], rel=1e-3)
