"""VREF and box TC against trim code at tt, ss, ff -> blocks/vref/trim_vs_code.png

    python -m blocks.vref.plot_trim
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni.sim import Cond, parallel

from . import bench as b
from . import design as d

OUT = Path(__file__).resolve().parent / "trim_vs_code.png"


def data(corners=("tt", "ss", "ff")) -> dict:
    blk = b.schematic_block()
    items = [(c, k) for c in corners for k in range(d.CODES)]
    res = parallel(lambda it: b.at_code(Cond(it[0], 27, 0.6), blk, it[1], tag=f"_plot{it[1]}"), items)
    out = {c: {"vref": np.zeros(d.CODES), "tc": np.zeros(d.CODES)} for c in corners}
    for (c, k), r in zip(items, res):
        out[c]["vref"][k] = r["vref"]
        out[c]["tc"][k] = r["tc"]
    return out


def main() -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    dd = data()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 4))
    for c, v in dd.items():
        a1.plot(range(d.CODES), 1e3 * v["vref"], "o-", label=c)
        a2.plot(range(d.CODES), v["tc"], "o-", label=c)
        print(c, "VREF mV", np.round(1e3 * v["vref"], 2).tolist(), "TC ppm/C", np.round(v["tc"], 1).tolist())
    a1.axhline(1e3 * d.TARGET_V, color="k", ls=":", label="target")
    a1.set(xlabel="trim code", ylabel="VREF at 27 C, 0.6 V (mV)")
    a2.axhline(150, color="r", ls=":", label="150 ppm/C")
    a2.set(xlabel="trim code", ylabel="box TC 0..120 C (ppm/C)")
    for a in (a1, a2):
        a.grid(True)
        a.legend()
    fig.tight_layout()
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
