"""The aged report"""
from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import math
import re
import shlex
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pandas as pd  # noqa: E402

from .. import project  # noqa: E402
from ..liberty import record  # noqa: E402
from . import fresh as fresh_mod  # noqa: E402

GENERATOR = "udagecheck/reports/aged.py"
KINDS = ("delay", "slew")
# Items of the arcs check that are no table point: they carry no table_ps.
OTHER_KINDS = ("capacitance", "energy", "leakage", "setup", "hold", "recovery", "removal", "pulse")
TABLE_ITEM = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)"
                        r"/(?P<edge>rise|fall)(?:/(?P<point>between|bend\d+))?")
OTHER_ITEM = re.compile(rf"[^/]+/[^/]+/(?P<kind>{'|'.join(OTHER_KINDS)})/.+")
# [e_i, e_i+1) half-open in 0.5 % steps over signoff's ±5 %, and an open bin at each end
EDGES_PCT = tuple(-5.0 + 0.5 * i for i in range(21))
TICKS_PCT = (-4, -2, 0, 2, 4)


def load(path: Path) -> dict:
    """report.json as a dict, or one line saying why not."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SystemExit(f"{path} is missing: run 'signoff run {project.CONFIG} --only arcs' first") from None
    except (OSError, UnicodeDecodeError) as e:
        raise SystemExit(f"{path} cannot be read ({e})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise SystemExit(f"{path} is not JSON ({e})") from None
    if not isinstance(data, dict):
        raise SystemExit(f"{path} is not a signoff report: it holds no object")
    return data


def judged_libraries(path: Path, data: dict) -> dict[str, str]:
    """sha256 of each library as report.json's inputs give it, checked against the file there now."""
    inputs = data.get("inputs") if isinstance(data.get("inputs"), dict) else {}
    judged = {}
    for corner in project.LIBRARY_CORNERS:
        lib = (project.BUILD / "lib" / f"{corner}.lib").as_posix()
        if not isinstance(inputs.get(lib), str):
            raise SystemExit(f"{path} names no {lib} among its inputs")
        try:
            now = hashlib.sha256(Path(lib).read_bytes()).hexdigest()
        except OSError:
            raise SystemExit(f"{lib} is missing: run 'make lib' first") from None
        if now != inputs[lib]:
            raise SystemExit(f"{path} judged {lib} of sha256 {inputs[lib][:12]}, but the file there now "
                             f"has {now[:12]}: run signoff again")
        judged[lib] = inputs[lib]
    return judged


