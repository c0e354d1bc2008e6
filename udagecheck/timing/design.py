"""The mapped design"""
from __future__ import annotations

import json
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..liberty import arcs
from ..liberty import kit as kit_mod

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict                   # pin → net


@dataclass
class Design:
    """A flat combinational netlist of library cells; nets are named by their port bit where
    they have one (`a[0]`), else by their first net name."""
    top: str
    inputs: list                 # input port bits in port order
    outputs: list
    instances: list              # [Instance], in the netlist's order
    functions: dict              # cell → {output pin: Liberty function}
    directions: dict             # cell → {pin: direction}

    def cells(self) -> set:
        return {i.cell for i in self.instances}

    def instance(self, name: str) -> Instance:
        for i in self.instances:
            if i.name == name:
                return i
        raise DesignError(f"{self.top} has no instance {name}")

    def order(self) -> list:
        """The instances in topological order, inputs first."""
        ready = set(self.inputs)
        left = list(self.instances)
        out = []
        while left:
            movable = [i for i in left if all(net in ready for pin, net in i.pins.items()
                                              if self.directions[i.cell][pin] == "input")]
            if not movable:
                raise DesignError(f"{self.top}: a loop or an undriven net at "
                                  f"{', '.join(i.name for i in left)}")
            for i in movable:
                out.append(i)
                ready.update(net for pin, net in i.pins.items() if self.directions[i.cell][pin] == "output")
            left = [i for i in left if i not in movable]
        return out


def cell_function(function: str, where: str):
    """A cell's Liberty function as a callable of its pins' values (arcs.parse_function)."""
    try:
        return arcs.parse_function(function)
    except arcs.FunctionError as e:
        raise DesignError(f"{where}: {e}") from None


def evaluate(design: Design, values: dict) -> dict:
    """Every net's value for input port values (bool arrays of one shape)."""
    missing = [p for p in design.inputs if p not in values]
    if missing:
        raise DesignError(f"{design.top}: no value for inputs {missing}")
    shape = np.shape(values[design.inputs[0]])
    nets = {p: np.asarray(values[p], dtype=bool) for p in design.inputs}
    for inst in design.order():
        pins = {pin: nets[net] for pin, net in inst.pins.items() if design.directions[inst.cell][pin] == "input"}
        for pin, function in design.functions[inst.cell].items():
            where = f"{inst.cell} pin {pin}"
            try:
                value = cell_function(function, where)(pins)
            except KeyError as e:
                raise DesignError(f"{where}: function {function!r} names {e}, not an input pin of {inst.name}") from None
            nets[inst.pins[pin]] = np.broadcast_to(np.asarray(value).astype(bool), shape)
    return nets


# --- reading the mapped netlist ---------------------------------------------------------------

def yosys_json(verilog: Path, top: str, liberty: Path) -> dict:
    """The mapped netlist as Yosys reads it, its cells declared from `liberty`."""
    for f in (verilog, liberty):
        if not Path(f).is_file():
            raise DesignError(f"{f} not found")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "design.json"
        script = (f"read_liberty -lib {Path(liberty).resolve()}; read_verilog {Path(verilog).resolve()}; "
                  f"hierarchy -check -top {top}; write_json {out}")
        r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if r.returncode != 0 or not out.is_file():
            raise DesignError(f"yosys could not read {verilog}: {(r.stdout + r.stderr)[-2000:]}")
        return json.loads(out.read_text())


