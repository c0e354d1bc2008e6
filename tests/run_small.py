"""A small characterisation run"""
import argparse
import json
import sys
from pathlib import Path

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import characterize as ch

CORNER = "tt_100C_1v80"
CELL = "sky130_fd_sc_hd__clkinv_8"


def parts(kit: dict) -> list:
    """clkinv_8 A->Y in six parts: one input transition each, three loads."""
    nl = project.netlist(CORNER, CELL).resolve()
    if not nl.is_file():
        raise SystemExit(f"{nl} is missing: make netlists first")
    part = ch.cell_parts(CELL, kit["cells"][CELL], str(nl), "fresh")[0]
    arc, i1, i2 = part.arcs[0]
    out = []
    for n, slew in enumerate(i1[:6]):
        out.append(ch.Part(part.cell, part.variant, part.netlist, part.ports, part.inputs, part.outputs,
                           [(arc, [slew], i2[:3])], [], f"{CELL} part {n + 1}", {arc.name: i2[-1]}))
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    k = kit_mod.kit(CORNER, [CELL])
    setup = ch.setup(CORNER, k, Path(a.build) / "cache")
    setup.build = a.build
    results = ch.run_parts(setup, parts(k), a.jobs, Path(a.build) / "run.log")
    total = {key: sum(r["stats"][key] for r in results) for key in ("hits", "misses", "transients")}
    print(json.dumps(total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
