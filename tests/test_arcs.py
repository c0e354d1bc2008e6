import itertools

import pytest

from udagecheck.liberty import arcs
from udagecheck.engine import characterize as ch


def truth_table(text, names):
    f = arcs.parse_function(text)
    return [f(dict(zip(names, v))) for v in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, names, expected", [
    ("(!A&!B&!C)", "ABC", lambda a, b, c: not (a or b or c)),
    ("(A1&A2) | (B1&B2)", ["A1", "A2", "B1", "B2"], lambda a1, a2, b1, b2: (a1 and a2) or (b1 and b2)),
    ("(!A&!B) | (A&B)", "AB", lambda a, b: a == b),
    ("A B", "AB", lambda a, b: a and b),
    ("!(A|B)", "AB", lambda a, b: not (a or b)),
    ("A'", "A", lambda a: not a),
    ("A ^ B + C", "ABC", lambda a, b, c: (a != b) or c),
])
def test_parse_function_truth_table(text, names, expected):
    rows = itertools.product((0, 1), repeat=len(names))
    assert truth_table(text, list(names)) == [int(bool(expected(*v))) for v in rows]


@pytest.mark.parametrize("text", ["A & ", "(A", "A $ B", "A | | B", "(A))"])
def test_garbled_function_raises(text):
    with pytest.raises(arcs.FunctionError):
        arcs.parse_function(text)


def test_side_states_nor3():
    assert arcs.side_states("(!A&!B&!C)", ["A", "B", "C"], "A", "negative_unate") == [(("B", 0), ("C", 0))]


def test_side_states_xnor2():
    assert arcs.side_states("(!A&!B) | (A&B)", ["A", "B"], "A", "positive_unate") == [(("B", 1),)]
    assert arcs.side_states("(!A&!B) | (A&B)", ["A", "B"], "A", "negative_unate") == [(("B", 0),)]


def test_side_states_sense_no_state_gives_raises():
    with pytest.raises(arcs.FunctionError):
        arcs.side_states("(!A&!B&!C)", ["A", "B", "C"], "A", "positive_unate")


def test_slowest():
    assert arcs.slowest([1.0, 2.0]) == (2.0, 1)
    assert arcs.slowest([2.0, 1.0]) == (2.0, 0)
    with pytest.raises(ValueError):
        arcs.slowest([])


# A cell whose output ignores B: A negative_unate has side states B=0 and B=1.
KIT_CELL = {"pins": [
    {"name": "A", "direction": "input"},
    {"name": "B", "direction": "input"},
    {"name": "Y", "direction": "output", "function": "(!A&!B) | (!A&B)",
     "timing": [{"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational"}]},
]}
I1, I2 = [0.1], [0.01, 0.02]


def point(d_fall, s_fall, d_rise, s_rise):
    """One entry as the runner gives it, ns, keyed by output edge."""
    return {"delay_fall": d_fall, "slew_fall": s_fall, "delay_rise": d_rise, "slew_rise": s_rise}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_assemble_takes_the_slowest_side_state_per_entry(order):
    b0, b1 = arcs.cell_arcs(KIT_CELL)
    assert (b0.side, b1.side) == ((("B", 0),), (("B", 1),))
    rows = {b0: [[point(3, 1, 5, 2), point(1, 4, 2, 6)]],
            b1: [[point(2, 2, 4, 3), point(6, 3, 7, 5)]]}
    parts = [ch.Part("c", "v", "n", [], ["A", "B"], ["Y"], [(a, I1, I2)]) for a in (b0, b1)]
    results = [{"timing": {a.name: rows[a]}, "pincap": {}} for a in (b0, b1)]
    parts, results = [parts[i] for i in order], [results[i] for i in order]
    tables = ch.assemble(KIT_CELL, parts, results)["timing"]["Y"][0]
    assert tables["cell_fall"]["values"] == [[pytest.approx(3), pytest.approx(6)]]
    assert tables["fall_transition"]["values"] == [[pytest.approx(2), pytest.approx(4)]]
    assert tables["cell_rise"]["values"] == [[pytest.approx(5), pytest.approx(7)]]
    assert tables["rise_transition"]["values"] == [[pytest.approx(3), pytest.approx(6)]]
    assert tables["cell_rise"]["index_1"] == I1 and tables["cell_rise"]["index_2"] == I2


def test_xor_binds_tighter_than_and():
    # Liberty's precedence: A^B&C is (A^B)&C, A&B^C is A&(B^C)
    f, g = arcs.parse_function("A^B&C"), arcs.parse_function("A&B^C")
    for a, b, c in itertools.product((0, 1), repeat=3):
        v = {"A": a, "B": b, "C": c}
        print(f"A={a} B={b} C={c}: A^B&C={f(v)}, A&B^C={g(v)}")
        assert f(v) == (a ^ b) & c and g(v) == a & (b ^ c)
