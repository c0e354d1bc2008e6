import math
import os
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from udagecheck.liberty.kit import KitLibertyError, read_kit, read_kit_table_values
from udagecheck.liberty.writer import merge_libraries, write_cell_library

KIT_CELLS = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nor3_4"]
KIT_REL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib"

NOKIT = (Path(__file__).parent / "cases" / "nokit.lib").read_text()


def lib_file(tmp_path, text=NOKIT, name="nokit_tt.lib"):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def nokit(tmp_path):
    return read_kit(lib_file(tmp_path), ["nokit__inv_1"], str(tmp_path / "kit"))


def table(i1, i2, base):
    return {"index_1": list(i1), "index_2": list(i2),
            "values": [[base + 0.001 * (len(i2) * i + j + 1) for j in range(len(i2))] for i in range(len(i1))]}


def measured(base=0.1, size_1=3, size_2=4):
    i1 = [0.01 * 2 ** i for i in range(size_1)]
    i2 = [0.0005 * 2 ** j for j in range(size_2)]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return {"pins": {"A": {"rise_capacitance": 0.0022, "fall_capacitance": 0.0018, "max_transition": 1.5},
                     "Y": {"max_capacitance": 0.08, "max_transition": 1.49}},
            "timing": {"Y": [{n: table(i1, i2, base + k) for k, n in enumerate(names)}]}}


def kit_7_7(tmp_path, name="del_1_7_7"):
    """The synthetic kit with the sky130 kit's 7 x 7 template and its placeholder indexes."""
    kit = nokit(tmp_path)
    seven = [float(i) for i in range(1, 8)]
    kit["header"]["lu_table_templates"] = {
        name: {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
               "index_1": seven, "index_2": seven},
        "driver_waveform_template": kit["header"]["lu_table_templates"]["driver_waveform_template"]}
    for tab in kit["cells"]["nokit__inv_1"]["pins"][1]["timing"][0]["tables"].values():
        tab["template"] = name
    return kit


def table_templates(text):
    """{table name: template} of the one timing group, and {template: group} of the library."""
    lib = parse_liberty(text)
    timing = lib.get_group("cell", "nokit__inv_1").get_group("pin", "Y").get_group("timing")
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return ({n: timing.get_group(n).args[0] for n in names},
            {t.args[0]: t for t in lib.get_groups("lu_table_template")})


def walk(d, key):
    if isinstance(d, dict):
        return key in d or any(walk(v, key) for v in d.values())
    if isinstance(d, list):
        return any(walk(v, key) for v in d)
    return False


