"""Ageing findings"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from .. import profile as profile_mod, project  # noqa: E402
from ..engine import gridfile  # noqa: E402
from ..liberty import kit as kit_mod  # noqa: E402
from ..liberty.kit import KitLibertyError  # noqa: E402
from . import derate  # noqa: E402

GENERATOR = "udagecheck/findings/page.py"
PREFIX = "sky130_fd_sc_hd__"
RUN = "Run: "
WRITTEN_BY = "The page is written by "
ARC = ["cell", "pin", "related_pin", "timing_sense"]
EDGES = tuple(edge for edge, _name in derate.EDGES)
SENSES = ("positive_unate", "negative_unate", "non_unate")
DERATE_COLUMNS = {"cell": str, "pin": str, "related_pin": str, "timing_sense": SENSES, "edge": EDGES,
                  "derate": float, "at_slew_ns": float, "at_load_pf": float, "fresh_ps": float, "aged_ps": float}
DOMINANT_COLUMNS = {"cell": str, "pin": str, "related_pin": str, "timing_sense": SENSES, "edge": EDGES,
                    "slew_ns": float, "load_pf": float, "side": str, "kind": ("pMOS", "nMOS"), "transistor": str,
                    "gate": str, "fingers": int,
                    "dvth_mv": float, "aged_ps": float, "unshifted_ps": float, "change_ps": float,
                    "full_change_ps": float, "share": float, "dominant": bool}
# derate.csv rounds the derate to five decimals
DERATE_TOLERANCE = 5e-6 + 1e-12


class FindingsError(ValueError):
    pass


class Entries(NamedTuple):
    slew: np.ndarray             # ns, index_1
    load: np.ndarray             # pF, index_2
    fresh: np.ndarray            # ns
    aged: np.ndarray             # ns
    figure: np.ndarray           # (aged − fresh) / (fresh + slew)


@dataclass(frozen=True)
class ArcLimit:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    edge: str                    # output edge of the worst entry
    figure: float                # (aged − fresh) / (fresh + input transition) at the worst entry
    slew: float                  # ns
    load: float                  # pF
    fresh: float                 # ns
    aged: float                  # ns
    limit: float

    @property
    def over(self) -> bool:
        return self.aged > self.fresh and self.figure > self.limit

    @property
    def margin(self) -> float:
        return self.figure - self.limit


def entry_figures(where: str, fresh: dict, aged: dict) -> dict[str, Entries]:
    """{output edge: its entries}, the figure at every entry of cell_rise and cell_fall, signed and
    with no floor."""
    out = {}
    for edge, name in derate.EDGES:
        i1, i2, fv, av = derate.paired_table(fresh, aged, name, where)
        slew, load = np.asarray(i1, dtype=float), np.asarray(i2, dtype=float)
        f, a = np.asarray(fv, dtype=float), np.asarray(av, dtype=float)
        base = f + slew[:, None]

        # a delay never falls below minus half the full input ramp (0.83 × a 20-80 % transition), so
        # fresh delay plus transition is positive in any table that is not garbled
        if (base <= 0).any():
            i, j = np.argwhere(base <= 0)[0]
            raise derate.DerateError(f"{where} fresh: {name} at {slew[i]:g} ns, {load[j]:g} pF is {f[i, j]:g} ns, "
                                     "so fresh delay plus input transition is not positive")
        out[edge] = Entries(slew, load, f, a, (a - f) / base)
    return out


def arc_limit(cell: str, pin: str, timing: dict, fresh: dict, aged: dict, limit: float) -> ArcLimit:
    """The arc's worst figure over both tables and the entry that sets it. The first of equal
    figures is kept: cell_rise before cell_fall, then row by row."""
    where = f"{cell} {timing['related_pin']}→{pin} {timing['timing_sense']}"
    tables = entry_figures(where, fresh, aged)
    flat = np.concatenate([t.figure.ravel() for t in tables.values()])
    k = int(np.argmax(flat))
    for edge, t in tables.items():
        if k < t.figure.size:
            break
        k -= t.figure.size
    i, j = np.unravel_index(k, t.figure.shape)
    return ArcLimit(cell, pin, timing["related_pin"], timing["timing_sense"], edge, float(t.figure[i, j]),
                    float(t.slew[i]), float(t.load[j]), float(t.fresh[i, j]), float(t.aged[i, j]), limit)


def cell_limits(cell: str, kit_cell: dict, fresh: dict, aged: dict, limit: float) -> list[ArcLimit]:
    """Every timing group of a cell, in the kit's order."""
    return [arc_limit(cell, pin, timing, f, a, limit) for pin, timing, f, a in derate.timing_groups(cell, kit_cell, fresh, aged)]


