"""The timed design and its gates on the merged libraries"""
import re
from pathlib import Path

import pandas as pd
import pytest

from udagecheck import project
from udagecheck.liberty.kit import cell_blocks
from udagecheck.timing import design, opensta, gates, paths, synth

ROOT = Path(__file__).resolve().parent.parent
FRESH_LIB = ROOT / "build/lib" / f"{project.FRESH}.lib"
AGED_LIB = ROOT / "build/lib" / f"{project.AGED}.lib"
DERATE = ROOT / "sta/derate/all.tcl"
MAPPED = ROOT / synth.MAPPED


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def mapped():
    return design.read(MAPPED, synth.TOP, project.kit_liberty(project.FRESH))


@pytest.fixture(scope="module")
def worst(mapped, tmp_path_factory):
    """OpenSTA's worst path to each endpoint on the fresh library, by end port."""
    setting = opensta.Setting(FRESH_LIB, MAPPED, synth.TOP, paths.Boundary().input_transition_ns,
                              paths.Boundary().load_pf)
    out = opensta.run(setting, tmp_path_factory.mktemp("worst"))
    return {t.path.end: t.path for t in opensta.worst_paths(out, mapped)}


def libraries(aged=AGED_LIB):
    return paths.Libraries(FRESH_LIB, aged, DERATE)


# --- the mapped design ------------------------------------------------------------------------

def test_the_mapped_design_holds_each_of_the_eight_cells_and_no_other(mapped):
    print({c: sum(i.cell == c for i in mapped.instances) for c in sorted(mapped.cells())})
    paths.check_cells(mapped)
    fewer = design.Design(mapped.top, mapped.inputs, mapped.outputs,
                          [i for i in mapped.instances if i.cell != "sky130_fd_sc_hd__buf_1"],
                          mapped.functions, mapped.directions)
    with pytest.raises(paths.PathsError, match="missing .*buf_1"):
        paths.check_cells(fewer)
    other = design.Design(mapped.top, mapped.inputs, mapped.outputs,
                          mapped.instances + [design.Instance("x", "sky130_fd_sc_hd__inv_2", {})],
                          mapped.functions, mapped.directions)
    with pytest.raises(paths.PathsError, match="other .*inv_2"):
        paths.check_cells(other)


def with_cheap_inverter(lib: Path, out: Path) -> Path:
    """The merged library with a copy of clkinv_8 named inv_2 at a tenth of its area."""
    text = lib.read_text()
    _name, blocks = cell_blocks(text, str(lib))
    start, end = blocks["sky130_fd_sc_hd__clkinv_8"]
    cell = text[start:end].replace("sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__inv_2")
    cell = re.sub(r"area : ([\d.]+);", lambda m: f"area : {float(m.group(1)) / 10:g};", cell, count=1)
    out.write_text(text[:end] + "\n" + cell + text[end:])
    return out


def mapped_cells(script_text: str, folder: Path) -> set:
    script = folder / "synth.ys"
    script.write_text(script_text)
    synth.run(script, folder / "mapped.v")
    return design.read(folder / "mapped.v", synth.TOP, folder / "lib.lib").cells()


def test_cells_outside_the_eight_never_enter_the_timed_design(tmp_path):
    lib = with_cheap_inverter(FRESH_LIB, tmp_path / "lib.lib")
    script = synth.script(lib, tmp_path / "mapped.v")
    print(script)
    assert "-dont_use sky130_fd_sc_hd__inv_2" in script
    cells = mapped_cells(script, tmp_path)
    assert cells == set(project.CELLS), cells

    # without -dont_use ABC takes the cheaper inverter, so the option is what keeps it out
    plain = re.sub(r" -dont_use \S+", "", script)
    assert "sky130_fd_sc_hd__inv_2" in mapped_cells(plain, tmp_path)


def test_yosys_maps_the_design_onto_the_aged_library_with_all_eight_cells(tmp_path):
    script = synth.script(AGED_LIB, tmp_path / "mapped.v")
    (tmp_path / "synth.ys").write_text(script)
    synth.run(tmp_path / "synth.ys", tmp_path / "mapped.v")
    cells = design.read(tmp_path / "mapped.v", synth.TOP, project.kit_liberty(project.FRESH)).cells()
    print(sorted(cells))
    assert cells == set(project.CELLS)


