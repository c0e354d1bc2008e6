"""Liberty functions and the side states of a timing arc.

A timing group (related_pin → pin, timing_sense) with no `when` stands for every assignment of the
other inputs under which the related pin toggles the output with that sense; its table entry is
the slowest of them, per entry (architecture section 6).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<op>[!'&*|+^()])|(?P<const>[01]))")


class FunctionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"cannot read Liberty function {text!r} at {text[pos:]!r}")
        out.append(m.group("name") or m.group("op") or m.group("const"))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    return out


def parse_function(text: str):
    """Liberty function → callable(dict pin→0/1) → 0/1. Operators: ! ' & * | + ^, juxtaposition = and."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = peek()
        if t is None:
            raise FunctionError(f"Liberty function {text!r} ends early")
        if t == "!":
            take()
            f = primary()
            node = lambda v, f=f: 1 - f(v)
        elif t == "(":
            take()
            node = expr_or()
            if peek() != ")":
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            take()
        elif t in "01":
            take()
            node = lambda v, c=int(t): c
        elif t[0].isalpha() or t[0] == "_":
            take()
            node = lambda v, n=t: v[n]
        else:
            raise FunctionError(f"unexpected {t!r} in Liberty function {text!r}")
        while peek() == "'":
            take()
            node = lambda v, f=node: 1 - f(v)
        return node

    # Liberty's precedence: ! and ' over ^ over & (or * or juxtaposition) over | (or +)
    def term_xor():
        node = primary()
        while peek() == "^":
            take()
            rhs = primary()
            node = lambda v, a=node, b=rhs: a(v) ^ b(v)
        return node

    def term_and():
        node = term_xor()
        while peek() is not None and (peek() in "&*!(" or peek()[0].isalnum() or peek()[0] == "_"):
            if peek() in "&*":
                take()
            rhs = term_xor()
            node = lambda v, a=node, b=rhs: a(v) & b(v)
        return node

    def expr_or():
        node = term_and()
        while peek() in ("|", "+"):
            take()
            rhs = term_and()
            node = lambda v, a=node, b=rhs: a(v) | b(v)
        return node

    node = expr_or()
    if pos != len(toks):
        raise FunctionError(f"unexpected {toks[pos]!r} in Liberty function {text!r}")
    return node


@dataclass(frozen=True)
class Arc:
    """One side-state arc: related pin toggles output `pin`, the others held at `side`."""
    pin: str
    related_pin: str
    timing_sense: str          # positive_unate or negative_unate
    side: tuple                # ((pin, 0/1), ...) in input order
    group: int                 # index of the kit timing group on `pin`

    @property
    def name(self) -> str:
        side = "".join(f"{p}{v}" for p, v in self.side) or "none"
        return f"{self.related_pin}->{self.pin}:{self.timing_sense}:{side}"


def side_states(function: str, inputs: list[str], related_pin: str, timing_sense: str) -> list[tuple]:
    """Every assignment of the other inputs under which `related_pin` moves the output with the sense."""
    if timing_sense not in ("positive_unate", "negative_unate"):
        raise FunctionError(f"timing_sense {timing_sense!r}: a group per sense is expected")
    if related_pin not in inputs:
        raise FunctionError(f"related_pin {related_pin!r} is not an input ({inputs})")
    f = parse_function(function)
    others = [p for p in inputs if p != related_pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, values))
        low, high = f({**v, related_pin: 0}), f({**v, related_pin: 1})
        if (low, high) == ((0, 1) if timing_sense == "positive_unate" else (1, 0)):
            states.append(tuple(zip(others, values)))
    if not states:
        raise FunctionError(f"no side state makes {related_pin} a {timing_sense} input of {function!r}")
    return states


def cell_arcs(cell: dict) -> list[Arc]:
    """All side-state arcs of a kit cell structure (udagecheck.liberty.kit), in the kit's order."""
    inputs = [p["name"] for p in cell["pins"] if p["direction"] == "input"]
    arcs = []
    for pin in cell["pins"]:
        if pin["direction"] != "output":
            continue
        for g, timing in enumerate(pin.get("timing", [])):
            if timing.get("timing_type", "combinational") != "combinational":
                raise FunctionError(f"timing_type {timing['timing_type']!r} is not characterised")
            for side in side_states(pin["function"], inputs, timing["related_pin"], timing["timing_sense"]):
                arcs.append(Arc(pin["name"], timing["related_pin"], timing["timing_sense"], side, g))
    return arcs


def slowest(values_by_state: list) -> tuple[float, int]:
    """The largest value and the index of the side state that gave it."""
    if not values_by_state:
        raise ValueError("no side state to choose from")
    best = max(range(len(values_by_state)), key=lambda i: values_by_state[i])
    return values_by_state[best], best
