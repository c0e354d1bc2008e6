"""The shift report"""
from __future__ import annotations

import argparse
import dataclasses
import inspect
import math
import sys
import time
from fractions import Fraction
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import profile as profile_mod, project  # noqa: E402
from . import arrhenius, cycles, exponents, proofs  # noqa: E402
from .law import from_profile  # noqa: E402

GENERATOR = "udagecheck.shift.report"
COMMAND = "make shift-report"
K_B = 8.617333262e-5          # eV/K: the Arrhenius closed form's own constant, written out here

ALPHAS = (0.1, 0.5, 0.9, 1.0)
PROOF_ALPHAS = (0.1, 0.5, 0.9)
PROOF_PERIODS = (1.0, 1000.0)                 # s
INTEGRATOR_CASES = ((0.5, 1.0), (0.1, 10.0))  # (alpha, P in s)
SLOPE_DECADES = (1e4, 1e5, 1e6, 1e7)          # s: t0 of each decade t0..10·t0
T_HOT, T_ROOM = 398.15, 298.15                # K: 125 °C and 25 °C

BAR_CLOSED_FORM = 1e-6      # relative
BAR_EXACT = 1e-6            # relative, trapping and interface
BAR_BLOCKS = 1e-3           # relative
BAR_SLOPE = 1e-3            # absolute, on the exponent
BAR_SLOPE_LAST = 0.03      # relative to n: the cyclic slope over the mission's last decade (S1)
BAR_EQUAL = 1e-9            # relative: two computations of one value (Arrhenius; alpha = 1 against DC)

SECTIONS = (
    "1. The law at the mission temperature",
    "2. Shift at mission age",
    "3. Proof 1: integrator, exact phases, blocks",
    "4. Proof 2: log–log slopes and the Arrhenius ratio",
    "5. Proof 3: a cyclic run within [0, DC]",
    "6. The cyclic slope (design review S1)",
    "7. The period table",
    "8. PBTI on nMOS",
)
PBTI_DUTIES = (0.1, 0.25, 0.5, 0.75, 0.9, 1.0)


def _mv(v: float) -> str:
    return f"{1e3 * v:.4f}"


def _e(x: float) -> str:
    return f"{x:.2e}"


def _ok(good: bool) -> str:
    return "pass" if good else "FAIL"


def _n_text(n: float) -> str:
    return str(Fraction(n).limit_denominator(12))


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head),
            *["| " + " | ".join(r) + " |" for r in rows], ""]


def _default(func, name: str):
    return inspect.signature(func).parameters[name].default


def _footer(fig, run: str) -> None:
    fig.text(0.01, 0.012, f"{GENERATOR}, run: {run}", fontsize=7, color="0.35", ha="left", va="bottom")


