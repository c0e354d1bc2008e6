"""The shift model's proofs as figures (architecture section 4). tests/test_shift_proofs.py holds
each figure to its bar; reports/shift.md prints them with the run that made them.

1. the integrator against Ntrap0·(1 − exp(−k·t)); the exact phases against the integrator over
   50 cycles; blocks against exact stepping at 10^5 cycles;
2. the log–log slope of the DC interface term for each named exponent; the Arrhenius ratio;
3. a cyclic run within [0, DC] at every sampled time; equal to DC at alpha = 1; below it under 1.
"""
from __future__ import annotations

import math

import numpy as np

from . import arrhenius, cycles, exponents, interface, trapping
from .integrate import integrate
from .law import Law


def integrator_vs_closed_form(k: float = 1.0, Ntrap0: float = 1.0, points: int = 200) -> float:
    """Largest relative error of the integrator on dn/dt = k·(Ntrap0 − n), n(0) = 0, against
    Ntrap0·(1 − exp(−k·t)) at `points` times spread logarithmically from 10^-3/k to 10/k."""
    t = np.geomspace(1e-3 / k, 10.0 / k, points)
    _, n = integrate(lambda _t, y: k * (Ntrap0 - y), (0.0, float(t[-1])), 0.0, t_eval=list(t))
    exact = Ntrap0 * -np.expm1(-k * t)
    return float(np.max(np.abs(n - exact) / exact))


def exact_vs_integrator(law: Law, alpha: float, period: float, count: int = 50) -> tuple[float, float]:
    """Largest relative difference (trapping, interface) between the exact phase steps and the
    integrator at every phase end of `count` cycles, each phase integrated from where the integrator
    left the one before. Trapping starts at 0; the interface starts at the end of the first cycle
    (its stress rate is singular at zero shift), and each recovery takes its recoverable part from
    the integrated stress phase before it."""
    ts, tr = alpha * period, (1.0 - alpha) * period
    v_int, v_exact, y, v = [], [], 0.0, 0.0
    for _ in range(count):
        for stressed, span in ((True, ts), (False, tr)):
            _, ys = integrate(lambda _t, x: trapping.rate(x, stressed, law.v_sat, law.tau_c, law.tau_e),
                              (0.0, span), y)
            y = float(ys[-1])
            v_int.append(y)
        v = trapping.stress(v, ts, law.v_sat, law.tau_c)
        v_exact.append(v)
        v = trapping.recover(v, tr, law.tau_e)
        v_exact.append(v)
    trap_err = max(relative(a, b) for a, b in zip(v_int, v_exact))

    t_eq = interface.cycle(0.0, ts, tr, ts, law.n, law.R0, law.m, law.tau_rec)[1]
    y = interface.shift(t_eq, law.A, law.n)
    worst = 0.0
    for k in range(1, count + 1):
        peak, end = interface.cycle(t_eq, ts, tr, (k + 1) * ts, law.n, law.R0, law.m, law.tau_rec)
        y_start = y
        _, ys = integrate(lambda _t, v: interface.stress_rate(v, law.A, law.n), (0.0, ts), y)
        y_peak = float(ys[-1])
        part, t_s = y_peak - y_start, (k + 1) * ts
        _, ys = integrate(lambda t, _v: interface.recovery_rate(t, part, t_s, law.R0, law.m, law.tau_rec),
                          (0.0, tr), y_peak)
        y = float(ys[-1])
        for got, want in ((y_peak, interface.shift(peak, law.A, law.n)), (y, interface.shift(end, law.A, law.n))):
            worst = max(worst, relative(got, want))
        t_eq = end
    return trap_err, worst


def blocks_vs_exact(law: Law, alpha: float, period: float, count: int = 100_000) -> tuple[float, float, int]:
    """Relative difference (trapping, interface) of the mission runner's end-of-recovery values
    against cycle-by-cycle stepping after `count` cycles, and the runner's step count."""
    ref_trap, ref_int = cycles.exact(law, alpha, period, count)
    s = cycles.mission(law, alpha, period, count * period)
    return relative(s.trapping_end, ref_trap), relative(s.interface_end, ref_int), s.steps


def relative(got: float, want: float) -> float:
    """|got − want|/|want|; against a zero reference, 0 when equal and infinite otherwise."""
    if want == 0:
        return 0.0 if got == 0 else math.inf
    return abs(got - want) / abs(want)


def loglog_slope(A: float, name: str, t0: float = 1.0, t1: float = 3e8, points: int = 60) -> float:
    """Least-squares slope of log(DC interface shift) against log(t) over [t0, t1]."""
    law = Law(v_sat=0.0, tau_c=1.0, tau_e=1.0, A=A, n=exponents.exponent(name), R0=0.0, m=0.0, tau_rec=1.0)
    t = np.geomspace(t0, t1, points)
    v = np.array([cycles.dc(law, float(x))[1] for x in t])
    return float(np.polyfit(np.log(t), np.log(v), 1)[0])


def arrhenius_ratio(Ea: float, T1: float, T2: float) -> float:
    """A(T1)/A(T2) from the product's factor (T_ref cancels)."""
    return arrhenius.factor(Ea, T1, 300.0) / arrhenius.factor(Ea, T2, 300.0)


def bounds(samples: list, dc, first_stress_end: float) -> dict:
    """Over (t, trapping, interface) samples: the least total shift, the largest excess of the total
    over dc(t) (≤ 0 when the run stays under DC), and that excess after first_stress_end."""
    if not samples:
        raise ValueError("no samples to bound")
    least, over, after = math.inf, -math.inf, -math.inf
    for t, v_trap, v_int in samples:
        total = v_trap + v_int
        excess = total - sum(dc(t))
        least, over = min(least, total), max(over, excess)
        if t > first_stress_end:
            after = max(after, excess)
    if after == -math.inf:
        raise ValueError(f"no sample after the first stress phase (t > {first_stress_end} s)")
    return {"samples": len(samples), "least": least, "over_dc": over, "over_dc_after_first_stress": after}


def cyclic_bounds(law: Law, alpha: float, period: float, age: float) -> dict:
    """bounds() of every sampled time of a cyclic run against DC, with its handed-on peak and the
    DC total at the peak's time."""
    samples: list = []
    s = cycles.mission(law, alpha, period, age, samples=samples)
    b = bounds(samples, lambda t: cycles.dc(law, t), alpha * period * (1 + 1e-12))
    return {**b, "peak": s.peak, "dc": sum(cycles.dc(law, s.t_peak)), "steps": s.steps}


def cyclic_slope(law: Law, alpha: float, period: float, t0: float, t1: float) -> float:
    """Log–log slope of the cyclic interface term (end of stress) between missions of t0 and t1."""
    v0 = cycles.mission(law, alpha, period, t0).interface_peak
    v1 = cycles.mission(law, alpha, period, t1).interface_peak
    return math.log(v1 / v0) / math.log(t1 / t0)


def period_table(law: Law, alpha: float, age: float, periods=(1.0, 10.0, 100.0, 1e3, 1e4)) -> list[cycles.Shift]:
    return [cycles.mission(law, alpha, p, age) for p in periods]
