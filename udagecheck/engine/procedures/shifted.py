"""A timing edge with chosen transistor shifts"""
from __future__ import annotations

from . import timing


class Shifted:
    """Timing edges with every aging source of the aged netlist (Vnbti_Xn on a pfet, Vpbti_Xn on
    an nfet) at the value `shifts` gives it, source name → V. Each edge sets every source by
    `alter` before its transient, so it depends on no earlier point of the session. The alter
    lines enter the cache key, so they are sorted by source name."""

    def __init__(self, shifts: dict[str, float]):
        self.shifts = dict(sorted(shifts.items()))

    def lines(self, setup, inputs: list[str], outputs: list[str], arc, edge, scale: float) -> tuple[list[str], float]:
        body, t_end = timing.lines(setup, inputs, outputs, arc, edge, scale)
        sources = [f"alter @v.xdut.{name.lower()}[dc] = {v:.6e}" for name, v in self.shifts.items()]
        return sources + body, t_end
