import os
import re
from pathlib import Path

import pytest

from udagecheck.profile import ProfileError, load, parse_unit

PROFILES = Path(__file__).resolve().parent.parent / "profiles"
BASE = PROFILES / "automotive_125C_10y.toml"
P09 = PROFILES / "automotive_125C_10y_p09.toml"
MODELS_REL = "sky130A/libs.tech/combined/continuous/models_fet.spice"


def edited(tmp_path, old, new, name="edited.toml"):
    """A copy of the shipped profile with one piece of text replaced."""
    text = BASE.read_text(encoding="utf-8")
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


def refused(path, *words):
    with pytest.raises(ProfileError) as e:
        load(path)
    for w in words:
        assert w in str(e.value), str(e.value)


def test_shipped_profiles_load():
    a, b = load(BASE), load(P09)
    assert a.name == "automotive_125C_10y"
    assert a.age == pytest.approx(3.15576e8)
    assert a.temperature == pytest.approx(398.15)
    assert a.A_ref == pytest.approx(5.8e-4)
    assert a.Ntrap0 == pytest.approx(5.1e14)
    assert (a.stress_condition, a.exponent) == ("gate_low", "h2_diffusion")
    assert a.p("A") == 0.5 and b.p("B1") == 0.9
    assert b.sha256 != a.sha256
    assert b.choices == a.choices
    assert {k: c for k, c in b.coefficients.items() if k != "inputs.default"} == \
        {k: c for k, c in a.coefficients.items() if k != "inputs.default"}
    assert set(b.coefficients) == set(a.coefficients)


def test_oxide_equals_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: it must name the folder holding sky130A"
    path = Path(os.environ["PDK_ROOT"]) / MODELS_REL
    assert path.is_file(), f"not found: $PDK_ROOT/{MODELS_REL}"
    block = re.search(r"^\.model phighvt_model\.1 pmos\n((?:\+.*\n)+)", path.read_text(), re.M)
    assert block, "no .model phighvt_model.1 pmos block"
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", block.group(1)))
    a = load(BASE)
    assert a.toxe == pytest.approx(float(params["toxe"]), rel=1e-12)
    assert a.epsrox == pytest.approx(float(params["epsrox"]), rel=1e-12)


@pytest.mark.parametrize("old, new, words", [
    ("[mission.age]\nvalue  = 10", "[mission.age]\nvalue  = = 10", ["edited.toml"]),
    ("[mission.age]", 'colour = "red"\n[mission.age]', ["colour", "unknown key"]),
    ('[oxide.epsrox]', '[oxide.toxo]\nvalue = 1\nunit = "m"\nsource = "x"\n\n[oxide.epsrox]',
     ["oxide.toxo", "unknown key"]),
    ('unit   = "year"', 'unit   = "year"\nremark = "x"', ["mission.age", "remark"]),
    ('source = "the brief: an automotive mission of 10 years"', "", ["mission.age", "source"]),
    ('source = "the brief: an automotive mission of 10 years"', 'source = " "', ["mission.age", "empty source"]),
    ('value  = 10\nunit   = "year"', 'value  = true\nunit   = "year"', ["mission.age", "not a number"]),
    ('[trapping.tau_c]\nvalue  = 1\nunit   = "s"', '[trapping.tau_c]\nvalue  = 1\nunit   = "furlong"',
     ["trapping.tau_c: unit 'furlong' does not parse"]),
    ('[trapping.tau_c]\nvalue  = 1\nunit   = "s"', '[trapping.tau_c]\nvalue  = 1\nunit   = "V"',
     ["trapping.tau_c", "'V'", "dimension"]),
    ('name   = "h2_diffusion"', 'name   = "h3_diffusion"', ["interface.exponent", "h3_diffusion", "h2_drift"]),
    ('name   = "gate_low"', 'name   = "gate_high"', ["mission.stress_condition", "gate_low_channel_high"]),
    ('[trapping.tau_c]\nvalue  = 1', '[trapping.tau_c]\nvalue  = 0', ["trapping.tau_c", "above 0"]),
    ('[mission.temperature]\nvalue  = 125', '[mission.temperature]\nvalue  = -274', ["mission.temperature", "0 K"]),
    ('[mission.derate_limit]\nvalue  = 0.05', '[mission.derate_limit]\nvalue  = 0', ["mission.derate_limit", "above 0"]),
])
def test_refusals(tmp_path, old, new, words):
    refused(edited(tmp_path, old, new), *words)


