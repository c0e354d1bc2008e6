"""Gates of the timed paths"""
import math

import pandas as pd
import pytest

from udagecheck.timing.gates import GateError, errors, misses, passes, verdicts, worst

NAN = math.nan


def table(*rows):
    """Paths P1, P2, ... from rows of (sta_a, sta_b, sta_c, spice_fresh, spice_aged) in ps, each judged
    by every gate unless it holds a sixth field (judged_a, judged_b)."""
    out = pd.DataFrame([r[:5] for r in rows],
                       columns=["sta_a_ps", "sta_b_ps", "sta_c_ps", "spice_fresh_ps", "spice_aged_ps"])
    out.insert(0, "path", [f"P{k + 1}" for k in range(len(rows))])
    out.insert(1, "description", [f"path {k + 1}" for k in range(len(rows))])
    out.insert(2, "judged_a", [r[5][0] if len(r) > 5 else True for r in rows])
    out.insert(3, "judged_b", [r[5][1] if len(r) > 5 else True for r in rows])
    return out


def verdict(row, gate):
    judged = verdicts(table(row)).iloc[0]
    figure = {"a": "err_a", "b": "err_b", "c": "err_c", "S2": "ageing_miss_ps"}[gate]
    print(f"gate {gate}: {figure} {judged[figure]:+.4f} → {judged[f'gate_{gate}']}")
    return judged


# --- each gate just inside and just past its bound ------------------------------------------------

@pytest.mark.parametrize("sta_a, result", [(109.9, "pass"), (110.1, "miss"), (90.1, "pass"), (89.9, "miss")])
def test_gate_a(sta_a, result):
    # fresh SPICE 100 ps, bound 10 %; SPICE ages by 100 ps, so 10 ps of ageing miss is within 25 %
    row = verdict((sta_a, 200.0, 200.0, 100.0, 200.0), "a")
    assert row.gate_a == result and row.gate_b == "pass" and row.gate_S2 == "pass" and row.gate_c == "pass"


@pytest.mark.parametrize("sta_b, result", [(219.9, "pass"), (220.1, "miss"), (180.1, "pass"), (179.9, "miss")])
def test_gate_b(sta_b, result):
    # aged SPICE 200 ps, bound 10 %; SPICE ages by 100 ps, so 20 ps of ageing miss is within 25 %
    row = verdict((100.0, sta_b, 200.0, 100.0, 200.0), "b")
    assert row.gate_b == result and row.gate_a == "pass" and row.gate_S2 == "pass" and row.gate_c == "pass"


@pytest.mark.parametrize("sta_c, result", [(219.9, "pass"), (220.1, "miss"), (180.1, "pass"), (179.9, "miss")])
def test_gate_c(sta_c, result):
    # aged SPICE 200 ps, bound 10 % both ways; (b) sits at 190 ps, so the figure is against SPICE
    # and not against (b)
    row = verdict((190.0, 190.0, sta_c, 190.0, 200.0), "c")
    assert row.err_c == pytest.approx(sta_c / 200.0 - 1)
    assert row.gate_c == result and row.gate_b == "pass"


@pytest.mark.parametrize("ageing, miss, result", [
    (20.0, 4.9, "pass"), (20.0, 5.1, "miss"), (20.0, -4.9, "pass"), (20.0, -5.1, "miss"),   # 25 % of 20 ps
    (4.0, 1.9, "pass"), (4.0, 2.1, "miss"), (4.0, -1.9, "pass"), (4.0, -2.1, "miss"),       # the 2 ps floor
    (7.9, 1.99, "pass"), (7.9, 2.01, "miss"),      # 25 % is 1.975 ps: the floor holds
    (8.1, 2.02, "pass"), (8.1, 2.03, "miss"),      # 25 % is 2.025 ps: the relative bound holds
])
def test_gate_s2(ageing, miss, result):
    # fresh 200 ps in OpenSTA and SPICE; OpenSTA ages by SPICE's ageing + miss
    row = verdict((200.0, 200.0 + ageing + miss, 200.0 + ageing + miss, 200.0, 200.0 + ageing), "S2")
    assert row.ageing_spice_ps == pytest.approx(ageing)
    assert row.gate_S2 == result and row.gate_a == "pass" and row.gate_b == "pass"


