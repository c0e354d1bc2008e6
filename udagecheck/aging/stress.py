"""Switch-level evaluation, pMOS stress (NBTI) and nMOS stress (PBTI)"""
from __future__ import annotations

import itertools
from collections import deque
from collections.abc import Mapping
from dataclasses import dataclass

from ..liberty import arcs
from . import netlist as nl

ONE = ("VPWR", "VPB")
ZERO = ("VGND", "VNB")
KIND = {"pfet": "pMOS", "nfet": "nMOS"}
CONDITIONS = ("gate_low", "gate_low_channel_high")
_WIRE = "rl"              # element letters that conduct at DC
_OPEN = "cd"              # element letters that do not


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    """One logical transistor: its fingers, terminals and size."""
    name: str
    fingers: tuple          # device names, natural order
    gate: str
    source: str
    drain: str
    w: float
    l: float
    model: str

    def _duty(self, condition: str, gate_only: float, with_channel: float) -> float:
        if condition == "gate_low":
            return gate_only
        if condition == "gate_low_channel_high":
            return with_channel
        raise StressError(f"stress_condition {condition!r}: one of {', '.join(CONDITIONS)}")


@dataclass(frozen=True)
class PmosStress(Transistor):
    """The stress of one logical pMOS of a cell under the input probabilities given."""
    kind = "pfet"                # a class attribute, not a field
    p_gate_low: float
    duty_gate_low: float
    duty_gate_low_channel_high: float
    p_gate_low_channel_unknown: float

    def duty(self, condition: str) -> float:
        """The duty fed to the shift model under the profile's stress_condition."""
        return self._duty(condition, self.duty_gate_low, self.duty_gate_low_channel_high)


@dataclass(frozen=True)
class NmosStress(Transistor):
    """The stress of one logical nMOS of a cell under the input probabilities given: the pMOS's
    senses turned over (PBTI stresses an nMOS while its gate is high)."""
    kind = "nfet"                # a class attribute, not a field
    p_gate_high: float
    duty_gate_high: float
    duty_gate_high_channel_low: float
    p_gate_high_channel_unknown: float

    def duty(self, condition: str) -> float:
        """The duty fed to the shift model under the profile's stress_condition, turned over:
        gate_low gives gate_high, gate_low_channel_high gives gate_high_channel_low."""
        return self._duty(condition, self.duty_gate_high, self.duty_gate_high_channel_low)


def _vector_text(inputs: list[str], v: tuple) -> str:
    return " ".join(f"{p}={b}" for p, b in zip(inputs, v))


def _edges(sub: nl.Subckt) -> tuple[list, list]:
    """(devices as (gate, kind, a, b)), (always-conducting wires as (a, b)); other elements refused.

    At DC a resistor or inductor line always conducts and a capacitor or diode never does (its
    junctions are reverse biased). Dot lines are ignored, and any other element inside the cell is
    refused by name."""
    devs = [(dv.g, dv.kind, dv.s, dv.d) for dv in sub.devices]
    wires = []
    for el in sub.others:
        letter = el.name[0].lower()
        if letter == ".":
            continue
        if letter in _WIRE and len(el.fields) >= 2:
            wires.append((el.fields[0], el.fields[1]))
        elif letter not in _OPEN:
            raise StressError(f"{sub.source}:{el.line}: element {el.name} has no switch-level "
                              f"meaning here (R and L conduct, C and D do not)")
    return devs, wires


