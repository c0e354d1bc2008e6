"""The stages in order: netlists, aged netlists, tables, per-cell Liberty, merged library"""
from __future__ import annotations

import hashlib
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import profile as profile_mod, project
from . import shift as shift_mod
from .aging import aged_netlist, stress
from .aging import netlist as netlist_mod
from .engine import characterize as ch
from .engine import gridfile
from .liberty import cells as cells_mod
from .liberty import kit as kit_mod
from .liberty import record, writer
from .studies import grids

STATS = ("transients", "loads", "hits", "misses", "widenings")


def refuse(corner: str, cells: list[str]) -> None:
    """SystemExit naming every cell of `cells` that is not a combinational kit cell, and why."""
    refused = cells_mod.refusals(str(project.kit_liberty(project.CORNERS[corner][0])), cells,
                                 str(project.BUILD / "kit"))
    if refused:
        raise SystemExit(cells_mod.message(refused))


def extract(corner: str, cell: str) -> Path:
    """build/netlists/CORNER/CELL.spice by signoff extract (the kit's layout, parasitics c)."""
    nl = project.netlist(corner, cell)
    if project.CORNERS[corner][4] != "fresh":
        raise SystemExit(f"{nl} is missing: an aged netlist is made by 'udagecheck age --corner {corner}' "
                         f"(make aged), never extracted")
    cmd = ["signoff", "extract", str(project.CONFIG), cell, "--to", str(nl.parent),
           "--out", str(project.BUILD / "signoff" / f"extract-{cell}")]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise SystemExit(f"{cell}: '{' '.join(cmd)}' could not run ({e})") from None
    if r.returncode or not nl.is_file():
        raise SystemExit(f"{cell}: '{' '.join(cmd)}' exited {r.returncode} and made "
                         f"{'' if nl.is_file() else 'no '}{nl}:\n{r.stdout}{r.stderr}")
    print(f"extracted {nl}", file=sys.stderr)
    return nl


def prepare_grids(corner: str, cells: list[str], workers: int | None, liberty: bool) -> None:
    """Every cell's grid at this corner before its tables run.

    A frozen grid (grids/) is never studied here: a Liberty run stops where it was not studied on
    the cell's netlist at this corner. A cell by name is studied at every corner it is
    characterised at, again whenever a netlist it was studied on has changed; the study runs over
    this corner and the corners its file already holds, so both corners share one grid."""
    to_study = {}
    for c in cells:
        doc = gridfile.load(c)
        if gridfile.frozen(c):
            why = gridfile.stale(c, corner, doc) if liberty else None
            if why:
                raise SystemExit(f"{c}: {why}; run 'make grids' before writing its Liberty at {corner}")
            continue
        if doc is None:
            to_study[c] = [corner]
            print(f"{c}: no grid, the grid study runs first at {corner}", file=sys.stderr, flush=True)
            continue
        why = [f"{k}: {w}" for k in dict.fromkeys(doc["corners"] + [corner]) if (w := gridfile.stale(c, k, doc))]
        if why:
            to_study[c] = [k for k in project.CORNERS if k == corner or
                       (k in doc["corners"] and project.netlist(k, c).is_file())]
            print(f"{c}: {'; '.join(why)}; the grid study runs again at {', '.join(to_study[c])}",
                  file=sys.stderr, flush=True)
    for corners in dict.fromkeys(tuple(v) for v in to_study.values()):
        group = [c for c, v in to_study.items() if tuple(v) == corners]
        command = f"udagecheck characterize --corner {corner} {' '.join(group)}"
        for c, doc in grids.study(group, list(corners), workers, command).items():
            out = project.BUILD / "grids" / f"{project.short(c)}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(doc, indent=1) + "\n")
            print(f"wrote {out}: {doc['counts']['probes']} probes, {doc['counts']['transients']} transients",
                  file=sys.stderr, flush=True)


def grid_source(cell: str, kit_grid: bool) -> str:
    """The Liberty comment's line on where a cell's index_1 and index_2 come from."""
    if kit_grid:
        return "Grid: the kit's index_1 and index_2 (--kit-grid); no grid study."
    p = gridfile.path(cell)
    if p is None:
        return "Grid: the kit's index_1 and index_2; the cell has no grid study."
    where = "grids" if gridfile.frozen(cell) else "build/grids"
    return f"Grid: {where}/{p.name}, the grid study of {gridfile.load(cell)['run']}."


