"""One input edge from the DC steady state of its starting vector

Every input source holds the starting vector from t = 0; the driven pin ramps at T_LEAD along the
library's normalized_driver_waveform. `tran` computes its operating point at t = 0 with the
sources at those values, so every node of the cell, inner nodes included, starts at the DC
steady state of the vector, whatever the last point left behind.

The window after the ramp starts at `window(...)` and doubles while the output has not reached its
final rail within RAIL_TOLERANCE at the window's end; a point that has not settled after
WIDENINGS doublings fails with NotSettled, naming the node, the vector, the input transition and
the load. The rails are judged before any delay or slew measure runs, so a measure never fails
only because its edge had not finished.

The time step follows the output edge, not the input ramp: tmax is a 200th of the window, which
grows with the load, and trapezoidal integration at reltol 1e-6 with a charge tolerance below a
femtofarad node's charge takes its steps where the output moves. udagecheck/studies/timestep.py holds the
study that chose STEP against a converged reference.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import ngspice

T_LEAD = 50e-12               # the starting vector's quiet time before the ramp, s
RAIL_TOLERANCE = 0.02         # share of the supply: "at a rail"
WIDENINGS = 3                 # window doublings after the first window
WINDOW_FIXED = 0.2e-9         # s after the ramp, at any load
WINDOW_PER_LOAD = 6e-9        # s more at the arc's largest characterised load
HALVINGS = 2                  # tmax halvings of a transient that stops on a too small time step


@dataclass(frozen=True)
class Step:
    """Integration method, tolerances and largest time step of an edge's transient."""
    method: str                  # ngspice's method option: trap or gear
    reltol: float
    chgtol: float                # C; ngspice's default 1e-14 is more than a femtofarad node holds
    window_steps: int            # tmax = window / window_steps
    ramp_steps: int | None = None    # and tmax ≤ ramp / ramp_steps, where set

    def options(self) -> str:
        return f"reltol={self.reltol:g} chgtol={self.chgtol:g} method={self.method}"

    def tmax(self, ramp_s: float, window_s: float) -> float:
        t = window_s / self.window_steps
        return max(0.2e-12, min(t, ramp_s / self.ramp_steps) if self.ramp_steps else t)


STEP = Step("trap", 1e-6, 1e-18, 200)


class NotSettled(ngspice.SpiceError):
    """The output had not reached its final rail at the end of the last window."""


@dataclass(frozen=True)
class Edge:
    """One transient: `pin` ramps up (rising) or down with the other inputs held at `side`."""
    pin: str
    rising: bool
    side: tuple                  # ((pin, 0/1), ...) of the other inputs
    out: str                     # the output watched
    out_rising: bool
    slew: float                  # input transition, ns
    load: float                  # load on `out`, pF
    cmax: float                  # the arc's largest load, pF (sets the first window)

    def vector(self) -> str:
        """The starting vector and the move, e.g. 'A 0→1, B=1, C=0'."""
        move = f"{self.pin} {'0→1' if self.rising else '1→0'}"
        return ", ".join([move] + [f"{p}={v}" for p, v in self.side])


def driver_times(header: dict, slew_ns: float) -> list[tuple[float, float]]:
    """(time s, share of swing) of the library's normalized_driver_waveform at an input transition."""
    w = header["normalized_driver_waveform"]
    idx = w["index_1"]
    if not idx[0] <= slew_ns <= idx[-1]:
        raise ValueError(f"input transition {slew_ns} ns is outside the driver waveform's "
                         f"index_1 {idx[0]} … {idx[-1]} ns")
    k = max(i for i in range(len(idx) - 1) if idx[i] <= slew_ns) if slew_ns < idx[-1] else len(idx) - 2
    f = (slew_ns - idx[k]) / (idx[k + 1] - idx[k])
    row = [a + f * (b - a) for a, b in zip(w["values"][k], w["values"][k + 1])]
    return [(t * 1e-9, v) for t, v in zip(row, w["index_2"])]


def pwl(points: list[tuple[float, float]]) -> str:
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def ramp(header: dict, vdd: float, slew_ns: float, t1: float, rising: bool) -> tuple[list, float]:
    """The driven pin's PWL: its starting level from t = 0, the driver waveform from t1. Returns
    the points and the ramp's length."""
    wave = driver_times(header, slew_ns)
    start = 0.0 if rising else vdd
    pts = [(0.0, start)] + [(t1 + t, (v if rising else 1 - v) * vdd) for t, v in wave]
    return pts, wave[-1][0]


def window(ramp_s: float, load: float, cmax: float, scale: float) -> float:
    """Time after the ramp ends: grows with the load relative to the arc's largest."""
    return scale * (ramp_s + WINDOW_FIXED + WINDOW_PER_LOAD * load / cmax)


