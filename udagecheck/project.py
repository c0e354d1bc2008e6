"""Cells, corners, kit and build paths"""
from __future__ import annotations

import datetime
import json
import os
import subprocess
from pathlib import Path

CELLS = ["sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__mux2i_1",
         "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__clkinv_8",
         "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
# CI's sample, characterised afresh at every landing: an inverter, a three-high pMOS stack with side
# states, and a non-unate cell with an inner node; they hold the golden arcs. Every other cell's
# committed Liberty is held to its inputs by the sha256 its header records.
SAMPLE = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__xnor2_1"]
# corner → (kit Liberty whose header and arcs are read, process, vdd, temp, netlist variant)
CORNERS = {
    "tt_100C_1v80": ("tt_100C_1v80", "tt", 1.8, 100.0, "fresh"),
    # aged by NBTI to the mission profile's age (aging/aged_netlist.py): signoff's second corner
    "tt_100C_1v80_aged": ("tt_100C_1v80", "tt", 1.8, 100.0, "aged"),
    # the same, aged under stress_condition gate_low_channel_high: the stress-condition study, never merged
    "tt_100C_1v80_aged_channel": ("tt_100C_1v80", "tt", 1.8, 100.0, "aged_channel"),
}
FRESH = "tt_100C_1v80"
AGED = "tt_100C_1v80_aged"
LIBRARY_CORNERS = (FRESH, AGED)
BUILD = Path("build")
CONFIG = Path("signoff/udagecheck.toml")
PENDING = Path("signoff/pending")
PROFILE = Path("profiles/automotive_125C_10y.toml")
COMMITTED = Path("liberty")
# Every path above is relative to the folder that make runs in. The project's own files that a
# module reads wherever it is called from are found from the checkout's root, here alone.
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "udagecheck" / "engine" / "decks"
PATHS_TCL = ROOT / "sta" / "paths.tcl"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: it must name the folder holding sky130A")
    return Path(root)


def kit_liberty(kit_corner: str) -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{kit_corner}.lib"


def models() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def netlist(corner: str, cell: str) -> Path:
    return BUILD / "netlists" / corner / f"{cell}.spice"


def liberty_folder(root: Path, corner: str, cell: str) -> Path:
    """Where a cell's per-cell Liberty lies under root (liberty/ or build/liberty/): the sample's
    in ci/CORNER, every other cell's in CORNER."""
    return root / "ci" / corner if cell in SAMPLE else root / corner


def built_liberty(corner: str, cell: str) -> Path:
    return liberty_folder(BUILD / "liberty", corner, cell) / f"{cell}.lib"


def committed_liberty(corner: str, cell: str) -> Path:
    return liberty_folder(COMMITTED, corner, cell) / f"{cell}.lib"


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def grid_file(cell: str) -> Path | None:
    """The cell's grid: the frozen one under grids/, else the one a study wrote under build/grids/."""
    name = f"{short(cell)}.json"
    return next((p for p in (Path("grids") / name, BUILD / "grids" / name) if p.is_file()), None)


def grids(cell: str) -> dict | None:
    p = grid_file(cell)
    return json.loads(p.read_text()) if p else None


# generated outputs: rewriting one does not make the next generator's source uncommitted
GENERATED = ("reports", "liberty", "sta/derate")


def run_identity(command: str) -> str:
    """date, commit and command: what every generated file names as its run. The commit gets
    "+changes" when a tracked file outside GENERATED differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                *(f":!{folder}" for folder in GENERATED)],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += "+changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{date}, commit {commit}, '{command}'"


def differences(committed: Path, old: list[str] | None, new: list[str], source: str, first: int = 1) -> list[str]:
    """Where the lines of a generated file written now differ from the committed one's, each side
    with its run line set aside; empty when they agree. `old` is None for a missing committed file,
    `first` is the line number of the first line compared, `source` what the file is written from."""
    if old is None:
        return [f"{committed} is missing: run 'make reports' and commit it"]
    if new == old:
        return []
    changed = [f"line {n}: committed {a!r}, written now {b!r}" for n, (a, b) in enumerate(zip(old, new), first) if a != b]
    if len(new) != len(old):
        changed.append(f"{len(old)} committed lines, {len(new)} written now")
    return [f"{committed} differs from the one written now{source} ({changed[0]}"
            f"{f'; {len(changed) - 1} more' if len(changed) > 1 else ''}): run 'make reports' and commit it"]
