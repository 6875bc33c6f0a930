"""Delay and energy against supply (tt / 25 C, every cell) from the full characterisation summary;
writes blocks/cells/delay_vs_vdd.png and energy_vs_vdd.png (small PNGs, committed)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def make(summary: dict, corner: str = "tt", temp: str = "25C") -> list[Path]:
    rows = {}
    for label, cells in summary.items():
        c, t, v = label.split("/")
        if c != corner or t != temp:
            continue
        for cell, s in cells.items():
            rows.setdefault(cell, []).append((float(v[:-1]), s.get("tpd_ns", s.get("tcq_ns")), s["energy_fj"]))
    out = []
    for key, idx, ylab, fname in (("delay", 1, "delay, 10 fF (ns)", "delay_vs_vdd.png"),
                                  ("energy", 2, "energy / transition (fJ)", "energy_vs_vdd.png")):
        fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
        for cell, pts in sorted(rows.items()):
            pts.sort()
            ax.plot([p[0] for p in pts], [p[idx] for p in pts], marker="o", ms=3, label=cell.replace("somni_", ""))
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel(ylab)
        if key == "delay":
            ax.set_yscale("log")
        ax.set_title(f"{key} vs supply, {corner} {temp}")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
        fig.tight_layout()
        p = HERE / fname
        fig.savefig(p)
        plt.close(fig)
        out.append(p)
    return out
