"""Sizing of the SOMNI near-threshold cell set by the equal rise-and-fall rule.

For each cell, the P/N width ratio k = Wp/Wn that makes the FO4 rise and fall delays equal
at 0.6 V, tt, 25 C (lvt devices, L = 0.35 um): one ngspice deck holds an FO4 chain per k on
a log grid; the zero of the signed mismatch (tplh - tphl)/tpd is interpolated in log k,
then the chosen (grid-rounded) widths are simulated again and the mismatch printed.
The flip-flop: core devices at the INV ratio; its slave pass gate's ratio equalises
clock-to-Q rise vs fall into four X1 inverters.

The integrator inverter's balance (trip point at mid-rail) uses blocks/devices/bench.py.

    python -m blocks.cells.sizing          # prints the table and writes blocks/cells/sizing.json
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from blocks.devices import bench as dev
from somni.sim import Cond, parallel

from . import bench
from .topology import COMB, DRIVES, LEN, subckt, widths

HERE = Path(__file__).resolve().parent
SIZING_JSON = HERE / "sizing.json"
SIZE_COND = Cond("tt", 25.0, 0.6)
GRID = np.geomspace(0.03, 1.2, 21)
DFF_GRID = np.geomspace(0.1, 4.0, 15)   # ratio of the DFF's slave pass gate


def _zero(k: np.ndarray, m: np.ndarray) -> float:
    idx = np.where(np.diff(np.sign(m)) != 0)[0]
    if not len(idx):
        raise ValueError(f"sizing: rise/fall mismatch has no zero on k in [{k[0]:.3g}, {k[-1]:.3g}] "
                         f"(mismatch {m[0]:+.2f} .. {m[-1]:+.2f})")
    i = idx[0]
    return float(np.exp(np.interp(0.0, [m[i], m[i + 1]], np.log(k[i:i + 2]))
                        if m[i] < m[i + 1] else
                        np.interp(0.0, [m[i + 1], m[i]], np.log(k[i:i + 2])[::-1])))


def comb_sweep(topo: str, cond: Cond = SIZE_COND, grid=GRID, drive: int = 1) -> bench.Delays:
    subs, chains = [], []
    for i, k in enumerate(grid):
        wn, wp = widths(k)
        subs.append(subckt(topo, wn, wp, name=f"{topo}_k{i}", mult=drive))
        chains.append((str(i), f"{topo}_k{i}"))
    return bench.fo4_delays(f"size_{topo}_x{drive}", "\n".join(subs), chains, topo, cond)


def inv_sub(k_inv: float, name: str = "inv_ld") -> str:
    wn, wp = widths(k_inv)
    return subckt("inv", wn, wp, name=name)


def dff_sweep(k_inv: float, cond: Cond = SIZE_COND, grid=GRID, k_core: float | None = None) -> bench.ClkQ:
    """Clock-to-Q sweep over the slave pass gate's ratio (core at k_core, default the INV ratio)."""
    subs = [inv_sub(k_inv)]
    dffs = []
    wn, wp = widths(k_core or k_inv)
    for i, k in enumerate(grid):
        subs.append(subckt("dff", wn, wp, name=f"dff_k{i}", out=widths(k)))
        dffs.append((str(i), f"dff_k{i}"))
    return bench.dff_clkq("size_dff", "\n".join(subs), dffs, "inv_ld", cond)


