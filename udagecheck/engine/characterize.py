"""The characterisation runner"""
from __future__ import annotations

import hashlib
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import project
from ..liberty import arcs as arcs_mod
from . import cache as cache_mod
from . import gridfile, ngspice
from . import pool as pool_mod
from .procedures import edge as edge_mod
from .procedures import pincap as pincap_mod
from .procedures import timing as timing_mod

PART_ARCS = 3                 # side-state arcs per job part (one model load each)
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB"}


@dataclass
class Setup:
    """What every point of a run shares: the kit header and where things are."""
    corner: str
    process: str
    vdd: float
    temp: float
    models: str                  # the models' .lib file
    header: dict                 # kit header (udagecheck.liberty.kit)
    build: str = "build"
    cache: str = "build/cache"
    step: edge_mod.Step = edge_mod.STEP

    def pct(self, key: str) -> float:
        return self.header[key] / 100.0 * self.vdd


@dataclass
class Part:
    cell: str
    variant: str
    netlist: str
    ports: list
    inputs: list
    outputs: list
    arcs: list                   # [(Arc, index_1, index_2)]
    pincaps: list = field(default_factory=list)   # [(pin, Arc, slew, load, cmax)]
    label: str = ""
    cmax: dict = field(default_factory=dict)      # arc name → largest load of its kit grid, pF
    points: dict = field(default_factory=dict)    # arc name → [(slew, load)] off its grid


# --- decks ------------------------------------------------------------------------------------

def subckt_ports(netlist: str, cell: str) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def cell_deck(setup: Setup, part: Part) -> str:
    sources = "\n".join(f"Vin_{p} {p} 0 PWL(0 0 1 0)" for p in part.inputs)
    loads = "\n".join(f"Cload_{p} {p} 0 1f" for p in part.outputs)
    return (project.DECKS / "cell.sp").read_text().format(
        cell=part.cell, variant=part.variant, corner=setup.corner, models=setup.models,
        process=setup.process, netlist=part.netlist, temp=setup.temp, options=setup.step.options(),
        vdd=setup.vdd, input_sources=sources, ports=" ".join(part.ports), load_capacitors=loads)


def setup(corner: str, k: dict, cache: Path | None = None) -> Setup:
    """The run's shared settings at a corner, with the kit structure `k` (liberty.kit.kit)."""
    _kc, process, vdd, temp, _variant = project.CORNERS[corner]
    return Setup(corner, process, vdd, temp, str(project.models()), k["header"], build=str(project.BUILD),
                 cache=str(cache or project.BUILD / "cache"))


# --- running a part ---------------------------------------------------------------------------

def point_key(identity: str, lines: list[str], version: str) -> str:
    """Cache key of an edge: the cell deck's identity, its alter and tran lines, its measures."""
    return cache_mod.key(identity, [l for l in lines if not l.startswith("meas ")],
                         [l for l in lines if l.startswith("meas ")], version)


_loaded: tuple | None = None     # (deck path, deck text) this worker's ngspice holds


class DeckSession:
    """A worker's deck: its points from the cache, its ngspice loaded on first need.

    ngspice starts only when a point is missing from the cache, and it loads the deck once. Each
    missing point then runs by `alter` of the deck's sources and one analysis."""

    def __init__(self, setup: Setup, name: str, deck_text: str, files: list[str]):
        self.setup = setup
        self.cache = cache_mod.Cache(setup.cache)
        self.run_dir = Path(setup.build) / "run" / f"worker-{os.getpid()}"
        self.deck_text = deck_text
        self.identity = cache_mod.deck_identity(deck_text, files)
        self.deck = self.run_dir / f"{name}.sp"
        self.version = _ngspice_version(self.run_dir)
        self.widenings = 0           # window widenings of its transients
        self.halvings = 0            # tmax halvings of transients that stopped

    def ngspice(self) -> ngspice.Ngspice:
        global _loaded
        ng = ngspice.get(self.run_dir)
        if _loaded != (self.deck, self.deck_text):
            self.run_dir.mkdir(parents=True, exist_ok=True)
            self.deck.write_text(self.deck_text)
            ng.load(self.deck)
            _loaded = (self.deck, self.deck_text)
        return ng

    def vectors(self, lines: list[str], names: list[str]) -> dict:
        """The vectors `names` after a point's control lines, which end in its one `dc` or `op` line,
        from the cache or from ngspice. The key holds the lines and the names; a value that is not
        finite fails."""
        analyses = [l for l in lines if l.startswith("dc ") or l == "op"]
        if len(analyses) != 1 or lines[-1] != analyses[0]:
            raise ngspice.SpiceError(f"a point's control lines must end in their one dc or op line: {lines}", self.deck)
        k = cache_mod.key(self.identity, lines, [f"vector {n}" for n in names], self.version)
        v = self.cache.get(k)
        if v is None:
            ng = self.ngspice()
            for line in lines[:-1]:
                ng.command(line)
            ng.dc(lines[-1])
            v = {n: ng.vector(n) for n in names}
            bad = [n for n, values in v.items() if not values or not all(math.isfinite(x) for x in values)]
            if bad:
                raise ngspice.SpiceError(f"vector {', '.join(bad)} is empty or not finite after "
                                         f"'{lines[-1]}'", self.deck, ng.log)
            pool_mod.cached(lambda: self.cache.put(k, v))
        return v


