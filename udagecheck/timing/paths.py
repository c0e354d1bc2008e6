"""Timed paths: OpenSTA against the whole design in ngspice"""
from __future__ import annotations

import argparse
import dataclasses
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from .. import project
from ..engine import characterize as ch
from ..engine.procedures import edge as edge_mod
from ..engine.procedures import path as path_procedure
from ..liberty import kit as kit_mod
from . import design as design_mod
from . import gates, opensta, report, synth
from . import wires as wires_mod
from .sensitise import quiet_arcs, vectors

VARIANTS = ("fresh", "aged")
RUN_COLUMNS = ["path", "variant", "vector", "side", "count", "delay_ps", "out_of_order", "crossings_ps"]
JOB_VECTORS = 6               # vectors a job at least: a model load costs about two transients


class PathsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Boundary:
    """The design's boundary as the STA sets it and the SPICE run drives it."""
    input_transition_ns: float = 0.1
    load_pf: float = 0.005


@dataclass
class VariantJob:
    """Every vector of one netlist variant of the design, run in one worker session."""
    part: ch.Part
    items: list                  # [(path name, vector number, Probe, Edge)]

    @property
    def label(self) -> str:
        return self.part.label


def node(design: design_mod.Design, net: str) -> str:
    """A net's SPICE node in the design deck: a port's at the top, others inside Xdut."""
    name = design_mod.spice_name(net)
    return name if net in design.inputs or net in design.outputs else f"xdut.{name}"


def write_netlist(design: design_mod.Design, netlists: dict, out: Path, title: str, wires: dict | None = None) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_mod.spice(design, netlists, title, wires))
    return out


def run_variant(args: tuple) -> dict:
    """Worker: the crossings of every vector of a job, from the cache or from ngspice."""
    setup, job = args
    session = ch.Session(setup, job.part)
    before, t0 = ch.counts(), time.time()
    rows = []
    for name, k, probe, edge in job.items:
        times = [f"t_{i}" for i in range(len(probe.nodes) + 1)]
        onsets = [f"onset_{i}" for i in range(len(probe.nodes))]
        v = session.edge(path_procedure, probe, edge, tuple(times + onsets))
        rows.append((name, k, [v[n] for n in times], [v[n] for n in onsets]))
    return {"rows": rows, "stats": ch.part_stats(session, before, t0), "label": job.label}


def in_order(times: list[float], onsets: list[float], nets: list[str]) -> str:
    """'' when each net crosses its threshold after the net before has started to move, else the
    first pair out of order.

    A stage may cross before its input does, because a slow edge into a strong driver switches it
    at the cell's switching point, below the input threshold. Its input starts to move at the slew
    threshold nearest its starting rail, well short of the cells' switching points, so a net that
    crosses before then was driven along another way."""
    for k in range(1, len(times)):
        if not times[k] > onsets[k - 1]:
            return (f"{nets[k]} crosses {(times[k - 1] - times[k]) * 1e12:.1f} ps before {nets[k - 1]} "
                    f"and {(onsets[k - 1] - times[k]) * 1e12:.1f} ps before {nets[k - 1]} starts to move")
    return ""


