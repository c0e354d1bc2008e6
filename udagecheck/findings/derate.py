"""Per-arc derate, aged over fresh

An entry's ratio aged/fresh is formed only where the fresh delay is at least FLOOR_NS (20 ps, ten
times signoff's 2 ps band). The kit's cells have negative and near-zero delays at slow input
transitions (nor3_4 C→Y cell_fall at 1.5 ns), where a ratio means nothing: those entries are
reported as aged − fresh in ps (derate_small.csv), and a negative difference is never a slowdown
(design review R2).
The derate of an arc is the largest ratio over the entries of its cell_rise and cell_fall, and the
output edge that carries it is named with the entry's input transition and load (derate.csv).
The tables are read from the merged fresh and aged libraries, which hold every cell at every
landing, never from the raw tables of a run (design review X1).
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .. import project
from ..liberty import reader
from ..liberty.kit import KitLibertyError

FLOOR_NS = 0.020
EDGES = (("rise", "cell_rise"), ("fall", "cell_fall"))


class DerateError(ValueError):
    pass


@dataclass(frozen=True)
class ArcDerate:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    edge: str                    # output edge carrying the derate: rise or fall
    derate: float
    slew: float                  # ns, the entry's input transition
    load: float                  # pF, the entry's load
    fresh: float                 # ns
    aged: float                  # ns


@dataclass(frozen=True)
class SmallEntry:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    edge: str
    slew: float
    load: float
    fresh: float                 # ns
    aged: float                  # ns

    @property
    def difference_ps(self) -> float:
        return (self.aged - self.fresh) * 1e3


def read_table(group: dict, name: str, where: str) -> tuple[list, list, list]:
    try:
        t = group[name]
        i1, i2, v = t["index_1"], t["index_2"], t["values"]
    except (KeyError, TypeError) as e:
        raise DerateError(f"{where}: no {name} table ({e})") from None
    if len(v) != len(i1) or any(len(r) != len(i2) for r in v):
        raise DerateError(f"{where}: {name} is not {len(i1)}×{len(i2)}")
    if any(not isinstance(x, (int, float)) or not math.isfinite(x) for r in v for x in r):
        raise DerateError(f"{where}: {name} holds a value that is not a finite number")
    return i1, i2, v


def paired_table(fresh: dict, aged: dict, name: str, where: str) -> tuple[list, list, list, list]:
    """index_1, index_2 and the fresh and aged values of one table, which must share their grid."""
    i1, i2, fv = read_table(fresh, name, where + " fresh")
    j1, j2, av = read_table(aged, name, where + " aged")
    if (i1, i2) != (j1, j2):
        raise DerateError(f"{where}: {name} fresh and aged grids differ; aged and fresh compare the same entries")
    return i1, i2, fv, av


def timing_groups(cell: str, kit_cell: dict, fresh: dict, aged: dict):
    """(output pin, kit timing group, fresh tables, aged tables) of every timing group of a cell, in
    the kit's order. fresh and aged are the cell's tables as udagecheck/liberty/reader.py reads them
    from the merged libraries."""
    for pin in kit_cell["pins"]:
        if pin["direction"] != "output":
            continue
        groups = pin.get("timing", [])
        try:
            fg, ag = fresh["timing"][pin["name"]], aged["timing"][pin["name"]]
        except KeyError:
            raise DerateError(f"{cell}: no tables of output {pin['name']} in the fresh or the aged library") from None
        if not (len(fg) == len(ag) == len(groups)):
            raise DerateError(f"{cell} {pin['name']}: {len(groups)} timing groups in the kit, "
                              f"{len(fg)} fresh, {len(ag)} aged")
        yield from ((pin["name"], timing, f, a) for timing, f, a in zip(groups, fg, ag))


def edge_derates(cell: str, pin: str, timing: dict, fresh: dict, aged: dict) -> tuple[dict, list[SmallEntry]]:
    """{output edge: its largest ratio over the entries of its table, or None if no entry reaches
    the floor}, and the entries under the floor. The first of equal ratios is kept."""
    where = f"{cell} {timing['related_pin']}→{pin} {timing['timing_sense']}"
    best, small = {}, []
    for edge, name in EDGES:
        i1, i2, fv, av = paired_table(fresh, aged, name, where)
        best[edge] = None
        for a, slew in enumerate(i1):
            for b, load in enumerate(i2):
                f, g = fv[a][b], av[a][b]
                if f >= FLOOR_NS:
                    r = g / f
                    if best[edge] is None or r > best[edge].derate:
                        best[edge] = ArcDerate(cell, pin, timing["related_pin"], timing["timing_sense"], edge, r,
                                               slew, load, f, g)
                else:
                    small.append(SmallEntry(cell, pin, timing["related_pin"], timing["timing_sense"], edge,
                                            slew, load, f, g))
    return best, small


def arc_derate(cell: str, pin: str, timing: dict, fresh: dict, aged: dict) -> tuple[ArcDerate | None, list[SmallEntry]]:
    """The arc's derate (None if no entry reaches the floor) and its entries under the floor. On
    equal ratios the output rise is kept."""
    best, small = edge_derates(cell, pin, timing, fresh, aged)
    found = [d for d in best.values() if d is not None]
    return (max(found, key=lambda d: d.derate) if found else None), small


def cell_derates(cell: str, kit_cell: dict, fresh: dict, aged: dict) -> tuple[list, list]:
    """Every timing group of a cell: (derates, entries under the floor)."""
    derates, small = [], []
    for pin, timing, f, a in timing_groups(cell, kit_cell, fresh, aged):
        d, s = arc_derate(cell, pin, timing, f, a)
        if d is None:
            raise DerateError(f"{cell} {timing['related_pin']}→{pin}: no entry reaches "
                              f"{FLOOR_NS * 1e3:g} ps, so the arc has no derate")
        derates.append(d)
        small += s
    return derates, small


def _frame(records: list, kind: type, columns: dict) -> pd.DataFrame:
    """The records as a table: the cell without its library prefix, times in ps."""
    frame = pd.DataFrame([dataclasses.asdict(r) for r in records],
                         columns=[f.name for f in dataclasses.fields(kind)])
    frame["cell"] = frame["cell"].str.removeprefix("sky130_fd_sc_hd__")
    frame[["fresh", "aged"]] *= 1e3
    return frame.rename(columns=columns)


def write(derates: list[ArcDerate], small: list[SmallEntry], out: Path, out_small: Path, header: str) -> None:
    """derate.csv, an arc a row, and derate_small.csv, an entry under the floor a row, each under a
    comment line naming its run."""
    arcs = _frame(derates, ArcDerate, {"slew": "at_slew_ns", "load": "at_load_pf", "fresh": "fresh_ps",
                                       "aged": "aged_ps"})
    entries = _frame(small, SmallEntry, {"slew": "slew_ns", "load": "load_pf", "fresh": "fresh_ps",
                                         "aged": "aged_ps"})
    entries["aged_minus_fresh_ps"] = entries["aged_ps"] - entries["fresh_ps"]
    with open(out, "w", newline="") as fh:
        fh.write(f"# {header}\n")
        arcs.round({"derate": 5, "fresh_ps": 3, "aged_ps": 3}).to_csv(fh, index=False)
    with open(out_small, "w", newline="") as fh:
        fh.write(f"# {header} Entries whose fresh delay is under {FLOOR_NS * 1e3:g} ps: aged − fresh in ps, "
                 "no ratio; a negative difference is no slowdown.\n")
        entries.round({"fresh_ps": 3, "aged_ps": 3, "aged_minus_fresh_ps": 3}).to_csv(fh, index=False)


def load_library(lib: Path, cells: list[str]) -> dict:
    """{cell: tables} of `cells` from a merged library (build/lib/CORNER.lib)."""
    if not Path(lib).is_file():
        raise DerateError(f"{lib} is missing: run 'make lib' (or 'make sample') first")
    try:
        return reader.read_cells(lib, cells)
    except KitLibertyError as e:
        raise DerateError(str(e)) from None


def differences(written: Path, committed: Path) -> list[str]:
    """Where a CSV written now differs from the committed one, the comment line (its run) aside;
    empty when they agree. A missing committed file is a difference."""
    old = Path(committed).read_text().splitlines()[1:] if Path(committed).is_file() else None
    return project.differences(committed, old, Path(written).read_text().splitlines()[1:],
                               " from the merged libraries", first=2)
