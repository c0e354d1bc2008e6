import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from udagecheck import characterize as ch, flow

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_100C_1v80"
CELL = "sky130_fd_sc_hd__clkinv_8"
VDD = 1.8

# normalized_driver_waveform whose times are non-linear in the input transition.
INDEX_1 = [0.01, 0.1, 1.0, 1.5]
INDEX_2 = [0.0, 0.4, 1.0]
WAVE = {"normalized_driver_waveform": {
    "index_1": INDEX_1, "index_2": INDEX_2,
    "values": [list(s * np.array([0, 0.7, 1.9]) + s ** 2 * np.array([0, 0.1, 0.3])) for s in INDEX_1]}}


@pytest.mark.parametrize("slew", [0.05, 1.2, 0.1, 1.5, 0.01])
def test_driver_times_interpolate_linearly_in_slew(slew):
    columns = np.array(WAVE["normalized_driver_waveform"]["values"]).T
    expected = [np.interp(slew, INDEX_1, col) * 1e-9 for col in columns]
    times, shares = zip(*ch.driver_times(WAVE, slew))
    assert times == pytest.approx(expected, rel=1e-12)
    assert list(shares) == INDEX_2


@pytest.mark.parametrize("slew", [0.005, 1.6])
def test_driver_times_outside_the_table_raise(slew):
    with pytest.raises(ValueError):
        ch.driver_times(WAVE, slew)


def test_pin_capacitances_take_rise_from_the_rising_edge():
    # i(source) is the current into its + node: a rising pin draws a negative charge from it.
    res = [{"pincap": {"A": {"q_rise": -2 * VDD * 1e-14, "q_fall": 3 * VDD * 1e-14}}}]
    caps = ch.pin_capacitances({}, [ch.Part("c", "v", "n", [], ["A"], ["Y"], [])], res, VDD, {"A": 1.5})
    assert caps["A"]["rise_capacitance"] == pytest.approx(0.02)
    assert caps["A"]["fall_capacitance"] == pytest.approx(0.03)


# --- against ngspice decks written in the test ------------------------------------------------

HAND_DECK = """* clkinv_8 {what}, deck written in the test
.lib {models} tt
.include {netlist}
.temp 100
Vvpwr VPWR 0 1.8
Vvpb VPB 0 1.8
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va A 0 PWL({pwl})
Xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__clkinv_8
Cload Y 0 {load:.6e}
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
{meas}
.end
"""


def hand_deck(tmp, what, netlist, pwl, load_pf, step, stop, meas):
    deck = tmp / f"{what}.sp"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck.write_text(HAND_DECK.format(what=what, models=models, netlist=netlist, load=load_pf * 1e-12,
                                     pwl=" ".join(f"{t:.6e} {v:g}" for t, v in pwl),
                                     step=step, stop=stop, meas="\n".join(meas)))
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=tmp, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def hand_values(proc, names):
    out = proc.communicate()[0]
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M))
    assert all(n in values for n in names), f"ngspice -b measured no {names}:\n{out[-3000:]}"
    return {n: float(values[n]) for n in names}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """clkinv_8: characterize at its smallest slew and load plus its pin A point; the two decks."""
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set: it must name the folder holding sky130A"
    assert shutil.which("ngspice"), "the ngspice binary is not on PATH"
    src = ROOT / flow.netlist(CORNER, CELL)
    assert src.is_file(), f"{src.relative_to(ROOT)} is missing: run 'make netlists' first"
    tmp = tmp_path_factory.mktemp("clkinv_8")
    netlist = tmp / src.name
    shutil.copy(src, netlist)
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        kit = flow.kit(CORNER)
    s = flow.setup(CORNER, kit)
    s.build, s.cache = str(tmp), str(tmp / "cache")
    part = ch.cell_parts(CELL, kit["cells"][CELL], str(netlist), "fresh")[0]
    arc, i1, i2 = part.arcs[0]
    part.arcs = [(arc, i1[:1], i2[:1])]
    (pin, _arc, slew, load, cmax), = part.pincaps

    # pin capacitance: the library's linear driver ramp lasts slew / (80 % - 20 %); the same edge
    # times as characterize's point; charge over each edge.
    ramp = slew / 0.6 * 1e-9
    w = ramp + 0.3e-9 + 10e-9 * load / cmax
    t1 = 50e-12
    t2, t3 = t1 + ramp + w, t1 + 2 * (ramp + w)
    pincap = hand_deck(tmp, "pincap", netlist, [(0, 0), (t1, 0), (t1 + ramp, VDD), (t2, VDD), (t2 + ramp, 0)],
                       load, 0.2e-12, t3 + 0.02 * w,
                       [f".meas tran q_rise INTEG i(Va) FROM={t1:.6e} TO={t2:.6e}",
                        f".meas tran q_fall INTEG i(Va) FROM={t2:.6e} TO={t3:.6e}"])
    # cell_fall at the smallest slew and load: input rise to output fall, 50 % to 50 %.
    ramp0 = i1[0] / 0.6 * 1e-9
    delay = hand_deck(tmp, "delay", netlist, [(0, 0), (t1, 0), (t1 + ramp0, VDD)], i2[0], 0.05e-12, 300e-12,
                      [".meas tran cell_fall TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1"])
    results = ch.run_parts(s, [part], workers=1)
    return {"kit": kit["cells"][CELL], "parts": [part], "results": results,
            "pincap": hand_values(pincap, ["q_rise", "q_fall"]), "delay": hand_values(delay, ["cell_fall"])}


def test_pin_capacitance_against_a_second_simulation(runs):
    caps = ch.pin_capacitances(runs["kit"], runs["parts"], runs["results"], VDD, {"A": 1.5})["A"]
    hand = runs["pincap"]
    # Both edges move the pin between the same two rest states, so rise and fall capacitance are
    # equal by charge conservation; what tells the edges apart is the sign of the charge.
    assert hand["q_rise"] < 0 < hand["q_fall"]
    q = runs["results"][0]["pincap"]["A"]
    assert q["q_rise"] == pytest.approx(hand["q_rise"], rel=0.02)
    assert q["q_fall"] == pytest.approx(hand["q_fall"], rel=0.02)
    assert caps["rise_capacitance"] == pytest.approx(-hand["q_rise"] / VDD * 1e12, rel=0.02)
    assert caps["fall_capacitance"] == pytest.approx(hand["q_fall"] / VDD * 1e12, rel=0.02)


def test_cell_fall_is_input_rise_to_output_fall(runs):
    tables = ch.assemble(runs["kit"], runs["parts"], runs["results"])["timing"]["Y"][0]
    assert tables["cell_fall"]["values"][0][0] == pytest.approx(runs["delay"]["cell_fall"] * 1e9, rel=0.01)
    assert tables["cell_rise"]["values"][0][0] != pytest.approx(runs["delay"]["cell_fall"] * 1e9, rel=0.05)