def spice_runs(design: design_mod.Design, paths: dict, path_vectors: dict, variants: dict, boundary: Boundary,
               folder: Path, cache: Path | None = None, workers: int | None = None,
               wires: dict | None = None) -> pd.DataFrame:
    """Every vector of every path in each netlist variant (`variants`: name → {cell: netlist}), with
    the wire loads `wires` (net → pF). One row a vector and variant: its delay and whether the edge
    travelled in order."""
    k = kit_mod.kit(project.FRESH)
    setup = dataclasses.replace(ch.setup(project.FRESH, k, cache), step=path_procedure.STEP)
    inputs = [design_mod.spice_name(p) for p in design.inputs]
    outputs = [design_mod.spice_name(p) for p in design.outputs]
    workers = workers or len(os.sched_getaffinity(0))
    chunks = max(1, math.ceil(workers / len(variants)))

    jobs = []
    for variant, netlists in variants.items():
        netlist = write_netlist(design, netlists, folder / variant / f"{design.top}.spice",
                                f"{design.top} ({variant}), written by udagecheck/timing/design.py from its mapped netlist",
                                wires)
        items = []
        for name, path in paths.items():
            nodes = tuple(node(design, s.out_net) for s in path.stages)
            probe = path_procedure.Probe(name, nodes, tuple(s.out_rising for s in path.stages), boundary.load_pf)
            for n, vec in enumerate(path_vectors[name]):
                side = tuple((design_mod.spice_name(p), v) for p, v in vec.side)
                edge = edge_mod.Edge(design_mod.spice_name(path.start), path.start_rising, side,
                                     design_mod.spice_name(path.end), path.end_rising, boundary.input_transition_ns,
                                     boundary.load_pf, boundary.load_pf)
                items.append((name, n, probe, edge))
        size = max(JOB_VECTORS, math.ceil(len(items) / chunks))
        for c in range(0, len(items), size):
            label = f"{design.top} {variant} vectors {c + 1}-{min(c + size, len(items))}"
            part = ch.Part(design.top, variant, str(netlist.resolve()), inputs + outputs + list(design_mod.SUPPLIES),
                           inputs, outputs, [], label=label)
            jobs.append(VariantJob(part, items[c:c + size]))
    results = ch.run_parts(setup, jobs, workers, log=folder / "run.log", job=run_variant)

    rows = []
    for job, res in zip(jobs, results):
        for name, n, times, onsets in res["rows"]:
            path = paths[name]
            vec = path_vectors[name][n]
            nets = [path.start] + [s.out_net for s in path.stages]
            rows.append(dict(path=name, variant=job.part.variant, vector=n,
                             side=", ".join(f"{p}={v}" for p, v in vec.side), count=vec.count,
                             delay_ps=(times[-1] - times[0]) * 1e12, out_of_order=in_order(times, onsets, nets),
                             crossings_ps=" ".join(f"{(t - times[0]) * 1e12:.2f}" for t in times)))
    n = sum(r["stats"]["transients"] for r in results)
    print(f"paths: {len(paths)} paths, {sum(len(path_vectors[p]) for p in paths)} vectors, {len(variants)} variants, "
          f"{n} transients, {sum(r['stats']['hits'] for r in results)} cache hits", file=sys.stderr)
    return pd.DataFrame(rows, columns=RUN_COLUMNS)


def slowest(runs: pd.DataFrame, name: str, variant: str) -> pd.Series | None:
    """The slowest vector of a path in a variant among those in which the edge travelled in
    order in every variant; None when there is none."""
    mine = runs[runs.path == name]
    bad = set(mine.loc[mine.out_of_order != "", "vector"])
    ok = mine[(mine.variant == variant) & ~mine.vector.isin(bad)]
    if ok.empty:
        return None
    return ok.loc[ok.delay_ps.idxmax()]


def time_paths(design: design_mod.Design, setting: opensta.Setting, queries: dict, folder: Path) -> dict:
    """OpenSTA's timing (opensta.Timed) of each named (path, case) query. Under a case the arcs
    from side pins that hold their value are disabled too; an empty case is the plain figure."""
    text = "\n".join(opensta.query(name, path, c, quiet_arcs(design, path, c) if c else [])
                     for name, (path, c) in queries.items()) + "\n"
    out = opensta.run(setting, folder, text)
    timed = opensta.named_paths(out, design, list(queries))
    for name, (path, _c) in queries.items():
        if timed[name].path != path:
            raise PathsError(f"path {name}: OpenSTA timed {timed[name].path.name}, not {path.name}")
    return timed


# --- the study --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Libraries:
    fresh: Path
    aged: Path
    derate: Path                 # set_timing_derate script for the fresh library


def held(liberty: Path) -> set:
    return set(synth.library_cells(liberty))


def worst(design: design_mod.Design, settings: dict, folder: Path, count: int) -> dict:
    """The union of each setting's worst paths, one a endpoint, named P1, P2, … in order of finding."""
    found: dict = {}
    for label, setting in settings.items():
        out = opensta.run(setting, folder / f"worst_{label}", None, count)
        for timed in opensta.worst_paths(out, design):
            if timed.path not in found.values():
                found[f"P{len(found) + 1}"] = timed.path
    return found


