"""Derates against decks written here"""
import itertools
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tests.golden.test_golden import (BAR, MECHANISMS, T_LEAD, VDD, closed_form_dvth,  # noqa: E402
                                      hand_aged_netlist, hand_deck)
from udagecheck import profile as profile_mod, project  # noqa: E402
from udagecheck.liberty import kit as kit_mod  # noqa: E402
from udagecheck.findings import derate  # noqa: E402

PROFILE = ROOT / "profiles/automotive_125C_10y.toml"
RAIL = 0.02 * VDD

# Logic and duties of each cell, at one probability p of every input being high: a pMOS is stressed
# while its gate net is low, an nMOS while it is high. The inner nets are the inverted outputs:
# a_76_199 is !COUT and a_995_47 is !SUM of fa_1, a_47_47 is !(A & B) of xnor2_1, so their gates
# are low while that output is high.
P_COUT = lambda p: p * p * (3 - 2 * p)
P_SUM = lambda p: 3 * p * (1 - p) ** 2 + p ** 3
CELLS = {
    "sky130_fd_sc_hd__fa_1": {
        "inputs": ["A", "B", "CIN"],
        "outputs": {"COUT": lambda v: int(v["A"] + v["B"] + v["CIN"] >= 2),
                    "SUM": lambda v: (v["A"] + v["B"] + v["CIN"]) % 2},
        "duty": lambda p: {"pfet": {"A": 1 - p, "B": 1 - p, "CIN": 1 - p, "a_76_199": P_COUT(p), "a_995_47": P_SUM(p)},
                           "nfet": {"A": p, "B": p, "CIN": p, "a_76_199": 1 - P_COUT(p), "a_995_47": 1 - P_SUM(p)}},
    },
    "sky130_fd_sc_hd__xnor2_1": {
        "inputs": ["A", "B"],
        "outputs": {"Y": lambda v: int(v["A"] == v["B"])},
        "duty": lambda p: {"pfet": {"A": 1 - p, "B": 1 - p, "a_47_47": p * p},
                           "nfet": {"A": p, "B": p, "a_47_47": 1 - p * p}},
    },
}
HEADER_GATE = re.compile(r"^\*\s+(\S+) gate (\S+) \(logical \S+\) duty (\S+): dVth (\S+)", re.M)
HEADINGS = {"pfet": "* dVth per pfet", "nfet": "* dVth per nfet"}


# --- the product's side ------------------------------------------------------------------------

def product_gates(aged_netlist: Path) -> dict:
    """(kind, gate net) → (duty, dVth V) from the aged netlist's header, the kind from the heading
    each record stands under."""
    gates, kind = {}, None
    for line in aged_netlist.read_text().split(".subckt", 1)[0].splitlines():
        kind = next((k for k, h in HEADINGS.items() if line.startswith(h)), kind)
        for _device, gate, duty, dvth in HEADER_GATE.findall(line):
            gates[kind, gate] = (float(duty), float(dvth))
    return gates


# --- decks written here ------------------------------------------------------------------------

def side_states(cell: str, pin: str, in_rising: bool, out: str, out_rising: bool) -> list[dict]:
    """Every level of the other inputs under which `pin` moving that way moves `out` that way."""
    spec = CELLS[cell]
    others = [p for p in spec["inputs"] if p != pin]
    f = spec["outputs"][out]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        before, after = f({**side, pin: int(not in_rising)}), f({**side, pin: int(in_rising)})
        if (before, after) == (int(not out_rising), int(out_rising)):
            states.append(side)
    return states


