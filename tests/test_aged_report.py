"""The aged report"""
import hashlib
import json
from pathlib import Path

import pytest
from PIL import Image

from udagecheck import project
from udagecheck.reports import aged as aged_mod

NOR = "sky130_fd_sc_hd__nor3_4"
INV = "sky130_fd_sc_hd__clkinv_8"


def item(cell, corner, kind, arc, edge, point, table_ps, ngspice_ps, status="pass"):
    name = f"{cell}/{corner}/{kind}/{arc}/{edge}" + (f"/{point}" if point else "")
    return {"name": name, "status": status, "text": "", "gate": True, "table_ps": table_ps, "ngspice_ps": ngspice_ps}


# Three between points per corner, one grid point, one bend and a capacitance item; their errors:
#   fresh: 101 vs 100 (+1 ps, +1 %); 48 vs 50 (-2 ps, -4 %); 206 vs 200 (+6 ps, +3 %)
#   aged:  99 vs 90 (+9 ps, +10 %); 60 vs 60 (0); 118 vs 120 (-2 ps, -1.667 %)
FRESH_ITEMS = [item(NOR, project.FRESH, "delay", "A-Y", "fall", "between", 101.0, [100.0, 100.0]),
               item(NOR, project.FRESH, "slew", "A-Y", "fall", "between", 48.0, [50.0, 50.0]),
               item(INV, project.FRESH, "delay", "A-Y", "rise", "between", 206.0, [150.0, 200.0])]
AGED_ITEMS = [item(NOR, project.AGED, "delay", "A-Y", "fall", "between", 99.0, [90.0, 90.0]),
              item(NOR, project.AGED, "slew", "A-Y", "fall", "between", 60.0, [60.0, 60.0]),
              item(INV, project.AGED, "delay", "A-Y", "rise", "between", 118.0, [120.0, 120.0], "fail")]
ASIDE = [item(INV, project.AGED, "delay", "A-Y", "rise", None, 50.0, [50.0, 50.0]),
         item(INV, project.AGED, "slew", "A-Y", "rise", "bend1", 70.0, [71.0, 71.0]),
         {"name": f"{INV}/{project.FRESH}/capacitance/A", "status": "pass", "text": "capacitance is 9 fF"}]


def signoff(tmp_path, items=None, checks=None, text=None) -> Path:
    """report.json in tmp_path (the cwd), with both libraries written and named in its inputs."""
    inputs = {}
    for corner in project.LIBRARY_CORNERS:
        lib = tmp_path / "build/lib" / f"{corner}.lib"
        lib.parent.mkdir(parents=True, exist_ok=True)
        ageing = "" if corner == project.FRESH else (" * Aged under the profile p.toml (sha256 ab), stress_condition "
                                                    "gate_low; NBTI: every pMOS; PBTI: none in the profile.\n")
        lib.write_bytes(f"/*\n{ageing} */\nlibrary ({corner}) {{ }}\n".encode())
        inputs[f"build/lib/{corner}.lib"] = hashlib.sha256(lib.read_bytes()).hexdigest()
    checks = {"arcs": {"status": "pass", "items": items}} if checks is None else checks
    data = {"version": "1.6c", "verdict": "PARTIAL", "inputs": inputs, "checks": checks}
    p = tmp_path / "report.json"
    p.write_text(text if text is not None else json.dumps(data))
    return p


