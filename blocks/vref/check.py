"""Spec measurements of the vref block (somni.check calls measure()).

Per process corner the trim search of the measurement plan (design.trim_search: VREF at every code at
27 C / 0.6 V, pick the code closest to design.TARGET_V) picks the code; every other figure is then
measured at that code.  vref_value is the untrimmed mid code (4).  vref_trim runs Monte Carlo
(MC_SEED, MC_COUNT) and trims every sample.  source="pex" runs the same benches on the extracted
netlist; `block=` lets a test run the same code on a modified netlist (planted faults).
"""
from __future__ import annotations

import numpy as np

from somni.sim import Cond, parallel

from . import bench as b
from . import design as d

MC_SEED = 5
MC_COUNT = 30
MID_CODE = 4
MONTE_CARLO = {"vref_trim": (MC_SEED, MC_COUNT)}       # somni.check contract: seed, samples into signoff.json

ROWS = {"iref", "tc_trim", "line_sens", "vref_trim", "vref_value", "vref_psrr_20hz", "vref_psrr_10khz",
        "vref_vdd_min", "vref_vtp", "vref_power"}


def mc_trim(cond: Cond, blk: b.Block, seed: int = MC_SEED, count: int = MC_COUNT) -> dict:
    """Monte Carlo with per-sample trim search: VREF at every code (v, samples x codes), before (mid
    code) and after trim."""
    v = b.mc_codes(cond, blk, seed, count)
    picked = [d.trim_search(row) for row in v]
    codes = np.array([c for c, _ in picked])
    after = np.array([x for _, x in picked])
    before = v[:, MID_CODE]
    return {"v": v, "before": before, "after": after, "codes": codes,
            "err_pct": 100 * np.abs(after - d.TARGET_V) / d.TARGET_V,
            "sigma_mu_before": float(before.std(ddof=1) / before.mean()),
            "sigma_mu_after": float(after.std(ddof=1) / after.mean())}


def measure(rows, source: str = "schematic", full: bool = False, block: b.Block | None = None) -> dict:
    if block is None:
        block = b.schematic_block() if source == "schematic" else b.pex_block()
    rows = [r for r in rows if r.id in ROWS]
    tag = "" if source == "schematic" else f"_{source}"
    stat, proc = set(), set()
    for r in rows:
        for c in r.conds(full):
            (stat if r.id == "vref_trim" else proc).add(c)
    corners = sorted({c.corner for c in proc})
    trim = dict(zip(corners, parallel(lambda k: b.codes(Cond(k, 27.0, 0.6), block, tag=tag), corners)))
    code = {k: d.trim_search(v)[0] for k, v in trim.items()}
    conds = sorted(proc, key=lambda c: c.label)
    at = dict(zip(conds, parallel(lambda c: b.at_code(c, block, code[c.corner], tag=tag), conds)))
    mcs = {c: mc_trim(c, block) for c in sorted(stat, key=lambda c: c.label)}
    out: dict[str, dict[str, float]] = {}
    for r in rows:
        vals = {}
        for c in r.conds(full):
            if r.id == "vref_trim":
                vals[c.label] = float(mcs[c]["err_pct"].max())
                continue
            m = at[c]
            vals[c.label] = {
                "iref": lambda: m["iref"] * 1e9,
                "tc_trim": lambda: m["tc"],
                "line_sens": lambda: m["ls"],
                "vref_value": lambda: 1e3 * trim[c.corner][MID_CODE],
                "vref_psrr_20hz": lambda: m["psrr20"],
                "vref_psrr_10khz": lambda: m["psrr10k"],
                "vref_vdd_min": lambda: m["vdd_min"],
                "vref_vtp": lambda: m["vtp"],
                "vref_power": lambda: m["iref"] * c.vdd * 1e9,
            }[r.id]()
            vals[c.label] = float(vals[c.label])
        out[r.id] = vals
    measure.last = {"codes": code, "trim_vref": trim, "mc": mcs, "at": at}
    return out
