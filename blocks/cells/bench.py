"""Transient benches shared by sizing, characterisation and the spec check.

FO4 chain per ratio or per netlist: an ideal ramp drives two copies of the cell in series
(pre-driver and driver, so the device under test sees the slew of its own kind, whatever
the ramp), the driver drives the DUT, the DUT drives four
copies of the cell's switching input (fan-out of 4).  Other inputs sit at their
non-controlling level so every stage inverts.  Delays are 50 %-to-50 %.

The time scale adapts: a run whose output never crosses (too slow for the window) is
re-run with a 10x longer window, so one bench serves 0.45 V ss -40 C and 1.8 V ff.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from somni.errors import SimError
from somni.sim import Cond, run

from .topology import TOPOS

BLOCK = "cells"


def t_guess(cond: Cond) -> float:
    """Rough FO4 delay (s) for the first window: subthreshold slows e-fold per ~n*VT of supply."""
    v = cond.vdd
    base = 1.5e-9 * np.exp(-(v - 0.6) / 0.06) if v < 0.7 else 0.3e-9 / v
    corner = {"ss": 5, "ff": 0.3, "sf": 2, "fs": 2}.get(cond.corner.split("_")[0], 1)
    # cold slows subthreshold logic strongly (ss/-40 C is 2.6x ss/25 C at 0.6 V); hot speeds it
    # only a little (tt/125 C is 0.66x tt/25 C): guess on the slow side when hot
    dt = cond.temp - 25
    temp = (np.exp(-dt / 40) if dt < 0 else np.exp(-dt / 250)) if v < 0.8 else 1.0
    return float(max(base * corner * temp, 2e-11))


def adaptive(fn, cond: Cond, tries: int = 4):
    """Call fn(T) with a growing window T until it measures (SimError on a failed measure)."""
    T = 20 * t_guess(cond)
    last = None
    for _ in range(tries):
        try:
            return fn(T)
        except SimError as e:
            if "meas" not in str(e).lower() and "no value" not in str(e).lower():
                raise
            last = e
            T *= 10
    raise last


def _inst(name: str, sub: str, topo: str, conn: dict[str, str], vdd: str = "vdd") -> str:
    t = TOPOS[topo]
    nets = []
    for p in t.pins:
        if p in conn:
            nets.append(conn[p])
        elif p == "VDD":
            nets.append(vdd)
        elif p == "VSS":
            nets.append("0")
        else:
            lvl = dict(t.side)[p]
            nets.append(vdd if lvl else "0")
    return f"X{name} {' '.join(nets)} {sub}"


def fo4_chain(tag: str, sub: str, topo: str, fanout: int = 4) -> str:
    """Driver -> DUT -> fanout loads for one subckt `sub`; nodes in_<tag>, a_<tag>, y_<tag>."""
    t = TOPOS[topo]
    sw, out = t.switch, t.output
    lines = [_inst(f"pre{tag}", sub, topo, {sw: "in", out: f"p{tag}"}),
             _inst(f"drv{tag}", sub, topo, {sw: f"p{tag}", out: f"a{tag}"}),
             _inst(f"dut{tag}", sub, topo, {sw: f"a{tag}", out: f"y{tag}"}, vdd=f"vdut{tag}")]
    for j in range(fanout):
        lines.append(_inst(f"ld{tag}_{j}", sub, topo, {sw: f"y{tag}", out: f"z{tag}_{j}"}))
    return "\n".join(lines)


@dataclass
class Delays:
    tplh: np.ndarray   # DUT output rise (s)
    tphl: np.ndarray   # DUT output fall (s)
    trise: np.ndarray  # DUT output 20-80 % rise time (s)
    tfall: np.ndarray
    energy: np.ndarray | None = None  # J per output transition drawn by the DUT (incl. its FO4 load)

    @property
    def mismatch(self) -> np.ndarray:
        """(tplh - tphl) / mean: signed rise/fall delay mismatch (fraction)."""
        return (self.tplh - self.tphl) / (0.5 * (self.tplh + self.tphl))

    @property
    def tpd(self) -> np.ndarray:
        return 0.5 * (self.tplh + self.tphl)


def fo4_delays(title: str, subckts: str, chains: list[tuple[str, str]], topo: str, cond: Cond,
               includes=()) -> Delays:
    """FO4 delays of several subckts (each (tag, subckt name)) in one deck, adaptive window."""
    v = cond.vdd
    lo, mid, hi = 0.2 * v, 0.5 * v, 0.8 * v

    tr = t_guess(cond)   # input ramp fixed per condition (not by the window): two driver stages follow

    def once(T):
        net = [f"Vdd vdd 0 {v:g}",
               f"Vin in 0 PULSE({v:g} 0 {T:g} {tr:g} {tr:g} {2 * T:g} {4 * T:g})",
               subckts]
        meas = []
        for tag, sub in chains:
            net.append(f"Vdut{tag} vdut{tag} 0 {v:g}")
            net.append(fo4_chain(tag, sub, topo))
            # a rises at the driver's output fall: the DUT's output falls (first edge is in falling
            # -> a rises when in falls: the pulse starts low, so first a falls, y rises)
            meas += [f"meas tran tplh{tag} trig v(a{tag}) val={mid:g} fall=1 targ v(y{tag}) val={mid:g} rise=1",
                     f"meas tran tphl{tag} trig v(a{tag}) val={mid:g} rise=1 targ v(y{tag}) val={mid:g} fall=1",
                     # LAST: an extracted output may wiggle across 0.8 VDD while rising (AOI22 X1 pex,
                     # ss/125C); fall=1 then took that wiggle for the falling edge and the window grew
                     f"meas tran tr{tag} trig v(y{tag}) val={lo:g} rise=1 targ v(y{tag}) val={hi:g} rise=LAST",
                     f"meas tran tf{tag} trig v(y{tag}) val={hi:g} fall=LAST targ v(y{tag}) val={lo:g} fall=LAST",
                     f"meas tran q{tag} integ i(Vdut{tag}) from={0.5 * T:g} to={4.9 * T:g}",
                     f"meas tran ia{tag} find i(Vdut{tag}) at={2.9 * T:g}",
                     f"meas tran ib{tag} find i(Vdut{tag}) at={4.9 * T:g}"]
        ctl = f"tran {T / 400:g} {5 * T:g} 0 {min(T / 400, tr / 10):g}\n" + "\n".join(meas)
        res = run(title, "\n".join(net), ctl, cond, block=BLOCK, includes=includes)
        g = lambda p: np.array([res.value(f"{p}{tag}") for tag, _ in chains])
        # two output transitions in [0.5T, 4.9T]; leakage (mean of the two static states) removed
        e = 0.5 * v * (-g("q") + 0.5 * (g("ia") + g("ib")) * 4.4 * T)
        d = Delays(g("tplh"), g("tphl"), g("tr"), g("tf"), e)
        # the window must hold each edge comfortably (an edge that barely settles is not measured)
        if np.max(d.tplh + d.trise) > 1.5 * T or np.max(d.tphl + d.tfall) > 1.5 * T or min(d.tplh.min(), d.tphl.min()) <= 0:
            raise SimError(f"{title}: window {T:g} s too short for meas")
        return d

    return adaptive(once, cond)


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def edge(level_times: list[tuple[float, int]], v: float, tr: float) -> str:
    """PWL of a logic waveform: list of (time, new level), ramps of tr."""
    pts, cur = [(0.0, level_times[0][1] * v)], level_times[0][1]
    for t, lv in level_times[1:]:
        if lv != cur:
            pts += [(t, cur * v), (t + tr, lv * v)]
            cur = lv
    return pwl(pts)


@dataclass
class ClkQ:
    tcq_r: np.ndarray
    tcq_f: np.ndarray

    @property
    def mismatch(self) -> np.ndarray:
        return (self.tcq_r - self.tcq_f) / (0.5 * (self.tcq_r + self.tcq_f))


def dff_clkq(title: str, subckts: str, dffs: list[tuple[str, str]], inv_sub: str, cond: Cond,
             includes=()) -> ClkQ:
    """Clock-to-Q rise and fall of DFF subckts (pins D CLK RN Q VDD VSS), each Q into 4 inverters."""
    v = cond.vdd
    mid = 0.5 * v

    def once(T):
        tr = min(T / 20, t_guess(cond))
        net = [f"Vdd vdd 0 {v:g}",
               f"Vrn rn 0 {edge([(0, 0), (T, 1)], v, tr)}",
               f"Vd d 0 {edge([(0, 0), (2 * T, 1), (6 * T, 0)], v, tr)}",
               f"Vck ck 0 PULSE(0 {v:g} {4 * T:g} {tr:g} {tr:g} {2 * T:g} {4 * T:g})", subckts]
        meas = []
        for tag, sub in dffs:
            net.append(f"Xdut{tag} d ck rn q{tag} vdd 0 {sub}")
            net += [f"Xl{tag}_{j} q{tag} z{tag}_{j} vdd 0 {inv_sub}" for j in range(4)]
            meas += [f"meas tran tcqr{tag} trig v(ck) val={mid:g} rise=1 targ v(q{tag}) val={mid:g} rise=1",
                     f"meas tran tcqf{tag} trig v(ck) val={mid:g} rise=2 targ v(q{tag}) val={mid:g} fall=1"]
        res = run(title, "\n".join(net), f"tran {T / 400:g} {11 * T:g} 0 {min(T / 400, t_guess(cond) / 10):g}\n" + "\n".join(meas), cond,
                  block=BLOCK, includes=includes)
        g = lambda p: np.array([res.value(f"{p}{tag}") for tag, _ in dffs])
        d = ClkQ(g("tcqr"), g("tcqf"))
        if np.max(d.tcq_r) > 1.5 * T or np.max(d.tcq_f) > 1.5 * T or np.min(d.tcq_r) < 0 or np.min(d.tcq_f) < 0:
            raise SimError(f"{title}: window {T:g} s too short for meas")
        return d

    return adaptive(once, cond)
