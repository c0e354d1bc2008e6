"""The golden-arc check (`make check-golden`, design review R7).

clkinv_8 A→Y and nor3_4 A→Y at one table entry (the kit's last input transition and first load,
where the pMOS edge is most sensitive to its threshold), at the profile and at its p = 0.9 variant,
with NBTI on every pMOS and PBTI on every nMOS. The product makes the shifts (profile → switch-level
stress → shift model), the aged netlists (udagecheck/aging/aged_netlist.py) and the four aged
entries (its characteriser, on an empty cache: 8 transients, A rising and falling at each). This
file makes each dVth of both kinds from closed forms written out below, ages its own copy of each
netlist, and runs four decks of its own in `ngspice -b`, each with both edges. Each dVth and each
aged cell_rise, rise_transition, cell_fall and fall_transition must agree within 0.5 %. A miss
prints "golden arc CELL A->Y, profile NAME: …", and a miss of an nMOS shift "…: nMOS dVth …".
"""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udagecheck import flow, profile as profile_mod, project
from udagecheck.liberty import kit as kit_mod
from udagecheck.engine import characterize as ch

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_100C_1v80"
BAR = 0.005
PROFILES = ["profiles/automotive_125C_10y.toml", "profiles/automotive_125C_10y_p09.toml"]
VDD = 1.8
T_LEAD = 50e-12

# The duty of each gate net's devices under the default stress condition, gate_low: a pMOS is
# stressed while its gate is low (1 − p of the input that drives it), an nMOS while it is high (p).
DUTIES = {
    "sky130_fd_sc_hd__clkinv_8": {"ports": "A VGND VNB VPB VPWR Y", "side": {},
                                  "duty": lambda p: {"pfet": {"A": 1 - p("A")}, "nfet": {"A": p("A")}}},
    "sky130_fd_sc_hd__nor3_4": {"ports": "A B C VGND VNB VPB VPWR Y", "side": {"B": 0, "C": 0},
                                "duty": lambda p: {"pfet": {"A": 1 - p("A"), "B": 1 - p("B"), "C": 1 - p("C")},
                                                   "nfet": {"A": p("A"), "B": p("B"), "C": p("C")}}},
}
MECHANISMS = {"pfet": "nbti", "nfet": "pbti"}
DEVICE = {"pfet": "pMOS", "nfet": "nMOS"}

# --- the shift at mission age, in closed form -------------------------------------------------
Q, EPS0, K_B = 1.602176634e-19, 8.8541878128e-12, 8.617333262e-5
EXPONENTS = {"h_diffusion": 1 / 4, "h2_diffusion": 1 / 6, "h_drift": 1 / 2, "h2_drift": 1 / 3}


def closed_form_dvth(prof, mech, alpha: float) -> float:
    """Trapping at its periodic peak plus interface states at the end of the last stress phase, with
    one mechanism's coefficients (`mech`, NBTI or PBTI, its own oxide) and the profile's mission.

    Trapping (Universal NBTI Compact Model, eqs. (2), (5)): after many cycles the peak is
    v_sat·(1 − a_s)/(1 − a_s·a_r), a_s = exp(−alpha·P/tau_c), a_r = exp(−(1 − alpha)·P/tau_e).
    Interface states (eq. (10) on each phase's own increment): each cycle k adds its stress time
    alpha·P to the equivalent time and keeps 1 − R0·(k·alpha·P)^(−m)·ln(1 + (1 − alpha)·P/tau_rec)
    of it, so after K = N − 1 whole cycles t_eq = alpha·P·(K − c·K^(1 − m)/(1 − m)) with
    c = R0·(alpha·P)^(−m)·ln(1 + (1 − alpha)·P/tau_rec); the last stress phase adds alpha·P, and
    the shift is A·t_eq^n with A = A_ref·exp(−Ea/k·(1/T − 1/T_ref))."""
    if alpha == 0:
        return 0.0
    P, N = prof.period, math.floor(prof.age / prof.period + 1e-9)
    v_sat = Q * mech.Ntrap0 * mech.toxe / (EPS0 * mech.epsrox)
    a_s = math.exp(-alpha * P / mech.tau_c)
    a_r = math.exp(-(1 - alpha) * P / mech.tau_e)
    trap = v_sat * (1 - a_s) / (1 - a_s * a_r)
    A = mech.A_ref * math.exp(-mech.Ea / K_B * (1 / prof.temperature - 1 / mech.T_ref))
    n = EXPONENTS[mech.exponent]
    K = N - 1
    c = mech.R0 * (alpha * P) ** (-mech.m) * math.log(1 + (1 - alpha) * P / mech.tau_rec)
    t_eq = alpha * P * (K - c * K ** (1 - mech.m) / (1 - mech.m)) + alpha * P
    return trap + A * t_eq ** n


