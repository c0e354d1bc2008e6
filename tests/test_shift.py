"""The shift model's laws, its limits, the handed-on value (design review R1), and its figures
against closed forms written out in the tests."""
import dataclasses
import math
from pathlib import Path

import pytest

from udagecheck import profile
from udagecheck.shift import arrhenius, cycles, exponents, interface, law as law_mod, trapping
from udagecheck.cli import main

PROFILE = "profiles/automotive_125C_10y.toml"


@pytest.fixture(scope="module")
def prof():
    return profile.load(PROFILE)


@pytest.fixture(scope="module")
def law(prof):
    return law_mod.from_profile(prof)


# Closed-form values of the shipped profile, from its written numbers.
COX = 8.8541878128e-12 * 3.9 / 4.23e-9                      # F/m²
V_SAT = 1.602176634e-19 * 5.1e10 * 1e4 / COX                 # V
A_125 = 0.58e-3 * math.exp(0.1 / 8.617333262e-5 * (1 / 298.15 - 1 / 398.15))  # V at 1 s, 125 °C
TEN_YEARS = 10 * 365.25 * 86400


def test_law_from_the_profile_equals_the_closed_form(law):
    assert law.v_sat == pytest.approx(V_SAT, rel=1e-12)
    assert law.v_sat == pytest.approx(10.01e-3, rel=1e-3)
    assert law.A == pytest.approx(A_125, rel=1e-12)
    assert law.n == 1 / 6
    assert (law.tau_c, law.tau_e, law.R0, law.m, law.tau_rec) == (1.0, 10.0, 0.1, 0.05, 1.0)


def test_dc_at_ten_years_equals_the_closed_form(law):
    trap, itf = cycles.dc(law, TEN_YEARS)
    assert trap == pytest.approx(V_SAT, rel=1e-12)           # saturated long before
    assert itf == pytest.approx(A_125 * TEN_YEARS ** (1 / 6), rel=1e-12)
    assert itf == pytest.approx(40.2e-3, rel=2e-3)


def test_two_cycles_equal_the_closed_form(law):
    # Interface at the profile's period, trapping at P = 1 s where it does not saturate.
    s = cycles.mission(law, 0.5, 1000.0, 2000.0)
    share1 = 0.1 * 500 ** -0.05 * math.log(1 + 500 / 1)
    peak1 = A_125 * 500 ** (1 / 6)
    end1 = peak1 * (1 - share1)
    t_eq1 = 500 * (1 - share1) ** 6
    peak2 = A_125 * (t_eq1 + 500) ** (1 / 6)
    share2 = 0.1 * 1000 ** -0.05 * math.log(1 + 500 / 1)
    assert s.interface_peak == pytest.approx(peak2, rel=1e-12)
    assert s.interface_end == pytest.approx(peak2 - (peak2 - end1) * share2, rel=1e-12)
    assert (s.t_peak, s.t_end) == (1500.0, 2000.0)

    s = cycles.mission(law, 0.5, 1.0, 2.0)
    p1 = V_SAT * (1 - math.exp(-0.5))
    e1 = p1 * math.exp(-0.05)
    p2 = V_SAT + (e1 - V_SAT) * math.exp(-0.5)
    assert s.trapping_peak == pytest.approx(p2, rel=1e-12)
    assert s.trapping_end == pytest.approx(p2 * math.exp(-0.05), rel=1e-12)


def test_a_shorter_duty_is_less_shift_in_both_orders(law):
    lo = cycles.mission(law, 0.2, 1000.0, 1e6)
    hi = cycles.mission(law, 0.8, 1000.0, 1e6)
    assert lo.peak < hi.peak and lo.interface_end < hi.interface_end
    assert cycles.mission(law, 0.8, 1000.0, 1e6).peak > cycles.mission(law, 0.2, 1000.0, 1e6).peak


def test_r1_handed_on_is_the_last_cycles_maximum(law):
    """R1: at the profile's period the last recovery lasts 500 s, fifty emission times."""
    samples = []
    s = cycles.mission(law, 0.5, 1000.0, TEN_YEARS, samples=samples, per_phase=50)
    last = [a + b for t, a, b in samples if t > s.t_end - 1000.0]
    assert len(last) >= 100                                   # 50 points a phase, and the block's end
    assert s.peak == pytest.approx(max(last), rel=1e-14)
    # The closed-form trapping peak of the periodic steady state: v_sat·(1 − a_s)/(1 − a_r·a_s).
    a_s, a_r = math.exp(-500 / 1), math.exp(-500 / 10)
    trap_peak = V_SAT * (1 - a_s) / (1 - a_r * a_s)
    assert s.trapping_peak == pytest.approx(trap_peak, rel=1e-12)
    assert s.trapping_end == pytest.approx(trap_peak * a_r, rel=1e-12)
    # The handed-on value exceeds the end of recovery by the trapping peak (less its e^-50 left)
    # and by the interface part recovered in the last phase.
    assert s.peak - s.end >= (trap_peak - trap_peak * a_r) * (1 - 1e-12)
    assert s.peak - s.end - (s.trapping_peak - s.trapping_end) == pytest.approx(
        s.interface_peak - s.interface_end, abs=1e-18)
    assert s.interface_peak > s.interface_end
    assert s.peak - s.end > 0.99 * 10.0e-3


