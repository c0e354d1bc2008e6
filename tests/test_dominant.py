"""The dominant pMOS of an arc (udagecheck/findings/dominant.py) against hand-written decks, and
reports/dominant.csv against the merged libraries."""
import re
import subprocess
from pathlib import Path

import pandas as pd
import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.aging import aged_netlist
from udagecheck.findings import dominant, page

ROOT = Path(__file__).resolve().parent.parent
NOR3 = "sky130_fd_sc_hd__nor3_4"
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


def test_logical_pmos_of_nor3_4():
    found = {p.name: (p.gate, list(p.devices)) for p in dominant.logical_pmos(project.netlist(project.AGED, NOR3))}
    print(found)
    assert found == FINGERS


def test_settings_shift_only_the_named_pmos():
    pmos = dominant.logical_pmos(project.netlist(project.AGED, NOR3))
    s = dominant.settings(pmos, {"X1"})
    assert {d for d, v in s.items() if v > 0} == set(FINGERS["X1"][1])
    assert len(s) == 12 and all(v == 0 for d, v in s.items() if d not in FINGERS["X1"][1])


def test_a_netlist_without_records_or_with_unequal_sources_fails(tmp_path):
    text = project.netlist(project.AGED, NOR3).read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(l for l in text.splitlines() if "(logical" not in l) + "\n")
    with pytest.raises(aged_netlist.AgingError, match="no pfet record"):
        dominant.logical_pmos(bare)
    moved = tmp_path / "moved.spice"
    moved.write_text(re.sub(r"^(Vnbti_X5 \S+ \S+ DC) \S+$", r"\1 5.0e-02", text, flags=re.M))
    with pytest.raises(aged_netlist.AgingError, match="X5 differs"):
        dominant.logical_pmos(moved)
    with pytest.raises(dominant.DominantError, match="absent"):
        dominant.logical_pmos(tmp_path / "absent.spice")


# --- a second simulation: each pMOS shifted alone in a copy of the cell, one deck of this file ----

def hand_netlist(out: Path, name: str, shifted: set[str]) -> Path:
    """A copy of the aged netlist as subckt nor3_4_NAME, every Vnbti source of the other pMOS at 0 V."""
    keep = {d for n in shifted for d in FINGERS[n][1]}
    lines = []
    for line in project.netlist(project.AGED, NOR3).read_text().splitlines():
        f = line.split()
        if f and f[0].startswith("Vnbti_") and f[0].removeprefix("Vnbti_") not in keep:
            line = " ".join(f[:4] + ["0"])
        elif f[:2] == [".subckt", NOR3]:
            line = " ".join([".subckt", f"nor3_4_{name}"] + f[2:])
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def hand_delays(folder: Path, runs: dict, slew_ns: float, load_pf: float) -> dict:
    """ps from A at 50 % to each copy's Y at 50 %, every copy of the cell in one deck and one
    transient: A on a straight ramp whose 20-80 % time is the input transition."""
    ramp = slew_ns * 1e-9 / 0.6
    # names of this file's own: the kit's model library includes files such as all.spice by a
    # relative path, which ngspice looks for in its working folder first
    includes = [f".include {hand_netlist(folder / f'hand_{n}.spice', n, s)}" for n, s in runs.items()]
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
    product = dominant.shares([NOR3], workers=1, only={NOR3: [("Y", "A", "negative_unate")]})
    rise = product[product["edge"] == "rise"].set_index("pmos")
    slew, load = rise["slew_ns"].iloc[0], rise["load_pf"].iloc[0]
    print(f"nor3_4 A->Y output rise at {slew} ns, {load} pF: product shares {rise['share'].round(4).to_dict()}")
    assert rise["side"].iloc[0] == "A 1→0, B=0, C=0"

    runs = {"none": set(), "all": set(FINGERS), **{n: {n} for n in FINGERS}}
    delays = hand_delays(tmp_path, runs, slew, load)
    full = delays["all"] - delays["none"]
    for n in FINGERS:
        hand = (delays[n] - delays["none"]) / full
        print(f"  {n} (gate {FINGERS[n][0]}): hand share {hand:.4f}, product {rise.loc[n, 'share']:.4f}")
        assert rise.loc[n, "share"] == pytest.approx(hand, abs=0.01), f"{n}: share off by more than 1 point"
    # the pMOS at VPWR leads when A switches
    assert rise["dominant"].idxmax() == "X0" and max(delays[n] for n in FINGERS) == delays["X0"]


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
    lead = dict(zip(frame["related_pin"], frame["pmos"]))
    print(lead)
    assert lead["A"] == "X0" and lead["C"] == "X1"
