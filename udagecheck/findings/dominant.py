"""Transistor shares and the dominant pMOS of each arc"""
from __future__ import annotations

import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .. import profile as profile_mod, project
from ..aging import aged_netlist
from ..engine import characterize as ch
from ..engine import gridfile
from ..engine.procedures import timing as timing_mod
from ..engine.procedures.shifted import Shifted
from ..liberty import arcs as arcs_mod
from ..liberty import kit as kit_mod

EDGES = ("rise", "fall")
KINDS = {"pfet": "pMOS", "nfet": "nMOS"}


class DominantError(ValueError):
    pass


@dataclass(frozen=True)
class Logical:
    """A logical transistor of the aged netlist: its fingers share one gate and one shift."""
    name: str
    kind: str                    # pfet or nfet
    gate: str
    devices: tuple
    dvth: float                  # V


@dataclass
class CellJob:
    """One cell's share points, run in one worker session."""
    part: ch.Part                # every side-state arc of the cell on its grid
    transistors: list            # [Logical], pMOS first
    groups: list                 # [(pin, group index)] to run

    @property
    def label(self) -> str:
        return f"{self.part.cell} transistor shares"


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
    kind: str                    # pMOS or nMOS
    transistor: str
    gate: str
    fingers: int
    dvth_mv: float
    aged_ps: float               # every transistor of both kinds shifted
    unshifted_ps: float          # none shifted
    change_ps: float             # this transistor alone shifted, against none
    full_change_ps: float
    share: float
    dominant: bool               # the dominant pMOS; never an nMOS


def logical_transistors(netlist: Path) -> list[Logical]:
    """The logical transistors of an aged netlist, both kinds, in its header's order: every pMOS,
    then every nMOS when the netlist is aged by PBTI as well."""
    try:
        devices = aged_netlist.read_devices(Path(netlist).read_text(), str(netlist))
    except OSError as e:
        raise DominantError(f"{netlist}: {e}") from None
    groups: dict = {}
    for d in devices:
        groups.setdefault((d.kind, d.logical), []).append(d)
    out = []
    for (kind, name), fingers in groups.items():
        if len({(f.gate, f.peak) for f in fingers}) != 1:
            raise DominantError(f"{netlist}: the fingers of {name} differ in gate or shift")
        out.append(Logical(name, kind, fingers[0].gate, tuple(f.device for f in fingers), fingers[0].peak))
    return out


def check_pbti(netlist: Path, transistors: list[Logical]) -> None:
    """The netlist must hold nMOS shifts exactly when the profile it names has PBTI, or it was aged
    under another version of the profile."""
    try:
        name, _condition = aged_netlist.read_profile(Path(netlist).read_text())
        prof = profile_mod.load(name)
    except (OSError, ValueError) as e:
        raise DominantError(f"{netlist}: {e}") from None
    nmos = any(t.kind == "nfet" for t in transistors)
    if nmos != prof.pbti:
        raise DominantError(f"{netlist} {'holds' if nmos else 'holds no'} nMOS shifts, but its profile {name} says "
                            f"'{prof.pbti_line()}': make the aged netlists again (make aged-netlists)")


def pick(changes: list[float]) -> int:
    """Index of the pMOS whose shift alone moves the delay most (largest |change|; the first of equal ones)."""
    if not changes:
        raise DominantError("no pMOS to choose from")
    if any(not math.isfinite(c) for c in changes):
        raise DominantError(f"a delay change is not a finite number: {changes}")
    return max(range(len(changes)), key=lambda i: abs(changes[i]))


def settings(transistors: list[Logical], shifted: set[str]) -> dict[str, float]:
    """Every aging source's value (source name → V) with only the logical transistors in
    `shifted` at their shift."""
    return {aged_netlist.source_name(d, t.kind): (t.dvth if t.name in shifted else 0.0)
            for t in transistors for d in t.devices}