def limit_frame(limits: list[ArcLimit]) -> pd.DataFrame:
    """The arcs in library order, the cell without its library prefix."""
    frame = pd.DataFrame([dataclasses.asdict(r) for r in limits],
                         columns=[f.name for f in dataclasses.fields(ArcLimit)])
    frame["over"] = [r.over for r in limits]
    frame["margin"] = [r.margin for r in limits]
    frame["cell"] = frame["cell"].str.removeprefix(PREFIX)
    return frame.rename(columns={"edge": "worst_edge", "slew": "worst_slew", "load": "worst_load",
                                 "fresh": "worst_fresh", "aged": "worst_aged"})


def order(arcs: pd.DataFrame) -> pd.DataFrame:
    """The arcs over the limit first, by how far over, largest first; then the rest as given."""
    over = arcs[arcs["over"]].sort_values("margin", ascending=False, kind="stable")
    return pd.concat([over, arcs[~arcs["over"]]])


def cells_over(arcs: pd.DataFrame) -> pd.DataFrame:
    """A row per cell with an arc over the limit: its worst arc, arcs over and arcs in all, by how far
    over, largest first. The first of equal figures is kept."""
    over = arcs[arcs["over"]]
    worst = over.loc[over.groupby("cell", sort=False)["figure"].idxmax()].copy()
    worst["arcs_over"] = over.groupby("cell").size().reindex(worst["cell"]).to_numpy()
    worst["arcs"] = arcs.groupby("cell").size().reindex(worst["cell"]).to_numpy()
    return worst.sort_values("margin", ascending=False, kind="stable")


# --- the CSVs read ---------------------------------------------------------------------------------

def _column(path: Path, column: pd.Series, kind) -> pd.Series:
    """A column converted to its kind; a value that is not one raises FindingsError naming its line."""
    if kind is float or kind is int:
        values = pd.to_numeric(column, errors="coerce")
        bad = values.isna() | ~np.isfinite(values.fillna(0))
        if kind is int:
            bad |= values.fillna(0) != values.fillna(0).round()
        what = "a finite number" if kind is float else "a whole number"
    elif kind is bool:
        values = column.map({"True": True, "False": False})
        bad, what = values.isna(), "True or False"
    elif isinstance(kind, tuple):
        values, bad, what = column, ~column.isin(kind), " or ".join(kind)
    else:
        values, bad, what = column, column.str.strip() == "", "a name"
    if bad.any():
        line = bad.idxmax()
        raise FindingsError(f"{path}: line {line}: {column.name} {column[line]!r} is not {what}")
    return values.astype(int) if kind is int else values.astype(bool) if kind is bool else values


