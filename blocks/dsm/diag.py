"""Diagnostics of the transistor-level loop: where does distortion enter?

The first integrator takes the input, so its per-cycle update carries any input-referred
nonlinearity unshaped.  :func:`stage1_fit` regresses the update of x1 over one clock cycle on
(vin, bit, x1, 1) plus vin^2 and vin^3 and returns the input-referred harmonic levels the
polynomial terms give at the record's amplitude.  Pure: waveforms in, figures out.

    python -m blocks.dsm.diag [--n 512] [--corner tt] [--netlist PATH ...]

runs short records of the schematic and of the extracted netlist (build/dsm/pex/dsm_pex.spice),
or of the given netlists, and prints the fit of each.
"""
from __future__ import annotations

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from somni.sim import Cond, parallel

from . import bench
from somni.sim import spice_number

PROBES = ("x1.vx1", "x1.vx2")


@dataclass
class Fit:
    coef: dict              # term -> coefficient (V per V^k for vin terms, V for the others)
    resid_uv: float         # rms residual of the update (uV)
    hd2_db: float           # input-referred 2nd harmonic from the vin^2 term (dBc)
    hd3_db: float           # input-referred 3rd harmonic from the vin^3 term (dBc)
    means_mv: dict          # mean of each sampled node from mid-rail (mV)


def _at(t: np.ndarray, v: np.ndarray, when: np.ndarray) -> np.ndarray:
    return np.interp(when, t, v)


def stage1_fit(table: dict, *, vdd: float, period: float, skip: int, n: int, amp: float, freq: float) -> Fit:
    """Least-squares fit of x1's change over cycle m, x1((m+1+7/16)T) - x1((m+7/16)T), on
    vin((m+1/2)T), the cycle's bit, x1 itself, a constant, vin^2 and vin^3.  ``table``: the
    loop's waveforms (``time``, ``v(x1)``, ``v(dout)``, probes); vin is the bench tone
    ``amp sin(2 pi freq (t - skip T))`` around mid-rail."""
    t = table["time"]
    mid = vdd / 2
    m = np.arange(skip, skip + n - 1)
    end_p1 = (m + 7 / 16) * period
    x1 = _at(t, table["v(x1)"], end_p1) - mid
    dx1 = _at(t, table["v(x1)"], end_p1 + period) - mid - x1
    bit = np.where(_at(t, table["v(dout)"], (m + 15 / 16) * period) > mid, 1.0, -1.0)
    vin = amp * np.sin(2 * np.pi * freq * ((m + 0.5) * period - skip * period))
    terms = {"vin": vin, "bit": bit, "x1": x1, "1": np.ones_like(vin), "vin2": vin ** 2, "vin3": vin ** 3}
    a = np.column_stack(list(terms.values()))
    c, *_ = np.linalg.lstsq(a, dx1, rcond=None)
    coef = dict(zip(terms, c))
    resid = dx1 - a @ c
    lin = abs(coef["vin"]) * amp
    db = lambda x: 20 * math.log10(max(abs(x), 1e-30) / lin)
    means = {k[2:-1]: 1e3 * (float(np.mean(_at(t, v, end_p1))) - mid) for k, v in table.items() if k.startswith("v(")
             and k != "v(dout)"}
    return Fit(coef, 1e6 * float(np.sqrt(np.mean(resid ** 2))), db(coef["vin2"] * amp ** 2 / 2),
               db(coef["vin3"] * amp ** 3 / 4), means)


