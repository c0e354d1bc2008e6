"""The fresh report"""
from __future__ import annotations

import datetime
import hashlib
import json
import math
import os
import statistics
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from .. import project  # noqa: E402
from ..engine import gridfile  # noqa: E402
from ..liberty import kit as kit_mod  # noqa: E402

GENERATOR = "udagecheck/reports/fresh.py (fresh_report)"
RATIO_FLOOR_NS = 0.020
INDEX_REL_TOL = 1e-9
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# figure file stem → (the tables it pools, what they are)
FIGURES = {"fresh_delay_hist": (("cell_rise", "cell_fall"), "delays"),
           "fresh_transition_hist": (("rise_transition", "fall_transition"), "transitions")}
# Bin edges: [e_i, e_i+1) half-open, and an open bin at each end (below the first edge, at or above
# the last), so that no value is left out.
REL_EDGES_PCT = tuple(-30.0 + 2.5 * i for i in range(25))       # −30 … +30 % in 2.5 % bins
SMALL_EDGES_PS = tuple(-10.0 + 2.0 * i for i in range(11))      # −10 … +10 ps in 2 ps bins
DPI = 90


def kit_points(ours: list, kit: list, rel_tol: float = INDEX_REL_TOL) -> list[int]:
    """Index in our axis of each kit point (equal within rel_tol, relative); a kit point missing
    from our axis, or matching more than one of its points, fails."""
    out = []
    for k in kit:
        hits = [i for i, o in enumerate(ours) if abs(o - k) <= rel_tol * max(abs(o), abs(k))]
        if len(hits) != 1:
            what = "is missing from" if not hits else "matches several points of"
            raise ValueError(f"kit point {k!r} {what} our axis {ours}")
        out.append(hits[0])
    return out


def on_kit_points(ours: dict, kit: dict, where: str = "") -> list[list[float]]:
    """Our table's values at the kit's index_1 × index_2 points (our grid may hold added points)."""
    v = ours["values"]
    if len(v) != len(ours["index_1"]) or any(len(r) != len(ours["index_2"]) for r in v):
        raise ValueError(f"{where}: our values are not index_1 × index_2 "
                         f"({len(ours['index_1'])} × {len(ours['index_2'])})")
    try:
        i1 = kit_points(ours["index_1"], kit["index_1"])
        i2 = kit_points(ours["index_2"], kit["index_2"])
    except ValueError as e:
        raise ValueError(f"{where}: {e}") from None
    return [[v[i][j] for j in i2] for i in i1]


def entry_errors(ours: list, kit: list) -> tuple[list, list]:
    """(relative errors where |kit| ≥ floor, absolute errors in ps elsewhere) of two equal-shape tables.

    Entries under the floor (20 ps) are given in ps because delays near or below zero carry no ratio."""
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
    """The value of largest magnitude, sign kept (the first of equal magnitudes)."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def figures(rel: list, small: list) -> dict:
    """A table's (or a pool's) figures: relative ones in %, those under the floor in ps; NaN where
    there is nothing to take them over."""
    nan = float("nan")
    return {"n": len(rel),
            "signed_median_pct": 100 * statistics.median(rel) if rel else nan,
            "abs_median_pct": 100 * statistics.median([abs(x) for x in rel]) if rel else nan,
            "largest_pct": 100 * largest(rel) if rel else nan,
            "n_small": len(small),
            "largest_small_ps": largest(small) if small else nan}


def bin_counts(values: list, edges: tuple) -> list[int]:
    """Counts in len(edges) + 1 bins: below edges[0], [edges[i], edges[i+1]), at or above edges[-1].
    A value on an edge goes to the bin that edge opens. NaN fails."""
    if any(b <= a for a, b in zip(edges, edges[1:])):
        raise ValueError(f"bin edges not increasing: {edges}")
    counts = [0] * (len(edges) + 1)
    for x in values:
        if math.isnan(x):
            raise ValueError("NaN among the errors")
        counts[sum(1 for e in edges if x >= e)] += 1
    return counts


def compare(cells: list[str], kit_cells: dict, kit_values: dict, measured: dict) -> list[dict]:
    """One record per cell, timing group and table: our errors against the kit's on its points."""
    records = []
    for c in cells:
        for pin in kit_cells[c]["pins"]:
            if pin["direction"] != "output":
                continue
            kit_groups = [g for g in kit_values[c] if g["pin"] == pin["name"]]
            ours_groups = measured[c]["timing"].get(pin["name"], [])
            if not (len(pin["timing"]) == len(kit_groups) == len(ours_groups)):
                raise ValueError(f"{c} pin {pin['name']}: {len(pin['timing'])} kit timing groups, "
                                 f"{len(kit_groups)} with values, {len(ours_groups)} of ours")
            for g, (timing, kt, ours) in enumerate(zip(pin["timing"], kit_groups, ours_groups)):
                if (kt["related_pin"], kt["timing_sense"]) != (timing["related_pin"], timing["timing_sense"]):
                    raise ValueError(f"{c}: kit group {g} is {kt['related_pin']} {kt['timing_sense']}")
                arc = f"{timing['related_pin']}→{pin['name']}"
                for name in TABLES:
                    where = f"{c} {arc} group {g} {name}"
                    if name not in kt["tables"] or name not in ours:
                        raise ValueError(f"{where}: table missing ({'kit' if name not in kt['tables'] else 'ours'})")
                    kv = kt["tables"][name]
                    rel, small = entry_errors(on_kit_points(ours[name], kv, where), kv["values"])
                    records.append({"cell": c, "arc": arc, "sense": timing["timing_sense"],
                                    "table": name, "rel": rel, "small": small})
    return records


