"""A table entry of a side-state arc: two transients, the related pin rising and falling, each from
the operating point of its starting vector (decks/timing.sp).

The output edge an input edge causes follows the arc's timing_sense; the entry's values are keyed
by output edge: delay_rise and slew_rise feed cell_rise and rise_transition, delay_fall and
slew_fall feed cell_fall and fall_transition. Delay runs from input_threshold_pct of the input to
output_threshold_pct of the output; slew from slew_lower to slew_upper threshold, divided by
slew_derate_from_library.
"""
from __future__ import annotations

from ... import project
from .edge import Edge, stimulus

DECK = project.DECKS / "timing.sp"


def edges(arc, slew: float, load: float, cmax: float) -> list[Edge]:
    """The entry's two edges: the related pin rising, then falling."""
    out = []
    for rising in (True, False):
        out_rising = rising if arc.timing_sense == "positive_unate" else not rising
        out.append(Edge(arc.related_pin, rising, arc.side, arc.pin, out_rising, slew, load, cmax))
    return out


def lines(setup, inputs: list[str], outputs: list[str], arc, edge: Edge, scale: float) -> tuple[list[str], float]:
    """The control lines of one edge and its window's end, s."""
    f = stimulus(setup, inputs, outputs, edge, scale)
    i = "rise" if edge.rising else "fall"
    o = "rise" if edge.out_rising else "fall"
    lo, hi = setup.pct(f"slew_lower_threshold_pct_{o}"), setup.pct(f"slew_upper_threshold_pct_{o}")
    f.update(arc=arc.name, inp=edge.pin.lower(), v_in=setup.pct(f"input_threshold_pct_{i}"),
             v_out=setup.pct(f"output_threshold_pct_{o}"), out_edge=o.upper(),
             v_slew_a=lo if edge.out_rising else hi, v_slew_b=hi if edge.out_rising else lo)
    text = DECK.read_text().format(**f)
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")], float(f["t_end"])


def values(edge: Edge, measured: dict, derate: float) -> dict:
    """ns of one edge: its delay and its transition (the slew measure over slew_derate_from_library)."""
    o = "rise" if edge.out_rising else "fall"
    return {f"delay_{o}": measured["delay"] * 1e9, f"slew_{o}": measured["slew"] / derate * 1e9}