# Break before make (circuit.NONOVL_FROM): when a switch phase starts to turn its switches on, the
# phases of the other half-cycle must already be off.  (phase, turning-on crossing) -> phases that
# must be off then.  A gate is "on" above ON_FRAC x VDD (nMOS) or below (1 - ON_FRAC) x VDD (pMOS,
# the "b" phases): ON_FRAC = 0.2 is a subthreshold gate drive at these supplies.
ON_FRAC = 0.2
BREAK_BEFORE_MAKE = {
    "p2b": ("d1h", "p1h"),      # vx1/vx2 pMOS and the summer's p2 rail switch: input and summer switches off
    "p2h": ("d1h", "p1h"),      # vx1/vx2 nMOS, auto-zero
    "eh": ("d1h",),             # DAC level onto Cs1's left plate: input switch off
    "el": ("d1h",),
    "p1b": ("p2h", "p2b"),      # Cs1A / Cs2 rail pMOS: vx switches off
    "p1": ("p2h", "p2b"),       # Cs1B / Cs2 rail nMOS
    "d1h": ("eh", "el", "p2h"),  # input switch: DAC and vx switches off
}


def _is_on(name: str, v: np.ndarray, vdd: float) -> np.ndarray:
    return v < (1 - ON_FRAC) * vdd if name.endswith("b") else v > ON_FRAC * vdd


def phase_overlaps(table: dict, vdd: float, t_from: float = 0.0, rules: dict = BREAK_BEFORE_MAKE) -> list[str]:
    """Every moment after ``t_from`` at which a phase of ``rules`` turns on while a phase it must
    wait for is still on: ["<t ns>: p2b on while d1h on (0.412 V)", ...].  ``table``: {"time", phase:
    waveform} (bench.clock_edges).  Pure."""
    t = table["time"]
    out = []
    for make, breaks in rules.items():
        on = _is_on(make, table[make], vdd)
        starts = np.where(~on[:-1] & on[1:])[0] + 1
        for i in starts[t[starts] >= t_from]:
            for b in breaks:
                if _is_on(b, table[b][i:i + 1], vdd)[0]:
                    out.append(f"{t[i] * 1e9:.1f} ns: {make} on while {b} on ({table[b][i]:.3f} V)")
    return out


CLOCKS = {"clk", "clkb", "a1", "a2", "p1", "p1b", "p2", "p2b", "p1h", "p2h", "d1", "d1a", "d1h", "d2", "d2a",
          "q", "qb", "eh", "ehb", "el", "elb"}


def is_clock(net: str) -> bool:
    """A net that switches every cycle: the clock tree, its boosters and the DAC drivers."""
    return net in CLOCKS or net.startswith("dsm_boost_")


def _subckt_lines(text: str, subckt: str):
    """Each line of the netlist text with a flag: is it inside ``.subckt <subckt>``?"""
    inside = False
    for line in text.splitlines():
        w = line.split()
        if w[:2] == [".subckt", subckt]:
            inside = True
        elif inside and w[:1] == [".ends"]:
            yield line, False
            inside = False
            continue
        yield line, inside


def _cap(line: str):
    """(a, b, farads) of a C element line, else None."""
    w = line.split()
    return (w[1], w[2], spice_number(w[3])) if w and w[0][0] in "Cc" and len(w) >= 4 else None


def filter_caps(text: str, keep, subckt: str = "dsm") -> str:
    """The netlist text with the parasitic C lines of ``subckt`` kept only where keep(a, b) is
    true (a, b: the two nets).  Devices and other subckts are unchanged.  Pure."""
    out = [l for l, inside in _subckt_lines(text, subckt)
           if not (inside and _cap(l) and not keep(*_cap(l)[:2]))]
    return "\n".join(out) + "\n"


def add_caps(text: str, caps, subckt: str = "dsm") -> str:
    """The netlist text with extra C lines (a, b, farads) appended to ``subckt``.  Pure."""
    out = []
    for line, inside in _subckt_lines(text, subckt):
        if not inside and line.split()[:1] == [".ends"] and out and out[-1][1]:
            out += [(f"Cdiag{k} {a} {b} {c:g}", True) for k, (a, b, c) in enumerate(caps)]
        out.append((line, inside))
    return "\n".join(l for l, _ in out) + "\n"


