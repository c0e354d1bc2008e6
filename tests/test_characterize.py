import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from udagecheck import project
from udagecheck.liberty import kit as kit_mod
from udagecheck.liberty.arcs import Arc
from udagecheck.engine import characterize as ch
from udagecheck.engine.procedures import edge as edge_mod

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
    times, shares = zip(*edge_mod.driver_times(WAVE, slew))
    assert times == pytest.approx(expected, rel=1e-12)
    assert list(shares) == INDEX_2


@pytest.mark.parametrize("slew", [0.005, 1.6])
def test_driver_times_outside_the_table_raise(slew):
    with pytest.raises(ValueError):
        edge_mod.driver_times(WAVE, slew)


@pytest.mark.parametrize("rising", [True, False])
def test_the_driven_pin_holds_its_starting_level_until_the_ramp(rising):
    pts, ramp = edge_mod.ramp(WAVE, VDD, 0.1, 50e-12, rising)
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    assert pts[0] == (0.0, start) and pts[1] == (pytest.approx(50e-12), pytest.approx(start))
    assert pts[-1] == (pytest.approx(50e-12 + ramp), pytest.approx(end))
    assert ramp == pytest.approx((0.1 * 1.9 + 0.01 * 0.3) * 1e-9)


# --- against ngspice decks written in the test ------------------------------------------------

def template(name):
    """A template from tests/cases/, without its first line (the note that it is one)."""
    return (Path(__file__).parent / "cases" / name).read_text().split("\n", 1)[1]


DECK_HEAD = template("deck_head.sp")


def models():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def ngspice_b(tmp, what, netlist, body, step, stop, meas, options="reltol=1e-4 method=gear"):
    """Start `ngspice -b` on a deck of the models, the netlist, `body` and the measures."""
    deck = tmp / f"{what}.sp"
    (tmp / ".spiceinit").write_text("set num_threads=1\n")      # one thread per ngspice run
    head = DECK_HEAD.format(what=what, models=models(), netlist=netlist)
    deck.write_text(head.replace("reltol=1e-4 method=gear", options) + body
                    + f"\n.tran {step:.3e} {stop:.6e} 0 {step:.3e}\n" + "\n".join(meas) + "\n.end\n")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=tmp, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def hand_values(proc, names):
    out = proc.communicate()[0]
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M))
    assert all(n in values for n in names), f"ngspice -b measured no {names}:\n{out[-3000:]}"
    return {n: float(values[n]) for n in names}


def clkinv(load_pf, pwl_a):
    return f"Va A 0 {pwl(pwl_a)}\nXdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__clkinv_8\nCload Y 0 {load_pf * 1e-12:.6e}"


def extracted(tmp, cell):
    src = ROOT / project.netlist(CORNER, cell)
    assert src.is_file(), f"{src.relative_to(ROOT)} is missing: run 'make netlists' first"
    shutil.copy(src, tmp / src.name)
    return tmp / src.name


def product_setup(tmp):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set: it must name the folder holding sky130A"
    assert shutil.which("ngspice"), "the ngspice binary is not on PATH"
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        kit = kit_mod.kit(CORNER)
    s = ch.setup(CORNER, kit)
    s.build, s.cache = str(tmp), str(tmp / "cache")
    return kit, s


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """clkinv_8: characterize at its smallest slew and load plus its pin A point; the hand decks."""
    tmp = tmp_path_factory.mktemp("clkinv_8")
    kit, s = product_setup(tmp)
    netlist = extracted(tmp, CELL)
    part = ch.cell_parts(CELL, kit["cells"][CELL], str(netlist), "fresh")[0]
    arc, i1, i2 = part.arcs[0]
    part.arcs = [(arc, i1[:1], i2[:1])]
    (pin, _arc, slew, load, cmax), = part.pincaps

    # Pin capacitance: one edge each way from the operating point, the library's linear ramp of
    # slew / (80 % - 20 %), charge over twice the product's window (the rest adds only leakage).
    ramp = slew / 0.6 * 1e-9
    t1, t_end = 50e-12, 50e-12 + 2 * (2 * ramp + 0.2e-9 + 6e-9 * load / cmax)
    q_rise = ngspice_b(tmp, "q_rise", netlist, clkinv(load, [(0, 0), (t1, 0), (t1 + ramp, VDD)]), 0.2e-12,
                       t_end, [f".meas tran q_rise INTEG i(Va) FROM=0 TO={t_end:.6e}"])
    q_fall = ngspice_b(tmp, "q_fall", netlist, clkinv(load, [(0, VDD), (t1, VDD), (t1 + ramp, 0)]), 0.2e-12,
                       t_end, [f".meas tran q_fall INTEG i(Va) FROM=0 TO={t_end:.6e}"])
    # cell_fall at the smallest slew and load: input rise to output fall, 50 % to 50 %.
    ramp0 = i1[0] / 0.6 * 1e-9
    delay = ngspice_b(tmp, "delay", netlist, clkinv(i2[0], [(0, 0), (t1, 0), (t1 + ramp0, VDD)]), 0.05e-12,
                      300e-12, [".meas tran cell_fall TRIG v(a) VAL=0.9 RISE=1 TARG v(y) VAL=0.9 FALL=1"])
    results = ch.run_parts(s, [part], workers=1)
    return {"kit": kit["cells"][CELL], "parts": [part], "results": results,
            "pincap": {**hand_values(q_rise, ["q_rise"]), **hand_values(q_fall, ["q_fall"])},
            "delay": hand_values(delay, ["cell_fall"])}


