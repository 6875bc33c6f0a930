"""Kit device benches: small ngspice sweeps that give the numbers the hand analysis uses.

Everything here is measured from the kit's models (no figure from memory).
"""
from __future__ import annotations

import numpy as np

from somni.sim import Cond, parallel, run

DEVICES = {
    "nlvt": ("sky130_fd_pr__nfet_01v8_lvt", "n"),
    "nstd": ("sky130_fd_pr__nfet_01v8", "n"),
    "plvt": ("sky130_fd_pr__pfet_01v8_lvt", "p"),
}
VDS_VTH = 0.1      # |Vds| for the constant-current threshold
I_VTH = 100e-9     # A per square (W/L) for the constant-current threshold
VTOP = 1.8         # source potential used for the pMOS benches


def _device(key: str) -> tuple[str, str]:
    try:
        return DEVICES[key]
    except KeyError:
        raise ValueError(f"blocks/devices/bench.py: unknown device '{key}' (known: {', '.join(DEVICES)})") from None


def vth(key: str, cond: Cond, w: float = 1.0, l: float = 1.0) -> float:
    """Constant-current threshold |Vgs| at |Id| = 100 nA * W/L, |Vds| = 0.1 V (V)."""
    model, pol = _device(key)
    itarget = I_VTH * w / l
    if pol == "n":
        net = f"X1 d g 0 0 {model} w={w} l={l}\nVd d 0 {VDS_VTH}\nVg g 0 0"
        ctl = f"dc Vg 0 1.2 0.001\nlet id = -i(Vd)\nmeas dc vth find v(g) when id={itarget:g}"
    else:
        net = (f"X1 d g s s {model} w={w} l={l}\nVs s 0 {VTOP}\nVd d 0 {VTOP - VDS_VTH}\nVg g 0 {VTOP}")
        ctl = (f"dc Vg {VTOP} {VTOP - 1.2} -0.001\nlet id = i(Vd)\nlet vsg = {VTOP} - v(g)\n"
               f"meas dc vth find vsg when id={itarget:g}")
    res = run(f"vth_{key}_w{w:g}_l{l:g}", net, ctl, cond, block="devices")
    return res.value("vth")


def vth_many(key: str, conds: list[Cond], w: float = 1.0, l: float = 1.0) -> dict[str, float]:
    vals = parallel(lambda c: vth(key, c, w, l), conds)
    return {c.label: v for c, v in zip(conds, vals)}


def _inv(tag: str, wn: float, wp: float, l: float | tuple[float, float], inp: str, out: str) -> str:
    """An lvt inverter; l is one length for both devices or (Ln, Lp)."""
    n, p = DEVICES["nlvt"][0], DEVICES["plvt"][0]
    ln, lp = (l, l) if isinstance(l, (int, float)) else l
    return (f"XN{tag} {out} {inp} 0 0 {n} w={wn:.4f} l={ln}\n"
            f"XP{tag} {out} {inp} vdd vdd {p} w={wp:.4f} l={lp}")


WMIN = 0.42  # um, narrowest device the kit models bin for both lvt flavours


def widths(ratio: float, wmin: float = WMIN) -> tuple[float, float]:
    """(Wn, Wp) with Wp/Wn = ratio and the narrower device at wmin."""
    wn = max(wmin, wmin / ratio)
    return wn, ratio * wn


def inverter_trip(ratios: list[float], cond: Cond, wmin: float = WMIN, l: float | tuple[float, float] = 0.5) -> dict[float, float]:
    """Trip point (Vout = Vin) of lvt inverters with Wp/Wn = ratio (narrower device at wmin), at cond (V)."""
    net = "Vdd vdd 0 {vdd}\nVin in 0 0\n" + "\n".join(_inv(str(i), *widths(r, wmin), l, "in", f"o{i}")
                                                       for i, r in enumerate(ratios))
    meas = "\n".join(f"let d{i} = v(o{i}) - v(in)\nmeas dc trip{i} find v(in) when d{i}=0" for i in range(len(ratios)))
    res = run("inv_trip", net, f"dc Vin 0 {cond.vdd} 0.0005\n{meas}", cond, block="devices")
    return {r: res.value(f"trip{i}") for i, r in enumerate(ratios)}


def balance_ratio(cond: Cond, wmin: float = WMIN, l: float | tuple[float, float] = 0.5, lo: float = 0.02, hi: float = 8.0) -> float:
    """Wp/Wn that puts the inverter trip point at VDD/2 (log-interpolated on a grid)."""
    grid = list(np.geomspace(lo, hi, 41))
    trips = inverter_trip(grid, cond, wmin, l)
    t = np.array([trips[r] for r in grid]) - cond.vdd / 2
    k = np.where(np.diff(np.sign(t)) != 0)[0]
    if not len(k):
        raise ValueError(f"blocks/devices/bench.py: no Wp/Wn in [{lo}, {hi}] gives a mid-rail trip at {cond.label}")
    i = k[0]
    return float(np.exp(np.interp(0.0, t[i:i + 2], np.log(grid[i:i + 2]))))


def inverter_amp(cond: Cond, wn: float, wp: float, l: float | tuple[float, float] = 0.5) -> dict:
    """Small-signal figures of an inverter biased at its trip point (self-biased, as in an integrator).

    gain: max |dVout/dVin| of the open-output transfer; gm: d(Iout)/dVin with the output held at the
    trip point; go = gm / gain; idd: crowbar supply current at the trip point; vtrip.
    """
    net = ("Vdd vdd 0 {vdd}\nVin in 0 0\n" + _inv("a", wn, wp, l, "in", "oa") + "\n"
           + _inv("b", wn, wp, l, "in", "ob") + "\nVob ob 0 {vdd/2}")
    ctl = (f"dc Vin 0 {cond.vdd} 0.0002\nlet d = v(oa) - v(in)\nmeas dc vtrip find v(in) when d=0\n"
           "let g = -deriv(v(oa))\nmeas dc gain max g\n"
           "let io = i(Vob)\nlet gmv = deriv(io)\nmeas dc gm find gmv when d=0\n"
           "let ia = -i(Vdd) - abs(i(Vob))\nmeas dc idd find ia when d=0")
    res = run("inv_amp", net, ctl, cond, block="devices")
    gain, gm = res.value("gain"), abs(res.value("gm"))
    return {"vtrip": res.value("vtrip"), "gain": gain, "gain_db": 20 * np.log10(gain), "gm": gm,
            "go": gm / gain, "idd": res.value("idd")}
