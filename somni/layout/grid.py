"""The primitive test grid: >= 12 MOS combinations, 3 MiM sizes, a MiM array and each
guard ring, each as its own cell, all placed in one top cell so one DRC run covers them."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from .primitives import Prim, dnw_pwell, guard_ring, mim, mim_array, mos

MOS_GRID = [  # (kind, w, l, nf, dummies)
    ("nfet_01v8", 0.42, 0.15, 1, False), ("nfet_01v8", 1.0, 0.15, 2, True),
    ("nfet_01v8", 2.0, 0.5, 4, False), ("nfet_01v8", 0.65, 1.0, 3, True),
    ("nfet_01v8_lvt", 0.42, 0.15, 1, True), ("nfet_01v8_lvt", 1.5, 0.35, 2, False),
    ("nfet_01v8_lvt", 3.0, 1.0, 5, True), ("nfet_01v8_lvt", 0.5, 0.25, 4, False),
    ("pfet_01v8_lvt", 0.42, 0.35, 1, False), ("pfet_01v8_lvt", 1.0, 0.35, 2, True),
    ("pfet_01v8_lvt", 2.5, 0.5, 3, False), ("pfet_01v8_lvt", 0.84, 1.0, 6, True),
]
MIM_GRID = [(2.0, 2.0), (10.0, 10.0), (5.0, 20.0)]


def build_grid(out_dir: Path, top: str = "layout_grid") -> tuple[Path, list[Prim]]:
    """Write the grid GDS and one reference SPICE per primitive (<cell>.spice)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    prims: list[Prim] = [mos(ly, k, w, l, nf, dummies=dm) for k, w, l, nf, dm in MOS_GRID]
    prims += [mim(ly, w, l) for w, l in MIM_GRID]
    prims.append(mim_array(ly, {"A": 2, "B": 4}, 4.0, 4.0))
    prims.append(guard_ring(ly, "p", content=mos(ly, "nfet_01v8", 1.0, 0.5, 2, tap=False)))
    prims.append(guard_ring(ly, "n", content=mos(ly, "pfet_01v8_lvt", 1.0, 0.5, 2, tap=False)))
    prims.append(dnw_pwell(ly, content=mos(ly, "nfet_01v8_lvt", 1.0, 0.5, 2, tap=False)))
    cell = ly.create_cell(top)
    x, y, rowh = 0, 0, 0
    for p in prims:
        if x > 120000:
            x, y, rowh = 0, y + rowh + 10000, 0
        cell.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(x - p.bbox.x0, y - p.bbox.y0)))
        x += p.bbox.w + 10000
        rowh = max(rowh, p.bbox.h)
        (out_dir / f"{p.name}.spice").write_text(p.spice)
    gds = out_dir / f"{top}.gds"
    ly.write(str(gds))
    return gds, prims