def study(mapped: Path, top: str, libraries: Libraries, boundary: Boundary, folder: Path,
          variants: dict | None = None, count: int = 10, paths: dict | None = None,
          cache: Path | None = None, workers: int | None = None, wires: Path | None = None,
          both_edges: bool = False) -> tuple[pd.DataFrame, pd.DataFrame]:
    """The paths table (one row a path, with its STA and SPICE figures and what judges it) and
    the SPICE runs (one row a vector and variant). `paths` names the paths to time; by default
    they are the `count` worst of OpenSTA's three settings, and with `both_edges` the worst rising
    and falling path to each endpoint. `wires` is a Tcl file of wire loads (wires.read)."""
    design = design_mod.read(mapped, top, project.kit_liberty(project.CORNERS[project.FRESH][0]))
    wire_loads = wires_mod.read(wires, design) if wires else None
    variants = variants or {v: {c: project.netlist(corner, c) for c in design.cells()}
                            for v, corner in zip(VARIANTS, (project.FRESH, project.AGED))}
    settings = {
        "a": opensta.Setting(libraries.fresh, mapped, top, boundary.input_transition_ns, boundary.load_pf,
                             wires=wires, both_edges=both_edges),
        "b": opensta.Setting(libraries.aged, mapped, top, boundary.input_transition_ns, boundary.load_pf,
                             wires=wires, both_edges=both_edges),
        "c": opensta.Setting(libraries.fresh, mapped, top, boundary.input_transition_ns, boundary.load_pf,
                             libraries.derate, wires, both_edges),
    }
    in_fresh, in_aged = held(libraries.fresh), held(libraries.aged)
    paths = paths if paths is not None else worst(design, settings, folder, count)

    # sensitising vectors, and what each path can be judged by
    rows, path_vectors = [], {}
    for name, path in paths.items():
        path_vectors[name] = vectors(design, path)
        out_fresh = sorted(path.cells() - in_fresh)
        out_aged = sorted(path.cells() - in_aged)
        edge = lambda rising: "rise" if rising else "fall"
        rows.append(dict(path=name, description=path.name, start=path.start, end=path.end,
                         edge=f"{edge(path.start_rising)} → {edge(path.end_rising)}",
                         cells=" ".join(s.cell.removeprefix("sky130_fd_sc_hd__") for s in path.stages),
                         vectors=len(path_vectors[name]), false="" if path_vectors[name] else
                         "no vector switches every net of the path",
                         left_out_fresh=" ".join(out_fresh), left_out_aged=" ".join(out_aged)))
    table = pd.DataFrame(rows)

    # SPICE: fresh where the fresh library holds the path, aged where both hold it
    spice_paths = {v: {r.path: paths[r.path] for r in table.itertuples()
                       if not r.false and not r.left_out_fresh and (v == "fresh" or not r.left_out_aged)}
                   for v in variants}
    frames = [spice_runs(design, spice_paths[v], path_vectors, {v: variants[v]}, boundary, folder, cache, workers,
                         wire_loads)
              for v in variants if spice_paths[v]]
    runs = pd.concat(frames, ignore_index=True) if frames else pd.DataFrame(columns=RUN_COLUMNS)

    for v in VARIANTS:
        table[f"spice_{v}_ps"] = math.nan
        table[f"slowest_{v}"] = ""
        table[f"spice_{v}_stages"] = ""
    queries = {"a": {}, "b": {}, "c": {}}
    for i, r in table.iterrows():
        if r.false or r.path not in spice_paths["fresh"]:
            continue
        picked = {v: slowest(runs, r.path, v) for v in VARIANTS if v in spice_paths and r.path in spice_paths[v]}
        if any(p is None for p in picked.values()):
            reasons = sorted(set(runs.loc[runs.path == r.path, "out_of_order"]) - {""})
            table.loc[i, "false"] = "the edge does not travel in order in any vector: " + "; ".join(reasons)
            continue
        for v, p in picked.items():
            table.loc[i, f"spice_{v}_ps"] = p.delay_ps
            table.loc[i, f"slowest_{v}"] = p.side
            table.loc[i, f"spice_{v}_stages"] = " ".join(p.crossings_ps.split()[1:])
        path = paths[r.path]
        fresh_case = dict(path_vectors[r.path][int(picked["fresh"].vector)].side)
        queries["a"][r.path] = (path, fresh_case)
        queries["a"][f"{r.path}_plain"] = (path, {})
        if "aged" in picked:
            aged_case = dict(path_vectors[r.path][int(picked["aged"].vector)].side)
            for s in ("b", "c"):
                queries[s][r.path] = (path, aged_case)
                queries[s][f"{r.path}_plain"] = (path, {})

    # OpenSTA on each path exactly, under case analysis and plain
    for s in ("a", "b", "c"):
        table[f"sta_{s}_ps"] = math.nan
        table[f"plain_{s}_ps"] = math.nan
        table[f"sta_{s}_stages"] = ""
        if not queries[s]:
            continue
        timed = time_paths(design, settings[s], queries[s], folder / f"paths_{s}")
        for i, r in table.iterrows():
            if r.path in queries[s]:
                table.loc[i, f"sta_{s}_ps"] = timed[r.path].arrival_ns * 1e3
                table.loc[i, f"plain_{s}_ps"] = timed[f"{r.path}_plain"].arrival_ns * 1e3
                table.loc[i, f"sta_{s}_stages"] = " ".join(f"{t * 1e3:.2f}" for t in timed[r.path].arrivals_ns)
    table["judged_a"] = table.sta_a_ps.notna()
    table["judged_b"] = table.sta_b_ps.notna()
    return table, runs