def signoff_run(report: Path, figure: str, library: Path) -> tuple[float, str]:
    """signoff's figure from its report.json, and the run that made it: the file, signoff's version,
    verdict and the file's time, and the library it judged, which must be ours as it is now."""
    if not report.exists():
        raise SystemExit(f"{report} is missing: run 'signoff run signoff/udagecheck.toml' first")
    try:
        data = json.loads(report.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise SystemExit(f"{report} is not JSON ({e})") from None
    figs = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figs, dict):
        raise SystemExit(f"{report} has no figures")
    if figure not in figs:
        raise SystemExit(f"{report} has no figure {figure}")
    try:
        value = float(figs[figure])
    except (TypeError, ValueError):
        raise SystemExit(f"{report}: figure {figure} is not a number ({figs[figure]!r})") from None
    if math.isnan(value):
        raise SystemExit(f"{report}: figure {figure} is NaN")
    judged = (data.get("inputs") or {}).get(library.as_posix())
    if judged is None:
        raise SystemExit(f"{report} names no {library.as_posix()} among its inputs")
    if not library.exists():
        raise SystemExit(f"{library} is missing: run 'make lib' first")
    now = hashlib.sha256(library.read_bytes()).hexdigest()
    if judged != now:
        raise SystemExit(f"{report} judged {library} of sha256 {judged[:12]}, not the one there now "
                         f"({now[:12]}): run signoff again")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    run = (f"{report.as_posix()} (signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')}, "
           f"file time {when:%Y-%m-%d %H:%M UTC}; it judged {library.as_posix()}, sha256 {judged[:12]})")
    for key in ("date", "run", "started", "finished"):
        if key in data:
            run += f", {key} {data[key]}"
    return value, run


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def stacked_bars(ax, per_cell: dict, edges: tuple, ticks: tuple) -> list:
    """Bars stacked per cell over the bins of bin_counts, the open end bins hatched and named on the
    axis, each bin's total above it where it is an open bin."""
    w = edges[1] - edges[0]
    lefts = [edges[0] - w] + list(edges[:-1]) + [edges[-1]]
    widths = [w] + [b - a for a, b in zip(edges, edges[1:])] + [w]
    bottom = [0] * len(lefts)
    colours = plt.get_cmap("tab10").colors
    handles = []
    for n, (cell, counts) in enumerate(per_cell.items()):
        colour = colours[n % 10]
        bars = ax.bar(lefts, counts, widths, bottom=bottom, align="edge", color=colour,
                      edgecolor="white", linewidth=0.4)
        for b in (bars[0], bars[-1]):
            b.set_hatch("///")
        handles.append(Patch(color=colour, label=f"{_short(cell)} ({sum(counts)})"))
        bottom = [a + b for a, b in zip(bottom, counts)]
    ax.set_xlim(lefts[0], lefts[-1] + widths[-1])
    top = max(bottom) if max(bottom) else 1
    ax.set_ylim(0, 1.12 * top)
    ends = (lefts[0] + w / 2, lefts[-1] + w / 2)
    ax.set_xticks(list(ticks) + list(ends),
                  [f"{t:g}" for t in ticks] + [f"<{edges[0]:g}", f"≥{edges[-1]:+g}"])
    for x, total in zip(ends, (bottom[0], bottom[-1])):
        ax.text(x, total + 0.01 * top, str(total), ha="center", va="bottom", fontsize=7)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax.grid(True, axis="y", alpha=0.3)
    return handles


