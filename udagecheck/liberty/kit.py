"""Read the structure of the kit's Liberty (sky130_fd_sc_hd) with liberty-parser.

read_kit() returns header, templates, pins, arcs and table indices: never a
table's values, a pin capacitance, a limit, power or leakage.  Those figures
come from our own simulations.

read_kit_table_values() is kept apart: it returns the kit's timing values for
the comparison report only.

cell_blocks() finds each cell group's text (braces counted outside strings and
comments), so liberty-parser reads the header and the wanted cells only: a new
cell set costs about a second, not a parse of all 428 cells.  read_index() and
cell_outlines() give every cell's name and, per asked cell, its pins, pg_pins
and sequential groups before any table is read (cells.py).  kit() is the
structure of the library's cells at a corner.
"""
import hashlib
import json
import os
import re

from liberty.parser import LibertyParser

from .. import project

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

HEADER_STRINGS = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                  "pulling_resistance_unit", "leakage_power_unit")
HEADER_FLOATS = ("nom_process", "nom_temperature", "nom_voltage",
                 "input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library", "default_max_transition")
PG_PIN_ATTRS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
PIN_ATTRS = ("direction", "function", "related_power_pin", "related_ground_pin",
             "power_down_function", "clock")
TIMING_ATTRS = ("related_pin", "timing_sense", "timing_type", "when")


class KitLibertyError(Exception):
    pass


def _s(v):
    """Attribute value as a plain Python string or float."""
    if isinstance(v, list):
        return [_s(x) for x in v]
    if isinstance(v, (int, float)):
        return float(v)
    return str(getattr(v, "value", v))


def _floats(strings):
    """index_1("0.01, 0.02") -> [0.01, 0.02]."""
    text = ",".join(str(getattr(s, "value", s)) for s in strings)
    text = text.replace("\\\n", "").replace("\\", "")
    return [float(x) for x in text.split(",") if x.strip()]


def _rows(strings):
    return [_floats([s]) for s in strings]


