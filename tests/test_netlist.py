from pathlib import Path

import pytest

from udagecheck.aging import netlist as nl

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build/netlists/tt_100C_1v80"
CASES = Path(__file__).parent / "cases"


def real(cell):
    path = NETLISTS / f"sky130_fd_sc_hd__{cell}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run 'make' (signoff extract) first"
    return nl.parse(path, f"sky130_fd_sc_hd__{cell}")


def refused(tmp_path, text, *words):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(nl.NetlistError) as e:
        nl.parse(path)
    for w in (str(path),) + words:
        assert w in str(e.value), str(e.value)


def test_nor3_4_devices_and_fingers():
    s = real("nor3_4")
    assert s.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert len(s.devices) == 24 and len(s.others) == 42
    assert [d.kind for d in s.devices].count("pfet") == 12
    x0 = s.devices[0]
    assert (x0.name, x0.d, x0.g, x0.s, x0.b) == ("X0", "VPWR", "A", "a_27_297", "VPB")
    assert (x0.model, x0.kind, x0.w, x0.l, x0.params["ad"]) == (
        "sky130_fd_pr__pfet_01v8_hvt", "pfet", 1.0, 0.15, 0.135)
    assert s.others[0] == nl.Element("Cw0", ("A", "B", "6.445e-17"), 27)
    pmos = [(t.name, t.g, t.pair, [d.name for d in t.fingers])
            for t in nl.logical_transistors(s, "pfet")]
    assert pmos == [("X0", "A", ("VPWR", "a_27_297"), ["X0", "X4", "X14", "X23"]),
                    ("X1", "C", ("Y", "a_449_297"), ["X1", "X5", "X6", "X8"]),
                    ("X2", "B", ("a_27_297", "a_449_297"), ["X2", "X13", "X19", "X21"])]


def test_clkinv_8_one_logical_pmos_and_nmos():
    ts = nl.logical_transistors(real("clkinv_8"))
    assert [(t.kind, t.name, len(t.fingers)) for t in ts] == [("nfet", "X0", 8), ("pfet", "X1", 12)]


def test_fingers_group_on_gate_pair_w_l():
    s = nl.parse_text((CASES / "fingers.spice").read_text())
    ts = nl.logical_transistors(s, "pfet")
    assert [(t.name, [d.name for d in t.fingers], t.w) for t in ts] == [
        ("X2", ["X2", "X10"], 1.0), ("X3", ["X3"], 0.42)]


def test_continuations_comments_and_other_elements():
    s = nl.parse_text((CASES / "continuations.spice").read_text())
    x0, x1 = s.devices
    assert (x0.w, x0.l, x0.params["ad"]) == (pytest.approx(0.5e-6), pytest.approx(150e-9), 0.26)
    assert x1.kind == "nfet" and x1.w == 0.65
    assert [e.name for e in s.others] == ["C0", "R1", ".model"]


def test_the_named_cell_of_several():
    text = (CASES / "two_cells.spice").read_text()
    assert nl.parse_text(text, cell="b").devices[0].kind == "nfet"
    with pytest.raises(nl.NetlistError, match="2 subckts"):
        nl.parse_text(text)


GOOD = """* header
.subckt t A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends t
"""


def test_good_text_parses(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(GOOD)
    assert [d.kind for d in nl.parse(path).devices] == ["pfet", "nfet"]


def test_too_few_fields_names_file_and_line(tmp_path):
    refused(tmp_path, GOOD.replace("X1 Y A VGND VNB", "X1 Y A VGND"), ":4:", "X1", "4 fields")


def test_transistor_of_another_model_names_the_line(tmp_path):
    refused(tmp_path, GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po"),
            ":4:", "X1", "sky130_fd_pr__res_generic_po")


def test_no_w_names_the_line(tmp_path):
    refused(tmp_path, GOOD.replace("w=0.65 ", ""), ":4:", "X1", "w=")


def test_missing_ends(tmp_path):
    refused(tmp_path, GOOD.replace(".ends t\n", ""), ":2:", "no .ends")


def test_missing_subckt(tmp_path):
    refused(tmp_path, "* nothing\n", "no .subckt")
    with pytest.raises(nl.NetlistError, match="no .subckt other"):
        nl.parse_text(GOOD, cell="other")


def test_missing_file(tmp_path):
    with pytest.raises(nl.NetlistError, match="absent.spice"):
        nl.parse(tmp_path / "absent.spice")
