"""NLDM characterisation in ngspice (architecture section 6).

A job is (cell, netlist variant); a large one splits into parts of at most PART_ARCS side-state
arcs, one model load per part. A worker looks every point of its part up in the cache first and
starts ngspice only if one is missing; it then loads the models and the cell once and runs each
missing point by `alter` of the input PWL sources and load capacitors, `tran` and `meas`.
"""
from __future__ import annotations

import json
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs as arcs_mod
from . import cache as cache_mod
from . import ngspice

DECKS = Path(__file__).parent / "decks"
PART_ARCS = 3                 # side-state arcs per job part (one model load each)
SETTLE_TRIES = 4              # window doublings before a point that never settles fails
RAIL_TOLERANCE = 0.02         # share of the supply: "settled at a rail"
T_LEAD = 50e-12               # quiet time before the first edge, s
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
    options: str = "reltol=1e-4 method=gear"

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
    pincaps: list = field(default_factory=list)   # [(pin, Arc, slew, load)]
    label: str = ""


# --- the input edge ---------------------------------------------------------------------------

def driver_times(header: dict, slew_ns: float) -> list[tuple[float, float]]:
    """(time s, share of swing) of the library's normalized_driver_waveform at an input transition."""
    w = header["normalized_driver_waveform"]
    idx = w["index_1"]
    if not idx[0] <= slew_ns <= idx[-1]:
        raise ValueError(f"input transition {slew_ns} ns is outside the driver waveform's "
                         f"index_1 {idx[0]} … {idx[-1]} ns")
    k = max(i for i in range(len(idx) - 1) if idx[i] <= slew_ns) if slew_ns < idx[-1] else len(idx) - 2
    f = (slew_ns - idx[k]) / (idx[k + 1] - idx[k])
    row = [a + f * (b - a) for a, b in zip(w["values"][k], w["values"][k + 1])]
    return [(t * 1e-9, v) for t, v in zip(row, w["index_2"])]


def pwl(points: list[tuple[float, float]]) -> str:
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def pulse(header: dict, vdd: float, slew_ns: float, t1: float, t2: float) -> tuple[list, float]:
    """Up at t1, down at t2, along the driver waveform; returns the PWL points and the ramp length."""
    wave = driver_times(header, slew_ns)
    ramp = wave[-1][0]
    pts = [(0.0, 0.0)]
    pts += [(t1 + t, v * vdd) for t, v in wave]
    pts += [(t2 + t, (1 - v) * vdd) for t, v in wave]
    return pts, ramp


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
    return (DECKS / "cell.sp").read_text().format(
        cell=part.cell, variant=part.variant, corner=setup.corner, models=setup.models,
        process=setup.process, netlist=part.netlist, temp=setup.temp, options=setup.options,
        vdd=setup.vdd, input_sources=sources, ports=" ".join(part.ports), load_capacitors=loads)


def _side_alters(setup: Setup, part: Part, arc, driven: str) -> list[str]:
    lines = []
    side = dict(arc.side)
    for p in part.inputs:
        if p == driven:
            continue
        v = setup.vdd * side[p]
        lines.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]")
    return lines


def _window(setup: Setup, ramp: float, load_pf: float, cmax_pf: float, scale: float) -> float:
    """Quiet time after a ramp ends: grows with the load relative to the arc's largest."""
    return scale * (ramp + 0.3e-9 + 10e-9 * load_pf / cmax_pf)


def _tmax(ramp: float, window: float) -> float:
    return max(0.2e-12, min(ramp / 20, window / 400))