def read(verilog: Path, top: str, liberty: Path) -> Design:
    """The design `top` of a mapped netlist, with each cell's functions from `liberty`."""
    module = yosys_json(verilog, top, liberty)["modules"].get(top)
    if module is None:
        raise DesignError(f"{verilog} has no module {top}")

    # name each bit: its port bit, else its first visible net name
    names: dict = {}
    inputs, outputs = [], []
    for port, p in module["ports"].items():
        for k, bit in enumerate(p["bits"]):
            name = port if len(p["bits"]) == 1 else f"{port}[{k}]"
            if isinstance(bit, str):
                raise DesignError(f"{verilog}: port bit {name} is tied to constant {bit}")
            if bit in names:
                raise DesignError(f"{verilog}: port bit {name} shares its net with port bit {names[bit]}")
            names[bit] = name
            (inputs if p["direction"] == "input" else outputs).append(name)
    for net, n in sorted(module["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for k, bit in enumerate(n["bits"]):
            if not isinstance(bit, str):
                names.setdefault(bit, net if len(n["bits"]) == 1 else f"{net}[{k}]")

    cells = sorted({c["type"] for c in module["cells"].values()})
    outlines = kit_mod.cell_outlines(liberty, cells, str(Path("build") / "kit"))
    unknown = [c for c in cells if c not in outlines]
    if unknown:
        raise DesignError(f"{verilog}: cells {unknown} are not in {liberty}")
    functions = {c: {p["name"]: p["function"] for p in o["pins"] if p["direction"] == "output"}
                 for c, o in outlines.items()}
    directions = {c: {p["name"]: p["direction"] for p in o["pins"]} for c, o in outlines.items()}
    for c, f in functions.items():
        if not f or any(v is None for v in f.values()):
            raise DesignError(f"{liberty}: cell {c} has an output without a function")

    instances = []
    for name, c in module["cells"].items():
        pins = {}
        for pin, bits in c["connections"].items():
            if len(bits) != 1 or isinstance(bits[0], str):
                raise DesignError(f"{verilog}: {name} pin {pin} is not one net ({bits})")
            pins[pin] = names[bits[0]]
        instances.append(Instance(name, c["type"], pins))
    drivers: dict = {}
    for inst in instances:
        for pin, net in inst.pins.items():
            if directions[inst.cell].get(pin) == "output":
                drivers.setdefault(net, []).append(inst.name)
            elif pin not in directions[inst.cell]:
                raise DesignError(f"{verilog}: {inst.name} has no pin {pin} in {inst.cell}")
    for net, names_of in drivers.items():
        if len(names_of) > 1 or net in inputs:
            raise DesignError(f"{verilog}: net {net} has more than one driver: "
                              f"{', '.join(names_of + ([net] if net in inputs else []))}")
    return Design(top, inputs, outputs, instances, functions, directions)


# --- the SPICE netlist ------------------------------------------------------------------------

def spice_name(name: str) -> str:
    """A net or port name as a SPICE node: a[0] → a_0, _04_ → n04 (a node of digits alone could
    read as ground)."""
    node = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()
    return node if node[:1].isalpha() else f"n{node}"


def subckt_pins(text: str, cell: str, where: str) -> list:
    for line in text.splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise DesignError(f"{where}: no .subckt {cell}")


def spice(design: Design, netlists: dict, title: str, wires: dict | None = None) -> str:
    """The design as one SPICE file: a .subckt of the design with a capacitor to ground on each net
    of `wires` (net → pF), then each cell's netlist (`netlists`: cell → file). Holding them in one
    file lets the cache key by its hash."""
    nets = dict.fromkeys(design.inputs + design.outputs + [n for i in design.instances for n in i.pins.values()])
    nodes = {net: spice_name(net) for net in nets}
    if len(set(nodes.values())) != len(nodes):
        raise DesignError(f"{design.top}: two nets share a SPICE node name")
    instance_names = [spice_name(i.name) for i in design.instances]
    if len(set(instance_names)) != len(instance_names):
        raise DesignError(f"{design.top}: two instances share a SPICE name")

    texts = {}
    for c in sorted(design.cells()):
        if c not in netlists:
            raise DesignError(f"{design.top}: no netlist for cell {c}")
        texts[c] = Path(netlists[c]).read_text()
    ports = [nodes[p] for p in design.inputs + design.outputs] + list(SUPPLIES)
    lines = [f"* {title}", f".subckt {design.top} {' '.join(ports)}"]
    for inst in design.instances:
        order = subckt_pins(texts[inst.cell], inst.cell, str(netlists[inst.cell]))
        missing = [p for p in order if p not in inst.pins and p not in SUPPLIES]
        if missing:
            raise DesignError(f"{design.top}: {inst.name} leaves pins {missing} of {inst.cell} open")
        pins = [p if p in SUPPLIES else nodes[inst.pins[p]] for p in order]
        lines.append(f"X{spice_name(inst.name)} {' '.join(pins)} {inst.cell}")
    for net, pf in (wires or {}).items():
        if net not in nodes:
            raise DesignError(f"{design.top}: no net {net} for its wire load")
        lines.append(f"Cwire_{nodes[net]} {nodes[net]} 0 {pf * 1e-12:.6e}")
    lines.append(f".ends {design.top}")
    for c, text in texts.items():
        lines += ["", f"* {c}: {netlists[c]}", text.rstrip()]
    return "\n".join(lines) + "\n"