def arc_deck(cell: str, netlist: Path, pin: str, in_rising: bool, out: str, out_rising: bool,
             side: dict, slew_ns: float, load_pf: float) -> str:
    # take models, temperature and options from the golden deck
    golden = hand_deck("sky130_fd_sc_hd__clkinv_8", netlist, {}, slew_ns, load_pf)
    settings = "\n".join(l for l in golden.splitlines() if l.split()[:1] in ([".lib"], [".temp"], [".option"]))

    ramp = slew_ns / 0.6 * 1e-9
    t_stop = T_LEAD + ramp + 1e-9 + 40e-9 * load_pf
    start, end = (0, VDD) if in_rising else (VDD, 0)
    spec = CELLS[cell]
    levels = "\n".join(f"V{p} {p} 0 {VDD * v}" for p, v in side.items())
    # the product loads every other output with 1 fF
    loads = "\n".join(f"Cload_{o} {o} 0 {(load_pf * 1e-12 if o == out else 1e-15):.6e}" for o in spec["outputs"])
    ports = " ".join(spec["inputs"] + ["VGND", "VNB", "VPB", "VPWR"] + list(spec["outputs"]))
    in_edge, out_edge = ("RISE" if in_rising else "FALL"), ("RISE" if out_rising else "FALL")
    state = ", ".join(f"{p}={v}" for p, v in side.items())
    deck = (Path(__file__).parent / "cases" / "derate_deck.sp").read_text().split("\n", 1)[1]
    return deck.format(cell=cell, pin=pin, out=out, state=state, settings=settings, netlist=netlist, vdd=VDD,
                       start=start, end=end, t_lead=T_LEAD, ramp_end=T_LEAD + ramp, t_stop=t_stop,
                       levels=levels, ports=ports, loads=loads, threshold=VDD / 2, in_edge=in_edge,
                       out_edge=out_edge, in_verb=in_edge.lower(), out_verb=out_edge.lower(),
                       pin_node=pin.lower(), out_node=out.lower())