def histogram(records: list[dict], tables: tuple, what: str, corner: str, out: Path, run: str) -> dict:
    """One PNG: relative errors (|kit| ≥ 20 ps) left, errors in ps (|kit| < 20 ps) right, stacked per
    cell. Returns the counts drawn, per cell, for the report and the tests."""
    cells = list(dict.fromkeys(r["cell"] for r in records))
    rel = {c: [100 * x for r in records if r["cell"] == c and r["table"] in tables for x in r["rel"]]
           for c in cells}
    small = {c: [x for r in records if r["cell"] == c and r["table"] in tables for x in r["small"]]
             for c in cells}
    rel_counts = {c: bin_counts(v, REL_EDGES_PCT) for c, v in rel.items()}
    small_counts = {c: bin_counts(v, SMALL_EDGES_PS) for c, v in small.items()}
    n_rel, n_small = sum(map(len, rel.values())), sum(map(len, small.values()))
    fig, (ax, ax_ps) = plt.subplots(1, 2, figsize=(9.5, 4.2), gridspec_kw={"width_ratios": [3, 1.2]})
    handles = stacked_bars(ax, rel_counts, REL_EDGES_PCT, (-20, -10, 0, 10, 20))
    ax.set_xlabel("(ours − kit) / kit, % (entries with |kit| ≥ 20 ps; hatched: open end bins)")
    ax.set_ylabel("entries")
    ax.legend(handles=handles, title="cell (entries ≥ 20 ps)", fontsize=7, title_fontsize=7, loc="best")
    stacked_bars(ax_ps, small_counts, SMALL_EDGES_PS, (-5, 0, 5))
    ax_ps.set_xlabel("ours − kit, ps (|kit| < 20 ps)")
    ax_ps.set_title(f"{n_small} entries under 20 ps", fontsize=9)
    ax.set_title(f"Fresh {' and '.join(tables)} against the kit's at {corner}: "
                 f"{n_rel + n_small} entries ({n_rel} ≥ 20 ps)", fontsize=9, loc="left")
    footer = textwrap.wrap(f"{GENERATOR}, run: {run}", 190)
    fig.tight_layout(rect=(0, 0.025 + 0.028 * len(footer), 1, 1))
    fig.text(0.01, 0.01, "\n".join(footer), fontsize=6, color="0.35", ha="left", va="bottom")
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, metadata={
        "Software": GENERATOR,
        "Title": f"fresh {what} against the kit's at {corner}",
        "Description": f"{' and '.join(tables)}: {n_rel} entries with |kit| >= 20 ps as relative error, "
                       f"{n_small} under 20 ps in ps; made by {GENERATOR}, run: {run}"})
    plt.close(fig)
    return {"rel": rel_counts, "small": small_counts, "n_rel": n_rel, "n_small": n_small}


def _fmt(x: float, spec: str) -> str:
    return "—" if math.isnan(x) else format(x, spec)


def _row(label: list[str], f: dict) -> str:
    return "| " + " | ".join(label + [str(f["n"]), _fmt(f["signed_median_pct"], "+.2f"),
                                      _fmt(f["abs_median_pct"], ".2f"), _fmt(f["largest_pct"], "+.2f"),
                                      str(f["n_small"]), _fmt(f["largest_small_ps"], "+.2f")]) + " |"