def read_csv(path: Path, columns: dict, remedy: str) -> tuple[str, pd.DataFrame]:
    """(comment line, rows) of a generated CSV; the frame's index is the file's line number. A
    missing file, a line that does not parse or a value of the wrong kind raises FindingsError
    naming the file."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FindingsError(f"{path} is missing: {remedy}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise FindingsError(f"{path} cannot be read ({e})") from None
    if not lines or not lines[0].startswith("# Generated by "):
        raise FindingsError(f"{path}: line 1 is not the comment line '# Generated by ...; run ...'")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != list(columns):
        raise FindingsError(f"{path}: line 2 names the columns {','.join(rows[0]) if rows else 'none'}, "
                            f"not {','.join(columns)}")
    for n, row in enumerate(rows[1:], 3):
        if len(row) != len(columns):
            raise FindingsError(f"{path}: line {n} holds {len(row)} fields, not {len(columns)}")
    if len(rows) < 2:
        raise FindingsError(f"{path}: holds no rows")
    frame = pd.DataFrame(rows[1:], columns=list(columns), index=range(3, len(rows) + 2))
    for name, kind in columns.items():
        frame[name] = _column(path, frame[name], kind)
    return lines[0], frame


def _arc_name(row) -> str:
    return f"{row.cell} {row.related_pin}→{row.pin} {row.timing_sense}"


def derate_rows(path: Path, arcs: pd.DataFrame, derates: list[derate.ArcDerate]) -> tuple[str, pd.DataFrame]:
    """derate.csv's row of every arc, held to the derates the merged libraries give now."""
    remedy = "run 'make reports' (udagecheck derate writes it)"
    head, table = read_csv(path, DERATE_COLUMNS, remedy)
    table = table[table["cell"].isin(arcs["cell"])]
    twice = table.duplicated(ARC)
    if twice.any():
        raise FindingsError(f"{path}: line {twice.idxmax()}: {_arc_name(table.loc[twice.idxmax()])} a second time")
    found = arcs[ARC].merge(table[ARC].reset_index(names="line"), on=ARC, how="outer", indicator=True)
    missing = found[found["_merge"] == "left_only"]
    if len(missing):
        raise FindingsError(f"{path} holds no row for {_arc_name(missing.iloc[0])}: {remedy}")
    extra = found[found["_merge"] == "right_only"]
    if len(extra):
        raise FindingsError(f"{path}: line {int(extra.iloc[0]['line'])}: {_arc_name(extra.iloc[0])} is no arc of "
                            "the merged libraries")

    # the derate the merged libraries give now, against the file's
    now = pd.DataFrame([dataclasses.asdict(d) for d in derates])
    now["cell"] = now["cell"].str.removeprefix(PREFIX)
    both = table.reset_index(names="line").merge(now, on=ARC)
    differ = ((both["edge_x"] != both["edge_y"]) | ((both["derate_x"] - both["derate_y"]).abs() > DERATE_TOLERANCE)
              | ~np.isclose(both["at_slew_ns"], both["slew"], rtol=1e-9, atol=0)
              | ~np.isclose(both["at_load_pf"], both["load"], rtol=1e-9, atol=0))
    if differ.any():
        r = both[differ].iloc[0]
        raise FindingsError(f"{path}: line {r['line']}: {_arc_name(r)} derate {r['derate_x']:g} ({r['edge_x']}, "
                            f"{r['at_slew_ns']:g} ns, {r['at_load_pf']:g} pF), the merged libraries give "
                            f"{r['derate_y']:.5f} ({r['edge_y']}, {r['slew']:g} ns, {r['load']:g} pF): {remedy}")
    return head, table.rename(columns={"edge": "derate_edge", "at_slew_ns": "derate_slew",
                                       "at_load_pf": "derate_load"})[ARC + ["derate", "derate_edge", "derate_slew",
                                                                          "derate_load"]]


def largest_nmos(table: pd.DataFrame) -> pd.DataFrame:
    """The nMOS row of every arc and output edge whose shift alone changes the delay most (largest
    |change_ps|, the first of equal ones in the file's order); none for an arc without nMOS rows."""
    nmos = table[table["kind"] == "nMOS"]
    first = nmos["change_ps"].abs().groupby([nmos[c] for c in ARC + ["edge"]], sort=False).idxmax()
    return nmos.loc[first.to_numpy()]


