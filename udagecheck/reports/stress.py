"""The stress report"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import profile as profile_mod, project
from .. import shift as shift_mod
from ..aging import netlist as netlist_mod
from ..aging import stress
from ..findings import derate as derate_mod
from ..liberty import kit as kit_mod

CONDITIONS = ("gate_low", "gate_low_channel_high")


def transistor_rows(cell: str, prof, kind: str) -> list[list[str]]:
    """One row per logical transistor of `kind`: P(gate on), the duty and dVth at mission age under
    each condition, a pMOS by the NBTI law and an nMOS by the PBTI law. dVth is given at the end of
    the last stress phase (the aged netlist's value) and at the end of the last recovery phase."""
    law = shift_mod.from_profile(prof, mechanism="nbti" if kind == "pfet" else "pbti")
    evaluate = stress.pmos_stress if kind == "pfet" else stress.nmos_stress
    kit_cell = kit_mod.kit(project.FRESH, [cell])["cells"][cell]
    rows = []
    for t in evaluate(netlist_mod.parse(project.netlist(project.FRESH, cell), cell), kit_cell, prof):
        duties = [t.duty(c) for c in CONDITIONS]
        shifts = [shift_mod.mission(law, a, prof.period, prof.age) for a in duties]
        rows.append([project.short(cell), t.name, str(len(t.fingers)), t.gate, f"{t.source}→{t.drain}",
                     f"{duties[0]:.4f}", f"{duties[1]:.4f}"]
                    + [f"{s.peak * 1e3:.2f} / {s.end * 1e3:.2f}" for s in shifts])
    return rows


def transistor_table(cells: list[str], prof, kind: str) -> list[str]:
    device, gate_on = ("pMOS", "P(gate low)") if kind == "pfet" else ("nMOS", "P(gate high)")
    return table(["cell", device, "fingers", "gate", "source→drain", f"duty gate_low = {gate_on}",
                  "duty gate_low_channel_high", "dVth gate_low", "dVth gate_low_channel_high"],
                 [r for c in cells for r in transistor_rows(c, prof, kind)])


def derate_rows(cells: list[str], corners: dict[str, str]) -> list[list[str]]:
    """One row per arc: its derate and edge under each condition's aged corner. The fresh and the
    library's aged tables come from the merged libraries; the other condition's corner is a study
    that is never merged, so its tables are its run's own (build/char/CORNER/CELL.json)."""
    k = kit_mod.kit(project.FRESH)
    merged = {corner: derate_mod.load_library(project.BUILD / "lib" / f"{corner}.lib", cells)
              for corner in (project.FRESH, *corners.values()) if corner in project.LIBRARY_CORNERS}
    rows = []
    for cell in cells:
        fresh = merged[project.FRESH][cell]
        by_cond = {}
        for cond, corner in corners.items():
            aged = merged[corner][cell] if corner in merged else study_tables(corner, cell)
            by_cond[cond] = derate_mod.cell_derates(cell, k["cells"][cell], fresh, aged)[0]
        for i, d in enumerate(by_cond[CONDITIONS[0]]):
            row = [cell.removeprefix("sky130_fd_sc_hd__"), f"{d.related_pin}→{d.pin}", d.timing_sense]
            for cond in CONDITIONS:
                e = by_cond[cond][i]
                row.append(f"{e.derate:.4f} ({e.edge}, {e.slew:g} ns, {e.load:g} pF)")
            rows.append(row)
    return rows


def study_tables(corner: str, cell: str) -> dict:
    """A study corner's tables of a cell, as its characterisation run wrote them."""
    path = project.BUILD / "char" / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except OSError:
        raise SystemExit(f"{path} is missing: characterise {cell} at {corner} first (make stress-report)") from None
    except ValueError as e:
        raise SystemExit(f"{path} does not parse ({e})") from None


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.reports.stress")
    ap.add_argument("--profile", required=True)
    ap.add_argument("--channel-corner", required=True, help="the aged corner built under gate_low_channel_high")
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    prof = profile_mod.load(a.profile)
    if prof.stress_condition != "gate_low":
        raise SystemExit(f"{a.profile}: the library's aged corner is built under gate_low; this profile "
                         f"says {prof.stress_condition}")
    lines = ["# Transistor stress and shift, and the derate under both stress conditions", "",
             f"Generator: udagecheck/reports/stress.py. Run: {project.run_identity('make stress-report')}.",
             f"Profile {prof.name} (sha256 {prof.sha256[:16]}): every input high with probability "
             f"{prof.p('A'):g}, period {prof.period:g} s, {prof.age / 3.15576e7:g} years at "
             f"{prof.temperature - 273.15:g} °C. NBTI: every pMOS. {prof.pbti_line()}", "",
             "## pMOS (NBTI)", "",
             "P(gate low) is the stress probability of each pMOS, and the duty under gate_low equals it. Under "
             "gate_low_channel_high a pMOS is stressed while its gate is low and its channel is at 1. "
             "A channel left undriven (Z) or at X counts as stressed. dVth is given at the end of the last "
             "stress phase (the aged netlist's value) and at the end of the last recovery phase, in mV.", ""]
    lines += transistor_table(a.cells, prof, "pfet")
    lines += ["", "## nMOS (PBTI)", ""]
    if prof.pbti:
        lines += ["An nMOS is stressed while its gate is high, the pMOS's sense turned over, so its duty "
                  "under gate_low is P(gate high). Under gate_low_channel_high it is stressed while its gate "
                  "is high and its channel is at 0 (gate_high_channel_low), and a channel at X or Z counts "
                  "as stressed.", ""]
        lines += transistor_table(a.cells, prof, "nfet")
    else:
        lines += [prof.pbti_line() + " No nMOS is aged."]
    lines += ["", "## Study: the derate under each condition (design review R5)", "",
              "The library's aged corner (tt_100C_1v80_aged) is built under gate_low; "
              f"{a.channel_corner} holds the same cells aged under gate_low_channel_high, on the same "
              "grids. Derate = the largest aged/fresh over the entries of cell_rise and cell_fall whose "
              "fresh delay is at least 20 ps, with the output edge, input transition and load that carry it.", ""]
    lines += table(["cell", "arc", "sense", "derate, gate_low", "derate, gate_low_channel_high"],
                   derate_rows(a.cells, {"gate_low": "tt_100C_1v80_aged",
                                         "gate_low_channel_high": a.channel_corner}))
    Path(a.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