def pair_imbalance(text: str, a: str, b: str, subckt: str = "dsm") -> tuple[float, float]:
    """Parasitic C (farads) of nets a and b of ``subckt``, each summed over every C line except the
    one between a and b (a charge the two plates share does not split them).  Pure."""
    tot = {a: 0.0, b: 0.0}
    for line, inside in _subckt_lines(text, subckt):
        c = _cap(line) if inside else None
        if c and {c[0], c[1]} != {a, b}:
            for n in {c[0], c[1]} & {a, b}:
                tot[n] += c[2]
    return tot[a], tot[b]


def clock_coupling(text: str, subckt: str = "dsm") -> dict:
    """Parasitic C from switching nets (is_clock) to every other net of ``subckt`` except the
    supplies: {net: {clock net: farads}}.  Pure."""
    out: dict = {}
    for line, inside in _subckt_lines(text, subckt):
        c = _cap(line) if inside else None
        if not c or is_clock(c[0]) == is_clock(c[1]):
            continue
        clk, other = (c[0], c[1]) if is_clock(c[0]) else (c[1], c[0])
        if other not in ("vss", "vdda", "vddd", "vrefp"):
            d = out.setdefault(other, {})
            d[clk] = d.get(clk, 0.0) + c[2]
    return out


def run_fit(netlist: Path, cond: Cond, n: int, codes=None, tag: str = "", **kw) -> tuple[bench.LoopRun, Fit]:
    """A short loop record of ``netlist`` with probes, and its stage-1 fit; ``codes`` None: the
    trim codes bench.trim_search finds for this netlist (as the check does)."""
    if codes is None:
        t = bench.trim_search(Path(netlist), cond, tag=tag)
        codes = (t.code[1], t.code[2])
    skip = 32
    r = bench.loop(Path(netlist), cond, n=n, codes=codes, skip=skip, probes=PROBES, tag=f"_diag{tag}_n{n}", **kw)
    f, _, a = bench.tone(n, -6.0, cond.vdd / 2)
    return r, stage1_fit(r.table, vdd=cond.vdd, period=bench.T, skip=skip, n=n, amp=a, freq=f)


def report(name: str, r: bench.LoopRun, fit: Fit) -> str:
    c = fit.coef
    return (f"{name}: codes {r.codes}, {r.seconds:.0f} s, power {r.power_w * 1e6:.3f} uW | update = {c['vin']:.5f} vin "
            f"{c['bit'] * 1e3:+.3f} mV bit {c['x1']:+.5f} x1 {c['1'] * 1e3:+.3f} mV; resid {fit.resid_uv:.1f} uV "
            f"HD2 {fit.hd2_db:.1f} HD3 {fit.hd3_db:.1f} dBc | means (mV) "
            + " ".join(f"{k} {v:+.1f}" for k, v in fit.means_mv.items()))


def main(argv=None) -> int:
    from . import check, circuit
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--n", type=int, default=512)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, nargs="*", default=[0.6], help="supplies (V), one record each")
    ap.add_argument("--codes", help="trim codes of integrators 1,2 (default: trim search per netlist)")
    ap.add_argument("--tmax", type=float, default=60e-9, help="largest transient step (s)")
    ap.add_argument("--netlist", nargs="*", help="netlists to run (default: schematic and extracted)")
    a = ap.parse_args(argv)
    nets = [Path(p) for p in a.netlist] if a.netlist else [circuit.netlist(), check.PEX_NETLIST]
    codes = tuple(int(x) for x in a.codes.split(",")) if a.codes else None
    jobs = [(p, Cond(a.corner, 27.0, v)) for p in nets for v in a.vdd]
    out = parallel(lambda j: run_fit(j[0], j[1], a.n, codes, tag=f"{j[0].stem}_{j[1].vdd:g}V_tmax{a.tmax:g}",
                                     tmax=a.tmax), jobs)
    for (p, c), (r, fit) in zip(jobs, out):
        print(report(f"{p.name} {c.label}", r, fit))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