def _resolve(nets: list[str], sources: dict[str, str], on: list, maybe: list) -> dict[str, str]:
    """Every net's value for fixed device states.

    A net n is "definitely joined" to a source through on devices only and "possibly joined" to it
    through on and unknown devices. Its value is:
        1  if n is definitely joined to a 1 source and not possibly joined to any 0 source;
        0  if n is definitely joined to a 0 source and not possibly joined to any 1 source;
        Z  if n is possibly joined to no source at all;
        X  otherwise (joined to both, or reached from a source only through an unknown device).
    With no unknown device this is the plain rule: joined to 1 only → 1, to 0 only → 0, to both
    → X, to neither → Z. A source is an ideal driver, so no value passes through it."""
    def groups(edges):
        parent = {n: n for n in nets if n not in sources}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        fed = []                      # (net, value of a source it touches)
        for a, b in edges:
            if a in sources and b in sources:
                continue
            if a in sources or b in sources:
                src, n = (a, b) if a in sources else (b, a)
                fed.append((n, sources[src]))
            else:
                ra, rb = find(a), find(b)
                if ra != rb:
                    parent[ra] = rb
        reach: dict[str, set] = {}
        for n, value in fed:
            reach.setdefault(find(n), set()).add(value)
        return {n: reach.get(find(n), set()) for n in parent}

    definite, possible = groups(on), groups(on + maybe)
    out = dict(sources)
    for n in definite:
        d, p = definite[n], possible[n]
        if d == {"1"} and "0" not in p:
            out[n] = "1"
        elif d == {"0"} and "1" not in p:
            out[n] = "0"
        elif not p:
            out[n] = "Z"
        else:
            out[n] = "X"
    return out


def evaluate(sub: nl.Subckt, vector: Mapping[str, int]) -> dict[str, str]:
    """Every net's value ('0', '1', 'X', 'Z') for one input vector {pin: 0/1}.

    X is unknown or a fight, Z is undriven. VPWR and VPB are 1 sources, VGND and VNB 0 sources, and
    each input pin is a source of its value in the vector; every other net, internal ones included,
    is resolved by _resolve. An nfet is on at gate 1 and a pfet at gate 0, each off at the other
    value and unknown at a gate of X or Z (it may or may not conduct).

    Every net starts at X and the rule is applied until nothing changes, because inner nets drive
    gates (fa_1's a_76_199 and a_995_47, mux2i_1's a_283_205). A gate only goes from X to a value,
    never back, so the iteration ends within as many rounds as there are nets."""
    devs, wires = _edges(sub)
    nets = list(dict.fromkeys(sub.nets + [n for w in wires for n in w]))
    sources = {n: "1" for n in ONE if n in nets}
    sources.update({n: "0" for n in ZERO if n in nets})
    for pin, v in vector.items():
        if pin in sources:
            raise StressError(f"{sub.name}: input {pin} is a supply")
        if pin not in nets:
            raise StressError(f"{sub.source}: input {pin} is no net of {sub.name}")
        if v not in (0, 1):
            raise StressError(f"{sub.name}: input {pin} = {v!r}, not 0 or 1")
        sources[pin] = str(int(v))
    values = {n: sources.get(n, "X") for n in nets}
    for _round in range(len(nets) + 2):
        on, maybe = list(wires), []
        for g, kind, a, b in devs:
            gv = values[g]
            if gv in "XZ":
                maybe.append((a, b))
            elif (gv == "1") == (kind == "nfet"):
                on.append((a, b))
        new = _resolve(nets, sources, on, maybe)
        if new == values:
            return values
        values = new
    raise StressError(f"{sub.name}: no fixpoint at {dict(vector)} after {len(nets) + 2} rounds")


def _pins(sub: nl.Subckt, kit_cell: dict) -> tuple[list[str], dict]:
    """The kit's inputs in order and {output: callable function}; each must be a port."""
    inputs = [p["name"] for p in kit_cell["pins"] if p["direction"] == "input"]
    outputs = {}
    for p in kit_cell["pins"]:
        if p["direction"] == "output":
            if not p.get("function"):
                raise StressError(f"{sub.name}: output {p['name']} has no Liberty function to check")
            outputs[p["name"]] = (p["function"], arcs.parse_function(p["function"]))
    missing = [n for n in inputs + list(outputs) if n not in sub.ports]
    if missing:
        raise StressError(f"{sub.source}: {', '.join(missing)} not among the ports of {sub.name} "
                          f"({' '.join(sub.ports)})")
    for s in ("VPWR", "VGND"):
        if s not in sub.nets:
            raise StressError(f"{sub.source}: {sub.name} has no {s}")
    if not outputs:
        raise StressError(f"{sub.name}: no output in the kit's pins")
    return inputs, outputs


