"""The stages as files: kit structure → characterised tables → per-cell Liberty → merged library.

Paths are relative to the project's root; the kit and the models are found under $PDK_ROOT.
characterise takes any combinational cell of the kit (udagecheck/cells.py says which are refused);
the merged library, the one signoff judges, holds the eight cells of CELLS only.
"""
from __future__ import annotations

import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

from . import cells as cells_mod
from . import characterize as ch
from .liberty import kit as kit_mod
from .liberty import writer

CELLS = ["sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__clkinv_8",
         "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
# corner → (kit Liberty whose header and arcs are read, process, vdd, temp, netlist variant)
CORNERS = {
    "tt_100C_1v80": ("tt_100C_1v80", "tt", 1.8, 100.0, "fresh"),
    # aged by NBTI to the mission profile's age (aging.py): signoff's second corner
    "tt_100C_1v80_aged": ("tt_100C_1v80", "tt", 1.8, 100.0, "aged"),
    # the same, aged under stress_condition gate_low_channel_high: the R5 study, never merged
    "tt_100C_1v80_aged_channel": ("tt_100C_1v80", "tt", 1.8, 100.0, "aged_channel"),
}
FRESH = "tt_100C_1v80"
BUILD = Path("build")
CONFIG = Path("signoff/udagecheck.toml")
STATS = ("transients", "loads", "hits", "misses", "widenings")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: it must name the folder holding sky130A")
    return Path(root)


def kit_liberty(kit_corner: str) -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{kit_corner}.lib"


def models() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def kit(corner: str, cells: list[str] = ()) -> dict:
    """The kit's structure of the eight cells and of `cells` (cached under build/kit)."""
    wanted = CELLS + sorted(set(cells) - set(CELLS))
    return kit_mod.read_kit(str(kit_liberty(CORNERS[corner][0])), wanted, str(BUILD / "kit"))


def refuse(corner: str, cells: list[str]) -> None:
    """SystemExit naming every cell of `cells` that is not a combinational kit cell, and why."""
    refused = cells_mod.refusals(str(kit_liberty(CORNERS[corner][0])), cells, str(BUILD / "kit"))
    if refused:
        raise SystemExit(cells_mod.message(refused))


def netlist(corner: str, cell: str) -> Path:
    return BUILD / "netlists" / corner / f"{cell}.spice"


def extract(corner: str, cell: str) -> Path:
    """build/netlists/CORNER/CELL.spice by signoff extract (the kit's layout, parasitics c)."""
    nl = netlist(corner, cell)
    if CORNERS[corner][4] != "fresh":
        raise SystemExit(f"{nl} is missing: an aged netlist is made by 'udagecheck age --corner {corner}' "
                         f"(make aged), never extracted")
    cmd = ["signoff", "extract", str(CONFIG), cell, "--to", str(nl.parent),
           "--out", str(BUILD / "signoff" / f"extract-{cell}")]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise SystemExit(f"{cell}: '{' '.join(cmd)}' could not run ({e})") from None
    if r.returncode or not nl.is_file():
        raise SystemExit(f"{cell}: '{' '.join(cmd)}' exited {r.returncode} and made "
                         f"{'' if nl.is_file() else 'no '}{nl}:\n{r.stdout}{r.stderr}")
    print(f"extracted {nl}", file=sys.stderr)
    return nl


def grid_file(cell: str) -> Path | None:
    """The cell's grid: the frozen one under grids/, else the one a study wrote under build/grids/."""
    name = f"{cell.removeprefix('sky130_fd_sc_hd__')}.json"
    return next((p for p in (Path("grids") / name, BUILD / "grids" / name) if p.is_file()), None)


def grids(cell: str) -> dict | None:
    p = grid_file(cell)
    return json.loads(p.read_text()) if p else None


def study_grids(corner: str, cells: list[str], workers: int | None) -> None:
    """build/grids/CELL.json by the grid study at this corner, for cells that have no grid yet."""
    from . import grids as grids_mod
    without = [c for c in cells if grid_file(c) is None]
    if not without:
        return
    print(f"no grid for {', '.join(without)}: the grid study runs first at {corner}", file=sys.stderr, flush=True)
    docs = grids_mod.study(without, [corner], workers, f"udagecheck characterize --corner {corner} {' '.join(without)}")
    for c, doc in docs.items():
        out = BUILD / "grids" / f"{c.removeprefix('sky130_fd_sc_hd__')}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(doc, indent=1) + "\n")
        print(f"wrote {out}: {doc['counts']['probes']} probes, {doc['counts']['transients']} transients",
              file=sys.stderr, flush=True)


def grid_source(cell: str, kit_grid: bool) -> str:
    """The Liberty comment's line on where a cell's index_1 and index_2 come from."""
    if kit_grid:
        return "Grid: the kit's index_1 and index_2 (--kit-grid); no grid study."
    p = grid_file(cell)
    if p is None:
        return "Grid: the kit's index_1 and index_2; the cell has no grid study."
    where = "grids" if p.parent == Path("grids") else "build/grids"
    return f"Grid: {where}/{p.name}, the grid study of {json.loads(p.read_text())['run']}."


def run_identity(command: str) -> str:
    """date, commit and command: what every generated file names as its run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += "+changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{date}, commit {commit}, '{command}'"


def setup(corner: str, k: dict, cache: Path | None = None) -> ch.Setup:
    _kc, process, vdd, temp, _variant = CORNERS[corner]
    return ch.Setup(corner, process, vdd, temp, str(models()), k["header"], build=str(BUILD),
                    cache=str(cache or BUILD / "cache"))


def characterise(corner: str, cells: list[str], workers: int | None = None,
                 cache: Path | None = None, kit_grid: bool = False) -> dict:
    """Characterise cells at a corner; writes build/char/CORNER/CELL.json and returns run counts.

    Any combinational kit cell: a refused one stops the run before its tables are read and before
    any simulation; a missing netlist is extracted first; a cell without a grid gets one from the
    grid study first, unless kit_grid keeps the kit's."""
    cells = list(dict.fromkeys(cells))
    refuse(corner, cells)
    for c in cells:
        if not netlist(corner, c).exists():
            extract(corner, c)
    k = kit(corner, cells)
    variant = CORNERS[corner][4]
    s = setup(corner, k, cache)
    refused = {}
    for c in cells:
        nl = netlist(corner, c)
        try:
            ports = ch.subckt_ports(str(nl), c)
            why = cells_mod.port_reasons(ports, k["cells"][c])
            if why:
                refused[c] = [f"{nl}: {w}" for w in why]
                continue
            parts = ch.cell_parts(c, k["cells"][c], str(nl.resolve()), variant)
        except ValueError as e:          # arcs.FunctionError too: an arc the engine cannot time
            refused[c] = [str(e)]
            continue
        if not any(p.arcs for p in parts):
            refused[c] = ["no timing arc in the kit's Liberty"]
    if refused:
        raise SystemExit(cells_mod.message(refused))
    if not kit_grid:
        study_grids(corner, cells, workers)
    parts_by_cell = {c: ch.cell_parts(c, k["cells"][c], str(netlist(corner, c).resolve()), variant,
                                      None if kit_grid else grids(c)) for c in cells}
    all_parts = [p for c in cells for p in parts_by_cell[c]]
    workers = workers or len(os.sched_getaffinity(0))
    balanced = ch.balance(all_parts, workers)
    res_balanced = ch.run_parts(s, balanced, workers)
    results = _rejoin(all_parts, balanced, res_balanced)
    stats = dict.fromkeys(STATS, 0)
    n = 0
    for c in cells:
        parts = parts_by_cell[c]
        res = results[n:n + len(parts)]
        n += len(parts)
        for r in res:
            for key in stats:
                stats[key] += _count(r, key)
        kc = k["cells"][c]
        measured = ch.assemble(kc, parts, res)
        slews = {}
        for part in parts:
            for arc, i1, _i2 in part.arcs:
                slews[arc.related_pin] = min(slews.get(arc.related_pin, i1[-1]), i1[-1])
        measured["pins"].update(ch.pin_capacitances(kc, parts, res, s.vdd, slews))
        measured["grid"] = grid_source(c, kit_grid)
        out = BUILD / "char" / corner / f"{c}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(measured, indent=1))
    return stats


def _count(result: dict, key: str) -> int:
    """A part's count; a missing one is an error, never a zero."""
    return result["stats"][key]


def _rejoin(parts: list, balanced: list, results: list) -> list:
    """Results of split parts merged back onto the parts they came from."""
    out = []
    it = iter(zip(balanced, results))
    for p in parts:
        merged = {"timing": {}, "pincap": {}, "points": {}, "stats": dict.fromkeys(STATS, 0)}
        names = {arc.name for arc, _i1, _i2 in p.arcs}
        while names - set(merged["timing"]):
            bp, r = next(it)
            for kind in ("timing", "pincap", "points"):
                merged[kind].update(r[kind])
            for k in merged["stats"]:
                merged["stats"][k] += _count(r, k)
        out.append(merged)
    return out


def write_liberty(corner: str, cells: list[str], command: str) -> list[Path]:
    k = kit(corner, cells)
    run = run_identity(command)
    written = []
    for c in cells:
        measured = json.loads((BUILD / "char" / corner / f"{c}.json").read_text())
        if CORNERS[corner][4] == "fresh":
            source = (f"Every table and capacitance: ngspice on build/netlists/{corner}/{c}.spice "
                      f"(signoff extract, parasitics c), models libs.tech/combined {CORNERS[corner][1]}.")
        else:
            source = (f"Every table and capacitance: ngspice on build/netlists/{corner}/{c}.spice, the "
                      f"extracted netlist aged by udagecheck/aging.py ({aged_profile(netlist(corner, c))}), "
                      f"models libs.tech/combined {CORNERS[corner][1]}.")
        text = writer.write_cell_library(k, c, measured, corner, [
            f"Generated by udagecheck (udagecheck/flow.py, udagecheck/liberty/writer.py); do not edit.",
            source, measured["grid"], f"Header, pins and arcs: the kit's sky130_fd_sc_hd__{CORNERS[corner][0]}.lib.",
            f"Run: {run}."])
        out = BUILD / "liberty" / corner / f"{c}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written.append(out)
    return written


def aged_profile(path: Path) -> str:
    """'profile NAME, sha256 …, stress_condition …' from an aged netlist's header."""
    from . import aging
    try:
        return aging.read_profile(Path(path).read_text())
    except aging.AgingError as e:
        raise SystemExit(f"{path}: {e}") from None


def age(corner: str, cells: list[str], profile_path: str, condition: str | None = None) -> list[Path]:
    """build/netlists/CORNER/CELL.spice, aged by the profile, from the fresh corner's netlist."""
    from . import aging
    if CORNERS[corner][4] == "fresh":
        raise SystemExit(f"{corner} is a fresh corner: its netlist is the extracted one")
    written = []
    for c in cells:
        fresh = netlist(FRESH, c)
        if not fresh.exists():
            extract(FRESH, c)
        aging.write(c, profile_path, fresh, netlist(corner, c), condition, FRESH)
        written.append(netlist(corner, c))
    return written


def merge(corner: str, command: str) -> Path:
    """build/liberty/CORNER/CELL.lib of the eight CELLS → build/lib/CORNER.lib (what signoff judges).

    Another cell's file beside them (udagecheck characterize of any kit cell) stays out."""
    files = sorted(f for f in (BUILD / "liberty" / corner).glob("*.lib") if f.stem in CELLS)
    if CORNERS[corner][4] == "aged_channel":
        raise SystemExit(f"{corner} is the stress-condition study's corner: it is never merged into a library")
    if not files:
        raise SystemExit(f"no Liberty of {', '.join(CELLS)} under {BUILD / 'liberty' / corner}: "
                         f"run 'make fresh' first")
    text = writer.merge_libraries([f.read_text() for f in files], corner, [
        "Generated by udagecheck (make lib): the merge of " + ", ".join(f.name for f in files) + ".",
        f"Run: {run_identity(command)}."])
    out = BUILD / "lib" / f"{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
