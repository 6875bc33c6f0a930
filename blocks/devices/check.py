"""Spec rows of block 'devices': kit sanity figures (the models load and sit where the analysis assumes)."""
from __future__ import annotations

from .bench import vth_many

ROWS = {"vth_nlvt": "nlvt", "vth_nstd": "nstd", "vth_plvt": "plvt"}


def measure(rows, source="schematic", full=False):
    out = {}
    for r in rows:
        if r.id not in ROWS:
            raise KeyError(f"blocks/devices/check.py: no measurement for row '{r.id}'")
        out[r.id] = vth_many(ROWS[r.id], r.conds(full))
    return out
