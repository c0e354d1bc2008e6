"""Any combinational kit cell by name: the refusal rules, the kit reader's cell index, the parts
built from the kit's Liberty, one whole cell end to end in a temporary build folder, and a merged
library that keeps to the eight cells."""
import copy
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
from liberty.parser import LibertyParser, parse_liberty

from udagecheck import cli, flow, project
from udagecheck.liberty import cells
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import characterize as ch
from udagecheck.engine import gridfile

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_100C_1v80"
HD = "sky130_fd_sc_hd__"
E2E_CELL = HD + "and2_1"


@pytest.fixture(scope="module")
def lib_path():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: these tests read the sky130A kit's Liberty"
    path = project.kit_liberty(project.CORNERS[CORNER][0])
    assert path.is_file(), f"kit Liberty not found: {path}"
    return str(path)


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """project.BUILD in a temporary folder, run from the project's root (signoff's configuration)."""
    b = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        mp.setattr(project, "BUILD", b)
        yield b


@pytest.fixture
def no_simulation(monkeypatch):
    """A refusal comes before any netlist extraction and any simulation."""
    def forbidden(*_a, **_k):
        raise AssertionError("reached extraction or simulation before refusing")
    monkeypatch.setattr(flow, "extract", forbidden)
    monkeypatch.setattr(ch, "run_parts", forbidden)
    monkeypatch.setattr(ch, "cell_parts", forbidden)


def refused(cell_names):
    with pytest.raises(SystemExit) as e:
        cli.main(["characterize", "--corner", CORNER, *cell_names])
    return str(e.value.code)


# --- refusals through the command, before any simulation -------------------------------------

@pytest.mark.parametrize("cell,why", [
    (HD + "nokit_1", "not a cell of the kit's Liberty sky130_fd_sc_hd__tt_100C_1v80.lib"),
    (HD + "dfxtp_1", "clock pin CLK; sequential: ff group"),
    (HD + "dlxtp_1", "clock pin GATE; sequential: latch group"),
    (HD + "ebufn_1", "three_state output Z (three_state (TE_B))"),
    (HD + "lpflow_clkbufkapwr_1", "supply pins other than VPWR, VGND, VPB, VNB: KAPWR"),
    (HD + "diode_2", "no output with a function"),
])
def test_refused_by_name_with_the_reason(build, no_simulation, cell, why):
    msg = refused([cell])
    line = next(l for l in msg.splitlines() if l.strip().startswith(cell + ":"))
    assert why in line, msg


def test_every_refused_cell_is_named_at_once(build, no_simulation):
    msg = refused([HD + "inv_1", HD + "nokit_1", HD + "ebufn_1", HD + "inv_1"])
    assert msg.startswith("2 cell(s) refused")
    assert HD + "nokit_1:" in msg and HD + "ebufn_1:" in msg and HD + "inv_1:" not in msg


