"""Mission profile: a TOML file of coefficients, each with its value, unit and source.

A coefficient is { value, unit, source }, a named choice is { name, source }. A variant file names
base = "<file beside it>" and holds only the coefficients it changes; each replaces the base's whole
coefficient. The merged profile is validated like a plain one. Values are kept in SI
(s, K, V, eV, m, m^-2, 1).

[trapping] and [interface] are NBTI on every pMOS, with [oxide] its gate oxide. [pbti.trapping],
[pbti.interface] and [pbti.oxide], with the same keys, are PBTI on every nMOS: optional as a whole,
and a profile with only part of them is refused naming the first missing key.
"""
from __future__ import annotations

import hashlib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class ProfileError(ValueError):
    pass


# ---------------------------------------------------------------- units

_PREFIX = {"n": 1e-9, "u": 1e-6, "µ": 1e-6, "μ": 1e-6, "m": 1e-3, "c": 1e-2, "k": 1e3, "M": 1e6, "G": 1e9}
_BASE = {"s": (1.0, "s"), "m": (1.0, "m"), "V": (1.0, "V"), "eV": (1.0, "eV"), "K": (1.0, "K")}
_WORD = {"min": 60.0, "h": 3600.0, "day": 86400.0, "year": 365.25 * 86400.0}
_FACTOR = re.compile(r"([A-Za-zµμ]+)(?:\^([+-]?\d+))?")


def _symbol(sym: str) -> tuple[float, str] | None:
    if sym in _WORD:
        return _WORD[sym], "s"
    if sym in _BASE:
        return _BASE[sym]
    if len(sym) > 1 and sym[0] in _PREFIX and sym[1:] in _BASE:
        scale, base = _BASE[sym[1:]]
        return _PREFIX[sym[0]] * scale, base
    return None


def parse_unit(text: str) -> tuple[float, float, dict[str, int]]:
    """(scale, offset, dims): SI value = value*scale + offset; dims maps base unit to exponent."""
    if not isinstance(text, str):
        raise ProfileError(f"unit {text!r} is not a string")
    t = text.strip()
    if t == "1":
        return 1.0, 0.0, {}
    if t == "degC":
        return 1.0, 273.15, {"K": 1}
    parts = re.split(r"([*/])", t)
    scale, dims = 1.0, {}
    for i in range(0, len(parts), 2):
        sign = -1 if i > 0 and parts[i - 1] == "/" else 1
        m = _FACTOR.fullmatch(parts[i].strip())
        sym = _symbol(m.group(1)) if m else None
        if sym is None:
            raise ProfileError(f"unit {text!r} does not parse")
        exp = sign * int(m.group(2) or 1)
        scale *= sym[0] ** exp
        dims[sym[1]] = dims.get(sym[1], 0) + exp
    return scale, 0.0, {k: v for k, v in dims.items() if v}


def _dims_text(dims: dict[str, int]) -> str:
    return "*".join(b if e == 1 else f"{b}^{e}" for b, e in dims.items()) or "1"


# ---------------------------------------------------------------- schema

TIME, LENGTH, AREAL = {"s": 1}, {"m": 1}, {"m": -2}
VOLTAGE, ENERGY, TEMPERATURE, NONE = {"V": 1}, {"eV": 1}, {"K": 1}, {}

_POS, _NONNEG, _PROB = (">", 0.0), (">=", 0.0), ("0..1", None)

# table -> key -> ("coef", dims, range) | ("choice", allowed names)
SCHEMA: dict[str, dict[str, tuple]] = {
    "mission": {
        "age": ("coef", TIME, _POS),
        "temperature": ("coef", TEMPERATURE, _POS),
        "period": ("coef", TIME, _POS),
        "stress_condition": ("choice", ("gate_low", "gate_low_channel_high")),
        "derate_limit": ("coef", NONE, _POS),
    },
    "inputs": {
        "default": ("coef", NONE, _PROB),
    },
    "trapping": {
        "Ntrap0": ("coef", AREAL, _POS),
        "tau_c": ("coef", TIME, _POS),
        "tau_e": ("coef", TIME, _POS),
    },
    "interface": {
        "exponent": ("choice", ("h_diffusion", "h2_diffusion", "h_drift", "h2_drift")),
        "A_ref": ("coef", VOLTAGE, _NONNEG),
        "T_ref": ("coef", TEMPERATURE, _POS),
        "Ea": ("coef", ENERGY, _NONNEG),
        "R0": ("coef", NONE, _NONNEG),
        "m": ("coef", NONE, _NONNEG),
        "tau_rec": ("coef", TIME, _POS),
    },
    "oxide": {
        "toxe": ("coef", LENGTH, _POS),
        "epsrox": ("coef", NONE, _POS),
    },
}
# PBTI on nMOS: the same two components and keys as the pMOS parts, and the nMOS's own oxide for
# its Cox; all present or none.
PBTI = "pbti"
PBTI_SCHEMA = {"trapping": SCHEMA["trapping"], "interface": SCHEMA["interface"], "oxide": SCHEMA["oxide"]}
_PIN_SPEC = ("coef", NONE, _PROB)
_PIN = re.compile(r"[A-Z][A-Z0-9_]*")
_TABLES = set(SCHEMA) | {"inputs.pins", PBTI} | {f"{PBTI}.{t}" for t in PBTI_SCHEMA}


