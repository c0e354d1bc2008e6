"""Yosys abc mapping on the merged libraries."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty import writer, kit as kit_mod
from udagecheck.liberty.kit import KitLibertyError, cell_blocks
from udagecheck.engine import gridfile

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_100C_1v80", "tt_100C_1v80_aged")
FRESH = "tt_100C_1v80"
FAULT = ROOT / "tests/cases/faults/template_outgrown.patch"
TOP = "adder_mux"
DESIGN = f"""module {TOP} (input [1:0] a, input [1:0] b, input s, output [2:0] sum, output [1:0] y);
  assign sum = a + b;
  assign y = s ? a : b;
endmodule
"""

# the writer and the merge of the package under test, on the tables of the merged fresh library read
# back, so every cell of the library is written again whatever CI rebuilt
WRITE = f"""
import sys
from pathlib import Path
from udagecheck import project
from udagecheck.liberty import kit as kit_mod, reader, writer
from udagecheck.engine import gridfile
k = kit_mod.kit("{FRESH}")
left_out = gridfile.left_out(project.CELLS, "{FRESH}")
cells = [c for c in project.CELLS if c not in left_out]
measured = reader.read_cells(project.BUILD / "lib" / "{FRESH}.lib", cells)
texts = [writer.write_cell_library(k, c, measured[c], "{FRESH}", ["tests/test_yosys_map.py"]) for c in cells]
Path(sys.argv[1]).write_text(writer.merge_libraries(texts, "{FRESH}", ["tests/test_yosys_map.py"]))
print(writer.__file__)
"""


def yosys_map(lib, folder):
    """(return code, output, cell types of the mapped design) of yosys abc -liberty on `lib`."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(DESIGN)
    script = (f"read_liberty -lib {lib}; read_verilog design.v; synth -top {TOP}; "
              f"abc -liberty {lib}; opt_clean; write_json mapped.json")
    print(f"yosys -p '{script}'")
    r = subprocess.run(["yosys", "-p", script], cwd=folder, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0:
        return r.returncode, out, None
    mapped = json.loads((folder / "mapped.json").read_text())
    return r.returncode, out, [c["type"] for c in mapped["modules"][TOP]["cells"].values()]


def library_cells(lib):
    _name, blocks = cell_blocks(Path(lib).read_text(), str(lib))
    return set(blocks)


def left_out(lib):
    """The library's cells that `lib` does not hold, each with its grid file's reason."""
    try:
        held = library_cells(lib)
    except KitLibertyError as e:
        return f"its cells could not be read ({e})"
    missing = [c for c in project.CELLS if c not in held]
    if not missing:
        return "no cell of the library is left out of it"
    reasons = gridfile.left_out(missing, lib.stem) if lib.stem in project.LIBRARY_CORNERS else {}
    return "cells left out of it: " + "; ".join(
        gridfile.reason(c, reasons[c]) if c in reasons else f"{project.short(c)} (not characterised at {lib.stem})"
        for c in missing)


def assert_maps(lib, folder):
    assert lib.is_file(), f"{lib.name} not found"
    code, out, types = yosys_map(lib, folder)
    assert code == 0 and "Assertion" not in out, \
        f"ABC refused {lib.name}, {left_out(lib)}\n" + out[out.rfind("Executing ABC pass"):][:4000]
    assert types, f"the mapped {TOP} holds no cell"
    foreign = set(types) - library_cells(lib)
    assert not foreign, f"the mapped {TOP} holds cells not in {lib}: {sorted(foreign)}"
    print(f"{lib.name}: {len(types)} cells of {len(set(types))} types")


@pytest.mark.parametrize("corner", CORNERS)
def test_abc_maps_on_merged_library(corner, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert_maps(ROOT / "build/lib" / f"{corner}.lib", tmp_path)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.lib not found"):
        assert_maps(tmp_path / "absent.lib", tmp_path / "absent")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("garbled") {\n    delay_model : "table_lookup";\n    cell ("inv") {\n')
    with pytest.raises(AssertionError):
        assert_maps(garbled, tmp_path / "garbled")


def write_fresh_library(package, out):
    """The fresh corner's merged library, written by the package copied under `package`."""
    merged = ROOT / "build/lib" / f"{FRESH}.lib"
    assert merged.is_file(), f"build/lib/{FRESH}.lib not found: run make sample first"

    # -P keeps the working directory, the project's root, off sys.path, so the copy is imported
    r = subprocess.run([sys.executable, "-P", "-c", WRITE, str(out)], cwd=ROOT,
                       env=dict(os.environ, PYTHONPATH=str(package)), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().startswith(str(package)), f"imported {r.stdout.strip()}, not the copy"
    return out


def package_copy(folder, patched):
    """A copy of udagecheck/ under `folder`, with the fault applied if `patched`."""
    shutil.copytree(ROOT / "udagecheck", folder / "udagecheck", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        print(f"patch -p1 < {FAULT.relative_to(ROOT)}")
        r = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(FAULT)],
                           cwd=folder, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    return folder


def test_template_outgrown_fails_abc(tmp_path):
    for patched in (False, True):
        name = "template_outgrown" if patched else "unpatched"
        lib = write_fresh_library(package_copy(tmp_path / name, patched), tmp_path / f"{name}.lib")
        print(f"wrote {lib.name} with the {name} package")

        # the fault shows only if the grid study widened a table past the kit's 7 x 7
        text = lib.read_text()
        points = [len(i.split(",")) for i in re.findall(r'^ {20}index_[12] \("([^"]*)"\);$', text, re.M)]
        assert points and max(points) > 7, "no table index of more than 7 points: the fault cannot show"

        if not patched:
            assert_maps(lib, tmp_path / f"yosys_{name}")
            continue
        code, out, _types = yosys_map(lib, tmp_path / f"yosys_{name}")
        assert code != 0 or "Assertion" in out, "yosys abc -liberty mapped on tables that outgrow their template"
        print(f"yosys failed as it must: {next((l for l in out.splitlines() if 'Assertion' in l), out[-300:])}")


def test_a_refused_library_names_the_cells_left_out_of_it(tmp_path, monkeypatch):
    # one cell class only: ABC finds no inverter or NAND2 equivalent and refuses the library
    monkeypatch.chdir(ROOT)
    held = [next(c for c in ["sky130_fd_sc_hd__buf_1"] + project.CELLS if (ROOT / project.committed_liberty(FRESH, c)).is_file())]
    texts = [(ROOT / project.committed_liberty(FRESH, c)).read_text() for c in held]
    lib = tmp_path / f"{FRESH}.lib"
    lib.write_text(writer.merge_libraries(texts, FRESH, ["tests/test_yosys_map.py"]))
    with pytest.raises(AssertionError) as refused:
        assert_maps(lib, tmp_path / "two_classes")
    message = str(refused.value).splitlines()[0]
    print(message)
    assert message.startswith(f"ABC refused {lib.name}, cells left out of it:")
    for c in project.CELLS:
        assert (project.short(c) in message) is (c not in held), c