def characterise(corner: str, cells: list[str], workers: int | None = None,
                 cache: Path | None = None, kit_grid: bool = False, liberty: bool = True) -> dict:
    """Characterise cells at a corner; writes build/char/CORNER/CELL.json and returns run counts,
    with 'left_out': {cell: worst miss} for the cells whose grid misses the study's bar here.

    Any combinational kit cell: a refused one stops the run before its tables are read and before
    any simulation; a missing netlist is extracted first; a cell without a grid gets one from the
    grid study first, unless kit_grid keeps the kit's. A run for Liberty (`liberty`) leaves out
    the cells whose grid file holds a probe past the bar at this corner; a run without (the
    stress-condition study, the bench) takes every cell on its grid as it is."""
    cells = list(dict.fromkeys(cells))
    refuse(corner, cells)
    for c in cells:
        if not project.netlist(corner, c).exists():
            extract(corner, c)
    k = kit_mod.kit(corner, cells)
    variant = project.CORNERS[corner][4]
    s = ch.setup(corner, k, cache)
    refused = {}
    for c in cells:
        nl = project.netlist(corner, c)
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
    left_out = {}
    if not kit_grid:
        prepare_grids(corner, cells, workers, liberty)
        if liberty:
            left_out = gridfile.left_out(cells, corner)
    for c, miss in left_out.items():
        print(f"{c} left out at {corner}: {gridfile.reason(c, miss)}", file=sys.stderr, flush=True)
    cells = [c for c in cells if c not in left_out]
    parts_by_cell = {c: ch.cell_parts(c, k["cells"][c], str(project.netlist(corner, c).resolve()), variant,
                                      None if kit_grid else gridfile.load(c)) for c in cells}
    all_parts = [p for c in cells for p in parts_by_cell[c]]
    workers = workers or len(os.sched_getaffinity(0))
    stats = dict.fromkeys(STATS, 0)
    if all_parts:
        balanced = ch.balance(all_parts, workers)
        results = _rejoin(all_parts, balanced, ch.run_parts(s, balanced, workers))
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
        measured["inputs"] = inputs(s, c, parts, kit_grid)
        out = project.BUILD / "char" / corner / f"{c}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(measured, indent=1))
    return {**stats, "left_out": left_out}


def inputs(setup, cell: str, parts: list, kit_grid: bool = False) -> dict:
    """sha256 of what a cell's tables were made from: its netlist as ngspice reads it, its grid
    file and its decks (the first pass of every part, in order)."""
    grid = None if kit_grid else gridfile.path(cell)
    return {"netlist": gridfile.sha256(Path(parts[0].netlist)),
            "grid file": hashlib.sha256(grid.read_bytes()).hexdigest() if grid else "none",
            "decks": ch.decks_sha256(setup, parts)}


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


def write_liberty(corner: str, cells: list[str], command: str, left_out: dict = ()) -> list[Path]:
    """The per-cell Liberty of each cell not left out (build/liberty/ci/CORNER/ for CI's sample,
    build/liberty/CORNER/ for every other cell); a left-out cell's file is removed."""
    k = kit_mod.kit(corner, cells)
    run = project.run_identity(command)
    kit_corner, process = project.CORNERS[corner][:2]
    written = []
    for c in cells:
        out = project.built_liberty(corner, c)
        if c in left_out:
            out.unlink(missing_ok=True)
            continue
        measured = json.loads((project.BUILD / "char" / corner / f"{c}.json").read_text())
        # the netlist as the project names it, never the build folder's own path
        named = f"build/netlists/{corner}/{c}.spice"
        # the grid file as the project names it, never the build folder's own path
        grid = ("the kit's grid" if measured["inputs"]["grid file"] == "none" else
                f"{'grids' if gridfile.frozen(c) else 'build/grids'}/{gridfile.path(c).name}")
        if project.CORNERS[corner][4] == "fresh":
            source = [f"Every table and capacitance: ngspice on {named} (signoff extract, parasitics c), "
                      f"models libs.tech/combined {process}."]
            profile = None
        else:
            profile, condition = aged_netlist_profile(project.netlist(corner, c))
            source = [f"Every table and capacitance: ngspice on {named}, the extracted netlist aged by "
                      f"udagecheck/aging/aged_netlist.py under {profile}, stress_condition {condition}, models "
                      f"libs.tech/combined {process}.", "NBTI: every pMOS. " + pbti_line(profile)]
            measured["inputs"]["profile"] = profile_sha256(profile)
        text = writer.write_cell_library(k, c, measured, corner, [
            "Generated by udagecheck (udagecheck/flow.py, udagecheck/liberty/writer.py); do not edit.",
            *source, measured["grid"], f"Header, pins and arcs: the kit's sky130_fd_sc_hd__{kit_corner}.lib.",
            *record.lines(measured["inputs"], grid, profile), f"Run: {run}."])
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        written.append(out)
    return written


def aged_netlist_profile(path: Path) -> tuple[str, str]:
    """(profile file, stress_condition) that an aged netlist's header names."""
    try:
        return aged_netlist.read_profile(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"{path}: {e}") from None