def test_pin_capacitance_against_a_second_simulation(runs):
    caps = ch.pin_capacitances(runs["kit"], runs["parts"], runs["results"], VDD, {"A": 1.5})["A"]
    hand = runs["pincap"]
    # Both edges move the pin between the same two rest states, so rise and fall capacitance are
    # nearly equal by charge conservation; what tells the edges apart is the sign of the charge.
    assert hand["q_rise"] < 0 < hand["q_fall"]
    assert caps["rise_capacitance"] == pytest.approx(-hand["q_rise"] / VDD * 1e12, rel=0.02)
    assert caps["fall_capacitance"] == pytest.approx(hand["q_fall"] / VDD * 1e12, rel=0.02)


def test_cell_fall_is_input_rise_to_output_fall(runs):
    tables = ch.assemble(runs["kit"], runs["parts"], runs["results"])["timing"]["Y"][0]
    assert tables["cell_fall"]["values"][0][0] == pytest.approx(runs["delay"]["cell_fall"] * 1e9, rel=0.01)
    assert tables["cell_rise"]["values"][0][0] != pytest.approx(runs["delay"]["cell_fall"] * 1e9, rel=0.05)


def test_nor3_4_b_rise_equals_a_single_edge_deck_from_its_operating_point(tmp_path):
    """B falls with A = C = 0, Y rises through the pMOS stack: the entry at the kit's third slew and
    third load against a deck written here that starts from the operating point of A=C=0, B=1."""
    cell = "sky130_fd_sc_hd__nor3_4"
    kit, s = product_setup(tmp_path)
    netlist = extracted(tmp_path, cell)
    parts = ch.cell_parts(cell, kit["cells"][cell], str(netlist), "fresh")
    part = next(p for p in parts if any(a.related_pin == "B" for a, _i1, _i2 in p.arcs))
    arc, i1, i2 = next(e for e in part.arcs if e[0].related_pin == "B")
    slew, load = i1[2], i2[2]
    part.arcs, part.pincaps, part.cmax = [(arc, [slew], [load])], [], {arc.name: i2[-1]}
    ramp, t1 = slew / 0.6 * 1e-9, 50e-12
    body = (f"Va A 0 0\nVc C 0 0\nVb B 0 {pwl([(0, VDD), (t1, VDD), (t1 + ramp, 0)])}\n"
            f"Xdut A B C VGND VNB VPB VPWR Y {cell}\nCload Y 0 {load * 1e-12:.6e}")
    hand = ngspice_b(tmp_path, "nor3_4_b_rise", netlist, body, 0.1e-12, 3e-9,
                     [".meas tran cell_rise TRIG v(b) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1",
                      ".meas tran rise_transition TRIG v(y) VAL=0.36 RISE=1 TARG v(y) VAL=1.44 RISE=1"])
    entry = ch.run_parts(s, [part], workers=1)[0]["timing"][arc.name][0][0]
    hand = hand_values(hand, ["cell_rise", "rise_transition"])
    assert entry["delay_rise"] == pytest.approx(hand["cell_rise"] * 1e9, rel=0.002)
    assert entry["slew_rise"] == pytest.approx(hand["rise_transition"] * 1e9, rel=0.002)


