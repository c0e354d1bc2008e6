"""Switch-level stress of the eight cells; every duty compared with its closed form, written out."""
import os
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.profile import load
from udagecheck.liberty import kit as kit_mod
from udagecheck.aging import netlist as nl, stress

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "tt_100C_1v80"
INV = {"pins": [{"name": "A", "direction": "input"},
                {"name": "Y", "direction": "output", "function": "(!A)"}]}


@pytest.fixture(scope="module")
def kit():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set: it must name the folder holding sky130A"
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        return kit_mod.kit(CORNER)


def cell(name):
    path = ROOT / project.netlist(CORNER, f"sky130_fd_sc_hd__{name}")
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run 'make' (signoff extract) first"
    return nl.parse(path, f"sky130_fd_sc_hd__{name}")


def records(kit, name, p):
    full = f"sky130_fd_sc_hd__{name}"
    return {r.name: r for r in stress.pmos_stress(cell(name), kit["cells"][full], p)}


@pytest.mark.parametrize("name", [c.removeprefix("sky130_fd_sc_hd__") for c in project.CELLS])
def test_every_cell_evaluates_to_its_liberty_function(kit, name):
    rows = stress.truth_table(cell(name), kit["cells"][f"sky130_fd_sc_hd__{name}"])
    inputs = [p["name"] for p in kit["cells"][f"sky130_fd_sc_hd__{name}"]["pins"]
              if p["direction"] == "input"]
    assert len(rows) == 2 ** len(inputs)


def test_inner_nodes_resolve(kit):
    """fa_1's a_76_199 is !COUT and drives the SUM stage; mux2i_1's a_283_205 is !S."""
    for v, values in stress.truth_table(cell("fa_1"), kit["cells"]["sky130_fd_sc_hd__fa_1"]):
        assert values["a_76_199"] == str(1 - int(values["COUT"])), v
    for v, values in stress.truth_table(cell("mux2i_1"), kit["cells"]["sky130_fd_sc_hd__mux2i_1"]):
        assert values["a_283_205"] == str(1 - v[2]), v


@pytest.mark.parametrize("p", [0.5, 0.9])
def test_clkinv_8_duty_is_one_minus_p(kit, p):
    (r,) = records(kit, "clkinv_8", {"A": p}).values()
    assert (r.gate, r.source, r.drain, len(r.fingers)) == ("A", "VPWR", "Y", 12)
    assert r.p_gate_low == r.duty("gate_low") == pytest.approx(1 - p, abs=1e-12)
    assert r.duty("gate_low_channel_high") == pytest.approx(1 - p, abs=1e-12)


# nor3_4: X0 (A, VPWR–a_27_297), X2 (B, a_27_297–a_449_297), X1 (C, a_449_297–Y).
# gate_low_channel_high, written out per vector:
#   A: A = 0 puts a_27_297 at VPWR                         → 1 − pA
#   C: its channel is Y, which is 1 only at A = B = C = 0    → (1 − pA)(1 − pB)(1 − pC)
#   B: A = 0: a_27_297 at 1 → stressed; A = 1, C = 0: joined to Y = 0 → not;
#      A = 1, C = 1: a_27_297 and a_449_297 undriven (Z) → stressed (pessimistic)
#                                                          → (1 − pB)(1 − pA + pA·pC)
NOR3 = {  # p: {name: (gate_low, gate_low_channel_high, channel undriven)}
    0.5: {"X0": (0.5, 0.5, 0.0), "X2": (0.5, 0.375, 0.125), "X1": (0.5, 0.125, 0.0)},
    0.9: {"X0": (0.1, 0.1, 0.0), "X2": (0.1, 0.091, 0.081), "X1": (0.1, 0.001, 0.0)},
}


@pytest.mark.parametrize("p", [0.5, 0.9])
def test_nor3_4_stack_duties(kit, p):
    rs = records(kit, "nor3_4", {"A": p, "B": p, "C": p})
    assert {n: (r.gate, r.source, r.drain) for n, r in rs.items()} == {
        "X0": ("A", "VPWR", "a_27_297"), "X2": ("B", "a_27_297", "a_449_297"),
        "X1": ("C", "a_449_297", "Y")}
    for n, (low, high, undriven) in NOR3[p].items():
        r = rs[n]
        assert r.duty("gate_low") == pytest.approx(low, abs=1e-12), n
        assert r.duty("gate_low_channel_high") == pytest.approx(high, abs=1e-12), n
        assert r.p_gate_low_channel_unknown == pytest.approx(undriven, abs=1e-12), n


def test_nor3_4_unequal_probabilities_catch_a_swapped_pin(kit):
    pa, pb, pc = 0.2, 0.7, 0.4
    rs = records(kit, "nor3_4", {"A": pa, "B": pb, "C": pc})
    got = {n: (r.duty_gate_low, r.duty_gate_low_channel_high) for n, r in rs.items()}
    # A: 0.8, 0.8; B: 0.3, 0.3·(0.8 + 0.2·0.4) = 0.264; C: 0.6, 0.8·0.3·0.6 = 0.144
    assert got["X0"] == pytest.approx((0.8, 0.8), abs=1e-12)
    assert got["X2"] == pytest.approx((0.3, 0.264), abs=1e-12)
    assert got["X1"] == pytest.approx((0.6, 0.144), abs=1e-12)