def test_the_committed_script_and_mapped_netlist_are_what_the_fresh_library_gives(tmp_path):
    assert (ROOT / synth.SCRIPT).read_text() == synth.script(Path("build/lib") / f"{project.FRESH}.lib", synth.MAPPED), \
        "sta/synth.ys differs from what udagecheck/timing/synth.py writes: run 'make mapped' and commit it"
    script = (ROOT / synth.SCRIPT).read_text().replace(f"write_verilog -noattr {synth.MAPPED}",
                                                       f"write_verilog -noattr {tmp_path / 'mapped.v'}")
    (tmp_path / "synth.ys").write_text(script)
    synth.run(tmp_path / "synth.ys", tmp_path / "mapped.v")
    body = lambda p: p.read_text().split("\n", 1)[1]
    assert body(tmp_path / "mapped.v") == body(MAPPED), \
        "sta/mapped.v differs from what sta/synth.ys maps today: run 'make mapped' and commit it"


# --- the gates on runs of the design --------------------------------------------------------------

def one_path(worst, end):
    return {"P": worst[end]}


def test_s2_fails_when_the_aged_run_links_the_fresh_cells_or_doubles_the_shift(mapped, worst, tmp_path):
    cells = mapped.cells()
    fresh = {c: project.netlist(project.FRESH, c) for c in cells}
    aged = {c: project.netlist(project.AGED, c) for c in cells}
    doubled = {}
    for c, netlist in aged.items():
        text = re.sub(r"^(Vnbti_\S+ \S+ \S+ DC )(\S+)$", lambda m: f"{m.group(1)}{2 * float(m.group(2)):.6e}",
                      netlist.read_text(), flags=re.M)
        doubled[c] = tmp_path / netlist.name
        doubled[c].write_text(text)

    verdict = {}
    for label, variant in (("aged", aged), ("fresh cells linked", fresh), ("shift doubled", doubled)):
        table, _runs = paths.study(MAPPED, synth.TOP, libraries(), paths.Boundary(), tmp_path / label.replace(" ", "_"),
                                   variants={"fresh": fresh, "aged": variant}, paths=one_path(worst, "zero"))
        row = gates.verdicts(table).iloc[0]
        print(f"{label}: OpenSTA (b) - (a) {row.ageing_sta_ps:.2f} ps, SPICE aged - fresh {row.ageing_spice_ps:.2f} ps, "
              f"S2 {row.gate_S2}")
        verdict[label] = row.gate_S2
    assert verdict == {"aged": "pass", "fresh cells linked": "miss", "shift doubled": "miss"}


def test_t1_a_path_through_a22oi_2_is_judged_against_its_slowest_vector(worst, tmp_path):
    table, runs = paths.study(MAPPED, synth.TOP, libraries(), paths.Boundary(), tmp_path, paths=one_path(worst, "y"))
    row = gates.verdicts(table).iloc[0]
    fresh = runs[(runs.variant == "fresh") & (runs.out_of_order == "")]
    print(f"{row.description}: {len(fresh)} vectors, {fresh.delay_ps.min():.1f} to {fresh.delay_ps.max():.1f} ps; "
          f"OpenSTA {row.sta_a_ps:.1f} ps")
    assert "a22oi_2" in row.cells
    assert fresh.delay_ps.max() > 1.10 * fresh.delay_ps.min()
    assert row.spice_fresh_ps == fresh.delay_ps.max()
    assert row.gate_a == "pass"
    assert not gates.passes("a", row.sta_a_ps / fresh.delay_ps.min() - 1)


def without_cell(lib: Path, cell: str, out: Path) -> Path:
    text = lib.read_text()
    _name, blocks = cell_blocks(text, str(lib))
    start, end = blocks[cell]
    out.write_text(text[:start] + text[end:])
    return out