def middle(index: list) -> float:
    return index[len(index) // 2]


def run_cell(args: tuple) -> dict:
    """Worker: the middle entry of each group, both output edges. The slowest side state with every
    transistor shifted (as the aged table has it), then that state with none and with each alone."""
    setup, job = args
    part = job.part
    session = ch.Session(setup, part)
    before, t0 = ch.counts(), time.time()
    full = Shifted(settings(job.transistors, {t.name for t in job.transistors}))
    none = Shifted(settings(job.transistors, set()))
    alone = [Shifted(settings(job.transistors, {t.name})) for t in job.transistors]
    pmos = [n for n, t in enumerate(job.transistors) if t.kind == "pfet"]
    delay = lambda procedure, arc, e: session.edge(procedure, arc, e, ("delay",))["delay"] * 1e12
    rows = []
    try:
        for pin, g in job.groups:
            members = [(a, i1, i2) for a, i1, i2 in part.arcs if a.pin == pin and a.group == g]
            arc0, i1, i2 = members[0]
            slew, load = middle(i1), middle(i2)
            for edge in EDGES:
                # the slowest side state, every transistor shifted
                states = [(a, next(e for e in timing_mod.edges(a, slew, load, i2[-1]) if e.out_rising == (edge == "rise")))
                          for a, _i1, _i2 in members]
                aged_by_state = [delay(full, a, e) for a, e in states]
                aged, k = arcs_mod.slowest(aged_by_state)
                arc, e = states[k]

                # none shifted, then each alone
                unshifted = delay(none, arc, e)
                changes = [delay(t, arc, e) - unshifted for t in alone]
                if not all(math.isfinite(c) for c in changes):
                    raise DominantError(f"{part.cell} {arc0.related_pin}→{pin} output {edge}: a delay change is "
                                        f"not a finite number: {changes}")

                # the dominant pMOS, chosen among the pMOS alone
                best = pmos[pick([changes[n] for n in pmos])]
                full_change = aged - unshifted
                for n, (t, change) in enumerate(zip(job.transistors, changes)):
                    rows.append(Share(project.short(part.cell), pin, arc0.related_pin, arc0.timing_sense, edge,
                                      slew, load, e.vector(), KINDS[t.kind], t.name, t.gate, len(t.devices),
                                      t.dvth * 1e3, aged, unshifted, change, full_change,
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
                   [a for p in parts for a in p.arcs], [], f"{cell} transistor shares")
    groups = list(dict.fromkeys((a.pin, a.group) for a, _i1, _i2 in part.arcs))
    if only is not None:
        by_name = {(a.pin, a.related_pin, a.timing_sense): (a.pin, a.group) for a, _i1, _i2 in part.arcs}
        missing = [o for o in only if o not in by_name]
        if missing:
            raise DominantError(f"{cell} has no timing group {missing}")
        groups = [g for g in groups if g in {by_name[o] for o in only}]
    return CellJob(part, logical_transistors(netlist), groups)


def shares(cells: list[str], workers: int | None = None, only: dict | None = None,
           cache: Path | None = None, netlists: dict | None = None) -> pd.DataFrame:
    """Every transistor's share at the middle entry of every timing group of `cells` at the aged
    corner, from each cell's aged netlist (`netlists` names others than build/netlists/)."""
    k = kit_mod.kit(project.AGED, cells)
    s = ch.setup(project.AGED, k, cache)
    jobs = []
    for c in cells:
        nl = Path((netlists or {}).get(c, project.netlist(project.AGED, c)))
        if not nl.is_file():
            raise DominantError(f"{nl} is missing: make the aged netlists first (make aged-netlists)")
        jobs.append(cell_job(c, k["cells"][c], nl, (only or {}).get(c)))
        check_pbti(nl, jobs[-1].transistors)
    results = ch.run_parts(s, jobs, workers, job=run_cell)
    rows = [r for res in results for r in res["rows"]]
    n = sum(res["stats"]["transients"] for res in results)
    print(f"transistor shares: {len(cells)} cells, {n} transients, "
          f"{sum(res['stats']['hits'] for res in results)} cache hits", file=sys.stderr)
    return pd.DataFrame([dataclasses.asdict(r) for r in rows], columns=[f.name for f in dataclasses.fields(Share)])


ROUND = {"dvth_mv": 3, "aged_ps": 3, "unshifted_ps": 3, "change_ps": 3, "full_change_ps": 3, "share": 4}


def write(frame: pd.DataFrame, out: Path, header: str) -> None:
    with open(out, "w", newline="") as fh:
        fh.write(f"# {header}\n")
        frame.round(ROUND).to_csv(fh, index=False)