def _stimulus(setup: Setup, part: Part, arc, driven: str, slew: float, load: float, cmax: float,
              scale: float) -> dict:
    """The pulse on `driven` (up at t1, down at t2), the side state, the loads, and the times."""
    t1 = T_LEAD
    ramp = driver_times(setup.header, slew)[-1][0]
    w = _window(setup, ramp, load, cmax, scale)
    t2 = t1 + ramp + w
    t_after = t2 + ramp + w
    pts, _ = pulse(setup.header, setup.vdd, slew, t1, t2)
    alters = [f"alter @vin_{driven.lower()}[pwl] = {pwl(pts)}"] + _side_alters(setup, part, arc, driven)
    alters += [f"alter cload_{o.lower()} = {load * 1e-12 if o == arc.pin else 1e-15:.6e}" for o in part.outputs]
    return dict(alters="\n".join(alters), slew=slew, load=load, arc=arc.name, out=arc.pin.lower(),
                tstep=f"{min(ramp, w) / 200:.4e}", tstop=f"{t_after + 0.02 * w:.6e}",
                tmax=f"{_tmax(ramp, w):.4e}", t_before=f"{t1:.6e}", t_between=f"{t2:.6e}",
                t_after=f"{t_after:.6e}")


def _control_lines(template: str, fields: dict) -> list[str]:
    text = (DECKS / template).read_text().format(**fields)
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")]


def timing_point(setup: Setup, part: Part, arc, slew: float, load: float, cmax: float,
                 scale: float = 1.0) -> tuple[list[str], dict]:
    """The control lines of one table entry (both edges of one transient) and their timing."""
    f = _stimulus(setup, part, arc, arc.related_pin, slew, load, cmax, scale)
    rise_first = arc.timing_sense == "positive_unate"
    edges = ["RISE", "FALL"] if rise_first else ["FALL", "RISE"]
    f.update(first="up", second="down", inp=arc.related_pin.lower(),
             td_1=f["t_before"], td_2=f["t_between"],
             v_in_1=setup.pct("input_threshold_pct_rise"), v_in_2=setup.pct("input_threshold_pct_fall"),
             in_edge_1="RISE", in_edge_2="FALL")
    for n, e in ((1, edges[0]), (2, edges[1])):
        sense = e.lower()
        lo = setup.pct(f"slew_lower_threshold_pct_{sense}")
        hi = setup.pct(f"slew_upper_threshold_pct_{sense}")
        f[f"v_out_{n}"] = setup.pct(f"output_threshold_pct_{sense}")
        f[f"out_edge_{n}"] = e
        f[f"v_slew_a_{n}"], f[f"v_slew_b_{n}"] = (lo, hi) if e == "RISE" else (hi, lo)
    rails = {"v_before": 0 if rise_first else 1, "v_between": 1 if rise_first else 0,
             "v_after": 0 if rise_first else 1}
    windows = [(float(f["t_before"]), float(f["t_between"])), (float(f["t_between"]), float(f["t_after"]))]
    return _control_lines("timing.sp", f), {"edges": edges, "rails": rails,
                                            "crossings": (arc.pin.lower(), windows, setup.vdd / 2)}


def pincap_point(setup: Setup, part: Part, pin: str, arc, slew: float, load: float,
                 cmax: float, scale: float = 1.0) -> tuple[list[str], dict]:
    """The control lines of a pin's capacitance: charge over each edge of its source."""
    f = _stimulus(setup, part, arc, pin, slew, load, cmax, scale)
    f.update(pin=pin, source=f"vin_{pin.lower()}", q1_from=f["t_before"], q1_to=f["t_between"],
             q2_from=f["t_between"], q2_to=f["t_after"])
    rise_first = arc.timing_sense == "positive_unate"
    return _control_lines("pincap.sp", f), {"rails": {"v_between": 1 if rise_first else 0,
                                                      "v_after": 0 if rise_first else 1}}


# --- running a part ---------------------------------------------------------------------------

def _run_lines(ng: ngspice.Ngspice, lines: list[str]) -> dict:
    values = {}
    for line in lines:
        if line.startswith("meas "):
            values[line.split()[2]] = ng.meas(line)
        elif line.startswith("tran "):
            t = line.split()
            ng.tran(float(t[1]), float(t[2]), float(t[4]))
        else:
            ng.command(line)
    return values


