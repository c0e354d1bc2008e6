"""Temperature activation of the interface-state term.

"NBTI Time Dependence: Stress Phase", sec. 8.2.3, eq. (8.2): dV = A0·exp(−EA/kT)·t^n, so a
prefactor stated at T_ref becomes A(T) = A_ref·exp(−EA/k·(1/T − 1/T_ref)), temperatures in kelvin.
"""
from __future__ import annotations

import math

BOLTZMANN_EV = 8.617333262e-5  # eV/K (CODATA 2018, exact in the SI)


def factor(Ea: float, T: float, T_ref: float) -> float:
    """A(T)/A(T_ref) for activation energy Ea (eV) and temperatures T, T_ref (K)."""
    if T <= 0 or T_ref <= 0:
        raise ValueError(f"temperatures must be above 0 K (T = {T} K, T_ref = {T_ref} K)")
    if Ea < 0:
        raise ValueError(f"activation energy must not be negative (Ea = {Ea} eV)")
    return math.exp(-Ea / BOLTZMANN_EV * (1.0 / T - 1.0 / T_ref))