class Session(DeckSession):
    """A worker's view of one part of a cell: its cell deck and its cached edges.

    Each missing edge runs by `alter` of the input PWL sources and load capacitors, `tran` and
    `meas`."""

    def __init__(self, setup: Setup, part: Part):
        super().__init__(setup, f"{part.cell}.{part.variant}", cell_deck(setup, part),
                         [setup.models, part.netlist])
        self.part = part

    def edge(self, procedure, arc, edge: edge_mod.Edge, keep: tuple) -> dict:
        """One edge of a procedure (timing or pincap), from the cache or from ngspice."""
        s, p = self.setup, self.part
        make = lambda scale: procedure.lines(s, p.inputs, p.outputs, arc, edge, scale)
        k = point_key(self.identity, make(1.0)[0], self.version)
        v = self.cache.get(k)
        if v is None:
            what = f"{p.cell} {arc.name}, {edge.pin} {'rise' if edge.rising else 'fall'} at {edge.slew} ns, {edge.load} pF"
            measured, widened = edge_mod.measure(s, self.ngspice, self.deck, make, edge, what)
            self.widenings += widened
            self.halvings += measured["halvings"]
            v = {n: measured[n] for n in keep}
            pool_mod.cached(lambda: self.cache.put(k, v))
        return v


def table_entry(session: Session, arc, slew: float, load: float, cmax: float, derate: float) -> dict:
    """ns: delay and slew of both output edges of an arc at one input transition and load."""
    entry = {}
    for e in timing_mod.edges(arc, slew, load, cmax):
        v = session.edge(timing_mod, arc, e, ("delay", "slew"))
        if not v["slew"] > 0:
            raise ngspice.SpiceError(f"{session.part.cell} {arc.name} at {slew} ns, {load} pF: "
                                     f"non-monotonic output edge (slew {v['slew']})", session.deck)
        entry.update(timing_mod.values(e, v, derate))
    return entry


def run_part(args: tuple) -> dict:
    """Worker: every edge of one part, from the cache or from ngspice. Returns measured numbers.

    The table entries on each arc's grid come first, then any listed points off it (the grid
    study's probes)."""
    setup, part = args
    session = Session(setup, part)
    derate = setup.header.get("slew_derate_from_library", 1.0)
    before = counts()
    t0 = time.time()
    out = {"timing": {}, "pincap": {}, "points": {}}
    for arc, index_1, index_2 in part.arcs:
        cmax = part.cmax.get(arc.name, index_2[-1])
        entry = lambda slew, load: table_entry(session, arc, slew, load, cmax, derate)
        out["timing"][arc.name] = [[entry(slew, load) for load in index_2] for slew in index_1]
        out["points"][arc.name] = [entry(slew, load) for slew, load in part.points.get(arc.name, [])]
    for pin, arc, slew, load, cmax in part.pincaps:
        caps = {}
        for e in pincap_mod.edges(pin, arc, slew, load, cmax):
            v = session.edge(pincap_mod, arc, e, ("charge",))
            name = "rise_capacitance" if e.rising else "fall_capacitance"
            caps[name] = pincap_mod.capacitance(v["charge"], setup.vdd, e.rising)
        out["pincap"][pin] = caps
    out["stats"] = part_stats(session, before, t0)
    out["label"] = part.label
    return out


def part_stats(session: DeckSession, counts_before: tuple[int, int, int], t0: float) -> dict:
    """A part's model loads, transients, dc and op analyses, cache hits and misses, widenings and
    seconds."""
    loads1, trans1, sweeps1 = counts()
    return {"loads": loads1 - counts_before[0], "transients": trans1 - counts_before[1],
            "sweeps": sweeps1 - counts_before[2],
            "hits": session.cache.hits, "misses": session.cache.misses, "widenings": session.widenings,
            "halvings": session.halvings, "seconds": time.time() - t0, "pid": os.getpid()}


def forget_deck() -> None:
    """Make the next part of this worker load its deck afresh (after a part that altered sources
    which other parts take from the netlist)."""
    global _loaded
    _loaded = None