def dominant_rows(path: Path, arcs: pd.DataFrame, prof) -> tuple[str, pd.DataFrame]:
    """dominant.csv's dominant pMOS and largest nMOS of every arc on the output edge that carries
    its derate. The file must carry the profile's PBTI line, and it holds nMOS rows exactly when
    the profile has PBTI."""
    remedy = "run 'make reports' (udagecheck/findings/dominant.py writes it)"
    head, table = read_csv(path, DOMINANT_COLUMNS, remedy)
    pbti = prof.pbti_line().rstrip(".")
    if pbti not in head:
        raise FindingsError(f"{path}: line 1 does not carry the profile's PBTI line '{pbti}': {remedy}")
    table = table[table["cell"].isin(arcs["cell"])]
    twice = table.duplicated(ARC + ["edge", "transistor"])
    if twice.any():
        line = twice.idxmax()
        raise FindingsError(f"{path}: line {line}: {_arc_name(table.loc[line])} {table.loc[line, 'edge']} "
                            f"{table.loc[line, 'transistor']} a second time")

    # only a pMOS can be dominant
    nmos = table["kind"] == "nMOS"
    wrong_kind = table["dominant"] & nmos
    if wrong_kind.any():
        line = wrong_kind.idxmax()
        raise FindingsError(f"{path}: line {line}: nMOS {table.loc[line, 'transistor']} is marked dominant, but only "
                            "a pMOS can be")

    # nMOS rows on every arc and edge with PBTI, on none without
    groups = table.groupby(ARC + ["edge"], sort=False)
    if prof.pbti:
        bare = ~nmos.groupby([table[c] for c in ARC + ["edge"]], sort=False).transform("any")
        if bare.any():
            line = bare.idxmax()
            raise FindingsError(f"{path}: line {line}: {_arc_name(table.loc[line])} output {table.loc[line, 'edge']} "
                                f"has no nMOS row, but the profile ages every nMOS by PBTI: {remedy}")
    elif nmos.any():
        line = nmos.idxmax()
        raise FindingsError(f"{path}: line {line}: nMOS {table.loc[line, 'transistor']} has a share, but the profile "
                            f"has no PBTI: {remedy}")

    # one dominant pMOS per arc and edge, the one of the largest |change_ps| among the pMOS
    count = groups["dominant"].transform("sum")
    if (count != 1).any():
        line = (count != 1).idxmax()
        raise FindingsError(f"{path}: line {line}: {_arc_name(table.loc[line])} output {table.loc[line, 'edge']} "
                            f"has {count[line]} rows marked dominant, not one")
    pmos = table[~nmos]
    largest = pmos.groupby(ARC + ["edge"], sort=False)["change_ps"].transform(lambda s: s.abs().max())
    wrong = pmos["dominant"] & (pmos["change_ps"].abs() < largest)
    if wrong.any():
        line = wrong.idxmax()
        raise FindingsError(f"{path}: line {line}: {table.loc[line, 'transistor']} is marked dominant, but another "
                            f"pMOS of {_arc_name(table.loc[line])} output {table.loc[line, 'edge']} changes the delay "
                            "more")

    # the dominant pMOS and the largest nMOS of the edge that carries the derate
    keys = ARC + ["derate_edge"]
    dominant = table[table["dominant"]].rename(columns={"edge": "derate_edge", "transistor": "pmos"})
    found = arcs[keys].merge(dominant, on=keys, how="left", indicator=True)
    missing = found[found["_merge"] == "left_only"]
    if len(missing):
        r = missing.iloc[0]
        raise FindingsError(f"{path} holds no dominant pMOS of {_arc_name(r)} output {r['derate_edge']}, the edge "
                            f"that carries its derate: {remedy}")
    nmos_columns = {"transistor": "nmos", "gate": "nmos_gate", "fingers": "nmos_fingers", "dvth_mv": "nmos_dvth_mv",
                    "share": "nmos_share"}
    largest_n = largest_nmos(table).rename(columns={"edge": "derate_edge", **nmos_columns})
    rows = dominant[keys + ["pmos", "gate", "fingers", "dvth_mv", "side", "slew_ns", "load_pf", "share"]]
    return head, rows.merge(largest_n[keys + list(nmos_columns.values())], on=keys, how="left")


