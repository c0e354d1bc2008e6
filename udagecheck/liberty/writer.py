"""NLDM Liberty from our measured tables on the kit's structure

The kit gives the header, pins and arcs; every capacitance, limit and table value comes from
`measured`. Each table names a template of its own size, because Yosys's `abc -liberty` asserts
on a table whose size differs from its template's, though OpenSTA and read_liberty accept it.
"""
import math
import re

from .kit import HEADER_FLOATS, PG_PIN_ATTRS, TABLES


def _n(x):
    return "%.10g" % x


def _q(s):
    return '"%s"' % s


def _row(xs):
    return _q(", ".join(_n(x) for x in xs))


def _group(name, arg, body, ind):
    return [f"{ind}{name} ({arg}) {{"] + body + [f"{ind}}}"]


def _values(rows, ind):
    lines = [f"{ind}values ({_row(rows[0])}" + (", \\" if len(rows) > 1 else ");")]
    for i, r in enumerate(rows[1:], 2):
        lines.append(f"{ind}        {_row(r)}" + (", \\" if i < len(rows) else ");"))
    return lines


def _finite(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"measured {where} is {x!r}, not a finite number")
    return float(x)


def _check_table(tab, where):
    if not isinstance(tab, dict):
        raise ValueError(f"measured {where} is missing")
    for ix in ("index_1", "index_2", "values"):
        if ix not in tab or len(tab[ix]) == 0:
            raise ValueError(f"measured {where} has no {ix}")
    i1 = [_finite(x, f"{where} index_1") for x in tab["index_1"]]
    i2 = [_finite(x, f"{where} index_2") for x in tab["index_2"]]
    for ix, v in (("index_1", i1), ("index_2", i2)):
        if any(b <= a for a, b in zip(v, v[1:])):
            raise ValueError(f"measured {where} {ix} is not increasing: {v}")
    rows = tab["values"]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        shape = (len(rows), [len(r) for r in rows])
        raise ValueError(f"measured {where} values shape {shape} does not match "
                         f"index_1 ({len(i1)}) x index_2 ({len(i2)})")
    return i1, i2, [[_finite(x, f"{where} values") for x in r] for r in rows]


def _shape(template):
    return ([template.get(a) for a in ("variable_1", "variable_2", "variable_3")],
            [len(template.get(a, [])) for a in ("index_1", "index_2", "index_3")])


def _template(templates, kit_name, n, m):
    """(name, lu_table_template) for an n x m table whose kit template is `kit_name`."""
    kt = templates[kit_name]
    variables, sizes = _shape(kt)
    if sizes == [n, m, 0]:
        return kit_name, kt
    if None in variables[:2] or variables[2] is not None:
        raise ValueError(f"kit template {kit_name} has not exactly two variables, "
                         f"so it gives no template for an {n} x {m} table")
    name = re.sub(r"_\d+_\d+$", "", kit_name) + f"_{n}_{m}"
    own = {"variable_1": variables[0], "variable_2": variables[1],
           "index_1": [float(i) for i in range(1, n + 1)],
           "index_2": [float(i) for i in range(1, m + 1)]}

    # reuse a fitting kit template of that name
    other = templates.get(name, own)
    if _shape(other) != _shape(own):
        raise ValueError(f"kit template {name} is not an {n} x {m} template of {kit_name}'s variables, "
                         f"so it cannot name the {n} x {m} tables of {kit_name}")
    return name, other