def test_trapping_peak_at_a_short_period_in_closed_form(law):
    s = cycles.mission(law, 0.5, 1.0, TEN_YEARS)
    a_s, a_r = math.exp(-0.5), math.exp(-0.05)
    assert s.trapping_peak == pytest.approx(V_SAT * (1 - a_s) / (1 - a_r * a_s), rel=1e-9)


# ---------------------------------------------------------------- a last, partial period

YEAR = 365.25 * 86400


def stepped(law, alpha, period, age):
    """(peak, end, t_peak, t_end) stepped phase by phase to `age`, the last period cut short,
    with the interface written out from interface.py's formulas: stress continues A·t^n from the
    equivalent time of the shift, recovery gives back R0·t_s^(−m)·log(1 + t_r/tau_rec), at most
    all, of the part the stress phase just ended generated. The handed-on peak is the larger of the
    last whole cycle's and the partial period's."""
    t = t_s = trap = v = 0.0
    peaks = []
    while age - t > 1e-9 * period:
        stress = min(alpha * period, age - t)
        recovery = min((1 - alpha) * period, age - t - stress)
        v0, t_s, t = v, t_s + stress, t + stress
        v = law.A * ((v0 / law.A) ** (1 / law.n) + stress) ** law.n
        trap = trapping.stress(trap, stress, law.v_sat, law.tau_c)
        peaks.append((trap + v, t))
        if recovery > 0 and t_s > 0:
            v -= (v - v0) * min(1.0, law.R0 * t_s ** -law.m * math.log1p(recovery / law.tau_rec))
        trap, t = trapping.recover(trap, recovery, law.tau_e), t + recovery
    peak, t_peak = max(peaks[-2:])
    return peak, trap + v, t_peak, t


# The 7 s cases: listed miss. Past EXACT_CYCLES the blocks' own error at 12342 whole cycles
# (3.8e-6 against cycles.exact at alpha 0.5) comes before the partial period's; the figures
# measured are in doc/design_review.rst (W1).
BLOCKS_MISS = pytest.mark.xfail(strict=True, reason="listed miss W1: the block method's error at "
                                "12342 cycles, 3.6e-6 relative, is past 1e-6")


@pytest.mark.parametrize("alpha, period, age", [
    (0.5, 2 * YEAR, 3 * YEAR),          # the partial period is a whole stress phase, no recovery
    (0.3, 2 * YEAR, 3 * YEAR),          # stress, then a recovery cut short
    (0.8, 2 * YEAR, 3 * YEAR),          # r < alpha·P: stress only, cut short; the last whole peak is larger
    (0.5, 87.0, 86400.0),               # 993 cycles stepped exactly and 9 s
    pytest.param(0.5, 7.0, 86400.0, marks=BLOCKS_MISS),     # 12342 cycles and 6 s
    pytest.param(0.3, 7.0, 86400.0, marks=BLOCKS_MISS),
])
def test_a_partial_period_equals_stepping(law, alpha, period, age):
    s = cycles.mission(law, alpha, period, age)
    want = stepped(law, alpha, period, age)
    print(f"alpha {alpha}, P {period:g} s, age {age:g} s: peak {s.peak * 1e3:.6f} mV at {s.t_peak:.7g} s, "
          f"end {s.end * 1e3:.6f} mV; stepped {want[0] * 1e3:.6f} mV at {want[2]:.7g} s, {want[1] * 1e3:.6f} mV")
    assert s.cycles == age // period and s.remainder == pytest.approx(age % period, rel=1e-12)
    assert s.t_end == age
    assert (s.peak, s.end, s.t_peak, s.t_end) == pytest.approx(want, rel=1e-6)


def test_a_short_remainder_hands_on_the_last_whole_cycles_peak(law):
    """10 years and 1 s: the partial period's 1 s of stress peaks lower than the last whole cycle,
    whose peak is handed on; the end is at the mission age."""
    whole = cycles.mission(law, 0.5, 1000.0, TEN_YEARS)
    s = cycles.mission(law, 0.5, 1000.0, TEN_YEARS + 1.0)
    print(f"10 years: {whole.peak * 1e3:.4f} mV; and 1 s: {s.peak * 1e3:.4f} mV at {s.t_peak:.10g} s")
    assert (s.peak, s.t_peak) == (whole.peak, whole.t_peak)
    assert s.t_end == TEN_YEARS + 1.0 and s.end > whole.end


