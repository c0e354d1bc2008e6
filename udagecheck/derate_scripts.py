"""set_timing_derate scripts per cell class"""
from __future__ import annotations

import argparse
import sys
import tempfile
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

import pandas as pd

from . import derate, gridfile, project
from .liberty.kit import KitLibertyError

PREFIX = "sky130_fd_sc_hd__"
RUN = "# Run: "
HEADER = "# set_timing_derate of "
INPUT_EDGES = ("rise", "fall")
# OpenSTA applies set_timing_derate -rise/-fall to the arc's input edge, not to its output edge:
# -rise scales the output fall of a negative_unate arc
CAUSED_BY = pd.DataFrame([("negative_unate", "fall", "rise"), ("negative_unate", "rise", "fall"),
                          ("positive_unate", "rise", "rise"), ("positive_unate", "fall", "fall"),
                          ("non_unate", "rise", "rise"), ("non_unate", "fall", "rise"),
                          ("non_unate", "rise", "fall"), ("non_unate", "fall", "fall")],
                         columns=["timing_sense", "edge", "input_edge"])
COLUMNS = ["cell", "class", "related_pin", "pin", "timing_sense", "edge", "derate", "slew", "load", "fresh", "aged"]


class DerateScriptError(ValueError):
    pass


def cell_class(cell: str, kit_cell: dict) -> str:
    """The kit's cell_footprint without the library prefix (nor3, clkinv)."""
    footprint = str(kit_cell.get("cell_footprint") or "")
    name = footprint.removeprefix(PREFIX)
    if not footprint.startswith(PREFIX) or not name:
        raise DerateScriptError(f"{cell}: the kit gives no cell_footprint {PREFIX}CLASS "
                                f"({footprint or 'none'}), so its cell class is unknown")
    return name


def edge_table(cells: list[str], kit: dict, fresh: dict, aged: dict) -> pd.DataFrame:
    """One row an output edge of every timing group: its largest aged/fresh over the entries at or
    above the floor and that entry, derate NaN where no entry reaches the floor."""
    rows = []
    for cell in cells:
        kit_cell = kit["cells"][cell]
        name = cell_class(cell, kit_cell)
        for pin, timing, f, a in derate.timing_groups(cell, kit_cell, fresh[cell], aged[cell]):
            best, _small = derate.edge_derates(cell, pin, timing, f, a)
            for edge, d in best.items():
                found = (d.derate, d.slew, d.load, d.fresh, d.aged) if d else (float("nan"),) * 5
                rows.append((cell, name, timing["related_pin"], pin, timing["timing_sense"], edge, *found))
    return pd.DataFrame(rows, columns=COLUMNS)


def class_derates(table: pd.DataFrame) -> pd.DataFrame:
    """Per (class, input edge): the largest derate over the output edges that the input edge causes,
    with the row that sets it. The first of equal derates is kept."""
    unknown = table[~table["timing_sense"].isin(CAUSED_BY["timing_sense"])]
    if not unknown.empty:
        first = unknown.iloc[0]
        raise DerateScriptError(f"{first['cell']} {first['related_pin']}->{first['pin']}: timing_sense "
                                f"{first['timing_sense']!r} is none of {', '.join(CAUSED_BY['timing_sense'].unique())}")

    # output edges to the input edges causing them
    rows = table.merge(CAUSED_BY, on=["timing_sense", "edge"]).dropna(subset=["derate"])
    worst = rows.loc[rows.groupby(["class", "input_edge"])["derate"].idxmax()].set_index(["class", "input_edge"])

    # every class needs both input edges
    wanted = pd.MultiIndex.from_product([sorted(table["class"].unique()), INPUT_EDGES], names=["class", "input_edge"])
    missing = wanted.difference(worst.index)
    if len(missing):
        raise DerateScriptError("; ".join(f"class {c}: no output edge caused by an input {e} has a fresh entry "
                                          f"of {derate.FLOOR_NS * 1e3:g} ps or more, so -{e} has no derate"
                                          for c, e in missing))
    worst = worst.reindex(wanted)
    worst["D"] = worst["derate"].map(round_up)
    return worst


def round_up(ratio: float) -> str:
    """The ratio rounded up at the fifth decimal: a late derate never below the measured ratio."""
    # from the shortest decimal of the float, so that 1.3 stays 1.30000 and is not 1.30001 for
    # its binary tail; the written D still reads back as no less than the ratio
    return f"{Decimal(repr(ratio)).quantize(Decimal('0.00001'), rounding=ROUND_CEILING):.5f}"


def left_out_classes(cells: list[str], kit: dict, aged: str) -> dict:
    """{class: why} of the classes holding a cell that its grid file leaves out of either library."""
    out = {}
    for corner in (project.FRESH, aged):
        for cell, miss in gridfile.left_out(cells, corner).items():
            name = cell_class(cell, kit["cells"][cell])
            out.setdefault(name, []).append(f"{project.short(cell)} is left out of {corner} by its grid file: "
                                            f"{gridfile.reason(cell, miss)}")
    return {name: "; ".join(why) for name, why in out.items()}


def _arc(row: pd.Series) -> str:
    return f"{project.short(row['cell'])} {row['related_pin']}->{row['pin']} {row['timing_sense']}"