def test_missing_key(tmp_path):
    text = BASE.read_text(encoding="utf-8")
    path = tmp_path / "edited.toml"
    path.write_text(re.sub(r"\[interface\.m\]\n(?:.+\n)+", "", text), encoding="utf-8")
    refused(path, "interface.m: missing key")


@pytest.mark.parametrize("p, ok", [(-0.001, False), (0, True), (1, True), (1.001, False)])
def test_input_probability_limits(tmp_path, p, ok):
    path = edited(tmp_path, "value  = 0.5\n", f"value  = {p}\n")
    if ok:
        assert load(path).p("A") == p
    else:
        refused(path, "inputs.default")


def test_pin_rows(tmp_path):
    path = edited(tmp_path, "[trapping.Ntrap0]",
                  '[inputs.pins]\nB1 = { value = 0.25, unit = "1", source = "x" }\n\n[trapping.Ntrap0]')
    a = load(path)
    assert (a.p("B1"), a.p("A")) == (0.25, 0.5)


def test_variant_key_absent_from_base(tmp_path):
    edited(tmp_path, "", "", name="automotive_125C_10y.toml")
    (tmp_path / "v.toml").write_text(
        'base = "automotive_125C_10y.toml"\n[inputs.pins]\nA = { value = 0.9, unit = "1", source = "x" }\n')
    refused(tmp_path / "v.toml", "inputs.pins", "unknown key")
    (tmp_path / "w.toml").write_text(
        'base = "automotive_125C_10y.toml"\n[trapping.tau_x]\nvalue = 1\nunit = "s"\nsource = "x"\n')
    refused(tmp_path / "w.toml", "trapping.tau_x", "unknown key")


def test_variant_of_variant_refused(tmp_path):
    (tmp_path / "v.toml").write_text(f'base = "{P09.name}"\n')
    edited(tmp_path, "", "", name="automotive_125C_10y.toml")
    (tmp_path / P09.name).write_text(P09.read_text(encoding="utf-8"), encoding="utf-8")
    refused(tmp_path / "v.toml", "base", "one level")


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", "absent.toml")
    (tmp_path / "v.toml").write_text('base = "gone.toml"\n')
    refused(tmp_path / "v.toml", "gone.toml")


@pytest.mark.parametrize("text, scale, offset, dims", [
    ("cm^-2", 1e4, 0, {"m": -2}),
    ("mV", 1e-3, 0, {"V": 1}),
    ("ms", 1e-3, 0, {"s": 1}),
    ("m", 1, 0, {"m": 1}),
    ("year", 3.15576e7, 0, {"s": 1}),
    ("degC", 1, 273.15, {"K": 1}),
    ("min", 60, 0, {"s": 1}),
    ("meV", 1e-3, 0, {"eV": 1}),
    ("µs", 1e-6, 0, {"s": 1}),
    ("1", 1, 0, {}),
])
def test_parse_unit(text, scale, offset, dims):
    s, o, d = parse_unit(text)
    assert (s, o, d) == (pytest.approx(scale), offset, dims)


@pytest.mark.parametrize("text", ["furlong", "m^^2", "", "s^x", "degC*s", "xs", "s*", "/s", "kmin"])
def test_garbled_units(text):
    with pytest.raises(ProfileError):
        parse_unit(text)


# --- PBTI ------------------------------------------------------------------------------------

NO_PBTI = Path(__file__).resolve().parent / "cases" / "profiles" / "no_pbti.toml"


