"""Demo block: a small set of SOMNI layout primitives in one top cell, so the sign-off
flow (python -m somni.flow drc|lvs|pex --block prim) can be exercised end to end."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from somni.layout import Built
from somni.layout.primitives import assemble, dnw_pwell, guard_ring, mim, mim_array, mos

TOP = "prim_top"


def build(out_dir: Path) -> Built:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    prims = [
        mos(ly, "nfet_01v8", 1.0, 0.5, nf=2, dummies=True),
        mos(ly, "nfet_01v8_lvt", 2.0, 1.0, nf=4, dummies=True),
        mos(ly, "pfet_01v8_lvt", 1.5, 0.5, nf=2, dummies=True),
        guard_ring(ly, "n", content=mos(ly, "pfet_01v8_lvt", 1.0, 0.35, nf=2, tap=False)),
        dnw_pwell(ly, content=mos(ly, "nfet_01v8_lvt", 1.0, 0.5, nf=2, tap=False)),
        mim(ly, 10.0, 10.0),
        mim_array(ly, {"A": 2, "B": 4}, 4.0, 4.0),
    ]
    pfx = ["MN", "MNL", "MP", "MPR", "MND", "C1", "CA"]
    _, spice = assemble(ly, TOP, prims, gap=8.0, prefixes=pfx,
                        join={"MN_B": "VSUB", "MNL_B": "VSUB"})
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    ref = out_dir / f"{TOP}.ref.spice"
    ref.write_text("* reference netlist for blocks/prim (generated with the layout)\n" + spice)
    return Built(gds=gds, top=TOP, ref_spice=ref, ref_subckt=TOP)
