"""Measure–stress–measure cross-check"""
from __future__ import annotations

import argparse
import dataclasses
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from .. import project  # noqa: E402
from ..aging import aged_netlist, netlist  # noqa: E402
from ..engine import characterize as ch  # noqa: E402
from ..engine.procedures import idvg  # noqa: E402

I_TH_PER_SQUARE = 100e-9      # A: the constant-current criterion I_TH = 100 nA·w/l
FIT_BELOW = 0.1               # V: the fit covers |VG| from |VTH0| - 0.1 V
FIT_ABOVE = 0.05              # V: to |VTH0| + 0.05 V
FIT_POINTS = 5                # fewest sweep points the fit may stand on
SHIFTS = [round(0.005 * k, 3) for k in range(1, 21)]     # V: 5 … 100 mV
MISS_BOUND = 5e-3             # V: a point missing by more is listed
NO_ROOT = "no real root"
OUTSIDE = "past the fit window"
FROM_CELLS = "aged cells"
FROM_STEPS = "5 mV steps"
GENERATOR = "udagecheck/findings/msm.py"
RUN = "Run: "


class MsmError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    """A device's VTH0 and the parabola a·VG² + b·VG + c fitted around it."""
    vth0: float                  # V, signed
    i_th: float                  # A
    a: float
    b: float
    c: float
    points: int
    rms: float                   # A, the fit's own rms residual

    def current(self, vg: float) -> float:
        return self.a * vg * vg + self.b * vg + self.c

    @property
    def vertex(self) -> float:
        return -self.b / (2 * self.a)


@dataclass(frozen=True)
class Point:
    device: str
    shift_from: str
    applied_mv: float
    id_na: float                 # direct drain current at VTH0 with the shift
    fit_na: float                # the parabola at VTH0 + the shift
    recovered_mv: float          # nan where there is no real root
    miss_mv: float               # recovered - applied; nan where there is no real root
    note: str


def sweep_arrays(vg: list[float], current: np.ndarray, where: str) -> tuple[np.ndarray, np.ndarray]:
    """The sweep as arrays of equal length with VG rising. Its values are finite (DeckSession.vectors)
    and its currents positive (idvg.drain_current) before they come here."""
    v, i = np.asarray(vg, dtype=float), np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < FIT_POINTS:
        raise MsmError(f"{where}: the ID(VG) sweep holds {v.size} gate voltages and {i.size} currents; "
                       f"it needs {FIT_POINTS} or more of each, as many of one as of the other")
    if not (np.diff(v) > 0).all():
        raise MsmError(f"{where}: the gate voltages of the ID(VG) sweep do not rise")
    return v, i


def threshold(vg: np.ndarray, current: np.ndarray, i_th: float, where: str) -> float:
    """VTH0 by the constant-current criterion: the gate voltage where the current falls through
    i_th, linear in log(current) between the sweep's points. It must fall through exactly once."""
    above = current >= i_th
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if falls.size != 1 or rises.size:
        raise MsmError(f"{where}: the current crosses I_TH = {i_th * 1e9:.4g} nA {falls.size + rises.size} "
                       f"times over the sweep, not once falling")
    k = falls[0]
    share = (math.log(i_th) - math.log(current[k])) / (math.log(current[k + 1]) - math.log(current[k]))
    return float(vg[k] + share * (vg[k + 1] - vg[k]))


def fit(vg: np.ndarray, current: np.ndarray, vth0: float, i_th: float, where: str) -> Fit:
    """Eq. (2.1)'s parabola by least squares over |VG| from |VTH0| - FIT_BELOW to |VTH0| + FIT_ABOVE.
    The sweep must span the window."""
    low, high = vth0 - FIT_ABOVE, vth0 + FIT_BELOW
    if vg[0] > low or vg[-1] < high:
        raise MsmError(f"{where}: the sweep ({vg[0]:.4g} … {vg[-1]:.4g} V) does not span the fit window "
                       f"{low:.4g} … {high:.4g} V")
    inside = (vg >= low) & (vg <= high)
    n = int(inside.sum())
    if n < FIT_POINTS:
        raise MsmError(f"{where}: {n} sweep points in the fit window, fewer than {FIT_POINTS}")
    a, b, c = np.polyfit(vg[inside], current[inside], 2)
    residual = current[inside] - np.polyval([a, b, c], vg[inside])
    return Fit(vth0, i_th, float(a), float(b), float(c), n, float(np.sqrt(np.mean(residual ** 2))))