def test_shipped_profile_has_pbti_and_the_case_profile_none():
    a, none = load(BASE), load(NO_PBTI)
    print(f"{a.name}: {a.pbti_line()}; {none.name}: {none.pbti_line()}")
    assert a.pbti and not none.pbti
    assert none.pbti_line() == "PBTI: none in the profile."
    n, p = a.mechanism("nbti"), a.mechanism("pbti")
    assert (n.Ntrap0, n.A_ref, n.toxe) == (a.Ntrap0, a.A_ref, a.toxe)
    assert p.Ntrap0 == pytest.approx(1.0e14) and p.A_ref == pytest.approx(5.8e-5)
    assert p.exponent == "h2_diffusion"
    with pytest.raises(ProfileError, match="PBTI: none in the profile"):
        none.mechanism("pbti")
    with pytest.raises(ProfileError, match="mechanism 'hci'"):
        a.mechanism("hci")
    # the variant inherits the base's PBTI tables
    assert load(P09).mechanism("pbti") == p


def test_nmos_oxide_equals_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: it must name the folder holding sky130A"
    path = Path(os.environ["PDK_ROOT"]) / MODELS_REL
    block = re.search(r"^\.model nshort_model\.1 nmos\n((?:\+.*\n)+)", path.read_text(), re.M)
    assert block, "no .model nshort_model.1 nmos block"
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", block.group(1)))
    p = load(BASE).mechanism("pbti")
    print(f"nshort_model.1 toxe {params['toxe']}, epsrox {params['epsrox']}")
    assert p.toxe == pytest.approx(float(params["toxe"]), rel=1e-12)
    assert p.epsrox == pytest.approx(float(params["epsrox"]), rel=1e-12)


def without(text: str, header: str) -> str:
    """The profile text with one [header] table and its lines removed."""
    head, found, rest = text.partition(f"[{header}]\n")
    assert found, header
    tail = rest.split("\n\n", 1)
    return head + (tail[1] if len(tail) > 1 else "")


@pytest.mark.parametrize("table, key", [
    ("pbti.trapping.tau_e", "pbti.trapping.tau_e: missing key"),
    ("pbti.interface.exponent", "pbti.interface.exponent: missing key"),
    ("pbti.oxide.epsrox", "pbti.oxide.epsrox: missing key"),
])
def test_a_partial_pbti_section_is_refused_in_one_line(tmp_path, table, key):
    path = tmp_path / "partial.toml"
    path.write_text(without(BASE.read_text(encoding="utf-8"), table), encoding="utf-8")
    with pytest.raises(ProfileError) as e:
        load(path)
    print(f"without [{table}]: {e.value}")
    assert str(e.value) == key and "\n" not in str(e.value)


def test_a_pbti_section_missing_a_whole_table_is_refused(tmp_path):
    text = BASE.read_text(encoding="utf-8")
    for key in ("pbti.oxide.toxe", "pbti.oxide.epsrox"):
        text = without(text, key)
    path = tmp_path / "partial.toml"
    path.write_text(text, encoding="utf-8")
    refused(path, "pbti.oxide: missing table")


@pytest.mark.parametrize("old, new, words", [
    ('source = "illustrative: the pMOS\'s capture time (trapping.tau_c); replace with your process\'s data"', "",
     ["pbti.trapping.tau_c: no source"]),
    ('[pbti.trapping.tau_e]', '[pbti.trapping.tau_x]\nvalue = 1\nunit = "s"\nsource = "x"\n\n[pbti.trapping.tau_e]',
     ["pbti.trapping.tau_x: unknown key"]),
    ('[pbti.trapping.Ntrap0]', '[pbti.hci.Ntrap0]\nvalue = 1\nunit = "cm^-2"\nsource = "x"\n\n[pbti.trapping.Ntrap0]',
     ["pbti.hci: unknown key"]),
    ('[pbti.interface.A_ref]\nvalue  = 0.058\nunit   = "mV"', '[pbti.interface.A_ref]\nvalue  = 0.058\nunit   = "s"',
     ["pbti.interface.A_ref", "dimension"]),
])
def test_pbti_refusals(tmp_path, old, new, words):
    refused(edited(tmp_path, old, new), *words)
