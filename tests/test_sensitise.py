"""Sensitising vectors of a path"""
from dataclasses import replace
from pathlib import Path

import pytest

from udagecheck.timing.design import DesignError
from udagecheck.timing.sensitise import Path as TimingPath
from udagecheck.timing.sensitise import PathError, Stage, Vector, check, vectors

CASES = Path(__file__).parent / "cases" / "paths_unit"
NAND2 = "sky130_fd_sc_hd__nand2_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
A22OI = "sky130_fd_sc_hd__a22oi_2"
MUX2I = "sky130_fd_sc_hd__mux2i_1"


def a_path(rising):
    """a → _0_ (clkinv) → _1_ (nand2, its B pin on _2_ = nand2 of a and b) → _3_ (clkinv) → y."""
    return TimingPath("a", rising, (Stage("_0_", CLKINV, "A", "Y", "_00_", not rising),
                                    Stage("_1_", NAND2, "A", "Y", "_02_", rising),
                                    Stage("_3_", CLKINV, "A", "Y", "y", not rising)), "y")


def show(path, found):
    print(path.name)
    for v in found:
        print(f"  {dict(v.side)} × {v.count}")


# --- the classes, worked out from the cell functions -----------------------------------------

def test_a_rise_splits_by_b(tiny):
    # a 0 → 1: _00_ falls and _02_ = !(_00_ & _01_) rises whatever _01_ = !(a & b) holds. The side
    # pin _01_ stays 1 for b = 0 and falls with a for b = 1: two classes, c free in each.
    path = a_path(True)
    found = vectors(tiny, path)
    show(path, found)
    assert found == [Vector((("b", 0), ("c", 0)), 2), Vector((("b", 1), ("c", 0)), 2)]


def test_a_fall_splits_by_b(tiny):
    # a 1 → 0: _00_ rises, _01_ ends at 1 so _02_ falls; _01_ starts at !b
    path = a_path(False)
    found = vectors(tiny, path)
    show(path, found)
    assert found == [Vector((("b", 0), ("c", 0)), 2), Vector((("b", 1), ("c", 0)), 2)]


def test_a_port_off_the_cells_merges_into_one_class(tiny):
    # c rise through _4_ needs its side pin b at 1; a, no pin of _4_, gives no second class
    path = TimingPath("c", True, (Stage("_4_", NAND2, "B", "Y", "z", False),), "z")
    found = vectors(tiny, path)
    show(path, found)
    assert found == [Vector((("a", 0), ("b", 1)), 2)]


def test_a_path_with_no_vector_gives_none(tiny):
    # b 0 → 1 lowers _01_ only when a = 1, and then _00_ = 0 holds _02_ at 1
    path = TimingPath("b", True, (Stage("_2_", NAND2, "B", "Y", "_01_", False),
                                  Stage("_1_", NAND2, "B", "Y", "_02_", True),
                                  Stage("_3_", CLKINV, "A", "Y", "y", False)), "y")
    found = vectors(tiny, path)
    show(path, found)
    assert found == []


def test_the_mux_path_of_datapath(datapath):
    # d[0] rise → lo/Y fall → _16_/Y rise: e[0] = 1 and s = 0; (d[1], e[1]) is 00, 01 or 10, and
    # t1 = !(d[2]&e[2] | d[3]&e[3]) is 1 for 9 of the 16 values of those four, 0 for 7; a, b and
    # ci are free (512). Classes come in the order of their lowest vector, d[1] the highest bit.
    path = TimingPath("d[0]", True, (Stage("lo", A22OI, "A1", "Y", "t0", False),
                                     Stage("_16_", MUX2I, "A0", "Y", "y", True)), "y")
    found = vectors(datapath, path)
    show(path, found)
    side = [p for p in datapath.inputs if p != "d[0]"]
    vector = lambda ones, count: Vector(tuple((p, int(p in ones)) for p in side), count)
    assert found == [vector({"e[0]"}, 512 * 9),
                     vector({"e[0]", "e[1]"}, 512 * 9),
                     vector({"d[3]", "e[0]", "e[3]"}, 512 * 7),
                     vector({"d[3]", "e[0]", "e[1]", "e[3]"}, 512 * 7),
                     vector({"d[1]", "e[0]"}, 512 * 9),
                     vector({"d[1]", "d[3]", "e[0]", "e[3]"}, 512 * 7)]


# --- paths that do not chain ----------------------------------------------------------------------

def with_stage(path, k, **change):
    stages = list(path.stages)
    stages[k] = replace(stages[k], **change)
    return replace(path, stages=tuple(stages))


@pytest.mark.parametrize("change, message", [
    (lambda p: with_stage(p, 1, in_pin="B"), "_1_ .* does not take _00_ at B"),
    (lambda p: with_stage(p, 0, out_net="_01_"), "_0_ .* does not take a at A onto _01_"),
    (lambda p: with_stage(p, 1, cell=CLKINV), "_1_ .* does not take _00_ at A"),
    (lambda p: replace(p, end="z"), "the last stage drives y, not z"),
    (lambda p: replace(p, end="_02_"), "_02_ is not an output port"),
    (lambda p: replace(p, start="_00_"), "_00_ is not an input port"),
    (lambda p: replace(p, start="b"), "_0_ .* does not take b at A"),
    (lambda p: replace(p, stages=()), "has no stage"),
])
def test_a_path_that_does_not_chain_fails(tiny, change, message):
    path = change(a_path(True))
    with pytest.raises(PathError, match=message) as e:
        check(tiny, path)
    with pytest.raises(PathError, match=message):
        vectors(tiny, path)
    print(e.value)


def test_an_unknown_instance_fails(tiny):
    with pytest.raises(DesignError, match="no instance _9_") as e:
        check(tiny, with_stage(a_path(True), 2, instance="_9_"))
    print(e.value)


# --- arcs from side pins that hold their value ----------------------------------------------------

def test_quiet_arcs_are_the_side_pins_that_hold(tiny):
    from udagecheck.timing.sensitise import quiet_arcs

    # b = 0: _01_ = !(a & b) holds at 1, so _1_'s B arc is quiet; b = 1: _01_ switches with a
    for b, expected in ((0, [("_1_", "B", "Y")]), (1, [])):
        found = quiet_arcs(tiny, a_path(True), {"b": b, "c": 0})
        print(f"b = {b}: {found}")
        assert found == expected


def test_quiet_arcs_need_every_other_input(tiny):
    from udagecheck.timing.sensitise import quiet_arcs

    with pytest.raises(PathError, match="no value to \\['c'\\]"):
        quiet_arcs(tiny, a_path(True), {"b": 0})