def test_t3_a_path_through_a_cell_left_out_of_the_aged_library_is_listed(worst, tmp_path):
    aged = without_cell(AGED_LIB, "sky130_fd_sc_hd__mux2i_1", tmp_path / "aged.lib")
    chosen = {"P6": worst["eq"], "P7": worst["y"], "P8": worst["zero"]}
    table, _runs = paths.study(MAPPED, synth.TOP, libraries(aged), paths.Boundary(), tmp_path / "run", paths=chosen)
    judged = gates.verdicts(table).set_index("path")
    print(judged[["cells", "left_out_aged", "gate_a", "gate_b", "gate_c", "gate_S2"]])
    assert judged.loc["P7", "left_out_aged"] == "sky130_fd_sc_hd__mux2i_1"
    assert list(judged.loc["P7", ["gate_a", "gate_b", "gate_c", "gate_S2"]]) == ["pass", "", "", ""]
    for p in ("P6", "P8"):
        assert list(judged.loc[p, ["gate_a", "gate_b", "gate_c", "gate_S2"]]) == ["pass"] * 4


@pytest.mark.xfail(strict=True, reason="one scalar per class and input edge: at 1.5 ns and 0.0005 pF clkinv's "
                   "-fall D of 1.07332 is -18.7 % off the aged/fresh ratio of its output rise (1.320), and its "
                   "-rise D of 0.99917 is +49.2 % off that of its output fall (0.670), sta/derate/clkinv.tcl")
@pytest.mark.parametrize("out_rising", [True, False], ids=["output rise", "output fall"])
def test_a_one_stage_path_at_a_slow_input_and_a_light_load_is_derated_within_10_percent(tmp_path, out_rising):
    """clkinv_8 alone at the table's slowest input transition into its lightest load."""
    source = ROOT / "tests/cases/paths/one_clkinv.v"
    boundary = paths.Boundary(input_transition_ns=1.5, load_pf=0.0005)
    netlist = design.read(source, "one_clkinv", project.kit_liberty(project.FRESH))
    setting = opensta.Setting(FRESH_LIB, source, "one_clkinv", boundary.input_transition_ns, boundary.load_pf,
                              both_edges=True)
    path = next(t.path for t in opensta.worst_paths(opensta.run(setting, tmp_path / "worst"), netlist)
                if t.path.end_rising == out_rising)
    table, _runs = paths.study(source, "one_clkinv", libraries(), boundary, tmp_path / "run", paths={"P": path})
    row = gates.verdicts(table).iloc[0]
    print(f"{row.description}: aged SPICE {row.spice_aged_ps:.1f} ps, (b) {row.sta_b_ps:.1f} ps, "
          f"(c) {row.sta_c_ps:.1f} ps, error (b) {row.err_b:+.2%}, error (c) {row.err_c:+.2%}")
    assert row.gate_b == "pass"
    assert row.gate_c == "pass"


def test_the_command_fails_when_a_path_misses_a_gate(tmp_path, capsys):
    # the fresh library as (b): OpenSTA sees no ageing while SPICE ages every path
    code = paths.main(["--aged", str(FRESH_LIB), "--folder", str(tmp_path / "run"), "--out", str(tmp_path / "paths.md")])
    err = capsys.readouterr().err
    print(err[-2000:])
    assert code == 1
    assert "gate S2" in err
    report = (tmp_path / "paths.md").read_text()
    assert "| S2 |" in report and "misses" in report
    judged = pd.read_csv(tmp_path / "paths.csv", comment="#")
    assert (judged.gate_S2 == "miss").any()


@pytest.mark.xfail(strict=True, reason="design review P1: with s[0] at B2 and its inverse at A2 of one a22oi_2, "
                   "the worst path to y cannot reach the slowest side state that the table holds; "
                   "+10.3 % fresh and +11.0 % aged (run of 2026-12-21)")