def first_pass(setup: Setup, part: Part):
    """(procedure, arc, edge) of every edge of a part in the order run_part takes them."""
    for arc, index_1, index_2 in part.arcs:
        cmax = part.cmax.get(arc.name, index_2[-1])
        points = [(slew, load) for slew in index_1 for load in index_2] + part.points.get(arc.name, [])
        for slew, load in points:
            for e in timing_mod.edges(arc, slew, load, cmax):
                yield timing_mod, arc, e
    for pin, arc, slew, load, cmax in part.pincaps:
        for e in pincap_mod.edges(pin, arc, slew, load, cmax):
            yield pincap_mod, arc, e


def decks_sha256(setup: Setup, parts: list[Part]) -> str:
    """sha256 of a cell's decks as the cache keys them: each part's cell deck (every file path
    replaced by the sha256 of what ngspice reads of it), then the control lines of every edge of
    its first pass, in order. A widened rerun depends on a result, so it is not in it."""
    h = hashlib.sha256()
    for part in parts:
        h.update(cache_mod.deck_identity(cell_deck(setup, part), [setup.models, part.netlist]).encode())
        for procedure, arc, e in first_pass(setup, part):
            lines, _t_end = procedure.lines(setup, part.inputs, part.outputs, arc, e, 1.0)
            h.update(b"\0" + "\n".join(lines).encode())
    return h.hexdigest()


_version_cache: dict = {}


def _ngspice_version(run_dir: Path) -> str:
    """The version string for cache keys (starting ngspice loads no model)."""
    if "v" not in _version_cache:
        _version_cache["v"] = ngspice.get(run_dir).version
    return _version_cache["v"]


def counts() -> tuple[int, int, int]:
    ng = ngspice._instance
    return (ng.loads, ng.transients, ng.sweeps) if ng else (0, 0, 0)


# --- a whole cell -----------------------------------------------------------------------------

