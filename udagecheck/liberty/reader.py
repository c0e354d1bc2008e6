"""Our own Liberty read back: tables and pin figures"""
from __future__ import annotations

from pathlib import Path

from liberty.parser import LibertyParser

from .kit import KitLibertyError, _arcs, _s, cell_blocks

PIN_FIGURES = ("rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition")


def read_cells(lib_path: str | Path, cells: list[str]) -> dict:
    """{cell: {"pins": {pin: figures}, "timing": {output: [{table: {index_1, index_2, values}}]}}},
    the measured structure that udagecheck/liberty/writer.py writes, of each of `cells`, from a
    library written by the project. The timing groups keep the file's order, which is the kit's.
    A cell the library does not hold, a table without its indices or values, or text that does not
    parse raises KitLibertyError naming the file."""
    lib_path = Path(lib_path)
    try:
        text = lib_path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise KitLibertyError(f"{lib_path}: cannot be read ({e})") from None
    _library, blocks = cell_blocks(text, str(lib_path))
    missing = [c for c in cells if c not in blocks]
    if missing:
        raise KitLibertyError(f"{lib_path}: holds no cell {', '.join(missing)}")
    try:
        lib = LibertyParser().parse_liberty(text)
    except Exception as e:
        raise KitLibertyError(f"{lib_path}: does not parse as Liberty ({e})") from None
    out = {}
    for group in lib.get_groups("cell"):
        name = _s(group.args[0])
        if name in cells:
            out[name] = _cell(group, f"{lib_path}: cell {name}")
    return out


def _cell(group, where: str) -> dict:
    measured = {"pins": {}, "timing": {}}
    for pin in group.get_groups("pin"):
        measured["pins"][_s(pin.args[0])] = {a: float(_s(pin[a])) for a in PIN_FIGURES if a in pin}
    # our tables carry their own indices, so no template is needed to read them
    for name, arc in _arcs(where, group, {}, True):
        measured["timing"].setdefault(name, []).append(arc["tables"])
    return measured
