"""The aged netlist: a source on every pfet's gate, none on an nfet"""
import os
import re
import shutil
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


# --- PBTI: a source under every nfet gate ------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_every_nfet_gets_a_source_that_lowers_its_gate():
    shifts = {"X0": 0.044, "X1": 0.030, "X2": 0.005, "X3": 0.004}
    lines = aged_netlist.age_text(NETLIST, "tcell", shifts, ["header"]).splitlines()
    assert "X2 Y A__pbti_X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert "X3 VGND B__pbti_X3 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    # V(plus) - V(minus) = DC: the device's gate sits dVth below its net
    assert "Vpbti_X2 A A__pbti_X2 DC 5.000000e-03" in lines
    assert "Vpbti_X3 B B__pbti_X3 DC 4.000000e-03" in lines
    assert "Vnbti_X0 A__nbti_X0 A DC 4.400000e-02" in lines
    text = "\n".join(lines)
    assert aged_netlist.read_shifts(text) == {"X0": 0.044, "X1": 0.030}
    assert aged_netlist.read_shifts(text, "nfet") == {"X2": 0.005, "X3": 0.004}


def test_the_header_records_both_kinds_and_is_read_back():
    class Prof:
        path, name, sha256, age, temperature, period = Path("profiles/p.toml"), "p", "ab" * 32, 3.15576e8, 398.15, 1000.0
    records = [aged_netlist.DeviceShift("X0", "A", "X0", 0.5, 0.044, 0.034),
               aged_netlist.DeviceShift("X1", "B", "X1", 0.5, 0.03, 0.02),
               aged_netlist.DeviceShift("X2", "A", "X2", 0.5, 0.005, 0.003, "nfet"),
               aged_netlist.DeviceShift("X3", "B", "X3", 0.25, 0.004, 0.002, "nfet")]
    header = aged_netlist.header_lines("tcell", "fresh.spice", Prof, records, "gate_low")
    text = aged_netlist.age_text(NETLIST, "tcell", {r.device: r.peak for r in records}, header)
    print("\n".join(header))
    assert header[0].startswith("tcell, aged by NBTI and PBTI: ")
    assert aged_netlist.read_devices(text) == records
    # a header whose nfet record no source holds
    with pytest.raises(aged_netlist.AgingError, match=r"records nfets \['X2', 'X3'\], the Vpbti_ sources age \['X2'\]"):
        aged_netlist.read_devices(text.replace("Vpbti_X3 B B__pbti_X3 DC 4.000000e-03\n", ""))
    with pytest.raises(aged_netlist.AgingError, match="X3 differs from its Vpbti_ source"):
        aged_netlist.read_devices(text.replace("Vpbti_X3 B B__pbti_X3 DC 4.000000e-03", "Vpbti_X3 B B__pbti_X3 DC 4.1e-03"))
    # NBTI alone: the first line says so and no nfet heading stands
    alone = aged_netlist.header_lines("tcell", "fresh.spice", Prof, records[:2], "gate_low")
    assert alone[0].startswith("tcell, aged by NBTI: ") and not any("nfet" in h for h in alone)


@pytest.mark.parametrize("cell", ["clkinv_8", "nor3_4", "fa_1"])
def test_a_profile_without_pbti_gives_the_nbti_only_netlist(cell):
    """tests/cases/aged/CELL.nbti_only.spice was written by udagecheck/aging/aged_netlist.py at
    commit 8144884, before PBTI, under tests/cases/profiles/no_pbti.toml: the same profile ages the
    netlist into the same text today, every line."""
    from udagecheck import flow
    full = f"sky130_fd_sc_hd__{cell}"
    fresh = Path("build/netlists/tt_100C_1v80") / f"{full}.spice"
    assert (ROOT / fresh).is_file(), f"{fresh} is missing: run 'make netlists' first"
    out = ROOT / "build" / "test_aging" / f"{cell}.spice"
    cwd = os.getcwd()
    try:
        os.chdir(ROOT)
        records = flow.age_netlist(full, "tests/cases/profiles/no_pbti.toml", fresh, out)
    finally:
        os.chdir(cwd)
    print(f"{cell}: {len(records)} pfet records, kinds {sorted({r.kind for r in records})}")
    assert {r.kind for r in records} == {"pfet"}
    assert out.read_text() == (CASES / "aged" / f"{cell}.nbti_only.spice").read_text()