def test_refusal_exits_non_zero_from_the_shell(tmp_path, lib_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    r = subprocess.run([sys.executable, "-m", "udagecheck.cli", "characterize", "--corner", CORNER,
                        HD + "sdfxtp_1"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"{HD}sdfxtp_1: clock pin CLK; sequential: ff group" in r.stderr
    assert not (tmp_path / "build" / "netlists").exists()


# --- each rule, a cell just inside and one just outside ---------------------------------------

@pytest.mark.parametrize("cell,why", [
    (HD + "inv_1", None),                       # every pin says clock : false
    (HD + "dfxtp_1", "clock pin CLK"),
    (HD + "dlclkp_1", "sequential: statetable group"),
    (HD + "buf_1", None),                       # function (A), as ebufn_1's Z
    (HD + "ebufn_1", "three_state output Z"),
    (HD + "einvp_1", "three_state output Z"),
    (HD + "conb_1", "no input pin"),            # outputs with a function (1, 0) but no input
    (HD + "decap_3", "no output with a function"),
    (HD + "clkbuf_1", None),                    # lpflow_clkbufkapwr_1 without KAPWR
    (HD + "lpflow_isobufsrckapwr_16", "supply pins other than VPWR, VGND, VPB, VNB: KAPWR"),
    (HD + "lpflow_isobufsrc_16", None),
    (HD + "lpflow_lsbuf_lh_isowell_tap_1", "no supply pin VNB"),
    (HD + "fa_1", None),
    (HD + "mux4_1", None),
])
def test_kit_cells_each_rule(lib_path, build, cell, why):
    r = cells.refusals(lib_path, [cell], str(build / "kit"))
    if why is None:
        assert r == {}
    else:
        assert any(why in x for x in r[cell]), r


@pytest.fixture(scope="module")
def inv_outline(lib_path, build):
    o = kit_mod.cell_outlines(lib_path, [HD + "inv_1", HD + "nokit_1"], str(build / "kit"))
    assert list(o) == [HD + "inv_1"]
    return o[HD + "inv_1"]


def changed(outline, pin=None, **kw):
    o = copy.deepcopy(outline)
    if pin is None:
        o.update(kw)
    else:
        next(p for p in o["pins"] if p["name"] == pin).update(kw)
    return o


@pytest.mark.parametrize("change,why", [
    (dict(pin="A", clock=True), ["clock pin A"]),
    (dict(groups=["ff", "leakage_power", "pg_pin", "pin"]), ["sequential: ff group"]),
    (dict(groups=["latch_bank", "pin"]), ["sequential: latch_bank group"]),
    (dict(pin="Y", three_state="(!A)"), ["three_state output Y (three_state (!A))"]),
    (dict(pin="Y", function=None), ["no output with a function"]),
    (dict(pin="A", direction="output", function="1"), ["no input pin"]),   # as conb_1
    (dict(pg_pins=["VGND", "VNB", "VPB", "VPWR", "KAPWR"]), ["supply pins other than VPWR, VGND, VPB, VNB: KAPWR"]),
    (dict(pg_pins=["VGND", "VPB", "VPWR"]), ["no supply pin VNB"]),
    (dict(pin="A", direction="internal"), ["no input pin", "pins neither input nor output: A (internal)"]),
    (dict(groups=["bus", "pin"]), ["bus group"]),
])
def test_one_change_one_reason(inv_outline, change, why):
    """inv_1 as the kit has it passes; one attribute changed gives that rule's reason alone."""
    assert cells.reasons(inv_outline) == []
    assert cells.reasons(changed(inv_outline, **change)) == why


def test_an_output_without_function_beside_one_with(inv_outline):
    o = copy.deepcopy(inv_outline)
    o["pins"].append(dict(o["pins"][1], name="Z", function=None))
    assert cells.reasons(o) == ["output Z without a function"]


@pytest.mark.parametrize("ports,why", [
    (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], None),
    (["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"], "ports other than VPWR, VGND, VPB, VNB and the logic pins: KAPWR"),
    (["A", "VGND", "VPB", "VPWR", "Y"], "no port VNB"),
])
def test_netlist_ports(build, ports, why):
    k = kit_mod.kit(CORNER, [HD + "inv_1"])["cells"][HD + "inv_1"]
    assert cells.port_reasons(ports, k) == ([why] if why else [])


def test_netlist_with_another_port_is_refused_before_simulation(build, monkeypatch):
    cell = HD + "inv_1"
    nl = project.netlist(CORNER, cell)
    nl.parent.mkdir(parents=True, exist_ok=True)
    nl.write_text(f".subckt {cell} A KAPWR VGND VNB VPB VPWR Y\n.ends {cell}\n")
    monkeypatch.setattr(ch, "run_parts", lambda *a, **k: pytest.fail("simulated a refused cell"))
    try:
        with pytest.raises(SystemExit, match=f"{cell}: .*ports other than .*: KAPWR"):
            flow.characterise(CORNER, [cell], workers=1)
        nl.write_text("* no subckt\n")
        with pytest.raises(SystemExit, match=f"{cell}: .*no .subckt {cell}"):
            flow.characterise(CORNER, [cell], workers=1)
    finally:
        nl.unlink()


# --- missing or garbled input -----------------------------------------------------------------

def test_missing_kit_liberty_fails(build, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(project, "kit_liberty", lambda _c: tmp_path / "absent.lib")
    with pytest.raises(kit_mod.KitLibertyError, match="absent.lib: Liberty file not found"):
        flow.characterise(CORNER, [HD + "inv_1"])
    assert cli.main(["characterize", "--corner", CORNER, HD + "inv_1"]) == 1
    assert "absent.lib: Liberty file not found" in capsys.readouterr().err


TWO = (Path(__file__).parent / "cases" / "two.lib").read_text()


@pytest.mark.parametrize("text,why", [
    (TWO[:len(TWO) // 2], "not closed at the end"),
    ("}" + TWO, "closing brace without its group"),
    (TWO + "}\n", "text after the library group"),
    (TWO + "cell (c) { }\n", "text after the library group"),
    (TWO.replace('cell ("b_1")', 'cell ("a_1")'), "cell a_1 is defined twice"),
    (TWO.replace('library ("two")', "library ()"), "not library (NAME)"),
    ("", "no library group"),
])
def test_garbled_liberty_fails(tmp_path, text, why):
    p = tmp_path / "garbled.lib"
    p.write_text(text)
    with pytest.raises(kit_mod.KitLibertyError, match=f"garbled.lib: does not parse as Liberty .*{re.escape(why)}"):
        cells.refusals(str(p), ["a_1"], str(tmp_path / "kit"))


def test_index_and_outline_of_a_small_library(tmp_path):
    p = tmp_path / "two.lib"
    p.write_text(TWO)
    index = kit_mod.read_index(str(p), str(tmp_path / "kit"))
    assert index["library"] == "two" and list(index["cells"]) == ["a_1", "b_1"]
    start, end = index["cells"]["b_1"]
    assert TWO[start:end].startswith('cell ("b_1")') and TWO[start:end].endswith("} }")
    o = kit_mod.cell_outlines(str(p), ["b_1", "a_1", "c_1"], str(tmp_path / "kit"))
    assert list(o) == ["b_1", "a_1"]
    assert o["a_1"]["pins"][0] == {"name": "A", "direction": "input", "function": None,
                                   "three_state": None, "clock": False}
    assert cells.refusals(str(p), ["a_1", "c_1"], str(tmp_path / "kit")) == {
        "a_1": ["no supply pin VPWR, VGND, VPB, VNB"],
        "c_1": ["not a cell of the kit's Liberty two.lib"]}
    (cache,) = (tmp_path / "kit").glob("*.index.json")
    cache.write_text("{ broken")
    with pytest.raises(kit_mod.KitLibertyError, match=cache.name):
        kit_mod.read_index(str(p), str(tmp_path / "kit"))


def test_cut_parse_equals_liberty_parser_filter(tmp_path):
    """read_kit parses the library with the other cells cut out; liberty-parser's own cell filter
    on the whole text gives the same groups."""
    p = tmp_path / "two.lib"
    p.write_text(TWO)
    lib = kit_mod._parse(str(p), ["b_1"], "k-two")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda n: kit_mod._s(n) == "b_1")
    whole = parser.parse_liberty(TWO)
    assert [str(c) for c in lib.get_groups("cell")] == [str(c) for c in whole.get_groups("cell")]
    assert lib["time_unit"] == whole["time_unit"]


# --- parts from the kit, one whole cell end to end, merge -------------------------------------

def test_parts_come_from_the_kits_liberty(build):
    kc = kit_mod.kit(CORNER, [E2E_CELL])["cells"][E2E_CELL]
    assert [(p["name"], p["direction"]) for p in kc["pins"]] == [("A", "input"), ("B", "input"), ("X", "output")]
    assert kc["pins"][2]["function"] == "(A&B)"
    netlist = build / "and2_parts.spice"
    netlist.write_text(f".subckt {E2E_CELL} A B VGND VNB VPB VPWR X\n.ends {E2E_CELL}\n")
    parts = ch.cell_parts(E2E_CELL, kc, str(netlist), "fresh")
    arcs = [a for p in parts for a, _i1, _i2 in p.arcs]
    assert [a.name for a in arcs] == ["A->X:positive_unate:B1", "B->X:positive_unate:A1"]
    assert parts[0].inputs == ["A", "B"] and parts[0].outputs == ["X"]
    assert [pc[0] for pc in parts[0].pincaps] == ["A", "B"]


@pytest.fixture(scope="module")
def e2e(build):
    """and2_1, a cell outside the eight, whole: its netlist extracted into the temporary build,
    every table entry simulated on a clean cache, then its Liberty written."""
    assert shutil.which("signoff"), "signoff is not on PATH: the netlist of a cell outside the eight is extracted by it"
    assert E2E_CELL not in project.CELLS
    assert not project.netlist(CORNER, E2E_CELL).exists()
    committed_build = ROOT / "build" / "liberty"
    before = sorted(committed_build.rglob("*")) if committed_build.exists() else []
    t0 = time.time()
    assert cli.main(["characterize", "--corner", CORNER, "--jobs", "8", E2E_CELL]) == 0
    seconds = time.time() - t0
    after = sorted(committed_build.rglob("*")) if committed_build.exists() else []
    lib = project.BUILD / "liberty" / CORNER / f"{E2E_CELL}.lib"
    print(f"\n{E2E_CELL} end to end: {seconds:.1f} s")
    return {"lib": lib, "text": lib.read_text(), "seconds": seconds, "project": (before, after)}


def test_end_to_end_writes_the_cells_liberty(e2e, build):
    assert project.netlist(CORNER, E2E_CELL).is_file()
    before, after = e2e["project"]
    assert before == after, "the run wrote into the project's build/liberty"
    text = e2e["text"]
    assert str(build) not in text and str(ROOT) not in text, "an absolute path in the written Liberty"
    cell = parse_liberty(text).get_group("cell", E2E_CELL)
    x = cell.get_group("pin", "X")
    assert str(x["function"]).strip('"') == "(A&B)"
    timings = x.get_groups("timing")
    assert [(str(t["related_pin"]).strip('"'), str(t["timing_sense"]).strip('"')) for t in timings] == \
        [("A", "positive_unate"), ("B", "positive_unate")]
    kit_timing = kit_mod.kit(CORNER, [E2E_CELL])["cells"][E2E_CELL]["pins"][2]["timing"]
    study = gridfile.load(E2E_CELL)
    for t, kt in zip(timings, kit_timing):
        grid = study["groups"][f"X:{kt['related_pin']}:{kt['timing_sense']}"]
        for name in kit_mod.TABLES:
            table = t.get_group(name)
            values = table.get_array("values")
            index_1, index_2 = (list(table.get_array(a)[0]) for a in ("index_1", "index_2"))
            assert (index_1, index_2) == (grid["index_1"], grid["index_2"]), name
            assert set(kt["tables"][name]["index_1"]) <= set(index_1), name
            assert values.shape == (len(index_1), len(index_2))
            assert (values[:, -1] > values[:, 0]).all(), f"{name}: the largest load is not the slowest"
    for pin in ("A", "B"):
        assert float(cell.get_group("pin", pin)["capacitance"]) > 0


def test_a_cell_without_a_grid_runs_the_study_first(e2e, build):
    """and2_1 has no frozen grid: the study wrote build/grids/and2_1.json before its tables, probed
    312 thirds of each 7 × 7 kit grid, and the Liberty names it."""
    path = build / "grids" / "and2_1.json"
    assert path.is_file() and gridfile.path(E2E_CELL) == path
    doc = gridfile.load(E2E_CELL)
    print(f"and2_1 study: {doc['counts']}, added "
          f"{[(g['added_1'], g['added_2']) for g in doc['groups'].values()]}")
    assert doc["corners"] == [CORNER] and "udagecheck characterize" in doc["run"]
    assert [g["rounds"] >= 1 for g in doc["groups"].values()] == [True, True]
    # the kit's 7 × 7 grids first: 312 probes each, and more wherever a point was added
    if any(g["added_1"] or g["added_2"] for g in doc["groups"].values()):
        assert doc["counts"]["probes"] > 2 * 312
    else:
        assert doc["counts"]["probes"] == 2 * 312
    assert "Grid: build/grids/and2_1.json, the grid study of" in e2e["text"]


def test_kit_grid_runs_no_study(build, monkeypatch):
    """--kit-grid keeps the kit's index_1 and index_2 and says so; no grid study runs."""
    from udagecheck.studies import grids
    cell = HD + "inv_1"
    def forbidden(*_a, **_k):
        raise AssertionError("the grid study ran under --kit-grid")
    monkeypatch.setattr(grids, "study", forbidden)
    assert cli.main(["characterize", "--corner", CORNER, "--kit-grid", cell]) == 0
    assert not (build / "grids" / "inv_1.json").exists()
    text = (project.BUILD / "liberty" / CORNER / f"{cell}.lib").read_text()
    assert "Grid: the kit's index_1 and index_2 (--kit-grid); no grid study." in text
    kt = kit_mod.kit(CORNER, [cell])["cells"][cell]["pins"][1]["timing"][0]["tables"]["cell_rise"]
    table = parse_liberty(text).get_group("cell", cell).get_group("pin", "Y").get_groups("timing")[0].get_group("cell_rise")
    assert list(table.get_array("index_1")[0]) == kt["index_1"] and list(table.get_array("index_2")[0]) == kt["index_2"]


def library_copy(src_cell, new_cell):
    return (ROOT / project.committed_liberty(CORNER, src_cell)).read_text().replace(src_cell, new_cell)


def test_merge_takes_only_the_eight(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(project, "BUILD", tmp_path)
    kept = sorted(project.CELLS)
    for c in kept:
        built = project.built_liberty(CORNER, c)
        built.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / project.committed_liberty(CORNER, c), built)
    (tmp_path / "liberty" / CORNER / f"{HD}inv_1.lib").write_text(library_copy(kept[0], HD + "inv_1"))
    merged = flow.merge(CORNER, "test").read_text()
    names = [str(c.args[0]).strip('"') for c in parse_liberty(merged).get_groups("cell")]
    assert names == kept
    assert HD + "inv_1" not in merged

    # the committed file of every cell outside the sample (make sample)
    for c in kept:
        if c not in project.SAMPLE:
            project.built_liberty(CORNER, c).unlink()
    merged = flow.merge(CORNER, "test", committed=True).read_text()
    assert [str(c.args[0]).strip('"') for c in parse_liberty(merged).get_groups("cell")] == kept
    assert f", liberty/{CORNER}/{HD}fa_1.lib" in merged

    # a kept cell without its file fails, naming the file
    with pytest.raises(SystemExit, match=f"liberty/{CORNER}/{HD}fa_1.lib.* missing: run 'make lib' first"):
        flow.merge(CORNER, "test")
    project.built_liberty(CORNER, HD + "clkinv_8").unlink()
    with pytest.raises(SystemExit, match=f"liberty/ci/{CORNER}/{HD}clkinv_8.lib missing: run 'make sample' first"):
        flow.merge(CORNER, "test", committed=True)


def test_split_parts_counts_are_summed_and_a_missing_count_fails():
    a = ch.Part("c", "fresh", "n", [], ["A"], ["Y"], [(type("Arc", (), {"name": "a"})(), [0.1], [0.01])])
    b = ch.Part("c", "fresh", "n", [], ["A"], ["Y"], [(type("Arc", (), {"name": "b"})(), [0.1], [0.01])])
    whole = ch.Part("c", "fresh", "n", [], ["A"], ["Y"], a.arcs + b.arcs)
    counts = {"transients": 2, "loads": 1, "hits": 0, "misses": 2}
    results = [{"timing": {"a": 1}, "pincap": {}, "points": {"a": []}, "stats": dict(counts, widenings=3)},
               {"timing": {"b": 2}, "pincap": {}, "points": {"b": []}, "stats": dict(counts, widenings=1)}]
    (merged,) = flow._rejoin([whole], [a, b], results)
    assert merged["stats"] == {"transients": 4, "loads": 2, "hits": 0, "misses": 4, "widenings": 4}
    for key in ("loads", "widenings"):
        broken = [dict(r, stats=dict(r["stats"])) for r in results]
        broken[1]["stats"].pop(key)
        with pytest.raises(KeyError):
            flow._rejoin([whole], [a, b], broken)


# --- grids at every corner, and netlists that changed -------------------------------------------

AGED = project.AGED
INV = HD + "inv_2"
INV_PORTS = "A VGND VNB VPB VPWR Y"


def write_netlist(corner, cell, mark=""):
    """An empty subckt of the cell; a mark adds a resistor, which ngspice reads (a comment it does not)."""
    path = project.netlist(corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = f"R{mark} A Y 1e12\n" if mark else ""
    path.write_text(f"* {cell}\n.subckt {cell} {INV_PORTS}\n{body}.ends {cell}\n")
    return path


def grid_doc(corners, miss=0.5):
    """A grids document of one 7 x 7 group: worst probe `miss` times the bar at every corner."""
    kit = kit_mod.kit(CORNER, [INV])["cells"][INV]["pins"][1]["timing"][0]["tables"]["cell_rise"]
    worst = {"miss_over_bar": miss, "table": "cell_fall", "input_transition": 1.5, "load": 0.2,
             "ngspice_ns": 0.1, "interpolated_ns": 0.1 - miss * 0.05 * 8 / 9 * 0.1}
    return {"generator": "tests/test_any_cell.py", "run": "a fixture", "corners": list(corners),
            "counts": {"probes": 0, "transients": 0, "loads": 0},
            "netlists": {c: gridfile.sha256(project.netlist(c, INV)) for c in corners},
            "groups": {"Y:A:negative_unate": {"index_1": kit["index_1"], "index_2": kit["index_2"],
                                              "added_1": [], "added_2": [], "arcs": 1, "rounds": 1,
                                              "worst": {c: worst for c in corners}}}}


@pytest.fixture
def studies(build, monkeypatch):
    """grids.study replaced by one that records the corners it was asked for."""
    from udagecheck.studies import grids

    class Calls(list):
        miss = 0.5
    calls = Calls()
    def study(cells, corners, workers=None, command="", library_added=None):
        calls.append((list(cells), list(corners)))
        return {c: grid_doc(corners, calls.miss) for c in cells}
    monkeypatch.setattr(grids, "study", study)
    yield calls
    for corner in (CORNER, AGED):
        project.netlist(corner, INV).unlink(missing_ok=True)
    (build / "grids" / "inv_2.json").unlink(missing_ok=True)


def test_a_cell_by_name_is_studied_at_the_other_corner_too(build, studies):
    # U4: its grid file holds the fresh corner only; the aged run studies both on one grid
    write_netlist(CORNER, INV)
    write_netlist(AGED, INV, "aged")
    (build / "grids").mkdir(exist_ok=True)
    (build / "grids" / "inv_2.json").write_text(json.dumps(grid_doc([CORNER])))
    flow.prepare_grids(AGED, [INV], 1, liberty=True)
    print(f"studies asked for: {studies}")
    assert studies == [([INV], [CORNER, AGED])]
    assert gridfile.load(INV)["corners"] == [CORNER, AGED]
    # both corners studied on these netlists: nothing runs again
    flow.prepare_grids(AGED, [INV], 1, liberty=True)
    flow.prepare_grids(CORNER, [INV], 1, liberty=True)
    assert len(studies) == 1
    # a changed fresh netlist: studied again at both corners
    write_netlist(CORNER, INV, "changed")
    flow.prepare_grids(AGED, [INV], 1, liberty=True)
    assert studies[-1] == ([INV], [CORNER, AGED])


def test_a_cell_by_name_left_out_fails_naming_the_group_and_its_error(build, studies, monkeypatch, capsys):
    def forbidden(*_a, **_k):
        raise AssertionError("a left-out cell reached simulation")
    monkeypatch.setattr(ch, "run_parts", forbidden)
    write_netlist(CORNER, INV)
    studies.miss = 1.2
    assert cli.main(["characterize", "--corner", CORNER, INV]) == 1
    err = capsys.readouterr().err
    print(err)
    line = next(l for l in err.splitlines() if l.startswith("udagecheck characterize:"))
    assert f"{INV} left out at {CORNER}" in line and "inv_2 A->Y cell_fall misses" in line
    # the fixture's error: 1.2 x 4.44 % of 100 ps under the direct value
    assert "+5.33 %" in line and "+5.33 ps" in line
    assert not (build / "liberty" / CORNER / f"{INV}.lib").exists()


def test_a_changed_aged_netlist_stops_a_liberty_run_and_no_other(build, monkeypatch):
    # U5: clkinv_8's frozen grid records the aged netlist it was studied on
    cell = HD + "clkinv_8"
    doc = gridfile.load(cell)
    assert gridfile.frozen(cell) and AGED in doc["netlists"], "grids/clkinv_8.json records no aged netlist"
    aged = project.netlist(AGED, cell)
    aged.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "build/netlists" / AGED / f"{cell}.spice", aged)
    assert gridfile.stale(cell, AGED, doc) is None
    # a comment is not what ngspice reads (X2); a dVth is
    with open(aged, "a") as f:
        f.write("* a comment line\n")
    assert gridfile.stale(cell, AGED, doc) is None
    text, n = re.subn(r"^(Vnbti_\S+ \S+ \S+ DC )\S+$", r"\g<1>1.000000e-01", aged.read_text(), count=1, flags=re.M)
    assert n == 1, f"{aged} holds no Vnbti source"
    aged.write_text(text)

    class Reached(Exception):
        pass
    def runner(*_a, **_k):
        raise Reached
    monkeypatch.setattr(ch, "run_parts", runner)
    with pytest.raises(SystemExit) as stopped:
        flow.characterise(AGED, [cell], 1)
    print(stopped.value.code)
    assert str(stopped.value.code).startswith(f"{cell}: {aged} differs from the netlist its grid was studied on")
    assert str(stopped.value.code).endswith(f"run 'make grids' before writing its Liberty at {AGED}")
    # a run that writes no Liberty (the stress-condition study, the golden arcs) goes on
    with pytest.raises(Reached):
        flow.characterise(AGED, [cell], 1, liberty=False)
    aged.unlink()


def test_age_refuses_a_garbled_netlist_without_a_traceback(build):
    # the gate nets of a pfet and an nfet swapped: the cell no longer evaluates to its function
    cell = HD + "inv_4"
    fresh = ROOT / "build/netlists" / CORNER / f"{HD}clkinv_8.spice"
    text = fresh.read_text().replace(HD + "clkinv_8", cell)
    path = project.netlist(CORNER, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("X0 Y A VGND VNB", "X0 Y Y VGND VNB"))
    with pytest.raises(SystemExit) as refused:
        cli.main(["age", "--corner", AGED, "--profile", str(ROOT / "profiles/automotive_125C_10y.toml"), cell])
    message = str(refused.value.code)
    print(message)
    assert message.startswith(f"udagecheck age: {cell}: ") and "\n" not in message
    assert "Traceback" not in message and message.endswith("at A=0")
    assert not project.netlist(AGED, cell).exists()
    path.unlink()


def test_derate_of_cells_all_left_out_fails(build, monkeypatch):
    miss = {"group": "Y:A:negative_unate", "miss_over_bar": 1.2, "table": "cell_fall", "input_transition": 1.5,
            "load": 0.66, "ngspice_ns": 1.0, "interpolated_ns": 0.947, "error_ps": 53.3, "error_pct": 5.33}
    monkeypatch.setattr(gridfile, "left_out", lambda cells, corner: {c: miss for c in cells})
    with pytest.raises(SystemExit, match="every cell named is left out"):
        cli.main(["derate", "--out", str(build / "d.csv"), "--small", str(build / "s.csv"), HD + "clkinv_8"])
    assert not (build / "d.csv").exists()
