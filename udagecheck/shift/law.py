"""One pMOS's shift law at the mission temperature, in SI units, from a mission profile."""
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


def from_profile(profile, temperature: float | None = None) -> Law:
    """The law of a mission profile (udagecheck.profile.Profile) at its temperature, or another (K)."""
    T = profile.temperature if temperature is None else temperature
    return Law(
        v_sat=Q * profile.Ntrap0 / cox(profile.toxe, profile.epsrox),
        tau_c=profile.tau_c,
        tau_e=profile.tau_e,
        A=profile.A_ref * arrhenius.factor(profile.Ea, T, profile.T_ref),
        n=exponents.exponent(profile.exponent),
        R0=profile.R0,
        m=profile.m,
        tau_rec=profile.tau_rec,
    )