def test_p1_a_select_decoded_mux_is_timed_within_10_percent(tmp_path):
    source = ROOT / "tests/cases/paths/select_mux.v"
    script = synth.script(Path("build/lib") / f"{project.FRESH}.lib", tmp_path / "mapped.v", source)
    (tmp_path / "synth.ys").write_text(script)
    synth.run(tmp_path / "synth.ys", tmp_path / "mapped.v")
    netlist = design.read(tmp_path / "mapped.v", synth.TOP, project.kit_liberty(project.FRESH))
    setting = opensta.Setting(FRESH_LIB, tmp_path / "mapped.v", synth.TOP, paths.Boundary().input_transition_ns,
                              paths.Boundary().load_pf)
    to_y = next(t.path for t in opensta.worst_paths(opensta.run(setting, tmp_path / "worst"), netlist)
                if t.path.end == "y")
    table, _runs = paths.study(tmp_path / "mapped.v", synth.TOP, libraries(), paths.Boundary(), tmp_path / "run",
                               paths={"P": to_y})
    row = gates.verdicts(table).iloc[0]
    print(f"{row.description}: error (a) {row.err_a:+.2%}, error (b) {row.err_b:+.2%}")
    assert (row.gate_a, row.gate_b) == ("pass", "pass")


def test_p2_the_path_step_against_the_tables_step(mapped, worst, tmp_path, monkeypatch):
    from udagecheck.engine.procedures import edge as edge_mod
    from udagecheck.engine.procedures import path as path_procedure
    from udagecheck.timing.sensitise import vectors

    # the carry path to sum[3], its first vector, at the path step and at the tables' step
    carry = worst["sum[3]"]
    first = {"P": vectors(mapped, carry)[:1]}
    variants = {"fresh": {c: project.netlist(project.FRESH, c) for c in mapped.cells()}}
    runs = {}
    for label, step in (("path", path_procedure.STEP), ("tables", edge_mod.STEP)):
        monkeypatch.setattr(path_procedure, "STEP", step)
        runs[label] = paths.spice_runs(mapped, {"P": carry}, first, variants, paths.Boundary(), tmp_path / label)
    crossings = {k: [float(x) for x in r.crossings_ps.iloc[0].split()] for k, r in runs.items()}
    moved = max(abs(a - b) for a, b in zip(crossings["path"], crossings["tables"]))
    print(f"{carry.name}: crossings {crossings['path']} ps at the path step, largest move {moved:.3f} ps")
    assert moved <= 0.1


def test_a_path_without_a_sensitising_vector_is_false_and_runs_nothing(tmp_path):
    from udagecheck.timing.sensitise import Path as TimingPath
    from udagecheck.timing.sensitise import Stage

    # tiny.v: b 0 → 1 lowers _01_ only when a = 1, and then _00_ = 0 holds _02_ at 1
    nand2, clkinv = "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkinv_8"
    blocked = TimingPath("b", True, (Stage("_2_", nand2, "B", "Y", "_01_", False),
                                     Stage("_1_", nand2, "B", "Y", "_02_", True),
                                     Stage("_3_", clkinv, "A", "Y", "y", False)), "y")
    table, runs = paths.study(ROOT / "tests/cases/paths_unit/tiny.v", "tiny", libraries(), paths.Boundary(), tmp_path,
                              paths={"B": blocked})
    row = gates.verdicts(table).iloc[0]
    print(f"{row.description}: false: {row.false}; {len(runs)} runs")
    assert row.false == "no vector switches every net of the path"
    assert runs.empty and not row.judged_a and not row.judged_b


# --- the order check ----------------------------------------------------------------------------

@pytest.mark.parametrize("onset_ps, order", [
    (89.9, ""),
    (90.0, "out crosses 10.0 ps before s and 0.0 ps before s starts to move"),
    (90.1, "out crosses 10.0 ps before s and 0.1 ps before s starts to move"),
])
def test_a_stage_may_cross_before_its_input_but_not_before_its_onset(onset_ps, order):
    # s crosses 50 % at 100 ps and out at 90 ps, a negative stage delay
    times = [0.0, 100e-12, 90e-12]
    onsets = [-50e-12, onset_ps * 1e-12]
    found = paths.in_order(times, onsets, ["in", "s", "out"])
    print(f"onset of s at {onset_ps} ps: {found or 'in order'}")
    assert found == order


def test_a_first_stage_before_the_start_port_starts_to_move_is_out_of_order():
    found = paths.in_order([0.0, -50.1e-12, 40e-12], [-50e-12, 20e-12], ["in", "s", "out"])
    print(found)
    assert found == "s crosses 50.1 ps before in and 0.1 ps before in starts to move"
