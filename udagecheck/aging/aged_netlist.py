"""The aged netlist"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import profile as profile_mod
from . import netlist


class AgingError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceShift:
    """The shift one device takes, and where it came from: NBTI on a pfet or PBTI on an nfet."""
    device: str
    gate: str
    logical: str                 # the logical transistor (fingers) it belongs to
    duty: float
    peak: float                  # V, handed on (end of the last stress phase)
    end: float                   # V, end of the last recovery phase
    kind: str = "pfet"


MECHANISM = {"pfet": "nbti", "nfet": "pbti"}


def source_name(device: str, kind: str = "pfet") -> str:
    return f"V{MECHANISM[kind]}_{device}"


def gate_node(gate: str, device: str, kind: str = "pfet") -> str:
    return f"{gate}__{MECHANISM[kind]}_{device}"


def source_line(device: str, gate: str, dvth: float, kind: str = "pfet") -> str:
    """The source in series with a device's gate, oriented so that its gate moves dVth away from
    the device's on value: above its net for a pfet, below it for an nfet."""
    node = gate_node(gate, device, kind)
    plus, minus = (node, gate) if kind == "pfet" else (gate, node)
    return f"{source_name(device, kind)} {plus} {minus} DC {dvth:.6e}"


def age_text(text: str, cell: str, shifts: dict[str, float], header: list[str], where: str = "netlist") -> str:
    """The aged netlist text of `cell` from its fresh text; shifts: device name → dVth, V, for
    every pfet and for every nfet or none.

    Each pfet `Xn d g s b model …` becomes `Xn d g__nbti_Xn s b model …` with
    `Vnbti_Xn g__nbti_Xn g DC <dVth>`, so the device's gate sits dVth above its net. This weakens
    the pMOS as a threshold shift of that size does, because the shift enters the device model as
    a flat-band shift ("Universal NBTI Compact Model for Circuit Aging Simulation under Any Stress
    Conditions", sec. III), here by a source in series with the gate. With PBTI each nfet becomes
    `Xn d g__pbti_Xn s b model …` with `Vpbti_Xn g g__pbti_Xn DC <dVth>`, its gate dVth below its
    net. Every other element is left as it is, and so is every nfet when no nfet is given.

    The devices come from netlist.parse_text, which refuses a garbled or unknown device line with
    its file and line; each aged device's first line gets its new gate node, and its source follows
    the device's last continuation line."""
    sub = netlist.parse_text(text, where, cell)
    pfets = {d.name for d in sub.devices if d.kind == "pfet"}
    nfets = {d.name for d in sub.devices if d.kind == "nfet"}
    if not pfets:
        raise AgingError(f"{where}: .subckt {cell} has no pfet to age")
    if pfets - set(shifts):
        raise AgingError(f"{where}: no shift for pfet {', '.join(sorted(pfets - set(shifts)))}")
    if set(shifts) - pfets - nfets:
        raise AgingError(f"{where}: shifts given for {sorted(set(shifts) - pfets - nfets)}, which are not "
                         f"devices of {cell}")
    given = nfets & set(shifts)
    if given and given != nfets:
        raise AgingError(f"{where}: shifts given for nfet {', '.join(sorted(given))} but none for nfet "
                         f"{', '.join(sorted(nfets - given))}: every nfet or none")
    aged = [d for d in sub.devices if d.name in shifts]
    for d in aged:
        if not shifts[d.name] >= 0:
            raise AgingError(f"{where}: {d.kind} {d.name} shift {shifts[d.name]} V is not a threshold "
                             f"increase (dVth >= 0)")
    by_line = {d.line: d for d in aged}
    out, pending = [], []
    for n, line in enumerate(text.splitlines(), 1):
        if pending and not line.lstrip().startswith("+"):
            out += pending
            pending = []
        d = by_line.get(n)
        if d is None:
            out.append(line)
            continue
        f = line.split()
        if len(f) < 3 or f[0] != d.name or f[2] != d.g:
            raise AgingError(f"{where}:{n}: the gate of {d.name} is not the third field of its first line")
        f[2] = gate_node(d.g, d.name, d.kind)
        out.append(" ".join(f))
        pending = [source_line(d.name, d.g, shifts[d.name], d.kind)]
    return "\n".join(["* " + h for h in header] + out + pending) + "\n"


HEADINGS = {"pfet": "dVth per pfet, V: the shift at the end of the last stress phase (the source's value); "
                    "the end of the last recovery phase beside it.",
            "nfet": "dVth per nfet (PBTI), V: the same, each source holding the device's gate below its net."}


