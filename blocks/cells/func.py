"""Functional benches: truth table of each combinational cell, capture / hold / reset of the DFF.

Inputs step through every vector (combinational) or a scripted sequence (DFF); the output,
loaded by four X1 inverters of the set, is sampled at the end of each step and must be
within 10 % of the rail it should be at.  Returns the number of wrong samples and the
worst margin (fraction of VDD by which the worst sample clears its 10 % band; < 0 = wrong).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from somni.sim import Cond, run

from .bench import BLOCK, edge, t_guess
from .topology import TOPOS

BAND = 0.1   # a logic level must be within 10 % of VDD of its rail


@dataclass
class Func:
    errors: int
    margin: float
    samples: int
    detail: list

    @property
    def ok(self) -> bool:
        return self.errors == 0


def _comb_vectors(topo: str) -> list[dict[str, int]]:
    t = TOPOS[topo]
    vecs = [dict(zip(t.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(t.inputs))]
    # walk there and back (Gray-like) so every input rises and falls at least once
    return vecs + vecs[::-1][1:]


# DFF script: (D, CLK, RN, expected Q or None, what)
DFF_SCRIPT = [
    (1, 0, 0, 0, "reset with D=1, CLK=0"),
    (1, 1, 0, 0, "reset holds through a rising edge"),
    (1, 0, 0, 0, "reset, CLK low"),
    (1, 0, 1, 0, "reset released, no edge: Q stays 0"),
    (1, 1, 1, 1, "capture 1 on rising edge"),
    (0, 1, 1, 1, "D falls while CLK high: hold"),
    (0, 0, 1, 1, "CLK falls: hold"),
    (0, 1, 1, 0, "capture 0 on rising edge"),
    (1, 1, 1, 0, "D rises while CLK high: hold"),
    (1, 0, 1, 0, "CLK low, D=1: hold"),
    (1, 1, 1, 1, "capture 1"),
    (1, 1, 0, 0, "asynchronous reset while CLK high"),
    (1, 1, 1, 0, "reset released while CLK high: no edge, Q stays 0"),
    (1, 0, 1, 0, "CLK low"),
    (1, 1, 1, 1, "capture 1 after reset"),
    (1, 0, 1, 1, "CLK low: hold"),
    (1, 0, 0, 0, "asynchronous reset while CLK low"),
]


def functional(topo: str, sub: str, cell_text: str, inv_text: str, inv_sub: str, cond: Cond,
               step: float | None = None) -> Func:
    """Run the functional bench of one cell (subckt `sub` in cell_text; pins per topology)."""
    t = TOPOS[topo]
    v = cond.vdd
    # a step holds ~50 FO4 delays: the last few % of a transition through a stack, or against
    # hot ff leakage, settle slowly and the sample must see the settled level
    S = step or 200 * t_guess(cond)
    tr = min(S / 20, t_guess(cond))
    if t.seq:
        script = DFF_SCRIPT
        levels = {p: [row[i] for row in script] for i, p in enumerate(("D", "CLK", "RN"))}
        expect = [row[3] for row in script]
        what = [row[4] for row in script]
        # D and RN change a quarter step before CLK so setup is met
        offs = {"D": 0.0, "RN": 0.0, "CLK": 0.25 * S}
    else:
        vecs = _comb_vectors(topo)
        levels = {p: [vv[p] for vv in vecs] for p in t.inputs}
        expect = [t.logic(vv) for vv in vecs]
        what = [" ".join(f"{p}={vv[p]}" for p in t.inputs) for vv in vecs]
        offs = {p: 0.0 for p in t.inputs}
    n = len(expect)
    net = [f"Vdd vdd 0 {v:g}", cell_text, inv_text]
    for p in t.inputs:
        seq = [(0.0, levels[p][0])] + [(k * S + offs[p], levels[p][k]) for k in range(1, n)]
        net.append(f"V{p} in_{p} 0 {edge(seq, v, tr)}")
    pins = [f"in_{p}" if p in t.inputs else ("y" if p == t.output else ("vdd" if p == "VDD" else "0"))
            for p in t.pins]
    net.append(f"Xdut {' '.join(pins)} {sub}")
    net += [f"Xld{j} y z{j} vdd 0 {inv_sub}" for j in range(4)]
    meas = [f"meas tran s{k} find v(y) at={(k + 0.95) * S:g}" for k in range(n)]
    ctl = f"tran {S / 200:g} {n * S:g} 0 {min(S / 200, tr / 4):g}\n" + "\n".join(meas)
    res = run(f"func_{sub}", "\n".join(net), ctl, cond, block=BLOCK)
    errors, margin, detail = 0, float("inf"), []
    for k in range(n):
        vy = res.value(f"s{k}") / v
        m = (BAND - vy) if expect[k] == 0 else (vy - (1 - BAND))
        margin = min(margin, m)  # distance into the band (fraction of VDD): 0.1 = at the rail
        if m < 0:
            errors += 1
            detail.append(f"{what[k]}: Q/Y = {vy * v:.3f} V, expected {expect[k]}")
    return Func(errors, margin, n, detail)


def lowest_functional_supply(corner: str = "ss", temp: float = -40.0, start: float = 0.45, step: float = 0.025,
                             stop: float = 0.1) -> tuple[float, dict]:
    """Step the supply down from `start` until some cell fails its functional bench; returns the
    lowest supply at which every cell passed and the per-cell margins there (schematic netlists)."""
    from somni.sim import parallel

    from . import netlists
    inv = "somni_inv_x1"
    cells = netlists.cell_names()
    last_ok, last = None, {}
    v = start
    while v >= stop - 1e-9:
        cond = Cond(corner, temp, round(v, 4))
        res = parallel(lambda c: functional(netlists.topo_of(c), c, netlists.text(c),
                                            netlists.text(inv) if c != inv else "", inv, cond), cells)
        if not all(f.ok for f in res):
            break
        last_ok, last = cond.vdd, {c: round(f.margin, 4) for c, f in zip(cells, res)}
        v -= step
    return last_ok, last


if __name__ == "__main__":
    import sys
    vmin, m = lowest_functional_supply()
    print(f"lowest supply with every cell functional at ss/-40 C: {vmin} V; margins {m}")
    sys.exit(0)