def _sha256(lib_path):
    h = hashlib.sha256()
    with open(lib_path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def _key(lib_path, cells):
    return hashlib.sha256((_sha256(lib_path) + "\n" + "\n".join(sorted(cells))).encode()).hexdigest()


# Liberty tokens that can hold a brace: strings and comments; and the braces themselves.
_BRACES = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
_GROUP_HEAD = re.compile(r'([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*("(?:[^"\\]|\\.)*"|[^()]*?)\s*\)\s*$')
_AFTER = re.compile(r'(?:\s|/\*.*?\*/)*', re.S)


def cell_blocks(text, where):
    """(library name, {cell: (start, end)}): where each cell group's text lies, `cell (NAME) {` to
    its closing brace. Raises KitLibertyError naming `where` on unbalanced braces, a top group
    other than library (NAME), text after it, or a cell named twice."""
    def fail(why):
        raise KitLibertyError(f"{where}: does not parse as Liberty ({why})")

    depth, last, library, opened, blocks = 0, 0, None, None, {}
    for m in _BRACES.finditer(text):
        c = m.group()
        if c == "{":
            if depth <= 1:
                head = _GROUP_HEAD.search(text, last, m.start())
                name = head.group(1) if head else None
                if depth == 0:
                    if name != "library" or not head.group(2).strip('"'):
                        fail("the top group is not library (NAME)")
                    library = head.group(2).strip('"')
                elif name == "cell":
                    opened = (head.group(2).strip('"'), head.start())
            depth += 1
            last = m.end()
        elif c == "}":
            depth -= 1
            if depth < 0:
                fail(f"a closing brace without its group at offset {m.start()}")
            if depth == 1 and opened:
                if opened[0] in blocks:
                    fail(f"cell {opened[0]} is defined twice")
                blocks[opened[0]] = (opened[1], m.end())
                opened = None
            elif depth == 0:
                end = _AFTER.match(text, m.end()).end()
                if end != len(text):
                    fail(f"text after the library group at offset {end}")
            last = m.end()
    if library is None:
        fail("no library group")
    if depth:
        fail(f"{depth} group(s) not closed at the end of the file")
    return library, blocks


_parsed = {}


def _parse(lib_path, cells, key):
    """liberty-parser on the library with every cell group but `cells` cut out."""
    if key in _parsed:
        return _parsed[key]
    try:
        with open(lib_path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise KitLibertyError(f"{lib_path}: cannot be read ({e})") from None
    library, blocks = cell_blocks(text, lib_path)
    for c in cells:
        if c not in blocks:
            raise KitLibertyError(f"{lib_path}: cell {c} is not in library {library}")
    wanted = set(cells)
    pieces, pos = [], 0
    for name, (start, end) in sorted(blocks.items(), key=lambda kv: kv[1]):
        if name not in wanted:
            pieces.append(text[pos:start])
            pos = end
    pieces.append(text[pos:])
    try:
        lib = LibertyParser().parse_liberty("".join(pieces))
    except Exception as e:
        raise KitLibertyError(f"{lib_path}: does not parse as Liberty ({e})") from None
    if lib.group_name != "library" or not lib.args:
        raise KitLibertyError(f"{lib_path}: top group is {lib.group_name!r}, not library (NAME)")
    found = {_s(g.args[0]) for g in lib.get_groups("cell") if g.args}
    for c in cells:
        if c not in found:
            raise KitLibertyError(f"{lib_path}: cell {c} is not in library {_s(lib.args[0])}")
    _parsed.clear()
    _parsed[key] = lib
    return lib


def _read_cache(path, what, lib_path):
    """A cached JSON object, or None when there is none yet; a garbled one is an error."""
    if not os.path.exists(path):
        return None
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError) as e:
        raise KitLibertyError(f"{path}: {what} is not valid JSON ({e}); delete it to re-read {lib_path}") from None
    if not isinstance(data, dict):
        raise KitLibertyError(f"{path}: {what} holds no JSON object; delete it to re-read {lib_path}")
    return data


def _cached(lib_path, cells, cache_dir, suffix, build):
    lib_path = os.fspath(lib_path)
    cells = list(cells)
    if not os.path.isfile(lib_path):
        raise KitLibertyError(f"{lib_path}: Liberty file not found")
    key = _key(lib_path, cells)
    stem = os.path.basename(lib_path).removesuffix(".lib")
    path = os.path.join(cache_dir, f"{stem}.{key[:16]}{suffix}.json")
    data = _read_cache(path, "kit cache", lib_path)
    if data is not None:
        return data
    data = build(_parse(lib_path, cells, key), lib_path)
    os.makedirs(cache_dir, exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump(data, f, indent=1)
    os.replace(tmp, path)
    return data


def _attr(group, name, where, lib_path):
    v = group.get_attributes(name)
    if not v:
        raise KitLibertyError(f"{lib_path}: {where} has no {name}")
    if len(v) > 1:
        raise KitLibertyError(f"{lib_path}: {where} has {len(v)} {name} attributes")
    return _s(v[0])


def _header(lib, lib_path):
    where = "library header"
    h = {"technology": _attr(lib, "technology", where, lib_path)}
    if isinstance(h["technology"], list):
        h["technology"] = h["technology"][0]
    for name in HEADER_STRINGS:
        h[name] = _attr(lib, name, where, lib_path)
    cl = _attr(lib, "capacitive_load_unit", where, lib_path)
    if not isinstance(cl, list) or len(cl) != 2 or not isinstance(cl[0], float):
        raise KitLibertyError(f"{lib_path}: capacitive_load_unit is {cl!r}, not (number, unit)")
    h["capacitive_load_unit"] = cl
    name = _attr(lib, "default_operating_conditions", where, lib_path)
    h["default_operating_conditions"] = name
    oc = lib.get_groups("operating_conditions", name)
    if not oc:
        raise KitLibertyError(f"{lib_path}: operating_conditions ({name}) named by default_operating_conditions is missing")
    where_oc = f"operating_conditions ({name})"
    h["operating_conditions"] = {"name": name}
    for a in ("voltage", "process", "temperature"):
        h["operating_conditions"][a] = float(_attr(oc[0], a, where_oc, lib_path))
    h["operating_conditions"]["tree_type"] = _attr(oc[0], "tree_type", where_oc, lib_path)
    for a in HEADER_FLOATS:
        v = _attr(lib, a, where, lib_path)
        if not isinstance(v, float):
            raise KitLibertyError(f"{lib_path}: {a} is {v!r}, not a number")
        h[a] = v
    vm = [_s(v) for v in lib.get_attributes("voltage_map")]
    if not vm:
        raise KitLibertyError(f"{lib_path}: library header has no voltage_map")
    h["voltage_map"] = [[str(n), float(v)] for n, v in vm]
    dw = lib.get_groups("normalized_driver_waveform")
    if not dw:
        raise KitLibertyError(f"{lib_path}: library header has no normalized_driver_waveform")
    dw = dw[0]
    where_dw = "normalized_driver_waveform"
    h["normalized_driver_waveform"] = {
        "template": _s(dw.args[0]) if dw.args else "",
        "driver_waveform_name": _attr(dw, "driver_waveform_name", where_dw, lib_path),
        "index_1": _floats(dw.get_attribute("index_1") or []),
        "index_2": _floats(dw.get_attribute("index_2") or []),
        "values": _rows(dw.get_attribute("values") or []),
    }
    for a in ("index_1", "index_2", "values"):
        if not h["normalized_driver_waveform"][a]:
            raise KitLibertyError(f"{lib_path}: normalized_driver_waveform has no {a}")
    h["lu_table_templates"] = {}
    for t in lib.get_groups("lu_table_template"):
        d = {}
        for a in ("variable_1", "variable_2", "variable_3"):
            if a in t:
                d[a] = _s(t[a])
        for a in ("index_1", "index_2", "index_3"):
            if a in t:
                d[a] = _floats(t[a])
        h["lu_table_templates"][_s(t.args[0])] = d
    return h


def _arcs(lib_path, cell, templates, with_values):
    """Timing groups of every pin of a cell: [(pin, {attrs..., "tables": ...})]."""
    out = []
    for pin in cell.get_groups("pin"):
        pname = _s(pin.args[0])
        for t in pin.get_groups("timing"):
            arc = {a: _s(t[a]) for a in TIMING_ATTRS if a in t}
            where = f"cell {_s(cell.args[0])} pin {pname} timing ({arc.get('related_pin')})"
            arc["tables"] = {}
            for name in TABLES:
                g = t.get_groups(name)
                if not g:
                    continue
                g = g[0]
                tmpl = _s(g.args[0]) if g.args else ""
                tab = {"template": tmpl}
                for ix in ("index_1", "index_2"):
                    if ix in g:
                        tab[ix] = _floats(g[ix])
                    elif ix in templates.get(tmpl, {}):
                        tab[ix] = list(templates[tmpl][ix])
                    else:
                        raise KitLibertyError(f"{lib_path}: {where} {name} ({tmpl}) has no {ix}, nor has its template")
                if with_values:
                    if "values" not in g:
                        raise KitLibertyError(f"{lib_path}: {where} {name} has no values")
                    tab["values"] = _rows(g["values"])
                arc["tables"][name] = tab
            out.append((pname, arc))
    return out


def _build_kit(lib, lib_path):
    header = _header(lib, lib_path)
    cells = {}
    for cell in lib.get_groups("cell"):
        cname = _s(cell.args[0])
        c = {"area": float(_attr(cell, "area", f"cell {cname}", lib_path))}
        for a in ("cell_footprint", "driver_waveform_rise", "driver_waveform_fall"):
            if a in cell:
                c[a] = _s(cell[a])
        c["pg_pins"] = [dict(name=_s(g.args[0]), **{a: _s(g[a]) for a in PG_PIN_ATTRS if a in g})
                        for g in cell.get_groups("pg_pin")]
        c["pins"] = [dict(name=_s(g.args[0]), **{a: _s(g[a]) for a in PIN_ATTRS if a in g})
                     for g in cell.get_groups("pin")]
        for pname, arc in _arcs(lib_path, cell, header["lu_table_templates"], False):
            pin = next(p for p in c["pins"] if p["name"] == pname)
            pin.setdefault("timing", []).append(arc)
        cells[cname] = c
    return {"library": _s(lib.args[0]), "header": header, "cells": cells}


def _build_values(lib, lib_path):
    templates = {_s(t.args[0]): {a: _floats(t[a]) for a in ("index_1", "index_2") if a in t}
                 for t in lib.get_groups("lu_table_template")}
    out = {}
    for cell in lib.get_groups("cell"):
        out[_s(cell.args[0])] = [dict(pin=pname, **arc)
                                 for pname, arc in _arcs(lib_path, cell, templates, True)]
    return out


def read_kit(lib_path, cells, cache_dir):
    """Header, templates, pins and timing arcs (with table indices) of `cells`.

    Parsed once with liberty-parser and cached as JSON in cache_dir, keyed on
    the sha256 of the Liberty content and the sorted cell list.
    """
    return _cached(lib_path, cells, cache_dir, "", _build_kit)


def read_kit_table_values(lib_path, cells, cache_dir):
    """The kit's timing table values, for the comparison report only.

    Used only to report our error against the kit, never to write Liberty.
    Returns {cell: [{"pin", "related_pin", "timing_sense", "timing_type",
    "tables": {name: {"template", "index_1", "index_2", "values"}}}]}.
    """
    return _cached(lib_path, cells, cache_dir, ".values", _build_values)


def _read_text(lib_path):
    """(text, sha256 of its bytes) of a Liberty file."""
    lib_path = os.fspath(lib_path)
    if not os.path.isfile(lib_path):
        raise KitLibertyError(f"{lib_path}: Liberty file not found")
    with open(lib_path, "rb") as f:
        data = f.read()
    try:
        return data.decode("utf-8"), hashlib.sha256(data).hexdigest()
    except UnicodeDecodeError as e:
        raise KitLibertyError(f"{lib_path}: not UTF-8 text ({e})") from None


def read_index(lib_path, cache_dir):
    """{"library", "sha256", "cells": {cell: [start, end]}}: every cell's name and where its group
    lies in the text. Cached as JSON in cache_dir, keyed on the sha256 of the Liberty content."""
    return _index(os.fspath(lib_path), *_read_text(lib_path), cache_dir)


def _index(lib_path, text, sha, cache_dir):
    stem = os.path.basename(lib_path).removesuffix(".lib")
    path = os.path.join(cache_dir, f"{stem}.{sha[:16]}.index.json")
    data = _read_cache(path, "kit index", lib_path)
    if data is not None:
        if data.get("sha256") != sha or not isinstance(data.get("cells"), dict):
            raise KitLibertyError(f"{path}: kit index is not the index of {lib_path}; delete it to re-read")
        return data
    library, blocks = cell_blocks(text, lib_path)
    data = {"library": library, "sha256": sha, "cells": {c: list(b) for c, b in blocks.items()}}
    os.makedirs(cache_dir, exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump(data, f)
    os.replace(tmp, path)
    return data


def _flag(group, name):
    """A Liberty boolean attribute (clock : true) as a Python bool; absent is False."""
    if name not in group:
        return False
    v = str(_s(group[name])).strip('"').lower()
    if v not in ("true", "false"):
        raise KitLibertyError(f"{name} is {v!r}, not true or false")
    return v == "true"


def cell_outlines(lib_path, cells, cache_dir):
    """{cell: outline} of the `cells` the library holds (an unknown name is left out).

    An outline is what tells a combinational cell before any table is read: pg_pins,
    pins [{name, direction, function, three_state, clock}] and the names of the cell's
    groups (ff, latch, statetable, ...), by liberty-parser on each cell's own text.
    """
    lib_path = os.fspath(lib_path)
    text, sha = _read_text(lib_path)
    index = _index(lib_path, text, sha, cache_dir)
    out = {}
    for c in cells:
        if c not in index["cells"]:
            continue
        start, end = index["cells"][c]
        try:
            lib = LibertyParser().parse_liberty(f'library ("{index["library"]}") {{\n{text[start:end]}\n}}\n')
            (cell,) = lib.get_groups("cell")
        except Exception as e:
            raise KitLibertyError(f"{lib_path}: cell {c} does not parse as Liberty ({e})") from None
        if _s(cell.args[0]) != c:
            raise KitLibertyError(f"{lib_path}: the group found for cell {c} is cell {_s(cell.args[0])}")
        pins = []
        for g in cell.get_groups("pin"):
            where = f"{lib_path}: cell {c} pin {_s(g.args[0])}"
            try:
                clock = _flag(g, "clock")
            except KitLibertyError as e:
                raise KitLibertyError(f"{where}: {e}") from None
            pins.append({"name": _s(g.args[0]),
                         "direction": _s(g["direction"]) if "direction" in g else None,
                         "function": _s(g["function"]) if "function" in g else None,
                         "three_state": _s(g["three_state"]) if "three_state" in g else None,
                         "clock": clock})
        out[c] = {"pg_pins": [_s(g.args[0]) for g in cell.get_groups("pg_pin")],
                  "pins": pins,
                  "groups": sorted({g.group_name for g in cell.groups})}
    return out


def kit(corner: str, cells: list[str] = ()) -> dict:
    """The kit's structure of the eight cells and of `cells` at a corner (cached under build/kit)."""
    wanted = project.CELLS + sorted(set(cells) - set(project.CELLS))
    return read_kit(str(project.kit_liberty(project.CORNERS[corner][0])), wanted, str(project.BUILD / "kit"))
