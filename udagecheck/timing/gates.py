"""Gates of the timed paths"""
from __future__ import annotations

import math

import pandas as pd

LIMIT_FRESH = 0.10            # (a) against fresh SPICE
LIMIT_AGED = 0.10             # (b) against aged SPICE
LIMIT_DERATE = 0.10           # (c) against aged SPICE
LIMIT_AGEING = 0.25           # (b) − (a) against aged − fresh SPICE, relative
FLOOR_AGEING_PS = 2.0         # ... or absolute

GATES = {
    "a": ("err_a", "OpenSTA fresh against fresh SPICE", f"within {LIMIT_FRESH:.0%}"),
    "b": ("err_b", "OpenSTA aged against aged SPICE", f"within {LIMIT_AGED:.0%}"),
    "c": ("err_c", "OpenSTA fresh with the derate scripts against aged SPICE", f"within {LIMIT_DERATE:.0%}"),
    "S2": ("ageing_miss_ps", "OpenSTA (b) − (a) against SPICE aged − fresh",
           f"within {LIMIT_AGEING:.0%} or {FLOOR_AGEING_PS:g} ps"),
}


class GateError(ValueError):
    pass


def finite(row: pd.Series, columns: list[str]) -> None:
    bad = [c for c in columns if not (isinstance(row[c], (int, float)) and math.isfinite(row[c]))]
    if bad:
        raise GateError(f"path {row['path']}: {', '.join(bad)} not a number")


def errors(table: pd.DataFrame) -> pd.DataFrame:
    """The gates' figures of each path where the path is judged by that gate: relative errors, the
    ageing miss, and beside them the derate scripts' margin over (b)."""
    out = table.copy()
    a, b = out.judged_a.astype(bool), out.judged_b.astype(bool)
    for _i, row in out[a].iterrows():
        finite(row, ["sta_a_ps", "spice_fresh_ps"])
    for _i, row in out[b].iterrows():
        finite(row, ["sta_a_ps", "sta_b_ps", "sta_c_ps", "spice_fresh_ps", "spice_aged_ps"])
    out["err_a"] = ((out.sta_a_ps - out.spice_fresh_ps) / out.spice_fresh_ps).where(a)
    out["err_b"] = ((out.sta_b_ps - out.spice_aged_ps) / out.spice_aged_ps).where(b)
    out["err_c"] = ((out.sta_c_ps - out.spice_aged_ps) / out.spice_aged_ps).where(b)
    out["c_over_b"] = ((out.sta_c_ps - out.sta_b_ps) / out.sta_b_ps).where(b)
    out["ageing_sta_ps"] = (out.sta_b_ps - out.sta_a_ps).where(b)
    out["ageing_spice_ps"] = (out.spice_aged_ps - out.spice_fresh_ps).where(b)
    out["ageing_miss_ps"] = out.ageing_sta_ps - out.ageing_spice_ps
    return out


def passes(gate: str, value: float, reference: float = math.nan) -> bool:
    """Whether one path's figure meets a gate; `reference` is SPICE's aged − fresh for S2."""
    if not math.isfinite(value):
        raise GateError(f"gate {gate}: {value} is not a number")
    if gate in ("a", "b", "c"):
        return abs(value) <= {"a": LIMIT_FRESH, "b": LIMIT_AGED, "c": LIMIT_DERATE}[gate]
    if gate == "S2":
        if not math.isfinite(reference):
            raise GateError(f"gate S2: SPICE's ageing {reference} is not a number")
        return abs(value) <= FLOOR_AGEING_PS or abs(value) <= LIMIT_AGEING * abs(reference)
    raise GateError(f"no gate {gate}")


def verdicts(table: pd.DataFrame) -> pd.DataFrame:
    """errors() with one column a gate: 'pass', 'miss' or '' where the path is not judged."""
    out = errors(table)
    for gate, (column, _what, _bound) in GATES.items():
        judged = out.judged_a if gate == "a" else out.judged_b
        out[f"gate_{gate}"] = [
            ("pass" if passes(gate, row[column], row["ageing_spice_ps"]) else "miss") if j else ""
            for (_i, row), j in zip(out.iterrows(), judged.astype(bool))]
    return out


def worst(table: pd.DataFrame, column: str) -> pd.Series | None:
    """The judged path with the largest |figure|, the first of equal ones."""
    values = table[column].dropna()
    if values.empty:
        return None
    return table.loc[values.abs().idxmax()]


def misses(judged: pd.DataFrame) -> list[str]:
    """One line a path and gate it misses."""
    out = []
    for gate, (column, what, bound) in GATES.items():
        for _i, row in judged[judged[f"gate_{gate}"] == "miss"].iterrows():
            value = f"{row[column]:+.1f} ps" if column.endswith("_ps") else f"{row[column]:+.2%}"
            out.append(f"gate {gate} ({what}, {bound}): path {row['path']} ({row['description']}) at {value}")
    return out
