"""A pMOS's shift at mission age under cyclic stress

The mission is age = N·P + r: N whole cycles of duty alpha and period P, then r. Each cycle is alpha·P of stress, then (1 − alpha)·P of recovery. After the N whole cycles a
remainder 0 < r < P runs as a last, partial period: stress for min(alpha·P, r), then recovery for
what is left of r. An age/P within 1e-9·age/P of a whole number is rounding and leaves no remainder
(about one period: a remainder under 1e-9 of a cycle). Trapping is applied in closed form
over any number of cycles (trapping.after_cycles). The interface term is stepped on its state t_eq:
the first EXACT_CYCLES cycles one by one, then in blocks of cycles. A block of L cycles adds L times
the per-cycle increment of t_eq, taken as the mean of that increment at the block's two ends
(trapezoid). A block whose two ends differ by BLOCK_CHANGE relative or more is retried at half
length; the next block is twice as long while they differ by less than half of it. Every cycle and
every block tried is a step; more than MAX_STEPS is refused with the count, the age and the period.

Why t_eq, the trapezoid and BLOCK_CHANGE = 3e-3, where a bound of 1e-4 on the per-cycle increment
was first drafted: t_eq grows nearly linearly with the cycle count, its per-cycle increment
changing only as R_rec falls, so the trapezoid's error is of second order in that change. First-order
blocks of the shift itself under a 1e-4 bound would take about (1 − n)·ln(N/10^3)/10^-4 ≈ 10^5
blocks at P = 1 s over 10 years, ten times the cap; on t_eq a 1e-4 bound still leaves a strongly
recovering law past the cap, which 3e-3 brings inside it (tests/test_shift_proofs.py). The blocks
meet exact stepping at 10^5 cycles far inside the 1e-3 bar (reports/shift.md, proof 1).

The shift handed on is the largest of the last cycle, at the end of its stress phase; the value at
the end of its recovery phase, the mission's age, is reported beside it (design review R1). With a
remainder, the larger of the last whole cycle's peak and the partial period's is handed on: a
short partial period stresses too briefly to reach the peak before it, and the handed-on value
then stays continuous in the mission's age.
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
    cycles: int             # whole cycles
    remainder: float        # s: the last, partial period after them (0.0 for whole cycles)
    steps: int
    t_peak: float           # s: end of the last stress phase
    t_end: float            # s: end of the last recovery phase, the mission's age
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
    """N = age/P, whole cycles (cycles_and_remainder); 0 for a mission shorter than one period."""
    return cycles_and_remainder(age, period)[0]


def cycles_and_remainder(age: float, period: float) -> tuple[int, float]:
    """(N, r) with age = N·P + r, 0 <= r < P. When age/P lies within 1e-9·age/P of a whole number,
    the difference is rounding: N is that number and r = 0.0. Else N = floor(age/P) and
    r = age − N·P."""
    if not (math.isfinite(age) and math.isfinite(period)):
        raise ValueError(f"age and period must be finite (age {age} s, period {period} s)")
    if age < 0 or period < 0:
        raise ValueError(f"a negative time or period (age {age} s, period {period} s)")
    if age == 0 or period == 0:
        raise ValueError(f"age and period must be positive (age {age} s, period {period} s)")
    ratio = age / period
    if not math.isfinite(ratio):
        raise ValueError(f"age/period overflows (age {age} s, period {period} s)")
    if abs(ratio - round(ratio)) <= 1e-9 * ratio:
        return int(round(ratio)), 0.0
    n = int(math.floor(ratio))
    return n, min(max(age - n * period, 0.0), period)


def check_alpha(alpha: float) -> float:
    if not 0.0 <= alpha <= 1.0:
        raise ValueError(f"duty alpha must lie in [0, 1] (alpha = {alpha})")
    return float(alpha)


def mission(law: Law, alpha: float, period: float, age: float, max_steps: int = MAX_STEPS,
            samples: list | None = None, per_phase: int = 4) -> Shift:
    """The shift after N whole cycles of duty alpha and the partial period of any remainder
    (age = N·P + r). With `samples` (a list), (t, trapping, interface) is appended at
    per_phase points of every phase stepped exactly, the partial period's too, and at the end of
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

    def sample_cycle(k: int, t_eq: float, ts: float = ts, tr: float = tr,
                     t_s: float | None = None) -> None:
        """Cycle k + 1 from t_eq: ts of stress, tr of recovery, t_s of stress accumulated at its
        peak ((k + 1)·ts unless given)."""
        t0, v_trap = k * period, trap_after(k)
        t_s = (k + 1) * ts if t_s is None else t_s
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
                                interface.recover(v_max, v_max - v0, t, t_s, law.R0, law.m,
                                                  law.tau_rec)))

    r = cycles_and_remainder(age, period)[1]
    steps = 0

    def count() -> None:
        nonlocal steps
        steps += 1
        if steps > max_steps:
            raise ValueError(f"{steps} steps exceed the cap of {max_steps} (age {age} s, period "
                             f"{period} s, {N} cycles)")

    def phases(t_eq: float, k: int, stress: float, recovery: float, t_s: float) -> tuple:
        """Cycle k + 1 from t_eq, stress then recovery, exactly: (trapping and interface at the
        end of stress, trapping and interface at the end of recovery, t_eq at the end)."""
        if samples is not None:
            sample_cycle(k, t_eq, stress, recovery, t_s)
        peak, end = interface.cycle(t_eq, stress, recovery, t_s, law.n, law.R0, law.m, law.tau_rec)
        trap_peak = trapping.stress(trap_after(k), stress, law.v_sat, law.tau_c)
        v_start, v_peak = interface.shift(t_eq, law.A, law.n), interface.shift(peak, law.A, law.n)
        return (trap_peak, v_peak, trapping.recover(trap_peak, recovery, law.tau_e),
                interface.recover(v_peak, v_peak - v_start, recovery, t_s, law.R0, law.m, law.tau_rec), end)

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

    # last whole cycle
    last = None
    if N:
        count()
        last = phases(t_eq, N - 1, ts, tr, N * ts)
        t_eq = last[4]
    if r == 0:
        return Shift(alpha, period, N, 0.0, steps, (N - 1) * period + ts, N * period, *last[:4])

    # partial period: its recovery time is min(tr, ...) so that a cycle without recovery has none
    count()
    stress = min(ts, r)
    partial = phases(t_eq, N, stress, min(tr, r - stress), N * ts + stress)
    t_peak = N * period + stress
    if last and last[0] + last[1] > partial[0] + partial[1]:
        return Shift(alpha, period, N, r, steps, (N - 1) * period + ts, age, *last[:2], *partial[2:4])
    return Shift(alpha, period, N, r, steps, t_peak, age, *partial[:4])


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