def test_whole_periods_unchanged(law):
    # Recorded from the code before partial periods (whole cycles floored), full precision.
    s = cycles.mission(law, 0.5, 1000.0, TEN_YEARS)
    assert (s.peak, s.end) == (0.044132624063420535, 0.03412322846501323)
    assert (s.cycles, s.remainder, s.t_peak, s.t_end) == (315576, 0.0, 315575500.0, 315576000.0)


def test_a_mission_shorter_than_one_period(law):
    s = cycles.mission(law, 0.5, 1000.0, 999.0)
    assert (s.cycles, s.remainder, s.t_peak, s.t_end) == (0, 999.0, 500.0, 999.0)
    assert (s.peak, s.end) == pytest.approx(stepped(law, 0.5, 1000.0, 999.0)[:2], rel=1e-12)
    s = cycles.mission(law, 0.5, 1000.0, 300.0)           # inside the first stress phase: DC
    assert s.peak == s.end == sum(cycles.dc(law, 300.0))


def test_a_remainder_under_1e_9_of_a_cycle_is_rounding(law):
    for ratio, n, whole in ((1 + 0.9e-9, 1, True), (1 - 0.9e-9, 1, True),
                            (1 + 1.1e-9, 1, False), (1 - 1.1e-9, 0, False)):
        s = cycles.mission(law, 0.5, 1000.0, 1000.0 * ratio)
        assert s.cycles == n and (s.remainder == 0.0) == whole
        assert s.t_end == (1000.0 if whole else 1000.0 * ratio)


# ---------------------------------------------------------------- limits

def test_alpha_limits(law):
    for alpha in (-0.001, 1.001):
        with pytest.raises(ValueError, match="alpha"):
            cycles.mission(law, alpha, 1000.0, 1e5)
    assert cycles.mission(law, 0.0, 1000.0, 1e5).peak == 0.0
    dc = sum(cycles.dc(law, 1e5))
    assert cycles.mission(law, 1.0, 1000.0, 1e5).peak == pytest.approx(dc, rel=1e-12)


def test_a_step_count_just_past_the_cap_is_refused(law):
    need = cycles.mission(law, 0.5, 1000.0, TEN_YEARS).steps
    assert need > cycles.EXACT_CYCLES
    assert cycles.mission(law, 0.5, 1000.0, TEN_YEARS, max_steps=need).steps == need
    with pytest.raises(ValueError, match=rf"{need} steps exceed the cap of {need - 1} "
                                         r"\(age 315576000.0 s, period 1000.0 s"):
        cycles.mission(law, 0.5, 1000.0, TEN_YEARS, max_steps=need - 1)


def test_a_mission_past_the_default_cap_is_refused(law):
    strong = dataclasses.replace(law, R0=3.0)      # most of each phase recovers: short blocks
    with pytest.raises(ValueError, match=r"10001 steps exceed the cap of 10000 \(age .* period 1.0 s"):
        cycles.mission(strong, 0.1, 1.0, TEN_YEARS)


def test_negative_time_or_period_refused(law):
    for age, period in ((-1.0, 1.0), (1e5, -1.0), (0.0, 1.0), (1e5, 0.0), (math.nan, 1.0),
                        (math.inf, 1.0), (1e5, math.inf)):
        with pytest.raises(ValueError):
            cycles.mission(law, 0.5, period, age)
    with pytest.raises(ValueError, match="negative time"):
        cycles.dc(law, -1.0)


def test_whole_cycles_rounding_just_inside_and_just_past():
    assert cycles.whole_cycles(3.0 * (1 - 0.5e-9), 1.0) == 3
    assert cycles.whole_cycles(3.0 * (1 - 2e-9), 1.0) == 2
    assert cycles.whole_cycles(TEN_YEARS, 1e4) == 31557


def test_unknown_exponent_name_refused():
    with pytest.raises(ValueError, match="unknown exponent name 'h3_diffusion'"):
        exponents.exponent("h3_diffusion")
    assert [exponents.exponent(n) for n in ("h_diffusion", "h2_diffusion", "h_drift", "h2_drift")] == \
        [1 / 4, 1 / 6, 1 / 2, 1 / 3]


def test_law_refuses_bad_coefficients(law):
    for field, value in (("tau_c", 0.0), ("tau_e", -1.0), ("n", 0.0), ("A", -1e-3), ("R0", -0.1)):
        with pytest.raises(ValueError, match=field):
            dataclasses.replace(law, **{field: value})


def test_arrhenius_refuses_kelvin_at_or_below_zero():
    with pytest.raises(ValueError):
        arrhenius.factor(0.1, 0.0, 300.0)
    with pytest.raises(ValueError):
        arrhenius.factor(-0.1, 400.0, 300.0)
    assert arrhenius.factor(0.1, 300.0, 300.0) == 1.0


