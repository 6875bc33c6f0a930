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


def run(caps: m.Caps, amp_dbfs: float = -6.0, n: int = 2 ** 16, vdd: float = 0.6, gain_db: float | None = None,
        seed: int = 1, temp: float = 300.15) -> dict:
    vfs = vdd / 2
    u, j = dsn.tone(amp_dbfs, n, vfs)
    r = m.simulate(u, caps, vref=vfs, ni=nonideal(gain_db, temp), seed=seed)
    s = sp.analyze(r.v, dsn.FS, dsn.BW, signal_bin=j)
    s1, s2 = r.swing()
    return {"sndr_db": s.sndr_db, "snr_db": s.snr_db, "thd_db": s.thd_db, "swing_mv": 1e3 * max(s1, s2),
            "n": n, "amp_dbfs": amp_dbfs, "bits": r.bits}


def dynamic_range(caps: m.Caps, amps=(-80, -60, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1), n: int = 2 ** 16,
                  gain_db: float | None = None) -> list[dict]:
    return [{k: v for k, v in run(caps, a, n, gain_db=gain_db).items() if k != "bits"} for a in amps]


def compare(netlist: Path, sndr_transistor_db: float, gain_db: float | None = None, n: int = 2 ** 16) -> dict:
    b = run(caps_from_netlist(netlist), n=n, gain_db=gain_db)
    d = b["sndr_db"] - sndr_transistor_db
    return {"behavioural_sndr_db": b["sndr_db"], "transistor_sndr_db": sndr_transistor_db, "diff_db": d,
            "margin_db": MARGIN_DB, "agree": abs(d) <= MARGIN_DB, "n": n}