@pytest.mark.parametrize("p, cout, two", [(0.5, 0.5, 0.375), (0.9, 0.972, 0.243)])
def test_fa_1_sum_stage_pmos_on_a_76_199(kit, p, cout, two):
    """X24 (gate a_76_199 = !COUT, a_738_413–a_995_47): P(gate low) = P(COUT = 1) = p²(3 − 2p).
    Its channel is 0 at A = B = CIN = 1 (a_738_413 cut from VPWR, a_995_47 = !SUM = 0), so
    gate_low_channel_high is P(exactly two inputs at 1) = 3p²(1 − p). X25 drives COUT from VPWR."""
    rs = records(kit, "fa_1", {"A": p, "B": p, "CIN": p})
    x24, x25 = rs["X24"], rs["X25"]
    assert (x24.gate, x24.source, x24.drain) == ("a_76_199", "a_738_413", "a_995_47")
    assert x24.p_gate_low == pytest.approx(p * p * (3 - 2 * p), abs=1e-12) == cout
    assert x24.duty("gate_low_channel_high") == pytest.approx(3 * p * p * (1 - p), abs=1e-12)
    assert x24.duty("gate_low_channel_high") == pytest.approx(two, abs=1e-12)
    assert x25.duty("gate_low") == x25.duty("gate_low_channel_high") == pytest.approx(cout, abs=1e-12)


def records_of(profile):
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        kc = kit_mod.kit(CORNER)["cells"]["sky130_fd_sc_hd__clkinv_8"]
        return stress.pmos_stress(cell("clkinv_8"), kc, profile)


def test_profile_gives_p_per_pin():
    profile = load(ROOT / "profiles/automotive_125C_10y_p09.toml")
    (r,) = records_of(profile)
    assert r.duty(profile.stress_condition) == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(stress.StressError, match="stress_condition"):
        r.duty("gate_high")


def test_probabilities_must_name_every_input_and_no_other(kit):
    kc = kit["cells"]["sky130_fd_sc_hd__nor3_4"]
    with pytest.raises(stress.StressError, match="missing for C.*given for D"):
        stress.pmos_stress(cell("nor3_4"), kc, {"A": 0.5, "B": 0.5, "D": 0.5})
    with pytest.raises(stress.StressError, match=r"p\(B\) = 1.5"):
        stress.pmos_stress(cell("nor3_4"), kc, {"A": 0.5, "B": 1.5, "C": 0.5})


def test_rewired_nfet_fails_naming_output_and_vector(kit, tmp_path):
    text = (ROOT / project.netlist(CORNER, "sky130_fd_sc_hd__nor3_4")).read_text()
    assert "X11 VGND B Y " in text
    path = tmp_path / "nor3_4.spice"
    path.write_text(text.replace("X11 VGND B Y ", "X11 VGND VPWR Y "))
    with pytest.raises(stress.StressError) as e:
        stress.truth_table(nl.parse(path), kit["cells"]["sky130_fd_sc_hd__nor3_4"])
    msg = str(e.value)
    assert "output Y is X, its function (!A&!B&!C) gives 1, at A=0 B=0 C=0" in msg, msg
    assert msg.count("output Y") == 1, msg


FLOATING = (CASES / "floating.spice").read_text().split("\n", 1)[1]


@pytest.mark.parametrize("gate, value", [("nfloat", "Z"), ("f", "X")])
def test_pmos_gate_at_x_or_z_fails_naming_the_device(gate, value):
    with pytest.raises(stress.StressError, match=f"pMOS X2 gate {gate} is {value} at A=0"):
        stress.pmos_stress(nl.parse_text(FLOATING.format(gate=gate)), INV, {"A": 0.5})


def test_unknown_device_rule():
    """f is a fight (X); a device gated by f may or may not conduct."""
    s = nl.parse_text((CASES / "fight.spice").read_text())
    v = stress.evaluate(s, {})
    # Y: surely 1, possibly 0 → X; m: only possibly 1 → X; z: no path at all → Z
    assert (v["f"], v["Y"], v["m"], v["z"]) == ("X", "X", "X", "Z")


def test_no_pfet_gives_no_records():
    """An nMOS pass device Y = A: the function holds, nothing ages by NBTI: an empty list."""
    s = nl.parse_text(""".subckt p A VGND VNB VPB VPWR Y
X0 A VPWR Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
""")
    buf = {"pins": [INV["pins"][0], {**INV["pins"][1], "function": "A"}]}
    assert stress.pmos_stress(s, buf, {"A": 0.5}) == []
    with pytest.raises(stress.StressError, match="output Y is 0, its function"):
        stress.pmos_stress(s, INV, {"A": 0.5})


