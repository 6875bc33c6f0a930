"""Datasheet plots of the modulator (small PNGs written into blocks/dsm/).

``python -m blocks.dsm.plots`` uses the cached tt/27C/0.60V transistor-level record
(check.cached_loop; simulates it if absent) and the behavioural loop with the netlist's
capacitors.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni import spectrum as sp
from somni.sim import Cond

from . import behav, bench, check, circuit

HERE = Path(__file__).resolve().parent


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def spectrum_png(r: bench.LoopRun, path: Path) -> Path:
    plt = _plt()
    n = r.bits.size
    w = sp.window("hann", n)
    x = np.fft.rfft((r.bits - r.bits.mean()) * w)
    p = np.abs(x) ** 2 * 2 / (n * np.sum(w ** 2))
    f = np.arange(p.size) * r.fs / n
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.semilogx(f[1:], 10 * np.log10(p[1:] + 1e-30), lw=0.7)
    ax.axvline(r.fs / (2 * bench.OSR), color="r", lw=0.8, label="band edge")
    s = r.spectrum
    ax.set_title(f"transistor level, {r.cond.label}, {n} cycles: SNDR {s.sndr_db:.1f} dB at {r.amp_dbfs:g} dBFS",
                 fontsize=8)
    ax.set_xlabel("Hz")
    ax.set_ylabel("dBFS (Hann)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def dr_png(rows: list[dict], tl_points: list[tuple[float, float]], path: Path) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot([r["amp_dbfs"] for r in rows], [r["sndr_db"] for r in rows], "o-", ms=3,
            label="behavioural, netlist caps, 2^16")
    if tl_points:
        ax.plot(*zip(*tl_points), "rs", label="transistor level")
    ax.axhline(70, color="gray", lw=0.8, ls="--", label="spec 70 dB")
    ax.set_xlabel("input (dBFS)")
    ax.set_ylabel("SNDR (dB), 1 kHz band")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def swing_png(r: bench.LoopRun, path: Path) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    bins = np.linspace(-160, 160, 81)
    ax.hist(1e3 * r.x1, bins, alpha=0.6, label="x1")
    ax.hist(1e3 * r.x2, bins, alpha=0.6, label="x2")
    for v in (-150, 150):
        ax.axvline(v, color="r", lw=0.8)
    ax.set_xlabel("integrator output - VDD/2 (mV), end of each phase")
    ax.set_ylabel("count")
    ax.set_title(f"{r.cond.label}, {r.n} cycles", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def power_png(runs: dict, path: Path) -> Path:
    plt = _plt()
    names = {"vdda": "integrators, rail references\n(vdda)", "vddd": "clock gen, boosters, comparator,\nDAC drivers (vddd)",
             "vrefp": "DAC reference (vrefp)"}
    fig, ax = plt.subplots(figsize=(6, 3.2))
    labs = list(runs)
    bottom = np.zeros(len(labs))
    for s, nm in names.items():
        v = np.array([runs[l].cond.vdd * runs[l].currents[s] * 1e6 for l in labs])
        ax.bar(labs, v, bottom=bottom, label=nm)
        bottom += v
    ax.set_ylabel("uW")
    ax.set_title("power by supply pin over the record", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


TL_AMPS = (-40.0, -20.0, -6.0, -3.0, -1.0)     # transistor-level dynamic-range points (dBFS)


def transistor_dr(nl, cond: Cond = Cond("tt", 27, 0.6), amps=TL_AMPS) -> list[tuple[float, float]]:
    """SNDR of transistor-level records (check.record_length() cycles) at ``amps``, in parallel;
    cached like every loop record.  Returns [(amp_dbfs, sndr_db)]."""
    from somni.sim import parallel
    t = bench.trim_search(nl, cond)
    runs = parallel(lambda a: check.cached_loop(nl, cond, check.record_length(), (t.code[1], t.code[2]),
                                                amp_dbfs=a), list(amps))
    return [(r.amp_dbfs, r.spectrum.sndr_db) for r in runs]


def main(dr: bool = False) -> None:
    nl = circuit.netlist()
    runs = {}
    for c in (Cond("tt", 27, 0.6), Cond("ss", 27, 0.6), Cond("ff", 27, 0.6)):
        t = bench.trim_search(nl, c)
        runs[c.corner] = check.cached_loop(nl, c, check.record_length(), (t.code[1], t.code[2]))
    r = runs["tt"]
    spectrum_png(r, HERE / "spectrum.png")
    swing_png(r, HERE / "swing_hist.png")
    power_png(runs, HERE / "power.png")
    caps = behav.caps_from_netlist(nl)
    rows = behav.dynamic_range(caps, n=2 ** 15)
    tl = transistor_dr(nl) if dr else [(r.amp_dbfs, r.spectrum.sndr_db)]
    for a, v in tl:
        print(f"transistor level tt/27C/0.6V {a:g} dBFS: SNDR {v:.2f} dB")
    dr_png(rows, tl, HERE / "dynamic_range.png")


if __name__ == "__main__":
    import sys
    main(dr="--dr" in sys.argv[1:])
