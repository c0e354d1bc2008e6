"""The general integrator: dy/dt = rate(t, y), a rate that may vary with time, by scipy's solve_ivp
(Radau, rtol 1e-10). Used where no phase has a closed form, and as the reference the exact phase
steps are checked against (proofs.py); a rate that jumps is integrated one smooth piece per call.
"""
from __future__ import annotations

from typing import Callable

import numpy as np
from scipy.integrate import solve_ivp

RTOL = 1e-10


def integrate(rate: Callable[[float, float], float], t_span: tuple[float, float], y0: float,
              atol: float = 1e-16, t_eval: list[float] | None = None) -> tuple[np.ndarray, np.ndarray]:
    """y at the times t_eval (else at the span's end) from y(t_span[0]) = y0."""
    t0, t1 = t_span
    if not t1 > t0:
        raise ValueError(f"an empty or reversed time span {t_span}")
    wanted = sorted(set(t_eval or []) | {t1})
    if wanted[0] <= t0:
        raise ValueError(f"t_eval must lie inside the span {t_span}")
    sol = solve_ivp(lambda t, v: [rate(t, v[0])], (t0, t1), [float(y0)], method="Radau", rtol=RTOL,
                    atol=atol, t_eval=wanted)
    if sol.status != 0:
        raise RuntimeError(f"solve_ivp failed on [{t0}, {t1}] s: {sol.message}")
    return sol.t, sol.y[0]
