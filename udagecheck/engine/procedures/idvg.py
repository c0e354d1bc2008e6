"""ID(VG) of one pfet"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ... import project

DECK = project.DECKS / "idvg.sp"
VD = 0.1                      # |VD|, V
STEP = 1e-3                   # V between the points of the sweep
# abstol well under the sweep's smallest current near threshold (tens of nA)
OPTIONS = "reltol=1e-6 abstol=1e-15"
SWEEP_VECTORS = ["v-sweep", "vd#branch"]
POINT_VECTORS = ["vd#branch"]


@dataclass(frozen=True, order=True)
class Device:
    """A distinct pfet of the cells: its model and its drawn size."""
    model: str
    w: float                     # µm
    l: float                     # µm

    @property
    def name(self) -> str:
        return f"{self.model.removeprefix('sky130_fd_pr__')} w={self.w:g} l={self.l:g}"

    @property
    def slug(self) -> str:
        return f"{self.model}.w{self.w:g}.l{self.l:g}"


def deck(setup, device: Device) -> str:
    """The pfet with its source and bulk at 0 V, its drain at -VD and its gate behind Vnbti_Xp, the
    series source of the aged netlists."""
    return DECK.read_text().format(model=device.model, w=f"{device.w:g}", l=f"{device.l:g}",
                                   corner=setup.corner, models=setup.models, process=setup.process,
                                   temp=setup.temp, options=OPTIONS, vd=f"{-VD:g}")


def sweep_lines(vdd: float) -> list[str]:
    """The unshifted sweep of the gate net, -vdd to 0 V."""
    return ["alter vnbti_xp dc = 0", f"dc vg {-vdd:g} 0 {STEP:g}"]


def point_lines(vg: float, dvth: float) -> list[str]:
    """One operating point: the gate net at vg and the series source at the shift dvth (V). It sets
    every source it depends on, so it depends on no earlier point of its session."""
    return [f"alter vg dc = {vg:.9e}", f"alter vnbti_xp dc = {dvth:.9e}", "op"]


def drain_current(values: list[float], where: str) -> np.ndarray:
    """The magnitude of the pfet's drain current, A, from i(vd). The current leaves the drain into
    Vd's positive node, so a value that is not positive fails."""
    i = np.asarray(values, dtype=float)
    bad = np.flatnonzero(~(i > 0))
    if bad.size:
        raise ValueError(f"{where}: i(vd) is {i[bad[0]]:.4g} A at point {bad[0]}, not a current out of "
                         "the pfet's drain")
    return i
