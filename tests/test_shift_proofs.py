"""The shift model's three proofs (architecture section 4) and the cyclic slope of design review S1.
Each figure is computed by udagecheck.shift.proofs, which reports/shift.md prints too."""
import dataclasses
import math

import pytest

from udagecheck import profile
from udagecheck.shift import cycles, law as law_mod, proofs

TEN_YEARS = 10 * 365.25 * 86400


@pytest.fixture(scope="module")
def law():
    return law_mod.from_profile(profile.load("profiles/automotive_125C_10y.toml"))


# 1. Integrator, exact phases, blocks.

def test_integrator_matches_the_closed_form():
    assert proofs.integrator_vs_closed_form(k=1.0) < 1e-6
    assert proofs.integrator_vs_closed_form(k=0.02, Ntrap0=5e14) < 1e-6


@pytest.mark.parametrize("alpha, period", [(0.5, 1.0), (0.1, 10.0)])
def test_exact_phases_match_the_integrator_over_50_cycles(law, alpha, period):
    trap, itf = proofs.exact_vs_integrator(law, alpha, period, count=50)
    assert trap < 1e-6 and itf < 1e-6


@pytest.mark.parametrize("alpha", [0.1, 0.5, 0.9])
@pytest.mark.parametrize("period", [1.0, 1000.0])
def test_blocks_match_exact_stepping_at_1e5_cycles(law, alpha, period):
    """R6: blocks against cycle-by-cycle stepping, 10^5 cycles."""
    trap, itf, steps = proofs.blocks_vs_exact(law, alpha, period, 100_000)
    assert trap < 1e-3 and itf < 1e-3
    assert steps < 100_000 / 10


def test_a_strongly_recovering_law_fits_the_cap(law, monkeypatch):
    """The reason for BLOCK_CHANGE = 3e-3: with most of each phase recovered the per-cycle increment
    drifts faster; 3e-3 keeps 10 years inside the cap and exact to 1e-3, 1e-4 does not fit."""
    strong = dataclasses.replace(law, R0=0.3)
    assert cycles.mission(strong, 0.5, 1000.0, TEN_YEARS).steps <= cycles.MAX_STEPS
    trap, itf, _ = proofs.blocks_vs_exact(strong, 0.5, 1000.0, 100_000)
    assert trap < 1e-3 and itf < 1e-3
    monkeypatch.setattr(cycles, "BLOCK_CHANGE", 1e-4)
    with pytest.raises(ValueError, match="exceed the cap"):
        cycles.mission(strong, 0.5, 1000.0, TEN_YEARS)


def test_the_period_table_runs_at_one_second(law):
    """R6: 3.2e8 cycles at P = 1 s within the step cap."""
    s = cycles.mission(law, 0.5, 1.0, TEN_YEARS)
    assert s.cycles == 315_576_000 and s.steps <= cycles.MAX_STEPS
    rows = proofs.period_table(law, 0.5, TEN_YEARS)
    assert [r.period for r in rows] == [1.0, 10.0, 100.0, 1e3, 1e4]


# 2. Exponents and temperature.

@pytest.mark.parametrize("name, n", [("h_diffusion", 1 / 4), ("h2_diffusion", 1 / 6),
                                     ("h_drift", 1 / 2), ("h2_drift", 1 / 3)])
def test_loglog_slope_of_the_dc_interface_term(law, name, n):
    assert abs(proofs.loglog_slope(law.A, name, 1.0, 3e8) - n) < 1e-3


def test_arrhenius_ratio_equals_the_closed_form():
    # Ea = 0.1 eV between 125 °C and 25 °C: exp(0.1/8.617333262e-5·(1/298.15 − 1/398.15)) = 2.6580
    assert proofs.arrhenius_ratio(0.1, 398.15, 298.15) == pytest.approx(2.65796, rel=1e-5)
    assert proofs.arrhenius_ratio(0.1, 298.15, 398.15) == pytest.approx(1 / 2.65796, rel=1e-5)


# 3. Bounded by DC.

@pytest.mark.parametrize("alpha", [0.1, 0.5, 0.9])
@pytest.mark.parametrize("period", [1.0, 1000.0])
def test_a_cyclic_run_stays_within_zero_and_dc(law, alpha, period):
    b = proofs.cyclic_bounds(law, alpha, period, TEN_YEARS)
    assert b["samples"] > 1000
    assert b["least"] >= 0.0
    assert b["over_dc"] <= 0.0
    assert b["over_dc_after_first_stress"] < 0.0          # strictly below DC, recovery on
    assert b["peak"] < b["dc"]