def test_resistor_joins_and_a_source_is_refused():
    text = (CASES / "resistor.spice").read_text()
    (r,) = stress.pmos_stress(nl.parse_text(text), INV, {"A": 0.25})
    assert r.duty("gate_low_channel_high") == pytest.approx(0.75, abs=1e-12)
    with pytest.raises(stress.StressError, match="V0 has no switch-level meaning"):
        stress.pmos_stress(nl.parse_text(text.replace("R0", "V0")), INV, {"A": 0.5})


# --- nMOS (PBTI): the pMOS senses turned over ---------------------------------------------------

def nmos(kit, name, p):
    full = f"sky130_fd_sc_hd__{name}"
    return {r.name: r for r in stress.nmos_stress(cell(name), kit["cells"][full], p)}


@pytest.mark.parametrize("p", [0.5, 0.9])
def test_clkinv_8_nmos_duty_is_p(kit, p):
    (r,) = nmos(kit, "clkinv_8", {"A": p}).values()
    print(f"clkinv_8 nMOS {r.name} at p(A) = {p}: P(gate high) {r.p_gate_high:.4f}")
    assert (r.gate, r.source, r.drain, len(r.fingers)) == ("A", "VGND", "Y", 8)
    assert r.p_gate_high == r.duty("gate_low") == pytest.approx(p, abs=1e-12)
    assert r.duty("gate_low_channel_high") == pytest.approx(p, abs=1e-12)


def test_nor3_4_parallel_nmos_each_take_their_own_input(kit):
    """Each of nor3_4's nMOS runs from Y to VGND, so it is stressed whenever its own input is high,
    under both conditions, at unequal probabilities."""
    p = {"A": 0.2, "B": 0.5, "C": 0.7}
    rows = nmos(kit, "nor3_4", p)
    for r in rows.values():
        print(f"nor3_4 nMOS {r.name} gate {r.gate} {r.source}→{r.drain}: duty {r.duty('gate_low'):.4f}")
        assert {r.source, r.drain} == {"VGND", "Y"}
        assert r.duty("gate_low") == pytest.approx(p[r.gate], abs=1e-12)
        assert r.duty("gate_low_channel_high") == pytest.approx(p[r.gate], abs=1e-12)
    assert sorted(r.gate for r in rows.values()) == ["A", "B", "C"]


@pytest.mark.parametrize("pa, pb", [(0.3, 0.8), (0.8, 0.3)])
def test_stacked_nmos_under_the_channel_condition(kit, pa, pb):
    """nand2_1's A nMOS sits on top of its B nMOS. With A high and B low its channel is joined to Y,
    which is 1, so Vgs ≈ 0 and it is not stressed: pA·pB under gate_high_channel_low against pA under
    gate_high. The B nMOS has its source on VGND: pB under both."""
    rows = {r.gate: r for r in nmos(kit, "nand2_1", {"A": pa, "B": pb}).values()}
    for r in rows.values():
        print(f"nand2_1 nMOS {r.name} gate {r.gate} {r.source}→{r.drain}: gate_high {r.duty('gate_low'):.4f}, "
              f"gate_high_channel_low {r.duty('gate_low_channel_high'):.4f}")
    a, b = rows["A"], rows["B"]
    assert b.source == "VGND" and a.drain == "Y"
    assert a.duty("gate_low") == pytest.approx(pa, abs=1e-12)
    assert a.duty("gate_low_channel_high") == pytest.approx(pa * pb, abs=1e-12)
    assert a.p_gate_high_channel_unknown == 0
    assert b.duty("gate_low") == b.duty("gate_low_channel_high") == pytest.approx(pb, abs=1e-12)


def test_an_nmos_gate_at_x_fails(kit):
    """An nfet whose gate net is driven by nothing leaves its gate at Z in every vector: refused."""
    text = (CASES / "tcell.spice").read_text().replace("X3 VGND B Y", "X3 VGND nowhere Y")
    with pytest.raises(stress.StressError, match="nMOS X3 gate nowhere is Z"):
        stress.nmos_stress(nl.parse_text(text, "tcell.spice", "tcell"),
                           {"pins": [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
                                     {"name": "Y", "direction": "output", "function": "!(A|B)"}]},
                           {"A": 0.5, "B": 0.5})


def test_the_stress_report_gives_each_nmos_its_duty_and_pbti_shift(monkeypatch):
    """clkinv_8's nMOS at p = 0.5: duty 0.5 under both conditions, and the PBTI shift at mission
    age that `udagecheck shift --mechanism pbti --alpha 0.5` prints (5.337 mV at the end of the last
    stress phase, 3.412 mV at the end of the last recovery phase)."""
    from udagecheck.reports import stress as report
    monkeypatch.chdir(ROOT)
    prof = load("profiles/automotive_125C_10y.toml")
    rows = report.transistor_rows("sky130_fd_sc_hd__clkinv_8", prof, "nfet")
    print(rows)
    assert rows == [["clkinv_8", "X0", "8", "A", "VGND→Y", "0.5000", "0.5000", "5.34 / 3.41", "5.34 / 3.41"]]
    head = report.transistor_table(["sky130_fd_sc_hd__clkinv_8"], prof, "nfet")[0]
    assert "| nMOS |" in head and "P(gate high)" in head