def truth_table(sub: nl.Subckt, kit_cell: dict) -> list[tuple[tuple, dict]]:
    """(vector, net values) for every input vector, checked: every transistor's gate at 0 or 1 and
    every output equal to its Liberty function; else StressError naming each fault and its vector,
    in one line."""
    inputs, outputs = _pins(sub, kit_cell)
    transistors = [(kind, t) for kind in ("pfet", "nfet") for t in nl.logical_transistors(sub, kind)]
    rows, faults = [], []
    for v in itertools.product((0, 1), repeat=len(inputs)):
        vec = dict(zip(inputs, v))
        values = evaluate(sub, vec)
        for kind, t in transistors:
            if values[t.g] not in "01":
                faults.append(f"{KIND[kind]} {'/'.join(d.name for d in t.fingers)} gate {t.g} is "
                              f"{values[t.g]} at {_vector_text(inputs, v)}")
        for out, (text, f) in outputs.items():
            want = str(f(vec))
            if values[out] != want:
                faults.append(f"output {out} is {values[out]}, its function {text} gives {want}, "
                              f"at {_vector_text(inputs, v)}")
        rows.append((v, values))
    if faults:
        more = f"; … and {len(faults) - 20} more" if len(faults) > 20 else ""
        raise StressError(f"{sub.source}: {sub.name} fails its switch-level check: "
                          + "; ".join(faults[:20]) + more)
    return rows


def _probabilities(sub: nl.Subckt, inputs: list[str], probabilities) -> list[float]:
    if hasattr(probabilities, "p") and not isinstance(probabilities, Mapping):
        ps = [probabilities.p(pin) for pin in inputs]
    else:
        extra = sorted(set(probabilities) - set(inputs))
        missing = [pin for pin in inputs if pin not in probabilities]
        if extra or missing:
            raise StressError(f"{sub.name}: probabilities " + "; ".join(
                ([f"missing for {', '.join(missing)}"] if missing else [])
                + ([f"given for {', '.join(extra)}, not an input"] if extra else []))
                + f" (inputs {' '.join(inputs)})")
        ps = [probabilities[pin] for pin in inputs]
    for pin, p in zip(inputs, ps):
        if not isinstance(p, (int, float)) or not 0.0 <= p <= 1.0:
            raise StressError(f"{sub.name}: p({pin}) = {p!r} is not a probability in [0, 1]")
    return [float(p) for p in ps]


def _source_drain(sub: nl.Subckt, pair: tuple, kind: str = "pfet") -> tuple[str, str]:
    """(source, drain) of a logical transistor: the source is the terminal with fewer devices of
    its kind between it and its rail (VPWR for a pfet, VGND for an nfet), whatever their gates; a
    tie goes to the natural order of the names."""
    dist = {n: 0 for n in (ONE if kind == "pfet" else ZERO) if n in sub.nets}
    queue = deque(dist)
    while queue:
        n = queue.popleft()
        for dv in sub.devices:
            if dv.kind == kind and n in (dv.s, dv.d):
                m = dv.d if n == dv.s else dv.s
                if m not in dist:
                    dist[m] = dist[n] + 1
                    queue.append(m)
    a, b = sorted(pair, key=lambda n: (dist.get(n, len(dist) + 1), nl.natural_key(n)))
    return a, b


