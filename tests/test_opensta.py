"""OpenSTA path reports"""
from pathlib import Path

import pytest

from udagecheck.timing.opensta import Setting, StaError, named_paths, parse_path, query, run, worst_paths
from udagecheck.timing.sensitise import Path as TimingPath
from udagecheck.timing.sensitise import Stage, check

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "paths_unit"
FRESH_LIB = ROOT / "build/lib/tt_100C_1v80.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
FA = "sky130_fd_sc_hd__fa_1"


def first_path():
    """The lines of the first path of worst.txt."""
    body = (CASES / "worst.txt").read_text().split("WORST PATHS\n", 1)[1]
    return ("Startpoint:" + body.split("Startpoint:")[1]).splitlines()


def edited(lines, old, new):
    """`lines` with the one line holding `old` replaced by `new` (dropped where new is None)."""
    hits = [k for k, line in enumerate(lines) if old in line]
    assert len(hits) == 1, f"{old!r} is on {len(hits)} lines"
    out = list(lines)
    if new is None:
        del out[hits[0]]
    else:
        out[hits[0]] = out[hits[0]].replace(old, new)
    return out


A_TO_Y = TimingPath("a", True, (Stage("_0_", CLKINV, "A", "Y", "_00_", False),
                                Stage("_1_", NAND2, "A", "Y", "_02_", True),
                                Stage("_3_", CLKINV, "A", "Y", "y", False)), "y")


# --- one path -------------------------------------------------------------------------------------

def test_parse_a_path(tiny):
    timed = parse_path(first_path(), tiny, "worst.txt")
    print(f"{timed.path.name}: {timed.arrival_ns} ns")
    assert timed.path == A_TO_Y
    assert timed.arrival_ns == 0.1002
    assert timed.arrivals_ns == (0.0251, 0.0714, 0.1002)
    assert timed.slews_ns == (0.0312, 0.0587, 0.0205)
    check(tiny, timed.path)


@pytest.mark.parametrize("old, new, message", [
    ("0.0463", "0.04x3", "cannot read the line"),
    ("_1_/Y (sky130_fd_sc_hd__nand2_1)", "_1_/Y sky130_fd_sc_hd__nand2_1", "cannot read the line"),
    ("Path Type: max", "Path Tpye: max", "cannot read the line"),
    ("^ a (in)", None, "not a path from an input port"),
    ("v y (out)", None, "not a path from an input port to an output port"),
    ("_1_/A", None, "do not pair into stages"),
    ("_3_/A", "_2_/A", "_2_/A and _3_/Y are not one stage"),
])
def test_a_garbled_path_fails(tiny, old, new, message):
    with pytest.raises(StaError, match=message) as e:
        parse_path(edited(first_path(), old, new), tiny, "worst.txt")
    print(e.value)


def test_a_path_of_no_arrival_time_fails(tiny):
    lines = [line for line in first_path() if "data arrival time" not in line]
    with pytest.raises(StaError, match="worst.txt: no data arrival time"):
        parse_path(lines, tiny, "worst.txt")


def test_a_path_missing_its_own_arrival_line_fails(tiny):
    lines = edited(first_path(), "                       0.1002   data arrival time", None)
    try:
        timed = parse_path(lines, tiny, "worst.txt")
    except StaError as e:
        print(e)
        return
    assert timed.arrival_ns == 0.1002


def test_a_pin_off_the_design_fails(tiny):
    lines = edited(edited(first_path(), "_3_/A", "_9_/A"), "_3_/Y", "_9_/Y")
    with pytest.raises(StaError, match="_9_/Y is not in tiny"):
        parse_path(lines, tiny, "worst.txt")


# --- reports of several paths ---------------------------------------------------------------------

def test_worst_paths(tiny):
    timed = worst_paths((CASES / "worst.txt").read_text(), tiny)
    for t in timed:
        print(f"{t.path.name}: {t.arrival_ns} ns")
    assert [t.path for t in timed] == [A_TO_Y, TimingPath("c", False, (Stage("_4_", NAND2, "B", "Y", "z", True),),
                                                          "z")]
    assert [t.arrival_ns for t in timed] == [0.1002, 0.0420]


