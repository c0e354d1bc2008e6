"""The aged netlist: a source on every pfet's gate, none on an nfet"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from udagecheck.aging import aged_netlist, netlist

NETLIST = (Path(__file__).parent / "cases" / "tcell.spice").read_text()


def test_every_pfet_and_no_nfet_gets_a_source_that_raises_its_gate():
    text = aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044, "X1": 0.030}, ["header"])
    lines = text.splitlines()
    assert lines[0] == "* header"
    assert "X0 VPWR A__nbti_X0 n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert "X1 n1 B__nbti_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    # V(plus) - V(minus) = DC: the device's gate sits dVth above its net
    assert "Vnbti_X0 A__nbti_X0 A DC 4.400000e-02" in lines
    assert "Vnbti_X1 B__nbti_X1 B DC 3.000000e-02" in lines
    assert "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert "X3 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert sum(l.startswith("Vnbti_") for l in lines) == 2
    assert "C0 Y VGND 0.5f" in lines and lines[-1] == ".ends"
    assert aged_netlist.read_shifts(text) == {"X0": 0.044, "X1": 0.030}


def test_a_netlist_with_no_pfet_fails():
    text = "\n".join(l for l in NETLIST.splitlines() if "pfet" not in l)
    with pytest.raises(aged_netlist.AgingError, match="no pfet to age"):
        aged_netlist.age_text(text, "tcell", {}, [])


@pytest.mark.parametrize("bad, match", [
    ("X1 n1 B Y VPB", "a transistor is 'Xn d g s b model"),
    ("X1 n1 B Y VPB w=1 l=0.15", "a transistor is 'Xn d g s b model"),
    ("X1 n1 B Y VPB sky130_fd_pr__res_generic_po w=1 l=0.15", "is neither sky130_fd_pr__pfet_"),
])
def test_a_garbled_device_line_fails_naming_the_line(bad, match):
    text = NETLIST.replace("X1 n1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", bad)
    with pytest.raises(netlist.NetlistError, match=match) as e:
        aged_netlist.age_text(text, "tcell", {"X0": 0.044, "X1": 0.03}, [], "tcell.spice")
    assert "tcell.spice:4:" in str(e.value)


def test_the_source_follows_a_continued_device_line():
    text = NETLIST.replace("X1 n1 B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                           "X1 n1 B Y VPB sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l=0.15")
    lines = aged_netlist.age_text(text, "tcell", {"X0": 0.044, "X1": 0.03}, []).splitlines()
    i = lines.index("X1 n1 B__nbti_X1 Y VPB sky130_fd_pr__pfet_01v8_hvt")
    assert lines[i + 1] == "+ w=1 l=0.15"
    assert lines[i + 2] == "Vnbti_X1 B__nbti_X1 B DC 3.000000e-02"


def test_shifts_must_match_the_devices():
    with pytest.raises(aged_netlist.AgingError, match="no shift for pfet X1"):
        aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044}, [])
    with pytest.raises(aged_netlist.AgingError, match="not devices of tcell"):
        aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044, "X1": 0.03, "X9": 0.01}, [])
    # PBTI ages every nfet or none
    with pytest.raises(aged_netlist.AgingError, match="nfet X2 but none for nfet X3: every nfet or none"):
        aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044, "X1": 0.03, "X2": 0.01}, [])
    with pytest.raises(aged_netlist.AgingError, match="nfet X3 shift -0.005 V is not a threshold increase"):
        aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044, "X1": 0.03, "X2": 0.005, "X3": -0.005}, [])
    with pytest.raises(aged_netlist.AgingError, match="threshold increase"):
        aged_netlist.age_text(NETLIST, "tcell", {"X0": -0.044, "X1": 0.03}, [])
    with pytest.raises(netlist.NetlistError, match="no .subckt nocell"):
        aged_netlist.age_text(NETLIST, "nocell", {"X0": 0.044, "X1": 0.03}, [])
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        aged_netlist.age_text(NETLIST.replace(".ends", ""), "tcell", {"X0": 0.044, "X1": 0.03}, [])
    with pytest.raises(aged_netlist.AgingError, match="cannot read"):
        aged_netlist.read_shifts("Vnbti_X0 a b 0.1")


def test_the_header_names_the_profile_and_each_shift():
    class Prof:
        path, name, sha256, age, temperature, period = Path("profiles/p.toml"), "p", "ab" * 32, 3.15576e8, 398.15, 1000.0
    records = [aged_netlist.DeviceShift("X0", "A", "X0", 0.5, 0.044, 0.034),
               aged_netlist.DeviceShift("X1", "B", "X1", 0.5, 0.03, 0.02)]
    text = aged_netlist.age_text(NETLIST, "tcell", {"X0": 0.044, "X1": 0.030},
                                 aged_netlist.header_lines("tcell", "fresh.spice", Prof, records, "gate_low"))
    assert aged_netlist.read_profile(text) == ("profiles/p.toml", "gate_low")
    # the profile by its file only: no hash of it, which would change with every edit (X2)
    assert "ab" * 32 not in text
    assert "X1 gate B (logical X1) duty 0.5: dVth 3.000000e-02 (end of recovery 2.000000e-02)" in text
    with pytest.raises(aged_netlist.AgingError, match="no profile line"):
        aged_netlist.read_profile(NETLIST)


def test_age_refuses_a_garbled_netlist_in_one_line_naming_the_vectors(tmp_path):
    """mux2i_1 with the gates of its A1 and A0 pfets swapped: `udagecheck age` exits non-zero with
    one line that names the vectors where the outputs leave the cell's function."""
    root = Path(__file__).resolve().parents[1]
    cell = "sky130_fd_sc_hd__mux2i_1"
    fresh = root / "build/netlists/tt_100C_1v80" / f"{cell}.spice"
    assert fresh.is_file(), f"{fresh} is missing: run 'make netlists' first"
    text = fresh.read_text()
    assert "X2 a_204_297 A1 Y VPB" in text and "X4 Y A0 a_27_297 VPB" in text
    garbled = text.replace("X2 a_204_297 A1 Y VPB", "X2 a_204_297 A0 Y VPB").replace(
        "X4 Y A0 a_27_297 VPB", "X4 Y A1 a_27_297 VPB")
    (tmp_path / "build/netlists/tt_100C_1v80").mkdir(parents=True)
    (tmp_path / "build/netlists/tt_100C_1v80" / f"{cell}.spice").write_text(garbled)
    if (root / "build/kit").is_dir():
        (tmp_path / "build/kit").symlink_to(root / "build/kit")
    print("udagecheck age on mux2i_1 with the A1 and A0 pfet gates swapped")
    r = subprocess.run([sys.executable, "-m", "udagecheck.cli", "age", "--corner", "tt_100C_1v80_aged",
                        "--profile", str(root / "profiles/automotive_125C_10y.toml"), cell],
                       cwd=tmp_path, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(root)})
    print(r.stderr)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1, r.stderr
    assert lines[0].startswith(f"udagecheck age: {cell}: ") and "fails its switch-level check" in lines[0]
    assert "A0=" in lines[0] and "A1=" in lines[0] and "S=" in lines[0], lines[0]
    assert not (tmp_path / "build/netlists/tt_100C_1v80_aged" / f"{cell}.spice").exists()