def fresh_report(corner: str, cells: list[str], out: Path, command: str, signoff_report: Path,
                 figures_dir: Path | None = None) -> str:
    """reports/fresh.md and its two histograms (in figures_dir, default out's folder), each naming
    the run that made it."""
    for c in cells:
        if c not in project.CELLS:
            raise SystemExit(f"{c} is not a cell of this library ({', '.join(project.CELLS)})")
    left_out = gridfile.left_out(cells, corner)
    cells = [c for c in cells if c not in left_out]
    measured = {}
    for c in cells:
        p = project.BUILD / "char" / corner / f"{c}.json"
        if not p.exists():
            raise SystemExit(f"{p} is missing: run 'udagecheck characterize --corner {corner} {c}' first")
        measured[c] = json.loads(p.read_text())
    kit_lib = project.kit_liberty(project.CORNERS[corner][0])
    kit_values = kit_mod.read_kit_table_values(str(kit_lib), project.CELLS, str(project.BUILD / "kit"))
    records = compare(cells, kit_mod.kit(corner)["cells"], kit_values, measured)
    figure_name = f"kit_median_error_{corner}_extracted_pct"
    figure, signoff_made = signoff_run(signoff_report, figure_name, project.BUILD / "lib" / f"{corner}.lib")
    run = project.run_identity(command)
    figures_dir = figures_dir if figures_dir is not None else out.parent
    drawn = {}
    for stem, (tables, what) in FIGURES.items():
        png = figures_dir / f"{stem}.png"
        drawn[stem] = (png, what, histogram(records, tables, what, corner, png, run))
    every_rel = [x for r in records for x in r["rel"]]
    every_small = [x for r in records for x in r["small"]]
    total = figures(every_rel, every_small)
    lines = [
        f"# Fresh tables against the kit's at {corner}",
        "",
        f"Generator: {GENERATOR}. Run (text and figures): {run}.",
        f"Ours: build/char/{corner}/*.json (ngspice on the extracted netlists); kit: "
        f"sky130_fd_sc_hd__{project.CORNERS[corner][0]}.lib; compared on the kit's index_1 × index_2 points.",
        "Error = (ours − kit) / kit on entries with |kit| ≥ 20 ps; entries under 20 ps are given in ps.",
        *[f"Left out of the library at {corner} by its grid file, and so not compared: {gridfile.reason(c, m)}."
          for c, m in left_out.items()],
        "",
        f"signoff's figure {figure_name} = {figure:.2f} % (bar: at most 10 %, margin {10 - figure:.2f} "
        f"points), from {signoff_made}.",
        f"Over all {total['n']} entries at or above 20 ps here: median |error| {_fmt(total['abs_median_pct'], '.2f')} %, "
        f"signed median {_fmt(total['signed_median_pct'], '+.2f')} %, largest {_fmt(total['largest_pct'], '+.2f')} %; "
        f"{total['n_small']} entries under 20 ps, largest there {_fmt(total['largest_small_ps'], '+.2f')} ps.",
        "",
    ]
    for stem, (png, what, d) in drawn.items():
        link = Path(os.path.relpath(png, out.parent)).as_posix()
        lines += [f"![{what}]({link})", "",
                  f"{png.as_posix()}, {what}: {d['n_rel'] + d['n_small']} entries of {len(cells)} cells, "
                  f"{d['n_rel']} with |kit| ≥ 20 ps in 2.5 % bins from −30 to +30 % (hatched: the open bins "
                  f"beyond), {d['n_small']} under 20 ps in 2 ps bins from −10 to +10 ps (right).", ""]
    lines += ["Per cell and table (all arcs of the cell):", "",
              "| cell | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |",
              "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for name in TABLES:
            pool = [r for r in records if r["cell"] == c and r["table"] == name]
            f = figures([x for r in pool for x in r["rel"]], [x for r in pool for x in r["small"]])
            lines.append(_row([_short(c), name], f))
    lines += ["", "Per arc:", "",
              "| cell | arc | sense | table | entries | signed median % | median abs % | largest % | entries < 20 ps | largest there, ps |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for r in records:
        lines.append(_row([_short(r["cell"]), r["arc"], r["sense"], r["table"]], figures(r["rel"], r["small"])))
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