def stimulus(setup, inputs: list[str], outputs: list[str], edge: Edge, scale: float) -> dict:
    """The alter lines and times of one edge's transient."""
    pts, r = ramp(setup.header, setup.vdd, edge.slew, T_LEAD, edge.rising)
    w = window(r, edge.load, edge.cmax, scale)
    t_end = T_LEAD + r + w
    side = dict(edge.side)
    alters = [f"alter @vin_{edge.pin.lower()}[pwl] = {pwl(pts)}"]
    for p in inputs:
        if p != edge.pin:
            v = setup.vdd * side[p]
            alters.append(f"alter @vin_{p.lower()}[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]")
    alters += [f"alter cload_{o.lower()} = {edge.load * 1e-12 if o == edge.out else 1e-15:.6e}"
               for o in outputs]
    return dict(alters="\n".join(alters), slew=edge.slew, load=edge.load, out=edge.out.lower(),
                in_edge="RISE" if edge.rising else "FALL", tstep=f"{min(r, w) / 200:.4e}",
                tstop=f"{t_end + 0.02 * w:.6e}", tmax=f"{setup.step.tmax(r, w):.4e}",
                t_start=f"{T_LEAD:.6e}", t_end=f"{t_end:.6e}")


def at_rail(setup, value: float, high: bool) -> bool:
    return abs(value - (setup.vdd if high else 0.0)) <= RAIL_TOLERANCE * setup.vdd


def crossings(time: list, v: list, t_from: float, t_to: float, level: float) -> int:
    """How often a waveform crosses a level within a window."""
    side = [x > level for t, x in zip(time, v) if t_from <= t <= t_to]
    return sum(a != b for a, b in zip(side, side[1:]))


def halved(line: str, k: int) -> str:
    """A `tran tstep tstop 0 tmax` line with tmax divided by 2**k."""
    f = line.split()
    if len(f) != 5 or f[0] != "tran":
        raise ValueError(f"not a 'tran tstep tstop 0 tmax' line: '{line}'")
    f[4] = f"{float(f[4]) / 2 ** k:.4e}"
    return " ".join(f)


def run_tran(ng, line: str) -> int:
    """Run a tran line, and again with tmax halved while ngspice stops it on a time step too small,
    at most HALVINGS times; returns the halvings taken.

    With a fast ramp into a node behind a gate's ageing source, trapezoidal integration can cut its
    step to nothing at the ramp's first breakpoint once a widened window has doubled tmax (fa_1
    aged, B->COUT at 0.01 ns and 7.18 fF: tmax 4.8 ps stops, 2.4 ps runs). A finer tmax only
    comes closer to the converged reference, and the cache key stays that of the line as written,
    because only a run that stopped is ever run again."""
    for k in range(HALVINGS + 1):
        try:
            ng.tran(halved(line, k) if k else line)
            return k
        except ngspice.SpiceError as e:
            if k == HALVINGS or "timestep too small" not in str(e).lower():
                raise
    raise AssertionError("unreachable")


def measure(setup, ng_get, deck_path: Path, make_lines, edge: Edge, what: str) -> tuple[dict, int]:
    """Run one edge, widening its window until the output rests at its final rail.

    `make_lines(scale)` gives the control lines (alters, tran, v_start, v_end, the measures).
    Returns the measured values, with the time points of the last transient as `points` and its
    tmax halvings as `halvings`, and the number of widenings it took. The output must start at
    the rail its vector gives (else SpiceError: the operating point is not the function's) and
    cross mid-supply exactly once (else SpiceError: a non-monotonic edge)."""
    out_node = edge.out.lower()
    halvings = 0
    for attempt in range(WIDENINGS + 1):
        lines, t_end = make_lines(2.0 ** attempt)
        ng = ng_get()
        values, settled = {}, True
        for line in lines:
            if line.startswith("meas "):
                name = line.split()[2]
                values[name] = ng.meas(line)
                if name == "v_start" and not at_rail(setup, values[name], not edge.out_rising):
                    raise ngspice.SpiceError(
                        f"{what}: output {edge.out} starts at {values[name]:.4g} V, not at its rail, "
                        f"in the operating point of vector {edge.vector()}", deck_path, ng.log)
                if name == "v_end" and not at_rail(setup, values[name], edge.out_rising):
                    settled = False
                    break
            elif line.startswith("tran "):
                halvings += run_tran(ng, line)
            else:
                ng.command(line)
        if settled:
            time = ng.vector("time")
            n = crossings(time, ng.vector(out_node), 0.0, t_end, setup.vdd / 2)
            if n != 1:
                raise ngspice.SpiceError(f"{what}: output {edge.out} crosses mid-supply {n} times "
                                         f"(vector {edge.vector()})", deck_path, ng.log)
            values["points"] = len(time)
            values["halvings"] = halvings
            return values, attempt
    raise NotSettled(f"{what}: not settled: output {edge.out} at {values['v_end']:.4g} V, "
                     f"{RAIL_TOLERANCE:.0%} of the supply from its rail not reached "
                     f"{t_end * 1e9:.4g} ns after the start ({WIDENINGS} widenings); vector "
                     f"{edge.vector()}, input transition {edge.slew} ns, load {edge.load} pF",
                     deck_path, ng.log)
