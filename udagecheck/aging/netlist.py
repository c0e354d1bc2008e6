"""The extracted subckt of a cell: its ports, its transistors and every other element.

A netlist of `signoff extract` (Magic, parasitics "c") holds one `.subckt NAME ports…` … `.ends`;
its transistors are subckt instances of the kit's device models:

    X0 VPWR A a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15

Read as SPICE reads it: a line beginning with '+' continues the one before, '*' begins a comment
line, ';' and a '$' after white space begin an inline comment, case does not matter in keywords.

Inside the subckt:
- an X (or M) line is a transistor `Xn d g s b model key=value…`: its model must be
  sky130_fd_pr__pfet_* (kind 'pfet') or sky130_fd_pr__nfet_* (kind 'nfet'), and it must give w and l
  as numbers. Anything else on an X line (too few or too many nodes, a value-less key, another
  model, e.g. a resistor subckt) is refused: a device the switch-level evaluation cannot model
  must not drop out of it unnoticed;
- every other element line (the parasitic capacitors `Cw0 A B 6.37e-17`, a resistor, a diode) and
  every dot line (.model, .param) is kept as an Element, unread.
Refused with the file and the line: the above, a second `.subckt` before `.ends`, a `.ends` with
no `.subckt`; with the file: no `.subckt` (of the asked name), no `.ends` after it.

Fingers: devices of one kind, model, gate, bulk, unordered source/drain pair, w and l form one
logical transistor. Its name is its lowest device name in natural order (X2 before X10), so it
does not depend on the order of the lines; `fingers` lists its devices in that order.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

PFET = "sky130_fd_pr__pfet_"
NFET = "sky130_fd_pr__nfet_"

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                     re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor line."""
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict = field(hash=False)     # key (lower case) → float, or str if not a number
    kind: str                            # 'pfet' or 'nfet'
    line: int = 0                        # first physical line of the element

    @property
    def w(self) -> float:
        return self.params["w"]

    @property
    def l(self) -> float:
        return self.params["l"]


@dataclass(frozen=True)
class Element:
    """Any other line inside the subckt: an element (C, R, D, …) or a dot line, its fields unread."""
    name: str
    fields: tuple
    line: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple        # Device, in file order
    others: tuple         # Element, in file order
    source: str           # the file it was read from

    @property
    def nets(self) -> list[str]:
        """Every net of the subckt, ports first, then the rest in order of appearance."""
        seen = dict.fromkeys(self.ports)
        for dv in self.devices:
            seen.update(dict.fromkeys((dv.d, dv.g, dv.s, dv.b)))
        return list(seen)


@dataclass(frozen=True)
class Transistor:
    """A logical transistor: its fingers share kind, model, gate, bulk, source/drain pair, w and l."""
    name: str
    kind: str
    model: str
    g: str
    b: str
    pair: tuple           # the unordered source/drain nets, sorted
    w: float
    l: float
    fingers: tuple        # Device, in natural order of their names


def spice_number(text: str) -> float:
    """A SPICE number: 0.15, 1e-6, 0.15u, 1meg (trailing unit letters ignored, as SPICE does)."""
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def natural_key(name: str) -> tuple:
    """X2 before X10: digit runs compare as numbers."""
    return tuple((0, int(t), "") if t.isdigit() else (1, 0, t.lower())
                 for t in re.split(r"(\d+)", name) if t)


def _lines(text: str) -> list[tuple[int, str]]:
    """Logical lines (number of their first physical line, text): comments dropped, '+' joined."""
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r";|(?<=\s)\$", s, maxsplit=1)[0].rstrip()
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"line {n}: a continuation line '+' with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        elif s:
            out.append((n, s))
    return out


def _device(where: str, n: int, text: str) -> Device:
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional, params = [], {}
    for t in tokens:
        if "=" in t:
            key, _, value = t.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}:{n}: '{t}' is not key=value in '{text}'")
            try:
                params[key.lower()] = spice_number(value)
            except ValueError:
                params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}:{n}: '{t}' after the parameters in '{text}'")
        else:
            positional.append(t)
    if len(positional) != 6:
        raise NetlistError(f"{where}:{n}: a transistor is 'Xn d g s b model key=value…'; "
                           f"{len(positional) - 1} fields before the parameters in '{text}'")
    name, d, g, s, b, model = positional
    low = model.lower()
    kind = "pfet" if low.startswith(PFET) else "nfet" if low.startswith(NFET) else None
    if kind is None:
        raise NetlistError(f"{where}:{n}: {name}: model {model} is neither {PFET}* nor {NFET}*")
    for key in ("w", "l"):
        if not isinstance(params.get(key), float):
            raise NetlistError(f"{where}:{n}: {name}: no numeric {key}= in '{text}'")
    return Device(name, d, g, s, b, model, params, kind, n)


def parse_text(text: str, source: str = "<text>", cell: str | None = None) -> Subckt:
    """The subckt `cell` of a netlist's text (the file's only subckt when cell is None)."""
    found: list[Subckt] = []
    current = None          # (name, ports, devices, others, line of .subckt, wanted)
    for n, s in _lines(text):
        head = s.split()[0].lower()
        if head == ".subckt":
            if current:
                raise NetlistError(f"{source}:{n}: .subckt inside .subckt {current[0]} "
                                   f"(line {current[4]}) before its .ends")
            fields = s.split()
            if len(fields) < 2:
                raise NetlistError(f"{source}:{n}: .subckt with no name")
            wanted = cell is None or fields[1] == cell
            current = (fields[1], tuple(f for f in fields[2:] if "=" not in f), [], [], n, wanted)
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{source}:{n}: .ends with no .subckt")
            name, ports, devices, others, _n0, wanted = current
            if wanted:
                found.append(Subckt(name, ports, tuple(devices), tuple(others), source))
            current = None
        elif current and current[5]:
            if head[0] in "xm":
                current[2].append(_device(source, n, s))
            else:
                current[3].append(Element(s.split()[0], tuple(s.split()[1:]), n))
    if current:
        raise NetlistError(f"{source}:{current[4]}: .subckt {current[0]} has no .ends")
    if not found:
        raise NetlistError(f"{source}: no .subckt" + (f" {cell}" if cell else ""))
    if len(found) > 1:
        raise NetlistError(f"{source}: {len(found)} subckts ({', '.join(f.name for f in found)}); "
                           f"name the cell")
    return found[0]


def parse(path: str | Path, cell: str | None = None) -> Subckt:
    """The subckt `cell` of a netlist file (the file's only subckt when cell is None)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read the netlist ({e.strerror})") from None
    return parse_text(text, str(path), cell)


def logical_transistors(sub: Subckt, kind: str | None = None) -> list[Transistor]:
    """The subckt's fingers grouped into logical transistors (of one kind if given), by name."""
    groups: dict[tuple, list[Device]] = {}
    for dv in sub.devices:
        if kind is None or dv.kind == kind:
            key = (dv.kind, dv.model.lower(), dv.g, dv.b, tuple(sorted((dv.s, dv.d))), dv.w, dv.l)
            groups.setdefault(key, []).append(dv)
    out = []
    for (k, _model, g, b, pair, w, l), devs in groups.items():
        devs = sorted(devs, key=lambda dv: natural_key(dv.name))
        out.append(Transistor(devs[0].name, k, devs[0].model, g, b, pair, w, l, tuple(devs)))
    return sorted(out, key=lambda t: natural_key(t.name))