# --- the command ------------------------------------------------------------------------------

def check_cells(design: design_mod.Design) -> None:
    """The timed design holds each of the library's eight cells and no other."""
    cells = design.cells()
    missing, other = sorted(set(project.CELLS) - cells), sorted(cells - set(project.CELLS))
    if missing or other:
        raise PathsError(f"the mapped {design.top} must hold each of the eight cells and no other: "
                         f"missing {missing}, other {other}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.timing.paths",
                                 description="OpenSTA's worst paths of the mapped design against ngspice; "
                                             "exits 1 when a path misses a gate")
    ap.add_argument("--mapped", type=Path, default=synth.MAPPED)
    ap.add_argument("--top", default=synth.TOP)
    ap.add_argument("--fresh", type=Path, default=project.BUILD / "lib" / f"{project.FRESH}.lib")
    ap.add_argument("--aged", type=Path, default=project.BUILD / "lib" / f"{project.AGED}.lib")
    ap.add_argument("--derate", type=Path, default=Path("sta/derate/all.tcl"))
    ap.add_argument("--wires", type=Path, default=None, help="a Tcl file of set_load on nets of the design")
    ap.add_argument("--input-transition", type=float, default=Boundary().input_transition_ns, help="ns, every input")
    ap.add_argument("--both-edges", action="store_true",
                    help="the worst rising and the worst falling path to each endpoint")
    ap.add_argument("--paths", type=int, default=10, help="worst paths of each setting, one a endpoint")
    ap.add_argument("--folder", type=Path, default=project.BUILD / "paths")
    ap.add_argument("--out", type=Path, required=True, help="the report (markdown); its table beside it as .csv")
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args(argv)

    design = design_mod.read(args.mapped, args.top, project.kit_liberty(project.CORNERS[project.FRESH][0]))
    check_cells(design)
    libraries = Libraries(args.fresh, args.aged, args.derate)
    boundary = Boundary(input_transition_ns=args.input_transition)
    table, runs = study(args.mapped, args.top, libraries, boundary, args.folder, count=args.paths, workers=args.jobs,
                        wires=args.wires, both_edges=args.both_edges)
    judged = gates.verdicts(table)
    cells = pd.Series([i.cell for i in design.instances]).value_counts().sort_index()
    command = "python -m udagecheck.timing.paths " + " ".join(argv if argv is not None else sys.argv[1:])
    report.write(judged, runs, args.out, args.out.with_suffix(".csv"), project.run_identity(command),
                 boundary, libraries, args.mapped, cells, args.wires, args.both_edges)
    missed = gates.misses(judged)
    for line in missed:
        print(f"paths: {line}", file=sys.stderr)
    print(f"paths: {len(judged)} paths, {(judged['false'] != '').sum()} false, {len(missed)} misses; {args.out}",
          file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    raise SystemExit(main())
