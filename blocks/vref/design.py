"""Two-nMOS subthreshold reference: zero-TC sizing as code (Albano et al., eqs. 6-11, 19).

ML = nfet_01v8_lvt with gate, source and body tied to VREF (drain at VDD): its off-current
    I_L = beta (W/L)_L VT^2 exp(-VTH_L / (n_L VT))
feeds MH = diode-connected nfet_01v8 (gate = drain = VREF, source = body = 0):
    VREF = VTH_H - (n_H/n_L) VTH_L + n_H VT ln((W/L)_L / (W/L)_H)          (Cox equal: same oxide)
    dVREF/dT = -|k_H| + (n_H/n_L)|k_L| + n_H (k/q) ln(ratio) = 0
    ratio0 = exp[(q / (n_H k)) (|k_H| - (n_H/n_L)|k_L|)]                     (eq. 10)
All device parameters come from ngspice sweeps of the kit models at the chosen L.

The built block (DESIGN, devices()) shields ML's drain from VDD: ML's drain is the node VX, fed by MK
(a stronger zero-Vgs lvt leaker in its own p-well, gate = source = body = VX) and clamped by the diode MQ
(nfet_01v8, VX to VSS), with CX (MiM) on VX; VX sits ~0.18 V above VREF, moving ~32 mV per volt of VDD,
so ML's DIBL no longer sets the line sensitivity (blocks/vref/README.md, hand analysis).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from somni.sim import Cond, parallel, run

K_Q = 8.617333e-5            # Boltzmann constant / q (V/K)
ML = "sky130_fd_pr__nfet_01v8_lvt"
MH = "sky130_fd_pr__nfet_01v8"
PC = "sky130_fd_pr__pfet_01v8_lvt"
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


# =============================================================================== trimmed reference
# The block (blocks/vref/vref.sch) is one reference built from unit devices:
#   ML : nl copies of nfet_01v8_lvt wl/ll, gate = source = body = VREF, drain = VX (isolated p-well)
#   MK : nk copies of nfet_01v8_lvt wk/lk, drain = VDD, gate = source = body = VX (own isolated p-well)
#   MQ : nfet_01v8 wq/lq diode, gate = drain = VX, source = body = VSS;  CX: MiM VX -> VSS
#   MH : nb copies of nfet_01v8 wu/lh, diode-connected (gate = drain = VREF, source = body = VSS)
#   trim segment k (k = 0, 1, 2): 2^k copies of nfet_01v8 wu/lseg, gate = VREF, source = body = VSS,
#        drain through a switch nfet_01v8 sw_w/sw_l (drain VREF, gate Tk, source = segment drain).
# A trim bit at VDD adds 2^k segment units to MH (VREF falls by about one LSB per unit); code 0
# gives the highest VREF.  The switch sits on the drain side: off, its source rises to the segment
# drain (a fraction of a mV) so Vgs < 0 and the segment is cut; on, Vgs = VDD - VREF and the
# picoamp segment current drops well under a mV across it (switch_effect() shows both).
BITS = 3
CODES = 2 ** BITS
TRIM_PINS = tuple(f"T{k}" for k in range(BITS))
PINS = ("VDD", "VREF") + TRIM_PINS + ("VSS",)
# The block's interface: the pin order of its symbol (vref.sym, schematic.sym_text: VREF alone on the
# right), i.e. the order a parent instantiates vref by and the xschem netlist's .subckt line.  The LVS
# reference (trim_netlist) lists its ports in this order; LVS fails any other order (somni.flow.lvs).
PORTS = tuple(p for p in PINS if p != "VREF") + ("VREF",)
SUBCKT = "vref"


@dataclass(frozen=True)
class TrimSizing:
    wl: float = 45.0          # ML unit (um, total over nf_l fingers)
    ll: float = 0.75          # short ML: the DNW junctions (p-well area ~ W L) against the channel
    nl: int = 8               #   current (~ W/L) scale as L^2; at L = 8 they were 54 % of I at 120 C
    nf_l: int = 2             # ML fingers (two fingers share one drain)
    wu: float = 6.6           # MH unit width (um); zero-TC search at tt (trim_zero_tc)
    lh: float = 0.35          # short MH: its higher Vth lifts VREF back into 85..105 mV with the short ML
    nb: int = 28              # MH base copies (four replicas of seven)
    lseg: float = 0.35        # trim segment length (= lh: segments are MH units)
    sw_w: float = 1.0         # switch nfet_01v8
    sw_l: float = 1.0
    wc: float = 0.0           # junction-leakage compensator pfet_01v8_lvt (D=G=S=VSS, B=VREF); 0 = none
    lc: float = 0.35          #   (dropped with the short ML: its n-well on VREF was itself an unmodelled
    nf_c: int = 1             #   leak to the substrate, and Magic lumped the VSS tap area onto it)
    # DIBL shield (see README): ML's drain is the node VX, held a few VT above VREF, not VDD.
    wk: float = 45.0          # MK nfet_01v8_lvt (total width over nf_k fingers), nk copies: drain VDD,
    lk: float = 0.5           #   gate = source = body = VX in its own deep-n-well p-well (DNW at VDD);
    nk: int = 8               #   a zero-Vgs leaker like ML but stronger (L 0.5 < 0.75): it feeds ML
    nf_k: int = 2             #   and the clamp; drawn by the same code as ML (layout.ml_dnw)
    wq: float = 1.0           # MQ nfet_01v8, diode G = D = VX, S = B = VSS: sinks MK's surplus, so VX
    lq: float = 2.0           #   sits at its Vgs (~0.3 V) whatever VDD; 0 = no shield (ML drain = VDD)
    cx_w: float = 16.0        # CX cap_mim_m3_1 VX -> VSS (um): VX's supply coupling at 10 kHz
    cx_l: float = 16.0

    def units(self, code: int) -> float:
        """MH strength in MH units (W/L of one base copy) at a trim code."""
        return self.nb + sum((1 << k) for k in range(BITS) if code >> k & 1) * self.lh / self.lseg

    def ratio(self, code: int) -> float:
        """(W/L)_L / (W/L)_H of the whole block at a code (the paper's width ratio)."""
        return (self.nl * self.wl / self.ll) / (self.units(code) * self.wu / self.lh)

    def lsb_frac(self) -> float:
        """Width step of one LSB relative to the mid-code MH."""
        return (self.lh / self.lseg) / self.units_mid()

    def units_mid(self) -> float:
        return self.nb + (CODES - 1) / 2 * self.lh / self.lseg

    def area_um2(self) -> float:
        seg = (CODES - 1) * self.wu * self.lseg
        return self.nl * self.wl * self.ll + self.nb * self.wu * self.lh + seg + BITS * self.sw_w * self.sw_l

    def with_wu(self, wu: float) -> "TrimSizing":
        from dataclasses import replace
        return replace(self, wu=round(wu / 0.005) * 0.005)


# Frozen design point (from trim_zero_tc() at tt; `python -m blocks.vref.design` re-derives it).
DESIGN = TrimSizing()
# The trim target: the silicon trim search aims every die at this VREF (mid-range of the tt codes).
TARGET_V = 0.0933


def devices(ts: TrimSizing = DESIGN) -> list[tuple]:
    """(name, model, d, g, s, b, w, l, m, nf) of every device (w = total width over nf fingers) of the block: the one source of truth for the
    schematic generator (schematic.py) and the reference netlist."""
    top = "VX" if ts.wq > 0 else "VDD"
    out = [("ML", ML, top, "VREF", "VREF", "VREF", ts.wl, ts.ll, ts.nl, ts.nf_l),
           ("MH", MH, "VREF", "VREF", "VSS", "VSS", ts.wu, ts.lh, ts.nb, 1)]
    for k in range(BITS):
        out.append((f"MS{k}", MH, f"D{k}", "VREF", "VSS", "VSS", ts.wu, ts.lseg, 1 << k, 1))
        out.append((f"MW{k}", MH, "VREF", f"T{k}", f"D{k}", "VSS", ts.sw_w, ts.sw_l, 1, 1))
    if ts.wq > 0:
        out.append(("MK", ML, "VDD", "VX", "VX", "VX", ts.wk, ts.lk, ts.nk, ts.nf_k))
        out.append(("MQ", MH, "VX", "VX", "VSS", "VSS", ts.wq, ts.lq, 1, 1))
    if ts.wc > 0:
        out.append(("MC", PC, "VSS", "VSS", "VSS", "VREF", ts.wc, ts.lc, 1, ts.nf_c))
    return out


MIM = "sky130_fd_pr__cap_mim_m3_1"


def caps(ts: TrimSizing = DESIGN) -> list[tuple]:
    """(name, model, top, bottom, w, l) of the block's MiM capacitors."""
    return [("CX", MIM, "VX", "VSS", ts.cx_w, ts.cx_l)] if ts.wq > 0 and ts.cx_w > 0 else []


def junctions(w: float, nf: int = 1) -> str:
    """Source/drain junction geometry of a one-finger device, as the kit's xschem symbol writes it
    (0.29 um diffusion beyond the gate).  The junctions matter: a drain junction on VREF leaks to the
    substrate and bends VREF down above ~90 C (device_params() and sweep() leave them out)."""
    ad = int((nf + 1) / 2) * w / nf * 0.29
    pd = 2 * int((nf + 1) / 2) * (w / nf + 0.29)
    as_ = int((nf + 2) / 2) * w / nf * 0.29
    ps = 2 * int((nf + 2) / 2) * (w / nf + 0.29)
    return f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"


def trim_netlist(ts: TrimSizing = DESIGN, name: str = SUBCKT) -> str:
    """The block as a .subckt (same devices and nets as the xschem schematic), ports in PORTS order."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for n, model, d, g, s, b, w, l, m, nf in devices(ts):
        lines.append(f"X{n} {d} {g} {s} {b} {model} w={w:.4f} l={l:.4f} nf={nf} {junctions(w, nf)} "
                     f"mult={m} m={m}")
    for n, model, top, bot, w, l in caps(ts):
        lines.append(f"X{n} {top} {bot} {model} W={w:g} L={l:g} m=1")
    return "\n".join(lines + [".ends"])


# =============================================================================== deep-n-well junctions
# ML's body (VREF) is an isolated p-well in a deep n-well.  Magic does not extract the p-well/DNW
# and DNW/substrate junctions, so they are NOT in the LVS reference (trim_netlist) nor in the
# extracted netlist; every bench adds them (bench_subckt) with the geometry the layout draws.
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
DNW_TIE = "VDD"


DIODE_FILE = "sky130A/libs.tech/combined/continuous/models_diodes.spice"


@lru_cache(maxsize=None)
def dnw_models() -> str:
    """The kit's pw2dn and ps2dn diode subckts, copied from the kit file unchanged except for the
    series resistance: the kit writes rs = 900e-12 ohm, which with the area scaling is a ~1e-21 ohm
    internal branch, numerically a short: ngspice's KCL at the anode then carries ~1e-5 A of round-off
    (a bare diode's reverse current came out as +-6e-5 A quantised noise and the block found false
    operating points, VREF = 0.527 V or 0 V).  rs = 0 removes the internal node; at picoamps the series
    drop is nil.  Corner parameters (sw_*) still come from the loaded .lib section."""
    import re
    from somni.corners import pdk_root
    text = (pdk_root() / DIODE_FILE).read_text()
    out = []
    for kit in (PW2DN, PS2DN):
        m = re.search(rf"^\.subckt\s+{kit}\s+a c.*?^\.ends\s+{kit}\s*$", text, re.M | re.S)
        if not m:
            raise ValueError(f"{kit} not found in the kit's {DIODE_FILE}")
        body, n = re.subn(r"^\+\s*rs\s*=\s*\{[^}]*\}", "+ rs = 0", m.group(0), flags=re.M)
        if n != 1:
            raise ValueError(f"{kit}: expected one rs line, found {n}")
        out.append(body.replace(kit, kit + "_rs0"))
    return "\n".join(out)


def mk_sizing(ts: TrimSizing) -> TrimSizing:
    """MK's array as an ML-shaped sizing (layout.ml_dnw draws both wells with one code)."""
    from dataclasses import replace
    return replace(ts, wl=ts.wk, ll=ts.lk, nl=ts.nk, nf_l=ts.nf_k)


@lru_cache(maxsize=None)
def dnw_geometry(ts: TrimSizing = None, well: str = "ML") -> dict:
    """Deep n-well area (um2) / perimeter (um) and isolated p-well area / perimeter of the ML (or MK)
    well as blocks/vref/layout.ml_dnw draws it for sizing ts (the same drawing code the layout uses)."""
    from .layout import dnw_geometry_of
    ts = ts if ts is not None else DESIGN
    return dnw_geometry_of(ts if well == "ML" else mk_sizing(ts))


def dnw_diodes(ts: TrimSizing = None, tie: str = None, vdd: str = "VDD", vref: str = "VREF",
               vss: str = "VSS", vx: str = "VX", tag: str = "") -> str:
    """The DNW junctions as kit diode subckts (anode cathode), both deep n-wells tied to VDD:
    ML well: p-well (VREF) / DNW (VDD) reverse biased -> leaks VDD -> VREF (pw2dn, p-well area);
             DNW (VDD) / p-substrate (VSS) -> a supply load only (ps2dn, DNW area).
    MK well (shielded design): p-well (VX) / DNW (VDD) leaks VDD -> VX (feeds VX, harmless);
             DNW / p-substrate: supply load.
    tie VREF (ML well, unshielded only): DNW (VREF) / p-substrate leaks VREF -> VSS (ps2dn)."""
    ts = ts if ts is not None else DESIGN
    tie = tie or DNW_TIE
    out = []
    for well, pw in (("ML", vref), ("MK", vx)):
        if well == "MK" and ts.wq <= 0:
            continue
        g = dnw_geometry(ts, well)
        k = "" if well == "ML" else "K"
        dn = f"{PS2DN}_rs0 area={g['area']:.5g} perim={g['perim']:.5g}"
        if tie == "VDD" or well == "MK":
            out += [f"XDPW{k}{tag} {pw} {vdd} {PW2DN}_rs0 area={g['pw_area']:.5g} perim={g['pw_perim']:.5g}",
                    f"XDSUB{k}{tag} {vss} {vdd} {dn}"]
        elif tie == "VREF":
            out.append(f"XDSUB{k}{tag} {vss} {vref} {dn}")
        else:
            raise ValueError("DNW tie is VDD or VREF")
    return "\n".join(out)


def _subckt_span(text: str, name: str) -> tuple[int, int, list[str]]:
    """(start of the .subckt line, start of its .ends line, pin tokens) of subckt name in text."""
    import re
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {name}")
    pins = []
    for ln in text[m.start():].splitlines()[0:]:
        pass
    head = m.group(1)
    rest = text[m.end():]
    # continuation lines
    cont = re.match(r"(\n\+[^\n]*)*", rest).group(0)
    pins = [t for t in (head + " " + cont.replace("\n+", " ")).split() if "=" not in t]
    e = re.search(r"^\.ends\b", text[m.end():], re.M | re.I)
    if not e:
        raise ValueError(f"no .ends for {name}")
    return m.start(), m.end() + e.start(), pins


def with_dnw_text(text: str, name: str = SUBCKT, ts: TrimSizing = None, tie: str = None,
                  models: bool = True) -> str:
    """The block netlist text with the DNW junction diodes inserted inside subckt name (they need the
    internal node VX), preceded by the diode models.  Node names are taken from the subckt's pins
    (any case); VX must appear in the subckt (schematic label / layout label)."""
    import re
    a, e, pins = _subckt_span(text, name)
    by = {p.upper(): p for p in pins}
    body = text[a:e]
    ts = ts if ts is not None else DESIGN
    vx = "VX"
    if ts.wq > 0:
        m = re.search(r"(?<![\w.])(vx)(?![\w.])", body, re.I)
        if not m:
            raise ValueError(f"subckt {name}: no node VX for the MK-well diodes")
        vx = m.group(1)
    di = dnw_diodes(ts, tie, vdd=by["VDD"], vref=by["VREF"], vss=by["VSS"], vx=vx)
    out = text[:e] + di + "\n" + text[e:]
    return (dnw_models() + "\n" if models else "") + out


def bench_subckt(inner: str, inner_name: str = SUBCKT, name: str = "vref_dnw", ts: TrimSizing = None,
                 tie: str = None, models: bool = True, inner_pins=None) -> str:
    """Bench-level subckt: the block netlist (inner: file path, or subckt text; its ports inner_pins,
    by default PORTS) with the DNW junction diodes inside it, wrapped as subckt name with pins PINS."""
    pins = " ".join(PINS)
    text = Path(inner).read_text() if "\n" not in inner else inner
    head = with_dnw_text(text, inner_name, ts, tie, models)
    ipins = " ".join(inner_pins or PORTS)
    return f"{head}\n.subckt {name} {pins}\nXB {ipins} {inner_name}\n.ends"


def code_bits(code: int) -> list[int]:
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    return [code >> k & 1 for k in range(BITS)]


def trim_search(vref_of_code, target: float = TARGET_V) -> tuple[int, float]:
    """The trim search the measurement plan runs on silicon: measure VREF at every code, pick the code
    whose VREF is closest to the target.  vref_of_code: a callable code -> V or a sequence of 8 values.
    Returns (code, VREF at that code)."""
    vals = [vref_of_code(c) for c in range(CODES)] if callable(vref_of_code) else list(vref_of_code)
    if len(vals) != CODES or any(v != v for v in vals):
        raise ValueError(f"trim search needs {CODES} measured values, got {vals}")
    code = min(range(CODES), key=lambda c: abs(vals[c] - target))
    return code, vals[code]


def _bench_block(ts_list: list[TrimSizing], codes: list[int]) -> tuple[str, list[str]]:
    """Bench text with one block instance per (sizing, code); bits tied to vdd or 0."""
    subs, inst, outs = [], [], []
    for i, (ts, code) in enumerate(zip(ts_list, codes)):
        subs.append(trim_netlist(ts, f"vref_c{i}"))
        subs.append(bench_subckt(subs.pop(), f"vref_c{i}", f"vref_s{i}", ts, models=i == 0))
        bits = " ".join("vdd" if b else "0" for b in code_bits(code))
        inst.append(f"XB{i} vdd r{i} {bits} 0 vref_s{i}")
        outs.append(f"v(r{i})")
    return "\n".join(subs + inst), outs


def trim_zero_tc(base: TrimSizing, cond: Cond, wus=None, block: str = "vref") -> dict:
    """Zero-TC sizing of the trimmed block: sweep the MH unit width, box TC at the two mid codes
    (3 and 4, which straddle the target at tt); pick the width with the smallest mean TC."""
    if wus is None:
        wus = np.round(np.arange(base.wu - 0.5, base.wu + 0.5001, 0.05), 3)
    items = [(base.with_wu(w), c) for w in wus for c in (3, 4)]
    body, outs = _bench_block([i[0] for i in items], [i[1] for i in items])
    ctl = f"dc temp {T_RANGE[0]} {T_RANGE[1]} {T_STEP}\nwrdata t.txt {' '.join(outs)}"
    res = run("trim_zero_tc", f"Vdd vdd 0 {cond.vdd}\n{body}", ctl, cond, block=block)
    t = res.table("t.txt")
    tt = t["temp-sweep"]
    rows = []
    for j, w in enumerate(wus):
        v3, v4 = t[f"v(r{2 * j})"], t[f"v(r{2 * j + 1})"]
        ts = base.with_wu(w)
        rows.append({"wu": ts.wu, "ratio_mid": (ts.ratio(3) * ts.ratio(4)) ** 0.5,
                     "tc3": box_tc_ppm(tt, v3), "tc4": box_tc_ppm(tt, v4),
                     "vref3_27": float(np.interp(27, tt, v3)), "vref4_27": float(np.interp(27, tt, v4)),
                     "slope_uV_per_C": float(np.polyfit(tt, 0.5 * (v3 + v4), 1)[0] * 1e6)})
    best = min(rows, key=lambda r: r["tc3"] + r["tc4"])
    return {"best": best, "rows": rows}


def switch_effect(ts: TrimSizing = DESIGN, conds=None, block: str = "vref") -> list[dict]:
    """Does the switch spoil VREF?  For the largest segment (bit 2, four units):
    off_err = VREF(switch off) - VREF(segment removed)   (switch and segment leakage)
    on_err  = VREF(switch on)  - VREF(segment drain tied to VREF directly)   (on-resistance)
    both in mV, at the corners and temperatures given."""
    if conds is None:
        conds = [Cond(c, t, 0.6) for c in ("tt", "ss", "ff") for t in (0, 27, 120)]
    m = f"mult={ts.nb} m={ts.nb}"
    seg = f"{MH} w={ts.wu:.4f} l={ts.lseg:.4f} mult=4 m=4"
    sw = f"{MH} w={ts.sw_w:.4f} l={ts.sw_l:.4f}"
    core = "XL{i} vdd r{i} r{i} r{i} " + f"{ML} w={ts.wl} l={ts.ll} mult={ts.nl} m={ts.nl}\n" + \
           "XH{i} r{i} r{i} 0 0 " + f"{MH} w={ts.wu:.4f} l={ts.lh:.4f} {m}\n"
    net = "Vdd vdd 0 0.6\n" + "".join(core.format(i=i) for i in range(4))
    net += f"XS1 d1 r1 0 0 {seg}\nXW1 r1 0 d1 0 {sw}\n"          # switch off
    net += f"XS2 d2 r2 0 0 {seg}\nXW2 r2 vdd d2 0 {sw}\n"        # switch on
    net += f"XS3 r3 r3 0 0 {seg}\n"                               # ideal on
    ctl = "op\nprint v(r0) v(r1) v(r2) v(r3) v(d2)"

    def one(c):
        r = run("switch_effect", net, ctl, c, block=block)
        v = {k: r.value(f"v({k})") for k in ("r0", "r1", "r2", "r3", "d2")}
        return {"cond": c.label, "off_err_mV": 1e3 * (v["r1"] - v["r0"]), "on_err_mV": 1e3 * (v["r2"] - v["r3"]),
                "step4_mV": 1e3 * (v["r0"] - v["r3"]), "drop_on_mV": 1e3 * (v["r2"] - v["d2"])}
    return parallel(one, conds)


def mismatch_area(sigma_v: float, a_vt_mv_um: float) -> float:
    """Gate area (um2) for a target sigma(Vth) from Pelgrom: sigma = A / sqrt(WL)."""
    return (a_vt_mv_um / (sigma_v * 1e3)) ** 2


def report(cond: Cond = Cond("tt", 27, 0.6)) -> dict:
    """The sizing story with numbers: eq. 10/11 from extracted device parameters vs the simulated
    optimum, the trimmed block's zero-TC search, switch effects, mismatch areas."""
    ts = DESIGN
    units = ts.units_mid()
    # two-device equivalent of the block at mid code: 8 ML copies, MH width per copy = units/8 * wu
    s = Sizing(wl=ts.wl, ll=ts.ll, wh=round(units / ts.nl * ts.wu, 3), lh=ts.lh, m=ts.nl)
    p = device_params(Sizing(wl=ts.wl, ll=ts.ll, wh=ts.wu, lh=ts.lh), cond)
    opt = zero_tc_ratio(s, cond, ratios=np.geomspace(0.6, 2.4, 73))
    tz = trim_zero_tc(ts, cond)
    sw = switch_effect(ts)
    # Pelgrom: sigma(Vth) = A / sqrt(WL); A from TOOLCHAIN.md (W = L = 1 um, tt_mm)
    a_l, a_h = 5.9, 5.0
    sig_l = a_l / math.sqrt(ts.nl * ts.wl * ts.ll)
    sig_h = a_h / math.sqrt(units * ts.wu * ts.lh)
    nh_nl = p["n_H"] / p["n_L"]
    sig_v = math.hypot(sig_h, nh_nl * sig_l)
    return {"params": p, "ratio_eq10": p["ratio_eq10"], "vref_eq11": p["vref_eq11"],
            "ratio_sim_best": opt["best"]["ratio"], "ratio_zero_slope": opt["zero_slope_ratio"],
            "tc_sim_best": opt["best"]["tc_ppm"], "vref_sim_best": opt["best"]["vref_27"],
            "block_ratio_mid": (ts.ratio(3) * ts.ratio(4)) ** 0.5, "trim_zero_tc": tz["best"],
            "switch": sw, "sigma_vth_L_mV": sig_l, "sigma_vth_H_mV": sig_h, "sigma_vref_mV": sig_v,
            "area_um2": ts.area_um2(), "lsb_frac": ts.lsb_frac()}


if __name__ == "__main__":
    r = report()
    p = r["params"]
    print(f"device params (ML {DESIGN.wl}/{DESIGN.ll}, MH unit {DESIGN.wu}/{DESIGN.lh}): "
          f"VTH_L {1e3 * p['vth_L_27']:.1f} mV kappa_L {1e3 * p['kappa_L']:.3f} mV/C n_L {p['n_L']:.3f}; "
          f"VTH_H {1e3 * p['vth_H_27']:.1f} mV kappa_H {1e3 * p['kappa_H']:.3f} mV/C n_H {p['n_H']:.3f}")
    print(f"zero-TC ratio: eq. 10 predicts {r['ratio_eq10']:.3f}; simulated two-device optimum "
          f"{r['ratio_sim_best']:.3f} (box TC {r['tc_sim_best']:.1f} ppm/C, zero slope at {r['ratio_zero_slope']:.3f}); "
          f"block with junctions+trim devices: ratio {r['block_ratio_mid']:.3f} at mid code "
          f"[paper: 1.67 predicted, 1.85 simulated]")
    print(f"predicted VREF (eq. 11) {1e3 * r['vref_eq11']:.1f} mV; simulated two-device {1e3 * r['vref_sim_best']:.1f} mV; "
          f"block code 3/4: {1e3 * r['trim_zero_tc']['vref3_27']:.2f}/{1e3 * r['trim_zero_tc']['vref4_27']:.2f} mV "
          f"(wu search best {r['trim_zero_tc']['wu']} um, TC {r['trim_zero_tc']['tc3']:.1f}/{r['trim_zero_tc']['tc4']:.1f} ppm/C)")
    print(f"mismatch (Pelgrom, A_L 5.9 / A_H 5.0 mV um): sigma Vth_L {r['sigma_vth_L_mV']:.3f} mV, "
          f"sigma Vth_H {r['sigma_vth_H_mV']:.3f} mV -> sigma VREF {r['sigma_vref_mV']:.3f} mV; "
          f"LSB {100 * r['lsb_frac']:.2f} % of MH; device area {r['area_um2']:.0f} um2")
    for x in r["switch"]:
        print(f"  switch {x['cond']}: off err {x['off_err_mV']:+.3f} mV, on err {x['on_err_mV']:+.3f} mV, "
              f"4-unit step {x['step4_mV']:.2f} mV, drop across on switch {x['drop_on_mV']:.3f} mV")
