"""Transistor shares and the dominant pMOS of an arc (udagecheck/findings/dominant.py) against
hand-written decks and a small run with PBTI, and reports/dominant.csv against the merged libraries."""
import dataclasses
import re
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from udagecheck import flow, project
from udagecheck.liberty import kit as kit_mod
from udagecheck.aging import aged_netlist
from udagecheck.engine.procedures import shifted
from udagecheck.findings import dominant, page

ROOT = Path(__file__).resolve().parent.parent
NOR3 = "sky130_fd_sc_hd__nor3_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
PROFILE = "profiles/automotive_125C_10y.toml"
NO_PBTI = "tests/cases/profiles/no_pbti.toml"
DECK = ROOT / "tests/cases/dominant/nor3_4_a_fall.sp"
# nor3_4's logical pMOS as its extracted netlist holds them: the A pMOS at VPWR, the B pMOS in the
# middle of the stack, the C pMOS at Y
FINGERS = {"X0": ("A", ["X0", "X4", "X14", "X23"]), "X2": ("B", ["X2", "X13", "X19", "X21"]),
           "X1": ("C", ["X1", "X5", "X6", "X8"])}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("larger", ["X0", "X1"])
@pytest.mark.parametrize("order", [("X0", "X1"), ("X1", "X0")])
def test_the_largest_change_is_picked_in_both_orders(order, larger):
    # the pMOS at VPWR (X0) against the one nearest the output (X1), each listed first and each the larger
    values = {n: (12.3 if n == larger else 6.7) for n in order}
    chosen = order[dominant.pick([values[n] for n in order])]
    print(f"listed {order}, {larger} larger: picked {chosen}")
    assert chosen == larger


def test_the_size_of_a_change_counts_not_its_sign():
    assert dominant.pick([-3.0, 2.0]) == 0
    assert dominant.pick([2.0, -3.0]) == 1


def test_no_change_or_a_garbled_one_fails():
    with pytest.raises(dominant.DominantError, match="no pMOS"):
        dominant.pick([])
    with pytest.raises(dominant.DominantError, match="finite"):
        dominant.pick([1.0, float("nan")])


def test_the_csv_columns_are_the_page_readers():
    fields = [f.name for f in dataclasses.fields(dominant.Share)]
    print(",".join(fields))
    assert fields == list(page.DOMINANT_COLUMNS)
    assert fields[8:10] == ["kind", "transistor"] and "pmos" not in fields
    assert page.DOMINANT_COLUMNS["kind"] == tuple(dominant.KINDS.values()) == ("pMOS", "nMOS")


def pmos_of(netlist: Path) -> list:
    return [t for t in dominant.logical_transistors(netlist) if t.kind == "pfet"]


def test_logical_pmos_of_nor3_4():
    found = {p.name: (p.gate, list(p.devices)) for p in pmos_of(project.netlist(project.AGED, NOR3))}
    print(found)
    assert found == FINGERS


def test_settings_shift_only_the_named_pmos():
    s = dominant.settings(pmos_of(project.netlist(project.AGED, NOR3)), {"X1"})
    named = {f"Vnbti_{d}" for d in FINGERS["X1"][1]}
    print(sorted(n for n, v in s.items() if v > 0))
    assert {n for n, v in s.items() if v > 0} == named
    assert len(s) == 12 and all(v == 0 for n, v in s.items() if n not in named)


def aged(tmp_path, cell: str, profile: str = PROFILE) -> Path:
    """The cell's fresh netlist aged into tmp_path under `profile`."""
    out = tmp_path / f"{cell}.spice"
    flow.age_netlist(cell, profile, project.netlist(project.FRESH, cell), out)
    return out


def test_logical_transistors_and_settings_of_both_kinds(tmp_path):
    transistors = dominant.logical_transistors(aged(tmp_path, NOR3))
    found = {(t.kind, t.name): (t.gate, len(t.devices)) for t in transistors}
    print(found)
    assert [t.kind for t in transistors] == ["pfet"] * 3 + ["nfet"] * 3
    assert {t.gate for t in transistors if t.kind == "nfet"} == {"A", "B", "C"}
    nmos = next(t for t in transistors if t.kind == "nfet" and t.gate == "A")
    s = dominant.settings(transistors, {nmos.name})
    print(sorted(n for n, v in s.items() if v > 0))
    assert {n for n, v in s.items() if v > 0} == {f"Vpbti_{d}" for d in nmos.devices}
    assert len(s) == 24 and sum(n.startswith("Vpbti_") for n in s) == 12