def header_lines(cell: str, fresh: str, profile, records: list[DeviceShift], condition: str) -> list[str]:
    """The aged netlist's header. It names the profile by its file and holds no hash, date or
    commit of it: the file's content, and with it every cache key of its points, changes only when
    a device's dVth does, so a profile edit that moves no shift (a source, the derate limit) leaves
    every aged netlist as it was. With no nfet record (a profile without PBTI) it is the header of
    NBTI alone, line for line."""
    kinds = [k for k in HEADINGS if any(r.kind == k for r in records)]
    lines = [f"{cell}, aged by {' and '.join(MECHANISM[k].upper() for k in kinds)}: generated by "
             f"udagecheck/aging/aged_netlist.py from {fresh}; do not edit.",
             f"Profile {profile.path.as_posix()}, stress_condition {condition}, "
             f"mission {profile.age:.6g} s at {profile.temperature:.6g} K, period {profile.period:.6g} s."]
    for k in kinds:
        lines.append(HEADINGS[k])
        for r in records:
            if r.kind == k:
                lines.append(f"  {r.device} gate {r.gate} (logical {r.logical}) duty {r.duty:.6g}: "
                             f"dVth {r.peak:.6e} (end of recovery {r.end:.6e})")
    return lines


def read_profile(text: str) -> tuple[str, str]:
    """(profile file, stress_condition) from an aged netlist's header (header_lines)."""
    head = text.split(".subckt", 1)[0]
    m = re.search(r"^\* Profile (\S+), stress_condition (\w+),", head, re.M)
    if not m:
        raise AgingError("no profile line in the header: not an aged netlist of udagecheck/aging/aged_netlist.py")
    return m.group(1), m.group(2)


def ageing(path: str | Path) -> str:
    """'profile FILE (sha256 …), stress_condition …; NBTI: every pMOS; PBTI: …' of an aged netlist,
    for report headers: the profile its header names, the sha256 of that file as a record (the
    netlist holds none), and the profile's line on PBTI."""
    try:
        name, condition = read_profile(Path(path).read_text())
        prof = profile_mod.load(name)
    except OSError as e:
        raise AgingError(f"{path}: {e.strerror}") from None
    except ValueError as e:
        raise AgingError(f"{path}: {e}") from None
    return (f"profile {name} (sha256 {prof.sha256}), stress_condition {condition}; NBTI: every pMOS; "
            + prof.pbti_line().rstrip("."))


_DEVICE = re.compile(r"^\*\s+(\S+) gate (\S+) \(logical (\S+)\) duty (\S+): dVth (\S+) \(end of recovery (\S+)\)$")


def read_devices(text: str, where: str = "netlist") -> list[DeviceShift]:
    """Every aged device's record from an aged netlist's header (header_lines), its kind from the
    heading above it, each held to the value of its source (Vnbti for a pfet, Vpbti for an nfet)."""
    head = text.split(".subckt", 1)[0]
    out, kind = [], None
    for line in head.splitlines():
        body = line.lstrip("*").strip()
        kind = next((k for k, h in HEADINGS.items() if body == h), kind)
        m = _DEVICE.match(line)
        if m:
            if kind is None:
                raise AgingError(f"{where}: {line!r} stands under no heading of a device kind")
            try:
                out.append(DeviceShift(m[1], m[2], m[3], float(m[4]), float(m[5]), float(m[6]), kind))
            except ValueError:
                raise AgingError(f"{where}: cannot read the figures of {line!r}") from None
    if not any(d.kind == "pfet" for d in out):
        raise AgingError(f"{where}: no pfet record in the header: not an aged netlist of "
                         "udagecheck/aging/aged_netlist.py")
    for k in HEADINGS:
        sources = read_shifts(text, k)
        recorded = {d.device: d.peak for d in out if d.kind == k}
        if set(sources) != set(recorded):
            raise AgingError(f"{where}: the header records {k}s {sorted(recorded)}, the "
                             f"{source_name('', k)} sources age {sorted(sources)}")
        wrong = [d for d in recorded if abs(recorded[d] - sources[d]) > 1e-6 * max(abs(sources[d]), 1e-9)]
        if wrong:
            raise AgingError(f"{where}: the header's dVth of {', '.join(wrong)} differs from its "
                             f"{source_name('', k)} source")
    return out


def read_shifts(text: str, kind: str = "pfet") -> dict[str, float]:
    """Device → dVth of one kind from an aged netlist's sources: Vnbti for a pfet (the default),
    Vpbti for an nfet (what a netlist holds, for reports)."""
    prefix = source_name("", kind)
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith(prefix):
            if len(f) != 5 or f[3].upper() != "DC":
                raise AgingError(f"cannot read {line!r} as '{prefix}Xn node node DC value'")
            out[f[0].removeprefix(prefix)] = float(f[4])
    return out


def write(cell: str, fresh: Path, out: Path, profile, records: list[DeviceShift], condition: str) -> None:
    """The aged netlist of `cell` at `out`, from its fresh netlist `fresh` and the shifts of its
    pfets and, with PBTI, of its nfets.

    Each source holds the shift handed on at mission age (Shift.peak), at the end of the last stress
    phase rather than of the last recovery phase."""
    text = age_text(Path(fresh).read_text(), cell, {r.device: r.peak for r in records},
                    header_lines(cell, str(fresh), profile, records, condition), str(fresh))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