def pmos_stress(sub: nl.Subckt, kit_cell: dict, probabilities) -> list[PmosStress]:
    """Per logical pMOS: P(gate low) and the duty under both stress conditions.

    probabilities: a profile (its p(pin)) or {input pin: P(pin = 1)} naming every input, no other.
    The inputs are taken as independent, and over the input vectors v:
        p_gate_low                  = Σ_v P(v)·[gate = 0]
        duty_gate_low               = p_gate_low
        duty_gate_low_channel_high  = Σ_v P(v)·[gate = 0 and channel ≠ 0]
        p_gate_low_channel_unknown  = Σ_v P(v)·[gate = 0 and channel X or Z]

    The channel is the value of the pMOS's source and drain nets, which are one net while it is on.
    A supply terminal counts as its value, and two different values make X. A channel at 0 means
    Vgs ≈ 0 and so no NBTI stress (nor3_4's C pMOS: (1 − p)^3 against 1 − p under gate_low). A
    channel at X or Z counts as stressed, which is pessimistic. An undriven channel is held by
    leakage, and in a pMOS stack the off device nearer VPWR (Vgs = 0) leaks more than the one below
    it (Vgs > 0), so the channel sits near VPWR. The optimistic reading (channel driven to 1 only)
    is duty_gate_low_channel_high − p_gate_low_channel_unknown.

    nor3_4's B pMOS is such a case: with A = 1, B = 0, C = 1 its channel (a_27_297, a_449_297) is
    undriven, so its duty is (1 − pB)·(1 − pA + pA·pC), not (1 − pA)·(1 − pB).

    A cell with no pfet gives an empty list (nothing in it ages by NBTI), and its function is still
    checked."""
    return transistor_stress(sub, kit_cell, probabilities, ("pfet",))


def nmos_stress(sub: nl.Subckt, kit_cell: dict, probabilities) -> list[NmosStress]:
    """Per logical nMOS: P(gate high) and the duty under both stress conditions, the senses of
    pmos_stress turned over. Over the input vectors v:
        p_gate_high                  = Σ_v P(v)·[gate = 1]
        duty_gate_high               = p_gate_high
        duty_gate_high_channel_low   = Σ_v P(v)·[gate = 1 and channel ≠ 1]
        p_gate_high_channel_unknown  = Σ_v P(v)·[gate = 1 and channel X or Z]

    A channel at 1 means Vgs ≈ 0 and so no PBTI stress (a stacked nMOS whose drain side is at 1:
    nand2_1's A nMOS is stressed under gate_high_channel_low only while B is 1 too). A channel at X
    or Z counts as stressed, which is pessimistic, as for the pMOS."""
    return transistor_stress(sub, kit_cell, probabilities, ("nfet",))


def transistor_stress(sub: nl.Subckt, kit_cell: dict, probabilities, kinds: tuple) -> list:
    """The stress of every logical transistor of the kinds given ('pfet', 'nfet'), in that order,
    from one evaluation of the cell's vectors."""
    rows = truth_table(sub, kit_cell)
    inputs, _outputs = _pins(sub, kit_cell)
    ps = _probabilities(sub, inputs, probabilities)
    weights = []
    for v, _values in rows:
        w = 1.0
        for bit, p in zip(v, ps):
            w *= p if bit else 1.0 - p
        weights.append(w)
    record = {"pfet": PmosStress, "nfet": NmosStress}
    return [record[kind](*fields) for kind in kinds for fields in _stress(sub, rows, weights, kind)]


def _stress(sub: nl.Subckt, rows: list, weights: list, kind: str) -> list[tuple]:
    """The fields of each logical transistor of `kind`: its names, terminals and size, then P(gate
    on), the duty under each condition and the share with the channel unknown. A pfet's gate is on
    at 0 and an nfet's at 1. An on device whose channel sits at its gate's value has Vgs ≈ 0 and is
    not stressed under the channel condition; any other channel value, X and Z too, is."""
    on = "0" if kind == "pfet" else "1"
    out = []
    for t in nl.logical_transistors(sub, kind):
        gate_on = stressed = unknown = 0.0
        for (_v, values), w in zip(rows, weights):
            if values[t.g] != on:
                continue
            a, b = (values[n] for n in t.pair)
            channel = a if a == b else "X"
            gate_on += w
            if channel != on:
                stressed += w
            if channel in "XZ":
                unknown += w
        source, drain = _source_drain(sub, t.pair, kind)
        out.append((t.name, tuple(d.name for d in t.fingers), t.g, source, drain,
                    t.w, t.l, t.model, gate_on, gate_on, stressed, unknown))
    return out