def size_all(cond: Cond = SIZE_COND, verbose: bool = True) -> dict:
    """Find every cell's ratio and re-measure mismatch at the rounded widths (X1 and X2)."""
    def one(topo):
        d = comb_sweep(topo, cond)
        return _zero(GRID, d.mismatch)

    ks = dict(zip(COMB, parallel(one, COMB)))
    ks["dff"] = ks["inv"]
    cq = dff_sweep(ks["inv"], cond, DFF_GRID)
    k_out = _zero(DFF_GRID, cq.mismatch)

    def verify(item):
        topo, drive = item
        wn, wp = widths(ks[topo])
        if topo == "dff":
            d = bench.dff_clkq("verify_dff", inv_sub(ks["inv"]) + "\n" + subckt("dff", wn, wp, "dff_v", out=widths(k_out)),
                               [("0", "dff_v")], "inv_ld", cond)
            return wn, wp, float(d.mismatch[0]), float(d.tcq_r[0]), float(d.tcq_f[0])
        d = bench.fo4_delays(f"verify_{topo}_x{drive}", subckt(topo, wn, wp, f"{topo}_v", mult=drive), [("0", f"{topo}_v")],
                             topo, cond)
        return wn, wp, float(d.mismatch[0]), float(d.tplh[0]), float(d.tphl[0])

    items = [(t, dr) for t in COMB for dr in DRIVES] + [("dff", 1)]
    res = dict(zip(items, parallel(verify, items)))
    out = {"cond": cond.label, "length_um": LEN, "cells": {}}
    for (topo, drive), (wn, wp, mm, tr, tf) in res.items():
        out["cells"][f"{topo}_x{drive}"] = {"topo": topo, "drive": drive, "ratio": round(ks[topo], 4),
                                            "wn": wn, "wp": wp, "m": drive, "mismatch": round(mm, 4),
                                            "t_rise_ns": round(tr * 1e9, 4), "t_fall_ns": round(tf * 1e9, 4)}
    wo = widths(k_out)
    out["cells"]["dff_x1"].update({"ratio_out": round(k_out, 4), "wn_out": wo[0], "wp_out": wo[1]})
    out["integrator"] = integrator_inverter()
    if verbose:
        print(report(out))
    return out


def integrator_inverter(l: float = 1.0, cond: Cond = Cond("tt", 27.0, 0.6), wmin: float = dev.WMIN) -> dict:
    """P/N balance of the integrator inverter (Ln = Lp = l): the Wp/Wn that puts its trip point at
    mid-rail (blocks/devices/bench.balance_ratio), the widths, and the trip point simulated at those
    widths with its distance from VDD/2."""
    k = dev.balance_ratio(cond, wmin=wmin, l=l)
    wn, wp = dev.widths(k, wmin)
    trip = dev.inverter_trip([k], cond, wmin=wmin, l=l)[k]
    return {"cond": cond.label, "l_um": l, "ratio": round(k, 4), "wn": round(wn, 4), "wp": round(wp, 4),
            "trip_v": round(trip, 5), "trip_minus_mid_mv": round(1e3 * (trip - cond.vdd / 2), 3)}


def report(out: dict) -> str:
    lines = [f"Equal rise/fall sizing at {out['cond']} (FO4; DFF: clock-to-Q into 4 INV X1), L = 0.35 um",
             f"{'cell':<10} {'Wp/Wn':>7} {'Wn um':>7} {'Wp um':>7} {'m':>2} {'rise ns':>8} {'fall ns':>8} {'mismatch':>9}"]
    for name, c in out["cells"].items():
        lines.append(f"{name:<10} {c['ratio']:7.3f} {c['wn']:7.3f} {c['wp']:7.3f} {c['m']:2d} {c['t_rise_ns']:8.3f} "
                     f"{c['t_fall_ns']:8.3f} {100 * c['mismatch']:+8.2f}%")
        if "ratio_out" in c:
            lines.append(f"{'  output':<10} {c['ratio_out']:7.3f} {c['wn_out']:7.3f} {c['wp_out']:7.3f}"
                         "     (DFF slave pass gate TG3, own ratio)")
    it = out["integrator"]
    lines.append(f"integrator inverter (L = {it['l_um']} um, {it['cond']}): Wp/Wn = {it['ratio']:.3f} "
                 f"(Wn {it['wn']:.3f} um, Wp {it['wp']:.3f} um), trip {it['trip_v']:.4f} V = mid-rail "
                 f"{it['trip_minus_mid_mv']:+.2f} mV")
    return "\n".join(lines)


def load() -> dict:
    """The committed sizing result (blocks/cells/sizing.json)."""
    return json.loads(SIZING_JSON.read_text())


def main(argv=None) -> int:
    out = size_all()
    SIZING_JSON.write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {SIZING_JSON}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
