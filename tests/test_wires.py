"""Wire loads of a timed design (udagecheck/timing/wires.py)"""
import re
import subprocess
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty.kit import cell_blocks
from udagecheck.timing import design, wires
from udagecheck.timing.design import Design, Instance

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "paths_unit"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
FRESH_LIB = ROOT / "build/lib" / f"{project.FRESH}.lib"


def chain():
    """Two inverters: a → u0 → n1 → u1 → y."""
    return Design("chain", ["a"], ["y"], [Instance("u0", CLKINV, {"A": "a", "Y": "n1"}),
                                          Instance("u1", CLKINV, {"A": "n1", "Y": "y"})],
                  {CLKINV: {"Y": "!A"}}, {CLKINV: {"A": "input", "Y": "output"}})


def written(tmp_path, text):
    path = tmp_path / "wires.tcl"
    path.write_text(text)
    return path


def test_the_loads_are_read_in_pf(tmp_path):
    path = written(tmp_path, "# wires\n\nset_load 0.3 [get_nets n1]\nset_load 5e-3 [get_nets {y}]\n")
    loads = wires.read(path, chain())
    print(loads)
    assert loads == {"n1": 0.3, "y": 0.005}


@pytest.mark.parametrize("text, message", [
    ("set_load 0.3 [get_nets n2]\n", "n2 is not a net of chain"),
    ("set_load 0.3 [get_nets n1]\nset_load 0.1 [get_nets n1]\n", ":2: n1 has a wire load already"),
    ("set_load 0 [get_nets n1]\n", "the wire load of n1 is not above 0"),
    ("set_load 0.3 [get_pins u1/A]\n", ":1: not a 'set_load C [get_nets NET]' line"),
    ("set_load -pin_load 0.3 [get_nets n1]\n", ":1: not a 'set_load C [get_nets NET]' line"),
    ("set_load 0.3pF [get_nets n1]\n", ":1: not a 'set_load C [get_nets NET]' line"),
    ("# nothing\n", "no set_load line"),
])
def test_a_garbled_or_foreign_line_fails(tmp_path, text, message):
    with pytest.raises(wires.WireError, match=re.escape(message)) as e:
        wires.read(written(tmp_path, text), chain())
    print(e.value)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(wires.WireError, match="not found"):
        wires.read(tmp_path / "none.tcl", chain())


def test_the_deck_holds_each_wire_as_a_capacitor_in_farads():
    text = design.spice(chain(), {CLKINV: CASES / "clkinv_8.spice"}, "chain", {"n1": 0.3, "y": 0.005})
    caps = re.findall(r"^(Cwire_\S+) (\S+) 0 (\S+)$", text, re.M)
    print(caps)
    assert caps == [("Cwire_n1", "n1", "3.000000e-13"), ("Cwire_y", "y", "5.000000e-15")]
    assert text.index("Cwire_n1") < text.index(".ends chain")
    with pytest.raises(design.DesignError, match="no net n9 for its wire load"):
        design.spice(chain(), {CLKINV: CASES / "clkinv_8.spice"}, "chain", {"n9": 0.3})


def test_opensta_takes_a_wire_load_as_it_takes_the_same_pin_load(tmp_path):
    """u0 drives 0.3 pF: as a wire load on n1, and as 0.3 pF more on the output port of a one-stage
    design; its arrival must agree, so a wire load left out or read in other units is caught."""
    lib = FRESH_LIB
    two = tmp_path / "two.v"
    two.write_text(f"module two (a, y);\n  input a;\n  output y;\n  wire n1;\n  {CLKINV} u0 (.A(a), .Y(n1));\n"
                   f"  {CLKINV} u1 (.A(n1), .Y(y));\nendmodule\n")
    one = tmp_path / "one.v"
    one.write_text(f"module one (a, n1);\n  input a;\n  output n1;\n  {CLKINV} u0 (.A(a), .Y(n1));\nendmodule\n")
    text = lib.read_text()
    start, end = cell_blocks(text, str(lib))[1][CLKINV]
    pin = float(re.search(r'pin \("A"\) \{[^}]*?\bcapacitance : ([\d.]+);', text[start:end]).group(1))
    arrivals = {}
    for name, verilog, loads in (("two", two, "set_load 0.3 [get_nets n1]"),
                                 ("one", one, f"set_load {0.3 + pin:.11f} [get_ports n1]")):
        script = tmp_path / f"{name}.tcl"
        script.write_text("\n".join([
            f"read_liberty {{{lib}}}", f"read_verilog {{{verilog}}}", f"link_design {name}",
            "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
            "set_output_delay 0 -clock vclk [all_outputs]", "set_input_transition 0.2 [get_ports a]", loads,
            "set path [find_timing_paths -rise_through [get_pins u0/Y]]",
            "foreach point [get_property $path points] {",
            "  if {[get_full_name [get_property $point pin]] eq \"u0/Y\"} { puts \"ARRIVAL [get_property $point arrival]\" }",
            "}", ""]))
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        found = re.findall(r"^ARRIVAL (\S+)$", r.stdout, re.M)
        assert r.returncode == 0 and len(found) == 1, r.stdout + r.stderr
        arrivals[name] = float(found[0])
    print(f"u0/Y rise: wire load {arrivals['two']:.6f} ns, pin load {arrivals['one']:.6f} ns")
    assert arrivals["two"] == pytest.approx(arrivals["one"], rel=1e-4)
    assert arrivals["two"] > 0.15        # 0.3 pF on clkinv_8 is well over 150 ps; none is about 30 ps