def test_fa_1_cout_at_the_fastest_slew_and_first_load_completes(tmp_path):
    cell = "sky130_fd_sc_hd__fa_1"
    kit, s = product_setup(tmp_path)
    netlist = extracted(tmp_path, cell)
    entries = [e for p in ch.cell_parts(cell, kit["cells"][cell], str(netlist), "fresh") for e in p.arcs
               if e[0].pin == "COUT"]
    assert entries and min(e[1][0] for e in entries) == pytest.approx(0.01)
    part = ch.Part(cell, "fresh", str(netlist), ch.subckt_ports(str(netlist), cell), ["A", "B", "CIN"],
                   ["COUT", "SUM"], [(a, i1[:1], i2[:1]) for a, i1, i2 in entries],
                   cmax={a.name: i2[-1] for a, _i1, i2 in entries})
    res = ch.run_parts(s, [part], workers=1)[0]
    for arc, _i1, _i2 in entries:
        v = res["timing"][arc.name][0][0]
        assert 0 < v["delay_rise"] < 1 and 0 < v["delay_fall"] < 1, (arc.name, v)


@pytest.mark.parametrize("out_edge", ["rise", "fall"])
def test_fa_1_a_to_sum_at_1p5_ns_and_0p5_ff_against_a_converged_deck(tmp_path, out_edge):
    """The time step: a 55 ps output edge after a 2.5 ns input ramp, where a step bound to the ramp
    left the transition 1.3 % off. The reference deck is the test's own: gear, reltol 1e-5, a
    charge tolerance of 1e-18 C and a 0.5 ps step."""
    cell = "sky130_fd_sc_hd__fa_1"
    kit, s = product_setup(tmp_path)
    netlist = extracted(tmp_path, cell)
    arc = Arc("SUM", "A", "negative_unate", (("B", 0), ("CIN", 1)), 0)
    cmax = next(i2[-1] for p in ch.cell_parts(cell, kit["cells"][cell], str(netlist), "fresh")
                for a, _i1, i2 in p.arcs if a.name == arc.name)
    part = ch.Part(cell, "fresh", str(netlist), ch.subckt_ports(str(netlist), cell), ["A", "B", "CIN"],
                   ["COUT", "SUM"], [(arc, [1.5], [0.0005])], cmax={arc.name: cmax})
    entry = ch.run_parts(s, [part], workers=1)[0]["timing"][arc.name][0][0]

    # SUM rises on A falling, falls on A rising; COUT carries the product's 1 fF
    ramp, t1 = 1.5 / 0.6 * 1e-9, 50e-12
    a = [(0, VDD), (t1, VDD), (t1 + ramp, 0)] if out_edge == "rise" else [(0, 0), (t1, 0), (t1 + ramp, VDD)]
    low, high, sense = (0.36, 1.44, "RISE") if out_edge == "rise" else (1.44, 0.36, "FALL")
    body = (f"Va A 0 {pwl(a)}\nVb B 0 0\nVcin CIN 0 {VDD}\n"
            f"Xdut A B CIN VGND VNB VPB VPWR COUT SUM {cell}\nCsum SUM 0 0.5e-15\nCcout COUT 0 1e-15")
    hand = ngspice_b(tmp_path, f"fa_1_sum_{out_edge}", netlist, body, 0.5e-12, 4e-9,
                     [f".meas tran delay TRIG v(a) VAL=0.9 {'FALL' if out_edge == 'rise' else 'RISE'}=1 "
                      f"TARG v(sum) VAL=0.9 {sense}=1",
                      f".meas tran transition TRIG v(sum) VAL={low} {sense}=1 TARG v(sum) VAL={high} {sense}=1"],
                     options="reltol=1e-5 chgtol=1e-18 method=gear")
    hand = hand_values(hand, ["delay", "transition"])
    ours = {"delay": entry[f"delay_{out_edge}"], "transition": entry[f"slew_{out_edge}"]}
    print(f"SUM {out_edge}: ours {ours['delay']*1e3:.3f} / {ours['transition']*1e3:.3f} ps, deck "
          f"{hand['delay']*1e12:.3f} / {hand['transition']*1e12:.3f} ps")
    assert ours["transition"] == pytest.approx(hand["transition"] * 1e9, rel=0.003)
    assert ours["delay"] == pytest.approx(hand["delay"] * 1e9, rel=0.001)


