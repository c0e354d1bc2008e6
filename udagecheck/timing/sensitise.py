"""Timing paths and their sensitising vectors"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .design import Design, DesignError, evaluate

MAX_SIDE_INPUTS = 20          # 2^20 vectors of the other input ports at most


@dataclass(frozen=True)
class Stage:
    """One cell of a path: the edge enters at `in_pin` and leaves at `out_pin` onto `out_net`."""
    instance: str
    cell: str
    in_pin: str
    out_pin: str
    out_net: str
    out_rising: bool


@dataclass(frozen=True)
class Path:
    start: str                   # input port
    start_rising: bool
    stages: tuple                # (Stage, ...)
    end: str                     # output port

    @property
    def name(self) -> str:
        edge = lambda rising: "rise" if rising else "fall"
        return " → ".join([f"{self.start} {edge(self.start_rising)}"] +
                          [f"{s.instance}/{s.out_pin} {edge(s.out_rising)}" for s in self.stages])

    @property
    def end_rising(self) -> bool:
        return self.stages[-1].out_rising

    def cells(self) -> set:
        return {s.cell for s in self.stages}


@dataclass(frozen=True)
class Vector:
    """A class of input vectors that give the path's cells the same side-pin values before and
    after the edge; `side` is its first member, `count` how many it holds."""
    side: tuple                  # ((input port, 0/1), ...) of every input port but the start
    count: int


class PathError(DesignError):
    pass


def check(design: Design, path: Path) -> None:
    """The path's stages chain from its start port to its end port through the design's nets."""
    if path.start not in design.inputs:
        raise PathError(f"{path.name}: {path.start} is not an input port of {design.top}")
    if path.end not in design.outputs:
        raise PathError(f"{path.name}: {path.end} is not an output port of {design.top}")
    if not path.stages:
        raise PathError(f"{path.name}: the path has no stage")
    net = path.start
    for s in path.stages:
        inst = design.instance(s.instance)
        if inst.cell != s.cell or inst.pins.get(s.in_pin) != net or inst.pins.get(s.out_pin) != s.out_net:
            raise PathError(f"{path.name}: {s.instance} ({inst.cell}) does not take {net} at {s.in_pin} "
                            f"onto {s.out_net} at {s.out_pin}")
        net = s.out_net
    if net != path.end:
        raise PathError(f"{path.name}: the last stage drives {net}, not {path.end}")


def vectors(design: Design, path: Path) -> list[Vector]:
    """The vectors of the other input ports under which every net of the path switches in the
    path's direction, in classes by the side-pin values of its cells before and after the edge.
    Classes come in the order of their first vector, the other inputs read as a binary number in
    port order."""
    check(design, path)
    side_ports = [p for p in design.inputs if p != path.start]
    n = len(side_ports)
    if n > MAX_SIDE_INPUTS:
        raise PathError(f"{design.top}: {n} side inputs, more than {MAX_SIDE_INPUTS} to enumerate")

    # every vector, before and after the start pin's edge
    index = np.arange(2 ** n, dtype=np.int64)
    side = {p: ((index >> (n - 1 - k)) & 1).astype(bool) for k, p in enumerate(side_ports)}
    before = evaluate(design, {**side, path.start: np.full(index.shape, not path.start_rising)})
    after = evaluate(design, {**side, path.start: np.full(index.shape, path.start_rising)})

    # each net of the path switches in its direction
    sensitised = np.ones(index.shape, bool)
    side_pins = []
    for s in path.stages:
        net = s.out_net
        sensitised &= (before[net] != s.out_rising) & (after[net] == s.out_rising)
        inst = design.instance(s.instance)
        side_pins += [inst.pins[p] for p in sorted(inst.pins)
                      if design.directions[inst.cell][p] == "input" and p != s.in_pin]

    # classes by the side pins' values
    found = index[sensitised]
    if found.size == 0:
        return []
    states = np.column_stack([before[net][found] for net in side_pins] + [after[net][found] for net in side_pins]) \
        if side_pins else np.zeros((found.size, 1), bool)
    _unique, first, counts = np.unique(states, axis=0, return_index=True, return_counts=True)
    order = np.argsort(first)
    return [Vector(tuple((p, int(side[p][found[first[k]]])) for p in side_ports), int(counts[k])) for k in order]


def quiet_arcs(design: Design, path: Path, case: dict) -> list[tuple]:
    """(instance, side pin, output pin) of each stage's side pins whose net holds its value while
    the start port switches under `case`, which gives every other input port a value."""
    check(design, path)
    missing = [p for p in design.inputs if p != path.start and p not in case]
    if missing:
        raise PathError(f"{path.name}: the case gives no value to {missing}")
    side = {p: np.array([bool(case[p])] * 2) for p in design.inputs if p != path.start}
    nets = evaluate(design, {**side, path.start: np.array([False, True])})
    out = []
    for s in path.stages:
        inst = design.instance(s.instance)
        for pin in sorted(inst.pins):
            net = inst.pins[pin]
            if design.directions[inst.cell][pin] == "input" and pin != s.in_pin and nets[net][0] == nets[net][1]:
                out.append((s.instance, pin, s.out_pin))
    return out