def recover(f: Fit, current: float) -> float | None:
    """Eq. (2.6) of "Advanced Characterization of the Bias Temperature Instability", sec. 2.1.1: the
    root nearest zero of f(VTH0 + r) = current, or None where no root is real.

    In the pfet's own signed gate voltage, with the magnitude of its current, the shifted pfet
    carries at VTH0 what the fresh one carries at VTH0 + dVTH (its gate sits dVTH above the net, as
    in the aged netlists). The root r is then the shift itself, positive for NBTI."""
    if f.a == 0:
        raise MsmError("the fitted parabola has no square term, and eq. (2.6) divides by it")
    discriminant = f.b * f.b - 4 * f.a * f.c + 4 * f.a * current
    if discriminant < 0:
        return None
    roots = [(-(2 * f.a * f.vth0 + f.b) + sign * math.sqrt(discriminant)) / (2 * f.a) for sign in (1, -1)]
    return min(roots, key=abs)


def judge(device: str, f: Fit, applied: float, current: float, shift_from: str) -> Point:
    """One shifted point: the recovered shift and its miss, or the listed miss NO_ROOT. A shift past
    the fit window is read back by extrapolation of the parabola, and is noted OUTSIDE."""
    r = recover(f, current)
    fitted = f.current(f.vth0 + applied) * 1e9
    if r is None:
        return Point(device, shift_from, applied * 1e3, current * 1e9, fitted, math.nan, math.nan, NO_ROOT)
    note = OUTSIDE if applied > FIT_BELOW else ""
    return Point(device, shift_from, applied * 1e3, current * 1e9, fitted, r * 1e3, (r - applied) * 1e3, note)


def listed(points: pd.DataFrame) -> pd.DataFrame:
    """The points that miss by more than MISS_BOUND, and those with a note."""
    return points[(points["note"] != "") | (points["miss_mv"].abs() > MISS_BOUND * 1e3)]


# --- devices and their runs -------------------------------------------------------------------

def devices(cells: list[str]) -> dict:
    """{Device: {cell: instances}} of every pfet of the cells' fresh netlists."""
    out: dict = {}
    for cell in cells:
        path = project.netlist(project.FRESH, cell)
        if not path.is_file():
            raise MsmError(f"{path} is missing: make the netlists first (make netlists)")
        for d in netlist.parse_text(path.read_text(), str(path), cell).devices:
            if d.kind == "pfet":
                per_cell = out.setdefault(idvg.Device(d.model, d.w, d.l), {})
                per_cell[cell] = per_cell.get(cell, 0) + 1
    if not out:
        raise MsmError(f"no pfet in the netlists of {', '.join(cells)}")
    return dict(sorted(out.items()))


def aged_shifts(cells: list[str]) -> list[float]:
    """Every distinct shift that the cells' aged netlists hold, V."""
    shifts = set()
    for cell in cells:
        path = project.netlist(project.AGED, cell)
        if not path.is_file():
            raise MsmError(f"{path} is missing: make the aged netlists first (make aged-netlists)")
        shifts |= set(aged_netlist.read_shifts(path.read_text()).values())
    return sorted(shifts)


@dataclass
class DeviceJob:
    device: idvg.Device
    shifts: list                 # [(V, where it comes from)]

    @property
    def label(self) -> str:
        return f"{self.device.name} ID(VG)"


def run_device(args: tuple) -> dict:
    """Worker: one device's sweep, its fit and its shifted points, in one session."""
    setup, job = args
    d = job.device
    session = ch.DeckSession(setup, f"idvg.{d.slug}", idvg.deck(setup, d), [setup.models])
    before, t0 = ch.counts(), time.time()
    try:
        sweep = session.vectors(idvg.sweep_lines(setup.vdd), idvg.SWEEP_VECTORS)
        vg, current = sweep_arrays(sweep["v-sweep"], idvg.drain_current(sweep["vd#branch"], d.name), d.name)
        i_th = I_TH_PER_SQUARE * d.w / d.l
        f = fit(vg, current, threshold(vg, current, i_th, d.name), i_th, d.name)
        direct = lambda dvth: float(idvg.drain_current(
            session.vectors(idvg.point_lines(f.vth0, dvth), idvg.POINT_VECTORS)["vd#branch"], d.name)[0])
        at_vth0 = direct(0.0)
        points = [judge(d.name, f, dvth, direct(dvth), where) for dvth, where in job.shifts]
    finally:
        ch.forget_deck()
    return {"device": d, "fit": f, "at_vth0": at_vth0, "points": points,
            "stats": ch.part_stats(session, before, t0), "label": job.label}


