"""Pin capacitance: the charge into an input pin over one edge of its source, divided by the swing
(decks/pincap.sp), each edge from the operating point of its starting vector. The pin's side
state is that of an arc it drives, so the output switches as in use."""
from __future__ import annotations

from ... import project
from .edge import Edge, stimulus

DECK = project.DECKS / "pincap.sp"


def edges(pin: str, arc, slew: float, load: float, cmax: float) -> list[Edge]:
    out = []
    for rising in (True, False):
        out_rising = rising if arc.timing_sense == "positive_unate" else not rising
        out.append(Edge(pin, rising, arc.side, arc.pin, out_rising, slew, load, cmax))
    return out


def lines(setup, inputs: list[str], outputs: list[str], arc, edge: Edge, scale: float) -> tuple[list[str], float]:
    f = stimulus(setup, inputs, outputs, edge, scale)
    f.update(pin=edge.pin, arc=arc.name, source=f"vin_{edge.pin.lower()}")
    text = DECK.read_text().format(**f)
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")], float(f["t_end"])


def capacitance(q: float, vdd: float, rising: bool) -> float:
    """pF from the charge i(source) integrates, C. The source's current flows into its + node, so the
    charge into the pin on a rising edge is -q; on a falling edge the pin gives back q."""
    c = (-q if rising else q) / vdd * 1e12
    if not c > 0:
        raise ValueError(f"charge {q} C over a {'rising' if rising else 'falling'} edge gives a "
                         f"capacitance of {c} pF, not positive")
    return c
