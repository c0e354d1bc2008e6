"""The general integrator: a rate that may vary with time, by scipy's solve_ivp (Radau).

Used where no phase has a closed form, and as the reference the exact phase steps are checked
against. `breaks` are times where the rate jumps (phase boundaries); each interval between them is
integrated on its own so that no step straddles a jump.
"""
from __future__ import annotations

from typing import Callable

import numpy as np
from scipy.integrate import solve_ivp

RTOL = 1e-10


def integrate(rate: Callable[[float, float], float], t_span: tuple[float, float], y0: float,
              breaks: list[float] | tuple = (), atol: float = 1e-16,
              t_eval: list[float] | None = None) -> tuple[np.ndarray, np.ndarray]:
    """y(t) of dy/dt = rate(t, y) from y(t_span[0]) = y0: the times (breaks within the span and
    t_eval, else the span's end) and y at them."""
    t0, t1 = t_span
    if not t1 > t0:
        raise ValueError(f"an empty or reversed time span {t_span}")
    edges = sorted({t0, t1, *[b for b in breaks if t0 < b < t1]})
    wanted = sorted(set(t_eval or []) | set(edges[1:]))
    ts, ys, y = [], [], float(y0)
    for a, b in zip(edges[:-1], edges[1:]):
        inside = [t for t in wanted if a < t <= b]
        sol = solve_ivp(lambda t, v: [rate(t, v[0])], (a, b), [y], method="Radau", rtol=RTOL,
                        atol=atol, t_eval=inside, dense_output=False)
        if sol.status != 0:
            raise RuntimeError(f"solve_ivp failed on [{a}, {b}] s: {sol.message}")
        ts.extend(sol.t)
        ys.extend(sol.y[0])
        y = float(sol.y[0][-1])
    return np.array(ts), np.array(ys)