@dataclass(frozen=True)
class Coefficient:
    value: float        # SI
    written: float
    unit: str
    source: str


def _source(key: str, entry: dict) -> str:
    src = entry.get("source")
    if src is None:
        raise ProfileError(f"{key}: no source")
    if not isinstance(src, str) or not src.strip():
        raise ProfileError(f"{key}: empty source")
    return src


def _coefficient(key: str, entry, dims: dict, limit) -> Coefficient:
    if not isinstance(entry, dict):
        raise ProfileError(f"{key}: expected a table {{ value, unit, source }}")
    extra = sorted(set(entry) - {"value", "unit", "source"})
    if extra:
        raise ProfileError(f"{key}: unknown key {extra[0]!r} (a coefficient holds value, unit, source)")
    for field in ("value", "unit"):
        if field not in entry:
            raise ProfileError(f"{key}: no {field}")
    src = _source(key, entry)
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProfileError(f"{key}: value {value!r} is not a number")
    unit = entry["unit"]
    try:
        scale, offset, got = parse_unit(unit)
    except ProfileError as e:
        raise ProfileError(f"{key}: {e}") from None
    if got != dims:
        raise ProfileError(f"{key}: unit {unit!r} has dimension {_dims_text(got)}, expected {_dims_text(dims)}")
    si = value * scale + offset
    if limit == _POS and not si > 0:
        raise ProfileError(f"{key}: value {value} {unit} must be above 0" + (" K" if dims == TEMPERATURE else ""))
    if limit == _NONNEG and not si >= 0:
        raise ProfileError(f"{key}: value {value} {unit} must be >= 0")
    if limit == _PROB and not 0 <= si <= 1:
        raise ProfileError(f"{key}: value {value} must lie in [0, 1]")
    return Coefficient(float(si), float(value), unit, src)


def _choice(key: str, entry, allowed: tuple[str, ...]) -> tuple[str, str]:
    if not isinstance(entry, dict):
        raise ProfileError(f"{key}: expected a table {{ name, source }}")
    extra = sorted(set(entry) - {"name", "source"})
    if extra:
        raise ProfileError(f"{key}: unknown key {extra[0]!r} (a named choice holds name, source)")
    if "name" not in entry:
        raise ProfileError(f"{key}: no name")
    src = _source(key, entry)
    name = entry["name"]
    if name not in allowed:
        raise ProfileError(f"{key}: unknown name {name!r}; allowed: {', '.join(allowed)}")
    return name, src


def _tables(doc: dict, schema: dict, prefix: str, coefficients: dict, choices: dict) -> None:
    """Every table of `schema` from `doc`, each key validated under its name prefix + table.key."""
    for table, keys in schema.items():
        name = f"{prefix}{table}"
        body = doc.get(table)
        if not isinstance(body, dict):
            raise ProfileError(f"{name}: missing table" if body is None else f"{name}: not a table")
        for k in body:
            if k not in keys and not (name == "inputs" and k == "pins"):
                raise ProfileError(f"{name}.{k}: unknown key")
        for k, spec in keys.items():
            key = f"{name}.{k}"
            if k not in body:
                raise ProfileError(f"{key}: missing key")
            if spec[0] == "choice":
                choices[key] = _choice(key, body[k], spec[1])
            else:
                coefficients[key] = _coefficient(key, body[k], spec[1], spec[2])


def _validate(doc: dict) -> tuple[dict[str, Coefficient], dict[str, tuple[str, str]]]:
    coefficients, choices = {}, {}
    for table in doc:
        if table not in SCHEMA and table != PBTI:
            raise ProfileError(f"{table}: unknown key")
    _tables(doc, SCHEMA, "", coefficients, choices)
    if PBTI in doc:
        body = doc[PBTI]
        if not isinstance(body, dict):
            raise ProfileError(f"{PBTI}: not a table")
        for k in body:
            if k not in PBTI_SCHEMA:
                raise ProfileError(f"{PBTI}.{k}: unknown key")
        _tables(body, PBTI_SCHEMA, f"{PBTI}.", coefficients, choices)
    pins = doc["inputs"].get("pins", {})
    if not isinstance(pins, dict):
        raise ProfileError("inputs.pins: not a table")
    for pin, entry in pins.items():
        key = f"inputs.pins.{pin}"
        if not _PIN.fullmatch(pin):
            raise ProfileError(f"{key}: unknown key (not a pin name)")
        coefficients[key] = _coefficient(key, entry, _PIN_SPEC[1], _PIN_SPEC[2])
    return coefficients, choices


# ---------------------------------------------------------------- files

def _read(path: Path) -> tuple[dict, bytes]:
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise ProfileError(f"{path}: no such file") from None
    except OSError as e:
        raise ProfileError(f"{path}: {e.strerror}") from None
    try:
        return tomllib.loads(data.decode("utf-8")), data
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise ProfileError(f"{path}: {e}") from None