def run_arc_deck(path: Path) -> dict:
    """ngspice -b on one deck in its own folder, one thread; delay in ns, levels in V."""
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    values = {k: float(v) for k, v in re.findall(r"^(delay|v_start|v_end)\s*=\s*(\S+)", r.stdout, re.M)}
    if set(values) != {"delay", "v_start", "v_end"}:
        raise AssertionError(f"ngspice -b {path} measured {values}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    values["delay"] *= 1e9
    return values


# --- the check ---------------------------------------------------------------------------------

def pick_cases(kit: dict) -> list:
    """fa_1's largest derate, and xnor2_1 A→Y's (the larger of its two unate groups), as the
    product forms them from the merged libraries."""
    libraries = {corner: derate.load_library(ROOT / "build/lib" / f"{corner}.lib", list(CELLS))
                 for corner in (project.FRESH, project.AGED)}
    cases = []
    for cell, choose in (("sky130_fd_sc_hd__fa_1", lambda d: True),
                         ("sky130_fd_sc_hd__xnor2_1", lambda d: (d.related_pin, d.pin) == ("A", "Y"))):
        derates, _small = derate.cell_derates(cell, kit["cells"][cell], libraries[project.FRESH][cell],
                                              libraries[project.AGED][cell])
        for d in derates:
            print(f"{project.short(cell)} {d.related_pin}->{d.pin} {d.timing_sense}: product derate "
                  f"{d.derate:.5f} ({d.edge} at {d.slew} ns, {d.load} pF)")
        cases.append((cell, max((d for d in derates if choose(d)), key=lambda d: d.derate)))
    return cases


def test_derate_decks(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "the ngspice binary is not on PATH"
    monkeypatch.chdir(ROOT)
    prof = profile_mod.load(PROFILE)
    kit = kit_mod.kit(project.FRESH, list(CELLS))
    cases = pick_cases(kit)

    misses, decks, runs = [], [], []
    for cell, d in cases:
        short = project.short(cell)
        arc = f"{short} {d.related_pin}->{d.pin} {d.timing_sense}"
        print(f"{arc}: product derate {d.derate:.5f}, {d.edge} at {d.slew} ns, {d.load} pF, fresh "
              f"{d.fresh * 1e3:.3f} ps, aged {d.aged * 1e3:.3f} ps")

        # shift each gate net
        spec = CELLS[cell]
        p = prof.p(spec["inputs"][0])
        assert all(prof.p(q) == p for q in spec["inputs"]), f"{short}: the closed forms take one p for every input"
        duties = spec["duty"](p)
        hand = {k: {g: closed_form_dvth(prof, prof.mechanism(MECHANISMS[k]), a) for g, a in duties[k].items()}
                for k in duties}
        aged_netlist = ROOT / project.netlist(project.AGED, cell)
        assert f"Profile {PROFILE.relative_to(ROOT).as_posix()}, " in aged_netlist.read_text(), f"{aged_netlist} is not aged under {prof.name}"
        theirs = product_gates(aged_netlist)
        ours = {(k, g) for k in hand for g in hand[k]}
        assert set(theirs) == ours, (f"{short}: the product aged gates {sorted(theirs)}, "
                                     f"the closed forms {sorted(ours)}")
        for k, g in sorted(ours):
            print(f"{short}: {k} gate {g} duty {duties[k][g]:.4f}, dVth {hand[k][g] * 1e3:.4f} mV; product "
                  f"duty {theirs[k, g][0]:.4f}, dVth {theirs[k, g][1] * 1e3:.4f} mV")

        # age a copy of the fresh netlist
        fresh_netlist = (ROOT / project.netlist(project.FRESH, cell)).resolve()
        own = tmp_path / f"{short}.hand.spice"
        own.write_text(hand_aged_netlist(fresh_netlist.read_text(), hand))

        # write one deck per side state and ageing
        out_rising = d.edge == "rise"
        in_rising = out_rising if d.timing_sense == "positive_unate" else not out_rising
        states = side_states(cell, d.related_pin, in_rising, d.pin, out_rising)
        for age, netlist in (("fresh", fresh_netlist), ("aged", own)):
            for side in states:
                name = f"{short}.{age}." + "".join(f"{q}{v}" for q, v in side.items())
                deck = tmp_path / name / "deck.sp"
                deck.parent.mkdir()
                deck.write_text(arc_deck(cell, netlist, d.related_pin, in_rising, d.pin, out_rising,
                                         side, d.slew, d.load))
                decks.append(deck)
                runs.append((arc, age, side, out_rising))

    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(run_arc_deck, decks))

    # take the slowest side state of each
    slowest = {}
    for (arc, age, side, out_rising), r in zip(runs, results):
        state = ", ".join(f"{q}={v}" for q, v in side.items())
        print(f"{arc} {age}, {state}: delay {r['delay'] * 1e3:.3f} ps, output {r['v_start']:.3f} V → {r['v_end']:.3f} V")
        if abs(r["v_start"] - (0 if out_rising else VDD)) > RAIL or abs(r["v_end"] - (VDD if out_rising else 0)) > RAIL:
            misses.append(f"{arc} {age}, {state}: output {r['v_start']:.3f} V → {r['v_end']:.3f} V, not rail to rail")
        slowest[arc, age] = max(slowest.get((arc, age), -math.inf), r["delay"])

    # compare with the product
    for cell, d in cases:
        arc = f"{project.short(cell)} {d.related_pin}->{d.pin} {d.timing_sense}"
        fresh, aged = slowest[arc, "fresh"], slowest[arc, "aged"]
        ours = aged / fresh
        where = (f"{arc}, cell_{d.edge} at {d.slew} ns, {d.load} pF: product derate {d.derate:.5f} "
                 f"(fresh {d.fresh * 1e3:.3f} ps, aged {d.aged * 1e3:.3f} ps), decks {ours:.5f} "
                 f"(fresh {fresh * 1e3:.3f} ps, aged {aged * 1e3:.3f} ps)")
        print(where)
        for what, product, deck in (("derate", d.derate, ours), ("fresh delay", d.fresh, fresh),
                                    ("aged delay", d.aged, aged)):
            if not math.isclose(product, deck, rel_tol=BAR):
                misses.append(f"{where}: {what} off by {100 * (product / deck - 1):+.2f} %")
    print(f"derate decks: {len(cases)} arcs, {len(decks)} transients, {len(misses)} misses")
    assert not misses, "\n".join(misses)
