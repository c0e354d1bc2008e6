"""udagecheck's command line: one sub-command a stage (the Makefile calls these)."""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import flow, project
from .engine import gridfile
from .liberty import kit as kit_mod
from .liberty.kit import KitLibertyError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="udagecheck")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterize", help="ngspice tables of CELLS at CORNER, then their Liberty; "
                       "any combinational cell of the kit (a missing netlist is extracted)")
    c.add_argument("--corner", required=True, choices=sorted(project.CORNERS))
    c.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    c.add_argument("--cache", default=None, help="cache folder (default build/cache)")
    c.add_argument("--stats", default=None, help="write the run's counts and seconds as JSON here")
    c.add_argument("--no-liberty", action="store_true", help="tables only (the benchmark)")
    c.add_argument("--kit-grid", action="store_true", help="the kit's index_1 and index_2, no grid study "
                   "for a cell without a frozen grid")
    c.add_argument("--sample", action="store_true", help="CI's sample (udagecheck/project.py) besides CELLS")
    c.add_argument("cells", nargs="*")
    sub.add_parser("update-liberty", help="copy each rebuilt per-cell Liberty of the library into liberty/ "
                       "for committing (liberty/ci/CORNER/ for CI's sample)")
    m = sub.add_parser("merge", help="merge the library's per-cell Liberty into build/lib/CORNER.lib")
    m.add_argument("--corner", required=True, choices=sorted(project.CORNERS))
    m.add_argument("--committed", action="store_true", help="CI's sample as just built, every other cell's "
                   "committed file under liberty/CORNER/ (make sample)")
    t = sub.add_parser("stale", help="the committed per-cell Liberty against today's netlists, grid files "
                       "and decks, with no simulation")
    t.add_argument("--profile", default=str(project.PROFILE))
    r = sub.add_parser("fresh-report", help="our fresh tables against the kit's (reports/fresh.md)")
    r.add_argument("--corner", required=True, choices=sorted(project.CORNERS))
    r.add_argument("--out", required=True)
    r.add_argument("--signoff-report", default="build/signoff/udagecheck/report.json")
    r.add_argument("--figures", default=None, help="folder of the histograms (default: --out's folder)")
    r.add_argument("cells", nargs="+")
    s = sub.add_parser("shift", help="shift of one transistor of duty ALPHA under a mission PROFILE")
    s.add_argument("profile")
    s.add_argument("--alpha", type=float, required=True, help="stress duty: share of each period under stress")
    s.add_argument("--mechanism", choices=["nbti", "pbti"], default="nbti",
                   help="NBTI on a pMOS (default) or PBTI on an nMOS")
    g = sub.add_parser("age", help="aged netlists of CELLS at an aged CORNER under a mission PROFILE")
    g.add_argument("--corner", required=True, choices=sorted(c for c, v in project.CORNERS.items() if v[4] != "fresh"))
    g.add_argument("--profile", required=True)
    g.add_argument("--condition", default=None, choices=["gate_low", "gate_low_channel_high"],
                   help="stress condition (default: the profile's stress_condition)")
    g.add_argument("cells", nargs="+")
    d = sub.add_parser("derate", help="per-arc derate of CELLS, aged over fresh, from the merged libraries "
                       "(reports/derate.csv)")
    d.add_argument("--aged", default="tt_100C_1v80_aged", choices=sorted(project.LIBRARY_CORNERS))
    d.add_argument("--out", required=True)
    d.add_argument("--small", required=True, help="the entries under 20 ps, aged - fresh in ps")
    d.add_argument("cells", nargs="+")
    o = sub.add_parser("dominant", help="each transistor's share of the aged delay change at the middle entry of "
                       "every timing group of CELLS (reports/dominant.csv)")
    o.add_argument("--out", required=True)
    o.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    o.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    command = "udagecheck " + " ".join(argv if argv is not None else sys.argv[1:])
    if a.cmd == "age":
        for p in flow.age(a.corner, list(dict.fromkeys(a.cells)), a.profile, a.condition):
            print(f"wrote {p}", file=sys.stderr)
        return 0
    if a.cmd == "derate":
        return derate(a.aged, a.cells, Path(a.out), Path(a.small), command)
    if a.cmd == "dominant":
        return dominant(a.cells, Path(a.out), a.jobs, command)
    if a.cmd == "shift":
        return shift(a.profile, a.alpha, a.mechanism)
    if a.cmd == "characterize":
        t0 = time.time()
        cells = list(dict.fromkeys((project.SAMPLE if a.sample else []) + a.cells))
        if not cells:
            ap.error("characterize: name the cells, or --sample")
        try:
            stats = flow.characterise(a.corner, cells, a.jobs, Path(a.cache) if a.cache else None, a.kit_grid,
                                      not a.no_liberty)
        except (KitLibertyError, gridfile.GridFileError) as e:
            print(f"udagecheck characterize: {e}", file=sys.stderr)
            return 1
        left_out = stats.pop("left_out")
        stats["seconds"] = time.time() - t0
        if a.stats:
            Path(a.stats).write_text(json.dumps(stats))
        if not a.no_liberty:
            for p in flow.write_liberty(a.corner, cells, command, left_out):
                print(f"wrote {p}", file=sys.stderr)
        print(f"characterised {len(cells) - len(left_out)} cells at {a.corner}: {stats['transients']} transients, "
              f"{stats['widenings']} widenings, {stats['loads']} model loads, {stats['hits']} cache hits, "
              f"{time.time() - t0:.1f} s", file=sys.stderr)
        # a cell of the library left out stands on signoff/pending; one named by the user fails the command
        by_name = {c: m for c, m in left_out.items() if c not in project.CELLS}
        for c, miss in by_name.items():
            print(f"udagecheck characterize: {c} left out at {a.corner}, no Liberty written: "
                  f"{gridfile.reason(c, miss)}", file=sys.stderr)
        if by_name:
            return 1
    elif a.cmd == "fresh-report":
        from .reports import fresh
        fresh.fresh_report(a.corner, a.cells, Path(a.out), command, Path(a.signoff_report),
                           Path(a.figures) if a.figures else None)
        print(f"wrote {a.out}", file=sys.stderr)
    elif a.cmd == "merge":
        print(f"wrote {flow.merge(a.corner, command, a.committed)}", file=sys.stderr)
    elif a.cmd == "update-liberty":
        for p in flow.update_liberty():
            print(f"wrote {p}", file=sys.stderr)
    elif a.cmd == "stale":
        found = flow.stale_liberty(a.profile)
        for line in found:
            print(f"udagecheck stale: {line}", file=sys.stderr)
        if found:
            return 1
        print(f"the committed Liberty of every cell at {', '.join(project.LIBRARY_CORNERS)} holds today's "
              f"netlists, grid files and decks", file=sys.stderr)
    return 0


