import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import characterize as ch, ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_100C_1v80"
CELL = "sky130_fd_sc_hd__clkinv_8"


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.chdir(ROOT)
    return kit_mod.kit(CORNER)


def netlist_copy(tmp_path, garble=None):
    src = ROOT / project.netlist(CORNER, CELL)
    assert src.is_file(), f"{src.relative_to(ROOT)} is missing: run 'make netlists' first"
    text = src.read_text()
    if garble:
        assert garble[0] in text
        text = text.replace(*garble, 1)
    out = tmp_path / f"{CELL}.spice"
    out.write_text(text)
    return out


def one_point(kit, tmp_path, netlist, variant, **header):
    """clkinv_8 A->Y at the smallest slew and load, with a cache under tmp_path."""
    s = dataclasses.replace(ch.setup(CORNER, kit), header=dict(kit["header"], **header),
                            build=str(tmp_path), cache=str(tmp_path / "cache"))
    part = ch.cell_parts(CELL, kit["cells"][CELL], str(netlist), variant)[0]
    arc, i1, i2 = part.arcs[0]
    part.arcs, part.pincaps = [(arc, i1[:1], i2[:1])], []
    return s, part


def test_deck_error_names_the_deck_and_caches_nothing(kit, tmp_path):
    nl = netlist_copy(tmp_path, ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_garbled "))
    s, part = one_point(kit, tmp_path, nl, "broken")
    with pytest.raises(ngspice.SpiceError) as e:
        ch.run_parts(s, [part], workers=1)
    deck = re.escape(str(tmp_path / "run")) + r"/worker-\d+/" + re.escape(f"{CELL}.broken.sp")
    assert re.search(r"\(deck " + deck + r"\)", str(e.value))
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_measure_that_never_crosses_names_the_measure_and_caches_nothing(kit, tmp_path):
    # input threshold 150 % of 1.8 V: the rising edge's TRIG v(a) VAL=2.7 RISE=1 never happens.
    s, part = one_point(kit, tmp_path, netlist_copy(tmp_path), "fresh", input_threshold_pct_rise=150.0)
    with pytest.raises(ngspice.SpiceError, match="measure 'delay' failed"):
        ch.run_parts(s, [part], workers=1)
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_the_same_point_with_library_thresholds_is_cached(kit, tmp_path):
    s, part = one_point(kit, tmp_path, netlist_copy(tmp_path), "fresh")
    ch.run_parts(s, [part], workers=1)
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 2      # one entry per edge


def test_version(tmp_path):
    code = "import sys; from udagecheck.engine import ngspice; print(ngspice.get(sys.argv[1]).version)"
    run = subprocess.run([sys.executable, "-c", code, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert re.fullmatch(r"ngspice-\d+\S*", run.stdout.strip())


@pytest.mark.parametrize("line", ["M1 in 0", "R1 in"])
def test_malformed_element_line_names_the_deck(tmp_path, line):
    deck = tmp_path / "bad.sp"
    deck.write_text(f"* malformed element line\nV1 in 0 1\n{line}\nR2 in 0 1k\n.end\n")
    code = ("import sys; from udagecheck.engine import ngspice\n"
            "try:\n    ngspice.get(sys.argv[1]).load(sys.argv[2])\n"
            "except ngspice.SpiceError as e:\n    print(e)\n")
    run = subprocess.run([sys.executable, "-c", code, str(tmp_path), str(deck)], capture_output=True, text=True)
    assert f"(deck {deck})" in run.stdout, f"no SpiceError for {line!r}:\n{run.stdout}{run.stderr}"


@pytest.mark.parametrize("line, error", [
    ('stderr doAnalyses: TRAN:  Timestep too small; time = 5e-11, timestep = 5.996e-24: trouble with node "v.xdut.vnbti_x26#branch"', True),
    ("stderr tran simulation(s) aborted", True),
    ("stdout Using SPARSE 1.3 as Direct Linear Solver", False),
    ("stdout No. of Data Rows : 1241", False),
])
def test_an_aborted_transient_is_an_error_line(line, error):
    # a tran that stops early must fail at tran, not later at a measure past its end
    print(f"{'error' if error else 'passes'}: {line}")
    assert bool(ngspice._ERROR.search(line) and not ngspice._HARMLESS.search(line)) is error


class Unstarted:
    """Stands in for an Ngspice: records commands, runs none."""
    deck, log, exited, transients, tran_cpu = None, [], False, 0, 0.0

    def __init__(self):
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        return []


@pytest.mark.parametrize("line", ["meas tran delay FIND v(y) AT=1e-10", "", "tranx 1e-12 6.851051e-10 0 2.1127e-12"])
def test_tran_refuses_another_line(line):
    ng = Unstarted()
    with pytest.raises(ngspice.SpiceError, match="not a tran line"):
        ngspice.Ngspice.tran(ng, line)
    assert ng.commands == []


def test_tran_runs_its_line_with_every_digit():
    # 6.851051e-10 was once sent as 6.85105e-10, which moved a slew by 1.5e-6
    ng = Unstarted()
    ngspice.Ngspice.tran(ng, "tran 1.0206e-12 6.851051e-10 0 2.1127e-12")
    assert ng.commands == ["destroy all", "tran 1.0206e-12 6.851051e-10 0 2.1127e-12"]
    assert ng.transients == 1
