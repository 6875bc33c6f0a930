"""Spec rows of block 'cells' (spec/table.toml): measured on the xschem netlists of the committed
schematics (source 'schematic') or on the extracted layout netlists (source 'pex').

`override=` overrides one or more cells' netlist files ({cell name: path}); the planted-fault
test feeds a skewed inverter through exactly this code.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni.sim import Cond, parallel

from . import bench, netlists
from .func import functional
from .topology import TOPOS

INV = "somni_inv_x1"


def _text(cell, source, override):
    return netlists.text(cell, source, override)


def fo4(cell: str, cond: Cond, source="schematic", override=None) -> bench.Delays:
    topo = netlists.topo_of(cell)
    return bench.fo4_delays(f"chk_fo4_{cell}", _text(cell, source, override), [("0", cell)], topo, cond)


def clkq(cond: Cond, source="schematic", override=None) -> bench.ClkQ:
    cell = "somni_dff_x1"
    txt = _text(cell, source, override) + "\n" + _text(INV, source, override)
    return bench.dff_clkq(f"chk_clkq_{cell}", txt, [("0", cell)], INV, cond)


def worst_mismatch(cond: Cond, source="schematic", override=None, cells=None) -> float:
    """Largest |rise - fall| / mean FO4 delay over the cells (DFF: clock-to-Q), in %."""
    cells = cells or netlists.cell_names()

    def one(c):
        if TOPOS[netlists.topo_of(c)].seq:
            return abs(float(clkq(cond, source, override).mismatch[0]))
        return abs(float(fo4(c, cond, source, override).mismatch[0]))
    return 100 * max(parallel(one, cells))


def func_margin(cond: Cond, source="schematic", override=None, cells=None) -> float:
    """Worst functional margin over all cells, % of VDD (>= 0: every sample within 10 % of its rail)."""
    cells = cells or netlists.cell_names()
    inv = _text(INV, source, override)
    def one(c):
        f = functional(netlists.topo_of(c), c, _text(c, source, override), inv if c != INV else "", INV, cond)
        return 100 * f.margin
    return min(parallel(one, cells))


def inv_leak(cond: Cond, source="schematic", override=None) -> float:
    from .characterize import comb_leakage
    lk = comb_leakage(INV, cond, _text(INV, source, override))
    return 1e12 * max(lk.values())   # pA, worst input state


def _both(q: bench.ClkQ):
    return [q.tcq_r[0], q.tcq_f[0]]


MEASURES = {
    "cells_inv_fo4": lambda c, s, o: 1e9 * float(fo4(INV, c, s, o).tpd[0]),
    "cells_rf_tt": lambda c, s, o: worst_mismatch(c, s, o),
    "cells_rf_corners": lambda c, s, o: worst_mismatch(c, s, o),
    "cells_inv_energy": lambda c, s, o: 1e15 * float(fo4(INV, c, s, o).energy[0]),
    "cells_dff_clkq": lambda c, s, o: 1e9 * float(np.mean(_both(clkq(c, s, o)))),
    "cells_func": lambda c, s, o: func_margin(c, s, o),
    "cells_func_045": lambda c, s, o: func_margin(c, s, o),
    "cells_inv_leak": lambda c, s, o: inv_leak(c, s, o),
}


# rows measured per cell and reduced over the cell set (one flat job list: no nested thread pools)
PER_CELL = {
    "cells_rf_tt": (lambda cell, c, s, o: 100 * _mismatch_one(cell, c, s, o), max),
    "cells_rf_corners": (lambda cell, c, s, o: 100 * _mismatch_one(cell, c, s, o), max),
    "cells_func": (lambda cell, c, s, o: _func_one(cell, c, s, o), min),
    "cells_func_045": (lambda cell, c, s, o: _func_one(cell, c, s, o), min),
}


def _mismatch_one(cell, cond, source, override):
    if TOPOS[netlists.topo_of(cell)].seq:
        return abs(float(clkq(cond, source, override).mismatch[0]))
    return abs(float(fo4(cell, cond, source, override).mismatch[0]))


def _func_one(cell, cond, source, override):
    inv = _text(INV, source, override) if cell != INV else ""
    return 100 * functional(netlists.topo_of(cell), cell, _text(cell, source, override), inv, INV, cond).margin


def measure(rows, source: str = "schematic", full: bool = False, override: dict | None = None):
    jobs = []
    cells = netlists.cell_names()
    for r in rows:
        if r.id not in MEASURES:
            raise KeyError(f"blocks/cells/check.py: no measurement for row '{r.id}'")
        for c in r.conds(full):
            jobs += [(r.id, c, cell) for cell in cells] if r.id in PER_CELL else [(r.id, c, None)]

    def one(j):
        rid, c, cell = j
        if cell is None:
            return MEASURES[rid](c, source, override)
        return PER_CELL[rid][0](cell, c, source, override)
    vals = parallel(one, jobs)
    acc: dict = {}
    for (rid, c, cell), v in zip(jobs, vals):
        acc.setdefault(rid, {}).setdefault(c.label, []).append(v)
    return {rid: {lab: (PER_CELL[rid][1](vs) if rid in PER_CELL else vs[0]) for lab, vs in d.items()}
            for rid, d in acc.items()}