def shifts(aged: list[float]) -> list[tuple[float, str]]:
    """The sweep on every device: the aged cells' shifts and SHIFTS, in rising order."""
    return sorted([(s, FROM_CELLS) for s in aged] + [(s, FROM_STEPS) for s in SHIFTS if s not in aged])


def cross_check(cells: list[str], workers: int | None = None, cache: Path | None = None) -> tuple[pd.DataFrame, pd.DataFrame]:
    """(one row a device, one row a point) over every pfet device of the cells."""
    found = devices(cells)
    sweep = shifts(aged_shifts(cells))
    _kit, process, vdd, temp, _variant = project.CORNERS[project.FRESH]
    setup = ch.Setup(project.FRESH, process, vdd, temp, str(project.models()), {}, build=str(project.BUILD),
                     cache=str(cache or project.BUILD / "cache"))
    results = ch.run_parts(setup, [DeviceJob(d, sweep) for d in found], workers, job=run_device)
    rows = []
    for result in results:
        d, f = result["device"], result["fit"]
        rows.append({"device": d.name, "cells": ", ".join(f"{project.short(c)} ({n})" for c, n in found[d].items()),
                     "vth0_mv": f.vth0 * 1e3, "i_th_na": f.i_th * 1e9, "at_vth0_na": result["at_vth0"] * 1e9,
                     "a": f.a, "b": f.b, "c": f.c, "points": f.points, "rms_na": f.rms * 1e9,
                     "vertex_mv": (f.vertex - f.vth0) * 1e3})
    points = pd.DataFrame([dataclasses.asdict(p) for result in results for p in result["points"]],
                          columns=[x.name for x in dataclasses.fields(Point)])
    print(f"msm: {len(results)} devices, {sum(r['stats']['sweeps'] for r in results)} dc and op analyses, "
          f"{sum(r['stats']['loads'] for r in results)} model loads, "
          f"{sum(r['stats']['hits'] for r in results)} cache hits", file=sys.stderr)
    return pd.DataFrame(rows), points


# --- the report -------------------------------------------------------------------------------

def largest_misses(points: pd.DataFrame) -> pd.DataFrame:
    """Per device: its largest |miss| with the shift that carries it, its first listed shift and its
    points with no real root."""
    rows = []
    for device, group in points.groupby("device", sort=False):
        rooted = group[group["note"] != NO_ROOT]
        worst = rooted.loc[rooted["miss_mv"].abs().idxmax()] if len(rooted) else None
        out = listed(group)
        rows.append({"device": device,
                     "largest_miss_mv": worst["miss_mv"] if worst is not None else math.nan,
                     "at_mv": worst["applied_mv"] if worst is not None else math.nan,
                     "first_listed_mv": out["applied_mv"].min() if len(out) else math.nan,
                     "listed": len(out), "no_root": int((group["note"] == NO_ROOT).sum())})
    return pd.DataFrame(rows)


def _mv(x: float) -> str:
    return "—" if not math.isfinite(x) else f"{x:.3f}"


