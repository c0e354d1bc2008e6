"""Short reports, each naming the run that made it.

fresh_report: per cell, arc and table, our fresh tables against the kit's at the same corner and
grid: the median and the largest relative error, and signoff's kit-median figure from its last
report. Relative error = (ours − kit) / kit on entries where |kit| ≥ 20 ps (delays near or below
zero carry no ratio; they are counted in ps instead).
"""
from __future__ import annotations

import json
import statistics
from pathlib import Path

from . import flow
from .liberty import kit as kit_mod

RATIO_FLOOR_NS = 0.020


def entry_errors(ours: list, kit: list) -> tuple[list, list]:
    """(relative errors where |kit| ≥ floor, absolute errors in ps elsewhere) of two equal-shape tables."""
    if len(ours) != len(kit) or any(len(a) != len(b) for a, b in zip(ours, kit)):
        raise ValueError("tables of different shapes")
    rel, small = [], []
    for row_o, row_k in zip(ours, kit):
        for o, k in zip(row_o, row_k):
            if abs(k) >= RATIO_FLOOR_NS:
                rel.append((o - k) / k)
            else:
                small.append((o - k) * 1000.0)
    return rel, small


def largest(values: list) -> float:
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def signoff_figure(report: Path, figure: str) -> float:
    if not report.exists():
        raise SystemExit(f"{report} is missing: run 'signoff run signoff/udagecheck.toml' first")
    data = json.loads(report.read_text())
    if figure not in data.get("figures", {}):
        raise SystemExit(f"{report} has no figure {figure}")
    return float(data["figures"][figure])


def fresh_report(corner: str, cells: list[str], out: Path, command: str, signoff_report: Path) -> str:
    kit_values = kit_mod.read_kit_table_values(str(flow.kit_liberty(flow.CORNERS[corner][0])), flow.CELLS,
                                               str(flow.BUILD / "kit"))
    k = flow.kit(corner)
    rows, every_rel = [], []
    for c in cells:
        measured = json.loads((flow.BUILD / "char" / corner / f"{c}.json").read_text())
        for pin in k["cells"][c]["pins"]:
            if pin["direction"] != "output":
                continue
            kit_groups = [g for g in kit_values[c] if g["pin"] == pin["name"]]
            for g, (timing, ours) in enumerate(zip(pin["timing"], measured["timing"][pin["name"]])):
                kt = kit_groups[g]
                if (kt["related_pin"], kt["timing_sense"]) != (timing["related_pin"], timing["timing_sense"]):
                    raise ValueError(f"{c}: kit group {g} is {kt['related_pin']} {kt['timing_sense']}")
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    o, kv = ours[name], kt["tables"][name]
                    if o["index_1"] != kv["index_1"] or o["index_2"] != kv["index_2"]:
                        raise ValueError(f"{c} {name}: our grid is not the kit's; compare on the kit's points")
                    rel, small = entry_errors(o["values"], kv["values"])
                    every_rel += rel
                    rows.append((c.removeprefix("sky130_fd_sc_hd__"), f"{timing['related_pin']}→{pin['name']}",
                                 timing["timing_sense"], name, len(rel),
                                 100 * statistics.median(rel) if rel else float("nan"),
                                 100 * statistics.median([abs(x) for x in rel]) if rel else float("nan"),
                                 100 * largest(rel) if rel else float("nan"),
                                 len(small), largest(small) if small else float("nan")))
    figure = signoff_figure(signoff_report, f"kit_median_error_{corner}_extracted_pct")
    lines = [
        f"# Fresh tables against the kit's at {corner}",
        "",
        f"Run: {flow.run_identity(command)}. Ours: build/char/{corner}/*.json (ngspice on the "
        f"extracted netlists); kit: sky130_fd_sc_hd__{flow.CORNERS[corner][0]}.lib, same grid.",
        "Error = (ours − kit) / kit on entries with |kit| ≥ 20 ps; entries under 20 ps are given in ps.",
        "",
        f"signoff's figure kit_median_error_{corner}_extracted_pct = {figure:.2f} % (bar: at most 10 %, "
        f"margin {10 - figure:.2f} points), from {signoff_report}.",
        f"Over all {len(every_rel)} entries at or above 20 ps here: median |error| "
        f"{100 * statistics.median([abs(x) for x in every_rel]):.2f} %, signed median "
        f"{100 * statistics.median(every_rel):.2f} %.",
        "",
        "| cell | arc | sense | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        lines.append("| " + " | ".join([r[0], r[1], r[2], r[3], str(r[4]), f"{r[5]:+.2f}", f"{r[6]:.2f}",
                                          f"{r[7]:+.2f}", str(r[8]), f"{r[9]:+.2f}" if r[8] else "—"]) + " |")
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