def test_the_shipped_profile_ages_clkinv_8s_nmos_by_the_pbti_law(tmp_path):
    from udagecheck import flow, profile, shift
    full = "sky130_fd_sc_hd__clkinv_8"
    fresh = ROOT / "build/netlists/tt_100C_1v80" / f"{full}.spice"
    assert fresh.is_file(), f"{fresh} is missing: run 'make netlists' first"
    cwd = os.getcwd()
    try:
        os.chdir(ROOT)
        records = flow.age_netlist(full, "profiles/automotive_125C_10y.toml", fresh, tmp_path / "a.spice")
        prof = profile.load("profiles/automotive_125C_10y.toml")
    finally:
        os.chdir(cwd)
    nfets = [r for r in records if r.kind == "nfet"]
    want = shift.mission(shift.from_profile(prof, mechanism="pbti"), prof.p("A"), prof.period, prof.age)
    print(f"clkinv_8: {len(nfets)} nfet fingers at duty {nfets[0].duty}, dVth {nfets[0].peak * 1e3:.4f} mV")
    assert len(nfets) == 8 and {(r.gate, r.duty, r.peak) for r in nfets} == {("A", prof.p("A"), want.peak)}
    assert 0 < want.peak < 0.01
    text = (tmp_path / "a.spice").read_text()
    assert text.startswith(f"* {full}, aged by NBTI and PBTI: ")
    assert len(aged_netlist.read_shifts(text, "nfet")) == 8


def test_ageing_names_the_profile_and_its_pbti(tmp_path):
    cwd = os.getcwd()
    try:
        os.chdir(ROOT)
        path = tmp_path / "n.spice"
        path.write_text((CASES / "aged" / "clkinv_8.nbti_only.spice").read_text())
        line = aged_netlist.ageing(path)
        print(line)
        assert line.startswith("profile tests/cases/profiles/no_pbti.toml (sha256 ")
        assert line.endswith("stress_condition gate_low; NBTI: every pMOS; PBTI: none in the profile")
        path.write_text(NETLIST)
        with pytest.raises(aged_netlist.AgingError, match="no profile line"):
            aged_netlist.ageing(path)
        with pytest.raises(aged_netlist.AgingError, match="nowhere.spice"):
            aged_netlist.ageing(tmp_path / "nowhere.spice")
    finally:
        os.chdir(cwd)


FINGER = """* one nfet and one pfet tied off, for the DC finger test
.subckt finger D G S B
X0 S S S S sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def test_dc_finger_an_aged_nmos_conducts_as_a_fresh_one_at_vgs_less_dvth(tmp_path):
    """In ngspice at 1.8 V on drain and gate: the aged nfet (its gate behind Vpbti) against the fresh
    one at 1.8 V and at 1.8 V − dVth, in one operating point."""
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set: it must name the folder holding sky130A"
    assert shutil.which("ngspice"), "the ngspice binary is not on PATH"
    dvth = 5.336903e-3
    aged = aged_netlist.age_text(FINGER, "finger", {"X0": 0.04, "X1": dvth}, ["aged finger"])
    (tmp_path / "fresh.spice").write_text(FINGER.replace(".subckt finger", ".subckt fresh").replace(".ends", ".ends fresh"))
    (tmp_path / "aged.spice").write_text(aged)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = "\n".join([
        "* DC finger: aged nfet against fresh",
        f".lib {models} tt", ".include fresh.spice", ".include aged.spice", ".temp 100",
        ".option reltol=1e-9 abstol=1e-18 vntol=1e-12",
        "Vg g 0 1.8", f"Vgl gl 0 {1.8 - dvth:.9e}",
        "Vda da 0 1.8", "Vdf df 0 1.8", "Vdl dl 0 1.8",
        "Xa da g 0 0 finger", "Xf df g 0 0 fresh", "Xl dl gl 0 0 fresh",
        ".control", "set numdgt=12", "op", "print i(vda)", "print i(vdf)", "print i(vdl)", ".endc", ".end", ""])
    (tmp_path / "finger.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "finger.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^i\((v\w+)\)\s*=\s*(\S+)", r.stdout, re.M))
    assert set(values) == {"vda", "vdf", "vdl"}, f"ngspice printed {values}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}"
    # current into each drain, out of its source's plus node
    aged_i, fresh_i, less_i = (-float(values[k]) for k in ("vda", "vdf", "vdl"))
    print(f"ID at VGS = 1.8 V: aged {aged_i:.9e} A, fresh {fresh_i:.9e} A; fresh at 1.8 V - dVth {less_i:.9e} A")
    assert aged_i == pytest.approx(less_i, rel=1e-6)
    assert aged_i < fresh_i
    # the shift is large enough to be seen past the bar
    assert (fresh_i - aged_i) / fresh_i > 100e-6