def _header_lines(header, templates):
    h = header
    oc = h["operating_conditions"]
    lines = [f"    technology ({_q(h['technology'])});",
             f"    delay_model : {_q(h['delay_model'])};"]
    for a in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f"    {a} : {_q(h[a])};")
    cl = h["capacitive_load_unit"]
    lines.append(f"    capacitive_load_unit ({_n(cl[0])}, {_q(cl[1])});")
    lines += [f"    {a} : {_n(h[a])};" for a in HEADER_FLOATS]
    lines += [f"    voltage_map ({_q(n)}, {_n(v)});" for n, v in h["voltage_map"]]
    lines += _group("operating_conditions", _q(oc["name"]),
                    [f"        {a} : {_n(oc[a])};" for a in ("voltage", "process", "temperature")]
                    + [f"        tree_type : {_q(oc['tree_type'])};"], "    ")
    lines.append(f"    default_operating_conditions : {_q(h['default_operating_conditions'])};")
    for name, t in templates.items():
        body = [f"        {a} : {t[a]};" for a in ("variable_1", "variable_2", "variable_3") if a in t]
        body += [f"        {a} ({_row(t[a])});" for a in ("index_1", "index_2", "index_3") if a in t]
        lines += _group("lu_table_template", _q(name), body, "    ")
    dw = h["normalized_driver_waveform"]
    lines += _group("normalized_driver_waveform", _q(dw["template"]),
                    [f"        index_1 ({_row(dw['index_1'])});",
                     f"        index_2 ({_row(dw['index_2'])});",
                     f"        driver_waveform_name : {_q(dw['driver_waveform_name'])};"]
                    + _values(dw["values"], "        "), "    ")
    return lines


def _cell_lines(name, kc, measured, templates, used):
    mp, mt = measured.get("pins", {}), measured.get("timing", {})
    body = [f"        area : {_n(kc['area'])};"]
    for a in ("cell_footprint", "driver_waveform_rise", "driver_waveform_fall"):
        if a in kc:
            body.append(f"        {a} : {_q(kc[a])};")
    for pg in kc["pg_pins"]:
        body += _group("pg_pin", _q(pg["name"]),
                       [f"            {a} : {_q(pg[a])};" for a in PG_PIN_ATTRS if a in pg], "        ")
    for pin in kc["pins"]:
        p, d = pin["name"], pin["direction"]
        m = mp.get(p)
        if m is None:
            raise ValueError(f"measured has no pin {p} of cell {name}")
        pb = [f"            direction : {_q(d)};"]
        if d == "output":
            pb.append(f"            function : {_q(pin['function'])};")
        pb += [f"            {a} : {_q(pin[a])};" for a in ("related_power_pin", "related_ground_pin") if a in pin]
        if d == "input":
            if "clock" in pin:
                pb.append(f"            clock : {_q(pin['clock'])};")
            rc = _finite(m.get("rise_capacitance"), f"{name}/{p} rise_capacitance")
            fc = _finite(m.get("fall_capacitance"), f"{name}/{p} fall_capacitance")
            pb += [f"            capacitance : {_n((rc + fc) / 2)};",
                   f"            rise_capacitance : {_n(rc)};",
                   f"            fall_capacitance : {_n(fc)};"]
        elif d == "output":
            if "power_down_function" in pin:
                pb.append(f"            power_down_function : {_q(pin['power_down_function'])};")
            mc = _finite(m.get("max_capacitance"), f"{name}/{p} max_capacitance")
            pb.append(f"            max_capacitance : {_n(mc)};")
        else:
            raise ValueError(f"cell {name} pin {p}: direction {d} is not written")
        pb.append(f"            max_transition : {_n(_finite(m.get('max_transition'), f'{name}/{p} max_transition'))};")
        arcs = pin.get("timing", [])
        marcs = mt.get(p, [])
        if len(marcs) != len(arcs):
            raise ValueError(f"measured has {len(marcs)} timing groups for {name}/{p}, the kit has {len(arcs)}")
        for k, (arc, marc) in enumerate(zip(arcs, marcs)):
            tb = [f"                {a} : {_q(arc[a])};" for a in ("related_pin", "timing_sense", "timing_type", "when") if a in arc]
            for tname in TABLES:
                if tname not in arc["tables"]:
                    continue
                where = f"{name}/{p} timing {k} ({arc['related_pin']}) {tname}"
                i1, i2, rows = _check_table(marc.get(tname), where)
                tmpl, t = _template(templates, arc["tables"][tname]["template"], len(i1), len(i2))
                used[tmpl] = t
                tb += _group(tname, _q(tmpl),
                             [f"                    index_1 ({_row(i1)});",
                              f"                    index_2 ({_row(i2)});"]
                             + _values(rows, "                    "), "                ")
            pb += _group("timing", "", tb, "            ")
        body += _group("pin", _q(p), pb, "        ")
    return _group("cell", _q(name), body, "    ")