def _overlay(base: dict, variant: dict, prefix: str = "") -> dict:
    """Base with each of the variant's keys replaced; a table of the schema is overlaid key by key."""
    merged = dict(base)
    for k, v in variant.items():
        key = f"{prefix}{k}"
        if k not in base:
            raise ProfileError(f"{key}: unknown key (the base has none)")
        if key in _TABLES:
            if not isinstance(v, dict) or not isinstance(base[k], dict):
                raise ProfileError(f"{key}: not a table")
            merged[k] = _overlay(base[k], v, key + ".")
        else:
            merged[k] = v
    return merged


@dataclass(frozen=True)
class Mechanism:
    """The coefficients of one BTI mechanism's two components, SI: NBTI on pMOS or PBTI on nMOS."""
    name: str
    Ntrap0: float
    tau_c: float
    tau_e: float
    exponent: str
    A_ref: float
    T_ref: float
    Ea: float
    R0: float
    m: float
    tau_rec: float
    toxe: float
    epsrox: float


MECHANISMS = {"nbti": "", "pbti": f"{PBTI}."}     # mechanism → prefix of its tables' keys
NO_PBTI = "PBTI: none in the profile"


@dataclass(frozen=True)
class Profile:
    path: Path
    name: str
    sha256: str
    coefficients: dict[str, Coefficient]
    choices: dict[str, tuple[str, str]]

    def _v(self, key: str) -> float:
        return self.coefficients[key].value

    age = property(lambda s: s._v("mission.age"))
    temperature = property(lambda s: s._v("mission.temperature"))
    period = property(lambda s: s._v("mission.period"))
    derate_limit = property(lambda s: s._v("mission.derate_limit"))
    Ntrap0 = property(lambda s: s._v("trapping.Ntrap0"))
    tau_c = property(lambda s: s._v("trapping.tau_c"))
    tau_e = property(lambda s: s._v("trapping.tau_e"))
    A_ref = property(lambda s: s._v("interface.A_ref"))
    T_ref = property(lambda s: s._v("interface.T_ref"))
    Ea = property(lambda s: s._v("interface.Ea"))
    R0 = property(lambda s: s._v("interface.R0"))
    m = property(lambda s: s._v("interface.m"))
    tau_rec = property(lambda s: s._v("interface.tau_rec"))
    toxe = property(lambda s: s._v("oxide.toxe"))
    epsrox = property(lambda s: s._v("oxide.epsrox"))
    stress_condition = property(lambda s: s.choices["mission.stress_condition"][0])
    exponent = property(lambda s: s.choices["interface.exponent"][0])

    @property
    def pbti(self) -> bool:
        """True when the profile ages every nMOS by PBTI ([pbti.trapping] and [pbti.interface])."""
        return f"{PBTI}.trapping.Ntrap0" in self.coefficients

    def mechanism(self, name: str) -> Mechanism:
        """The coefficients of 'nbti' (the pMOS tables) or 'pbti' (the nMOS ones); a profile
        without PBTI has no 'pbti'."""
        if name not in MECHANISMS:
            raise ProfileError(f"mechanism {name!r}: one of {', '.join(MECHANISMS)}")
        if name == "pbti" and not self.pbti:
            raise ProfileError(f"{self.path}: {NO_PBTI}, so it has no PBTI coefficients")
        pre = MECHANISMS[name]
        v = lambda key: self.coefficients[pre + key].value
        return Mechanism(name, v("trapping.Ntrap0"), v("trapping.tau_c"), v("trapping.tau_e"),
                         self.choices[pre + "interface.exponent"][0], v("interface.A_ref"),
                         v("interface.T_ref"), v("interface.Ea"), v("interface.R0"), v("interface.m"),
                         v("interface.tau_rec"), v("oxide.toxe"), v("oxide.epsrox"))

    def pbti_line(self) -> str:
        """What the aged library's comment and every report say of PBTI under this profile."""
        if not self.pbti:
            return NO_PBTI + "."
        return (f"PBTI: every nMOS, by the profile's [{PBTI}.trapping], [{PBTI}.interface] and "
                f"[{PBTI}.oxide] tables.")

    def p(self, pin: str) -> float:
        """Probability of the pin being high: its own row, else inputs.default."""
        c = self.coefficients.get(f"inputs.pins.{pin}") or self.coefficients["inputs.default"]
        return c.value


def load(path: str | Path) -> Profile:
    path = Path(path)
    doc, data = _read(path)
    h = hashlib.sha256(data)
    if "base" in doc:
        base_name = doc.pop("base")
        if not isinstance(base_name, str) or not base_name:
            raise ProfileError(f"{path}: base: expected a file name")
        base_path = path.parent / base_name
        base, base_data = _read(base_path)
        if "base" in base:
            raise ProfileError(f"{path}: base: {base_name} itself has a base (one level only)")
        h.update(base_data)
        doc = _overlay(base, doc)
    coefficients, choices = _validate(doc)
    return Profile(path, path.stem, h.hexdigest(), coefficients, choices)
