"""OpenSTA reports a load and a slew just past the last characterised load and input transition.

The library is the merged one that signoff judges (make lib). The limits are taken from the
characterised grid (build/char), not from the Liberty, so a library that lacks max_capacitance or
max_transition fails here as OpenSTA stays silent (design review S4)."""
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build/lib/tt_100C_1v80.lib"
CHAR = ROOT / "build/char/tt_100C_1v80/sky130_fd_sc_hd__clkinv_8.json"


def grid_limits():
    assert LIB.exists() and CHAR.exists(), f"{LIB} or {CHAR} is missing: run 'make lib' first"
    table = json.loads(CHAR.read_text())["timing"]["Y"][0]["cell_rise"]
    return table["index_2"][-1], table["index_1"][-1]


def sta(load_pf, slew_ns):
    env = dict(os.environ, LIB=str(LIB), LOAD_PF=f"{load_pf:.6g}", SLEW_NS=f"{slew_ns:.6g}")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta/limits.tcl")],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0 and "LIMITS DONE" in r.stdout, r.stdout + r.stderr
    assert "Warning" not in r.stdout + r.stderr and "Error" not in r.stdout + r.stderr, r.stdout + r.stderr
    return r.stdout


def violated(out, check, pin):
    section = out.split(check)[1].split("\n\n\n")[0] if check in out else ""
    return pin in section and "VIOLATED" in section


def test_the_grid_is_the_kits():
    assert grid_limits() == pytest.approx((1.28541, 1.5))


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_sta_reports_just_past_each_limit(factor):
    load, slew = grid_limits()
    out = sta(load * factor, slew * factor)
    past = factor > 1
    assert violated(out, "max capacitance", "u1/Y") == past, \
        f"no max_capacitance violation reported at {factor} x the last characterised load:\n{out}" \
        if past else f"a max_capacitance violation under the limit:\n{out}"
    assert violated(out, "max slew", "u1/A") == past, \
        f"no max_transition violation reported at {factor} x the last input transition:\n{out}" \
        if past else f"a max_transition violation under the limit:\n{out}"