def test_passes_refuses_what_is_not_a_number_or_a_gate():
    for gate, value, reference in (("a", NAN, NAN), ("S2", 1.0, NAN), ("c", math.inf, NAN)):
        with pytest.raises(GateError, match="not a number") as e:
            passes(gate, value, reference)
        print(e.value)
    with pytest.raises(GateError, match="no gate d"):
        passes("d", 0.0)


# --- the worst path of a gate ---------------------------------------------------------------------

FIVE = (200.0, 210.0, 210.0, 200.0, 210.0)


@pytest.mark.parametrize("first", [True, False])
def test_worst_error_in_both_orders(first):
    # P_big is 8 % under fresh SPICE, P_small 5 % over; an unjudged path 50 % over is left out
    big, small = (184.0,) + FIVE[1:], (210.0,) + FIVE[1:]
    rows = [big, small] if first else [small, big]
    judged = errors(table(*rows, (300.0,) + FIVE[1:] + ((False, False),)))
    pick = worst(judged, "err_a")
    print(f"order {'big, small' if first else 'small, big'}: worst {pick.path} at {pick.err_a:+.2%}")
    assert pick.path == ("P1" if first else "P2") and pick.err_a == pytest.approx(-0.08)


@pytest.mark.parametrize("first", [True, False])
def test_worst_derated_error_in_both_orders(first):
    # err_c of +3 % against -6 %: the larger magnitude is the worst whatever its sign
    high, low = (200.0, 210.0, 216.3, 200.0, 210.0), (200.0, 210.0, 197.4, 200.0, 210.0)
    judged = errors(table(*([low, high] if first else [high, low])))
    pick = worst(judged, "err_c")
    print(f"worst err_c {pick.path} at {pick.err_c:+.2%}")
    assert pick.path == ("P1" if first else "P2") and pick.err_c == pytest.approx(-0.06)


def test_worst_of_no_judged_path_is_none():
    judged = errors(table(FIVE + ((False, False),)))
    print(judged[["path", "err_a", "err_b", "err_c"]].to_string())
    assert worst(judged, "err_b") is None


# --- a figure that is not a number ----------------------------------------------------------------

@pytest.mark.parametrize("column, judged", [
    ("sta_a_ps", (True, False)), ("spice_fresh_ps", (True, False)), ("sta_b_ps", (False, True)),
    ("sta_c_ps", (False, True)), ("spice_aged_ps", (False, True)),
])
def test_a_judged_path_missing_a_figure_fails(column, judged):
    rows = table(FIVE + (judged,), FIVE)
    rows.loc[0, column] = NAN
    with pytest.raises(GateError, match=f"path P1: {column} not a number") as e:
        verdicts(rows)
    print(e.value)


def test_an_unjudged_path_may_miss_its_figures():
    rows = table((NAN, NAN, NAN, NAN, NAN, (False, False)), FIVE)
    judged = verdicts(rows)
    print(judged[["path", "gate_a", "gate_b", "gate_c", "gate_S2"]].to_string())
    assert list(judged.iloc[0][["gate_a", "gate_b", "gate_c", "gate_S2"]]) == ["", "", "", ""]
    assert list(judged.iloc[1][["gate_a", "gate_b", "gate_c", "gate_S2"]]) == ["pass"] * 4


# --- the misses ------------------------------------------------------------------------------------

def test_misses_name_the_path_and_the_gate():
    # P1 passes; P2 is 15 % over fresh SPICE, so its ageing in OpenSTA falls 30 ps short of SPICE's
    judged = verdicts(table(FIVE, (230.0, 210.0, 210.0, 200.0, 210.0)))
    lines = misses(judged)
    print("\n".join(lines))
    assert len(lines) == 2
    assert lines[0].startswith("gate a (") and "path P2 (path 2) at +15.00%" in lines[0]
    assert lines[1].startswith("gate S2 (") and "path P2 (path 2) at -30.0 ps" in lines[1]
    assert misses(verdicts(table(FIVE))) == []