def cell_parts(cell: str, kit_cell: dict, netlist: str, variant: str, grids: dict | None = None) -> list[Part]:
    """Split a cell into parts of at most PART_ARCS side-state arcs; pin capacitance in the first."""
    ports = subckt_ports(netlist, cell)
    inputs = [p["name"] for p in kit_cell["pins"] if p["direction"] == "input"]
    outputs = [p["name"] for p in kit_cell["pins"] if p["direction"] == "output"]
    for p in inputs + outputs + list(SUPPLIES):
        if p not in ports:
            raise ValueError(f"{netlist}: {cell} has no port {p}")
    arcs = arcs_mod.cell_arcs(kit_cell)
    entries = []
    for arc in arcs:
        pin = next(p for p in kit_cell["pins"] if p["name"] == arc.pin)
        i1, i2 = table_grid(cell, pin["timing"][arc.group], grids, arc)
        entries.append((arc, i1, i2))
    pincaps = []
    for p in inputs:
        arc, i1, i2 = next(e for e in entries if e[0].related_pin == p)
        pincaps.append((p, arc, i1[len(i1) // 2], i2[len(i2) // 2], i2[-1]))
    parts = []
    for n in range(0, len(entries), PART_ARCS):
        parts.append(Part(cell, variant, netlist, ports, inputs, outputs, entries[n:n + PART_ARCS],
                          pincaps if n == 0 else [], f"{cell} {variant} part {n // PART_ARCS + 1}"))
    return parts


def grid_parts(corner: str, cell: str, kit_cell: dict) -> list[Part]:
    """A cell's parts at a corner on its frozen grid (the kit's where it has none)."""
    nl = project.netlist(corner, cell)
    if not nl.is_file():
        raise SystemExit(f"{nl} is missing: make the {corner} netlists first")
    return cell_parts(cell, kit_cell, str(nl.resolve()), project.CORNERS[corner][4], gridfile.load(cell))


def balance(parts: list[Part], workers: int) -> list[Part]:
    """Split the largest parts, one arc off at a time, until every worker has a part or none splits.

    A part costs one model load, so a run never holds more parts than max(workers, the cells' own
    parts of PART_ARCS arcs); the cache is per point, so a split changes no result."""
    parts = list(parts)
    while len(parts) < workers:
        big = max(range(len(parts)), key=lambda i: (len(parts[i].arcs), -i))
        p = parts[big]
        if len(p.arcs) < 2:
            break
        half = len(p.arcs) // 2
        a = Part(p.cell, p.variant, p.netlist, p.ports, p.inputs, p.outputs, p.arcs[:half], p.pincaps,
                 p.label + "a", p.cmax, p.points)
        b = Part(p.cell, p.variant, p.netlist, p.ports, p.inputs, p.outputs, p.arcs[half:], [],
                 p.label + "b", p.cmax, p.points)
        parts[big:big + 1] = [a, b]
    return parts


def table_grid(cell: str, timing: dict, grids: dict | None, arc) -> tuple[list, list]:
    """The grid of a timing group: the frozen study grid if there is one, else the kit's."""
    name = f"{arc.pin}:{arc.related_pin}:{arc.timing_sense}"
    if grids and name in grids.get("groups", {}):
        return grids["groups"][name]["index_1"], grids["groups"][name]["index_2"]
    tables = timing["tables"]
    i1, i2 = tables["cell_rise"]["index_1"], tables["cell_rise"]["index_2"]
    for name in ("cell_fall", "rise_transition", "fall_transition"):
        if tables[name]["index_1"] != i1 or tables[name]["index_2"] != i2:
            raise ValueError(f"{cell} {arc.pin}<-{arc.related_pin}: {name} has another grid than cell_rise")
    return i1, i2


def assemble(kit_cell: dict, parts: list[Part], results: list[dict]) -> dict:
    """Per kit timing group, each entry the slowest side state's value (delay and slew each)."""
    by_arc, grid = {}, {}
    for part, res in zip(parts, results):
        for arc, i1, i2 in part.arcs:
            by_arc[arc] = res["timing"][arc.name]
            grid[arc] = (i1, i2)
    measured = {"pins": {}, "timing": {}, "side_states": {}}
    for pin in kit_cell["pins"]:
        if pin["direction"] != "output":
            continue
        groups = []
        for g, _timing in enumerate(pin["timing"]):
            members = [a for a in by_arc if a.pin == pin["name"] and a.group == g]
            i1, i2 = grid[members[0]]
            tables = {}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                values, chosen = [], []
                for i in range(len(i1)):
                    row, crow = [], []
                    for j in range(len(i2)):
                        vals = [_table_value(a, by_arc[a][i][j], name) for a in members]
                        v, k = arcs_mod.slowest(vals)
                        row.append(v)
                        crow.append(members[k].name)
                    values.append(row)
                    chosen.append(crow)
                tables[name] = {"index_1": i1, "index_2": i2, "values": values}
                measured["side_states"][f"{pin['name']}:{g}:{name}"] = chosen
            groups.append(tables)
        measured["timing"][pin["name"]] = groups
        i1_last = min(grid[a][0][-1] for a in by_arc if a.pin == pin["name"])
        c_last = min(grid[a][1][-1] for a in by_arc if a.pin == pin["name"])
        measured["pins"][pin["name"]] = {"max_capacitance": c_last, "max_transition": i1_last}
    return measured


_TABLE_KEYS = {"cell_rise": "delay_rise", "cell_fall": "delay_fall",
               "rise_transition": "slew_rise", "fall_transition": "slew_fall"}


def _table_value(arc, v: dict, name: str) -> float:
    """ns: the value of an entry that feeds a table (keyed by output edge)."""
    return v[_TABLE_KEYS[name]]


def pin_capacitances(kit_cell: dict, parts: list[Part], results: list[dict], vdd: float, grid_slews: dict) -> dict:
    """pF per input pin, as the workers measured them, with the pin's max_transition."""
    caps = {}
    for part, res in zip(parts, results):
        for pin, v in res["pincap"].items():
            caps[pin] = {"rise_capacitance": v["rise_capacitance"], "fall_capacitance": v["fall_capacitance"],
                         "max_transition": grid_slews[pin]}
    return caps


def run_parts(setup: Setup, parts: list, workers: int | None = None, log: Path | None = None,
              job=run_part) -> list[dict]:
    """All parts on a pool of one worker per usable core; results in the parts' order. `job` runs
    one part in a worker, given (setup, part), and returns its results with "stats" (part_stats)."""
    workers = workers or len(os.sched_getaffinity(0))
    results: list = [None] * len(parts)
    log = log or Path(setup.build) / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with pool_mod.workers(min(workers, len(parts)) or 1) as pool, open(log, "a") as lf:
        pending = {pool.apply_async(job, ((setup, p),)): i for i, p in enumerate(parts)}
        done = 0
        while pending:
            for fut in list(pending):
                if fut.ready():
                    i = pending.pop(fut)
                    results[i] = fut.get()   # re-raises a worker's SpiceError here
                    done += 1
                    s = results[i]["stats"]
                    sweeps = f"{s['sweeps']} dc and op analyses, " if s.get("sweeps") else ""
                    halvings = f"{s['halvings']} tmax halvings, " if s.get("halvings") else ""
                    line = (f"[{done}/{len(parts)}] {parts[i].label}: {s['transients']} transients, {sweeps}"
                            f"{s['widenings']} widenings, {halvings}{s['loads']} loads, {s['hits']} cache hits, "
                            f"{s['seconds']:.1f} s")
                    print(line, file=sys.stderr, flush=True)
                    lf.write(line + "\n")
                    lf.flush()
            time.sleep(0.05)
    return results
