"""LEF views of the SOMNI cells, written from the layout plan (blocks/cells/layout.py).

One file per cell in blocks/cells/lef/<cell>.lef: the placement site ``somni_core`` (slot pitch x
row height) and the MACRO (CLASS CORE, SIZE, SYMMETRY X Y, pins on met1: signal pins on their
track segments, VDD/VSS on the rails; OBS: the li1 layer over the cell core, every met1 track
segment that is not a pin shape (the via pads of a met2-routed net) and the met2 lines).  Coordinates in um, origin at the cell's lower-left corner.

    python -m blocks.cells.lef          # rewrite blocks/cells/lef/*.lef
"""
from __future__ import annotations

import sys
from pathlib import Path

from . import layout as L
from .topology import TOPOS

LEF_DIR = Path(__file__).resolve().parent / "lef"


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(x0: int, y0: int, x1: int, y1: int) -> str:
    return f"RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;"


def site_text() -> str:
    return (f"SITE somni_core\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {_um(L.SITE)} BY {_um(L.H)} ;\n"
            "END somni_core\n")


def lef_text(cell: str) -> str:
    """LEF text (header, site, macro) of one cell."""
    pl = L.plan(cell)
    t = TOPOS[pl.topo]
    W = pl.width
    hw = L.TRACK_W // 2
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
           "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS", "", site_text(),
           f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
           f"  SIZE {_um(W)} BY {_um(L.H)} ;", "  SYMMETRY X Y ;", "  SITE somni_core ;"]
    pin_shapes: set[tuple[int, int, int]] = set()
    for p in t.pins:
        if p in L.RAILS:
            continue
        direction = "OUTPUT" if p == t.output else "INPUT"
        segs = L.segments(pl, p)
        out += [f"  PIN {p}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT", "      LAYER met1 ;"]
        for (y, x0, x1) in segs:
            out.append("        " + _rect(x0, y - hw, x1, y + L.TRACK_W - hw))
            pin_shapes.add((y, x0, x1))
        out += ["    END", f"  END {p}"]
    for p, use, (y0, y1) in (("VDD", "POWER", (L.H - L.RAIL, L.H)), ("VSS", "GROUND", (0, L.RAIL))):
        out += [f"  PIN {p}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                "      LAYER met1 ;", "        " + _rect(0, y0, W, y1), "    END", f"  END {p}"]
    out += ["  OBS", "    LAYER li1 ;", "      " + _rect(0, L.RAIL, W, L.H - L.RAIL), "    LAYER met1 ;"]
    for net, rt in pl.route.items():
        h = L.PAD_H if rt.m2 else L.TRACK_W       # a met2-routed net's met1 is its via pads
        for (y, x0, x1) in L.segments(pl, net):
            if (y, x0, x1) not in pin_shapes:
                out.append("      " + _rect(x0, y - h // 2, x1, y + h - h // 2))
    m2 = [L.m2_wire(pl, net) for net, rt in pl.route.items() if rt.m2]
    if m2:
        out.append("    LAYER met2 ;")
        e = L.r("via.1a") // 2 + L.r("m2.5")
        for (y, xa, xb) in m2:
            out.append("      " + _rect(xa - e, y - e, xb + e, y + e))
    out += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_all(folder: Path = LEF_DIR, cells: list[str] | None = None) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for c in cells or L.all_cell_names():
        p = folder / f"{c}.lef"
        p.write_text(lef_text(c))
        paths.append(p)
    return paths


def main(argv: list[str] | None = None) -> int:
    for p in write_all():
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