def profile_sha256(path: str) -> str:
    try:
        return profile_mod.load(path).sha256
    except ValueError as e:
        raise SystemExit(f"udagecheck: {e}") from None


def pbti_line(path: str) -> str:
    """The profile's line on PBTI, for the aged library's comment and the reports."""
    try:
        return profile_mod.load(path).pbti_line()
    except ValueError as e:
        raise SystemExit(f"udagecheck: {e}") from None


def aged_profile(path: Path) -> str:
    """aged_netlist.ageing of an aged netlist, its faults as SystemExit."""
    try:
        return aged_netlist.ageing(path)
    except ValueError as e:
        raise SystemExit(str(e)) from None


def device_shifts(stresses: list, profile, condition: str | None = None) -> list[aged_netlist.DeviceShift]:
    """dVth of every device at mission age, from each logical transistor's stress and its duty
    under the condition (default: the profile's stress_condition): a pMOS by the profile's NBTI
    law, an nMOS by its PBTI law; fingers share it."""
    cond = condition or profile.stress_condition
    laws = {}
    by_duty = {}
    out = []
    for t in stresses:
        mechanism = aged_netlist.MECHANISM[t.kind]
        if mechanism not in laws:
            laws[mechanism] = shift_mod.from_profile(profile, mechanism=mechanism)
        a = t.duty(cond)
        if (mechanism, a) not in by_duty:
            by_duty[mechanism, a] = shift_mod.mission(laws[mechanism], a, profile.period, profile.age)
        r = by_duty[mechanism, a]
        out += [aged_netlist.DeviceShift(d, t.gate, t.name, a, r.peak, r.end, t.kind) for d in t.fingers]
    return out


def transistor_stress(cell: str, fresh: Path, prof) -> list:
    """Each logical pMOS's stress, and each logical nMOS's when the profile has PBTI."""
    kit_cell = kit_mod.kit(project.FRESH, [cell])["cells"][cell]
    kinds = ("pfet", "nfet") if prof.pbti else ("pfet",)
    return stress.transistor_stress(netlist_mod.parse(fresh, cell), kit_cell, prof, kinds)


def age_netlist(cell: str, profile_path: str, fresh: Path, out: Path,
                condition: str | None = None) -> list[aged_netlist.DeviceShift]:
    """The aged netlist of a cell from its fresh one: the parsed subckt, each transistor's stress,
    its shift at mission age, the netlist with a source on each aged gate. Returns the shifts."""
    prof = profile_mod.load(profile_path)
    records = device_shifts(transistor_stress(cell, fresh, prof), prof, condition)
    aged_netlist.write(cell, fresh, out, prof, records, condition or prof.stress_condition)
    return records


def age(corner: str, cells: list[str], profile_path: str, condition: str | None = None) -> list[Path]:
    """build/netlists/CORNER/CELL.spice, aged by the profile, from the fresh corner's netlist."""
    if project.CORNERS[corner][4] == "fresh":
        raise SystemExit(f"{corner} is a fresh corner: its netlist is the extracted one")
    written = []
    for c in cells:
        fresh = project.netlist(project.FRESH, c)
        if not fresh.exists():
            extract(project.FRESH, c)
        try:
            age_netlist(c, profile_path, fresh, project.netlist(corner, c), condition)
        except ValueError as e:          # a garbled netlist or profile, a function the cell does not hold
            raise SystemExit(f"udagecheck age: {c}: {e}") from None
        written.append(project.netlist(corner, c))
    return written