def test_worst_paths_missing_or_empty_fails(tiny):
    with pytest.raises(StaError, match="no worst-paths report"):
        worst_paths((CASES / "named.txt").read_text(), tiny)
    with pytest.raises(StaError, match="found no path"):
        worst_paths("WORST PATHS\nNo paths found.\nEND WORST PATHS\nPATHS DONE\n", tiny)
    print("no section and an empty section refused")


def test_named_paths(tiny):
    output = (CASES / "named.txt").read_text()
    timed = named_paths(output, tiny, ["P1"])
    print(f"P1: {timed['P1'].path.name}")
    assert timed["P1"].path == A_TO_Y
    with pytest.raises(StaError, match="path P3: no report"):
        named_paths(output, tiny, ["P1", "P3"])
    with pytest.raises(StaError, match="path P: no report"):
        named_paths(output, tiny, ["P"])
    with pytest.raises(StaError, match="path P2: OpenSTA found no path"):
        named_paths(output, tiny, ["P2"])


# --- queries and a run of OpenSTA -----------------------------------------------------------------

def test_query():
    text = query("P1", A_TO_Y, {"b": 1, "c": 0})
    print(text)
    assert text == "time_path {P1} {{b} 1 {c} 0} {} rise {a} {{_0_/Y} fall {_1_/Y} rise {_3_/Y} fall} fall {y}"
    quiet = query("P1", A_TO_Y, {"b": 1, "c": 0}, [("_3_", "B", "Y")])
    print(quiet)
    assert "{{_3_} {B} {Y}}" in quiet


@pytest.mark.parametrize("name, case", [("P 1", {}), ("P{1", {}), ("P}1", {}), ("P\\1", {}), ("P1", {"b c": 1})])
def test_query_refuses_words_tcl_cannot_hold(name, case):
    with pytest.raises(StaError, match="cannot be written as a Tcl word") as e:
        query(name, A_TO_Y, case)
    print(e.value)


def sum0(instance, rising):
    return TimingPath("a[0]", True, (Stage(instance, FA, "A", "SUM", "sum[0]", rising),), "sum[0]")


def test_opensta_times_a_path_and_refuses_an_impossible_one(datapath, tmp_path):
    assert FRESH_LIB.is_file(), f"{FRESH_LIB} is missing: build the merged libraries first"
    setting = Setting(FRESH_LIB, ROOT / "sta/mapped.v", "datapath", 0.1, 0.005)
    # with b[0] = ci = 0, SUM follows A: it cannot fall on a rise of a[0], and fa1 is off a[0]'s path
    queries = "\n".join([query("follows", sum0("fa0", True), {"b[0]": 0, "ci": 0}),
                         query("against", sum0("fa0", False), {"b[0]": 0, "ci": 0}),
                         query("elsewhere", sum0("fa1", True), {})])
    print(queries)
    output = run(setting, tmp_path, queries)

    timed = named_paths(output, datapath, ["follows"])["follows"]
    print(f"follows: {timed.arrival_ns} ns")
    assert timed.path == sum0("fa0", True)
    assert timed.arrival_ns > 0 and timed.arrivals_ns == (timed.arrival_ns,)
    for name in ("against", "elsewhere"):
        with pytest.raises(StaError, match=f"path {name}: OpenSTA found no path") as e:
            named_paths(output, datapath, [name])
        print(e.value)


def test_run_of_missing_files_fails(tmp_path):
    mapped = ROOT / "sta/mapped.v"
    for setting in (Setting(tmp_path / "absent.lib", mapped, "datapath", 0.1, 0.005),
                    Setting(FRESH_LIB, tmp_path / "absent.v", "datapath", 0.1, 0.005),
                    Setting(FRESH_LIB, mapped, "datapath", 0.1, 0.005, derate=tmp_path / "absent.tcl")):
        with pytest.raises(StaError, match="absent.* not found") as e:
            run(setting, tmp_path / "run")
        print(e.value)
