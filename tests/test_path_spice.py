"""Timed paths in ngspice and OpenSTA"""
import re
import subprocess
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import ngspice
from udagecheck.timing import design, opensta, paths, gates
from udagecheck.timing.sensitise import Path as TimingPath
from udagecheck.timing.sensitise import Stage, Vector, vectors

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/paths"
HAND = CASES / "inv_nor3.sp"
FAST = paths.Boundary()
SLOW = paths.Boundary(input_transition_ns=0.3)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def libraries() -> paths.Libraries:
    lib = project.BUILD / "lib"
    return paths.Libraries(lib / f"{project.FRESH}.lib", lib / f"{project.AGED}.lib", Path("sta/derate/all.tcl"))


def read(top: str) -> design.Design:
    return design.read(CASES / f"{top}.v", top, project.kit_liberty(project.CORNERS[project.FRESH][0]))


def chain(found: design.Design, start: str, rising: bool, stages: list) -> TimingPath:
    """The path from `start` through `stages` ((instance, input pin, output rising), ...)."""
    out = []
    for name, pin, out_rising in stages:
        instance = found.instance(name)
        out_pin = next(p for p, d in found.directions[instance.cell].items() if d == "output")
        out.append(Stage(name, instance.cell, pin, out_pin, instance.pins[out_pin], out_rising))
    return TimingPath(start, rising, tuple(out), out[-1].out_net)


def inv_nor3(found: design.Design, rising: bool) -> TimingPath:
    return chain(found, "in", rising, [("u1", "A", not rising), ("u2", "A", rising)])


def fresh(found: design.Design) -> dict:
    return {"fresh": {c: project.netlist(project.FRESH, c) for c in found.cells()}}


def setting(top: str, boundary: paths.Boundary) -> opensta.Setting:
    return opensta.Setting(libraries().fresh, CASES / f"{top}.v", top, boundary.input_transition_ns, boundary.load_pf)


# --- one path against a hand-written deck -----------------------------------------------------

def hand_delays(folder: Path, boundary: paths.Boundary) -> dict:
    """ps from in to out at the thresholds, both edges in one transient: in on straight ramps
    whose 20-80 % time is the input transition, as the kit's normalized_driver_waveform is."""
    header = kit_mod.kit(project.FRESH)["header"]
    _kit, process, vdd, temp, _variant = project.CORNERS[project.FRESH]
    share = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    ramp = boundary.input_transition_ns * 1e-9 / share
    rise_start, fall_start = 100e-12, 1100e-12
    # the build's netlists where they lie, no copies: the models include files such as all.spice by
    # a relative path, which ngspice looks for in its working folder first
    includes = [f".include {project.netlist(project.FRESH, c).resolve()}"
                for c in ("sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_4")]
    deck = folder / "hand_inv_nor3.sp"
    deck.write_text(HAND.read_text().split("\n", 1)[1].format(
        models=project.models(), process=process, includes="\n".join(includes), temp=temp, vdd=vdd,
        rise_start=f"{rise_start:.6e}", rise_end=f"{rise_start + ramp:.6e}", fall_start=f"{fall_start:.6e}",
        fall_end=f"{fall_start + ramp:.6e}", load=f"{boundary.load_pf * 1e-12:.6e}", stop=f"{2 * fall_start:.6e}",
        **{f"v_{side}_{edge}": f"{header[f'{side}put_threshold_pct_{edge}'] / 100 * vdd:.6g}"
           for side in ("in", "out") for edge in ("rise", "fall")}))
    r = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    found = dict(re.findall(r"^delay_(rise|fall)\s*=\s*(\S+)", r.stdout, re.M))
    assert r.returncode == 0 and set(found) == {"rise", "fall"}, \
        f"{deck}: not every delay measured\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
    return {edge: float(v) * 1e12 for edge, v in found.items()}


def test_path_delay_against_a_hand_deck(tmp_path):
    found = read("inv_nor3")
    timed = {edge: inv_nor3(found, edge == "rise") for edge in ("rise", "fall")}
    path_vectors = {edge: vectors(found, p) for edge, p in timed.items()}
    assert all([v.side for v in vs] == [(("b", 0), ("c", 0))] for vs in path_vectors.values())

    # one worker: both edges on one model load
    print("inv_nor3: in → clkinv_8 → nor3_4 → out, both edges in the product's path runs")
    runs = paths.spice_runs(found, timed, path_vectors, fresh(found), FAST, tmp_path / "product", workers=1)
    product = runs.set_index("path").delay_ps
    assert (runs.out_of_order == "").all()

    print("the same in a hand-written deck")
    hand = hand_delays(tmp_path, FAST)
    for edge in ("rise", "fall"):
        print(f"  in {edge}: product {product[edge]:.3f} ps, hand {hand[edge]:.3f} ps, "
              f"error {product[edge] / hand[edge] - 1:+.3%}")
        assert product[edge] == pytest.approx(hand[edge], rel=0.005), f"in {edge}: off by more than 0.5 %"


# --- T7: graph-based slews from quiet side inputs ---------------------------------------------

def inv_nor3_inv(found: design.Design) -> TimingPath:
    return chain(found, "in", True, [("u1", "A", False), ("u2", "A", True), ("u3", "A", False)])


