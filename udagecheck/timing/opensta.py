"""OpenSTA path reports"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import project
from .design import Design
from .sensitise import Path as TimingPath
from .sensitise import PathError, Stage

SCRIPT = project.PATHS_TCL
PIN_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
OTHER_LINE = re.compile(r"^\s*(-?\d+\.\d+\s+)*([\^v]\s+)?(clock |input external delay|output external delay|"
                        r"data required time|data arrival time|slack \(|\S+ \(net\)|-+$|Slew\s+Delay|"
                        r"Startpoint:|Endpoint:|Path Group:|Path Type:)")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Timed:
    """A path as OpenSTA times it: its arrival at the end port, and the arrival and slew at each
    stage output."""
    path: TimingPath
    arrival_ns: float
    arrivals_ns: tuple
    slews_ns: tuple


@dataclass(frozen=True)
class Setting:
    """What OpenSTA reads: the library, the mapped netlist, the boundary, and optional wire loads
    and derate script. `both_edges` asks for the worst rising and the worst falling path to each
    endpoint."""
    liberty: Path
    verilog: Path
    top: str
    input_transition_ns: float
    load_pf: float
    derate: Path | None = None
    wires: Path | None = None
    both_edges: bool = False


def run(setting: Setting, folder: Path, queries: str | None = None, paths: int = 10) -> str:
    """OpenSTA's output for sta/paths.tcl: the worst `paths` paths, or the time_path calls of `queries`."""
    folder.mkdir(parents=True, exist_ok=True)
    for f in (setting.liberty, setting.verilog) + tuple(f for f in (setting.derate, setting.wires) if f):
        if not Path(f).is_file():
            raise StaError(f"{f} not found")
    query_file = ""
    if queries is not None:
        query_file = str((folder / "queries.tcl").resolve())
        Path(query_file).write_text(queries)
    env = dict(os.environ, LIBERTY=str(Path(setting.liberty).resolve()), VERILOG=str(Path(setting.verilog).resolve()),
               TOP=setting.top, INPUT_TRANSITION=f"{setting.input_transition_ns:g}", LOAD=f"{setting.load_pf:g}",
               DERATE=str(Path(setting.derate).resolve()) if setting.derate else "", PATHS=str(paths),
               WIRES=str(Path(setting.wires).resolve()) if setting.wires else "",
               EDGES="both" if setting.both_edges else "", QUERIES=query_file)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                       env=env, cwd=folder)
    out = r.stdout + r.stderr
    (folder / "sta.log").write_text(out)
    if r.returncode != 0 or "PATHS DONE" not in r.stdout or re.search(r"^Error", out, re.M):
        raise StaError(f"OpenSTA failed on {SCRIPT.name} ({setting.liberty}): {out[-3000:]}")
    return r.stdout


def parse_path(lines: list[str], design: Design, where: str) -> Timed:
    """One path of `report_checks -format full -fields {slew input_pin}`."""
    pins, arrival = [], None
    for line in lines:
        m = PIN_LINE.match(line)
        if m:
            slew, _delay, at, edge, pin, kind = m.groups()
            pins.append((pin, kind, edge == "^", float(slew), float(at)))
            continue
        m = ARRIVAL.match(line)
        if m and arrival is None:
            arrival = float(m.group(1))
            continue
        if line.strip() and not OTHER_LINE.match(line):
            raise StaError(f"{where}: cannot read the line {line!r}")
    if arrival is None:
        raise StaError(f"{where}: no data arrival time")
    if len(pins) < 4 or pins[0][1] != "in" or pins[-1][1] != "out":
        raise StaError(f"{where}: not a path from an input port to an output port: {[p[0] for p in pins]}")
    if abs(arrival - pins[-1][4]) > 1e-4:
        raise StaError(f"{where}: the data arrival time {arrival} is not the end port's time {pins[-1][4]}")

    # stages: an input pin, then the output pin of the same instance
    start, _kind, start_rising, _slew, _at = pins[0]
    stages, slews, arrivals = [], [], []
    cells = pins[1:-1]
    if len(cells) % 2:
        raise StaError(f"{where}: the pins of the path do not pair into stages: {[p[0] for p in cells]}")
    for (in_pin, cell, _rise_in, _s, _a), (out_pin, cell_out, rising, slew, at) in zip(cells[::2], cells[1::2]):
        instance, pin_in = in_pin.rsplit("/", 1)
        instance_out, pin_out = out_pin.rsplit("/", 1)
        if instance != instance_out or cell != cell_out:
            raise StaError(f"{where}: {in_pin} and {out_pin} are not one stage")
        try:
            net = design.instance(instance).pins[pin_out]
        except (KeyError, PathError, ValueError) as e:
            raise StaError(f"{where}: {out_pin} is not in {design.top} ({e})") from None
        stages.append(Stage(instance, cell, pin_in, pin_out, net, rising))
        slews.append(slew)
        arrivals.append(at)
    end = pins[-1][0]
    return Timed(TimingPath(start, start_rising, tuple(stages), end), arrival, tuple(arrivals), tuple(slews))


def worst_paths(output: str, design: Design) -> list[Timed]:
    """The paths of the worst-paths report, worst first."""
    if "WORST PATHS" not in output or "END WORST PATHS" not in output:
        raise StaError("the OpenSTA output holds no worst-paths report")
    body = output.split("WORST PATHS", 1)[1].split("END WORST PATHS", 1)[0]
    blocks = [b for b in re.split(r"^Startpoint:", body, flags=re.M)[1:]]
    if not blocks:
        raise StaError("OpenSTA found no path")
    return [parse_path(("Startpoint:" + b).splitlines(), design, f"worst path {k + 1}") for k, b in enumerate(blocks)]


def named_paths(output: str, design: Design, names: list[str]) -> dict[str, Timed]:
    """The paths of time_path calls, by name; a name OpenSTA found no path for fails."""
    out = {}
    for name in names:
        m = re.search(rf"^PATH {re.escape(name)}\n(.*?)^END PATH {re.escape(name)}$", output, re.S | re.M)
        if not m:
            raise StaError(f"path {name}: no report in the OpenSTA output")
        if "No paths found" in m.group(1):
            raise StaError(f"path {name}: OpenSTA found no path")
        out[name] = parse_path(m.group(1).splitlines(), design, f"path {name}")
    return out


def tcl_word(text: str) -> str:
    if re.search(r"[{}\\\s]", text):
        raise StaError(f"{text!r} cannot be written as a Tcl word")
    return "{" + text + "}"


def query(name: str, path: TimingPath, case: dict, quiet: list = ()) -> str:
    """The time_path call of one path under case analysis of `case` (port → 0/1), with the arcs
    `quiet` ((instance, from pin, to pin), ...) disabled."""
    edge = lambda rising: "rise" if rising else "fall"
    values = " ".join(f"{tcl_word(p)} {v}" for p, v in case.items())
    arcs = " ".join(" ".join(tcl_word(x) for x in arc) for arc in quiet)
    through = " ".join(f"{tcl_word(s.instance + '/' + s.out_pin)} {edge(s.out_rising)}" for s in path.stages)
    return (f"time_path {tcl_word(name)} {{{values}}} {{{arcs}}} {edge(path.start_rising)} {tcl_word(path.start)} "
            f"{{{through}}} {edge(path.end_rising)} {tcl_word(path.end)}")
