"""Wire loads of a timed design"""
from __future__ import annotations

import re
from pathlib import Path

from .design import Design, DesignError

LINE = re.compile(r"^set_load\s+(\d+(?:\.\d*)?(?:[eE]-?\d+)?)\s+\[get_nets\s+\{?([^\s{}\]]+)\}?\]$")


class WireError(DesignError):
    pass


def read(path: Path, design: Design) -> dict:
    """{net: pF} from a Tcl file of `set_load C [get_nets NET]` lines, which OpenSTA sources as it
    is. Each net must be a net of `design` named once; any other line than a comment fails."""
    if not Path(path).is_file():
        raise WireError(f"{path} not found")
    nets = {n for i in design.instances for n in i.pins.values()}
    loads: dict = {}
    for k, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        m = LINE.match(text)
        if not m:
            raise WireError(f"{path}:{k}: not a 'set_load C [get_nets NET]' line: {text!r}")
        value, net = float(m.group(1)), m.group(2)
        if net not in nets:
            raise WireError(f"{path}:{k}: {net} is not a net of {design.top}")
        if net in loads:
            raise WireError(f"{path}:{k}: {net} has a wire load already")
        if not value > 0:
            raise WireError(f"{path}:{k}: the wire load of {net} is not above 0")
        loads[net] = value
    if not loads:
        raise WireError(f"{path}: no set_load line")
    return loads
