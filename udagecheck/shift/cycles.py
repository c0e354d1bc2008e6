"""A pMOS's shift at mission age under cyclic stress: duty alpha, period P, N = age/P cycles.

Each cycle is alpha·P of stress, then (1 − alpha)·P of recovery. Trapping is applied in closed form
over any number of cycles (trapping.after_cycles). The interface term is stepped on its state t_eq:
the first EXACT_CYCLES cycles one by one, then in blocks of cycles. A block of L cycles adds L times
the per-cycle increment of t_eq, taken as the mean of that increment at the block's two ends
(trapezoid). A block whose two ends differ by BLOCK_CHANGE relative or more is retried at half
length; the next block is twice as long while they differ by less than half of it. Every cycle and
every block tried is a step; more than MAX_STEPS is refused with the count, the age and the period.

Why t_eq, the trapezoid and BLOCK_CHANGE = 3e-3, where architecture section 4 names 1e-4 on the
per-cycle increment: t_eq grows nearly linearly with the cycle count, its per-cycle increment
changing only as R_rec falls, so the trapezoid's error is of second order in that change. First-order
blocks of the shift itself under a 1e-4 bound would take about (1 − n)·ln(N/10^3)/10^-4 ≈ 10^5
blocks at P = 1 s over 10 years, ten times the cap; on t_eq a 1e-4 bound still leaves a strongly
recovering law past the cap, which 3e-3 brings inside it (tests/test_shift_proofs.py). The blocks
meet exact stepping at 10^5 cycles far inside the 1e-3 bar (reports/shift.md, proof 1).

The shift handed on is the largest of the last cycle, at the end of its stress phase; the value at
the end of its recovery phase, the mission's age, is reported beside it (design review R1).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from . import interface, trapping
from .law import Law

EXACT_CYCLES = 1000
BLOCK_CHANGE = 3e-3
MAX_STEPS = 10_000


@dataclass(frozen=True)
class Shift:
    alpha: float
    period: float           # s
    cycles: int
    steps: int
    t_peak: float           # s: end of the last stress phase
    t_end: float            # s: end of the last recovery phase (the mission's age, whole cycles)
    trapping_peak: float    # V
    interface_peak: float   # V
    trapping_end: float     # V
    interface_end: float    # V

    @property
    def peak(self) -> float:
        """The shift handed on: the largest of the last cycle."""
        return self.trapping_peak + self.interface_peak

    @property
    def end(self) -> float:
        return self.trapping_end + self.interface_end


def dc(law: Law, t: float) -> tuple[float, float]:
    """(trapping, interface) after t seconds of DC stress."""
    if t < 0:
        raise ValueError(f"a negative time ({t} s)")
    return trapping.stress(0.0, t, law.v_sat, law.tau_c), interface.shift(t, law.A, law.n)


def whole_cycles(age: float, period: float) -> int:
    """N = age/P, whole cycles (a remainder under 1e-9 of a cycle is rounding)."""
    if not (math.isfinite(age) and math.isfinite(period)):
        raise ValueError(f"age and period must be finite (age {age} s, period {period} s)")
    if age < 0 or period < 0:
        raise ValueError(f"a negative time or period (age {age} s, period {period} s)")
    if age == 0 or period == 0:
        raise ValueError(f"age and period must be positive (age {age} s, period {period} s)")
    ratio = age / period
    n = round(ratio) if abs(ratio - round(ratio)) <= 1e-9 * ratio else math.floor(ratio)
    if n < 1:
        raise ValueError(f"the period {period} s is longer than the age {age} s: no whole cycle")
    return int(n)


def check_alpha(alpha: float) -> float:
    if not 0.0 <= alpha <= 1.0:
        raise ValueError(f"duty alpha must lie in [0, 1] (alpha = {alpha})")
    return float(alpha)


def mission(law: Law, alpha: float, period: float, age: float, max_steps: int = MAX_STEPS,
            samples: list | None = None, per_phase: int = 4) -> Shift:
    """The shift after N = age/P cycles of duty alpha. With `samples` (a list), (t, trapping,
    interface) is appended at per_phase points of every phase stepped exactly, and at the end of
    every block and the peak of the cycle after it."""
    alpha = check_alpha(alpha)
    N = whole_cycles(age, period)
    ts, tr = alpha * period, (1.0 - alpha) * period
    tc = (law.tau_c, law.tau_e)

    def trap_after(k: int) -> float:
        return trapping.after_cycles(0.0, k, ts, tr, law.v_sat, *tc)

    def step(t_eq: float, k: int) -> tuple[float, float]:
        """Cycle k + 1 from t_eq, exactly: (t_eq at its peak, t_eq at its end)."""
        return interface.cycle(t_eq, ts, tr, (k + 1) * ts, law.n, law.R0, law.m, law.tau_rec)

    def sample_cycle(k: int, t_eq: float) -> None:
        t0, v_trap = k * period, trap_after(k)
        v0, v_max = interface.shift(t_eq, law.A, law.n), interface.shift(t_eq + ts, law.A, law.n)
        for i in range(1, per_phase + 1):
            if ts > 0:
                t = ts * i / per_phase
                samples.append((t0 + t, trapping.stress(v_trap, t, law.v_sat, law.tau_c),
                                interface.shift(t_eq + t, law.A, law.n)))
        trap_max = trapping.stress(v_trap, ts, law.v_sat, law.tau_c)
        for i in range(1, per_phase + 1):
            if tr > 0:
                t = tr * i / per_phase
                samples.append((t0 + ts + t, trapping.recover(trap_max, t, law.tau_e),
                                interface.recover(v_max, v_max - v0, t, (k + 1) * ts, law.R0, law.m,
                                                  law.tau_rec)))

    steps = 0

    def count() -> None:
        nonlocal steps
        steps += 1
        if steps > max_steps:
            raise ValueError(f"{steps} steps exceed the cap of {max_steps} (age {age} s, period "
                             f"{period} s, {N} cycles)")

    t_eq, k = 0.0, 0
    while k < min(N - 1, EXACT_CYCLES):
        count()
        _, end = step(t_eq, k)
        if samples is not None:
            sample_cycle(k, t_eq)
        t_eq, k = end, k + 1
    L = 2
    while k < N - 1:
        L = min(L, N - 1 - k)
        count()
        d0 = step(t_eq, k)[1] - t_eq
        if L == 1:
            t_eq, k, L = t_eq + d0, k + 1, 2
            continue
        guess = t_eq + L * d0
        d1 = step(guess, k + L)[1] - guess
        change = abs(d1 - d0) / abs(d0) if d0 else (0.0 if d1 == d0 else math.inf)
        if change >= BLOCK_CHANGE:
            L //= 2
            continue
        t_eq, k = t_eq + L * (d0 + d1) / 2.0, k + L
        L = 2 * L if change < BLOCK_CHANGE / 2 else L
        if samples is not None:
            v_trap = trap_after(k)
            samples.append((k * period, v_trap, interface.shift(t_eq, law.A, law.n)))
            samples.append((k * period + ts, trapping.stress(v_trap, ts, law.v_sat, law.tau_c),
                            interface.shift(t_eq + ts, law.A, law.n)))
    count()
    peak, _ = step(t_eq, N - 1)
    if samples is not None:
        sample_cycle(N - 1, t_eq)
    trap_start = trap_after(N - 1)
    trap_peak = trapping.stress(trap_start, ts, law.v_sat, law.tau_c)
    v_start, v_peak = interface.shift(t_eq, law.A, law.n), interface.shift(peak, law.A, law.n)
    return Shift(alpha=alpha, period=period, cycles=N, steps=steps,
                 t_peak=(N - 1) * period + ts, t_end=N * period,
                 trapping_peak=trap_peak, interface_peak=v_peak,
                 trapping_end=trapping.recover(trap_peak, tr, law.tau_e),
                 interface_end=interface.recover(v_peak, v_peak - v_start, tr, N * ts, law.R0,
                                                 law.m, law.tau_rec))


def exact(law: Law, alpha: float, period: float, cycles: int) -> tuple[float, float]:
    """(trapping, interface) at the end of `cycles` cycles stepped one by one, with no cap: the
    reference the blocks are checked against."""
    alpha = check_alpha(alpha)
    ts, tr = alpha * period, (1.0 - alpha) * period
    v, t_eq = 0.0, 0.0
    for k in range(cycles):
        v = trapping.recover(trapping.stress(v, ts, law.v_sat, law.tau_c), tr, law.tau_e)
        t_eq = interface.cycle(t_eq, ts, tr, (k + 1) * ts, law.n, law.R0, law.m, law.tau_rec)[1]
    return v, interface.shift(t_eq, law.A, law.n)