def _settled(setup: Setup, values: dict, rails: dict) -> bool:
    return all(abs(values[k] - r * setup.vdd) <= RAIL_TOLERANCE * setup.vdd for k, r in rails.items())


def crossings(time: list, v: list, t_from: float, t_to: float, level: float) -> int:
    """How often a waveform crosses a level within a window."""
    side = [x > level for t, x in zip(time, v) if t_from <= t <= t_to]
    return sum(a != b for a, b in zip(side, side[1:]))


def _measure(setup: Setup, ng_get, deck_path: Path, make_lines, what: str) -> dict:
    """Run a point, widening its window until the output rests at its rails between edges.
    Each output edge must cross mid-supply exactly once: a non-monotonic edge fails."""
    for attempt in range(SETTLE_TRIES):
        lines, info = make_lines(2.0 ** attempt)
        ng = ng_get()
        values = _run_lines(ng, lines)
        if _settled(setup, values, info["rails"]):
            if "crossings" in info:
                node, windows, level = info["crossings"]
                t, v = ng.vector("time"), ng.vector(node)
                for n, (a, b) in enumerate(windows, 1):
                    if crossings(t, v, a, b, level) != 1:
                        raise ngspice.SpiceError(f"{what}: output edge {n} crosses {level} V "
                                                 f"{crossings(t, v, a, b, level)} times", deck_path, ng.log)
            return values
    raise ngspice.SpiceError(f"{what}: the output does not rest at its rail between edges after "
                             f"{SETTLE_TRIES} window doublings (values {values})", deck_path, ng.log)


def point_key(identity: str, lines: list[str], version: str) -> str:
    """Cache key of a point: the cell deck's identity, its alter and tran lines, its measures."""
    return cache_mod.key(identity, [l for l in lines if not l.startswith("meas ")],
                         [l for l in lines if l.startswith("meas ")], version)


_loaded: tuple | None = None     # (deck path, deck text) this worker's ngspice holds


def run_part(args: tuple) -> dict:
    """Worker: every point of one part, from the cache or from ngspice. Returns measured numbers."""
    setup, part = args
    cache = cache_mod.Cache(setup.cache)
    run_dir = Path(setup.build) / "run" / f"worker-{os.getpid()}"
    deck_text = cell_deck(setup, part)
    identity = cache_mod.deck_identity(deck_text, [setup.models, part.netlist])
    deck = run_dir / f"{part.cell}.{part.variant}.sp"

    def ng_get():
        global _loaded
        ng = ngspice.get(run_dir)
        if _loaded != (deck, deck_text):
            run_dir.mkdir(parents=True, exist_ok=True)
            deck.write_text(deck_text)
            ng.load(deck)
            _loaded = (deck, deck_text)
        return ng

    version = _ngspice_version(run_dir)
    loads0, trans0 = _counts()
    t0 = time.time()
    out = {"timing": {}, "pincap": {}}
    for arc, index_1, index_2 in part.arcs:
        cmax = index_2[-1]
        rows = []
        for slew in index_1:
            row = []
            for load in index_2:
                make = lambda s, a=arc, sl=slew, ld=load: timing_point(setup, part, a, sl, ld, cmax, s)
                k = point_key(identity, make(1.0)[0], version)
                v = cache.get(k)
                if v is None:
                    v = _measure(setup, ng_get, deck, make, f"{part.cell} {arc.name} "
                                 f"at {slew} ns, {load} pF")
                    v = {n: v[n] for n in ("delay_1", "slew_1", "delay_2", "slew_2")}
                    _check_timing(v, deck, arc, slew, load)
                    cache.put(k, v)
                row.append(v)
            rows.append(row)
        out["timing"][arc.name] = rows
    for pin, arc, slew, load, cmax in part.pincaps:
        make = lambda s, p=pin, a=arc, sl=slew, ld=load, cm=cmax: pincap_point(setup, part, p, a, sl, ld, cm, s)
        k = point_key(identity, make(1.0)[0], version)
        v = cache.get(k)
        if v is None:
            v = _measure(setup, ng_get, deck, make, f"{part.cell} pin {pin} capacitance")
            v = {"q_rise": v["q_rise"], "q_fall": v["q_fall"]}
            cache.put(k, v)
        out["pincap"][pin] = v
    loads1, trans1 = _counts()
    out["stats"] = {"loads": loads1 - loads0, "transients": trans1 - trans0, "hits": cache.hits,
                    "misses": cache.misses, "seconds": time.time() - t0, "pid": os.getpid()}
    out["label"] = part.label
    return out