def test_recovered_share_is_floored(law):
    # R_rec·log(1 + t_r/tau_rec) past 1 gives the whole part back and no more.
    assert interface.recovered_share(1e9, 1.0, 0.5, 0.0, 1.0) == 1.0
    assert interface.recover(5e-3, 2e-3, 1e9, 1.0, 0.5, 0.0, 1.0) == pytest.approx(3e-3)
    just_under = math.expm1(1 / 0.5 * (1 - 1e-9))            # share 1 − 1e-9
    assert interface.recovered_share(just_under, 1.0, 0.5, 0.0, 1.0) < 1.0
    assert interface.recovered_share(0.0, 1.0, 0.5, 0.0, 1.0) == 0.0


def test_trapping_closed_form_against_stepping(law):
    v = 0.0
    for _ in range(7):
        v = trapping.recover(trapping.stress(v, 0.3, law.v_sat, law.tau_c), 0.7, law.tau_e)
    assert trapping.after_cycles(0.0, 7, 0.3, 0.7, law.v_sat, law.tau_c, law.tau_e) == pytest.approx(v, rel=1e-13)
    with pytest.raises(ValueError):
        trapping.after_cycles(0.0, -1, 0.3, 0.7, law.v_sat, law.tau_c, law.tau_e)


# ---------------------------------------------------------------- command line

def test_cli_prints_both_components_and_the_total(law, capsys):
    assert main(["shift", PROFILE, "--alpha", "0.5"]) == 0
    out = capsys.readouterr().out
    s = cycles.mission(law, 0.5, 1000.0, TEN_YEARS)
    lines = out.splitlines()
    assert "315576 cycles" in lines[0]
    stress, recovery = lines[2], lines[3]
    assert stress.startswith("end of stress (handed on)") and recovery.startswith("end of recovery")
    for line, values in ((stress, (s.trapping_peak, s.interface_peak, s.peak)),
                         (recovery, (s.trapping_end, s.interface_end, s.end))):
        assert [f"{v * 1e3:.3f}" for v in values] == line.split()[-6::2]


def test_cli_prints_the_mission_age_after_a_partial_period(law, tmp_path, capsys):
    (tmp_path / "base.toml").write_bytes(Path(PROFILE).read_bytes())
    (tmp_path / "partial.toml").write_text(
        'base = "base.toml"\n'
        '[mission.age]\nvalue = 3\nunit = "year"\nsource = "test: 1.5 periods"\n'
        '[mission.period]\nvalue = 2\nunit = "year"\nsource = "test"\n')
    assert main(["shift", str(tmp_path / "partial.toml"), "--alpha", "0.3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    s = cycles.mission(law, 0.3, 2 * YEAR, 3 * YEAR)
    assert ", 1 cycle and a partial period of 3.156e+07 s, " in lines[0]
    assert lines[2].startswith(f"end of stress (handed on), t = {2.6 * YEAR:.7g} s ")
    assert lines[3].startswith(f"end of recovery, t = {3 * YEAR:.7g} s ")
    assert [f"{v * 1e3:.3f}" for v in (s.trapping_end, s.interface_end, s.end)] == lines[3].split()[-6::2]


def test_cli_refuses_bad_input(tmp_path, capsys):
    assert main(["shift", PROFILE, "--alpha", "1.001"]) == 1
    assert "alpha" in capsys.readouterr().err
    assert main(["shift", str(tmp_path / "nokit.toml"), "--alpha", "0.5"]) == 1
    assert "no such file" in capsys.readouterr().err
    (tmp_path / "garbled.toml").write_text("[mission\nage = ")
    assert main(["shift", str(tmp_path / "garbled.toml"), "--alpha", "0.5"]) == 1


def test_cli_prints_the_pbti_shift_and_refuses_a_profile_without_it(capsys):
    """The nMOS's law: trapping at saturation q·Ntrap0/Cox with the nMOS's oxide, in a hand calculation:
    1.602176634e-19 C · 1e14 m^-2 · 4.148e-9 m / (8.8541878128e-12 F/m · 3.9) = 1.9246 mV."""
    assert main(["shift", PROFILE, "--alpha", "1", "--mechanism", "pbti"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert ", PBTI, alpha 1, " in lines[0]
    hand = 1.602176634e-19 * 1e14 * 4.148e-9 / (8.8541878128e-12 * 3.9)
    assert f"{hand * 1e3:.3f} mV" == " ".join(lines[2].split()[-6:-4])
    no_pbti = Path(__file__).parent / "cases" / "profiles" / "no_pbti.toml"
    assert main(["shift", str(no_pbti), "--alpha", "0.5", "--mechanism", "pbti"]) == 1
    err = capsys.readouterr().err
    assert "PBTI: none in the profile" in err and err.count("\n") == 1