def test_alter_lines_name_both_kinds_sorted_in_any_order(monkeypatch):
    monkeypatch.setattr(shifted.timing, "lines", lambda *args: (["tran 1p 2n"], 2e-9))
    given = {"Vpbti_X3": 5.3e-3, "Vnbti_X1": 0.0, "Vnbti_X0": 4.4e-2}
    lines = [shifted.Shifted(dict(order)).lines(None, [], [], None, None, 1.0)[0]
             for order in (given.items(), reversed(given.items()))]
    print(*lines[0], sep="\n")
    assert lines[0] == lines[1] == ["alter @v.xdut.vnbti_x0[dc] = 4.400000e-02",
                                    "alter @v.xdut.vnbti_x1[dc] = 0.000000e+00",
                                    "alter @v.xdut.vpbti_x3[dc] = 5.300000e-03", "tran 1p 2n"]


def test_a_netlist_without_records_or_with_unequal_sources_fails(tmp_path):
    text = project.netlist(project.AGED, NOR3).read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(l for l in text.splitlines() if "(logical" not in l) + "\n")
    with pytest.raises(aged_netlist.AgingError, match="no pfet record"):
        dominant.logical_transistors(bare)
    moved = tmp_path / "moved.spice"
    moved.write_text(re.sub(r"^(Vnbti_X5 \S+ \S+ DC) \S+$", r"\1 5.0e-02", text, flags=re.M))
    with pytest.raises(aged_netlist.AgingError, match="X5 differs"):
        dominant.logical_transistors(moved)
    with pytest.raises(dominant.DominantError, match="absent"):
        dominant.logical_transistors(tmp_path / "absent.spice")


def test_a_netlist_whose_profile_differs_on_pbti_fails(tmp_path):
    # an NBTI-only netlist whose header names a profile with PBTI was aged under an older profile
    text = (ROOT / "tests/cases/aged/clkinv_8.nbti_only.spice").read_text()
    path = tmp_path / "clkinv_8.spice"
    path.write_text(text.replace(f"* Profile {NO_PBTI},", f"* Profile {PROFILE},", 1))
    transistors = dominant.logical_transistors(path)
    with pytest.raises(dominant.DominantError, match="holds no nMOS shifts, but its profile") as e:
        dominant.check_pbti(path, transistors)
    print(e.value)
    path.write_text(text)
    dominant.check_pbti(path, transistors)


# --- a second simulation: each pMOS shifted alone in a copy of the cell, one deck of this file ----

def hand_netlist(netlist: Path, out: Path, name: str, shifted: set[str] | None) -> Path:
    """A copy of the aged netlist as subckt nor3_4_NAME, every aging source of the transistors not
    in `shifted` at 0 V (with None every source as the netlist holds it)."""
    keep = {d for n in shifted for d in FINGERS[n][1]} if shifted is not None else None
    lines = []
    for line in netlist.read_text().splitlines():
        f = line.split()
        device = f[0].split("_", 1)[1] if f and f[0].startswith(("Vnbti_", "Vpbti_")) else None
        if device and keep is not None and device not in keep:
            line = " ".join(f[:4] + ["0"])
        elif f[:2] == [".subckt", NOR3]:
            line = " ".join([".subckt", f"nor3_4_{name}"] + f[2:])
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def hand_delays(netlist: Path, folder: Path, runs: dict, slew_ns: float, load_pf: float) -> dict:
    """ps from A at 50 % to each copy's Y at 50 %, every copy of the cell in one deck and one
    transient: A on a straight ramp whose 20-80 % time is the input transition."""
    ramp = slew_ns * 1e-9 / 0.6
    # names of this file's own: the kit's model library includes files such as all.spice by a
    # relative path, which ngspice looks for in its working folder first
    includes = [f".include {hand_netlist(netlist, folder / f'hand_{n}.spice', n, s)}" for n, s in runs.items()]
    instances = [f"X{n} A B C VGND VNB VPB VPWR Y_{n} nor3_4_{n}\nC{n} Y_{n} 0 {load_pf * 1e-12:.6e}" for n in runs]
    measures = [f".meas tran delay_{n} TRIG v(A) VAL=0.9 FALL=1 TARG v(Y_{n}) VAL=0.9 RISE=1" for n in runs]
    deck = folder / "hand_deck.sp"
    deck.write_text(DECK.read_text().split("\n", 1)[1].format(
        models=project.models(), includes="\n".join(includes), ramp_end=f"{100e-12 + ramp:.6e}",
        instances="\n".join(instances), measures="\n".join(measures)))
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    found = dict(re.findall(r"^delay_(\w+)\s*=\s*(\S+)", r.stdout, re.M))
    assert r.returncode == 0 and set(found) == {n.lower() for n in runs}, \
        f"{deck}: not every delay measured\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
    return {n: float(found[n.lower()]) * 1e12 for n in runs}