# --- a hand-written subcircuit with a slowly settling inner node ------------------------------

SLOW_INVERTER = template("slowinv.spice")
SLOW_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SLOW_ARC = Arc("Y", "A", "negative_unate", (), 0)


def slow_part(tmp, extra="", slew=0.02, load=0.005, name="slowinv", text=None):
    netlist = tmp / f"{name}.spice"
    netlist.write_text(text or SLOW_INVERTER.format(extra=extra))
    return ch.Part("slowinv", "test", str(netlist), SLOW_PORTS, ["A"], ["Y"], [(SLOW_ARC, [slew], [load])],
                   cmax={SLOW_ARC.name: load})


def test_a_two_edge_run_differs_from_one_edge_and_the_product_does_not(tmp_path):
    kit, s = product_setup(tmp_path)
    part = slow_part(tmp_path)
    ramp, t1 = 0.02 / 0.6 * 1e-9, 50e-12
    t2 = t1 + ramp + 0.5e-9               # the second edge 0.5 ns after the first: d is still low
    body = "Xdut A VGND VNB VPB VPWR Y slowinv\nCload Y 0 5e-15\nVa A 0 {}"
    single = ngspice_b(tmp_path, "single", part.netlist, body.format(pwl([(0, VDD), (t1, VDD), (t1 + ramp, 0)])),
                       0.05e-12, 3e-9, [".meas tran cell_rise TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1"])
    double = ngspice_b(tmp_path, "double", part.netlist,
                       body.format(pwl([(0, 0), (t1, 0), (t1 + ramp, VDD), (t2, VDD), (t2 + ramp, 0)])),
                       0.05e-12, 4e-9, [".meas tran cell_rise TRIG v(a) VAL=0.9 FALL=1 TARG v(y) VAL=0.9 RISE=1"])
    entry = ch.run_parts(s, [part], workers=1)[0]["timing"][SLOW_ARC.name][0][0]
    single, double = hand_values(single, ["cell_rise"])["cell_rise"], hand_values(double, ["cell_rise"])["cell_rise"]
    assert abs(double - single) > 0.05 * single, (single, double)     # the first edge's state shows
    assert entry["delay_rise"] == pytest.approx(single * 1e9, rel=0.002)


LINEAR_RC = template("linear_rc.spice")


def test_an_output_that_never_settles_fails_naming_the_node(tmp_path):
    kit, s = product_setup(tmp_path)
    part = slow_part(tmp_path, text=LINEAR_RC.format(r=1e-6 / 5e-15), name="rc_1us")     # tau = 1 us
    with pytest.raises(edge_mod.NotSettled) as e:
        ch.run_parts(s, [part], workers=1)
    for text in ("not settled", "output Y", "vector A", "input transition 0.02 ns", "load 0.005 pF"):
        assert text in str(e.value)
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_an_output_whose_operating_point_is_off_its_rail_fails_at_once(tmp_path):
    kit, s = product_setup(tmp_path)
    part = slow_part(tmp_path, extra="Rleak Y VGND 5k")     # the high level sits well under the rail
    with pytest.raises(ch.ngspice.SpiceError, match="not at its rail, in the operating point of vector A"):
        ch.run_parts(s, [part], workers=1)
    assert not list((tmp_path / "cache").rglob("*.json"))


def settle_time(tau, ramp):
    """When a first-order lag of a linear ramp comes within 2 % of its final value (after the ramp)."""
    return ramp + tau * np.log(50 * tau / ramp * (1 - np.exp(-ramp / tau)))


@pytest.mark.parametrize("share, settles", [(0.97, True), (1.03, False)])
def test_settling_just_inside_and_just_past_the_last_widening(tmp_path, share, settles):
    from scipy.optimize import brentq
    kit, s = product_setup(tmp_path)
    slew, load = 0.02, 0.005
    ramp = slew / 0.6 * 1e-9
    last = ramp + 2 ** edge_mod.WIDENINGS * edge_mod.window(ramp, load, load, 1.0)   # after T_LEAD
    tau = brentq(lambda t: settle_time(t, ramp) - share * last, 1e-12, 1e-7)
    part = slow_part(tmp_path, text=LINEAR_RC.format(r=tau / (load * 1e-12)), slew=slew, load=load,
                     name=f"rc{share}")
    if settles:
        res = ch.run_parts(s, [part], workers=1)[0]
        assert res["stats"]["widenings"] == 2 * edge_mod.WIDENINGS       # both edges needed the last window
        assert res["timing"][SLOW_ARC.name][0][0]["delay_fall"] == pytest.approx(tau * np.log(2) * 1e9, rel=0.2)
    else:
        with pytest.raises(edge_mod.NotSettled, match="output Y"):
            ch.run_parts(s, [part], workers=1)