def write(table: pd.DataFrame, worst: pd.DataFrame, left_out: dict, out: Path, libraries: list[Path],
          run: str) -> list[Path]:
    """CLASS.tcl for every class of `worst` and all.tcl sourcing them; a generated .tcl in `out`
    that is not written again is removed."""
    out.mkdir(parents=True, exist_ok=True)
    made = (f"# Generated by udagecheck/derate_scripts.py from {libraries[1].as_posix()} over "
            f"{libraries[0].as_posix()}; do not edit.")
    written = []
    for name in worst.index.get_level_values("class").unique():
        lines = [f"{HEADER}class {name}: NBTI aged over fresh, late cell delay.", made, RUN + run,
                 "# OpenSTA applies -rise and -fall to the arc's input edge.",
                 f"# Ratios only where the fresh delay is {derate.FLOOR_NS * 1e3:g} ps or more, each D rounded up "
                 "at the fifth decimal."]
        for edge in INPUT_EDGES:
            w = worst.loc[(name, edge)]
            lines.append(f"# -{edge} {w['D']}: {_arc(w)}, output {w['edge']} at {w['slew']:g} ns, {w['load']:g} pF "
                         f"(fresh {w['fresh'] * 1e3:.3f} ps, aged {w['aged'] * 1e3:.3f} ps, ratio {w['derate']:.6f})")
        for _, row in table[(table["class"] == name) & table["derate"].isna()].iterrows():
            lines.append(f"# no ratio on {_arc(row)} output {row['edge']}: every fresh entry is under "
                         f"{derate.FLOOR_NS * 1e3:g} ps")
        for cell in table.loc[table["class"] == name, "cell"].unique():
            lines += [f"set_timing_derate -late -cell_delay -{edge} {worst.loc[(name, edge), 'D']} "
                      f"[get_lib_cells */{cell}]" for edge in INPUT_EDGES]
        written.append(out / f"{name}.tcl")
        written[-1].write_text("\n".join(lines) + "\n")

    lines = [f"{HEADER}every cell class: NBTI aged over fresh, late cell delay.", made, RUN + run]
    lines += [f"# class {name} left out: {why}" for name, why in sorted(left_out.items())]
    lines += [f"source [file join [file dirname [info script]] {p.name}]" for p in written]
    written.append(out / "all.tcl")
    written[-1].write_text("\n".join(lines) + "\n")

    # remove a class file of an earlier run
    for p in set(out.glob("*.tcl")) - set(written):
        if p.read_text().startswith(HEADER):
            p.unlink()
    return written


def generate(cells: list[str], aged: str, out: Path, command: str) -> tuple[pd.DataFrame, pd.DataFrame]:
    """Write the scripts of `cells` from the merged libraries; returns the edge table and the class
    derates."""
    cells = list(dict.fromkeys(cells))
    kit = project.kit(project.FRESH, cells)
    left_out = left_out_classes(cells, kit, aged)
    kept = [c for c in cells if cell_class(c, kit["cells"][c]) not in left_out]
    if not kept:
        raise DerateScriptError("every cell named is in a class left out of a library, no script to write")
    libraries = [project.BUILD / "lib" / f"{corner}.lib" for corner in (project.FRESH, aged)]
    fresh, aged_tables = (derate.load_library(lib, kept) for lib in libraries)
    table = edge_table(kept, kit, fresh, aged_tables)
    worst = class_derates(table)
    write(table, worst, left_out, out, libraries, project.run_identity(command))
    return table, worst


def differences(committed: Path, written: Path) -> list[str]:
    """Where the committed scripts differ from the ones written now, the run line aside; empty
    when they agree. A missing or an extra file is a difference."""
    def body(p: Path) -> list[str]:
        lines = p.read_text().splitlines()
        run = next((n for n, line in enumerate(lines) if line.startswith(RUN)), None)
        return lines if run is None else lines[:run] + lines[run + 1:]

    committed, written = Path(committed), Path(written)
    old = {p.name for p in committed.glob("*.tcl")}
    new = {p.name for p in written.glob("*.tcl")}
    found = [f"{committed / n} is missing: run 'make reports' and commit it" for n in sorted(new - old)]
    found += [f"{committed / n} is not written from the merged libraries now: run 'make reports' and commit "
              "its removal" for n in sorted(old - new)]
    for n in sorted(old & new):
        a, b = body(committed / n), body(written / n)
        if a != b:
            first = next(((x, y) for x, y in zip(a, b) if x != y), None)
            why = (f"committed {first[0]!r}, written now {first[1]!r}" if first else
                   f"{len(a)} committed lines, {len(b)} written now")
            found.append(f"{committed / n} differs from the one written now from the merged libraries ({why}): "
                         "run 'make reports' and commit it")
    return found


def check(cells: list[str], aged: str, committed: Path) -> list[str]:
    """The committed scripts against a fresh write into a temporary folder."""
    with tempfile.TemporaryDirectory() as folder:
        generate(cells, aged, Path(folder), "udagecheck.derate_scripts check")
        return differences(Path(committed), Path(folder))


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m udagecheck.derate_scripts")
    ap.add_argument("--aged", required=True, choices=sorted(project.LIBRARY_CORNERS))
    ap.add_argument("--out", required=True, help="folder of CLASS.tcl and all.tcl")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        _table, worst = generate(a.cells, a.aged, Path(a.out), "python -m udagecheck.derate_scripts " + " ".join(argv))
    except (derate.DerateError, DerateScriptError, gridfile.GridFileError, KitLibertyError) as e:
        print(f"udagecheck.derate_scripts: {e}", file=sys.stderr)
        return 1
    for (name, edge), w in worst.iterrows():
        print(f"{name:<8} -{edge:<4} {w['D']}  {_arc(w)}, output {w['edge']} at {w['slew']:g} ns, {w['load']:g} pF",
              file=sys.stderr)
    print(f"wrote {len(worst) // 2} class scripts and all.tcl in {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
