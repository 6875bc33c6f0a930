"""Spec measurements of the bias block (somni/check.py contract).

* bias_iout: output current of the unit mirror (pin iout held at VDD/2), mean of the last
  bench.AVG_WINDOW of a bench.TSTOP transient that starts from a supply ramp (nA);
* bias_startup: time from the start of the ramp until the output current stays within 5 % of that
  settled figure (us); inf when the settled current is below bias_iout's lower limit (stuck);
* bias_power: VDD x the block's own supply current, the output current left out (uW);
* bias_iout_mc: the output current of MC_COUNT fixed-seed mismatch samples, the sample furthest
  outside the middle of bias_iout's range (nA).
One deck per process corner holds every temperature and supply of the rows (bench.sweep).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni import spec
from somni.sim import parallel

from . import bench, schematic

MC_SEED = 7
MC_COUNT = 30
MONTE_CARLO = {"bias_iout_mc": (MC_SEED, MC_COUNT)}      # somni.check contract
SWEPT = ("bias_iout", "bias_startup", "bias_power")


def _floor(rows) -> float:
    r = next((r for r in rows if r.id == "bias_iout"), None) or spec.row("bias_iout")
    return r.limit[0] * 1e-9


def measure(rows, source: str = "schematic", full: bool = False, netlist: Path | None = None, log=None) -> dict:
    if source != "schematic":
        from somni.errors import SomniError
        raise SomniError("bias: no layout yet, SOURCE=pex has no extracted netlist (spec/gaps.toml)")
    nl = Path(netlist) if netlist is not None else schematic.netlist()
    rows = [r for r in rows if r.block == "bias"]
    conds = {c for r in rows if r.id in SWEPT for c in r.conds(full)}
    corners = sorted({c.corner for c in conds})
    temps = {k: sorted({c.temp for c in conds if c.corner == k}) for k in corners}
    sups = {k: sorted({c.vdd for c in conds if c.corner == k}) for k in corners}
    got = {}
    for part in parallel(lambda k: bench.sweep(nl, k, temps[k], sups[k]), corners):
        got.update(part)
    floor = _floor(rows)
    out = {r.id: {} for r in rows}
    for r in rows:
        for c in r.conds(full):
            if r.id == "bias_iout_mc":
                continue
            m = got.get(c)
            if m is None:
                out[r.id][c.label] = float("nan")
            elif r.id == "bias_iout":
                out[r.id][c.label] = m["iout"] * 1e9
            elif r.id == "bias_startup":
                out[r.id][c.label] = bench.startup_time(m["t"], m["i"], m["iout"], floor) * 1e6
            else:
                out[r.id][c.label] = c.vdd * m["idd"] * 1e6
    mc = {}
    for r in rows:
        if r.id == "bias_iout_mc":
            for c in r.conds(full):
                mc[c.label] = bench.monte_carlo(nl, c, MC_SEED, MC_COUNT) * 1e9
                out[r.id][c.label] = float(r.worst(list(mc[c.label])))
    if log is not None:
        log.update(sweep=got, mc=mc, netlist=nl)
    return out