def _check_timing(v: dict, deck: Path, arc, slew, load) -> None:
    for n in ("slew_1", "slew_2"):
        if not v[n] > 0:
            raise ngspice.SpiceError(f"{arc.name} at {slew} ns, {load} pF: non-monotonic output edge "
                                     f"({n} = {v[n]})", deck)


_version_cache: dict = {}


def _ngspice_version(run_dir: Path) -> str:
    """The version string for cache keys (starting ngspice loads no model)."""
    if "v" not in _version_cache:
        _version_cache["v"] = ngspice.get(run_dir).version
    return _version_cache["v"]


def _counts() -> tuple[int, int]:
    ng = ngspice._instance
    return (ng.loads, ng.transients) if ng else (0, 0)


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
                 p.label + "a")
        b = Part(p.cell, p.variant, p.netlist, p.ports, p.inputs, p.outputs, p.arcs[half:], [],
                 p.label + "b")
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


def _table_value(arc, v: dict, name: str) -> float:
    """ns: the edge of this arc's transient that feeds a table."""
    rise_first = arc.timing_sense == "positive_unate"
    out_rise_n = 1 if rise_first else 2
    n = out_rise_n if name in ("cell_rise", "rise_transition") else 3 - out_rise_n
    key = ("delay_" if name.startswith("cell_") else "slew_") + str(n)
    return v[key] * 1e9


def pin_capacitances(kit_cell: dict, parts: list[Part], results: list[dict], vdd: float, grid_slews: dict) -> dict:
    caps = {}
    for part, res in zip(parts, results):
        for pin, v in res["pincap"].items():
            # i(source) flows into the source's + node; charge into the pin is its negative.
            rise = -v["q_rise"] / vdd * 1e12
            fall = v["q_fall"] / vdd * 1e12
            if not (rise > 0 and fall > 0):
                raise ValueError(f"{part.cell} pin {pin}: capacitance rise {rise} fall {fall} pF is not positive")
            caps[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                         "max_transition": grid_slews[pin]}
    return caps


def run_parts(setup: Setup, parts: list[Part], workers: int | None = None, log: Path | None = None) -> list[dict]:
    """All parts on a pool of one worker per usable core; results in the parts' order."""
    workers = workers or len(os.sched_getaffinity(0))
    results: list = [None] * len(parts)
    log = log or Path(setup.build) / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    ctx = multiprocessing.get_context("fork")
    with ctx.Pool(min(workers, len(parts)) or 1, maxtasksperchild=None) as pool, open(log, "a") as lf:
        pending = {pool.apply_async(run_part, ((setup, p),)): i for i, p in enumerate(parts)}
        done = 0
        while pending:
            for fut in list(pending):
                if fut.ready():
                    i = pending.pop(fut)
                    results[i] = fut.get()   # re-raises a worker's SpiceError here
                    done += 1
                    s = results[i]["stats"]
                    line = (f"[{done}/{len(parts)}] {parts[i].label}: {s['transients']} transients, "
                            f"{s['loads']} loads, {s['hits']} cache hits, {s['seconds']:.1f} s")
                    print(line, file=sys.stderr, flush=True)
                    lf.write(line + "\n")
                    lf.flush()
            time.sleep(0.05)
    return results
