"""OpenSTA reports a load and a slew just past the last characterised load and input transition.

The library is the merged one that signoff judges (make sample or make lib), and the cell is the
first of PREFERRED that it holds, so a cell left out of the library is never instantiated. The limits
are taken from the cell's characterised grid (its grid file, else the kit's), not from the Liberty,
so a library that lacks max_capacitance or max_transition fails here as OpenSTA stays silent
(design review S4)."""
import os
import subprocess
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.liberty.kit import cell_blocks
from udagecheck.engine import gridfile

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build/lib/tt_100C_1v80.lib"
PREFERRED = ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__buf_1"] + project.CELLS


def chosen(lib=LIB):
    """(cell, related pin, output pin) of the first PREFERRED cell that the library holds."""
    assert lib.exists(), f"{lib} is missing: run 'make lib' first"
    _name, blocks = cell_blocks(lib.read_text(), str(lib))
    cell = next((c for c in PREFERRED if c in blocks), None)
    assert cell, f"{lib.name} holds none of {', '.join(PREFERRED)}"
    kit_cell = kit_mod.kit(project.FRESH)["cells"][cell]
    out = next(p for p in kit_cell["pins"] if p["direction"] == "output" and p.get("timing"))
    return cell, out["timing"][0]["related_pin"], out["name"], out["timing"][0]["tables"]["cell_rise"]


def grid_limits(cell, pin, out, kit_table):
    """(last load pF, last input transition ns) of the arc pin → out as characterised: its grid
    file's group, else the kit's table."""
    groups = (gridfile.load(cell) or {}).get("groups", {})
    table = next((g for name, g in groups.items() if name.startswith(f"{out}:{pin}:")), kit_table)
    return table["index_2"][-1], table["index_1"][-1]


def sta(folder, cell, pin, out, load_pf, slew_ns):
    verilog = folder / "limits.v"
    verilog.write_text(f"module limits (a, y);\n  input a;\n  output y;\n"
                       f"  {cell} u1 (.{pin}(a), .{out}(y));\nendmodule\n")
    env = dict(os.environ, LIB=str(LIB), VERILOG=str(verilog), LOAD_PF=f"{load_pf:.6g}", SLEW_NS=f"{slew_ns:.6g}")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta/limits.tcl")],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0 and "LIMITS DONE" in r.stdout, r.stdout + r.stderr
    assert "Warning" not in r.stdout + r.stderr and "Error" not in r.stdout + r.stderr, r.stdout + r.stderr
    return r.stdout


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def violated(out, check, pin):
    section = out.split(check)[1].split("\n\n\n")[0] if check in out else ""
    return pin in section and "VIOLATED" in section


def test_the_grid_ends_on_the_kits_last_points():
    cell, pin, out, kit_table = chosen()
    print(f"{cell}: {out} grid ends at {grid_limits(cell, pin, out, kit_table)}")
    assert grid_limits(cell, pin, out, kit_table) == pytest.approx((kit_table["index_2"][-1], kit_table["index_1"][-1]))


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sta_reports_just_past_each_limit(factor, tmp_path):
    cell, pin, out, kit_table = chosen()
    load, slew = grid_limits(cell, pin, out, kit_table)
    print(f"{cell} {pin}->{out}: load {load * factor:.6g} pF, slew {slew * factor:.6g} ns")
    report = sta(tmp_path, cell, pin, out, load * factor, slew * factor)
    past = factor > 1
    assert violated(report, "max capacitance", f"u1/{out}") == past, \
        f"no max_capacitance violation reported at {factor} x the last characterised load:\n{report}" \
        if past else f"a max_capacitance violation under the limit:\n{report}"
    assert violated(report, "max slew", f"u1/{pin}") == past, \
        f"no max_transition violation reported at {factor} x the last input transition:\n{report}" \
        if past else f"a max_transition violation under the limit:\n{report}"
