"""The mapped design"""
from pathlib import Path

import numpy as np
import pytest

from udagecheck import project
from udagecheck.timing.design import Design, DesignError, Instance, cell_function, evaluate, read, spice, spice_name

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "paths_unit"
NAND2 = "sky130_fd_sc_hd__nand2_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
PIN_ORDER = {NAND2: CASES / "nand2_1.spice", CLKINV: CASES / "clkinv_8.spice"}


def one_cell(function, pins=("A", "B", "C")):
    """A design of one cell `t` whose output Y is `function` of `pins`."""
    return Design("t", list(pins), ["Y"], [Instance("u0", "t", {**{p: p for p in pins}, "Y": "Y"})],
                  {"t": {"Y": function}}, {"t": {**dict.fromkeys(pins, "input"), "Y": "output"}})


def truth(function):
    """The function's output and its inputs over every vector of A, B, C."""
    index = np.arange(8)
    values = {p: ((index >> (2 - k)) & 1).astype(bool) for k, p in enumerate("ABC")}
    return evaluate(one_cell(function), values)["Y"], values


def nand_design(nets, instances=("u0",)):
    """Nand2 instances on input nets `nets` driving y0, y1, ..."""
    return Design("clash", list(nets), [f"y{k}" for k in range(len(instances))],
                  [Instance(name, NAND2, {"A": nets[0], "B": nets[1], "Y": f"y{k}"})
                   for k, name in enumerate(instances)],
                  {NAND2: {"Y": "(!A) | (!B)"}}, {NAND2: {"A": "input", "B": "input", "Y": "output"}})


# --- Liberty functions ----------------------------------------------------------------------------

@pytest.mark.parametrize("function, expected", [
    ("!A", lambda A, B, C: ~A),
    ("A&B", lambda A, B, C: A & B),
    ("A*B", lambda A, B, C: A & B),
    ("A|B", lambda A, B, C: A | B),
    ("A+B", lambda A, B, C: A | B),
    ("A^B", lambda A, B, C: A ^ B),
    ("!(A|B)", lambda A, B, C: ~(A | B)),
    ("A&(B|C)", lambda A, B, C: A & (B | C)),
    ("A&1", lambda A, B, C: A),
    ("A&0", lambda A, B, C: np.zeros_like(A)),
    ("0|1", lambda A, B, C: np.ones_like(A)),
    ("!A&B|C", lambda A, B, C: (~A & B) | C),
    ("A|B&C", lambda A, B, C: A | (B & C)),
    ("A|B^C", lambda A, B, C: A | (B ^ C)),
    ("A^B&C", lambda A, B, C: (A ^ B) & C),
    ("A&B^C", lambda A, B, C: A & (B ^ C)),
    ("!A^B", lambda A, B, C: ~A ^ B),
    ("(!A&!B) | (!A&!C)", lambda A, B, C: (~A & ~B) | (~A & ~C)),
    ("A B", lambda A, B, C: A & B),
    ("(A) B", lambda A, B, C: A & B),
    ("A !B", lambda A, B, C: A & ~B),
    ("A'", lambda A, B, C: ~A),
    ("(A|B)'C", lambda A, B, C: ~(A | B) & C),
])
def test_functions_against_their_truth_table(function, expected):
    out, inputs = truth(function)
    print(f"{function!r}: {out.astype(int).tolist()}")
    np.testing.assert_array_equal(out, expected(inputs["A"], inputs["B"], inputs["C"]))


@pytest.mark.parametrize("function", ["A # B", "A & b$"])
def test_a_garbled_function_fails(function):
    with pytest.raises(DesignError, match="cell t pin Y") as e:
        cell_function(function, "cell t pin Y")
    print(f"{function!r}: {e.value}")


@pytest.mark.parametrize("function", ["A &", "(A | B", "A |", ")A", "A)"])
def test_a_function_of_bad_syntax_fails(function):
    with pytest.raises(DesignError, match="cell t pin Y"):
        cell_function(function, "cell t pin Y")
    print(f"{function!r} refused")


def test_a_function_of_an_unknown_pin_fails():
    with pytest.raises(DesignError, match="D"):
        evaluate(one_cell("A & D"), {p: np.ones(2, bool) for p in "ABC"})
    print("A & D refused")


# --- evaluation of the mapped design -------------------------------------------------------------

def test_datapath_against_arithmetic(datapath):
    n = len(datapath.inputs)
    index = np.arange(2 ** n, dtype=np.int64)
    values = {p: ((index >> k) & 1).astype(bool) for k, p in enumerate(datapath.inputs)}
    print(f"evaluating {datapath.top} over {index.size} vectors")
    nets = evaluate(datapath, values)

    # words of the ports, bit k of `name` as 2^k
    word = lambda name, where: sum(where[f"{name}[{k}]"].astype(np.int64) << k for k in range(4))
    a, b, d, e = (word(p, values) for p in "abde")
    total = a + b + values["ci"]
    bit = lambda w, k: ((w >> k) & 1).astype(bool)
    mux = np.where(values["s"], bit(d & e, 2) | bit(d & e, 3), bit(d & e, 0) | bit(d & e, 1))

    np.testing.assert_array_equal(word("sum", nets), total & 15)
    np.testing.assert_array_equal(nets["co"], total >> 4)
    np.testing.assert_array_equal(nets["eq"], a == b)
    np.testing.assert_array_equal(nets["zero"], d == 0)
    np.testing.assert_array_equal(nets["y"], mux)
    print("sum, co, eq, zero and y agree")