def origin(head: str) -> str:
    """The generator and run a CSV's comment line names."""
    text = head.removeprefix("# Generated by ")
    generator = text.split(";")[0].split(" from ")[0]
    run = text.rpartition("; run ")[2].split(", '")[0].split(". ")[0].rstrip(".") if "; run " in text else "not named"
    return f"{generator}, run {run}"


# --- the page ----------------------------------------------------------------------------------------

def libraries() -> list[Path]:
    return [project.BUILD / "lib" / f"{corner}.lib" for corner in (project.FRESH, project.AGED)]


def findings(cells: list[str], prof, derate_path: Path, dominant_path: Path) -> dict:
    """The arcs of `cells` with their limit figures, derates, dominant pMOS and largest nMOS, in the
    page's order, the cells left out of a library, and the comment line of each CSV."""
    cells = [c if c.startswith(PREFIX) else PREFIX + c for c in dict.fromkeys(cells)]
    k = kit_mod.kit(project.FRESH, cells)
    left_out = {**gridfile.left_out(cells, project.AGED), **gridfile.left_out(cells, project.FRESH)}
    cells = [c for c in cells if c not in left_out]
    if not cells:
        raise FindingsError("every cell named is left out of a library, no findings to write")
    fresh, aged = (derate.load_library(lib, cells) for lib in libraries())
    limits, derates = [], []
    for c in cells:
        limits += cell_limits(c, k["cells"][c], fresh[c], aged[c], prof.derate_limit)
        derates += derate.cell_derates(c, k["cells"][c], fresh[c], aged[c])[0]
    arcs = limit_frame(limits)
    derate_head, by_derate = derate_rows(derate_path, arcs, derates)
    arcs = arcs.merge(by_derate, on=ARC, how="left")
    dominant_head, by_dominant = dominant_rows(dominant_path, arcs, prof)
    arcs = arcs.merge(by_dominant, on=ARC + ["derate_edge"], how="left")
    return {"arcs": order(arcs), "library_order": arcs, "left_out": left_out,
            "heads": {derate_path: derate_head, dominant_path: dominant_head}}


def plot(arcs: pd.DataFrame, path: Path) -> None:
    """Derate per arc, the arcs of a cell side by side, a gap between cells."""
    cells = list(dict.fromkeys(arcs["cell"]))
    group = arcs["cell"].map({c: n for n, c in enumerate(cells)}).to_numpy()
    x = np.arange(len(arcs)) + group
    colours = plt.get_cmap("tab10")(group % 10)
    fig, ax = plt.subplots(figsize=(8, 3))
    ax.bar(x, arcs["derate"] - 1, bottom=1, color=colours, width=0.8)
    sign = arcs["timing_sense"].map({"positive_unate": " +", "negative_unate": " −", "non_unate": ""})
    ax.set_xticks(x, arcs["related_pin"] + "→" + arcs["pin"] + sign, rotation=90, fontsize=6)
    top = float(arcs["derate"].max())
    ax.set_ylim(1, 1 + (top - 1) * 1.2)
    for n, c in enumerate(cells):
        ax.text(x[group == n].mean(), 1 + (top - 1) * 1.1, c, ha="center", fontsize=7)
    ax.set_ylabel("derate, aged/fresh", fontsize=8)
    ax.tick_params(axis="y", labelsize=7)
    ax.set_xlim(x.min() - 1, x.max() + 1)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def _entry(edge: str, slew: float, load: float) -> str:
    return f"{edge}, {slew:.10g} ns, {load:.10g} pF"


def _transistor(name: str, gate: str, fingers: int, dvth_mv: float) -> str:
    return f"{name} (gate {gate}, {fingers} finger{'' if fingers == 1 else 's'}, {dvth_mv:g} mV)"


