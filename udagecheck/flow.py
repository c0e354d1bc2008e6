"""The stages as files: kit structure → characterised tables → per-cell Liberty → merged library.

Paths are relative to the project's root; the kit and the models are found under $PDK_ROOT.
"""
from __future__ import annotations

import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

from . import characterize as ch
from .liberty import kit as kit_mod
from .liberty import writer

CELLS = ["sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__clkinv_8",
         "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
# corner → (kit Liberty whose header and arcs are read, process, vdd, temp, netlist variant)
CORNERS = {
    "tt_100C_1v80": ("tt_100C_1v80", "tt", 1.8, 100.0, "fresh"),
}
BUILD = Path("build")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: it must name the folder holding sky130A")
    return Path(root)


def kit_liberty(kit_corner: str) -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{kit_corner}.lib"


def models() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def kit(corner: str) -> dict:
    return kit_mod.read_kit(str(kit_liberty(CORNERS[corner][0])), CELLS, str(BUILD / "kit"))


def netlist(corner: str, cell: str) -> Path:
    return BUILD / "netlists" / corner / f"{cell}.spice"


def grids(cell: str) -> dict | None:
    p = Path("grids") / f"{cell.removeprefix('sky130_fd_sc_hd__')}.json"
    return json.loads(p.read_text()) if p.exists() else None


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
                 cache: Path | None = None) -> dict:
    """Characterise cells at a corner; writes build/char/CORNER/CELL.json and returns run counts."""
    k = kit(corner)
    variant = CORNERS[corner][4]
    s = setup(corner, k, cache)
    for c in cells:
        if c not in CELLS:
            raise SystemExit(f"{c} is not a cell of this library ({', '.join(CELLS)})")
    parts_by_cell = {}
    all_parts = []
    for c in cells:
        nl = netlist(corner, c)
        if not nl.exists():
            raise SystemExit(f"{nl} is missing: run 'make netlists' first")
        parts = ch.cell_parts(c, k["cells"][c], str(nl.resolve()), variant, grids(c))
        parts_by_cell[c] = parts
        all_parts += parts
    workers = workers or len(os.sched_getaffinity(0))
    balanced = ch.balance(all_parts, workers)
    res_balanced = ch.run_parts(s, balanced, workers)
    results = _rejoin(all_parts, balanced, res_balanced)
    stats = {"transients": 0, "loads": 0, "hits": 0, "misses": 0}
    n = 0
    for c in cells:
        parts = parts_by_cell[c]
        res = results[n:n + len(parts)]
        n += len(parts)
        for r in res:
            for key in stats:
                stats[key] += r["stats"][key]
        kc = k["cells"][c]
        measured = ch.assemble(kc, parts, res)
        slews = {}
        for part in parts:
            for arc, i1, _i2 in part.arcs:
                slews[arc.related_pin] = min(slews.get(arc.related_pin, i1[-1]), i1[-1])
        measured["pins"].update(ch.pin_capacitances(kc, parts, res, s.vdd, slews))
        out = BUILD / "char" / corner / f"{c}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(measured, indent=1))
    return stats


def _rejoin(parts: list, balanced: list, results: list) -> list:
    """Results of split parts merged back onto the parts they came from."""
    out = []
    it = iter(zip(balanced, results))
    for p in parts:
        merged = {"timing": {}, "pincap": {}, "stats": {"loads": 0, "transients": 0, "hits": 0,
                                                         "misses": 0}}
        names = {arc.name for arc, _i1, _i2 in p.arcs}
        while names - set(merged["timing"]):
            bp, r = next(it)
            merged["timing"].update(r["timing"])
            merged["pincap"].update(r["pincap"])
            for k in merged["stats"]:
                merged["stats"][k] += r["stats"][k]
        out.append(merged)
    return out


def write_liberty(corner: str, cells: list[str], command: str) -> list[Path]:
    k = kit(corner)
    run = run_identity(command)
    written = []
    for c in cells:
        measured = json.loads((BUILD / "char" / corner / f"{c}.json").read_text())
        text = writer.write_cell_library(k, c, measured, corner, [
            f"Generated by udagecheck (udagecheck/flow.py, udagecheck/liberty/writer.py); do not edit.",
            f"Every table and capacitance: ngspice on build/netlists/{corner}/{c}.spice "
            f"(signoff extract, parasitics c), models libs.tech/combined {CORNERS[corner][1]}.",
            f"Header, pins and arcs: the kit's sky130_fd_sc_hd__{CORNERS[corner][0]}.lib.",
            f"Run: {run}."])
        out = BUILD / "liberty" / corner / f"{c}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written.append(out)
    return written


def merge(corner: str, command: str) -> Path:
    """build/liberty/CORNER/*.lib → build/lib/CORNER.lib (what signoff judges)."""
    files = sorted((BUILD / "liberty" / corner).glob("*.lib"))
    if not files:
        raise SystemExit(f"no Liberty under build/liberty/{corner}: run 'make fresh' first")
    text = writer.merge_libraries([f.read_text() for f in files], corner, [
        "Generated by udagecheck (make lib): the merge of " + ", ".join(f.name for f in files) + ".",
        f"Run: {run_identity(command)}."])
    out = BUILD / "lib" / f"{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