def _comment(comment_lines):
    for c in comment_lines:
        if "*/" in c:
            raise ValueError(f"comment line holds '*/': {c!r}")
    return ["/*"] + [f" * {c}".rstrip() for c in comment_lines] + [" */"]


def library_name(corner):
    return f"sky130_fd_sc_hd__{corner}_udagecheck"


def write_cell_library(kit, cell, measured, corner, comment_lines):
    """Text of a Liberty library holding `cell`, with the kit's header and our figures."""
    if cell not in kit["cells"]:
        raise ValueError(f"cell {cell} is not in the kit dict")
    kc = kit["cells"][cell]
    kit_templates = kit["header"]["lu_table_templates"]
    waveform = kit["header"]["normalized_driver_waveform"]["template"]
    named = {t["template"] for pin in kc["pins"] for arc in pin.get("timing", []) for t in arc["tables"].values()}
    missing = (named | {waveform}) - set(kit_templates)
    if missing:
        raise ValueError(f"cell {cell} uses templates not in the kit header: {sorted(missing)}")

    # templates of the tables' own sizes, the kit's first
    used = {}
    cell_lines = _cell_lines(cell, kc, measured, kit_templates, used)
    used[waveform] = kit_templates[waveform]
    templates = {t: used[t] for t in kit_templates if t in used}
    templates.update((t, block) for t, block in used.items() if t not in kit_templates)

    lines = _comment(comment_lines) + [f"library ({_q(library_name(corner))}) {{"]
    lines += _header_lines(kit["header"], templates)
    lines += [""] + cell_lines + ["}", ""]
    return "\n".join(lines)


def _split(text):
    """Our own library text -> (name line, header before templates, {template: lines}, header after, {cell: lines})."""
    lines = text.splitlines()
    try:
        start = next(i for i, l in enumerate(lines) if l.startswith("library ("))
        end = max(i for i, l in enumerate(lines) if l == "}")
    except (StopIteration, ValueError):
        raise ValueError("text is not a library written by write_cell_library") from None
    pre, post, templates, cells = [], [], {}, {}
    i = start + 1
    while i < end:
        l = lines[i]
        if l.startswith("    lu_table_template (") or l.startswith("    cell ("):
            j = lines.index("    }", i)
            block = lines[i:j + 1]
            arg = l.split("(", 1)[1].split(")", 1)[0].strip().strip('"')
            if l.startswith("    cell ("):
                if arg in cells:
                    raise ValueError(f"cell {arg} appears twice")
                cells[arg] = block
            else:
                templates[arg] = block
            i = j + 1
            continue
        if l.strip():
            (post if templates else pre).append(l)
        i += 1
    return lines[start], pre, templates, post, cells


def merge_libraries(texts, corner, comment_lines):
    """One library from per-cell libraries of one header: the header once, then every cell."""
    if not texts:
        raise ValueError("no library to merge")
    want = f"library ({_q(library_name(corner))}) {{"
    head, templates, cells = None, {}, {}
    for k, text in enumerate(texts):
        name, pre, tmpl, post, cl = _split(text)
        if name != want:
            raise ValueError(f"library {k} is {name!r}, expected {want!r} for corner {corner}")
        if head is None:
            head = (pre, post)
        elif (pre, post) != head:
            diff = next(((a, b) for a, b in zip(pre + post + [""], head[0] + head[1] + [""]) if a != b),
                        ("templates placed", "otherwise"))
            raise ValueError(f"library {k} has another header than library 0: {diff[0]!r} vs {diff[1]!r}")
        for t, block in tmpl.items():
            if templates.setdefault(t, block) != block:
                raise ValueError(f"library {k} defines lu_table_template {t} otherwise than an earlier one")
        for c, block in cl.items():
            if c in cells:
                raise ValueError(f"cell {c} is in more than one library")
            cells[c] = block
    lines = _comment(comment_lines) + [want] + head[0]
    for block in templates.values():
        lines += block
    lines += head[1]
    for block in cells.values():
        lines += [""] + block
    return "\n".join(lines + ["}", ""])
