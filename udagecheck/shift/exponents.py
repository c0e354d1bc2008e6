"""Time exponents of the interface-state power law, by name.

"NBTI Time Dependence: Stress Phase", sec. 8.3.3: the reaction-diffusion model gives
N_IT ~ t^n with n = 1/4 for H diffusion and 1/6 for H2 diffusion, and 1/2 and 1/3 where the
species drift (H+, H2+) instead of diffusing.
"""
from __future__ import annotations

EXPONENTS = {
    "h_diffusion": 1.0 / 4.0,
    "h2_diffusion": 1.0 / 6.0,
    "h_drift": 1.0 / 2.0,
    "h2_drift": 1.0 / 3.0,
}


def exponent(name: str) -> float:
    try:
        return EXPONENTS[name]
    except KeyError:
        raise ValueError(f"unknown exponent name {name!r}: one of {', '.join(EXPONENTS)}") from None