@pytest.mark.parametrize("period", [1.0, 1000.0])
def test_alpha_one_equals_dc(law, period):
    s = cycles.mission(law, 1.0, period, TEN_YEARS)
    trap, itf = cycles.dc(law, TEN_YEARS)
    assert s.trapping_peak == pytest.approx(trap, rel=1e-12)
    assert s.interface_peak == pytest.approx(itf, rel=1e-9)
    assert s.end == s.peak


# S1: the cyclic interface term keeps its power law to 10 years.

def test_cyclic_slope_tends_to_n(law):
    slopes = [proofs.cyclic_slope(law, 0.5, 1000.0, t, 10 * t) for t in (1e4, 1e5, 1e6, 1e7)]
    assert all(a > b for a, b in zip(slopes, slopes[1:]))     # falling towards n
    last = proofs.cyclic_slope(law, 0.5, 1000.0, TEN_YEARS / 10, TEN_YEARS)
    assert abs(last - law.n) < 0.03 * law.n
    # With R_rec constant (m = 0) only the first cycles bend the curve.
    flat = dataclasses.replace(law, m=0.0)
    assert abs(proofs.cyclic_slope(flat, 0.5, 1000.0, TEN_YEARS / 10, TEN_YEARS) - law.n) < 1e-3 * law.n


def test_s1_case_three_hours_and_ten_years_differ():
    """S1's case: alpha 0.5, P = 1000 s, n = 1/6, m = 0, 10 % recovered per cycle. A contraction
    would give the same shift at 3 hours and at 10 years; the power law gives (10 y/3 h)^(1/6)."""
    share = 0.1
    R0 = share / math.log1p(500.0)
    s1 = law_mod.Law(v_sat=0.0, tau_c=1.0, tau_e=1.0, A=1e-3, n=1 / 6, R0=R0, m=0.0, tau_rec=1.0)
    three_h = cycles.mission(s1, 0.5, 1000.0, 3 * 3600.0 + 800).interface_peak   # 11 whole cycles
    ten_y = cycles.mission(s1, 0.5, 1000.0, TEN_YEARS).interface_peak
    assert ten_y / three_h == pytest.approx((TEN_YEARS / 11_000) ** (1 / 6), rel=0.02)
    assert ten_y == pytest.approx(1e-3 * (0.9 * 0.5 * TEN_YEARS) ** (1 / 6), rel=1e-3)


def test_bounds_pick_the_least_and_the_largest_in_both_orders():
    dc = lambda t: (0.0, 1.0)                               # DC total 1 at every time
    a, b = (1.0, 0.2, 0.5), (2.0, 0.1, 0.3)                 # totals 0.7 and 0.4
    for samples in ([a, b], [b, a]):
        got = proofs.bounds(samples, dc, 0.5)
        assert got["least"] == pytest.approx(0.4)
        assert got["over_dc"] == pytest.approx(-0.3)
        assert got["over_dc_after_first_stress"] == pytest.approx(-0.3)
    above = (3.0, 0.6, 0.5)                                  # total 1.1: over DC
    assert proofs.bounds([a, above], dc, 0.5)["over_dc"] == pytest.approx(0.1)
    assert proofs.bounds([above, a], dc, 0.5)["over_dc"] == pytest.approx(0.1)
    assert proofs.bounds([a, b], dc, 1.5)["over_dc_after_first_stress"] == pytest.approx(-0.6)


def test_bounds_fail_on_no_samples():
    with pytest.raises(ValueError, match="no samples"):
        proofs.bounds([], lambda t: (0.0, 1.0), 0.5)
    with pytest.raises(ValueError, match="no sample after"):
        proofs.bounds([(0.5, 0.1, 0.1)], lambda t: (0.0, 1.0), 0.5)


def test_integrator_refuses_an_empty_span_and_follows_a_time_varying_rate():
    from udagecheck.shift.integrate import integrate
    with pytest.raises(ValueError, match="span"):
        integrate(lambda t, y: 1.0, (1.0, 1.0), 0.0)
    with pytest.raises(ValueError, match="inside"):
        integrate(lambda t, y: 1.0, (0.0, 1.0), 0.0, t_eval=[0.0, 0.5])
    # dy/dt = cos(t) from 0: y = sin(t), at a point off any step grid and at the span's end.
    t, y = integrate(lambda t, _y: math.cos(t), (0.0, 3.0), 0.0, atol=1e-14, t_eval=[1.234])
    assert list(t) == [1.234, 3.0]
    assert y == pytest.approx([math.sin(1.234), math.sin(3.0)], rel=1e-8)


def test_relative_difference_against_zero():
    assert proofs.relative(1.1, 1.0) == pytest.approx(0.1)
    assert proofs.relative(0.9, 1.0) == pytest.approx(0.1)
    assert proofs.relative(0.0, 0.0) == 0.0
    assert proofs.relative(1e-30, 0.0) == math.inf
