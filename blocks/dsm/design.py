"""Design-as-code for SOMNI's second-order single-bit SC modulator.

Functions return plain numbers (dicts / dataclasses) for the hand analysis:

* :func:`sampling_cap`      -- Cs1 from kT/C for a target SNDR (single-ended
                               and fully-differential);
* :func:`choose_coefficients` -- sweep the behavioural model for integrator
                               gains that keep the swings inside a bound;
* :func:`design`            -- the chosen cap set (Caps) for the tile;
* :func:`evaluate` / :func:`check` -- SNDR and swings of a cap set, pass/fail;
* :func:`dynamic_range`     -- SNDR against input amplitude, optional PNG.

Full-scale assumption: single-ended, DAC levels VDD and GND around mid-rail,
so full scale is +-VDD/2 = +-0.3 V at 0.6 V (vfs = 0.3 V amplitude).
Fully differential doubles the amplitude (+-0.6 V differential).
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, asdict

import numpy as np

from somni import spectrum as sp
from . import model as m

K_B = m.K_B
VDD = 0.6
VFS = VDD / 2                 # single-ended full-scale amplitude (V)
OSR = 128
BW = 1e3
FS = 2 * OSR * BW
N_REC = 2 ** 16
F_TONE = 1000 / 3             # target tone (Hz): 2nd harmonic in band, 3rd at the band edge
SWING_MAX = 0.15              # V from mid-rail allowed for integrator outputs (parameter)

# Behaviour assumed for the inverter integrators at 0.6 V (design point):
# ~30 dB DC gain, gain halving 0.2 V from mid-rail, hard limit 50 mV from the rails,
# inverter/switch noise doubling the kT/C noise power.
DESIGN_NI = m.Nonideal(a0=10 ** (30 / 20), vknee=0.2, vclip=0.25, temp=300.0, thermal=True,
                       noise_factor=2.0)


# ------------------------------------------------------------------ kT/C ---
def sampling_cap(sndr_db: float = 70.0, osr: int = OSR, vfs: float = VFS, T: float = 300.0,
                 amp_dbfs: float = -6.0, thermal_fraction: float = 0.5, margin_db: float = 3.0,
                 noise_factor: float = 2.0) -> dict:
    """Minimum first-integrator sampling capacitor from kT/C.

    Signal power Ps = (vfs * 10^(amp_dbfs/20))^2 / 2.  Allowed in-band noise
    Pn = Ps / 10^((sndr_db + margin_db)/10); thermal noise may take
    ``thermal_fraction`` of it.  A single-ended SC integrator input samples
    on Cs in one phase and dumps it in the other: charge variance 2kTCs per
    cycle, i.e. 2kT/Cs input-referred, white over 0..fs/2, so 1/OSR of it is
    in band:  Pn_th = 2 kT nf / (Cs OSR)  ->  Cs = 2 kT nf / (OSR Pn_th).
    Fully differential: two caps Cs (one per side), noise 4kT nf/(Cs OSR)
    against a signal of twice the amplitude (4x power), so Cs per side is half
    the single-ended value (same total capacitance, 3 dB better per cap).
    """
    a = vfs * 10 ** (amp_dbfs / 20)
    ps = a * a / 2
    pn = ps / 10 ** ((sndr_db + margin_db) / 10)
    pth = thermal_fraction * pn
    kt = K_B * T
    cs_se = 2 * kt * noise_factor / (osr * pth)
    ps_d = (2 * a) ** 2 / 2
    pth_d = thermal_fraction * ps_d / 10 ** ((sndr_db + margin_db) / 10)
    cs_diff = 4 * kt * noise_factor / (osr * pth_d)
    return {
        "signal_amplitude_V": a, "signal_power_V2": ps,
        "noise_budget_V2": pn, "thermal_budget_V2": pth,
        "cs_single_ended_F": cs_se, "cs_diff_per_side_F": cs_diff,
        "inband_thermal_rms_V_se": math.sqrt(pth),
        "T_K": T, "noise_factor": noise_factor, "thermal_fraction": thermal_fraction,
        "margin_db": margin_db, "osr": osr, "vfs_V": vfs,
    }


def thermal_snr_db(cs: float, osr: int = OSR, vfs: float = VFS, amp_dbfs: float = -6.0,
                   T: float = 300.0, noise_factor: float = 2.0) -> float:
    """SNR if only first-integrator kT/C noise counted (single-ended)."""
    a = vfs * 10 ** (amp_dbfs / 20)
    return 10 * math.log10((a * a / 2) / (2 * K_B * T * noise_factor / (cs * osr)))


# ------------------------------------------------------------ simulation ---
def tone(amp_dbfs: float, n: int = N_REC, vfs: float = VFS, f: float = F_TONE, fs: float = FS):
    _, j = sp.coherent_tone(f, fs, n)
    a = vfs * 10 ** (amp_dbfs / 20)
    return a * np.sin(2 * np.pi * j * np.arange(n) / n), j


@dataclass
class Eval:
    amp_dbfs: float
    sndr_db: float
    snr_db: float
    thd_db: float
    swing1_V: float     # max |x1| from mid-rail
    swing2_V: float
    seconds: float


def evaluate(caps: m.Caps, amp_dbfs: float = -6.0, ni: m.Nonideal = DESIGN_NI, n: int = N_REC,
             vfs: float = VFS, seed: int = 1, structure: str = "ciff") -> Eval:
    u, j = tone(amp_dbfs, n, vfs)
    t0 = time.perf_counter()
    r = m.simulate(u, caps, vref=vfs, ni=ni, seed=seed, structure=structure)
    dt = time.perf_counter() - t0
    s = sp.analyze(r.v, FS, BW, signal_bin=j)
    s1, s2 = r.swing()
    return Eval(amp_dbfs, s.sndr_db, s.snr_db, s.thd_db, s1, s2, dt)


# ---------------------------------------------------------- coefficients ---
def choose_coefficients(a1_grid=(0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5), a2_grid=(0.25, 0.5, 0.75, 1.0),
                        g_grid=(0.5, 1.0, 2.0), swing_max: float = SWING_MAX, headroom: float = 0.25,
                        overload_dbfs: float = -3.0, sndr_min_db: float = 76.0,
                        n: int = 2 ** 15, ni: m.Nonideal | None = None, cs1: float = 0.5e-12,
                        cs2: float = 0.1e-12) -> dict:
    """Sweep CIFF integrator gains a1 = Cs1/Ci1, a2 = Cs2/Ci2 and feed-forward
    scale g on the noiseless model (finite gain, compression and clip of
    DESIGN_NI, no thermal noise: quantisation + distortion judged alone).

    Feasible: max |x1|, |x2| <= (1-headroom)*swing_max at -6 dBFS and at
    ``overload_dbfs`` (headroom covers cap-ratio and gain errors), and SNDR >=
    sndr_min_db at both.  Default sndr_min_db = 76 dB: the 70 dB spec + 3 dB
    margin, with half the noise power left to quantisation and distortion
    (the other half is kT/C, see sampling_cap).
    Choice: the smallest total integrating capacitance Ci1 + Ci2 for the given
    Cs1, Cs2 (area), ties broken by the better worst-case SNDR.
    """
    if ni is None:
        ni = m.Nonideal(a0=DESIGN_NI.a0, vknee=DESIGN_NI.vknee, vclip=DESIGN_NI.vclip)
    lim = (1 - headroom) * swing_max
    rows = []
    for a1 in a1_grid:
        for a2 in a2_grid:
            for g in g_grid:
                caps = m.ciff_caps(a1, a2, g)
                e6 = evaluate(caps, -6.0, ni, n)
                eo = evaluate(caps, overload_dbfs, ni, n)
                sw = max(e6.swing1_V, e6.swing2_V, eo.swing1_V, eo.swing2_V)
                worst = min(e6.sndr_db, eo.sndr_db)
                rows.append({"a1": a1, "a2": a2, "g": g, "ok": sw <= lim and worst >= sndr_min_db,
                             "ci_total_F": cs1 / a1 + cs2 / a2,
                             "sndr_m6": e6.sndr_db, "sndr_ovl": eo.sndr_db,
                             "x1_m6": e6.swing1_V, "x2_m6": e6.swing2_V,
                             "x1_ovl": eo.swing1_V, "x2_ovl": eo.swing2_V})
    feas = [r for r in rows if r["ok"]]
    best = min(feas, key=lambda r: (round(r["ci_total_F"] * 1e15, 3), -min(r["sndr_m6"], r["sndr_ovl"]))) \
        if feas else None
    return {"best": best, "rows": rows, "swing_max": swing_max, "swing_limit_used": lim,
            "overload_dbfs": overload_dbfs, "sndr_min_db": sndr_min_db, "n": n}


# Result of choose_coefficients() with its defaults (python -m blocks.dsm.design --sweep);
# tests/test_dsm_model.py re-runs the sweep around this point and checks it is feasible.
A1, A2, G = 0.2, 0.5, 1.0


def mim_square(c: float) -> float:
    """Side (um) of a square cap_mim_m3_1 of capacitance c (kit 'combined' model)."""
    return math.sqrt(c / m.MIM_CA) - m.MIM_DW


def design(a1: float = A1, a2: float = A2, g: float = G, cs1: float = 0.5e-12,
           cs2: float = 0.1e-12, cf0: float = 20e-15) -> m.Caps:
    """The tile's cap set: Cs1 = 0.5 pF (kT/C, see sampling_cap(): 0.46 pF
    single-ended with 3 dB margin, half the noise to kT/C, noise factor 2),
    Cs2 = Cs1/5 (its noise is first-order shaped by integrator 1),
    comparator summer Cf0 = 20 fF (Cf1 = Cf2 = 200 fF at a1 = 0.2, a2 = 0.5:
    the summer only sets ratios; its kT/C is second-order shaped)."""
    return m.ciff_caps(a1, a2, g, cs1=cs1, cs2=cs2, cf0=cf0)


def check(caps: m.Caps, swing_max: float = SWING_MAX, sndr_min_db: float = 70.0,
          ni: m.Nonideal = DESIGN_NI, n: int = N_REC, amp_dbfs: float = -6.0) -> dict:
    """Spec check of a cap set (e.g. read from a netlist): SNDR at -6 dBFS and
    integrator swing.  Fails on either."""
    e = evaluate(caps, amp_dbfs, ni, n)
    sw_ok = max(e.swing1_V, e.swing2_V) <= swing_max
    sndr_ok = e.sndr_db >= sndr_min_db
    return {"sndr_db": e.sndr_db, "snr_db": e.snr_db, "thd_db": e.thd_db,
            "swing1_V": e.swing1_V, "swing2_V": e.swing2_V, "swing_max_V": swing_max,
            "sndr_min_db": sndr_min_db, "sndr_ok": sndr_ok, "swing_ok": sw_ok,
            "pass": sndr_ok and sw_ok}


# --------------------------------------------------------- dynamic range ---
def dynamic_range(caps: m.Caps | None = None, amps_dbfs=None, ni: m.Nonideal = DESIGN_NI,
                  n: int = N_REC, plot: str | None = None, swing_max: float = SWING_MAX) -> dict:
    """SNDR against input amplitude.  Returns rows, peak SNDR, the amplitude
    of the peak, the maximum stable amplitude (largest amplitude with SNDR
    within 10 dB of the peak and swings inside the clip) and the dynamic
    range (peak-to-0 dB SNDR, extrapolated from the lowest-amplitude point
    along a 1 dB/dB line).  ``plot``: path of a PNG to write."""
    caps = caps or design()
    if amps_dbfs is None:
        amps_dbfs = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1.5, -1, -0.5]
    rows = [evaluate(caps, a, ni, n) for a in amps_dbfs]
    peak = max(rows, key=lambda e: e.sndr_db)
    msa = max((e.amp_dbfs for e in rows if e.sndr_db >= peak.sndr_db - 10 and
               max(e.swing1_V, e.swing2_V) < ni.vclip), default=None)
    # DR from the low-amplitude points (SNDR = amp + DR on a 1 dB/dB line)
    lows = [e for e in rows if e.amp_dbfs <= -40 and e.sndr_db > 3]
    dr = float(np.median([e.sndr_db - e.amp_dbfs for e in lows])) if lows else float("nan")
    out = {"rows": [asdict(e) for e in rows], "peak_sndr_db": peak.sndr_db,
           "peak_amp_dbfs": peak.amp_dbfs, "msa_dbfs": msa, "dr_db": dr,
           "max_swing_V": max(max(e.swing1_V, e.swing2_V) for e in rows if e.amp_dbfs <= (msa or 0)),
           "swing_max_V": swing_max, "n": n}
    if plot:
        from pathlib import Path
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        Path(plot).parent.mkdir(parents=True, exist_ok=True)
        fig, ax = plt.subplots(figsize=(6, 4))
        ax.plot([e.amp_dbfs for e in rows], [e.sndr_db for e in rows], "o-", label="SNDR")
        ax.plot([e.amp_dbfs for e in rows], [e.snr_db for e in rows], "x--", label="SNR")
        ax.axhline(70, color="r", lw=0.8, label="spec 70 dB")
        ax.axvline(-6, color="gray", lw=0.8)
        ax.set_xlabel("input amplitude (dBFS, FS = +-%.2f V)" % VFS)
        ax.set_ylabel("dB in 1 kHz, OSR 128")
        ax.set_title("SOMNI DSM behavioural model, 2^%d samples" % int(round(math.log2(n))))
        ax.grid(True, alpha=0.3)
        ax.legend()
        fig.tight_layout()
        fig.savefig(plot, dpi=120)
        plt.close(fig)
        out["plot"] = str(plot)
    return out


def summary() -> dict:
    """Numbers for the hand analysis / README."""
    caps = design()
    return {"kTC": sampling_cap(), "kTC_398K": sampling_cap(T=398.15), "caps": caps.as_dict(),
            "mim_side_um": {k: mim_square(v) for k, v in caps.as_dict().items() if v},
            "check": check(caps), "thermal_snr_db": thermal_snr_db(caps.cs1)}


if __name__ == "__main__":       # python -m blocks.dsm.design [--sweep] [--plot]
    import json
    import sys
    from somni import BUILD
    if "--sweep" in sys.argv:
        r = choose_coefficients()
        print(json.dumps(r["best"], indent=1))
        for row in r["rows"]:
            print({k: (round(v, 3) if isinstance(v, float) else v) for k, v in row.items()})
    print(json.dumps(summary(), indent=1, default=float))
    if "--plot" in sys.argv:
        d = dynamic_range(plot=str(BUILD / "dsm" / "dr.png"))
        print(json.dumps({k: v for k, v in d.items() if k != "rows"}, indent=1, default=float))
        for row in d["rows"]:
            print({k: round(v, 3) for k, v in row.items()})
