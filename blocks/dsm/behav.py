"""Long behavioural records with the transistor-level capacitor values.

The capacitors are read from the xschem netlist (model.read_caps: kit MiM model with the
netlisted W, L, m), the inverter gain from the transistor-level trim bench (DC gain at the
trimmed trip point), and the behavioural loop (model.simulate) is run for 2^16 samples or
more.  :func:`compare` holds the behavioural SNDR against a transistor-level record.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np

from somni import spectrum as sp

from . import design as dsn
from . import model as m

CAP_NAMES = ("cs1", "ci1", "cs2", "ci2", "cf0", "cf1", "cf2")
# Largest |behavioural - transistor| SNDR difference accepted at -6 dBFS (dB).  The
# transistor record is 4096 cycles (16 in-band bins: its SNDR estimate alone scatters by
# ~+-2 dB between records, see README), and the model's noise_factor = 2, its gain
# compression and its lack of settling, charge injection and switch non-linearity are
# assumptions, not fits.
MARGIN_DB = 6.0


def caps_from_netlist(netlist: Path) -> m.Caps:
    """Loop caps of the netlist; a capacitor split in halves (Cs1A + Cs1B, ...) is their sum."""
    c = m.read_caps(netlist)
    for k in CAP_NAMES:
        if k not in c and f"{k}a" in c and f"{k}b" in c:
            c[k] = c[f"{k}a"] + c[f"{k}b"]
    missing = [k for k in CAP_NAMES if k not in c]
    if missing:
        raise KeyError(f"{netlist}: no capacitor instance(s) {missing}")
    return m.Caps(**{k: c[k] for k in CAP_NAMES})


def nonideal(gain_db: float | None = None, temp: float = 300.15) -> m.Nonideal:
    ni = dsn.DESIGN_NI
    if gain_db is not None:
        ni = replace(ni, a0=10 ** (gain_db / 20))
    return replace(ni, temp=temp)


def with_noise(ni: m.Nonideal, noise_total: float | None) -> m.Nonideal:
    """``ni`` carrying a measured noise factor: ``noise_total`` = per-cycle input-referred variance
    over kT/Cs1 (blocks/dsm/noise.py; model.simulate counts 2 kT nf per sampling cap, so nf = total / 2);
    None keeps ni's own (design) factor, 0 is noiseless."""
    if noise_total is None:
        return ni
    return replace(ni, thermal=noise_total > 0, noise_factor=noise_total / 2 if noise_total > 0 else 1.0)


def run(caps: m.Caps, amp_dbfs: float = -6.0, n: int = 2 ** 16, vdd: float = 0.6, gain_db: float | None = None,
        seed: int = 1, temp: float = 300.15, noise_total: float | None = None) -> dict:
    vfs = vdd / 2
    u, j = dsn.tone(amp_dbfs, n, vfs)
    r = m.simulate(u, caps, vref=vfs, ni=with_noise(nonideal(gain_db, temp), noise_total), seed=seed)
    s = sp.analyze(r.v, dsn.FS, dsn.BW, signal_bin=j)
    s1, s2 = r.swing()
    return {"sndr_db": s.sndr_db, "snr_db": s.snr_db, "thd_db": s.thd_db, "swing_mv": 1e3 * max(s1, s2),
            "n": n, "amp_dbfs": amp_dbfs, "bits": r.bits}


def dynamic_range(caps: m.Caps, amps=(-80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1), n: int = 2 ** 16,
                  gain_db: float | None = None) -> list[dict]:
    return [{k: v for k, v in run(caps, a, n, gain_db=gain_db).items() if k != "bits"} for a in amps]


def compare(netlist: Path, sndr_transistor_db: float, gain_db: float | None = None, n: int = 2 ** 16,
            noise_total: float | None = None) -> dict:
    b = run(caps_from_netlist(netlist), n=n, gain_db=gain_db, noise_total=noise_total)
    d = b["sndr_db"] - sndr_transistor_db
    return {"behavioural_sndr_db": b["sndr_db"], "transistor_sndr_db": sndr_transistor_db, "diff_db": d,
            "margin_db": MARGIN_DB, "agree": abs(d) <= MARGIN_DB, "n": n}


# ------------------------------------------------------- estimator spread ---
SPREAD_COUNT = 100      # records per ensemble: the spread itself is known to about 1/sqrt(2 x 99) = 7 %
SPREAD_SEED = 1         # record k draws its noise and tone phase from SPREAD_SEED + k


def records(caps: m.Caps, n: int, noise_total: float = 0.0, gain_db: float | None = None, vdd: float = 0.6,
            temp_c: float = 27.0, amp_dbfs: float = -6.0, count: int = SPREAD_COUNT,
            seed: int = SPREAD_SEED) -> tuple[int, list[np.ndarray]]:
    """``count`` behavioural records (V: the bitstream times VDD/2) of ``n`` cycles with the netlist's
    caps and gain, and the tone's bin.  Record k has its own tone phase and, for ``noise_total`` > 0
    (per-cycle input-referred variance over kT/Cs1, blocks/dsm/noise.py), its own thermal-noise
    draw: records of the same k with and without noise share their tone phase."""
    vfs = vdd / 2
    _, j = sp.coherent_tone(dsn.F_TONE, dsn.FS, n)
    a = vfs * 10 ** (amp_dbfs / 20)
    ni = with_noise(nonideal(gain_db, temp_c + 273.15), noise_total)
    out = []
    for k in range(count):
        rng = np.random.default_rng(seed + k)
        u = a * np.sin(2 * np.pi * j * np.arange(n) / n + rng.uniform(0, 2 * np.pi))
        out.append(m.simulate(u, caps, vref=vfs, ni=ni, seed=seed + k).v)
    return j, out


def ensemble(caps: m.Caps, n: int, noise_total: float = 0.0, **kw) -> list[sp.Spectrum]:
    """The records of :func:`records` analysed as the transistor-level record is
    (somni.spectrum.analyze: Hann, the coherent tone's bin, the same bin rules; powers in V^2)."""
    j, recs = records(caps, n, noise_total, **kw)
    return [sp.analyze(v, dsn.FS, dsn.BW, signal_bin=j) for v in recs]


def spread_db(specs: list[sp.Spectrum]) -> float:
    """The estimator's spread: standard deviation (dB) of the SNDR over an ensemble (pure)."""
    x = np.array([s.sndr_db for s in specs])
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError(f"an ensemble of {x.size} records with finite SNDR is needed for a spread")
    return float(np.std(x, ddof=1))