def _arc_row(r) -> list[str]:
    if pd.isna(r.nmos):
        nmos, nmos_share = "none, the profile has no PBTI", "none"
    else:
        nmos, nmos_share = _transistor(r.nmos, r.nmos_gate, int(r.nmos_fingers), r.nmos_dvth_mv), f"{r.nmos_share:.3f}"
    return [r.cell, f"{r.related_pin}→{r.pin}", r.timing_sense, f"yes, by {r.margin:.5f}" if r.over else "no",
            f"{r.figure:.5f}", _entry(r.worst_edge, r.worst_slew, r.worst_load), f"{r.derate:.5f}",
            _entry(r.derate_edge, r.derate_slew, r.derate_load),
            _transistor(r.pmos, r.gate, r.fingers, r.dvth_mv), f"{r.share:.3f}", nmos, nmos_share,
            f"{r.side}, {r.slew_ns:.10g} ns, {r.load_pf:.10g} pF"]


def markdown_table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def page(found: dict, prof, figure: str, run: str, files: list[tuple[str, str, str]]) -> str:
    arcs, limit = found["arcs"], prof.derate_limit
    over = cells_over(arcs)
    cells = list(dict.fromkeys(found["library_order"]["cell"]))
    lines = [
        "# Ageing findings: the derate limit and the dominant pMOS", "",
        f"{RUN}{run}.", "",
        f"{int(arcs['over'].sum())} of {len(arcs)} arcs in {len(over)} of {len(cells)} cells are over the derate "
        f"limit of {limit:g} after {prof.age / 3.15576e7:g} years at {prof.temperature - 273.15:g} °C (profile "
        f"{prof.name}). An arc is over the limit when its delay change over the fresh delay plus the input "
        "transition, (aged − fresh) / (fresh + input transition), exceeds the limit at any entry of its cell_rise "
        "or cell_fall table. This figure is signed and has no floor, so entries with negative or near-zero fresh "
        "delays count, and an entry that gets faster with age is never over.", "",
        f"NBTI: every pMOS. {prof.pbti_line()}", ""]
    for c, miss in found["left_out"].items():
        lines += [f"{project.short(c)} is left out of a library by its grid file and has no findings: "
                  f"{gridfile.reason(c, miss)}.", ""]

    # cells over the limit
    lines += ["## Cells over the limit", ""]
    if len(over):
        lines += ["The worst figure of a cell is the largest over its arcs. You should look at these cells "
                  "first, because their delays grow by more than the guard band allows.", ""]
        lines += markdown_table(["cell", "arcs over", "worst figure", "over by", "arc that sets it", "entry (output edge, "
                         "input transition, load)"],
                        [[r.cell, f"{r.arcs_over} of {r.arcs}", f"{r.figure:.5f}", f"{r.margin:.5f}",
                          f"{r.related_pin}→{r.pin} {r.timing_sense}", _entry(r.worst_edge, r.worst_slew,
                                                                              r.worst_load)]
                         for r in over.itertuples()])
    else:
        lines += [f"No cell is over the limit of {limit:g}."]

    # arcs
    lines += ["", "## Arcs", "",
              "The arcs over the limit come first, sorted by how far over, and the rest follow in library order. "
              "The worst figure is given with the entry that sets it. The derate and its entry are read from "
              "the derate CSV. The dominant pMOS is the one whose shift alone changes the delay most on the output "
              "edge that carries the derate. It is measured with the side state and at the entry given, and its "
              "share is its own delay change over the change with every transistor of both kinds shifted. The "
              "largest nMOS is the nMOS whose shift alone changes the delay most on the same output edge, with the "
              "same side state and entry, and its share is taken the same way. It is none when the profile has no "
              "PBTI, because the aged netlists then shift no nMOS. The shares of a cell's transistors need not add "
              "up to 1, because the shifts interact.", ""]
    lines += markdown_table(["cell", "arc", "timing_sense", "over the limit", "worst figure", "entry of the worst figure",
                     "derate", "entry of the derate", "dominant pMOS", "share", "largest nMOS", "nMOS share",
                     "shares measured at"],
                    [_arc_row(r) for r in arcs.itertuples()])
    lines += ["", f"![Derate per arc, grouped by cell]({figure})", "",
              "The figure shows the derate of every arc, grouped by cell. An arc is labelled by its related pin "
              "and output pin, with + for positive_unate and − for negative_unate.", ""]

    # the limit against the derate
    lines += ["## The limit and the derate", "",
              "The derate and the limit measure different things, so you must not compare one with the other. "
              "The derate is the raw ratio aged/fresh, taken only at entries whose fresh delay is at least "
              f"{derate.FLOOR_NS * 1e3:g} ps, and it feeds the derate scripts under sta/derate/. It is largest where "
              "the fresh delay is short against the change. The limit's figure divides the change by the fresh delay "
              "plus the input transition, so a small change on a slow input ramp is not mistaken for a large "
              "slowdown. It has no floor and changes smoothly with the fresh delay, so two cells that age equally are "
              "judged alike when their fresh delays lie on either side of the derate's floor.", ""]

    # files read
    lines += ["## Files read", "", f"{WRITTEN_BY}{GENERATOR} from these files.", ""]
    lines += markdown_table(["file", "read for", "origin"], [list(f) for f in files])
    return "\n".join(lines) + "\n"