@pytest.fixture
def here(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(project, "run_identity", lambda cmd: f"DATE, commit C, '{cmd}'")
    return tmp_path


def points(path):
    return aged_mod.table_points(path, json.loads(path.read_text()))


def test_figures_against_a_hand_calculation(here):
    print("figures of three between points per corner")
    frame, others = points(signoff(here, FRESH_ITEMS + AGED_ITEMS + ASIDE))
    assert frame["point"].value_counts().to_dict() == {"between": 6, "grid": 1, "bend": 1}
    assert others == {"capacitance": 1}
    f = aged_mod.corner_figures(frame[frame["point"] == "between"], ["corner"])
    fresh, aged = f.loc[project.FRESH], f.loc[project.AGED]
    assert fresh["points"] == 3 and aged["points"] == 3
    assert fresh["median_abs_ps"] == pytest.approx(2.0) and fresh["median_abs_pct"] == pytest.approx(3.0)
    assert fresh["largest_abs_ps"] == pytest.approx(6.0) and fresh["largest_abs_pct"] == pytest.approx(4.0)
    assert fresh["largest_item"] == FRESH_ITEMS[1]["name"]
    assert fresh["largest_item_ps"] == pytest.approx(-2.0) and fresh["largest_item_pct"] == pytest.approx(-4.0)
    assert aged["median_abs_ps"] == pytest.approx(2.0) and aged["median_abs_pct"] == pytest.approx(100 * 2 / 120)
    assert aged["largest_abs_ps"] == pytest.approx(9.0) and aged["largest_abs_pct"] == pytest.approx(10.0)
    assert aged["largest_item"] == AGED_ITEMS[0]["name"] and aged["largest_item_ps"] == pytest.approx(9.0)
    assert fresh["signoff_failed"] == 0 and aged["signoff_failed"] == 1


def test_slowest_side_state_in_both_orders(here):
    for ngspice_ps in ([150.0, 200.0], [200.0, 150.0]):
        print(f"side states {ngspice_ps}: error against 200 ps")
        items = [{**FRESH_ITEMS[2], "ngspice_ps": ngspice_ps}, *AGED_ITEMS]
        frame, _ = points(signoff(here, items))
        row = frame.iloc[0]
        assert row["ngspice_ps"] == 200.0 and row["error_ps"] == pytest.approx(6.0)
        assert row["error_pct"] == pytest.approx(3.0)


def test_largest_first_and_last(here):
    # -4 % (48 vs 50) against +3 % (206 vs 200) and +1 %: the larger magnitude wins wherever it stands
    for order in (FRESH_ITEMS[1:2] + FRESH_ITEMS[::2], FRESH_ITEMS[::2] + FRESH_ITEMS[1:2]):
        print("largest at", "first" if order[0] is FRESH_ITEMS[1] else "last")
        frame, _ = points(signoff(here, order + AGED_ITEMS))
        f = aged_mod.corner_figures(frame[frame["point"] == "between"], ["corner"]).loc[project.FRESH]
        assert f["largest_item"] == FRESH_ITEMS[1]["name"] and f["largest_item_pct"] == pytest.approx(-4.0)
    # +3 % against +1 %, both orders, the larger positive
    for order in (FRESH_ITEMS[2:0:-2], FRESH_ITEMS[::2]):
        print("+3 % against +1 %, the +3 % at", "first" if order[0] is FRESH_ITEMS[2] else "last")
        frame, _ = points(signoff(here, order + AGED_ITEMS))
        f = aged_mod.corner_figures(frame[frame["point"] == "between"], ["corner"]).loc[project.FRESH]
        assert f["largest_item"] == FRESH_ITEMS[2]["name"] and f["largest_item_ps"] == pytest.approx(6.0)


def test_failing_inputs(here):
    good = FRESH_ITEMS + AGED_ITEMS
    no_table = {k: v for k, v in FRESH_ITEMS[0].items() if k != "table_ps"}
    cases = [
        ("missing", None, "report.json is missing"),
        ("not JSON", {"text": "{not json"}, "report.json is not JSON"),
        ("no arcs check", {"checks": {"logic": {"items": []}}}, "holds no arcs check"),
        ("arcs without items", {"items": []}, "the arcs check holds no items"),
        ("a name that does not parse",
         {"items": good + [{**FRESH_ITEMS[0], "name": f"{NOR}/{project.FRESH}/delay/A-Y"}]},
         "does not parse as CELL/CORNER/KIND/ARC/EDGE"),
        ("a delay item with no table_ps", {"items": [no_table] + good}, "has table_ps None, not a finite number"),
        ("table_ps not a number", {"items": [{**FRESH_ITEMS[0], "table_ps": "101"}] + good}, "not a finite number"),
        ("ngspice_ps empty", {"items": [{**FRESH_ITEMS[0], "ngspice_ps": []}] + good}, "has ngspice_ps \\[\\]"),
        ("no between item at the aged corner", {"items": FRESH_ITEMS + ASIDE[:2]},
         f"holds no between item at {project.AGED}"),
    ]
    for what, kwargs, says in cases:
        print("refuses:", what)
        p = Path("report.json")
        if kwargs is None:
            p.unlink(missing_ok=True)
        else:
            signoff(here, **kwargs)
        with pytest.raises(SystemExit, match=says) as e:
            aged_mod.main(["--signoff-report", "report.json", "--out", "reports/aged.md"])
        assert "report.json" in str(e.value) and "\n" not in str(e.value)
    p = signoff(here, good)
    p.write_text(p.read_text().replace("[100.0, 100.0]", "[NaN, 100.0]", 1))
    print("refuses: ngspice_ps NaN")
    with pytest.raises(SystemExit, match="has ngspice_ps nan, not a finite number"):
        aged_mod.main(["--signoff-report", "report.json", "--out", "reports/aged.md"])
    assert not Path("reports/aged.md").exists()


def test_a_changed_library_is_refused(here):
    print("refuses: a library changed since signoff judged it")
    signoff(here, FRESH_ITEMS + AGED_ITEMS)
    Path(f"build/lib/{project.AGED}.lib").write_text("library (other) { }\n")
    with pytest.raises(SystemExit, match=f"judged build/lib/{project.AGED}.lib of sha256 .*: run signoff again"):
        aged_mod.main(["--signoff-report", "report.json", "--out", "reports/aged.md"])


def test_report_names_the_run_and_writes_the_figures(here):
    print("the report and its two PNGs")
    signoff(here, FRESH_ITEMS + AGED_ITEMS + ASIDE)
    assert aged_mod.main(["--signoff-report", "report.json", "--out", "reports/aged.md"]) == 0
    text = Path("reports/aged.md").read_text()
    assert "| report | report.json |" in text and "| signoff version | 1.6c |" in text
    assert "| verdict | PARTIAL |" in text
    assert ("The aged library: profile p.toml (sha256 ab), stress_condition gate_low; NBTI: every pMOS; "
            "PBTI: none in the profile.") in text
    for corner in project.LIBRARY_CORNERS:
        sha = hashlib.sha256(Path(f"build/lib/{corner}.lib").read_bytes()).hexdigest()
        assert f"| sha256 of build/lib/{corner}.lib | {sha} |" in text
    assert ("Run (text and figures): DATE, commit C, 'python -m udagecheck.reports.aged "
            "--signoff-report report.json --out reports/aged.md'.") in text
    assert "The 1 grid items and 1 bend items were left aside, and so were 1 capacitance items" in text
    assert "| its error, % | -4.00 | +10.00 |" in text
    for kind in aged_mod.KINDS:
        png = Path(f"reports/aged_{kind}_hist.png")
        assert f"]({png.name})" in text and 0 < png.stat().st_size < 100_000
        meta = Image.open(png).text
        assert meta["Software"] == aged_mod.GENERATOR and "DATE, commit C" in meta["Description"]
        assert "report.json (signoff 1.6c" in meta["Description"]


def test_histogram_bins_at_the_edges(here):
    print("bins: open below -5 %, on the edges, open at or above +5 %")
    items = [item(NOR, project.FRESH, "delay", "A-Y", "fall", "between", t, [100.0, 100.0])
             for t in (90.0, 95.0, 100.0, 104.999, 105.0, 120.0)] + AGED_ITEMS
    frame, _ = points(signoff(here, items))
    drawn = aged_mod.histogram(frame[frame["point"] == "between"], "delay", here / "h.png", "footer")
    counts = drawn[project.FRESH][NOR]
    assert len(counts) == len(aged_mod.EDGES_PCT) + 1
    assert counts[0] == 1 and counts[1] == 1 and counts[11] == 1 and counts[20] == 1 and counts[21] == 2
    assert sum(drawn[project.AGED][INV]) == 1 and sum(drawn[project.AGED][NOR]) == 1