def test_missing_inputs_fail(tiny):
    with pytest.raises(DesignError, match=r"no value for inputs \['b', 'c'\]") as e:
        evaluate(tiny, {"a": np.ones(2, bool)})
    print(e.value)


@pytest.mark.parametrize("name", ["loop", "undriven"])
def test_a_loop_or_an_undriven_net_fails(name, kit_lib, in_root):
    design = read(CASES / f"{name}.v", name, kit_lib)
    with pytest.raises(DesignError, match="a loop or an undriven net at _0_") as e:
        design.order()
    print(f"{name}: {e.value}")


def test_a_net_of_two_drivers_fails(kit_lib, in_root):
    with pytest.raises(DesignError) as e:
        read(CASES / "two_drivers.v", "two_drivers", kit_lib).order()
    print(e.value)


def test_an_output_port_on_the_net_of_another_is_refused(kit_lib, in_root):
    # a port left without a net of its own would have no value and be left open in the subckt
    with pytest.raises(DesignError, match="z shares its net with port bit y") as e:
        read(CASES / "shared_output.v", "shared_output", kit_lib)
    print(f"refused: {e.value}")


def test_reading_missing_files_or_top_fails(kit_lib, in_root, tmp_path):
    with pytest.raises(DesignError, match="absent.v not found"):
        read(tmp_path / "absent.v", "tiny", kit_lib)
    with pytest.raises(DesignError, match="absent.lib not found"):
        read(CASES / "tiny.v", "tiny", tmp_path / "absent.lib")
    with pytest.raises(DesignError, match="yosys could not read"):
        read(CASES / "tiny.v", "other", kit_lib)
    print("missing netlist, Liberty and top refused")


# --- the SPICE netlist ---------------------------------------------------------------------------

def test_spice_of_tiny(tiny):
    lines = spice(tiny, PIN_ORDER, "tiny").splitlines()
    print("\n".join(lines[:7]))
    assert lines[0] == "* tiny"
    assert lines[1] == ".subckt tiny a b c y z VGND VNB VPB VPWR"
    assert lines[2] == f"Xn0 a VGND VNB VPB VPWR n00 {CLKINV}"
    assert lines[3] == f"Xn1 n00 n01 VGND VNB VPB VPWR n02 {NAND2}"
    assert lines[7] == ".ends tiny"
    nodes = [w for line in lines[2:7] for w in line.split()[1:-1]]
    assert not [w for w in nodes if w.isdigit()]


@pytest.mark.parametrize("name, node", [("_04_", "n04"), ("a[0]", "a_0"), ("sum[3]", "sum_3"), ("Zero", "zero")])
def test_spice_names(name, node):
    print(f"{name} → {spice_name(name)}")
    assert spice_name(name) == node
    assert not spice_name(name).isdigit()


def test_spice_port_order_of_datapath(datapath):
    netlists = {c: ROOT / project.netlist(project.FRESH, c) for c in datapath.cells()}
    missing = [str(f) for f in netlists.values() if not f.is_file()]
    assert not missing, f"cell netlists missing: {missing}"
    header = spice(datapath, netlists, "datapath").splitlines()[1]
    print(header)
    bits = lambda name: [f"{name}_{k}" for k in range(4)]
    expected = bits("a") + bits("b") + bits("d") + bits("e") + ["ci", "s"] + bits("sum") + ["co", "eq", "y", "zero"]
    assert header.split() == [".subckt", "datapath"] + expected + ["VGND", "VNB", "VPB", "VPWR"]


def test_spice_of_missing_or_wrong_netlists_fails(tiny, tmp_path):
    with pytest.raises(DesignError, match=f"no netlist for cell {CLKINV}"):
        spice(tiny, {NAND2: PIN_ORDER[NAND2]}, "tiny")
    with pytest.raises(DesignError, match=f"nand2_1_wrong_name.spice: no .subckt {NAND2}"):
        spice(tiny, {**PIN_ORDER, NAND2: CASES / "nand2_1_wrong_name.spice"}, "tiny")
    with pytest.raises(DesignError, match=r"leaves pins \['C'\]"):
        spice(tiny, {**PIN_ORDER, NAND2: CASES / "nand3_1_as_nand2_1.spice"}, "tiny")
    with pytest.raises((DesignError, OSError), match="absent.spice"):
        spice(tiny, {**PIN_ORDER, NAND2: tmp_path / "absent.spice"}, "tiny")
    print("missing cell, wrong subckt, open pin and missing file refused")


@pytest.mark.parametrize("nets", [("a[0]", "a_0"), ("_04_", "n04"), ("A", "a")])
def test_nets_that_clash_as_one_node_fail(nets):
    with pytest.raises(DesignError, match="share a SPICE node") as e:
        spice(nand_design(nets), PIN_ORDER, "clash")
    print(f"{nets}: {e.value}")


def test_instances_that_clash_as_one_name_fail():
    with pytest.raises(DesignError) as e:
        spice(nand_design(("a", "b"), instances=("_0_", "n0")), PIN_ORDER, "clash")
    print(e.value)