def write(cells: list[str], profile_path: Path, derate_path: Path, dominant_path: Path, out: Path,
          command: str) -> Path:
    """The page and its figure beside it (OUT_derate.png); returns the figure's path."""
    try:
        prof = profile_mod.load(profile_path)
        found = findings(cells, prof, derate_path, dominant_path)
    except (derate.DerateError, profile_mod.ProfileError, KitLibertyError, gridfile.GridFileError) as e:
        raise FindingsError(str(e)) from None
    figure = out.with_name(f"{out.stem}_derate.png")
    fresh_lib, aged_lib = libraries()
    files = [(profile_path.as_posix(), f"derate_limit {prof.derate_limit:g}, {'PBTI' if prof.pbti else 'no PBTI'}",
              f"sha256 {prof.sha256[:16]}"),
             (fresh_lib.as_posix(), "fresh cell_rise and cell_fall", "merged library"),
             (aged_lib.as_posix(), "aged cell_rise and cell_fall", "merged library"),
             (derate_path.as_posix(), "derate and the entry that carries it", origin(found["heads"][derate_path])),
             (dominant_path.as_posix(), "each transistor's share, the dominant pMOS and the largest nMOS",
              origin(found["heads"][dominant_path]))]
    plot(found["library_order"], figure)
    out.write_text(page(found, prof, figure.name, project.run_identity(command), files))
    return figure


def differences(written: Path, committed: Path) -> list[str]:
    """Where a page written now differs from the committed one, its run line and its generator's
    name aside (both name the run that wrote it); empty when they agree. A missing committed file is
    a difference."""
    body = lambda p: [WRITTEN_BY if line.startswith(WRITTEN_BY) else line
                      for line in Path(p).read_text().splitlines() if not line.startswith(RUN)]
    return project.differences(committed, body(committed) if Path(committed).is_file() else None,
                               body(written), " from the merged libraries and CSVs")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.findings.page")
    ap.add_argument("--profile", required=True)
    ap.add_argument("--derate", required=True, help="derate.csv, as udagecheck derate writes it")
    ap.add_argument("--dominant", required=True, help="dominant.csv, as udagecheck/findings/dominant.py writes it")
    ap.add_argument("--out", required=True, help="the page; its figure is written beside it as OUT_derate.png")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    command = "python -m udagecheck.findings.page " + " ".join(argv if argv is not None else sys.argv[1:])
    out = Path(a.out)
    try:
        figure = write(a.cells, Path(a.profile), Path(a.derate), Path(a.dominant), out, command)
    except FindingsError as e:
        raise SystemExit(f"udagecheck findings: {e}") from None
    print(f"wrote {out} and {figure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
