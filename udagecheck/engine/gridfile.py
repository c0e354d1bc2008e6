"""The frozen grid files"""
from __future__ import annotations

import json
from pathlib import Path

from .. import project
from . import cache


class GridFileError(ValueError):
    pass


def path(cell: str) -> Path | None:
    """The cell's grid: the frozen one under grids/, else the one a study wrote under build/grids/."""
    name = f"{project.short(cell)}.json"
    return next((p for p in (Path("grids") / name, project.BUILD / "grids" / name) if p.is_file()), None)


def load(cell: str) -> dict | None:
    p = path(cell)
    if p is None:
        return None
    try:
        doc = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise GridFileError(f"{p}: not a grids document ({e})") from None
    for key in ("run", "corners", "groups"):
        if key not in doc:
            raise GridFileError(f"{p}: no '{key}'")
    return doc


def frozen(cell: str) -> bool:
    """True if the cell's grid is a committed fixture under grids/."""
    p = path(cell)
    return p is not None and p.parent == Path("grids")


def sha256(netlist: Path) -> str:
    """sha256 of the netlist as ngspice reads it, without its comment lines."""
    return cache.spice_text_sha256(Path(netlist).read_bytes())


def arcs(doc: dict, name: str) -> int:
    try:
        return doc["groups"][name]["arcs"]
    except KeyError:
        raise GridFileError(f"timing group {name} records no side-state arcs: a grids document older than "
                            f"the limits on entries, run 'make grids'") from None


def entries(doc: dict) -> int:
    """Table entries a corner: side-state arcs × grid points, over the cell's timing groups."""
    return sum(arcs(doc, n) * len(g["index_1"]) * len(g["index_2"]) for n, g in doc["groups"].items())


def added_entries(doc: dict) -> int:
    """Table entries a corner beyond the kit's grid."""
    kit = sum(arcs(doc, n) * (len(g["index_1"]) - len(g["added_1"])) * (len(g["index_2"]) - len(g["added_2"]))
              for n, g in doc["groups"].items())
    return entries(doc) - kit


def misses(doc: dict, corner: str) -> list[dict]:
    """The timing groups with a probe past the study's bar at a corner, worst first, each with the
    probe's error in % and ps."""
    if corner not in doc["corners"]:
        raise GridFileError(f"the grid study did not run at {corner} (it ran at {', '.join(doc['corners'])})")
    out = []
    for name, g in doc["groups"].items():
        w = g["worst"].get(corner)
        if w is None:
            raise GridFileError(f"timing group {name} holds no probe at {corner}")
        # the count decides: the worst probe's ratio is rounded in the file
        if w["miss_over_bar"] > 1 or g.get("probes_missed", {}).get(corner, 0) > 0:
            error = w["ngspice_ns"] - w["interpolated_ns"]
            out.append({"group": name, **w, "error_ps": error * 1e3, "error_pct": 100 * error / w["ngspice_ns"]})
    return sorted(out, key=lambda m: -m["miss_over_bar"])


def reason(cell: str, miss: dict) -> str:
    """A left-out cell's measured error, as its pending row and its messages give it."""
    related, pin = miss["group"].split(":")[1], miss["group"].split(":")[0]
    return (f"{project.short(cell)} {related}->{pin} {miss['table']} misses {miss['error_pct']:+.2f} % "
            f"({miss['error_ps']:+.2f} ps) between its grid points at {miss['input_transition']:.4g} ns and "
            f"{miss['load']:.4g} pF ({miss['miss_over_bar']:.3f} x the grid study's bar)")


def left_out(cells: list[str], corner: str) -> dict:
    """{cell: its worst miss} for the cells whose grid file holds a probe past the bar at a corner."""
    out = {}
    for c in cells:
        doc = load(c)
        if doc is not None and corner in doc["corners"]:
            found = misses(doc, corner)
            if found:
                out[c] = found[0]
    return out


def stale(cell: str, corner: str, doc: dict) -> str | None:
    """Why the grid file does not hold the cell's netlist at a corner, or None."""
    nl = project.netlist(corner, cell)
    recorded = doc.get("netlists", {}).get(corner)
    if corner not in doc["corners"]:
        return f"its grid was not studied at {corner}"
    if recorded is None:
        return f"its grid file records no netlist at {corner}"
    if not nl.is_file():
        return f"{nl} is missing"
    if sha256(nl) != recorded:
        return f"{nl} differs from the netlist its grid was studied on (sha256 {recorded[:12]}…)"
    return None
