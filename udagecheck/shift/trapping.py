"""Hole trapping in pre-existing interface traps, in volts of threshold shift.

"Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress Conditions" (2014),
sec. II: the balance equation (1) dn/dt = k·(Ntrap0 − n), k = 1/tau_c, solved in (2); the shift
q·n/Cox of (4); recovery (5) n(t) = n0·exp(−t/tau_e). Both phases are applied exactly, and one
stress-then-recovery cycle is the affine map v' = a·v + b, so N cycles have a closed form.
Here v = q·n/Cox and v_sat = q·Ntrap0/Cox.
"""
from __future__ import annotations

import math


def stress(v: float, t: float, v_sat: float, tau_c: float) -> float:
    """Shift after t seconds of stress from v (eq. (2) started at v)."""
    return v_sat + (v - v_sat) * math.exp(-t / tau_c)


def recover(v: float, t: float, tau_e: float) -> float:
    """Shift after t seconds of recovery from v (eq. (5))."""
    return v * math.exp(-t / tau_e)


def rate(v: float, stressed: bool, v_sat: float, tau_c: float, tau_e: float) -> float:
    """dv/dt of the balance equation (1) under stress, of (5) in recovery."""
    return (v_sat - v) / tau_c if stressed else -v / tau_e


def cycle_map(t_stress: float, t_recovery: float, v_sat: float, tau_c: float,
              tau_e: float) -> tuple[float, float]:
    """(a, b) with v' = a·v + b over one cycle: t_stress of stress, then t_recovery of recovery."""
    a_s = math.exp(-t_stress / tau_c)
    a_r = math.exp(-t_recovery / tau_e)
    return a_r * a_s, a_r * v_sat * -math.expm1(-t_stress / tau_c)


def after_cycles(v0: float, cycles: int, t_stress: float, t_recovery: float, v_sat: float,
                 tau_c: float, tau_e: float) -> float:
    """v after `cycles` whole cycles from v0: a^N·v0 + b·(1 − a^N)/(1 − a), in closed form."""
    if cycles < 0:
        raise ValueError(f"a negative cycle count ({cycles})")
    a, b = cycle_map(t_stress, t_recovery, v_sat, tau_c, tau_e)
    log_a = -t_stress / tau_c - t_recovery / tau_e
    if log_a == 0.0:                      # no time passes: nothing changes
        return v0
    aN = math.exp(cycles * log_a)
    return aN * v0 + b * math.expm1(cycles * log_a) / math.expm1(log_a)
