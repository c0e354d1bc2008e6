"""The inputs a per-cell Liberty file records"""
from __future__ import annotations

import re

# what the stale-file check compares; the profile's sha256 is a record only
COMPARED = ("netlist", "grid file", "decks")
WHAT = {"netlist": "as ngspice reads it, comment lines left out",
        "grid file": "{grid}",
        "decks": "every deck of the first pass in order, as the cache keys them",
        "profile": "{profile}, a record"}
_LINE = re.compile(r"^ \* sha256 of its (netlist|grid file|decks|profile), (.*): (\S+)$", re.M)
_HEX = re.compile(r"[0-9a-f]{64}")


class RecordError(ValueError):
    pass


def lines(hashes: dict, grid: str, profile: str | None = None) -> list[str]:
    """Comment lines of a cell's inputs: {netlist, grid file, decks[, profile]: sha256}. A cell on
    the kit's grid has no grid file, and its grid file's hash is 'none'."""
    out = []
    for what in COMPARED + (("profile",) if profile else ()):
        out.append(f"sha256 of its {what}, {WHAT[what].format(grid=grid, profile=profile)}: {hashes[what]}")
    return out


def read(text: str, where: str) -> dict:
    """{netlist, grid file, decks[, profile]: sha256} from a per-cell Liberty file's comment; a
    missing or garbled hash raises RecordError naming `where`."""
    head = text.split("library (", 1)[0]
    found = {}
    for m in _LINE.finditer(head):
        what, value = m.group(1), m.group(3)
        if what in found:
            raise RecordError(f"{where}: the sha256 of its {what} is recorded twice")
        if not (_HEX.fullmatch(value) or (what == "grid file" and value == "none")):
            raise RecordError(f"{where}: the sha256 of its {what} is garbled ({value!r})")
        found[what] = value
    missing = [w for w in COMPARED if w not in found]
    if missing:
        raise RecordError(f"{where}: its header records no sha256 of its {', '.join(missing)}")
    return found


_AGEING = re.compile(r"^ \* Aged under the (.*)\.$", re.M)


def ageing(text: str, where: str) -> str:
    """The 'profile …; NBTI: …; PBTI: …' line of a merged aged library's comment (flow.merge)."""
    found = _AGEING.findall(text.split("library (", 1)[0])
    if len(found) != 1:
        raise RecordError(f"{where}: its comment holds {len(found)} 'Aged under the' lines, not one: "
                          "not a merged aged library of udagecheck (make lib)")
    return found[0]
