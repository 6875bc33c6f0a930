"""Two-nMOS subthreshold reference: zero-TC sizing as code (Albano et al., eqs. 6-11, 19).

ML = nfet_01v8_lvt with gate, source and body tied to VREF (drain at VDD): its off-current
    I_L = beta (W/L)_L VT^2 exp(-VTH_L / (n_L VT))
feeds MH = diode-connected nfet_01v8 (gate = drain = VREF, source = body = 0):
    VREF = VTH_H - (n_H/n_L) VTH_L + n_H VT ln((W/L)_L / (W/L)_H)          (Cox equal: same oxide)
    dVREF/dT = -|k_H| + (n_H/n_L)|k_L| + n_H (k/q) ln(ratio) = 0
    ratio0 = exp[(q / (n_H k)) (|k_H| - (n_H/n_L)|k_L|)]                     (eq. 10)
All device parameters come from ngspice sweeps of the kit models at the chosen L.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from somni.sim import Cond, parallel, run

K_Q = 8.617333e-5            # Boltzmann constant / q (V/K)
ML = "sky130_fd_pr__nfet_01v8_lvt"
MH = "sky130_fd_pr__nfet_01v8"
T_RANGE = (0.0, 120.0)       # brief: TC over 0 to 120 C
T_STEP = 5.0
VDD_LS = (0.55, 1.8)         # brief: line sensitivity range


@dataclass(frozen=True)
class Sizing:
    """One reference replica (um). ratio = (W/L)_L / (W/L)_H."""

    wl: float = 16.0
    ll: float = 20.0
    wh: float = 1.39
    lh: float = 2.0
    m: int = 1               # parallel copies of each device (area for matching)

    @property
    def ratio(self) -> float:
        return (self.wl / self.ll) / (self.wh / self.lh)

    def with_ratio(self, ratio: float) -> "Sizing":
        return Sizing(self.wl, self.ll, (self.wl / self.ll) / ratio * self.lh, self.lh, self.m)


def netlist(s: Sizing, tag: str = "", vdd_node: str = "vdd") -> str:
    """Schematic-level netlist of one reference (instances XL<tag>, XH<tag>; output node r<tag>)."""
    return (f"XL{tag} {vdd_node} r{tag} r{tag} r{tag} {ML} w={s.wl:.4f} l={s.ll:.4f} mult={s.m} m={s.m}\n"
            f"XH{tag} r{tag} r{tag} 0 0 {MH} w={s.wh:.4f} l={s.lh:.4f} mult={s.m} m={s.m}")


def box_tc_ppm(t: np.ndarray, v: np.ndarray) -> float:
    """Box-method TC: (max - min) / (mean * (Tmax - Tmin)) in ppm/C."""
    return float((v.max() - v.min()) / (v.mean() * (t.max() - t.min())) * 1e6)


def line_sens_pct(vdd: np.ndarray, v: np.ndarray) -> float:
    """Line sensitivity (%/V): end-point slope over the supply range, relative to the mean."""
    return float(abs(v[-1] - v[0]) / (vdd[-1] - vdd[0]) / v.mean() * 100)


def sweep(sizings: list[Sizing], cond: Cond, block: str = "vref", title: str = "ref_sweep") -> list[dict]:
    """Temperature sweep 0..120 C at cond.vdd and supply sweep 0.55..1.8 V at cond.temp, for many sizings at once."""
    nets = "\n".join(netlist(s, str(i)) for i, s in enumerate(sizings))
    vs = " ".join(f"v(r{i})" for i in range(len(sizings)))
    net = f"Vdd vdd 0 {cond.vdd}\n{nets}"
    ctl = (f"dc temp {T_RANGE[0]} {T_RANGE[1]} {T_STEP}\nwrdata t.txt {vs}\n"
           f"dc Vdd {VDD_LS[0]} {VDD_LS[1]} 0.05\nwrdata s.txt {vs} i(Vdd)\n"
           f"op\nprint v(r0) i(Vdd)")
    res = run(title, net, ctl, cond, block=block)
    t, s = res.table("t.txt"), res.table("s.txt")
    tt = t["temp-sweep"]
    vv = s["v-sweep"]
    out = []
    for i, sz in enumerate(sizings):
        v = t[f"v(r{i})"]
        w = s[f"v(r{i})"]
        out.append({"sizing": sz, "ratio": sz.ratio, "vref_27": float(np.interp(27.0, tt, v)),
                    "tc_ppm": box_tc_ppm(tt, v), "slope_uV_per_C": float(np.polyfit(tt, v, 1)[0] * 1e6),
                    "ls_pct_per_V": line_sens_pct(vv, w), "t": tt, "v": v})
    return out


def current(s: Sizing, cond: Cond, block: str = "vref") -> float:
    """Supply current of one reference (A) at cond."""
    res = run("ref_current", f"Vdd vdd 0 {cond.vdd}\n{netlist(s, '0')}", "op\nlet iref = -i(Vdd)\nprint iref",
              cond, block=block)
    return res.value("iref")


def zero_tc_ratio(base: Sizing, cond: Cond, ratios=None, block: str = "vref") -> dict:
    """Simulated optimum: sweep the width ratio, return the one with the smallest box TC."""
    if ratios is None:
        ratios = np.geomspace(0.4, 4.0, 61)
    sz = [base.with_ratio(r) for r in ratios]
    sz = [s for s in sz if s.wh >= 0.42]
    rows = sweep(sz, cond, block=block, title="ref_ratio_sweep")
    best = min(rows, key=lambda r: r["tc_ppm"])
    # zero of the linear slope (interpolated) for comparison with eq. 10
    slopes = np.array([r["slope_uV_per_C"] for r in rows])
    rr = np.array([r["ratio"] for r in rows])
    k = np.where(np.diff(np.sign(slopes)) != 0)[0]
    zero_slope = float(np.exp(np.interp(0.0, slopes[k[0]:k[0] + 2], np.log(rr[k[0]:k[0] + 2])))) if len(k) else math.nan
    return {"best": best, "rows": rows, "zero_slope_ratio": zero_slope}


def device_params(s: Sizing, cond: Cond, block: str = "vref") -> dict:
    """n (subthreshold slope factor) at 27 C and Vth(T) slope kappa for ML and MH at their sizes.

    n from the gate-voltage change for a decade of current deep in subthreshold (|Vds| = 0.2 V):
        n = dVgs / (VT ln 10);
    Vth by constant current 100 nA * W/L at |Vds| = 0.1 V, at 0, 27 and 120 C.
    """
    def one(args):
        model, w, l, temp = args
        net = f"X1 d g 0 0 {model} w={w} l={l}\nVd d 0 0.1\nVg g 0 0\nX2 d2 g 0 0 {model} w={w} l={l}\nVd2 d2 0 0.2"
        ctl = (f"dc Vg 0 1.0 0.001\nlet id = -i(Vd)\nlet id2 = -i(Vd2)\n"
               f"meas dc vth find v(g) when id={100e-9 * w / l:g}\n"
               f"meas dc va find v(g) when id2={1e-10 * w / l:g}\n"
               f"meas dc vb find v(g) when id2={1e-9 * w / l:g}")
        r = run(f"refdev_{model[-8:]}", net, ctl, Cond(cond.corner, temp, cond.vdd), block=block)
        return r.value("vth"), r.value("vb") - r.value("va")

    jobs = [(ML, s.wl, s.ll, t) for t in (0, 27, 120)] + [(MH, s.wh, s.lh, t) for t in (0, 27, 120)]
    res = parallel(one, jobs)
    out = {}
    for name, part in (("L", res[:3]), ("H", res[3:])):
        vth0, vth27, vth120 = (p[0] for p in part)
        out[f"vth_{name}_27"] = vth27
        out[f"kappa_{name}"] = (vth120 - vth0) / 120.0
        out[f"n_{name}"] = part[1][1] / (K_Q * 300.15 * math.log(10))
    nh, nl = out["n_H"], out["n_L"]
    out["ratio_eq10"] = math.exp((abs(out["kappa_H"]) - nh / nl * abs(out["kappa_L"])) / (nh * K_Q))
    t0 = 300.15
    out["vref_eq11"] = (out["vth_H_27"] + abs(out["kappa_H"]) * t0
                        - nh / nl * (out["vth_L_27"] + abs(out["kappa_L"]) * t0))
    return out