# --- a transient that stops on a too small time step runs again with tmax halved ---------------

class FakeSpice:
    """Stops the first `stops` tran lines with ngspice's message, then runs."""

    def __init__(self, stops, message="doAnalyses: TRAN:  Timestep too small; time = 5e-11"):
        self.stops, self.message, self.lines = stops, message, []

    def tran(self, line):
        self.lines.append(line)
        if len(self.lines) <= self.stops:
            raise edge_mod.ngspice.SpiceError(f"ngspice failed on '{line}': stderr {self.message}")


@pytest.mark.parametrize("stops", [0, 1, 2])
def test_a_stopped_transient_runs_again_with_tmax_halved(stops):
    ng = FakeSpice(stops)
    assert edge_mod.run_tran(ng, "tran 8.3333e-14 1.045204e-09 0 4.7968e-12") == stops
    print(ng.lines)
    assert ng.lines == ["tran 8.3333e-14 1.045204e-09 0 4.7968e-12", "tran 8.3333e-14 1.045204e-09 0 2.3984e-12",
                        "tran 8.3333e-14 1.045204e-09 0 1.1992e-12"][:stops + 1]


def test_a_transient_past_the_last_halving_or_stopped_otherwise_fails():
    ng = FakeSpice(edge_mod.HALVINGS + 1)
    with pytest.raises(edge_mod.ngspice.SpiceError, match="Timestep too small"):
        edge_mod.run_tran(ng, "tran 1e-13 1e-9 0 4e-12")
    assert len(ng.lines) == edge_mod.HALVINGS + 1
    ng = FakeSpice(1, "singular matrix: check node xdut.a")
    with pytest.raises(edge_mod.ngspice.SpiceError, match="singular matrix"):
        edge_mod.run_tran(ng, "tran 1e-13 1e-9 0 4e-12")
    assert len(ng.lines) == 1
    with pytest.raises(ValueError, match="not a 'tran tstep tstop 0 tmax' line"):
        edge_mod.halved("tran 1e-13 1e-9", 1)


def test_fa_1_aged_with_pbti_b_to_cout_at_0p01_ns_and_7p18_ff_completes(tmp_path):
    """The edge that stopped the grid study: fa_1 aged under the shipped profile (NBTI and PBTI),
    B falling with A = 1 and CIN = 0 at 0.01 ns into 7.184033 fF. Its first window does not settle,
    and the widened one stops at the ramp's first breakpoint unless tmax is halved once."""
    from udagecheck import flow
    from udagecheck.engine.procedures import timing as timing_mod
    cell = "sky130_fd_sc_hd__fa_1"
    kit, s = product_setup(tmp_path)
    fresh = extracted(tmp_path, cell)
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        flow.age_netlist(cell, "profiles/automotive_125C_10y.toml", fresh, tmp_path / "aged.spice")
    parts = ch.cell_parts(cell, kit["cells"][cell], str(tmp_path / "aged.spice"), "aged")
    arc, _i1, i2 = next(e for p in parts for e in p.arcs if e[0].name == "B->COUT:positive_unate:A1CIN0")
    part = next(p for p in parts if any(e[0] is arc for e in p.arcs))
    session = ch.Session(s, part)
    edge = next(e for e in timing_mod.edges(arc, 0.01, 0.007184033, i2[-1]) if not e.rising)
    v = session.edge(timing_mod, arc, edge, ("delay", "slew"))
    ch.forget_deck()
    print(f"fa_1 aged B->COUT fall at 0.01 ns, 7.184 fF: delay {v['delay'] * 1e12:.3f} ps, slew "
          f"{v['slew'] * 1e12:.3f} ps, {session.widenings} widenings, {session.halvings} tmax halvings")
    assert session.halvings == 1 and session.widenings == 1
    assert 0 < v["delay"] < 1e-9 and 0 < v["slew"] < 1e-9