def test_read_real_kit(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: this test reads the sky130A kit's Liberty"
    path = os.path.join(os.environ["PDK_ROOT"], KIT_REL)
    assert os.path.isfile(path), f"kit Liberty not found: $PDK_ROOT/{KIT_REL}"
    kit = read_kit(path, KIT_CELLS, str(tmp_path))
    h = kit["header"]
    assert kit["library"] == "sky130_fd_sc_hd__tt_100C_1v80"
    assert (h["technology"], h["delay_model"], h["time_unit"], h["capacitive_load_unit"]) == \
        ("cmos", "table_lookup", "1ns", [1.0, "pf"])
    assert h["operating_conditions"] == {"name": "tt_100C_1v80", "voltage": 1.8, "process": 1.0,
                                         "temperature": 100.0, "tree_type": "balanced_tree"}
    assert (h["nom_voltage"], h["nom_temperature"], h["slew_upper_threshold_pct_fall"]) == (1.8, 100.0, 80.0)
    assert h["voltage_map"][:2] == [["VSS", 0.0], ["KAPWR", 1.8]]
    assert h["normalized_driver_waveform"]["driver_waveform_name"] == "ramp"
    assert "power_outputs_1" not in h["lu_table_templates"]
    nor = kit["cells"]["sky130_fd_sc_hd__nor3_4"]
    assert [p["name"] for p in nor["pins"]] == ["A", "B", "C", "Y"]
    arcs = nor["pins"][3]["timing"]
    assert [a["related_pin"] for a in arcs] == ["A", "B", "C"]
    assert {a["timing_sense"] for a in arcs} == {"negative_unate"}
    assert len(arcs[0]["tables"]["cell_rise"]["index_2"]) == 7
    assert not walk(kit["cells"], "values")
    for c in kit["cells"].values():
        for p in c["pins"]:
            assert not {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"} & set(p)
    vals = read_kit_table_values(path, KIT_CELLS, str(tmp_path))
    assert len(vals["sky130_fd_sc_hd__nor3_4"][2]["tables"]["fall_transition"]["values"]) == 7
    assert read_kit(path, KIT_CELLS[::-1], str(tmp_path)) == kit
    assert len(list(tmp_path.glob("*.json"))) == 2


def test_synthetic_read_and_cache(tmp_path):
    kit = nokit(tmp_path)
    arc = kit["cells"]["nokit__inv_1"]["pins"][1]["timing"][0]
    assert arc["tables"]["fall_transition"]["index_1"] == [0.1, 1.0]  # from the template
    (cache,) = (tmp_path / "kit").glob("*.json")
    cache.write_text("{ broken")
    with pytest.raises(KitLibertyError, match=cache.name):
        nokit(tmp_path)


@pytest.mark.parametrize("old,match", [("  nom_voltage : 1.8;\n", "nom_voltage"),
                                       ('tree_type : "balanced_tree"; ', "tree_type")])
def test_missing_header_attribute(tmp_path, old, match):
    text = NOKIT.replace(old, "")
    assert text != NOKIT
    with pytest.raises(KitLibertyError, match=match):
        read_kit(lib_file(tmp_path, text), ["nokit__inv_1"], str(tmp_path / "kit"))


def test_template_index_missing(tmp_path):
    text = NOKIT.replace('index_1 ("0.1, 1.0"); index_2 ("0.01, 0.1"); }', "}")
    with pytest.raises(KitLibertyError, match="fall_transition .* has no index_1"):
        read_kit(lib_file(tmp_path, text), ["nokit__inv_1"], str(tmp_path / "kit"))


@pytest.mark.parametrize("text", [NOKIT[:len(NOKIT) // 2], "library ( {{{"])
def test_garbled(tmp_path, text):
    path = lib_file(tmp_path, text, "garbled.lib")
    with pytest.raises(KitLibertyError, match="garbled.lib: does not parse"):
        read_kit(path, ["nokit__inv_1"], str(tmp_path / "kit"))


def test_missing_file_and_cell(tmp_path):
    with pytest.raises(KitLibertyError, match="absent.lib"):
        read_kit(str(tmp_path / "absent.lib"), ["nokit__inv_1"], str(tmp_path / "kit"))
    with pytest.raises(KitLibertyError, match="nokit__nand9_1"):
        read_kit(lib_file(tmp_path), ["nokit__inv_1", "nokit__nand9_1"], str(tmp_path / "kit"))
    with pytest.raises(KitLibertyError, match="sky130_fd_sc_hd__clkinv_8"):
        read_kit(lib_file(tmp_path), ["sky130_fd_sc_hd__clkinv_8"], str(tmp_path / "kit"))


def test_write_roundtrip(tmp_path):
    kit = nokit(tmp_path)
    text = write_cell_library(kit, "nokit__inv_1", measured(), "tt", ["udagecheck test", "run 0"])
    assert text.startswith("/*\n * udagecheck test")
    lib = parse_liberty(text)
    assert lib.args[0] == "sky130_fd_sc_hd__tt_udagecheck"
    assert lib["nom_voltage"] == 1.8 and lib["time_unit"] == "1ns"
    pin_a = lib.get_group("cell", "nokit__inv_1").get_group("pin", "A")
    assert math.isclose(pin_a["capacitance"], 0.002) and math.isclose(pin_a["rise_capacitance"], 0.0022)
    timing = lib.get_group("cell", "nokit__inv_1").get_group("pin", "Y").get_group("timing")
    fall = timing.get_group("fall_transition").get_array("values")
    assert fall.shape == (3, 4) and math.isclose(fall[2][1], 3.1 + 0.010)
    again = read_kit(lib_file(tmp_path, text, "ours.lib"), ["nokit__inv_1"], str(tmp_path / "kit"))
    assert again["header"]["voltage_map"] == kit["header"]["voltage_map"]
    assert again["header"]["normalized_driver_waveform"] == kit["header"]["normalized_driver_waveform"]


def test_write_rejects_bad_measured(tmp_path):
    kit = nokit(tmp_path)
    m = measured()
    m["timing"]["Y"][0]["cell_fall"]["values"][1][2] = float("nan")
    with pytest.raises(ValueError, match="cell_fall"):
        write_cell_library(kit, "nokit__inv_1", m, "tt", [])
    m = measured()
    m["timing"]["Y"][0]["cell_rise"]["values"].pop()
    with pytest.raises(ValueError, match="shape"):
        write_cell_library(kit, "nokit__inv_1", m, "tt", [])
    m = measured()
    del m["pins"]["A"]
    with pytest.raises(ValueError, match="pin A"):
        write_cell_library(kit, "nokit__inv_1", m, "tt", [])


def test_merge(tmp_path):
    kit = nokit(tmp_path)
    kit["cells"]["nokit__inv_2"] = kit["cells"]["nokit__inv_1"]
    a = write_cell_library(kit, "nokit__inv_1", measured(0.1), "tt", ["a"])
    b = write_cell_library(kit, "nokit__inv_2", measured(0.2), "tt", ["b"])
    merged = merge_libraries([a, b], "tt", ["merged"])
    lib = parse_liberty(merged)
    assert [c.args[0] for c in lib.get_groups("cell")] == ["nokit__inv_1", "nokit__inv_2"]
    assert len(lib.get_groups("lu_table_template")) == 2 and merged.count("nom_voltage") == 1
    kit["header"]["nom_voltage"] = 1.62
    c = write_cell_library(kit, "nokit__inv_2", measured(0.2), "tt", ["c"])
    with pytest.raises(ValueError, match="header"):
        merge_libraries([a, c], "tt", ["merged"])


def test_opensta_and_yosys_read(tmp_path):
    text = write_cell_library(nokit(tmp_path), "nokit__inv_1", measured(), "tt", ["udagecheck test"])
    lib_file(tmp_path, text, "ours.lib")
    tcl = tmp_path / "read.tcl"
    tcl.write_text("read_liberty ours.lib\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Warning" not in out and "Error" not in out, out
    r = subprocess.run(["yosys", "-q", "-p", "read_liberty -lib ours.lib"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_table_of_8_by_9_names_its_own_template(tmp_path):
    text = write_cell_library(kit_7_7(tmp_path), "nokit__inv_1", measured(0.1, 8, 9), "tt", [])
    tables, templates = table_templates(text)
    assert set(tables.values()) == {"del_1_8_9"}
    assert set(templates) == {"del_1_8_9", "driver_waveform_template"}
    t = templates["del_1_8_9"]
    assert (t["variable_1"], t["variable_2"]) == ("input_net_transition", "total_output_net_capacitance")
    assert t.get_array("index_1").shape == (1, 8) and t.get_array("index_2").shape == (1, 9)
    assert 'index_1 ("1, 2, 3, 4, 5, 6, 7, 8");' in text and 'index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");' in text


def test_table_of_the_kit_size_keeps_the_kit_template(tmp_path):
    text = write_cell_library(kit_7_7(tmp_path), "nokit__inv_1", measured(0.1, 7, 7), "tt", [])
    tables, templates = table_templates(text)
    assert set(tables.values()) == {"del_1_7_7"}
    assert set(templates) == {"del_1_7_7", "driver_waveform_template"}


def test_one_cell_with_two_sizes(tmp_path):
    m = measured(0.1, 7, 7)
    m["timing"]["Y"][0]["cell_rise"] = table([0.01 * 2 ** i for i in range(8)], [0.0005, 0.001], 0.1)
    tables, templates = table_templates(write_cell_library(kit_7_7(tmp_path), "nokit__inv_1", m, "tt", []))
    assert tables == {"cell_rise": "del_1_8_2", "cell_fall": "del_1_7_7",
                      "rise_transition": "del_1_7_7", "fall_transition": "del_1_7_7"}
    assert list(templates) == ["del_1_7_7", "driver_waveform_template", "del_1_8_2"]


def test_kit_name_without_a_size_gets_one(tmp_path):
    kit = kit_7_7(tmp_path, "delay_template")
    for (n, m), name in (((8, 9), "delay_template_8_9"), ((7, 7), "delay_template")):
        tables, templates = table_templates(write_cell_library(kit, "nokit__inv_1", measured(0.1, n, m), "tt", []))
        assert set(tables.values()) == {name} and name in templates


def test_kit_template_of_the_derived_name(tmp_path):
    kit = kit_7_7(tmp_path)
    templates = kit["header"]["lu_table_templates"]
    templates["del_1_8_9"] = dict(templates["del_1_7_7"], index_1=[float(i) for i in range(1, 9)],
                                  index_2=[float(i) / 10 for i in range(1, 10)])
    text = write_cell_library(kit, "nokit__inv_1", measured(0.1, 8, 9), "tt", [])
    assert 'index_2 ("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9");' in text
    templates["del_1_8_9"]["index_2"].pop()
    with pytest.raises(ValueError, match="kit template del_1_8_9 is not an 8 x 9 template"):
        write_cell_library(kit, "nokit__inv_1", measured(0.1, 8, 9), "tt", [])


def test_kit_template_of_three_variables(tmp_path):
    kit = kit_7_7(tmp_path)
    kit["header"]["lu_table_templates"]["del_1_7_7"]["variable_3"] = "related_pin_transition"
    with pytest.raises(ValueError, match="del_1_7_7 has not exactly two variables"):
        write_cell_library(kit, "nokit__inv_1", measured(0.1, 8, 9), "tt", [])


def test_merge_of_two_sizes(tmp_path):
    kit = kit_7_7(tmp_path)
    for c in ("nokit__inv_2", "nokit__inv_4"):
        kit["cells"][c] = kit["cells"]["nokit__inv_1"]
    texts = [write_cell_library(kit, "nokit__inv_1", measured(0.1, 7, 7), "tt", ["a"]),
             write_cell_library(kit, "nokit__inv_2", measured(0.2, 8, 9), "tt", ["b"]),
             write_cell_library(kit, "nokit__inv_4", measured(0.3, 8, 9), "tt", ["c"])]
    merged = merge_libraries(texts, "tt", ["merged"])
    lib = parse_liberty(merged)
    assert [t.args[0] for t in lib.get_groups("lu_table_template")] == \
        ["del_1_7_7", "driver_waveform_template", "del_1_8_9"]
    assert lib.get_group("cell", "nokit__inv_4").get_group("pin", "Y").get_group("timing") \
        .get_group("cell_fall").args[0] == "del_1_8_9"
    texts[2] = texts[2].replace('index_1 ("1, 2, 3, 4, 5, 6, 7, 8");', 'index_1 ("1, 2, 3, 4, 5, 6, 7, 9");')
    with pytest.raises(ValueError, match="defines lu_table_template del_1_8_9 otherwise"):
        merge_libraries(texts, "tt", ["merged"])


@pytest.mark.parametrize("garble,match", [
    (lambda t: t.pop("cell_rise"), "cell_rise is missing"),
    (lambda t: t["fall_transition"].pop("index_2"), "fall_transition has no index_2"),
    (lambda t: t["cell_fall"]["index_1"].reverse(), "cell_fall index_1 is not increasing"),
    (lambda t: t["rise_transition"]["values"][7].append(0.1), "rise_transition values shape"),
    (lambda t: t["cell_rise"]["values"][0].__setitem__(0, "0.1"), "cell_rise values is '0.1'")],
    ids=["missing", "no_index_2", "decreasing", "ragged", "string"])
def test_garbled_or_missing_wide_table(tmp_path, garble, match):
    m = measured(0.1, 8, 9)
    garble(m["timing"]["Y"][0])
    with pytest.raises(ValueError, match=match):
        write_cell_library(kit_7_7(tmp_path), "nokit__inv_1", m, "tt", [])