def test_t7_case_analysis_drops_the_slew_of_the_quiet_side_pins(tmp_path):
    found = read("inv_nor3_inv")
    path = inv_nor3_inv(found)
    timed = paths.time_paths(found, setting("inv_nor3_inv", SLOW), {"case": (path, {"b": 0, "c": 0}),
                                                                     "plain": (path, {})}, tmp_path)
    case, plain = timed["case"].slews_ns[1], timed["plain"].slews_ns[1]
    print(f"nor3_4 output rise slew at {SLOW.input_transition_ns} ns on every input: "
          f"plain {plain * 1e3:.1f} ps, under case analysis {case * 1e3:.1f} ps; arrival plain "
          f"{timed['plain'].arrival_ns * 1e3:.1f} ps, under case analysis {timed['case'].arrival_ns * 1e3:.1f} ps")
    assert plain > case
    assert timed["plain"].arrival_ns > timed["case"].arrival_ns


def test_t7_case_analysis_within_the_limit_of_spice(tmp_path):
    found = read("inv_nor3_inv")
    table, runs = paths.study(CASES / "inv_nor3_inv.v", "inv_nor3_inv", libraries(), SLOW, tmp_path,
                              paths={"T7": inv_nor3_inv(found)})
    row = table.set_index("path").loc["T7"]
    case = row.sta_a_ps / row.spice_fresh_ps - 1
    plain = row.plain_a_ps / row.spice_fresh_ps - 1
    print(f"T7: SPICE {row.spice_fresh_ps:.1f} ps over {len(runs[runs.variant == 'fresh'])} vector(s); "
          f"OpenSTA under case analysis {row.sta_a_ps:.1f} ps ({case:+.2%}), plain {row.plain_a_ps:.1f} ps ({plain:+.2%})")
    assert row.false == "" and row.judged_a
    assert abs(case) <= gates.LIMIT_FRESH


# --- T8: a false path, its data edge first ----------------------------------------------------

def test_t8_select_behind_a_slow_chain_is_false(tmp_path):
    found = read("select_chain")
    path = chain(found, "s", True, [("u1", "A", True), ("u2", "A", True), ("u3", "A", True), ("u4", "S", False)])
    table, runs = paths.study(CASES / "select_chain.v", "select_chain", libraries(), FAST, tmp_path,
                              paths={"T8": path})
    row = table.set_index("path").loc["T8"]
    mine = runs[runs.path == "T8"]
    print(f"T8: {len(mine)} runs; false: {row.false}")
    print(mine[["variant", "vector", "side", "delay_ps", "out_of_order", "crossings_ps"]].to_string(index=False))
    assert re.search(r"y crosses [0-9.]+ ps before s3", row.false)
    assert not row.judged_a and not row.judged_b
    assert set(mine.variant) == {"fresh", "aged"} and (mine.out_of_order != "").all()


# --- P3: a stage whose output crosses before its input ----------------------------------------

def test_p3_a_slow_edge_into_a_strong_driver_is_judged(tmp_path):
    # buf_1 rises slowly into four clkinv_8 and the C input of nor3_4, whose Y carries only the
    # output load, so Y falls through its threshold before s rises through its own
    found = read("negative_stage")
    path = chain(found, "in", True, [("u1", "A", True), ("u2", "C", False)])
    table, runs = paths.study(CASES / "negative_stage.v", "negative_stage", libraries(), FAST, tmp_path,
                              paths={"P3": path})
    row = table.set_index("path").loc["P3"]
    mine = runs[runs.path == "P3"]
    stage = mine.crossings_ps.map(lambda c: float(c.split()[2]) - float(c.split()[1]))
    print(f"P3: {len(mine)} runs; false: {row.false or 'no'}")
    print(mine.assign(stage_ps=stage)[["variant", "delay_ps", "stage_ps", "out_of_order", "crossings_ps"]]
          .to_string(index=False))
    assert set(mine.variant) == {"fresh", "aged"} and (stage < 0).all()
    assert row.false == "" and row.judged_a and row.judged_b


# --- what must fail ---------------------------------------------------------------------------

def test_a_vector_that_blocks_the_path_fails(tmp_path):
    found = read("inv_nor3")
    path = inv_nor3(found, True)
    # b = 1 holds nor3_4's Y low: out never rises
    blocked = {"blocked": [Vector((("b", 1), ("c", 0)), 1)]}
    print("inv_nor3 with b = 1: out must not be timed")
    with pytest.raises(ngspice.SpiceError, match=r"output out\b") as failure:
        paths.spice_runs(found, {"blocked": path}, blocked, fresh(found), FAST, tmp_path, workers=1)
    print(str(failure.value).splitlines()[0])


@pytest.mark.parametrize("b, found_path", [(0, True), (1, False)])
def test_opensta_must_find_the_path_under_its_case(tmp_path, b, found_path):
    found = read("inv_nor3")
    path = inv_nor3(found, True)
    query = {"case": (path, {"b": b, "c": 0})}
    print(f"inv_nor3 under case analysis b = {b}")
    if found_path:
        assert paths.time_paths(found, setting("inv_nor3", FAST), query, tmp_path)["case"].path == path
    else:
        with pytest.raises(opensta.StaError, match="found no path"):
            paths.time_paths(found, setting("inv_nor3", FAST), query, tmp_path)