def derate(aged: str, cells: list[str], out: Path, small: Path, command: str) -> int:
    from .findings import derate as derate_mod
    k = kit_mod.kit(project.FRESH, cells)
    left_out = {**gridfile.left_out(cells, aged), **gridfile.left_out(cells, project.FRESH)}
    for c, miss in left_out.items():
        print(f"{c}: no derate, left out of a library by its grid file: {gridfile.reason(c, miss)}", file=sys.stderr)
    cells = [c for c in cells if c not in left_out]
    if not cells:
        raise SystemExit("udagecheck derate: every cell named is left out of a library, no derate to write")
    libraries = [project.BUILD / "lib" / f"{corner}.lib" for corner in (project.FRESH, aged)]
    try:
        fresh, aged_tables = (derate_mod.load_library(lib, cells) for lib in libraries)
        derates, entries = [], []
        for c in cells:
            d, s = derate_mod.cell_derates(c, k["cells"][c], fresh[c], aged_tables[c])
            derates += d
            entries += s
    except derate_mod.DerateError as e:
        raise SystemExit(f"udagecheck derate: {e}") from None
    profile = flow.aged_profile(project.netlist(aged, cells[0]))
    skipped = "".join(f" {project.short(c)} left out: {gridfile.reason(c, m)}." for c, m in left_out.items())
    derate_mod.write(derates, entries, out, small,
                     f"Generated by udagecheck/findings/derate.py from {libraries[1].as_posix()} over "
                     f"{libraries[0].as_posix()}, {profile}; run {project.run_identity(command)}.{skipped}")
    print(f"wrote {out} ({len(derates)} arcs) and {small} ({len(entries)} entries under the floor)", file=sys.stderr)
    return 0


def dominant(cells: list[str], out: Path, jobs: int | None, command: str) -> int:
    from .findings import dominant as dominant_mod
    left_out = gridfile.left_out(cells, project.AGED)
    for c, miss in left_out.items():
        print(f"{c}: no shares, left out of the aged library by its grid file: {gridfile.reason(c, miss)}",
              file=sys.stderr)
    cells = [c for c in dict.fromkeys(cells) if c not in left_out]
    if not cells:
        raise SystemExit("udagecheck dominant: every cell named is left out of the aged library")
    try:
        frame = dominant_mod.shares(cells, jobs)
    except dominant_mod.DominantError as e:
        raise SystemExit(f"udagecheck dominant: {e}") from None
    profile = flow.aged_profile(project.netlist(project.AGED, cells[0]))
    skipped = "".join(f" {project.short(c)} left out: {gridfile.reason(c, m)}." for c, m in left_out.items())
    dominant_mod.write(frame, out, f"Generated by udagecheck/findings/dominant.py from build/netlists/{project.AGED}/, "
                       f"{profile}; run {project.run_identity(command)}.{skipped}")
    print(f"wrote {out} ({len(frame)} rows)", file=sys.stderr)
    return 0


def shift(profile_path: str, alpha: float, mechanism: str = "nbti") -> int:
    """Print both components and the total at mission age: end of the last stress phase (the
    shift handed on) and end of the last recovery phase, the mission's age. A mission that is not
    a whole number of periods ends in a partial period, whose length the first line gives."""
    from . import profile as profile_mod
    from . import shift as shift_mod
    try:
        prof = profile_mod.load(profile_path)
        r = shift_mod.mission(shift_mod.from_profile(prof, mechanism=mechanism), alpha, prof.period, prof.age)
    except ValueError as e:              # ProfileError is a ValueError too
        print(f"udagecheck shift: {e}", file=sys.stderr)
        return 1
    count = f"{r.cycles} cycle{'' if r.cycles == 1 else 's'}"
    if r.remainder > 0:
        count += f" and a partial period of {r.remainder:.4g} s"
    print(f"profile {prof.name} (sha256 {prof.sha256[:16]}), {mechanism.upper()}, alpha {r.alpha:g}, period {r.period:g} s, "
          f"{count}, {r.steps} steps")
    print(f"{'at mission age':<46} {'trapping':>10} {'interface':>10} {'total':>10}")
    rows = (("end of stress (handed on)", r.t_peak, r.trapping_peak, r.interface_peak, r.peak),
            ("end of recovery", r.t_end, r.trapping_end, r.interface_end, r.end))
    for label, t, trap, itf, total in rows:
        print(f"{label + f', t = {t:.7g} s':<46} {trap * 1e3:>7.3f} mV {itf * 1e3:>7.3f} mV {total * 1e3:>7.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