def _finish(fig, ax, age: float, ylabel: str, title: str, out: Path, run: str) -> None:
    """Log time axis from 1 s to the age, labels, legend, the run's footer; write and close."""
    ax.set_xscale("log")
    ax.set_xlim(1.0, age)
    ax.set_xlabel("time (s)")
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.grid(True, which="major", alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    _footer(fig, run)
    fig.savefig(out, dpi=100)
    plt.close(fig)


def plot_time(law, prof, out: Path, run: str) -> None:
    """Total shift against time: DC, a cyclic run's samples at alpha 0.5, and its handed-on peaks."""
    P, age = prof.period, prof.age
    t = np.geomspace(1.0, age, 400)
    dc_total = [sum(cycles.dc(law, float(x))) for x in t]
    samples: list = []
    cycles.mission(law, 0.5, P, age, samples=samples)
    ts = np.array([s[0] for s in samples])
    total = np.array([s[1] + s[2] for s in samples])
    peaks = [cycles.mission(law, 0.5, P, float(a)) for a in np.geomspace(P, age, 25)]
    fig, ax = plt.subplots(figsize=(8, 5))
    ax.plot(t, 1e3 * np.array(dc_total), color="k", lw=1.8, label="DC (alpha = 1)")
    ax.plot(ts, 1e3 * total, color="tab:blue", lw=0.5, alpha=0.7,
            label=f"cyclic, alpha = 0.5, P = {P:g} s: stress and recovery samples")
    ax.plot([s.t_peak for s in peaks], [1e3 * s.peak for s in peaks], "o", ms=4, color="tab:red",
            label="cyclic: handed-on peak (end of the last stress phase)")
    _finish(fig, ax, age, "ΔVth, trapping + interface (mV)",
            f"NBTI shift at {prof.temperature - 273.15:g} °C, profile {prof.path.name}", out, run)


def plot_loglog(law, prof, out: Path, run: str) -> None:
    """DC interface term for each named exponent (same A), and the cyclic interface peaks."""
    P, age = prof.period, prof.age
    t = np.geomspace(1.0, age, 200)
    fig, ax = plt.subplots(figsize=(8, 5))
    for name, n in exponents.EXPONENTS.items():
        lw = dataclasses.replace(law, n=n)
        v = [cycles.dc(lw, float(x))[1] for x in t]
        mine = " (profile)" if name == prof.exponent else ""
        ax.plot(t, 1e3 * np.array(v), lw=1.8 if mine else 1.2,
                label=f"DC, {name}: n = {_n_text(n)}{mine}")
    ages = np.geomspace(1e4, age, 20)
    peaks = [cycles.mission(law, 0.5, P, float(a)) for a in ages]
    slope = proofs.cyclic_slope(law, 0.5, P, age / 10.0, age)
    ax.plot([s.t_peak for s in peaks], [1e3 * s.interface_peak for s in peaks], "o", ms=4, color="k",
            label=f"cyclic interface peaks, alpha = 0.5, P = {P:g} s: slope {slope:.4f} over the last decade")
    ax.set_yscale("log")
    _finish(fig, ax, age, "ΔVth, interface term (mV)",
            f"Interface term A·t$^n$, A = {1e3 * law.A:.4g} mV at 1 s, {prof.temperature - 273.15:g} °C", out, run)


def shift_report(profile_path, out_md, command: str = COMMAND) -> str:
    """Write out_md and the two PNGs beside it; return the markdown. Every number, the proofs'
    figures included, is computed in the run the report names."""
    start = time.time()
    prof = profile_mod.load(profile_path)
    law = from_profile(prof)
    run = project.run_identity(command)
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    P, age, T = prof.period, prof.age, prof.temperature
    fails: list[str] = []

    def check(good: bool, what: str) -> str:
        if not good:
            fails.append(what)
        return _ok(good)

    # 1. the law
    factor = arrhenius.factor(prof.Ea, T, prof.T_ref)
    s1 = _table(["quantity", "value", "unit"], [
        ["v_sat = q·Ntrap0/Cox", _mv(law.v_sat), "mV"],
        ["A (interface shift after 1 s of DC stress)", _mv(law.A), "mV"],
        ["n", f"{law.n:.6f} ({_n_text(law.n)}, {prof.exponent})", "1"],
        ["R0", f"{law.R0:g}", "1"],
        ["m", f"{law.m:g}", "1"],
        ["tau_rec", f"{law.tau_rec:g}", "s"],
        ["tau_c", f"{law.tau_c:g}", "s"],
        ["tau_e", f"{law.tau_e:g}", "s"],
        [f"Arrhenius factor A(T)/A(T_ref), Ea = {prof.Ea:g} eV, "
         f"T_ref = {prof.T_ref - 273.15:g} °C → T = {T - 273.15:g} °C", f"{factor:.6f}", "1"],
    ])

    # 2. shift at mission age
    rows = []
    dc_age = sum(cycles.dc(law, age))
    for a in ALPHAS:
        s = cycles.mission(law, a, P, age)
        good = s.end <= s.peak * (1 + BAR_EQUAL) and s.peak <= dc_age * (1 + BAR_EQUAL)
        rows.append([f"{a:g}", str(s.cycles), str(s.steps), _mv(s.trapping_peak), _mv(s.interface_peak),
                     _mv(s.peak), _mv(s.trapping_end), _mv(s.interface_end), _mv(s.end), _mv(dc_age),
                     check(good, f"section 2, alpha {a:g}")])
    s2 = _table(["alpha", "cycles", "steps", "trapping, peak (mV)", "interface, peak (mV)",
                 "total, peak: handed on (mV)", "trapping, end (mV)", "interface, end (mV)",
                 "total, end (mV)", "DC total at age (mV)", "end ≤ peak ≤ DC"], rows)

    # 3. proof 1
    rows = []
    err = proofs.integrator_vs_closed_form()
    rows.append(["integrator against Ntrap0·(1 − exp(−k·t))", "—", "—", "—", _e(err), _e(BAR_CLOSED_FORM),
                 check(err <= BAR_CLOSED_FORM, "integrator against closed form")])
    count = _default(proofs.exact_vs_integrator, "count")
    for a, p in INTEGRATOR_CASES:
        errs = proofs.exact_vs_integrator(law, a, p)
        for comp, e in zip(("trapping", "interface"), errs):
            rows.append([f"exact phases against the integrator, {count} cycles", f"{a:g}", f"{p:g}", comp, _e(e),
                         _e(BAR_EXACT), check(e <= BAR_EXACT, f"exact vs integrator {a:g} {p:g} {comp}")])
    s3a = _table(["figure", "alpha", "P (s)", "component", "largest relative difference", "bar", "pass"], rows)
    rows = []
    count = _default(proofs.blocks_vs_exact, "count")
    for a in PROOF_ALPHAS:
        for p in PROOF_PERIODS:
            e_trap, e_int, steps = proofs.blocks_vs_exact(law, a, p)
            good = e_trap <= BAR_BLOCKS and e_int <= BAR_BLOCKS
            rows.append([f"{a:g}", f"{p:g}", _e(e_trap), _e(e_int), str(steps), _e(BAR_BLOCKS),
                         check(good, f"blocks vs exact {a:g} {p:g}")])
    s3b = _table(["alpha", "P (s)", "trapping, relative", "interface, relative", "steps", "bar", "pass"], rows)

    # 4. proof 2
    rows = []
    for name, n in exponents.EXPONENTS.items():
        slope = proofs.loglog_slope(law.A, name)
        rows.append([name, _n_text(n), f"{slope:.6f}", _e(abs(slope - n)), _e(BAR_SLOPE),
                     check(abs(slope - n) <= BAR_SLOPE, f"log-log slope {name}")])
    s4a = _table(["exponent", "n", "fitted slope", "abs(slope − n)", "bar", "pass"], rows)
    ratio = proofs.arrhenius_ratio(prof.Ea, T_HOT, T_ROOM)
    closed = math.exp(prof.Ea / K_B * (1.0 / T_ROOM - 1.0 / T_HOT))
    rel = abs(ratio - closed) / closed
    s4b = _table(["Ea (eV)", "proofs.arrhenius_ratio", "exp(Ea/k·(1/298.15 − 1/398.15))", "relative difference",
                  "bar", "pass"],
                 [[f"{prof.Ea:g}", f"{ratio:.12f}", f"{closed:.12f}", _e(rel), _e(BAR_EQUAL),
                   check(rel <= BAR_EQUAL, "Arrhenius ratio")]])

    # 5. proof 3
    rows = []
    for a in ALPHAS:
        for p in PROOF_PERIODS:
            b = proofs.cyclic_bounds(law, a, p, age)
            if a < 1.0:
                good = b["least"] >= 0 and b["over_dc"] <= 0 and b["over_dc_after_first_stress"] < 0 \
                    and b["peak"] < b["dc"]
                bar = "least ≥ 0, excess ≤ 0, < 0 after the first stress, peak < DC"
            else:
                good = b["least"] >= 0 and abs(b["over_dc"]) <= BAR_EQUAL * b["dc"] \
                    and abs(b["peak"] - b["dc"]) <= BAR_EQUAL * b["dc"]
                bar = f"least ≥ 0, peak and every sample equal to DC within {BAR_EQUAL:.0e} relative"
            rows.append([f"{a:g}", f"{p:g}", str(b["samples"]), str(b["steps"]), _mv(b["least"]),
                         _e(1e3 * b["over_dc"]), _e(1e3 * b["over_dc_after_first_stress"]), _mv(b["peak"]),
                         _mv(b["dc"]), f"{b['peak'] / b['dc']:.6f}", bar,
                         check(good, f"cyclic bounds {a:g} {p:g}")])
    s5 = _table(["alpha", "P (s)", "samples", "steps", "least shift (mV)", "largest excess over DC (mV)",
                 "largest excess after the first stress phase (mV)", "handed-on peak (mV)",
                 "DC at the peak's time (mV)", "peak/DC", "bar", "pass"], rows)

    # 6. cyclic slope
    rows, last = [], None
    spans = [(t0, 10.0 * t0) for t0 in SLOPE_DECADES] + [(age / 10.0, age)]
    for t0, t1 in spans:
        slope = proofs.cyclic_slope(law, 0.5, P, t0, t1)
        d = slope - law.n
        closer = "—" if last is None else check(abs(d) < abs(last), f"cyclic slope {t0:g}..{t1:g}")
        if t1 == age:
            closer += f"; within {100 * BAR_SLOPE_LAST:g} % of n: " + check(
                abs(d) < BAR_SLOPE_LAST * law.n, "cyclic slope over the last decade")
        rows.append([f"{t0:.6g}", f"{t1:.6g}", f"{slope:.6f}", f"{law.n:.6f}", f"{d:+.6f}",
                     f"{100 * d / law.n:+.2f} %", closer])
        last = d
    s6 = _table(["t0 (s)", "t1 (s)", "cyclic slope", "n", "slope − n", "(slope − n)/n",
                 "closer to n than the row above"], rows)

    # 7. period table
    rows, peaks = [], []
    for s in proofs.period_table(law, 0.5, age):
        d = sum(cycles.dc(law, s.t_peak))
        peaks.append(s.peak)
        good = s.peak <= d and s.steps <= cycles.MAX_STEPS
        rows.append([f"{s.period:g}", str(s.cycles), _mv(s.peak), _mv(s.end), f"{s.peak / d:.4f}", str(s.steps),
                     check(good, f"period table P = {s.period:g} s")])
    s7 = _table(["P (s)", "cycles", "peak: handed on (mV)", "end (mV)", "peak/DC", "steps",
                 f"peak ≤ DC, steps ≤ {cycles.MAX_STEPS}"], rows)
    spread = (max(peaks) - min(peaks)) / dc_age
    s8 = pbti_section(prof)

    plot_time(law, prof, out_md.parent / "shift_time.png", run)
    plot_loglog(law, prof, out_md.parent / "shift_loglog.png", run)
    seconds = time.time() - start

    T_c = T - 273.15
    lines = [
        f"# NBTI and PBTI shift: {prof.path.name}",
        "",
        f"Generated by {GENERATOR} (`{COMMAND}`); do not edit.",
        f"Run: {run}; {seconds:.1f} s.",
        f"Profile: {prof.path.name}, sha256 {prof.sha256}.",
        f"Mission: {age:g} s ({age / (365.25 * 86400):g} years) at {T_c:g} °C, period P = {P:g} s.",
        f"Bars: {'all pass' if not fails else 'FAILED: ' + '; '.join(fails)}.",
        "",
        f"## {SECTIONS[0]}",
        "",
        f"The law of the profile at {T_c:g} °C (law.from_profile); inputs, so no bar.",
        "",
        *s1,
        f"## {SECTIONS[1]}",
        "",
        f"cycles.mission at age {age:g} s and P = {P:g} s: peak = end of the last stress phase (the value "
        f"handed on), end = end of the last recovery phase; bar: end ≤ peak ≤ DC (within {BAR_EQUAL:.0e} "
        f"relative, for alpha = 1).",
        "",
        *s2,
        f"## {SECTIONS[2]}",
        "",
        f"proofs.integrator_vs_closed_form and proofs.exact_vs_integrator; bar {BAR_CLOSED_FORM:.0e} and "
        f"{BAR_EXACT:.0e} relative.",
        "",
        *s3a,
        f"proofs.blocks_vs_exact: the mission runner's end values against cycle-by-cycle stepping at "
        f"{count:,} cycles, and the runner's step count; bar {BAR_BLOCKS:.0e} relative.",
        "",
        *s3b,
        f"## {SECTIONS[3]}",
        "",
        f"proofs.loglog_slope: least-squares slope of the DC interface term for each named exponent "
        f"(A = {_mv(law.A)} mV); bar |slope − n| ≤ {BAR_SLOPE:.0e}.",
        "",
        *s4a,
        f"proofs.arrhenius_ratio A(125 °C)/A(25 °C) against the closed form with k = {K_B} eV/K; "
        f"bar {BAR_EQUAL:.0e} relative.",
        "",
        *s4b,
        f"## {SECTIONS[4]}",
        "",
        f"proofs.cyclic_bounds over every sampled time of a {age:g} s run: total shift ≥ 0 and never above "
        "DC at the same time; bar in the table's column (1 mV = 1e-3 V).",
        "",
        *s5,
        f"## {SECTIONS[5]}",
        "",
        f"proofs.cyclic_slope at alpha = 0.5, P = {P:g} s: log–log slope of the cyclic interface peak "
        "between missions of t0 and t1; design review S1 asks that it tend to n: "
        "each row closer to n than the row above, and the last decade within "
        f"{100 * BAR_SLOPE_LAST:g} % of n (tests/test_shift_proofs.py).",
        "",
        *s6,
        f"## {SECTIONS[6]}",
        "",
        f"proofs.period_table at alpha = 0.5 and age {age:g} s; DC is taken at the peak's time; bar: "
        f"peak ≤ DC and steps within cycles.MAX_STEPS.",
        "",
        *s7,
        f"The model's cyclic result depends on P (here the handed-on peak spans {100 * spread:.2f} % of DC "
        "over the table), while \"NBTI Time Dependence: Stress Phase\", sec. 8.2.2 reports measured NBTI as "
        "nearly frequency-independent, so P is an input with its source and this table shows its effect. "
        f"The profile's P = {P:g} s, source: {prof.coefficients['mission.period'].source}.",
        "",
        f"## {SECTIONS[7]}",
        "",
        *s8,
        "## Figures",
        "",
        f"![Total shift against time: DC and alpha = 0.5, P = {P:g} s](shift_time.png)",
        "",
        "![DC interface term for each named exponent, and the cyclic interface peaks](shift_loglog.png)",
        "",
    ]
    text = "\n".join(lines)
    out_md.write_text(text)
    return text


def pbti_section(prof) -> list[str]:
    """The nMOS law and its shift at mission age against the duty, or the profile's line that it
    has none. The same runner as the pMOS's (cycles.mission), so the proofs above hold it too."""
    if not prof.pbti:
        return [prof.pbti_line(), ""]
    law = from_profile(prof, mechanism="pbti")
    rows = []
    for alpha in PBTI_DUTIES:
        r = cycles.mission(law, alpha, prof.period, prof.age)
        rows.append([f"{alpha:g}", _mv(r.peak), _mv(r.end)])
    return [prof.pbti_line() + " Its law at the mission temperature (law.from_profile, mechanism pbti), "
            "and its shift at mission age by cycles.mission: peak = end of the last stress phase (the "
            "aged netlist's value), end = end of the last recovery phase.", "",
            *_table(["quantity", "value", "unit"], [
                ["v_sat = q·Ntrap0/Cox ([pbti.oxide])", _mv(law.v_sat), "mV"],
                ["A (interface shift after 1 s of DC stress)", _mv(law.A), "mV"],
                ["n", f"{law.n:.6f} ({_n_text(law.n)})", "1"]]),
            *_table(["duty (P(gate high))", "peak, mV", "end, mV"], rows)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udagecheck.shift.report", description=__doc__.splitlines()[0])
    ap.add_argument("profile", help="mission profile (TOML)")
    ap.add_argument("--out", required=True, help="the report (.md); the PNGs are written beside it")
    a = ap.parse_args(argv)
    try:
        text = shift_report(a.profile, a.out, COMMAND)
    except profile_mod.ProfileError as e:
        raise SystemExit(str(e)) from None
    bars = next(line for line in text.splitlines() if line.startswith("Bars:"))
    print(f"{a.out}: {bars}")
    return 0 if bars == "Bars: all pass." else 1


if __name__ == "__main__":
    sys.exit(main())
