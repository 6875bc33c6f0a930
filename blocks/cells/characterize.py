"""Characterisation of the cell set in ngspice and Liberty output.

Per condition (corner, temperature, supply):
  combinational arcs (every input -> Y, at every sensitising level of the side inputs, each table
  entry the worst of them): delay and output transition (20-80 %) over a table of input slews x
  loads, switching energy per transition, input capacitance; leakage per input state (DC operating point);
  DFF: CLK -> Q (rise / fall) over slews x loads, RN -> Q (clear), setup and hold (D rise and
  D fall, the latter after a first edge that captures a 1; at the middle clock slew), leakage in four held states.
One Liberty file per condition: build/cells/lib/somni_cells_<corner>_<T>C_<V>V.lib.

    python -m blocks.cells.characterize            # short form: tt / 25 C / 0.6 V
    python -m blocks.cells.characterize --full     # supplies x temps x corners grid + plots
    python -m blocks.cells.characterize --full --missing            # only conditions without a view in lib/
    python -m blocks.cells.characterize --full --only 'ss/*/1.80V'  # only these labels (glob, repeatable)

Slews and loads scale with the condition's speed (slews: 0.5, 2, 8 x a speed guess; loads:
2, 10, 40 fF), so the tables stay inside the range a cell actually sees.
"""
from __future__ import annotations

import argparse
import fnmatch
import pickle
import itertools
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from somni import BUILD
from somni.errors import SimError
from somni.sim import Cond, jobs, parallel, run

from . import netlists
from .bench import BLOCK, adaptive, edge, pwl, t_guess
from .topology import COMB, TOPOS

HERE = Path(__file__).resolve().parent
LIB_DIR = BUILD / "cells" / "lib"
VIEWS_DIR = HERE / "lib"               # committed Liberty views (copied from LIB_DIR)
DATA_DIR = BUILD / "cells" / "char"
SUPPLIES = (0.45, 0.5, 0.6, 0.8, 1.0, 1.2, 1.8)
TEMPS = (-40.0, 25.0, 125.0)
CORNERS = ("tt", "ss", "ff")
EXTRA_CORNERS = ("sf", "fs")          # for the DFF and INV only
SHORT = Cond("tt", 25.0, 0.6)
SLEW_F = (0.5, 2.0, 8.0)               # x t_guess(cond)
LOADS_FF = (2.0, 10.0, 40.0)           # fF
LO, HI = 0.2, 0.8                      # slew thresholds (fraction of VDD)