def report(found: pd.DataFrame, points: pd.DataFrame, run: str, figure: str) -> str:
    temp = project.CORNERS[project.FRESH][3]
    worst = largest_misses(points)
    out = listed(points)
    aged = points[points["shift_from"] == FROM_CELLS]
    no_root = int((points["note"] == NO_ROOT).sum())
    outcome = (f"{len(out)} of {len(points)} points are listed, the first at "
               f"{out['applied_mv'].min():g} mV" if len(out) else f"no point of {len(points)} is listed")
    rooted = worst.dropna(subset=["largest_miss_mv"])
    largest = rooted.loc[rooted["largest_miss_mv"].abs().idxmax()] if len(rooted) else None
    largest_text = (f"The largest miss is {largest['largest_miss_mv']:.3f} mV ({largest['device']} at "
                    f"{largest['at_mv']:g} mV)" if largest is not None else "No point has a real root")
    lines = [
        "# Measure–stress–measure cross-check", "",
        f"{RUN}{run}.", "",
        f"The aged netlists: {aged_netlist.ageing(project.netlist(project.AGED, project.CELLS[0]))}. "
        "The cross-check reads back the pfet shifts only.", "",
        f"Eq. (2.6) of \"Advanced Characterization of the Bias Temperature Instability\", sec. 2.1.1, reads "
        f"the shifts of the aged cells ({', '.join(f'{s:.3f}' for s in sorted(aged['applied_mv'].unique()))} mV) "
        f"back within {aged['miss_mv'].abs().max():.3f} mV on each of the {len(found)} pfet devices of the "
        f"cells. Over the whole sweep {outcome}. {largest_text}, and "
        f"{'every point has a real root' if not no_root else f'{no_root} points have no real root'}. "
        "Because each shift is applied as in the aged netlists, by a DC source in series with the gate, a "
        "miss is an error of the quadratic method and not of the aged tables.", "",
        "## Method", "",
        f"Every distinct pfet (model, w, l) of the cells is run in ngspice at the fresh corner "
        f"{project.FRESH} ({temp:g} °C), with |VD| = {idvg.VD:g} V and the source and bulk at 0 V. "
        f"The gate is swept in {idvg.STEP * 1e3:g} mV steps. VTH0 is the gate voltage at which the "
        f"current is I_TH = {I_TH_PER_SQUARE * 1e9:g} nA·w/l, linear in log(ID) between the sweep's "
        "points. The parabola of eq. (2.1) is fitted by least squares "
        f"over |VG| from |VTH0| − {FIT_BELOW * 1e3:g} mV to |VTH0| + {FIT_ABOVE * 1e3:g} mV, which "
        f"holds every shifted operating point up to {FIT_BELOW * 1e3:g} mV. The drain current of the "
        "shifted device is then taken at VG = VTH0, and eq. (2.6) turns it back into a shift, the root "
        f"nearest zero. Each device takes the shifts of the aged cells and {SHIFTS[0] * 1e3:g} to "
        f"{SHIFTS[-1] * 1e3:g} mV in 5 mV steps. Gate voltages are the pfet's own signed ones, and "
        "currents are magnitudes. In that frame the root of eq. (2.6) is the shift itself.", "",
        "## Devices", "",
        "The vertex is given as its distance from VTH0 toward the off state (in |VG|, below |VTH0|). A "
        "shifted point whose operating point lies past the vertex can have no real root. The direct "
        "current at VTH0 is a second simulation of the criterion, at the fitted VTH0 with no shift.", "",
        "| device | instances | VTH0, mV | I_TH, nA | ID at VTH0, nA | fit points | rms residual, nA | "
        "rms / I_TH | vertex, mV from VTH0 | a, A/V² | b, A/V | c, A |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for _, r in found.iterrows():
        lines.append(f"| {r['device']} | {r['cells']} | {r['vth0_mv']:.3f} | {r['i_th_na']:.2f} | "
                     f"{r['at_vth0_na']:.2f} | {r['points']} | {r['rms_na']:.3f} | "
                     f"{r['rms_na'] / r['i_th_na']:.3%} | {r['vertex_mv']:.1f} | {r['a']:.6e} | "
                     f"{r['b']:.6e} | {r['c']:.6e} |")
    lines += ["", "## Misses", "",
              f"A point is listed when the recovered shift misses the applied one by more than "
              f"{MISS_BOUND * 1e3:g} mV, when eq. (2.6) has no real root there (\"{NO_ROOT}\"), or when the "
              f"shift lies past the fit window (\"{OUTSIDE}\"). A listed point is a finding of the method, "
              "not a failure of the aged tables.", "",
              "| device | largest miss, mV | at applied shift, mV | first listed shift, mV | listed points | "
              "no real root |", "|---|---|---|---|---|---|"]
    for _, r in worst.iterrows():
        lines.append(f"| {r['device']} | {_mv(r['largest_miss_mv'])} | {_mv(r['at_mv'])} | "
                     f"{_mv(r['first_listed_mv'])} | {r['listed']} | {r['no_root']} |")
    lines += [""]
    if len(out):
        lines += ["| device | applied shift, mV | recovered shift, mV | miss, mV | note |", "|---|---|---|---|---|"]
        for _, r in out.sort_values(["device", "applied_mv"]).iterrows():
            lines.append(f"| {r['device']} | {r['applied_mv']:.3f} | {_mv(r['recovered_mv'])} | "
                         f"{_mv(r['miss_mv'])} | {r['note']} |")
    else:
        lines.append(f"No point misses by more than {MISS_BOUND * 1e3:g} mV.")
    lines += ["", "## Every point", "",
              f"The recovered shift against the applied one is plotted in [{figure}]({figure}). The fitted "
              "current is the parabola at VTH0 plus the applied shift, and the direct current is the "
              "shifted device's at VTH0.", "",
              "| device | shift from | applied, mV | direct ID, nA | fitted ID, nA | recovered, mV | miss, mV |",
              "|---|---|---|---|---|---|---|"]
    for _, r in points.iterrows():
        recovered = r["note"] if r["note"] == NO_ROOT else _mv(r["recovered_mv"])
        lines.append(f"| {r['device']} | {r['shift_from']} | {r['applied_mv']:.3f} | {r['id_na']:.3f} | "
                     f"{r['fit_na']:.3f} | {recovered} | {_mv(r['miss_mv'])} |")
    return "\n".join(lines) + "\n"


def plot(points: pd.DataFrame, path: Path, run: str) -> None:
    """Recovered against applied shift per device, and the miss beside it with the list's bound;
    points with no real root are marked on the axis."""
    fig, (ax, ax_miss) = plt.subplots(1, 2, figsize=(8, 3.4))
    top = points["applied_mv"].max()
    bound = MISS_BOUND * 1e3
    ax.plot([0.0, top], [0.0, top], color="0.6", lw=0.8)
    for side in (-bound, bound):
        ax_miss.axhline(side, color="0.6", lw=0.8, ls="--")
    for device, group in points.groupby("device", sort=False):
        rooted = group[group["note"] != NO_ROOT]
        line, = ax.plot(rooted["applied_mv"], rooted["recovered_mv"], "o-", ms=3, lw=0.8, label=device)
        ax_miss.plot(rooted["applied_mv"], rooted["miss_mv"], "o-", ms=3, lw=0.8, color=line.get_color())
        none = group[group["note"] == NO_ROOT]
        if len(none):
            ax.plot(none["applied_mv"], np.zeros(len(none)), "x", color=line.get_color())
            ax_miss.plot(none["applied_mv"], np.zeros(len(none)), "x", color=line.get_color())
    ax.set_xlabel("applied shift, mV")
    ax.set_ylabel("recovered shift by eq. (2.6), mV")
    ax.legend(fontsize=7)
    ax_miss.set_xlabel("applied shift, mV")
    ax_miss.set_ylabel(f"recovered − applied, mV (dashed: ±{bound:g} mV)")
    fig.suptitle("MSM cross-check: x on the axis marks a point with no real root", fontsize=9, x=0.01, ha="left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90, metadata={"Software": GENERATOR, "Description": f"made by {GENERATOR}, run: {run}"})
    plt.close(fig)


def differences(written: str, committed: Path) -> list[str]:
    """Where a page written now differs from the committed one, its run line aside; empty when they
    agree. A missing committed file is a difference."""
    body = lambda text: [line for line in text.splitlines() if not line.startswith(RUN)]
    return project.differences(committed, body(Path(committed).read_text()) if Path(committed).is_file() else None,
                               body(written), " from today's decks")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python -m udagecheck.findings.msm")
    ap.add_argument("--out", required=True, help="the page; its plot is written beside it as OUT.png")
    ap.add_argument("--jobs", type=int, default=None, help="worker processes (default: all cores)")
    ap.add_argument("--cache", default=None, help="cache folder (default build/cache)")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    out = Path(a.out)
    figure = out.with_suffix(".png")
    try:
        found, points = cross_check(a.cells, a.jobs, Path(a.cache) if a.cache else None)
    except (MsmError, ValueError) as e:
        print(f"udagecheck.findings.msm: {e}", file=sys.stderr)
        return 1
    run = project.run_identity("python -m udagecheck.findings.msm " + " ".join(argv))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(found, points, run, figure.name))
    plot(points, figure, run)
    for _, r in largest_misses(points).iterrows():
        print(f"{r['device']}: largest miss {_mv(r['largest_miss_mv'])} mV at {_mv(r['at_mv'])} mV, "
              f"first listed at {_mv(r['first_listed_mv'])} mV, {r['no_root']} with no real root", file=sys.stderr)
    print(f"wrote {out} and {figure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
