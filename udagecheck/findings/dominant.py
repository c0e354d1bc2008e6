"""Dominant pMOS of each arc"""
from __future__ import annotations

import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .. import project
from ..aging import aged_netlist
from ..engine import characterize as ch
from ..engine import gridfile
from ..engine.procedures import timing as timing_mod
from ..engine.procedures.shifted import Shifted
from ..liberty import arcs as arcs_mod
from ..liberty import kit as kit_mod

EDGES = ("rise", "fall")


class DominantError(ValueError):
    pass


@dataclass(frozen=True)
class Logical:
    """A logical pMOS of the aged netlist: its fingers share one gate and one shift."""
    name: str
    gate: str
    devices: tuple
    dvth: float                  # V


@dataclass
class CellJob:
    """One cell's dominant-pMOS points, run in one worker session."""
    part: ch.Part                # every side-state arc of the cell on its grid
    pmos: list                   # [Logical]
    groups: list                 # [(pin, group index)] to run

    @property
    def label(self) -> str:
        return f"{self.part.cell} dominant pMOS"


@dataclass(frozen=True)
class Share:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    edge: str                    # output edge
    slew_ns: float               # the middle entry's input transition
    load_pf: float               # the middle entry's load
    side: str                    # the slowest side state's vector
    pmos: str
    gate: str
    fingers: int
    dvth_mv: float
    aged_ps: float               # every pMOS shifted
    unshifted_ps: float          # none shifted
    change_ps: float             # this pMOS alone shifted, against none
    full_change_ps: float
    share: float
    dominant: bool


def logical_pmos(netlist: Path) -> list[Logical]:
    """The logical pMOS of an aged netlist, in its header's order."""
    try:
        devices = aged_netlist.read_devices(Path(netlist).read_text(), str(netlist))
    except OSError as e:
        raise DominantError(f"{netlist}: {e}") from None
    groups: dict = {}
    for d in devices:
        groups.setdefault(d.logical, []).append(d)
    out = []
    for name, fingers in groups.items():
        if len({(f.gate, f.peak) for f in fingers}) != 1:
            raise DominantError(f"{netlist}: the fingers of {name} differ in gate or shift")
        out.append(Logical(name, fingers[0].gate, tuple(f.device for f in fingers), fingers[0].peak))
    return out


def pick(changes: list[float]) -> int:
    """Index of the pMOS whose shift alone moves the delay most (largest |change|; the first of equal ones)."""
    if not changes:
        raise DominantError("no pMOS to choose from")
    if any(not math.isfinite(c) for c in changes):
        raise DominantError(f"a delay change is not a finite number: {changes}")
    return max(range(len(changes)), key=lambda i: abs(changes[i]))


def settings(pmos: list[Logical], shifted: set[str]) -> dict[str, float]:
    """Every Vnbti source's value with only the logical pMOS in `shifted` at their shift."""
    return {d: (p.dvth if p.name in shifted else 0.0) for p in pmos for d in p.devices}


def middle(index: list) -> float:
    return index[len(index) // 2]


def run_cell(args: tuple) -> dict:
    """Worker: the middle entry of each group, both output edges. The slowest side state with every
    pMOS shifted (as the aged table has it), then that state with none and with each alone."""
    setup, job = args
    part = job.part
    session = ch.Session(setup, part)
    before, t0 = ch.counts(), time.time()
    full = Shifted(settings(job.pmos, {p.name for p in job.pmos}))
    none = Shifted(settings(job.pmos, set()))
    alone = [Shifted(settings(job.pmos, {p.name})) for p in job.pmos]
    delay = lambda procedure, arc, e: session.edge(procedure, arc, e, ("delay",))["delay"] * 1e12
    rows = []
    try:
        for pin, g in job.groups:
            members = [(a, i1, i2) for a, i1, i2 in part.arcs if a.pin == pin and a.group == g]
            arc0, i1, i2 = members[0]
            slew, load = middle(i1), middle(i2)
            for edge in EDGES:
                # the slowest side state, every pMOS shifted
                states = [(a, next(e for e in timing_mod.edges(a, slew, load, i2[-1]) if e.out_rising == (edge == "rise")))
                          for a, _i1, _i2 in members]
                aged_by_state = [delay(full, a, e) for a, e in states]
                aged, k = arcs_mod.slowest(aged_by_state)
                arc, e = states[k]

                # none shifted, then each alone
                unshifted = delay(none, arc, e)
                changes = [delay(p, arc, e) - unshifted for p in alone]
                best = pick(changes)
                full_change = aged - unshifted
                for n, (p, change) in enumerate(zip(job.pmos, changes)):
                    rows.append(Share(project.short(part.cell), pin, arc0.related_pin, arc0.timing_sense, edge,
                                      slew, load, e.vector(), p.name, p.gate, len(p.devices), p.dvth * 1e3,
                                      aged, unshifted, change, full_change,
                                      change / full_change if full_change else math.nan, n == best))
    finally:
        ch.forget_deck()
    return {"rows": rows, "stats": ch.part_stats(session, before, t0), "label": job.label}


def cell_job(cell: str, kit_cell: dict, netlist: Path, only: list[tuple] | None = None) -> CellJob:
    """A cell's job on its grid; `only` keeps the groups named (pin, related_pin, timing_sense)."""
    parts = ch.cell_parts(cell, kit_cell, str(Path(netlist).resolve()), project.CORNERS[project.AGED][4],
                          gridfile.load(cell))
    first = parts[0]
    part = ch.Part(cell, first.variant, first.netlist, first.ports, first.inputs, first.outputs,
                   [a for p in parts for a in p.arcs], [], f"{cell} dominant pMOS")
    groups = list(dict.fromkeys((a.pin, a.group) for a, _i1, _i2 in part.arcs))
    if only is not None:
        by_name = {(a.pin, a.related_pin, a.timing_sense): (a.pin, a.group) for a, _i1, _i2 in part.arcs}
        missing = [o for o in only if o not in by_name]
        if missing:
            raise DominantError(f"{cell} has no timing group {missing}")
        groups = [g for g in groups if g in {by_name[o] for o in only}]
    return CellJob(part, logical_pmos(netlist), groups)


def shares(cells: list[str], workers: int | None = None, only: dict | None = None,
           cache: Path | None = None) -> pd.DataFrame:
    """Every pMOS's share at the middle entry of every timing group of `cells` at the aged corner."""
    k = kit_mod.kit(project.AGED, cells)
    s = ch.setup(project.AGED, k, cache)
    jobs = []
    for c in cells:
        nl = project.netlist(project.AGED, c)
        if not nl.is_file():
            raise DominantError(f"{nl} is missing: make the aged netlists first (make aged-netlists)")
        jobs.append(cell_job(c, k["cells"][c], nl, (only or {}).get(c)))
    results = ch.run_parts(s, jobs, workers, job=run_cell)
    rows = [r for res in results for r in res["rows"]]
    n = sum(res["stats"]["transients"] for res in results)
    print(f"dominant pMOS: {len(cells)} cells, {n} transients, "
          f"{sum(res['stats']['hits'] for res in results)} cache hits", file=sys.stderr)
    return pd.DataFrame([dataclasses.asdict(r) for r in rows], columns=[f.name for f in dataclasses.fields(Share)])


ROUND = {"dvth_mv": 3, "aged_ps": 3, "unshifted_ps": 3, "change_ps": 3, "full_change_ps": 3, "share": 4}


def write(frame: pd.DataFrame, out: Path, header: str) -> None:
    with open(out, "w", newline="") as fh:
        fh.write(f"# {header}\n")
        frame.round(ROUND).to_csv(fh, index=False)