def _number(path: Path, name: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SystemExit(f"{path}: arcs item {name} has {key} {value!r}, not a finite number")
    return float(value)


def table_points(path: Path, data: dict) -> tuple[pd.DataFrame, dict]:
    """One row per delay or slew item of the arcs check, and the count of the other items by kind."""
    arcs = data.get("checks", {}).get("arcs") if isinstance(data.get("checks"), dict) else None
    if not isinstance(arcs, dict):
        raise SystemExit(f"{path} holds no arcs check")
    items = arcs.get("items")
    if not isinstance(items, list) or not items:
        raise SystemExit(f"{path}: the arcs check holds no items")
    rows, others = [], {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        found = TABLE_ITEM.fullmatch(name) if isinstance(name, str) else None
        if found is None:
            other = OTHER_ITEM.fullmatch(name) if isinstance(name, str) else None
            if other is None:
                raise SystemExit(f"{path}: arcs item {name!r} does not parse as "
                                 "CELL/CORNER/KIND/ARC/EDGE[/between|/bendN]")
            others[other["kind"]] = others.get(other["kind"], 0) + 1
            continue
        if found["corner"] not in project.LIBRARY_CORNERS:
            raise SystemExit(f"{path}: arcs item {name} is at {found['corner']}, not a corner of the library "
                             f"({', '.join(project.LIBRARY_CORNERS)})")
        table_ps = _number(path, name, "table_ps", item.get("table_ps"))
        ngspice_ps = item.get("ngspice_ps")
        if not isinstance(ngspice_ps, list) or not ngspice_ps:
            raise SystemExit(f"{path}: arcs item {name} has ngspice_ps {ngspice_ps!r}, not a list of numbers")

        # take the slowest side state, as signoff judges it
        slowest = max(_number(path, name, "ngspice_ps", v) for v in ngspice_ps)
        if slowest == 0:
            raise SystemExit(f"{path}: arcs item {name} has ngspice 0 ps, so its error in % is not defined")
        rows.append({"name": name, "status": item.get("status"), **found.groupdict(),
                     "point": "grid" if found["point"] is None else found["point"].rstrip("0123456789"),
                     "table_ps": table_ps, "ngspice_ps": slowest, "error_ps": table_ps - slowest,
                     "error_pct": 100 * (table_ps - slowest) / abs(slowest)})
    frame = pd.DataFrame(rows, columns=["name", "status", "cell", "corner", "kind", "arc", "edge", "point",
                                        "table_ps", "ngspice_ps", "error_ps", "error_pct"])
    for corner in project.LIBRARY_CORNERS:
        if not ((frame["corner"] == corner) & (frame["point"] == "between")).any():
            raise SystemExit(f"{path}: the arcs check holds no between item at {corner}")
    return frame, others


def corner_figures(between: pd.DataFrame, by: list[str]) -> pd.DataFrame:
    """Per group: the points, median and largest |error| in ps and %, and the item carrying the
    largest |%| (the first of equal ones) with its signed error."""
    frame = between.assign(abs_ps=between["error_ps"].abs(), abs_pct=between["error_pct"].abs())
    grouped = frame.groupby(by, sort=False)
    table = grouped.agg(points=("name", "size"), median_abs_ps=("abs_ps", "median"),
                        median_abs_pct=("abs_pct", "median"), largest_abs_ps=("abs_ps", "max"),
                        largest_abs_pct=("abs_pct", "max"),
                        signoff_failed=("status", lambda s: int((s != "pass").sum())))
    worst = frame.loc[grouped["abs_pct"].idxmax()].set_index(by)
    return table.join(worst[["name", "error_ps", "error_pct"]].rename(
        columns={"name": "largest_item", "error_ps": "largest_item_ps", "error_pct": "largest_item_pct"}))


def histogram(between: pd.DataFrame, kind: str, out: Path, footer: str) -> dict:
    """One PNG: the fresh corner's between-point errors of one table kind left, the aged right,
    stacked per cell. Returns the counts drawn per corner and cell."""
    cells = list(dict.fromkeys(between["cell"]))
    fig, axes = plt.subplots(1, 2, figsize=(9.5, 4.2), sharey=True)

    # bin each corner per cell
    drawn = {}
    for ax, corner in zip(axes, project.LIBRARY_CORNERS):
        rows = between[(between["corner"] == corner) & (between["kind"] == kind)]
        drawn[corner] = {c: fresh_mod.bin_counts(rows.loc[rows["cell"] == c, "error_pct"].tolist(), EDGES_PCT)
                         for c in cells}
        handles = fresh_mod.stacked_bars(ax, drawn[corner], EDGES_PCT, TICKS_PCT)
        ax.set_title(f"{corner}: {len(rows)} points", fontsize=9, loc="left")
        ax.set_xlabel("(table − ngspice) / ngspice, % (hatched: open end bins)")
        ax.legend(handles=handles, title="cell (points)", fontsize=7, title_fontsize=7, loc="best")
    axes[0].set_ylabel("between points")

    # share one y scale
    top = max(max(map(sum, zip(*per_cell.values())), default=0) for per_cell in drawn.values())
    for ax in axes:
        ax.set_ylim(0, 1.12 * max(top, 1))

    # name the generator and the run
    lines = textwrap.wrap(footer, 190)
    fig.suptitle(f"{kind.capitalize()} tables against signoff's ngspice runs between grid points",
                 fontsize=10, x=0.01, ha="left")
    fig.tight_layout(rect=(0, 0.025 + 0.028 * len(lines), 1, 1))
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", ha="left", va="bottom")
    meta = {"Software": GENERATOR, "Title": f"{kind} tables between grid points, fresh and aged",
            "Description": footer}
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=fresh_mod.DPI, metadata=meta)
    plt.close(fig)
    return drawn


def _cell(value, spec: str) -> str:
    return f"`{value}`" if isinstance(value, str) else format(value, spec)


def aged_report(signoff_report: Path, out: Path, command: str) -> str:
    """The aged report and its two histograms beside it; returns the text written."""
    # read the signoff run and its points
    data = load(signoff_report)
    libraries = judged_libraries(signoff_report, data)
    aged_lib = project.BUILD / "lib" / f"{project.AGED}.lib"
    try:
        ageing = record.ageing(aged_lib.read_text(), aged_lib.as_posix())
    except record.RecordError as e:
        raise SystemExit(str(e)) from None
    frame, others = table_points(signoff_report, data)
    between = frame[frame["point"] == "between"]
    aside = frame["point"].value_counts()
    run = project.run_identity(command)
    when = datetime.datetime.fromtimestamp(signoff_report.stat().st_mtime, datetime.timezone.utc)
    made_by = (f"{signoff_report.as_posix()} (signoff {data.get('version', '?')}, "
               f"verdict {data.get('verdict', '?')}, file time {when:%Y-%m-%d %H:%M UTC})")

    # count per corner, and per corner and table kind
    per_corner = corner_figures(between, ["corner"]).reindex(list(project.LIBRARY_CORNERS))
    per_kind = corner_figures(between, ["corner", "kind"])
    fresh, aged = per_corner.loc[project.FRESH], per_corner.loc[project.AGED]

    # draw the histograms beside the report
    pngs = {}
    for kind in KINDS:
        pngs[kind] = out.parent / f"aged_{kind}_hist.png"
        histogram(between, kind, pngs[kind], f"{GENERATOR}, run: {run}; from {made_by}")

    # write the text
    rows = [("between points", "points", "d"), ("median abs error, ps", "median_abs_ps", ".2f"),
            ("median abs error, %", "median_abs_pct", ".2f"), ("largest abs error, ps", "largest_abs_ps", ".2f"),
            ("largest abs error, %", "largest_abs_pct", ".2f"), ("item with the largest abs %", "largest_item", ""),
            ("its error, ps", "largest_item_ps", "+.2f"), ("its error, %", "largest_item_pct", "+.2f"),
            ("failed by signoff", "signoff_failed", "d")]
    left_aside = ", ".join(f"{n} {kind} items" for kind, n in sorted(others.items()))
    lines = [
        "# Aged tables against signoff's ngspice runs between grid points",
        "",
        f"Between grid points, the aged tables ({project.AGED}) differ from signoff's own ngspice runs "
        f"by a median of {aged['median_abs_pct']:.2f} % and by {aged['largest_abs_pct']:.2f} % at most, "
        f"over {aged['points']} points. The fresh tables ({project.FRESH}) differ by a median of "
        f"{fresh['median_abs_pct']:.2f} % and by {fresh['largest_abs_pct']:.2f} % at most, over "
        f"{fresh['points']} points. signoff judges each point against its own bound (5 % or 2 ps), "
        "and this report adds no judgement of its own.",
        "",
        "## The signoff run",
        "",
        "The figures come from the arcs check of this signoff run. The report is written only while "
        "both libraries are the ones that signoff judged.",
        "",
        "| field | value |",
        "|---|---|",
        f"| report | {signoff_report.as_posix()} |",
        f"| signoff version | {data.get('version', '?')} |",
        f"| verdict | {data.get('verdict', '?')} |",
        f"| file time | {when:%Y-%m-%d %H:%M UTC} |",
        *[f"| sha256 of {lib} | {sha} |" for lib, sha in libraries.items()],
        "",
        f"Generator: {GENERATOR}. Run (text and figures): {run}.",
        "",
        f"The aged library: {ageing}.",
        "",
        "## How the errors are taken",
        "",
        "signoff simulates each delay and slew table at one grid point, at one point between grid "
        "points that the table never held, and at any sharp bend. Only the between "
        "points enter the figures below, because they show what interpolation in the table costs. "
        f"The {aside.get('grid', 0)} grid items and {aside.get('bend', 0)} bend items were left aside, "
        f"and so were {left_aside or 'no other items'}, which are not table points.",
        "",
        "Where ngspice gives two values for a point (one per side state), the error is taken against "
        "the larger one, because signoff judges the slowest side state. The error in ps is the "
        "table's value less that ngspice value, and the error in % is the error in ps over the "
        "magnitude of the ngspice value.",
        "",
        "## Figures per corner",
        "",
        f"| figure | {project.FRESH} (fresh) | {project.AGED} (aged) |",
        "|---|---|---|",
        *[f"| {label} | {_cell(fresh[key], spec)} | {_cell(aged[key], spec)} |" for label, key, spec in rows],
        "",
        "Per corner and table kind:",
        "",
        "| corner | table | points | median abs ps | median abs % | largest abs ps | largest abs % "
        "| item with the largest abs % | its error, ps | its error, % |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *[f"| {corner} | {kind} | {f['points']} | {f['median_abs_ps']:.2f} | {f['median_abs_pct']:.2f} | "
          f"{f['largest_abs_ps']:.2f} | {f['largest_abs_pct']:.2f} | `{f['largest_item']}` | "
          f"{f['largest_item_ps']:+.2f} | {f['largest_item_pct']:+.2f} |"
          for (corner, kind), f in per_kind.sort_index().iterrows()],
        "",
        "## Histograms",
        "",
        "Each figure shows the between-point errors in % of one table kind, the fresh corner on the "
        "left and the aged one on the right, stacked per cell. The bins are 0.5 % wide from −5 % to "
        "+5 %, and the hatched bins at each end hold every point beyond.",
        "",
    ]
    for kind, png in pngs.items():
        lines += [f"![{kind} tables between grid points]({png.name})", ""]
    text = "\n".join(lines)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m udagecheck.reports.aged")
    ap.add_argument("--signoff-report", required=True, help="report.json of a signoff run with the arcs check")
    ap.add_argument("--out", required=True, help="the report (.md); the PNGs are written beside it")
    a = ap.parse_args(argv)
    out = Path(a.out)
    text = aged_report(Path(a.signoff_report), out, shlex.join(["python", "-m", "udagecheck.reports.aged", *argv]))
    print(f"{out}: {text.splitlines()[2]}")
    print(f"{out.parent / 'aged_delay_hist.png'}, {out.parent / 'aged_slew_hist.png'}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
