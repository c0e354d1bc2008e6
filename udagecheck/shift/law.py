"""One transistor's shift law at the mission temperature, in SI units, from a mission profile: NBTI
on a pMOS or PBTI on an nMOS."""
from __future__ import annotations

from dataclasses import dataclass

from . import arrhenius, exponents

Q = 1.602176634e-19          # C, elementary charge (exact in the SI)
EPSILON_0 = 8.8541878128e-12  # F/m (CODATA 2018)


@dataclass(frozen=True)
class Law:
    v_sat: float    # V: q·Ntrap0/Cox, the trapping shift at saturation
    tau_c: float    # s: hole capture time
    tau_e: float    # s: hole emission time
    A: float        # V: interface-state shift after 1 s of DC stress at the mission temperature
    n: float        # time exponent
    R0: float       # recovery rate coefficient at 1 s of accumulated stress
    m: float        # its fall with accumulated stress time
    tau_rec: float  # s: recovery time constant

    def __post_init__(self):
        for name in ("tau_c", "tau_e", "tau_rec", "n"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive ({getattr(self, name)})")
        for name in ("v_sat", "A", "R0", "m"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"{name} must not be negative ({getattr(self, name)})")


def cox(toxe: float, epsrox: float) -> float:
    """Gate-oxide capacitance per area, F/m², from the device model's toxe and epsrox."""
    return EPSILON_0 * epsrox / toxe


def from_profile(profile, temperature: float | None = None, mechanism: str = "nbti") -> Law:
    """The law of a mission profile (udagecheck.profile.Profile) at its temperature, or another (K):
    NBTI on a pMOS ('nbti') or PBTI on an nMOS ('pbti'), each with Cox from its own oxide table."""
    T = profile.temperature if temperature is None else temperature
    c = profile.mechanism(mechanism)
    return Law(
        v_sat=Q * c.Ntrap0 / cox(c.toxe, c.epsrox),
        tau_c=c.tau_c,
        tau_e=c.tau_e,
        A=c.A_ref * arrhenius.factor(c.Ea, T, c.T_ref),
        n=exponents.exponent(c.exponent),
        R0=c.R0,
        m=c.m,
        tau_rec=c.tau_rec,
    )
