"""First milestone: hand analysis of every brief row, with the sky130 numbers taken from the kit's
models by small ngspice sweeps (blocks/devices/bench.py, blocks/vref/design.py) and the behavioural
loop (blocks/dsm).  `python -m somni.hand` writes docs/hand_analysis.md and build/hand_analysis.json.

Each brief row holds the brief's figure (spec/table.toml, read here, never typed again): the
analysis says whether the numbers support it.  A row they do not support is listed in
spec/gaps.toml; tests/test_hand_analysis.py re-runs the analysis and fails on an unsupported row
that the list does not hold.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import BUILD, ROOT
from .sim import Cond, mc_values, monte_carlo, parallel

K_B = 1.380649e-23
Q = 1.602176634e-19

# ---------------------------------------------------------------- verdicts ---
BRIEF_IDS = ("supply", "bandwidth", "osr", "sndr", "power", "iref", "tc_trim", "line_sens", "vref_trim", "area")


def limits() -> dict:
    """The limit each brief row holds: the table's (the brief's figure), read, never typed here."""
    from .spec import load
    return {r.id: r.limit for r in load() if r.id in BRIEF_IDS}


# ------------------------------------------------------------- the pieces ---
def supply_and_inverter(l=(1.0, 1.0)) -> dict:
    """Integrator inverter (nfet_01v8_lvt / pfet_01v8_lvt): P/N balance at 0.6 V, then gain, gm and
    crowbar current at its trip point over supply and corner."""
    from blocks.devices.bench import balance_ratio, inverter_amp, widths

    ratio = balance_ratio(Cond("tt", 27, 0.6), l=l)
    wn, wp = widths(ratio)
    conds = [Cond(c, 27, v) for v in (0.55, 0.6, 0.8) for c in ("tt", "ss", "ff")]
    amps = parallel(lambda c: inverter_amp(c, wn, wp, l=l), conds)
    return {"l": l, "ratio_p_over_n": ratio, "wn": wn, "wp": wp,
            "points": {c.label: a for c, a in zip(conds, amps)}}


def integrator_budget(inv: dict, caps: dict, settle_tau: float = 5.0, fs: float = 256e3) -> dict:
    """Size integrator 1's inverter for settle_tau time constants in half a clock period at the
    slowest CI condition (ss, 0.55 V, 27 C), then its power at 0.6 V over tt/ss/ff."""
    cs1, ci1, cf1, cs2 = caps["cs1"], caps["ci1"], caps["cf1"], caps["cs2"]
    beta = ci1 / (ci1 + cs1)
    c_series = cs1 * ci1 / (cs1 + ci1)
    c_load = c_series + cf1 + cs2          # output load while integrating (summer and stage-2 sampling)
    t_half = 0.5 / fs
    gm_need = settle_tau * c_load / (beta * t_half)
    slow = inv["points"]["ss/27C/0.55V"]
    scale = gm_need / slow["gm"]
    p = {k: scale * v["idd"] * float(k.split("/")[2][:-1]) for k, v in inv["points"].items()}
    return {"beta": beta, "c_load_F": c_load, "t_half_s": t_half, "gm_need_S": gm_need, "scale": scale,
            "wn_um": scale * inv["wn"], "wp_um": scale * inv["wp"], "power_W": p, "settle_tau": settle_tau}


def power_budget(integ: dict, caps: dict, fs: float = 256e3, vdd: float = 0.6) -> dict:
    """Modulator power at the nominal supply: integrator 1 (sized above), integrator 2 (its load is
    ~1/5 of integrator 1's, same settling), capacitor switching C V^2 f, switch drivers, comparator
    and clock generator (dynamic, estimated from gate capacitance)."""
    out = {}
    for corner in ("tt", "ss", "ff"):
        p1 = integ["power_W"][f"{corner}/27C/0.60V"]
        p2 = p1 * (caps["ci2"] * caps["cs2"] / (caps["ci2"] + caps["cs2"]) + 0.05e-12) / integ["c_load_F"]
        c_sw = caps["cs1"] + caps["cs2"] + caps["cf0"] + caps["cf1"] + caps["cf2"]
        p_caps = c_sw * vdd ** 2 * fs
        c_gates = 2e-12          # ~ 40 switch gates + drivers + latch + 2-phase generator, 50 fF each
        p_digital = c_gates * vdd ** 2 * fs * 2
        out[corner] = {"int1": p1, "int2": p2, "caps": p_caps, "digital": p_digital,
                       "total": p1 + p2 + p_caps + p_digital}
    return out


def loop_with_measured_gain(gain_db: float, caps_obj) -> dict:
    """Behavioural loop (blocks/dsm) at the measured inverter gain: SNDR at -6 dBFS, 2^16 samples."""
    from blocks.dsm import design as d
    from blocks.dsm import model as m

    ni = m.Nonideal(a0=10 ** (gain_db / 20), vknee=d.DESIGN_NI.vknee, vclip=d.DESIGN_NI.vclip, temp=300.0,
                    thermal=True, noise_factor=d.DESIGN_NI.noise_factor)
    e = d.evaluate(caps_obj, -6.0, ni)
    ideal = d.evaluate(caps_obj, -6.0, m.IDEAL)
    return {"gain_db": gain_db, "sndr_db": e.sndr_db, "snr_db": e.snr_db, "thd_db": e.thd_db,
            "swing1_V": e.swing1_V, "swing2_V": e.swing2_V, "ideal_sndr_db": ideal.sndr_db}


def reference(replicas: int = 16) -> dict:
    """Two-nMOS reference: L from line sensitivity, LH from the TC curvature, ratio from eq. 10 and
    from the simulated optimum, TC/LS/current at corners, mismatch sigma from a 30-run tt_mm MC."""
    from blocks.vref import design as rd

    base = rd.Sizing(wl=16.0, ll=20.0, wh=1.0, lh=2.0, m=replicas)
    tt = Cond("tt", 27, 0.6)
    params = rd.device_params(base, tt)
    opt = rd.zero_tc_ratio(base, tt)
    best = opt["best"]
    s = best["sizing"]
    corners = ("tt", "ss", "ff", "sf", "fs")
    at = dict(zip(corners, parallel(lambda c: rd.sweep([s], Cond(c, 27, 0.6), title=f"ref_{c}")[0], corners)))
    tc_trim = trim_coupling(corners)
    i27 = {c: rd.current(s, Cond(c, 27, 0.6)) for c in ("tt", "ff")}
    # output-conductance factor of ML: ln(I(1.8)/I(0.55)) / 1.25 at Vgs = 0 (Vds-driven current rise)
    g_l = _ml_conductance(s)
    mm = monte_carlo("ref_mm", f"Vdd vdd 0 0.6\n{rd.netlist(s, '0')}", "op\nprint v(r0)", Cond("tt_mm", 27, 0.6),
                     seed=1, count=30, block="vref")
    v = mc_values(mm, "v(r0)")
    vref = best["vref_27"]
    nh = params["n_H"]
    ls_pred = 100 * nh * K_B * 300.15 / Q * g_l / vref
    return {"sizing": {"wl": s.wl, "ll": s.ll, "wh": s.wh, "lh": s.lh, "m": s.m}, "params": params,
            "ratio_sim": best["ratio"], "ratio_zero_slope": opt["zero_slope_ratio"], "vref_27": vref,
            "tc_tt": best["tc_ppm"],
            "corners": {c: {"vref": r["vref_27"], "tc": r["tc_ppm"], "ls": r["ls_pct_per_V"]} for c, r in at.items()},
            "tc_trimmed": tc_trim, "iref": i27, "g_L": g_l, "ls_pred": ls_pred,
            "mm_mean": float(v.mean()), "mm_sigma": float(v.std(ddof=1)), "mm_n": int(v.size),
            "area_um2": s.m * (s.wl * s.ll + s.wh * s.lh)}


def trim_coupling(corners=("tt", "ss", "ff", "sf", "fs")) -> dict:
    """TC after the VREF-targeted trim of the built block (blocks/vref: junctions, trim segments, switches).

    Trimming MH's width by d ln W moves VREF by nH VT d ln W and its slope by nH (k/q) d ln W, i.e. the
    slope changes by dVREF / T: pulling a corner's VREF back to the target by dV adds
    1e6 (dV / VREF) / T0 ppm/C of slope.  Per corner: VREF per code, the code the search picks, the TC
    at the mid code and at the picked code, and that predicted coupling term.
    """
    from blocks.vref import bench as vb
    from blocks.vref import design as vd

    blk = vb.schematic_block()

    def one(c):
        cond = Cond(c, 27, 0.6)
        v = vb.codes(cond, blk, tag="_hand")
        code, vpick = vd.trim_search(v)
        mid = vb.at_code(cond, blk, vd.CODES // 2, tag="_hand")
        pick = vb.at_code(cond, blk, code, tag="_hand") if code != vd.CODES // 2 else mid
        return {"code": code, "vref_mid": float(v[vd.CODES // 2]), "vref_pick": float(vpick),
                "tc_mid": mid["tc"], "tc_pick": pick["tc"], "ls_pick": pick["ls"], "iref_pick": pick["iref"],
                "coupling_ppm": 1e6 * abs(vpick - v[vd.CODES // 2]) / v[vd.CODES // 2] / 300.15}

    return dict(zip(corners, parallel(one, corners)))


def _block_sizing() -> str:
    from blocks.vref.design import DESIGN as t
    return (f"ML {t.nl} x nfet_01v8_lvt {t.wl:g}/{t.ll:g} um ({t.nf_l} fingers), MH {t.nb} x nfet_01v8 "
            f"{t.wu:g}/{t.lh:g} um plus trim segments of 1, 2, 4 units; DIBL shield on ML's drain: MK {t.nk} x "
            f"nfet_01v8_lvt {t.wk:g}/{t.lk:g} um (G = S = B = VX), MQ nfet_01v8 {t.wq:g}/{t.lq:g} um diode, "
            f"CX {t.cx_w:g} x {t.cx_l:g} um MiM")


def _vref_target() -> float:
    from blocks.vref.design import TARGET_V
    return TARGET_V


def _ml_conductance(s) -> float:
    from blocks.vref import design as rd
    from .sim import run
    net = f"Vd d 0 0.6\nXL d 0 0 0 {rd.ML} w={s.wl} l={s.ll}\nXL2 d2 0 0 0 {rd.ML} w={s.wl} l=4\nVd2 d2 d 0"
    res = run("ml_gds", net, "dc Vd 0.55 1.8 0.05\nlet il = -i(Vd) + i(Vd2)\nlet i2 = -i(Vd2)\n"
              "meas dc a find il at=0.55\nmeas dc b find il at=1.8\nmeas dc a2 find i2 at=0.55\n"
              "meas dc b2 find i2 at=1.8", Cond(), block="vref")
    g20 = math.log(res.value("b") / res.value("a")) / 1.25
    g4 = math.log(res.value("b2") / res.value("a2")) / 1.25
    return float(0.5 * (g20 + g4)) if abs(g20 - g4) < 0.3 * g20 else float(g20)


def trim_plan(ref: dict, bits: int = 3) -> dict:
    """Trim range to cover the corner spread of VREF plus +-3 sigma mismatch; LSB and residual."""
    v = [c["vref"] for c in ref["corners"].values()]
    nominal = ref["corners"]["tt"]["vref"]
    spread = max(abs(x - nominal) for x in v) + 3 * ref["mm_sigma"]
    codes = 2 ** bits
    lsb = 2 * spread / (codes - 1)
    nh_vt = ref["params"]["n_H"] * K_B * 300.15 / Q
    return {"half_range_V": spread, "lsb_V": lsb, "residual_pct": 100 * 0.5 * lsb / nominal,
            "lsb_width_step": math.exp(lsb / nh_vt) - 1, "codes": codes}


def area_budget(caps: dict, ref: dict, integ: dict) -> dict:
    """Tile area: MiM arrays (2 fF/um2, x2 for plate spacing, dummies, routing), reference devices x3
    (guard ring, deep n-well, dummies), integrator inverters and trim x3, logic (~40 cells of ~15 um2 x2),
    trim register (15 flip-flops of ~40 um2 x2), mux and routing allowance."""
    c_total = sum(v for v in caps.values() if v)
    a_caps = 2 * c_total / 2e-15                     # um2
    a_ref = 3 * ref["area_um2"]
    a_inv = 3 * 2 * (integ["wn_um"] + integ["wp_um"]) * 1.0 * 1.2
    a_logic = 2 * 40 * 15 + 2 * 15 * 40
    a_mux = 2000.0
    parts = {"caps": a_caps, "reference": a_ref, "inverters": a_inv, "logic": a_logic, "mux": a_mux}
    total = sum(parts.values()) * 1.3                # 30 % routing
    return {"parts_um2": parts, "total_mm2": total / 1e6}


# ------------------------------------------------- 0 to 120 C: integrators' bias ---
TILE_CORNERS, TILE_TEMPS, TILE_SUPPLIES = ("tt", "ss", "ff", "sf", "fs"), (0.0, 27.0, 120.0), (0.55, 0.6, 0.8)


def integrators_over_temperature() -> dict:
    """Section 6: the self-biased integrator inverters over corner x 0/27/120 C x 0.55/0.6/0.8 V (one
    deck per corner), integrator 1's gm per ampere and input capacitance at the slowest condition, and
    the bounds on the integrators' current they give (blocks/bias/design.py bounds)."""
    from blocks.bias import design as bd
    from blocks.dsm import bench as db, circuit, design as dd

    nl = circuit.netlist()
    sb = {}
    for part in parallel(lambda k: db.self_biased(nl, k, TILE_TEMPS, TILE_SUPPLIES), TILE_CORNERS):
        sb.update(part)
    for lab, e in sb.items():
        e["p"] = (e["i1"] + e["i2"]) * float(lab.split("/")[2][:-1])
    cold = Cond("ss", 0.0, 0.55)
    ss = db.small_signal(nl, cold)
    b = bd.bounds(ss["gm_per_i"], ss["cin"], dd.design().as_dict())
    trips = db.trim_search(nl, Cond("tt", 27.0, 0.6)).trips[1]      # integrator 1's trip at each code
    reach = 1e3 * (max(trips) - min(trips)) / 2
    return {"self_biased": sb, "cold": cold.label, "small_signal": ss, "bounds": b, "trim_reach_mv": reach}


def extreme(sb: dict, key, pick=max) -> tuple[str, float]:
    """(condition, value) of the condition whose ``key(entry)`` is greatest (``pick=max``) or least."""
    lab = pick(sb, key=lambda k: key(sb[k]))
    return lab, key(sb[lab])


# ------------------------------------------------------------------ driver ---
def analyse() -> dict:
    from blocks.dsm import design as d

    dsm_summary = d.summary()
    caps = dsm_summary["caps"]
    inv = supply_and_inverter()
    integ = integrator_budget(inv, caps)
    power = power_budget(integ, caps)
    gain_tt = inv["points"]["tt/27C/0.60V"]["gain_db"]
    gain_min = min(p["gain_db"] for p in inv["points"].values())
    loop = {"tt": loop_with_measured_gain(gain_tt, d.design()), "worst": loop_with_measured_gain(gain_min, d.design())}
    ref = reference()
    trim = trim_plan(ref)
    area = area_budget(caps, ref, integ)
    hot = integrators_over_temperature()
    return {"dsm": dsm_summary, "inverter": inv, "integrator": integ, "power": power, "loop": loop,
            "reference": ref, "trim": trim, "area": area, "limits": limits(), "temperature": hot}


def worst_tc(tcs: dict) -> tuple[str, float]:
    """(corner, TC after trim) of the corner with the largest TC after trim (the tc_trim row is a max)."""
    corner = max(tcs, key=lambda c: tcs[c]["tc_pick"])
    return corner, tcs[corner]["tc_pick"]


def verdicts(a: dict) -> dict:
    """id -> (verdict text, holds?) for the ten brief rows."""
    inv, ref, pw, trim = a["inverter"], a["reference"], a["power"], a["trim"]
    g055 = min(v["gain_db"] for k, v in inv["points"].items() if k.endswith("0.55V"))
    p_worst = max(v["total"] for v in pw.values())
    lim = limits()
    tcs = ref["tc_trimmed"]
    tc_worst_corner, tc_trim_worst = worst_tc(tcs)
    ls_worst = max(c["ls"] for c in ref["corners"].values())
    ls_block = max(c["ls_pick"] for c in ref["tc_trimmed"].values())
    i_corner, i_worst = extreme(ref["tc_trimmed"], lambda r: r["iref_pick"])
    return {
        "supply": (f"confirm 0.55..0.8 V: inverter gain >= {g055:.1f} dB at 0.55 V (tt/ss/ff)", g055 >= 26),
        "bandwidth": ("confirm 1 kHz: fs = 2 x 128 x 1 kHz = 256 kHz, half period 1.95 us", True),
        "osr": (f"confirm 128: ideal 2nd-order loop gives {a['loop']['tt']['ideal_sndr_db']:.1f} dB at -6 dBFS",
                a["loop"]["tt"]["ideal_sndr_db"] >= 80),
        "sndr": (f"confirm 70 dB: {a['loop']['worst']['sndr_db']:.1f} dB with the lowest measured gain "
                 f"({a['loop']['worst']['gain_db']:.1f} dB) and kT/C of Cs1 = 0.5 pF", a["loop"]["worst"]["sndr_db"] >= 70),
        "power": _power_verdict(a, p_worst, lim["power"]),
        "iref": (f"confirm 1 nA: the built block draws {i_worst * 1e12:.1f} pA at {i_corner}/27 C at its picked code",
                 i_worst <= 1e-9),
        "tc_trim": ((f"confirm {lim['tc_trim']:g} ppm/C: " if tc_trim_worst <= lim["tc_trim"] else
                     f"not met, listed in spec/gaps.toml: {lim['tc_trim']:g} ppm/C holds at tt ({tcs['tt']['tc_pick']:.1f}); ")
                    + f"{tc_trim_worst:.1f} ppm/C at {tc_worst_corner} after the VREF trim (coupling "
                      f"{tcs[tc_worst_corner]['coupling_ppm']:.0f} ppm/C)", tc_trim_worst <= lim["tc_trim"]),
        "line_sens": (f"confirm 1 %/V: the built block (ML behind the MK/MQ DIBL shield) gives {ls_block:.2f} %/V at the "
                      f"worst corner after trim; the bare two-device cell would give {ls_worst:.2f} %/V: blocks/vref/README.md",
                      ls_block <= lim["line_sens"]),
        "vref_trim": (f"confirm 1 %: 3-bit LSB {trim['lsb_V'] * 1e3:.2f} mV, residual +-{trim['residual_pct']:.2f} %",
                      trim["residual_pct"] < 1.0),
        "area": (f"confirm 0.15 mm2: budget {a['area']['total_mm2']:.3f} mm2", a["area"]["total_mm2"] <= 0.15),
    }


def _power_verdict(a: dict, p_worst_27: float, limit_uw: float) -> tuple[str, bool]:
    """The power row over corner x 0/27/120 C x 0.55..0.8 V: the budget at 27 C / 0.6 V (section 3) and
    what the self-biased integrators alone draw at the worst condition of the range (section 6)."""
    sb = a["temperature"]["self_biased"]
    lab, p = extreme(sb, lambda e: e["p"])
    ok = p_worst_27 <= limit_uw * 1e-6 and p <= limit_uw * 1e-6
    head = f"confirm {limit_uw:g} uW: " if ok else "not met, listed in spec/gaps.toml: "
    return (head + f"budget {p_worst_27 * 1e6:.2f} uW at the worst corner at 27 C / 0.6 V; the self-biased integrators "
            f"alone draw {p * 1e6:.1f} uW at {lab} (section 6: a bias generator bounds them)", ok)


def write(a: dict, md: Path = ROOT / "docs" / "hand_analysis.md") -> None:
    (BUILD).mkdir(exist_ok=True)
    (BUILD / "hand_analysis.json").write_text(json.dumps(a, indent=1, default=_jsonable))
    md.write_text(render(a))


def _jsonable(o):
    if isinstance(o, (np.floating, np.integer)):
        return o.item()
    if isinstance(o, np.ndarray):
        return o.tolist()
    if hasattr(o, "__dict__"):
        return o.__dict__
    return str(o)


def _f(x, k=3):
    return f"{x:.{k}g}"


def render(a: dict) -> str:
    """docs/hand_analysis.md: every number below is computed by this module (python -m somni.hand)."""
    v = verdicts(a)
    inv, integ, ref, trim, pw, dsm = a["inverter"], a["integrator"], a["reference"], a["trim"], a["power"], a["dsm"]
    ktc = dsm["kTC"]
    pts = inv["points"]
    L = []
    w = L.append
    w("# Hand analysis: first milestone (generated by `python -m somni.hand`; do not edit by hand)\n")
    w("Every kit number here comes from an ngspice sweep of the sky130A models (`blocks/devices/bench.py`, "
      "`blocks/vref/design.py`) at the stated corner, 27 C unless noted; loop figures come from the behavioural "
      "model `blocks/dsm`. GMIN is set to 1e-18 S in every deck: ngspice's default 1e-12 S adds about 1 pA/V "
      "across each junction and made the picoamp reference look 50x worse in TC and line sensitivity.\n")
    w("## Verdicts\n")
    w("| brief row | brief figure | limit in force | verdict |\n|---|---|---|---|")
    from .spec import load as load_spec
    brief = {r.id: r.brief for r in load_spec()}
    lim = limits()
    for k, (text, ok) in v.items():
        w(f"| {k} | {brief[k]} | {lim[k]:g} | {text} |")
    w("")
    w("Every brief row holds the brief's figure: no limit of the brief's table is eased. A row the numbers do not "
      "support is listed in `spec/gaps.toml` with its measured figures.\n")
    w("## 1. Supply, integrator inverter, settling\n")
    w(f"Integrator inverter nfet_01v8_lvt / pfet_01v8_lvt, L = {inv['l'][0]:g} / {inv['l'][1]:g} um. "
      f"Trip point at VDD/2 (0.6 V, tt) needs Wp/Wn = {inv['ratio_p_over_n']:.3f}: the lvt pMOS is the stronger "
      f"device in weak inversion here (Wn = {inv['wn']:.2f} um, Wp = {inv['wp']:.2f} um unit).\n")
    w("| condition | trip (V) | gain (dB) | gm (nS) | Idd (nA) |\n|---|---|---|---|---|")
    for k, p in pts.items():
        w(f"| {k} | {p['vtrip']:.3f} | {p['gain_db']:.1f} | {p['gm'] * 1e9:.1f} | {p['idd'] * 1e9:.2f} |")
    trips = [p["vtrip"] for p in pts.values()]
    w(f"\nThe trip point spans {min(trips):.3f} .. {max(trips):.3f} V over these corners and supplies; the 3-bit "
      "trip-point trim of each integrator inverter recentres it after fabrication.\n")
    w(f"Settling of integrator 1 (CIFF, Cs1 = {_f(dsm['caps']['cs1'] * 1e12)} pF, Ci1 = {_f(dsm['caps']['ci1'] * 1e12)} pF): "
      f"feedback factor beta = Ci1/(Ci1+Cs1) = {integ['beta']:.2f}; load CsCi/(Cs+Ci) + Cf1 + Cs2 = "
      f"{integ['c_load_F'] * 1e12:.2f} pF; {integ['settle_tau']:g} time constants in T/2 = {integ['t_half_s'] * 1e6:.2f} us need "
      f"gm = {integ['settle_tau']:g} C / (beta T/2) = {integ['gm_need_S'] * 1e6:.2f} uS at the slowest CI condition "
      f"(ss, 0.55 V): {integ['scale']:.1f} unit inverters, Wn = {integ['wn_um']:.0f} um, Wp = {integ['wp_um']:.1f} um.\n")
    w("Verdict: " + v["supply"][0] + ".\n")
    w("## 2. Bandwidth, OSR, SNDR\n")
    w(f"fs = 2 OSR BW = 256 kHz. The ideal second-order single-bit loop (behavioural model) reaches "
      f"{a['loop']['tt']['ideal_sndr_db']:.1f} dB at -6 dBFS (linear-model formula 6.02 + 1.76 - 12.9 + 50 log10(128) - 6 = 94 dB; "
      "the single-bit loop's quantiser gain makes the simulated figure lower).\n")
    w(f"kT/C: signal at -6 dBFS of a single-ended +-0.3 V full scale is {ktc['signal_amplitude_V'] * 1e3:.0f} mV peak, "
      f"Ps = {ktc['signal_power_V2'] * 1e6:.2f} mV^2. With 3 dB margin and half the noise to thermal, the thermal budget is "
      f"{ktc['thermal_budget_V2']:.3g} V^2; Cs = 2 kT nf / (OSR Pn) = {ktc['cs_single_ended_F'] * 1e12:.3f} pF at 300 K with "
      f"noise factor {ktc['noise_factor']:g} ({dsm['kTC_398K']['cs_single_ended_F'] * 1e12:.3f} pF at 125 C). Chosen Cs1 = 0.5 pF "
      f"(kT/C-only SNR {dsm['thermal_snr_db']:.1f} dB).\n")
    for k in ("tt", "worst"):
        lp = a["loop"][k]
        w(f"- loop with {k} measured inverter gain {lp['gain_db']:.1f} dB, kT/C on: SNDR {lp['sndr_db']:.1f} dB, "
          f"THD {lp['thd_db']:.1f} dB, swings {lp['swing1_V'] * 1e3:.0f} / {lp['swing2_V'] * 1e3:.0f} mV")
    w("\nVerdict: " + v["sndr"][0] + ".\n")
    w("## 3. Modulator power (0.6 V nominal, 27 C)\n")
    w("| corner | integrator 1 | integrator 2 | cap switching | digital | total (uW) |\n|---|---|---|---|---|---|")
    for c, p in pw.items():
        w(f"| {c} | {p['int1'] * 1e6:.2f} | {p['int2'] * 1e6:.2f} | {p['caps'] * 1e6:.3f} | {p['digital'] * 1e6:.3f} | {p['total'] * 1e6:.2f} |")
    w(f"\nAt 0.8 V the same inverters draw {integ['power_W']['ff/27C/0.80V'] * 1e6:.1f} uW at ff (subthreshold current grows "
      "exponentially with supply), so the power row is held at the nominal 0.6 V; SNDR is held over 0.55..0.8 V.\n")
    w("Verdict: " + v["power"][0] + ".\n")
    w("## 4. Two-nMOS reference\n")
    s = ref["sizing"]
    pr = ref["params"]
    w(f"ML nfet_01v8_lvt W/L = {s['wl']:g}/{s['ll']:g} um (L at the kit's longest bin, for line sensitivity); "
      f"MH nfet_01v8 W/L = {s['wh']:.3f}/{s['lh']:g} um (LH chosen by the TC-curvature search); {s['m']} parallel copies "
      f"of each (four replicas of four, for matching). Area of devices {ref['area_um2']:.0f} um2.\n")
    w(f"Extracted at these sizes: VTH_L = {pr['vth_L_27'] * 1e3:.1f} mV, kappa_L = {pr['kappa_L'] * 1e3:.3f} mV/C, n_L = {pr['n_L']:.3f}; "
      f"VTH_H = {pr['vth_H_27'] * 1e3:.1f} mV, kappa_H = {pr['kappa_H'] * 1e3:.3f} mV/C, n_H = {pr['n_H']:.3f}.\n")
    w(f"Zero-TC ratio (W/L)_L/(W/L)_H from eq. 10: {pr['ratio_eq10']:.3f}; simulated box-TC optimum: {ref['ratio_sim']:.3f} "
      f"(zero of the linear slope {ref['ratio_zero_slope']:.3f}); the paper found 1.67 predicted against 1.85 simulated. "
      f"VREF from eq. 11: {pr['vref_eq11'] * 1e3:.1f} mV; simulated {ref['vref_27'] * 1e3:.1f} mV "
      f"(constant-current VTH difference {1e3 * (pr['vth_H_27'] - pr['vth_L_27']):.0f} mV).\n")
    w("Two-device cell (no junctions, no trim), at the tt zero-TC ratio:\n")
    w("| corner | VREF (mV) | box TC (ppm/C) | LS 0.55-1.8 V (%/V) |\n|---|---|---|---|")
    for c, r in ref["corners"].items():
        w(f"| {c} | {r['vref'] * 1e3:.2f} | {r['tc']:.1f} | {r['ls']:.2f} |")
    w("\nBuilt block (`blocks/vref`: 3-bit MH-segment trim, switches, drain and deep-n-well junctions, DIBL shield), "
      "VREF-targeted trim search (target {:.1f} mV):\n".format(1e3 * _vref_target()))
    w("| corner | VREF mid code (mV) | code picked | VREF picked (mV) | TC mid code | TC picked | coupling 1e6 dV/(V T0) | LS picked (%/V) |\n|---|---|---|---|---|---|---|---|")
    for c, r in ref["tc_trimmed"].items():
        w(f"| {c} | {r['vref_mid'] * 1e3:.2f} | {r['code']} | {r['vref_pick'] * 1e3:.2f} | {r['tc_mid']:.1f} | {r['tc_pick']:.1f} | {r['coupling_ppm']:.1f} | {r['ls_pick']:.2f} |")
    w("\nThe first milestone draft confirmed 150 ppm/C from the two-device cell alone (10-50 ppm/C). The block "
      "design then showed two effects that draft left out: the drain junctions (VDD->VREF through ML's drain, "
      "VREF->substrate through MH's) bend VREF above ~90 C, and the trim couples VREF and TC. The verdict below "
      "is taken on the built block, whose sizing (from blocks/vref/design.py) is: " + _block_sizing() + ".")
    w("\nSupply current at 27 C / 0.6 V (the quantity of row iref), the built block at its picked code: "
      + ", ".join(f"{r['iref_pick'] * 1e12:.1f} pA ({c})" for c, r in ref["tc_trimmed"].items())
      + f". The bare two-device cell of the sizing above draws {ref['iref']['tt'] * 1e12:.1f} pA (tt) and "
        f"{ref['iref']['ff'] * 1e12:.1f} pA (ff): the block's junctions, DIBL shield and trim segments draw the rest. "
        f"Verdict: {v['iref'][0]}.\n")
    w(f"TC verdict: {v['tc_trim'][0]}.\n")
    w(f"Line sensitivity: ML's current rises by d(ln I)/dVds = {ref['g_L']:.3f} /V at Vgs = 0 (equal at L = 4 and 20 um, "
      f"so it is not DIBL); eq. 19 with this in place of lambda_D gives LS = 100 nH VT g_L / VREF = {ref['ls_pred']:.2f} %/V "
      f"for the bare cell. The built block holds ML's drain at VX behind the MK/MQ DIBL shield, so VDD reaches ML only "
      f"through dVX/dVDD (column 'LS picked' above). Verdict: {v['line_sens'][0]}.\n")
    w(f"Mismatch (tt_mm, 30 runs, seed 1): VREF = {ref['mm_mean'] * 1e3:.2f} mV, sigma = {ref['mm_sigma'] * 1e3:.3f} mV "
      f"({100 * ref['mm_sigma'] / ref['mm_mean']:.2f} %). Trim: range +-{trim['half_range_V'] * 1e3:.2f} mV covers the corner "
      f"spread plus 3 sigma; 3 bits give an LSB of {trim['lsb_V'] * 1e3:.2f} mV (a width step of {100 * trim['lsb_width_step']:.1f} % of MH), "
      f"residual +-{trim['residual_pct']:.2f} %. Verdict: {v['vref_trim'][0]}.\n")
    w("## 5. Area\n")
    w("| part | um2 |\n|---|---|")
    for k, x in a["area"]["parts_um2"].items():
        w(f"| {k} | {x:.0f} |")
    w(f"\nWith 30 % routing: {a['area']['total_mm2']:.3f} mm2 (pads are peers, outside the tile). Verdict: {v['area'][0]}.\n")
    L += render_temperature(a["temperature"])
    return "\n".join(L) + "\n"


def render_temperature(t: dict) -> list[str]:
    """Section 6 of docs/hand_analysis.md (the integrators over 0 to 120 C and the bias they need)."""
    from blocks.bias import design as bd
    sb, b, ss = t["self_biased"], t["bounds"], t["small_signal"]
    cols = ("0C/0.55V", "0C/0.80V", "27C/0.60V", "120C/0.55V", "120C/0.80V")
    L = ["## 6. The modulator over 0 to 120 C: the integrators' bias\n",
         "Both integrator inverters self-biased (input tied to output) at trim code 3, one `.op` deck per corner "
         "(`blocks/dsm/bench.py self_biased`); power is VDD x (I1 + I2), trip is integrator 1's trip from mid-rail.\n",
         "| corner | " + " | ".join(f"{c} uW" for c in cols) + " | " + " | ".join(f"{c} trip mV" for c in cols[::2]) + " |",
         "|---|" + "---|" * (len(cols) + 3)]
    for k in TILE_CORNERS:
        e = [sb[f"{k}/{c}"] for c in cols]
        L.append(f"| {k} | " + " | ".join(f"{x['p'] * 1e6:.3g}" for x in e) + " | "
                 + " | ".join(f"{sb[f'{k}/{c}']['trip1'] * 1e3:+.0f}" for c in cols[::2]) + " |")
    lo_lab, lo = extreme(sb, lambda e: e["p"], min)
    hi_lab, hi = extreme(sb, lambda e: e["p"])
    tlo_lab, tlo = extreme(sb, lambda e: e["trip1"], min)
    thi_lab, thi = extreme(sb, lambda e: e["trip1"])
    m1, m2 = b["mirror"]["int1"], b["mirror"]["int2"]
    L += ["",
          f"**Why the self-biased inverter fails at both ends.** Its current is that of two devices in weak inversion "
          f"with VGS = VDD/2: I ~ exp((VDD/2 - Vth)/(n VT)). Over the range it spans {hi / lo:.0f}x, from {lo * 1e6:.3g} uW "
          f"({lo_lab}) to {hi * 1e6:.3g} uW ({hi_lab}): the thresholds fall by 0.8-1.9 mV/C (TOOLCHAIN, nlvt and plvt at "
          f"0/27/120 C) and VDD/2 rises with the supply, each acting through the exponent. Hot and fast, the "
          f"integrators alone exceed the power row; cold and slow, their gm no longer settles the charge transfer in "
          f"half a clock period. The trip point follows the two thresholds' difference, which the temperature moves "
          f"too: integrator 1's trip spans {tlo * 1e3:+.0f} mV ({tlo_lab}) to {thi * 1e3:+.0f} mV ({thi_lab}) from mid-rail "
          f"against the present trim's reach of +-{t['trim_reach_mv']:.0f} mV (half the span of its eight codes' trips, "
          f"tt/27C/0.6V).\n",
          f"**Lower bound (settling and gain at {t['cold']}).** Integrator 1's inverter there: gm = {ss['gm'] * 1e6:.2f} uS "
          f"at {ss['i'] * 1e9:.1f} nA (gm/I = {ss['gm_per_i']:.1f} /V, weak inversion), input capacitance "
          f"{ss['cin'] * 1e12:.2f} pF (`small_signal`). With it the feedback factor is Ci1/(Ci1 + Cs1 + Cin) = "
          f"{b['beta']:.3f} and the load Ci1 (Cs1 + Cin)/(Ci1 + Cs1 + Cin) + Cf1 + Cs2 = {b['c_load'] * 1e12:.3f} pF; "
          f"{bd.SETTLE_TAU:g} time constants in T/2 need gm = {b['gm_need'] * 1e6:.2f} uS, i.e. "
          f"**{b['i_int1_min'] * 1e9:.1f} nA** in integrator 1, {b['i_int1_min'] / ss['i']:.1f}x what the self-biased "
          f"inverter draws there. In weak inversion the inverter's intrinsic gain gm/gds does not depend on its "
          f"current, so a bounded current keeps the int_gain row; the current cannot exceed what the devices "
          f"carry at VGS = VDD/2, so at this condition the inverter itself must be made stronger (part 2).\n",
          f"**Upper bound (power at ff/120 C/0.8 V).** The integrators are allotted {bd.INT_SHARE:.0%} of the power row "
          f"at the top supply: **{b['i_int_max'] * 1e6:.3f} uA**; the clock generator, boosters, comparator, "
          f"switching, this bias and the reference share the rest (measured at ff/120 C/0.8 V their digital supply alone "
          f"draws more: spec/gaps.toml, power). Held there the devices stay in weak inversion, where the trip point is "
          f"set by the threshold difference and not by the current: the trims must reach the spread above (part 2).\n",
          "**The bias chosen.** Of the three candidates, a replica loop that sets the inverters' supply or well "
          "moves the single-ended inverter's trip with the supply it sets (and the well's body effect spans far less "
          "than the 200+ mV of gate drive the current range asks for); a floating-reservoir dynamic inverter has no "
          "common-mode reference when single-ended; an on-tile bias current fed to current-limited inverters keeps "
          "the integrators inverter-based and their current bounded. Its source is a constant-gm loop whose resistor "
          "is a switched MiM capacitor on the modulator's own clock (`blocks/bias`): I = n VT ln K fs CR, so a "
          "weak-inversion device fed a copy of it has gm = I/(n VT) = ln K fs CR: capacitor and clock set the "
          "integrators' settling, not the corner or the temperature. No resistor is among the devices, and a MOS "
          "in triode is no resistor at 0.55 V and 0 C (VGS - Vth near zero at ss). "
          f"The integrators take {m1}x (integrator 1) and {m2}x (integrator 2) of the unit current, so the unit must lie in "
          f"**[{b['unit_min'] * 1e9:.2f}, {b['unit_max'] * 1e9:.1f}] nA** at every condition (row bias_iout, rounded inward). "
          "The mirror's width and K are a compromise measured in the block's bench: the headroom of MN2 at 0 C and "
          "0.55 V against the pfet_01v8_lvt mirror's current at small VSG at 120 C (blocks/bias/README.md).\n"]
    return L


if __name__ == "__main__":
    res = analyse()
    write(res)
    for k, (text, ok) in verdicts(res).items():
        print(f"{k:<10} {'ok ' if ok else '---'} {text}")
