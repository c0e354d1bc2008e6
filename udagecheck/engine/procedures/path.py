"""A timing path through the whole design

One transient a sensitising vector: every input port of the design is a PWL source, the start port
ramps along the library's normalized_driver_waveform from the DC steady state of the vector, and
every output port carries the load that the STA sets. t_0 is the start port's input threshold and
t_k the last crossing of stage k's output net, so the path delay is t_n − t_0. onset_k is the last
crossing of net k's slew threshold nearest its starting rail (20 % rising, 80 % falling), and the
edge travels in order where each t_k follows onset_(k−1).
"""
from __future__ import annotations

from dataclasses import dataclass

from ... import project
from .edge import T_LEAD, Step, pwl, ramp

DECK = project.DECKS / "path.sp"
WINDOW = 3e-9                 # s after the ramp for the edge to cross the design
# trap at reltol 1e-5 and chgtol 1e-16 moved no crossing of a four-stage carry path by more than
# 0.1 ps against reltol 1e-6 and chgtol 1e-18 (the tables' step) at a quarter of its time
STEP = Step("trap", 1e-5, 1e-16, 200)


@dataclass(frozen=True)
class Probe:
    """The nets of one path as SPICE nodes, stage outputs in order, and the load of every output."""
    name: str
    nodes: tuple                 # SPICE node of each stage's output net
    rising: tuple                # each one's edge
    load: float                  # pF on every output port


def lines(setup, inputs: list[str], outputs: list[str], probe: Probe, edge, scale: float) -> tuple[list[str], float]:
    """The control lines of one vector and its window's end, s."""
    points, r = ramp(setup.header, setup.vdd, edge.slew, T_LEAD, edge.rising)
    w = scale * (r + WINDOW)
    t_start, t_end = T_LEAD, T_LEAD + r + w
    side = dict(edge.side)
    alters = []
    for p in inputs:
        if p == edge.pin:
            alters.append(f"alter @vin_{p.lower()}[pwl] = {pwl(points)}")
        else:
            v = setup.vdd * side[p]
            alters.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]")
    alters += [f"alter cload_{o.lower()} = {probe.load * 1e-12:.6e}" for o in outputs]

    # time each stage's output at its threshold, and each stage's input as it leaves its rail
    crossings = []
    for k, (node, rising) in enumerate(zip(probe.nodes, probe.rising), start=1):
        o = "rise" if rising else "fall"
        crossings.append(f"meas tran t_{k} WHEN v({node})={setup.pct(f'output_threshold_pct_{o}'):.6g} "
                         f"{o.upper()}=LAST")
    stage_inputs = [(edge.pin.lower(), edge.rising)] + list(zip(probe.nodes, probe.rising))[:-1]
    for k, (node, rising) in enumerate(stage_inputs):
        o = "rise" if rising else "fall"
        level = setup.pct("slew_lower_threshold_pct_rise" if rising else "slew_upper_threshold_pct_fall")
        crossings.append(f"meas tran onset_{k} WHEN v({node})={level:.6g} {o.upper()}=LAST")

    i = "rise" if edge.rising else "fall"
    text = DECK.read_text().format(
        path=probe.name, slew=edge.slew, load=probe.load, alters="\n".join(alters),
        tstep=f"{min(r, w) / 200:.4e}", tstop=f"{t_end + 0.02 * w:.6e}", tmax=f"{setup.step.tmax(r, w):.4e}",
        out=edge.out.lower(), t_start=f"{t_start:.6e}", t_end=f"{t_end:.6e}", inp=edge.pin.lower(),
        v_in=f"{setup.pct(f'input_threshold_pct_{i}'):.6g}", in_edge=i.upper(), crossings="\n".join(crossings))
    return [l for l in text.splitlines() if l.strip() and not l.startswith("*")], t_end
