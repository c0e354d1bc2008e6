"""OpenSTA reports a load and a slew just past the written max_capacitance and max_transition.

The library is the committed clkinv_8 Liberty; the limits are read from it, so the test follows
whatever the characterisation wrote (the last load and slew of the grid)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "liberty/tt_100C_1v80/sky130_fd_sc_hd__clkinv_8.lib"


def limits():
    text = LIB.read_text()
    cap = float(re.search(r'pin \("Y"\).*?max_capacitance : ([0-9.eE+-]+);', text, re.S).group(1))
    slew = float(re.search(r'pin \("A"\).*?max_transition : ([0-9.eE+-]+);', text, re.S).group(1))
    return cap, slew


def sta(load_pf, slew_ns):
    env = dict(os.environ, LIB=str(LIB), LOAD_PF=f"{load_pf:.6g}", SLEW_NS=f"{slew_ns:.6g}")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta/limits.tcl")],
                       capture_output=True, text=True, env=env, timeout=120)
    assert r.returncode == 0 and "LIMITS DONE" in r.stdout, r.stdout + r.stderr
    assert "Warning" not in r.stdout + r.stderr and "Error" not in r.stdout + r.stderr, r.stdout + r.stderr
    return r.stdout


def test_limits_are_the_last_grid_point():
    cap, slew = limits()
    assert cap == pytest.approx(1.28541) and slew == pytest.approx(1.5)


@pytest.mark.parametrize("factor, cap_violated, slew_violated",
                         [(0.99, False, False), (1.01, True, True)])
def test_sta_reports_just_past_each_limit(factor, cap_violated, slew_violated):
    cap, slew = limits()
    out = sta(cap * factor, slew * factor)
    assert ("u1/Y" in out and "VIOLATED" in out.split("max capacitance")[-1]) == cap_violated, out
    assert ("max slew" in out and "u1/A" in out) == slew_violated, out