def sensitise(topo: str, pin: str) -> list[dict[str, int]]:
    """Every level of the other inputs at which Y follows `pin` (the arc's side states)."""
    t = TOPOS[topo]
    others = [p for p in t.inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if t.logic({**v, pin: 0}) != t.logic({**v, pin: 1}):
            out.append(v)
    if not out:
        raise ValueError(f"{topo}: pin {pin} never controls Y")
    return out


def _pins(topo, conn):
    return " ".join(conn.get(p, p) for p in TOPOS[topo].pins)


@dataclass
class Arc:
    pin: str
    slews: list          # s (20-80 %)
    loads: list          # F
    tplh: np.ndarray     # [slew, load] s, output rise
    tphl: np.ndarray
    trise: np.ndarray
    tfall: np.ndarray
    e_rise: np.ndarray   # J drawn from VDD per output rising transition (incl. load charge C V^2)
    e_fall: np.ndarray
    cin: float           # F, input pin capacitance (charge over the rising edge / VDD)
    sides: tuple = ()    # the side states the tables hold the worst of ({pin: level}, ...)


def comb_arc(cell: str, pin: str, cond: Cond, text: str) -> Arc:
    """The arc pin -> Y: every sensitising side state simulated, each table entry the worst (largest)
    of them, so that an arc written without `when` is never optimistic for any state that passes it."""
    topo = netlists.topo_of(cell)
    return worst([_comb_arc_at(cell, pin, cond, text, side) for side in sensitise(topo, pin)])


def worst(arcs: list[Arc]) -> Arc:
    """One arc whose every delay, transition, energy and capacitance is the largest of `arcs` (one
    pin, one table) at that entry."""
    a = arcs[0]
    if any(b.pin != a.pin or b.slews != a.slews or b.loads != a.loads for b in arcs):
        raise ValueError(f"arcs of pin {a.pin}: not one table")
    big = lambda n: np.max([getattr(b, n) for b in arcs], axis=0)
    return Arc(a.pin, a.slews, a.loads, big("tplh"), big("tphl"), big("trise"), big("tfall"),
               big("e_rise"), big("e_fall"), float(max(b.cin for b in arcs)),
               tuple(s for b in arcs for s in b.sides))


def _comb_arc_at(cell: str, pin: str, cond: Cond, text: str, side: dict[str, int]) -> Arc:
    topo = netlists.topo_of(cell)
    t = TOPOS[topo]
    v = cond.vdd
    slews = [f * t_guess(cond) for f in SLEW_F]
    loads = [c * 1e-15 for c in LOADS_FF]
    grid = list(itertools.product(range(len(slews)), range(len(loads))))

    def once(T):
        net = [text]
        meas = []
        for k, (i, j) in enumerate(grid):
            ramp = slews[i] / (HI - LO)
            net.append(f"Vdd{k} vd{k} 0 {v:g}")
            net.append(f"Vin{k} a{k} 0 {edge([(0, 0), (T, 1), (3 * T, 0)], v, ramp)}")
            conn = {pin: f"a{k}", t.output: f"y{k}", "VDD": f"vd{k}", "VSS": "0"}
            conn.update({p: (f"vd{k}" if lv else "0") for p, lv in side.items()})
            net.append(f"Xd{k} {_pins(topo, conn)} {cell}")
            net.append(f"Cl{k} y{k} 0 {loads[j]:g}")
            mid = 0.5 * v
            meas += [f"meas tran tphl{k} trig v(a{k}) val={mid:g} rise=1 targ v(y{k}) val={mid:g} fall=1",
                     f"meas tran tplh{k} trig v(a{k}) val={mid:g} fall=1 targ v(y{k}) val={mid:g} rise=1",
                     f"meas tran tf{k} trig v(y{k}) val={HI * v:g} fall=1 targ v(y{k}) val={LO * v:g} fall=1",
                     f"meas tran tr{k} trig v(y{k}) val={LO * v:g} rise=1 targ v(y{k}) val={HI * v:g} rise=1",
                     f"meas tran qf{k} integ i(Vdd{k}) from={0.9 * T:g} to={2.9 * T:g}",
                     f"meas tran il{k} find i(Vdd{k}) at={2.9 * T:g}",
                     f"meas tran qr{k} integ i(Vdd{k}) from={2.9 * T:g} to={4.9 * T:g}",
                     f"meas tran ih{k} find i(Vdd{k}) at={4.9 * T:g}",
                     f"meas tran qi{k} integ i(Vin{k}) from={0.9 * T:g} to={2.9 * T:g}"]
        tmax = min(T / 400, min(slews) / 10)
        res = run(f"char_{cell}_{pin}_" + "".join(map(str, side.values())), "\n".join(net), f"tran {T / 400:g} {5 * T:g} 0 {tmax:g}\n" + "\n".join(meas),
                  cond, block=BLOCK)
        g = lambda n: np.array([res.value(f"{n}{k}") for k in range(len(grid))])
        tphl, tplh, tf, tr = g("tphl"), g("tplh"), g("tf"), g("tr")
        # a delay may be negative (slow input ramp, trip point away from mid-rail: the output
        # crosses VDD/2 before the input does, e.g. INV at 0.45 V); transitions may not
        if min(tf.min(), tr.min()) <= 0 or min(tphl.min(), tplh.min()) < -max(slews) / (HI - LO) or \
                max((tphl + tf).max(), (tplh + tr).max()) + max(slews) / (HI - LO) > 1.6 * T:
            raise SimError(f"char {cell}: window {T:g} s too short for meas")
        # charge drawn from VDD (ngspice: current into the + terminal is negative when sourcing)
        ef = (-g("qf") + g("il") * 2 * T) * v
        er = (-g("qr") + g("ih") * 2 * T) * v
        cin = float(np.median(np.abs(g("qi")) / v))
        shp = (len(slews), len(loads))
        return Arc(pin, slews, loads, tplh.reshape(shp), tphl.reshape(shp), tr.reshape(shp), tf.reshape(shp),
                   er.reshape(shp), ef.reshape(shp), cin, (dict(side),))

    T0 = 20 * t_guess(cond) + max(slews) / (HI - LO)

    def scaled(T):
        return once(T * T0 / (20 * t_guess(cond)))
    return adaptive(scaled, cond)


def comb_leakage(cell: str, cond: Cond, text: str) -> dict[str, float]:
    """Supply current (A) per input state, DC operating point."""
    topo = netlists.topo_of(cell)
    t = TOPOS[topo]
    v = cond.vdd
    vecs = list(itertools.product((0, 1), repeat=len(t.inputs)))
    net = [text]
    for k, bits in enumerate(vecs):
        net.append(f"Vdd{k} vd{k} 0 {v:g}")
        conn = {p: (f"vd{k}" if b else "0") for p, b in zip(t.inputs, bits)}
        conn.update({t.output: f"y{k}", "VDD": f"vd{k}", "VSS": "0"})
        net.append(f"Xd{k} {_pins(topo, conn)} {cell}")
    ctl = "op\n" + "\n".join(f"let lk{k} = -i(Vdd{k})\nprint lk{k}" for k in range(len(vecs)))
    res = run(f"leak_{cell}", "\n".join(net), ctl, cond, block=BLOCK)
    return {"".join(map(str, b)): res.value(f"lk{k}") for k, b in enumerate(vecs)}


# ----------------------------------------------------------------------------- DFF
@dataclass
class DffChar:
    slews: list
    loads: list
    tcq_r: np.ndarray
    tcq_f: np.ndarray
    tr: np.ndarray
    tf: np.ndarray
    e_clk: np.ndarray     # J per rising clock edge that toggles Q (avg of Q rise / Q fall)
    t_clear: float        # RN fall -> Q fall (middle slew / load)
    setup_r: float        # setup / hold by D's edge (Liberty rise_ / fall_constraint): _r D rises
    setup_f: float        # (a 1 captured / a 0 kept), _f D falls (a 0 captured / a 1 kept)
    hold_r: float
    hold_f: float
    cin: dict
    leak: dict


def _dff_inst(k, d, ck, rn, q, vd, cell):
    return f"Xd{k} {d} {ck} {rn} {q} {vd} 0 {cell}"


def dff_clkq_table(cell: str, cond: Cond, text: str):
    v = cond.vdd
    slews = [f * t_guess(cond) for f in SLEW_F]
    loads = [c * 1e-15 for c in LOADS_FF]
    grid = list(itertools.product(range(len(slews)), range(len(loads))))
    mid = 0.5 * v

    def once(T):
        net = [text, f"Vrn rn 0 {edge([(0, 0), (T, 1)], v, t_guess(cond))}",
               f"Vdd vdd 0 {v:g}",
               f"Vdi d 0 {edge([(0, 0), (2 * T, 1), (6 * T, 0)], v, t_guess(cond))}"]
        meas = []
        for k, (i, j) in enumerate(grid):
            ramp = slews[i] / (HI - LO)
            net.append(f"Vdd{k} vd{k} 0 {v:g}")
            net.append(f"Vck{k} ck{k} 0 PULSE(0 {v:g} {4 * T:g} {ramp:g} {ramp:g} {2 * T:g} {4 * T:g})")
            net.append(_dff_inst(k, "d", f"ck{k}", "rn", f"q{k}", f"vd{k}", cell))
            net.append(f"Cl{k} q{k} 0 {loads[j]:g}")
            meas += [f"meas tran tcr{k} trig v(ck{k}) val={mid:g} rise=1 targ v(q{k}) val={mid:g} rise=1",
                     f"meas tran tcf{k} trig v(ck{k}) val={mid:g} rise=2 targ v(q{k}) val={mid:g} fall=1",
                     f"meas tran tr{k} trig v(q{k}) val={LO * v:g} rise=1 targ v(q{k}) val={HI * v:g} rise=1",
                     f"meas tran tf{k} trig v(q{k}) val={HI * v:g} fall=1 targ v(q{k}) val={LO * v:g} fall=1",
                     f"meas tran qa{k} integ i(Vdd{k}) from={3.9 * T:g} to={5.9 * T:g}",
                     f"meas tran qb{k} integ i(Vdd{k}) from={7.9 * T:g} to={9.9 * T:g}",
                     f"meas tran ia{k} find i(Vdd{k}) at={5.9 * T:g}",
                     f"meas tran ib{k} find i(Vdd{k}) at={9.9 * T:g}"]
        tmax = min(T / 400, min(slews) / 10)
        res = run(f"char_{cell}_clkq", "\n".join(net), f"tran {T / 400:g} {10 * T:g} 0 {tmax:g}\n" + "\n".join(meas),
                  cond, block=BLOCK)
        g = lambda n: np.array([res.value(f"{n}{k}") for k in range(len(grid))])
        tcr, tcf, tr, tf = g("tcr"), g("tcf"), g("tr"), g("tf")
        # a clock-to-Q may be negative (slowest clock ramp, the flop's clock trip point below
        # mid-rail: Q moves before CLK crosses VDD/2, e.g. ss/1.8 V: -0.067 ns with an 11.1 ns
        # ramp); the window cannot cure that, so only a delay below minus the ramp (or a
        # non-positive transition) means a missed edge, as in comb_arc
        if min(tr.min(), tf.min()) <= 0 or min(tcr.min(), tcf.min()) < -max(slews) / (HI - LO) or \
                max(tcr.max(), tcf.max()) > 1.5 * T:
            raise SimError(f"char {cell}: window {T:g} s too short for meas")
        e = 0.5 * ((-g("qa") + g("ia") * 2 * T) + (-g("qb") + g("ib") * 2 * T)) * v
        shp = (len(slews), len(loads))
        return slews, loads, tcr.reshape(shp), tcf.reshape(shp), tr.reshape(shp), tf.reshape(shp), e.reshape(shp)

    return adaptive(once, cond)


def dff_misc(cell: str, cond: Cond, text: str, tcq: float) -> dict:
    """Clear arc, input caps and leakage in four held states, from one transient."""
    v = cond.vdd
    tg = t_guess(cond)
    mid = 0.5 * v

    def once(T):
        # states: [0,T) reset; D=1 at T; CLK rises 2T (Q=1); hold CLK high; CLK falls 4T; RN falls 6T (Q=0)
        net = [text, f"Vdd vdd 0 {v:g}",
               f"Vrn rn 0 {edge([(0, 0), (T / 2, 1), (6 * T, 0)], v, tg)}",
               f"Vd d 0 {edge([(0, 0), (T, 1)], v, tg)}",
               f"Vck ck 0 {edge([(0, 0), (2 * T, 1), (4 * T, 0)], v, tg)}",
               _dff_inst(0, "d", "ck", "rn", "q", "vdd", cell), "Cl q 0 10f"]
        meas = [f"meas tran tclr trig v(rn) val={mid:g} fall=1 targ v(q) val={mid:g} fall=1",
                f"meas tran qd integ i(Vd) from={0.9 * T:g} to={1.9 * T:g}",
                f"meas tran qc integ i(Vck) from={1.9 * T:g} to={2.9 * T:g}",
                f"meas tran qr integ i(Vrn) from={0.4 * T:g} to={0.9 * T:g}",
                f"let il = -i(Vdd)",
                f"meas tran lk_q0_c0 find il at={0.95 * T:g}",   # Q=0, CLK=0 (D=0)
                f"meas tran lk_q1_c1 find il at={3.9 * T:g}",    # Q=1, CLK=1 (D=1)
                f"meas tran lk_q1_c0 find il at={5.9 * T:g}",    # Q=1, CLK=0
                f"meas tran lk_q0_c0r find il at={6.9 * T:g}",   # Q=0 after clear, RN=0
                f"meas tran qend find v(q) at={6.9 * T:g}",
                f"meas tran qhi find v(q) at={3.9 * T:g}"]
        res = run(f"char_{cell}_misc", "\n".join(net), f"tran {T / 400:g} {7 * T:g} 0 {min(T / 400, tg / 10):g}\n"
                  + "\n".join(meas), cond, block=BLOCK)
        tclr = res.value("tclr")
        if not (0 < tclr < 0.9 * T) or res.value("qhi") < 0.9 * v or res.value("qend") > 0.1 * v:
            raise SimError(f"char {cell} misc: window {T:g} s too short for meas")
        return {"t_clear": tclr,
                "cin": {"D": abs(res.value("qd")) / v, "CLK": abs(res.value("qc")) / v, "RN": abs(res.value("qr")) / v},
                "leak": {k: res.value(f"lk_{k}") for k in ("q0_c0", "q1_c1", "q1_c0", "q0_c0r")}}

    return adaptive(lambda T: once(max(T, 20 * tcq)), cond)


def dff_setup_hold(cell: str, cond: Cond, text: str, tcq_r: float, tcq_f: float | None = None) -> dict:
    """Setup and hold for a rising and for a falling D at the middle clock slew: D edges at a grid
    of offsets from the clock edge, in parallel copies; the boundary is where clock-to-Q exceeds
    1.1x its settled value (setup) or Q takes the wrong value (hold); refined by a second, finer grid.

    Keys (D's edge, as Liberty's rise_constraint / fall_constraint of the D pin):
      setup_r  D rises at tck - off into a reset flop: Q must be 1 by tck + 1.1 x tcq_r;
      hold_r   D rises at tck + off into a reset flop: Q must keep its 0 (never rises);
      setup_f  the flop first captures a 1 (an earlier clock edge with D = 1), then D falls at
               tck - off: Q must be 0 by tck + 1.1 x tcq_f;
      hold_f   as setup_f's preset, D falls at tck + off: Q must keep its 1 (never falls)."""
    tcq_f = tcq_r if tcq_f is None else tcq_f
    v = cond.vdd
    mid = 0.5 * v
    tg = t_guess(cond)
    ramp = SLEW_F[1] * tg / (HI - LO)
    tcq = max(tcq_r, tcq_f)
    T = max(20 * tcq, 40 * tg)

    def sweep(kind: str, offs: np.ndarray) -> list[tuple[bool, bool]]:
        """(Q past mid at tck + 1.1 x clock-to-Q, Q crossed mid after tck) per offset."""
        rising = kind.endswith("_r")
        tck = T + 0.5 * ramp
        if rising:      # reset flop, Q = 0 before the edge
            ck = edge([(0, 0), (T, 1)], v, ramp)
        else:           # preset by a first edge at 0.4 T with D = 1 (Q = 1 before the edge at T)
            ck = edge([(0, 0), (0.4 * T, 1), (0.6 * T, 0), (T, 1)], v, ramp)
        net = [text, f"Vdd vdd 0 {v:g}", f"Vrn rn 0 {edge([(0, 0), (0.2 * T, 1)], v, tg)}", f"Vck ck 0 {ck}"]
        meas = []
        t_judge = tck + 1.1 * (tcq_r if rising else tcq_f)
        for k, off in enumerate(offs):
            te = tck - off if kind.startswith("setup") else tck + off
            if rising:
                wave = [(0, 0), (te - 0.5 * ramp, 1)]
            else:
                wave = [(0, 0), (0.25 * T, 1), (te - 0.5 * ramp, 0)]
            net.append(f"Vd{k} d{k} 0 {edge(wave, v, ramp)}")
            net.append(_dff_inst(k, f"d{k}", "ck", "rn", f"q{k}", "vdd", cell))
            net.append(f"Cl{k} q{k} 0 {LOADS_FF[1]:g}f")   # middle load, as the settled clock-to-Q
            meas.append(f"meas tran qv{k} find v(q{k}) at={t_judge:g}")
            meas.append(f"meas tran qb{k} find v(q{k}) at={0.95 * T:g}")
            meas.append(f"meas tran qm{k} {'max' if rising else 'min'} v(q{k}) from={tck:g} to={2 * T:g}")
        res = run(f"char_{cell}_{kind}", "\n".join(net),
                  f"tran {T / 400:g} {2 * T:g} 0 {min(T / 400, tg / 10):g}\n" + "\n".join(meas), cond, block=BLOCK,
                  tag=f"_{offs[0]:.3g}")
        out = []
        for k in range(len(offs)):
            before = res.value(f"qb{k}") > mid
            if before == rising:
                raise SimError(f"char {cell} {kind}: Q is {int(before)} before the edge (window {T:g} s)")
            new = res.value(f"qv{k}") > mid
            crossed = (res.value(f"qm{k}") > mid) if rising else (res.value(f"qm{k}") < mid)
            out.append((new == rising, crossed))
        return out

    res = {}
    for kind in ("setup_r", "hold_r", "setup_f", "hold_f"):
        lo_, hi_ = -3 * tcq, 3 * tcq
        for _ in range(2):
            offs = np.linspace(lo_, hi_, 13)
            r = sweep(kind, offs)
            if kind.startswith("setup"):   # Q takes the new value within 1.1x the settled clock-to-Q
                good = np.array([ok for ok, _ in r])
            else:                          # hold: Q never leaves the value captured at the edge
                good = np.array([not crossed for _, crossed in r])
            # smallest offset from which every larger offset is good
            idx = np.where(~good)[0]
            if len(idx) == 0:
                b = 0
            else:
                b = idx[-1] + 1
            if b >= len(offs):
                raise SimError(f"char {cell} {kind}: no passing offset up to {hi_:g} s")
            if b == 0:
                lo_, hi_ = lo_ - (hi_ - lo_), lo_
                continue
            lo_, hi_ = offs[b - 1], offs[b]
        res[kind] = float(hi_)
    return res


def _tcq_settled(tab) -> float:
    return float(0.5 * (tab[2][1, 1] + tab[3][1, 1]))


def char_dff(cell: str, cond: Cond, text: str) -> DffChar:
    tab = dff_clkq_table(cell, cond, text)
    tcq = max(_tcq_settled(tab), t_guess(cond))
    misc = dff_misc(cell, cond, text, tcq)
    # setup of a 1 is judged on Q rising: against the rising clock-to-Q (away from 0.6 V the two
    # edges differ by more than the 10 % margin, e.g. tt/25C/1.0V)
    # (and setup of a 0 on Q falling, against the falling clock-to-Q)
    sh = dff_setup_hold(cell, cond, text, max(tcq, float(tab[2][1, 1])), max(tcq, float(tab[3][1, 1])))
    slews, loads, tcr, tcf, tr, tf, e = tab
    return DffChar(slews, loads, tcr, tcf, tr, tf, e, misc["t_clear"], sh["setup_r"], sh["setup_f"],
                   sh["hold_r"], sh["hold_f"], misc["cin"], misc["leak"])


# ----------------------------------------------------------------------------- driver
def char_cell(cell: str, cond: Cond, source: str = "schematic", override=None) -> dict:
    text = netlists.text(cell, source, override)
    topo = netlists.topo_of(cell)
    if TOPOS[topo].seq:
        return {"cell": cell, "cond": cond.label, "dff": char_dff(cell, cond, text), "v": DFF_VERSION}
    arcs = [comb_arc(cell, p, cond, text) for p in TOPOS[topo].inputs]
    return {"cell": cell, "cond": cond.label, "arcs": arcs, "leak": comb_leakage(cell, cond, text)}


def conditions(full: bool, cells: list[str] | None = None, only: list[str] | None = None,
               missing: bool = False) -> list[tuple[Cond, list[str]]]:
    """The conditions of a run. Full grid selections: `only` keeps the labels matching any of its
    globs (e.g. 'ss/*/1.80V', 'ff/125C/*'); `missing` drops the conditions whose Liberty view is
    already committed in blocks/cells/lib/."""
    cells = cells or netlists.cell_names()
    if not full:
        return [(SHORT, cells)]
    out = []
    for c, t, v in itertools.product(CORNERS + EXTRA_CORNERS, TEMPS, SUPPLIES):
        sel = cells if c in CORNERS else [x for x in cells if netlists.topo_of(x) in ("inv", "dff")]
        out.append((Cond(c, t, v), sel))
    if only:
        out = [(c, s) for c, s in out if any(fnmatch.fnmatchcase(c.label, g) for g in only)]
    if missing:
        from .liberty import lib_name
        out = [(c, s) for c, s in out if not (VIEWS_DIR / f"{lib_name(c)}.lib").exists()]
    return out


RUNS_DIR = DATA_DIR / "runs"
DFF_VERSION = 2       # 2: setup / hold for a falling D measured (cached DFF runs before it are redone)


def _order(conds: list[tuple[Cond, list[str]]]) -> list[tuple[Cond, list[str]]]:
    """Full grid order: tt / 25 C first (the plots), then the other conditions; nothing dropped."""
    return sorted(conds, key=lambda cc: (cc[0].corner != "tt" or cc[0].temp != 25.0,))


def _cached_run(cond: Cond, cell: str, source: str) -> dict:
    """One (condition, cell) run, cached under build/cells/char/runs/ so an interrupted full grid
    resumes; the wall time of the run is kept with it."""
    f = RUNS_DIR / source / cond.label.replace("/", "_") / f"{cell}.pkl"
    if f.exists():
        r = pickle.loads(f.read_bytes())
        if "dff" not in r or r.get("v") == DFF_VERSION:
            return r
    t0 = time.time()
    r = char_cell(cell, cond, source)
    r["seconds"] = time.time() - t0
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_bytes(pickle.dumps(r))
    return r


def characterize(full: bool = False, source: str = "schematic", verbose: bool = True,
                 cells: list[str] | None = None, lib_dir: Path = LIB_DIR, only: list[str] | None = None,
                 missing: bool = False, splice: bool = False) -> list[Path]:
    """splice: write only `cells`' groups again, into copies of the committed views (the views'
    other cells stand as they are); conditions without a committed view or without those cells
    are left out."""
    from . import liberty
    t0 = time.time()
    conds = conditions(full, cells, only, missing)
    if splice:
        conds = [(c, s) for c, s in conds if s and (VIEWS_DIR / f"{liberty.lib_name(c)}.lib").exists()]
    part = bool(only or missing or splice)    # a part of the grid: summaries are merged, plots left alone
    if verbose and part:
        print(f"{len(conds)} condition(s): {', '.join(c.label for c, _ in conds)}", flush=True)
    if not full:
        jobs_ = [(cond, cell) for cond, cells in conds for cell in cells]
        results = parallel(lambda j: char_cell(j[1], j[0], source), jobs_)
        by = {}
        for (cond, cell), r in zip(jobs_, results):
            by.setdefault(cond, {})[cell] = r
    else:
        # full grid: runs complete and are cached one by one; a condition's Liberty file and summary
        # line are written as soon as all its cells are in (progress in summary_full.json / timing)
        conds = _order(conds)
        jobs_ = [(cond, cell) for cond, cells in conds for cell in cells]
        need = {cond: set(cs) for cond, cs in conds}
        by = {}
        DATA_DIR.mkdir(parents=True, exist_ok=True)
        summary, timing = {}, {}
        if part:
            summary, timing = (_load(DATA_DIR / f) for f in ("summary_full.json", "timing_full.json"))
        with ThreadPoolExecutor(max_workers=jobs()) as pool:
            futs = {pool.submit(_cached_run, cond, cell, source): (cond, cell) for cond, cell in jobs_}
            for fu in as_completed(futs):
                cond, cell = futs[fu]
                try:
                    by.setdefault(cond, {})[cell] = fu.result()
                except SimError as e:
                    print(f"{cond.label} {cell}: FAILED {str(e).splitlines()[0]}", flush=True)
                    continue
                if set(by[cond]) == need[cond]:
                    if splice:
                        liberty.splice(cond, by[cond], VIEWS_DIR / f"{liberty.lib_name(cond)}.lib", lib_dir)
                    else:
                        liberty.write(cond, by[cond], lib_dir)
                    summary[cond.label] = {**summary.get(cond.label, {}), **liberty.summary(by[cond])}
                    timing[cond.label] = {"cells": len(need[cond]),
                                          "run_s_sum": sum(r.get("seconds", 0.0) for r in by[cond].values()),
                                          "run_s_max": max(r.get("seconds", 0.0) for r in by[cond].values()),
                                          "done_at_s": time.time() - t0}
                    (DATA_DIR / "summary_full.json").write_text(json.dumps(summary, indent=1))
                    (DATA_DIR / "timing_full.json").write_text(json.dumps(timing, indent=1))
                    if verbose:
                        print(f"[{sum(c.label in summary for c, _ in conds)}/{len(conds)} conditions, {time.time() - t0:.0f} s] {cond.label} "
                              f"{json.dumps(timing[cond.label])}", flush=True)
        by = {c: r for c, r in by.items() if set(r) == need[c]}
    libs = []
    DATA_DIR.mkdir(parents=True, exist_ok=True)
    summary = _load(DATA_DIR / "summary_full.json") if (full and part) else {}
    for cond, res in by.items():
        if splice:
            libs.append(liberty.splice(cond, res, VIEWS_DIR / f"{liberty.lib_name(cond)}.lib", lib_dir))
        else:
            libs.append(liberty.write(cond, res, lib_dir))
        summary[cond.label] = {**summary.get(cond.label, {}), **liberty.summary(res)}
    if cells is None:
        (DATA_DIR / ("summary_full.json" if full else "summary_short.json")).write_text(json.dumps(summary, indent=1))
    if verbose:
        for lab, s in summary.items():
            if not part or any(c.label == lab for c in by):
                print(lab, json.dumps(s))
        print(f"{len(libs)} Liberty file(s) in {lib_dir}; {len(jobs_)} cell runs in {time.time() - t0:.0f} s")
    if full and not part:
        from . import plots
        plots.make(summary)
    return libs


def _load(f: Path) -> dict:
    return json.loads(f.read_text()) if f.exists() else {}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--full", action="store_true", help="the full supply x temperature x corner grid")
    ap.add_argument("--source", default="schematic", choices=("schematic", "pex"))
    ap.add_argument("--only", action="append", metavar="GLOB",
                    help="with --full: only conditions whose label (corner/TC/VDDV, e.g. 'ss/25C/1.80V') "
                         "matches GLOB, e.g. 'ss/*/1.80V' or 'sf/*'; repeatable")
    ap.add_argument("--missing", action="store_true",
                    help="with --full: skip conditions whose Liberty view is already in blocks/cells/lib/")
    ap.add_argument("--cells", metavar="NAMES",
                    help="with --full: only these cells (comma-separated), written into copies of the "
                         "committed views (the other cells stand as they are)")
    a = ap.parse_args(argv)
    if (a.only or a.missing or a.cells) and not a.full:
        ap.error("--only / --missing / --cells select conditions of the --full grid")
    cells = a.cells.split(",") if a.cells else None
    if cells and set(cells) - set(netlists.cell_names()):
        ap.error(f"--cells: not a cell of the set: {sorted(set(cells) - set(netlists.cell_names()))}")
    characterize(a.full, a.source, only=a.only, missing=a.missing, cells=cells, splice=bool(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
