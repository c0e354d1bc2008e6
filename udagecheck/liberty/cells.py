"""Which kit cells udagecheck characterises: the combinational cells of sky130_fd_sc_hd.

A cell is refused, with its name and the reason, before its tables are read and before any
simulation, when it
- is not a cell of the kit's Liberty;
- has a clock pin (clock : true), or an ff, ff_bank, latch, latch_bank or statetable group;
- has a three_state output;
- has no output with a function, an output without one, or no input pin (conb_1's constant
  outputs: no arc to time);
- has pins other than the four supplies VPWR, VGND, VPB, VNB and its logic pins: another pg_pin
  (KAPWR, VPWRIN, LOWLVPWR), a missing supply, a pin that is neither input nor output, a bus or
  a bundle.
The outline each rule reads comes from udagecheck.liberty.kit.cell_outlines (the cell's own text,
no table). What the engine still cannot time (udagecheck.arcs: a timing_type other than
combinational, a sense no side state gives) is refused by flow.characterise once the kit's
structure is read, still before any simulation.
"""
from __future__ import annotations

import os

from . import kit as kit_mod

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SEQUENTIAL = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
BUSES = ("bus", "bundle")


def reasons(outline: dict) -> list[str]:
    """Why a cell of this outline is not characterised; [] for a combinational cell."""
    out = []
    pins = outline["pins"]
    clocks = [p["name"] for p in pins if p["clock"]]
    if clocks:
        out.append(f"clock pin {', '.join(clocks)}")
    seq = [g for g in outline["groups"] if g in SEQUENTIAL]
    if seq:
        out.append(f"sequential: {', '.join(seq)} group")
    tri = [f"{p['name']} (three_state {p['three_state']})" for p in pins if p["three_state"] is not None]
    if tri:
        out.append(f"three_state output {', '.join(tri)}")
    outputs = [p for p in pins if p["direction"] == "output"]
    if not any(p["function"] for p in outputs):
        out.append("no output with a function")
    else:
        bare = [p["name"] for p in outputs if not p["function"]]
        if bare:
            out.append(f"output {', '.join(bare)} without a function")
    if not any(p["direction"] == "input" for p in pins):
        out.append("no input pin")
    other_pg = [p for p in outline["pg_pins"] if p not in SUPPLIES]
    if other_pg:
        out.append(f"supply pins other than {', '.join(SUPPLIES)}: {', '.join(other_pg)}")
    missing = [p for p in SUPPLIES if p not in outline["pg_pins"]]
    if missing:
        out.append(f"no supply pin {', '.join(missing)}")
    odd = [f"{p['name']} ({p['direction']})" for p in pins if p["direction"] not in ("input", "output")]
    if odd:
        out.append(f"pins neither input nor output: {', '.join(odd)}")
    buses = [g for g in outline["groups"] if g in BUSES]
    if buses:
        out.append(f"{', '.join(buses)} group")
    return out


def refusals(lib_path, cells: list[str], cache_dir) -> dict[str, list[str]]:
    """{cell: reasons} of every refused cell of `cells`, in their order."""
    outlines = kit_mod.cell_outlines(lib_path, cells, cache_dir)
    out = {}
    for c in cells:
        if c not in outlines:
            out[c] = [f"not a cell of the kit's Liberty {os.path.basename(lib_path)}"]
        else:
            r = reasons(outlines[c])
            if r:
                out[c] = r
    return out


def message(refused: dict[str, list[str]]) -> str:
    lines = [f"{len(refused)} cell(s) refused: udagecheck characterises combinational cells whose "
             f"pins are {', '.join(SUPPLIES)} and logic pins"]
    lines += [f"  {c}: {'; '.join(r)}" for c, r in refused.items()]
    return "\n".join(lines)


def port_reasons(ports: list[str], kit_cell: dict) -> list[str]:
    """Why a netlist's .subckt ports are not the four supplies and the cell's logic pins."""
    logic = [p["name"] for p in kit_cell["pins"]]
    out = []
    extra = [p for p in ports if p not in SUPPLIES and p not in logic]
    if extra:
        out.append(f"ports other than {', '.join(SUPPLIES)} and the logic pins: {', '.join(extra)}")
    missing = [p for p in list(SUPPLIES) + logic if p not in ports]
    if missing:
        out.append(f"no port {', '.join(missing)}")
    return out