def test_nor3_4_a_to_y_shares_against_hand_decks(tmp_path):
    # every transistor of both kinds shifted in "all", none in "none"
    netlist = pbti_netlist(tmp_path, NOR3)
    product = dominant.shares([NOR3], workers=1, only={NOR3: [("Y", "A", "negative_unate")]},
                              netlists={NOR3: netlist})
    rise = product[(product["edge"] == "rise") & (product["kind"] == "pMOS")].set_index("transistor")
    slew, load = rise["slew_ns"].iloc[0], rise["load_pf"].iloc[0]
    print(f"nor3_4 A->Y output rise at {slew} ns, {load} pF: product shares {rise['share'].round(4).to_dict()}")
    assert rise["side"].iloc[0] == "A 1→0, B=0, C=0"

    runs = {"none": set(), "all": None, **{n: {n} for n in FINGERS}}
    delays = hand_delays(netlist, tmp_path, runs, slew, load)
    full = delays["all"] - delays["none"]
    for n in FINGERS:
        hand = (delays[n] - delays["none"]) / full
        print(f"  {n} (gate {FINGERS[n][0]}): hand share {hand:.4f}, product {rise.loc[n, 'share']:.4f}")
        assert rise.loc[n, "share"] == pytest.approx(hand, abs=0.01), f"{n}: share off by more than 1 point"
    # the pMOS at VPWR leads when A switches
    assert rise["dominant"].idxmax() == "X0" and max(delays[n] for n in FINGERS) == delays["X0"]


# --- a small run with PBTI: nand2_1 A->Y, each transistor of both kinds shifted alone ----------------

def pbti_netlist(tmp_path, cell: str) -> Path:
    """The cell's aged netlist under build/netlists/ when it is aged by PBTI, else one aged into tmp_path."""
    built = project.netlist(project.AGED, cell)
    if built.is_file() and "\nVpbti_" in built.read_text():
        return built
    return aged(tmp_path, cell)


def one_group(tmp_path, netlist: Path) -> pd.DataFrame:
    frame = dominant.shares([NAND2], workers=1, only={NAND2: [("Y", "A", "negative_unate")]},
                            netlists={NAND2: netlist})
    for r in frame.itertuples():
        print(f"  {r.edge} {r.kind} {r.transistor} (gate {r.gate}, {r.dvth_mv:.3f} mV): change {r.change_ps:.3f} ps "
              f"of {r.full_change_ps:.3f} ps, share {r.share:.4f}{', dominant' if r.dominant else ''}")
    return frame


