"""A timing edge with chosen pMOS shifts

The aged netlist holds each pfet's shift as a DC source in series with its gate (Vnbti_Xn). Every
edge of this procedure sets each of those sources by `alter` before its transient, so the edge
depends on no earlier point of the session and its alter lines enter the cache key.
"""
from __future__ import annotations

from ...aging import aged_netlist
from . import timing


class Shifted:
    """Timing edges with every Vnbti source at the value `shifts` gives it (device → V)."""

    def __init__(self, shifts: dict[str, float]):
        self.shifts = dict(sorted(shifts.items()))

    def lines(self, setup, inputs: list[str], outputs: list[str], arc, edge, scale: float) -> tuple[list[str], float]:
        body, t_end = timing.lines(setup, inputs, outputs, arc, edge, scale)
        sources = [f"alter @v.xdut.{aged_netlist.source_name(d).lower()}[dc] = {v:.6e}" for d, v in self.shifts.items()]
        return sources + body, t_end