# --- decks written here -----------------------------------------------------------------------

def hand_aged_netlist(fresh: str, dvth: dict) -> str:
    """The fresh netlist with each pfet's gate net g replaced by g_hand_p, one source per net raising
    it by the net's pMOS dVth, and each nfet's by g_hand_n, one source per net lowering it by the
    net's nMOS dVth (dvth: kind → gate net → V)."""
    out, used = [], set()
    for line in fresh.splitlines():
        f = line.split()
        kind = next((k for k in dvth if f and f[0].startswith("X") and len(f) > 5 and k in f[5]), None)
        if kind:
            used.add((kind, f[2]))
            f[2] = f"{f[2]}_hand_{kind[0]}"
            line = " ".join(f)
        elif f and f[0].lower() == ".ends":
            out += [f"Vhand_p_{g} {g}_hand_p {g} DC {v:.9e}" for g, v in dvth["pfet"].items()]
            out += [f"Vhand_n_{g} {g} {g}_hand_n DC {v:.9e}" for g, v in dvth["nfet"].items()]
        out.append(line)
    given = {(k, g) for k in dvth for g in dvth[k]}
    assert used == given, f"the netlist's gate nets {sorted(used)}, the closed forms' {sorted(given)}"
    return "\n".join(out) + "\n"


def hand_deck(cell: str, netlist: Path, side: dict, slew_ns: float, load_pf: float) -> str:
    ramp = slew_ns / 0.6 * 1e-9             # the kit's driver waveform: a linear ramp over slew/0.6
    others = "\n".join(f"V{p} {p} 0 {VDD * v}" for p, v in side.items())
    ports = DUTIES[cell]["ports"].split()
    rename = lambda a, y: " ".join({"A": a, "Y": y}.get(p, p) for p in ports)
    deck = (ROOT / "tests/cases/golden_deck.sp").read_text().split("\n", 1)[1]
    return deck.format(cell=cell, models=Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice",
                       netlist=netlist, vdd=VDD, t_lead=T_LEAD, ramp_end=T_LEAD + ramp, others=others,
                       ports_rise=rename("a_falls", "y_rises"), ports_fall=rename("a_rises", "y_falls"),
                       load=load_pf * 1e-12, t_stop=T_LEAD + 2 * ramp + 3e-9,
                       threshold=VDD / 2, low=0.2 * VDD, high=0.8 * VDD)


MEASURES = {"cell_rise": "delay_rise", "rise_transition": "slew_rise",
            "cell_fall": "delay_fall", "fall_transition": "slew_fall"}