def test_nand2_1_shares_of_both_kinds(tmp_path):
    netlist = pbti_netlist(tmp_path, NAND2)
    print(f"nand2_1 A->Y from {netlist.name}, {PROFILE}")
    frame = one_group(tmp_path, netlist)
    assert list(frame.columns) == [f.name for f in dataclasses.fields(dominant.Share)]
    for edge, rows in frame.groupby("edge"):
        kinds = dict(zip(rows["transistor"], rows["kind"]))
        assert kinds == {"X0": "pMOS", "X3": "pMOS", "X1": "nMOS", "X2": "nMOS"}, kinds

        # the dominant pMOS is the pMOS of the largest |change|, never an nMOS
        pmos = rows[rows["kind"] == "pMOS"]
        assert rows["dominant"].sum() == 1
        assert rows.loc[rows["dominant"], "transistor"].item() == pmos["transistor"].iloc[
            dominant.pick(list(pmos["change_ps"]))]

        # shares over the change with every transistor of both kinds shifted
        full = rows["aged_ps"] - rows["unshifted_ps"]
        assert (rows["full_change_ps"] == full).all()
        assert rows["share"].to_numpy() == pytest.approx((rows["change_ps"] / full).to_numpy(), rel=1e-12)
        assert (rows.loc[rows["kind"] == "nMOS", "change_ps"].abs() > 0).all(), f"{edge}: an nMOS shift moves nothing"

    # the file reads back with the page's checks
    out = tmp_path / "dominant.csv"
    dominant.write(frame, out, "Generated by tests/test_dominant.py; run none.")
    head, table = page.read_csv(out, page.DOMINANT_COLUMNS, "run the test again")
    print(head)
    assert len(table) == 8


def test_nand2_1_without_pbti_gives_pmos_rows_only(tmp_path):
    netlist = aged(tmp_path, NAND2, NO_PBTI)
    print(f"nand2_1 A->Y from {netlist.name}, {NO_PBTI}")
    frame = one_group(tmp_path, netlist)
    assert list(frame.columns) == [f.name for f in dataclasses.fields(dominant.Share)]
    assert set(frame["kind"]) == {"pMOS"} and sorted(frame["transistor"].unique()) == ["X0", "X3"]
    assert list(frame.groupby("edge")["dominant"].sum()) == [1, 1]


# --- the committed report ---------------------------------------------------------------------

def committed() -> pd.DataFrame:
    return page.read_csv(ROOT / "reports/dominant.csv", page.DOMINANT_COLUMNS, "run 'make reports'")[1]


def test_committed_report_holds_the_aged_tables_middle_entries():
    """No simulation: each row's delay with every pMOS shifted is the aged library's entry, and the
    one with none shifted the fresh library's, at the middle entry of its group."""
    from udagecheck.findings import derate
    frame = committed()
    cells = [f"sky130_fd_sc_hd__{c}" for c in frame["cell"].unique()]
    k = kit_mod.kit(project.FRESH, cells)
    tables = {corner: derate.load_library(project.BUILD / "lib" / f"{corner}.lib", cells)
              for corner in (project.FRESH, project.AGED)}
    checked = 0
    for (cell, pin, related, sense, edge), rows in frame.groupby(["cell", "pin", "related_pin", "timing_sense", "edge"]):
        full = f"sky130_fd_sc_hd__{cell}"
        groups = [t for t in next(p for p in k["cells"][full]["pins"] if p["name"] == pin)["timing"]]
        g = next(i for i, t in enumerate(groups) if (t["related_pin"], t["timing_sense"]) == (related, sense))
        for corner, column, tolerance in ((project.AGED, "aged_ps", 0.005), (project.FRESH, "unshifted_ps", 0.01)):
            t = tables[corner][full]["timing"][pin][g][f"cell_{edge}"]
            i, j = len(t["index_1"]) // 2, len(t["index_2"]) // 2
            assert (t["index_1"][i], t["index_2"][j]) == pytest.approx((rows["slew_ns"].iloc[0], rows["load_pf"].iloc[0]))
            assert rows[column].iloc[0] == pytest.approx(t["values"][i][j] * 1e3, abs=tolerance), \
                f"reports/dominant.csv {cell} {related}->{pin} {edge}: {column} is not the {corner} table's middle entry: run 'make reports'"
        checked += 1
    print(f"{checked} arcs and edges held to the merged libraries")
    assert checked == frame.groupby(["cell", "pin", "related_pin", "timing_sense", "edge"]).ngroups > 0


def test_committed_report_names_the_stack_ends_as_dominant():
    """nor3_4: the A pMOS (at VPWR) leads A->Y's output rise, the C pMOS (at Y) leads C->Y's."""
    frame = committed().query("cell == 'nor3_4' and edge == 'rise' and dominant")
    lead = dict(zip(frame["related_pin"], frame["transistor"]))
    print(lead)
    assert lead["A"] == "X0" and lead["C"] == "X1"
