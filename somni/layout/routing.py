"""Routing helpers: rectangles by layer name, contact/via arrays, via stacks, wires, pins.

All coordinates are integer database units (nm, dbu = 0.001 um) on the 5 nm grid.
Rule values come from :mod:`somni.layout.rules` by name only.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .rules import GRID_NM, LAYERS, area_nm2, r

# cut layer -> (lower metal, upper metal, size rule, space rule, lower encl, lower encl adj, upper encl, upper encl adj)
CUTS: dict[str, tuple] = {
    "licon1": (None, "li1", "licon.1", "licon.2", None, None, None, "li.5"),
    "mcon": ("li1", "met1", "ct.1", "ct.2", None, None, "m1.4", "m1.5"),
    "via": ("met1", "met2", "via.1a", "via.2", "via.4a", "via.5a", "m2.4", "m2.5"),
    "via2": ("met2", "met3", "via2.1a", "via2.2", "via2.4", "via2.5", "m3.4", "m3.4"),
    "via3": ("met3", "met4", "via3.1", "via3.2", "via3.4", "via3.5", "m4.3", "m4.3"),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
WIDTH_RULE = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
AREA_RULE = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}
SPACE_RULE = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"}
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3"}


def snap(v: float | int, up: bool = False) -> int:
    """Snap a nm value to the manufacturing grid (nearest, or up)."""
    if up:
        return int(-(-int(round(v)) // GRID_NM) * GRID_NM)
    return int(round(v / GRID_NM) * GRID_NM)


def um(v: float) -> int:
    """um -> nm, snapped to the grid."""
    return snap(v * 1000.0)


@dataclass
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def kbox(self) -> kdb.Box:
        return kdb.Box(self.x0, self.y0, self.x1, self.y1)


class Drawer:
    """Thin wrapper that draws named layers into one klayout.db cell."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell

    def li(self, name: str) -> int:
        l, d = LAYERS[name]
        return self.layout.layer(l, d)

    def rect(self, name: str, b: Box) -> Box:
        assert b.w > 0 and b.h > 0, (name, b)
        for v in (b.x0, b.y0, b.x1, b.y1):
            assert v % GRID_NM == 0, f"off-grid {name} {b}"
        self.cell.shapes(self.li(name)).insert(b.kbox())
        return b

    def cut_array(self, cut: str, region: Box, pitch_extra: int = 0) -> list[Box]:
        """Fill ``region`` (the area the cut centres may use, cut edges inside it) with
        a centred array of cuts at minimum spacing.  Returns the cut boxes (may be empty)."""
        _, _, size_r, space_r, *_ = CUTS[cut]
        s, sp = r(size_r), r(space_r) + pitch_extra
        pitch = s + sp
        nx = max(0, (region.w - s) // pitch + 1) if region.w >= s else 0
        ny = max(0, (region.h - s) // pitch + 1) if region.h >= s else 0
        out = []
        if nx == 0 or ny == 0:
            return out
        ox = snap(region.x0 + (region.w - (nx - 1) * pitch - s) / 2, up=False)
        oy = snap(region.y0 + (region.h - (ny - 1) * pitch - s) / 2, up=False)
        # keep inside region after snapping
        ox = max(ox, region.x0)
        oy = max(oy, region.y0)
        for i in range(nx):
            for j in range(ny):
                b = Box(ox + i * pitch, oy + j * pitch, ox + i * pitch + s, oy + j * pitch + s)
                out.append(self.rect(cut, b))
        return out

    def via(self, cut: str, region: Box, lower: bool = True, upper: bool = True) -> Box:
        """Cut array in ``region`` (cut area), plus the enclosing lower/upper metal drawn
        with the enclosure rules (the adjacent-edge rule used on all sides).  Returns
        the bounding box of all drawn metal."""
        lo, up, size_r, _, lo_e, lo_ea, up_e, up_ea = CUTS[cut]
        cuts = self.cut_array(cut, region)
        assert cuts, f"{cut}: region {region} too small for one cut"
        cb = Box(min(c.x0 for c in cuts), min(c.y0 for c in cuts),
                 max(c.x1 for c in cuts), max(c.y1 for c in cuts))
        out = cb
        if lower and lo is not None:
            e = r(lo_ea) if lo_ea else 0
            out = self.metal(lo, cb.grow(e))
        if upper and up is not None:
            e = r(up_ea)
            u = self.metal(up, cb.grow(e))
            out = Box(min(out.x0, u.x0), min(out.y0, u.y0), max(out.x1, u.x1), max(out.y1, u.y1))
        return out

    def metal(self, name: str, b: Box) -> Box:
        """Draw a metal rectangle, widened to the layer's minimum width about its centre."""
        wmin = r(WIDTH_RULE[name])
        if b.w < wmin:
            d = snap((wmin - b.w) / 2, up=True)
            b = Box(b.x0 - d, b.y0, b.x1 + d, b.y1)
        if b.h < wmin:
            d = snap((wmin - b.h) / 2, up=True)
            b = Box(b.x0, b.y0 - d, b.x1, b.y1 + d)
        return self.rect(name, b)

    def via_stack(self, x: int, y: int, bottom: str, top: str) -> Box:
        """Single-cut via stack centred at (x, y) from metal ``bottom`` up to ``top``
        (li1..met4).  Each metal pad is a square meeting its enclosure and min-area rules.
        Returns the top-metal pad."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        assert i0 < i1
        half: dict[str, int] = {}
        for k in range(i0, i1):
            cut = CUT_BETWEEN[(METALS[k], METALS[k + 1])]
            lo, up, size_r, _, _, lo_ea, _, up_ea = CUTS[cut]
            s = r(size_r)
            self.rect(cut, Box(x - s // 2, y - s // 2, x - s // 2 + s, y - s // 2 + s))
            for m, e in ((lo, lo_ea), (up, up_ea)):
                h = s // 2 + (r(e) if e else 0)
                half[m] = max(half.get(m, 0), h)
        pad = None
        for m, h in half.items():
            a = area_nm2(AREA_RULE[m])
            side = max(2 * h, r(WIDTH_RULE[m]))
            while side * side < a:
                side += 2 * GRID_NM
            h = snap(side / 2, up=True)
            pad = self.rect(m, Box(x - h, y - h, x + h, y + h))
        return pad

    def wire(self, name: str, x0: int, y0: int, x1: int, y1: int, width: int | None = None) -> Box:
        """Manhattan wire segment (horizontal or vertical) of at least minimum width."""
        w = max(width or 0, r(WIDTH_RULE[name]))
        h = snap(w / 2, up=True)
        if y0 == y1:
            b = Box(min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
        elif x0 == x1:
            b = Box(x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
        else:
            raise ValueError("wire must be horizontal or vertical")
        return self.rect(name, b)

    def pin(self, metal: str, b: Box, name: str) -> None:
        """Port: the shape on the pin purpose (e.g. 68/16) plus a text label on it, so
        Magic makes a port named ``name``."""
        self.rect(metal + ".pin", b)
        l, d = LAYERS[metal + ".pin"]
        self.cell.shapes(self.layout.layer(l, d)).insert(kdb.Text(name, kdb.Trans(b.cx, b.cy)))


def min_space(name: str) -> int:
    return r(SPACE_RULE[name])


def min_width(name: str) -> int:
    return r(WIDTH_RULE[name])