def run_deck(path: Path) -> dict:
    """ngspice -b on one deck, with one thread (.spiceinit beside it: ngspice 45 ignores OMP_NUM_THREADS,
    and several runs sharing few cores slow each other by far more than their count otherwise)."""
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    values = dict(re.findall(rf"^({'|'.join(MEASURES)})\s*=\s*(\S+)", r.stdout, re.M))
    if set(values) != set(MEASURES):
        raise AssertionError(f"ngspice -b {path.name} measured {values}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return {k: float(v) * 1e9 for k, v in values.items()}


# --- the check --------------------------------------------------------------------------------

def test_golden_arcs(tmp_path, monkeypatch):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set: it must name the folder holding sky130A"
    assert shutil.which("ngspice"), "the ngspice binary is not on PATH"
    monkeypatch.chdir(ROOT)
    kit = kit_mod.kit(CORNER)
    setup = ch.setup(CORNER, kit, cache=tmp_path / "cache")      # an empty cache: all 8 transients run
    setup.build = str(tmp_path)
    misses, parts, decks, cases = [], [], [], []
    for path in PROFILES:
        prof = profile_mod.load(ROOT / path)
        assert prof.pbti, f"{path} has no PBTI tables: the check needs shifts of both kinds"
        mechs = {k: prof.mechanism(m) for k, m in MECHANISMS.items()}
        for cell, d in DUTIES.items():
            short = cell.removeprefix("sky130_fd_sc_hd__")
            where = f"golden arc {short} A->Y, profile {prof.name}"
            fresh = ROOT / project.netlist(CORNER, cell)
            assert fresh.is_file(), f"{fresh} is missing: run 'make netlists' first"
            # the product: shifts, aged netlist, and the entry by its characteriser
            aged = tmp_path / prof.name / f"{cell}.spice"
            records = flow.age_netlist(cell, str(ROOT / path), fresh, aged)
            # closed forms, per kind and gate net
            hand = {k: {g: closed_form_dvth(prof, mechs[k], a) for g, a in duties.items()}
                    for k, duties in d["duty"](prof.p).items()}
            theirs = {(r.kind, r.gate) for r in records}
            ours = {(k, g) for k in hand for g in hand[k]}
            if theirs != ours:
                misses.append(f"{where}: the product aged {sorted(theirs)}, the closed forms {sorted(ours)}")
                continue
            for k, g in sorted(ours, key=lambda e: (e[0] == "nfet", e[1])):
                peak = next(r.peak for r in records if (r.kind, r.gate) == (k, g))
                print(f"{where}: {DEVICE[k]} gate {g} dVth {peak * 1e3:.4f} mV, "
                      f"closed form {hand[k][g] * 1e3:.4f} mV")
            # compare every device record, pMOS first
            for r in sorted(records, key=lambda r: r.kind == "nfet"):
                expected = hand[r.kind][r.gate]
                if not math.isclose(r.peak, expected, rel_tol=BAR, abs_tol=1e-6):
                    what = "dVth" if r.kind == "pfet" else "nMOS dVth"
                    misses.append(f"{where}: {what} of {r.device} (gate {r.gate}) is {r.peak * 1e3:.4f} mV, "
                                  f"the closed form {expected * 1e3:.4f} mV")
            kit_parts = ch.cell_parts(cell, kit["cells"][cell], str(aged), f"golden-{prof.name}")
            part = next(p for p in kit_parts if any(a.related_pin == "A" for a, _i1, _i2 in p.arcs))
            arc, i1, i2 = next(e for e in part.arcs if e[0].related_pin == "A")
            slew, load = i1[-1], i2[0]
            part.arcs, part.pincaps, part.cmax = [(arc, [slew], [load])], [], {arc.name: i2[-1]}
            parts.append(part)
            # the deck written here
            own = tmp_path / prof.name / f"{short}.hand.spice"
            own.write_text(hand_aged_netlist(fresh.read_text(), hand))
            deck = tmp_path / prof.name / f"{short}.hand.sp"
            deck.write_text(hand_deck(cell, own.resolve(), d["side"], slew, load))
            decks.append(deck)
            cases.append((where, arc, slew, load))
    with ThreadPoolExecutor(4) as pool:
        hand_runs = list(pool.map(run_deck, decks))
        results = ch.run_parts(setup, parts, workers=4)
    for (where, arc, slew, load), res, hand in zip(cases, results, hand_runs):
        entry = res["timing"][arc.name][0][0]
        for name, key in MEASURES.items():
            ours, theirs = entry[key] * 1e3, hand[name] * 1e3
            print(f"{where}: {name} {ours:.3f} ps by the characteriser, {theirs:.3f} ps by the deck written here")
            if not math.isclose(ours, theirs, rel_tol=BAR):
                misses.append(f"{where}: aged {name} at {slew} ns, {load} pF is {ours:.3f} ps, the deck "
                              f"written here {theirs:.3f} ps ({100 * (ours / theirs - 1):+.2f} %)")

    # count the product's transients: one per edge of each entry, and one more per widening
    transients = sum(r["stats"]["transients"] for r in results)
    widenings = sum(r["stats"]["widenings"] for r in results)
    hits = sum(r["stats"]["hits"] for r in results)
    print(f"golden arcs: {len(cases)} entries, {transients} transients, {widenings} widenings, "
          f"{hits} cache hits, {len(misses)} misses")
    assert not misses, "\n".join(misses)
    assert hits == 0 and transients == 2 * len(cases) + widenings, \
        f"{transients} transients and {hits} cache hits for {len(cases)} entries of two edges ({widenings} widenings)"