def merge(corner: str, command: str, committed: bool = False) -> Path:
    """The library's cells → build/lib/CORNER.lib (what signoff judges). CI's sample comes from
    build/liberty/ci/CORNER/; every other cell from build/liberty/CORNER/, or with `committed` from
    its committed file under liberty/CORNER/. A cell that its grid file leaves out at this corner
    stays out, and so does any other cell's file beside them (udagecheck characterize of any kit
    cell)."""
    if project.CORNERS[corner][4] == "aged_channel":
        raise SystemExit(f"{corner} is the stress-condition study's corner: it is never merged into a library")
    left_out = gridfile.left_out(project.CELLS, corner)
    for c, miss in left_out.items():
        print(f"{c} left out of {corner}: {gridfile.reason(c, miss)}", file=sys.stderr)
    kept = [c for c in sorted(project.CELLS) if c not in left_out]
    if not kept:
        raise SystemExit(f"every cell of the library is left out of {corner} by its grid file")
    files = [project.committed_liberty(corner, c) if committed and c not in project.SAMPLE
             else project.built_liberty(corner, c) for c in kept]
    missing = [f.as_posix() for f in files if not f.is_file()]
    if missing:
        raise SystemExit(f"{corner}: {', '.join(missing)} missing: run 'make {'sample' if committed else 'lib'}' "
                         f"first{' (a committed file comes from make update-liberty)' if committed else ''}")
    aged = []
    if project.CORNERS[corner][4] != "fresh":
        aged = [f"Aged under the {aged_profile(project.netlist(corner, kept[0]))}."]
    text = writer.merge_libraries([f.read_text() for f in files], corner, [
        f"Generated by udagecheck (make {'sample' if committed else 'lib'}): the merge of "
        + ", ".join(f.as_posix() for f in files) + ".", *aged,
        f"Run: {project.run_identity(command)}."])
    out = project.BUILD / "lib" / f"{corner}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def update_liberty() -> list[Path]:
    """Each library cell's rebuilt per-cell Liberty at each library corner, copied to its committed
    place; every other committed file there is removed, so a cell that its grid file leaves out
    has none. Refused before any copy when a kept cell has no rebuilt file."""
    moves = []
    for corner in project.LIBRARY_CORNERS:
        left_out = gridfile.left_out(project.CELLS, corner)
        moves += [(project.built_liberty(corner, c), project.committed_liberty(corner, c))
                  for c in project.CELLS if c not in left_out]
    missing = [src.as_posix() for src, _dst in moves if not src.is_file()]
    if missing:
        raise SystemExit(f"udagecheck update-liberty: {', '.join(missing)} missing: run 'make lib' first")
    for corner in project.LIBRARY_CORNERS:
        for old in [*(project.COMMITTED / corner).glob("*.lib"), *(project.COMMITTED / "ci" / corner).glob("*.lib")]:
            old.unlink()
    for src, dst in moves:
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    return [dst for _src, dst in moves]


def stale_liberty(profile_path: str | Path = project.PROFILE) -> list[str]:
    """What keeps the committed per-cell Liberty from being today's, empty when nothing does: a
    file in the wrong folder for CI's sample, a cell that its grid files keep with no file or leave
    out with one, and a header whose sha256 of its netlist, grid file or decks differs from what
    today's code writes (no simulation: the aged netlists are aged again in a temporary folder).
    A change that moves only how a waveform is measured is not seen here."""
    found = []
    for corner in project.LIBRARY_CORNERS:
        for folder, sampled in ((project.COMMITTED / corner, False), (project.COMMITTED / "ci" / corner, True)):
            for f in sorted(folder.glob("*.lib")):
                if f.stem not in project.CELLS:
                    found.append(f"{f}: {f.stem} is not a cell of the library")
                elif (f.stem in project.SAMPLE) != sampled:
                    found.append(f"{f}: {project.short(f.stem)} is {'not ' if sampled else ''}in CI's sample, so its "
                                 f"file belongs in {project.liberty_folder(project.COMMITTED, corner, f.stem)}/")
        left_out = gridfile.left_out(project.CELLS, corner)
        kept = [c for c in project.CELLS if c not in left_out]
        for c in left_out:
            if project.committed_liberty(corner, c).is_file():
                found.append(f"{project.committed_liberty(corner, c)}: its grid file leaves {project.short(c)} out "
                             f"at {corner} ({gridfile.reason(c, left_out[c])}), so no file is committed")
        missing = [c for c in kept if not project.committed_liberty(corner, c).is_file()]
        found += [f"{project.committed_liberty(corner, c)} is missing: run 'make update-liberty'" for c in missing]
        found += _stale_inputs(corner, [c for c in kept if c not in missing], profile_path)
    return found


def _stale_inputs(corner: str, cells: list[str], profile_path: str | Path) -> list[str]:
    """Each committed file's recorded sha256 against today's netlist, grid file and decks."""
    if not cells:
        return []
    k = kit_mod.kit(corner, cells)
    variant = project.CORNERS[corner][4]
    s = ch.setup(corner, k)
    found = []
    with tempfile.TemporaryDirectory() as tmp:
        for c in cells:
            path = project.committed_liberty(corner, c)
            try:
                recorded = record.read(path.read_text(), str(path))
            except record.RecordError as e:
                found.append(f"{e}: run 'make update-liberty'")
                continue
            fresh = project.netlist(project.FRESH, c)
            if not fresh.is_file():
                found.append(f"{fresh} is missing: run 'make netlists' before the check of {path}")
                continue
            nl = fresh
            if variant != "fresh":
                nl = Path(tmp) / f"{c}.spice"
                age_netlist(c, str(profile_path), fresh, nl)
            parts = ch.cell_parts(c, k["cells"][c], str(nl.resolve()), variant, gridfile.load(c))
            for what, now in inputs(s, c, parts).items():
                if recorded[what] != now:
                    found.append(f"{path}: {project.short(c)} at {corner} records the sha256 of its {what} as "
                                 f"{recorded[what][:16]}…, today's is {now[:16]}…: run 'make update-liberty'")
    return found
