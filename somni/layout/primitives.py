"""Layout primitives for SOMNI, drawn from scratch with klayout.db (no kit PCells).

Each generator draws into a new cell of a caller-supplied ``klayout.db.Layout`` (dbu must
be 0.001 um) and returns a small dataclass holding the cell, its pin boxes and the SPICE
subcircuit text the cell must extract to.  Every rule value is looked up by name in
:mod:`somni.layout.rules`.

Cell conventions (see docs/layout_flow.md):
  * origin at the lower-left corner of the first gate's diffusion (MOS) or of the capm
    plate (MiM); x runs along the channel length.
  * MOS pins: G on met1 (gate strap, top), S on met1 (bus, below), D on met2 (bus over the
    device), B on met1 (body-tap strap, bottom).  MiM pins: TOP on met4, BOT on met3.
  * ``w`` is the width of one finger; the device has nf*m fingers in one row with shared
    source/drain; the reference netlist has one device line per finger.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .routing import Box, Drawer, snap, um
from .rules import r

MOS_KINDS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}


def _fmt(v_um: float) -> str:
    return f"{v_um:.6g}"


@dataclass
class Prim:
    """A generated primitive: the cell, its pins (name -> (metal, Box in nm)) and the SPICE
    subcircuit (``.subckt name pins ... .ends``) it must extract to."""
    cell: kdb.Cell
    name: str
    pins: dict[str, tuple[str, Box]]
    spice: str
    bbox: Box
    params: dict = field(default_factory=dict)

    @property
    def pin_order(self) -> list[str]:
        return list(self.pins)


def _unique(layout: kdb.Layout, base: str) -> str:
    name, k = base, 1
    while layout.has_cell(name):
        k += 1
        name = f"{base}_{k}"
    return name


def mos(layout: kdb.Layout, kind: str, w: float, l: float, nf: int = 1, m: int = 1,
        dummies: bool = False, tap: bool = True, name: str | None = None) -> Prim:
    """Multi-finger MOSFET.

    kind: nfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt.  w, l in um (w per finger).
    nf*m fingers share source/drain diffusion; even S/D columns are source, odd drain.
    dummies: a floating dummy poly line at each end of the row (same L).
    tap: draw a body tap strap (p-tap for nMOS, n-tap in the n-well for pMOS) with pin B;
    without it the body is left to the enclosing cell (B is still a subckt pin).
    """
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown device {kind}")
    pol = MOS_KINDS[kind]
    W, L, nft = um(w), um(l), nf * m
    if W < r("difftap.2"):
        raise ValueError(f"w={w} below minimum transistor width")
    if L < r("poly.1a") or (kind == "pfet_01v8_lvt" and L < r("poly.1b")):
        raise ValueError(f"l={l} below minimum length for {kind}")
    name = _unique(layout, name or f"{kind}_w{w:g}_l{l:g}_nf{nf}_m{m}".replace(".", "p"))
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)

    lic, g2c = r("licon.1"), r("licon.11")
    sd_in = 2 * g2c + lic
    sd_end = r("licon.5c") + lic + g2c
    pitch = L + sd_in
    gx = [sd_end + i * pitch for i in range(nft)]            # gate x0
    dx1 = gx[-1] + L + sd_end
    diff = Box(0, 0, dx1, W)
    d.rect("diff", diff)

    # S/D columns: centre x of each
    sdx = [sd_end - g2c - lic // 2] + [g + L + g2c + lic // 2 for g in gx]
    # gate-contact row height (bottom of the poly licons), see module docstring rules
    lic_top_max = W - r("licon.5a")
    li_top = lic_top_max + r("li.5")
    yg = max(W + r("licon.14"), li_top + r("li.3"))
    if pol == "p":
        yg = max(yg, W + r("licon.9"))
    yg = snap(yg, up=True)
    mcon_top_max = yg - r("m1.4") - r("m1.2") - r("m1.5")

    m1w = r("via.1a") + 2 * r("via.4a")
    sd_m1: list[Box] = []
    for x in sdx:
        cuts = d.cut_array("licon1", Box(x - lic // 2, r("licon.5a"), x + lic // 2, lic_top_max))
        assert cuts, "width too small for a diffusion contact"
        lib = Box(x - lic // 2, cuts[0].y0 - r("li.5"), x + lic // 2, cuts[-1].y1 + r("li.5"))
        d.rect("li1", lib)
        mc = d.cut_array("mcon", Box(lib.x0, r("licon.5a"), lib.x1, min(lib.y1, mcon_top_max)))
        assert mc, "width too small for an mcon"
        sd_m1.append(Box(x - m1w // 2, mc[0].y0 - r("m1.5"), x + m1w // 2, mc[-1].y1 + r("m1.5")))

    # poly fingers + strap
    strap_y0 = yg - r("licon.8a")
    strap_y1 = yg + lic + r("licon.8a")
    for g in gx:
        d.rect("poly", Box(g, -r("poly.8"), g + L, strap_y0))
    half = lic // 2 + r("licon.8a")
    sx0 = min(gx[0], gx[0] + L // 2 - half)
    sx1 = max(gx[-1] + L, gx[-1] + L // 2 + half)
    sx0, sx1 = snap(sx0), snap(sx1, up=True)
    strap = d.rect("poly", Box(sx0, strap_y0, sx1, strap_y1))
    gcuts = d.cut_array("licon1", Box(strap.x0 + r("licon.8a"), yg, strap.x1 - r("licon.8a"), yg + lic))
    gcb = Box(gcuts[0].x0, yg, gcuts[-1].x1, yg + lic)
    d.rect("npc", gcb.grow(r("licon.15")))
    gli = d.rect("li1", Box(gcb.x0 - r("li.5"), yg, gcb.x1 + r("li.5"), yg + lic))
    gmc = d.cut_array("mcon", Box(gli.x0, yg, gli.x1, yg + lic))
    gm1 = Box(gmc[0].x0 - r("m1.5"), yg - r("m1.4"), gmc[-1].x1 + r("m1.5"), yg + lic + r("m1.4"))
    # widen gate met1 strap to cover the whole gate row (helps min area, routing access)
    gm1 = Box(min(gm1.x0, sd_m1[0].x0), gm1.y0, max(gm1.x1, sd_m1[-1].x1), gm1.y1)
    d.rect("met1", gm1)

    # drain straps get a via1 to the met2 drain bus: stretch them to enclose it
    vy = min(sd_m1[1].cy, mcon_top_max)
    vs = r("via.1a")
    vyy0 = vy - vs // 2
    for i in range(1, len(sd_m1), 2):
        b = sd_m1[i]
        sd_m1[i] = Box(b.x0, min(b.y0, vyy0 - r("via.5a")), b.x1, max(b.y1, vyy0 + vs + r("via.5a")))
    # source bus (met1) below the device, source straps run down to it
    d_bot = min(b.y0 for i, b in enumerate(sd_m1) if i % 2 == 1)
    sbus = Box(sd_m1[0].x0, d_bot - r("m1.2") - m1w, sd_m1[-1].x1, d_bot - r("m1.2"))
    d.rect("met1", sbus)
    for i, b in enumerate(sd_m1):
        if i % 2 == 0:
            b = Box(b.x0, sbus.y0, b.x1, b.y1)
        d.rect("met1", b)
    dvias = []
    for i in range(1, len(sdx), 2):
        x = sdx[i]
        dvias.append(d.rect("via", Box(x - vs // 2, vyy0, x - vs // 2 + vs, vyy0 + vs)))
    dbus = Box(dvias[0].x0 - r("m2.5"), dvias[0].y0 - r("m2.4"), dvias[-1].x1 + r("m2.5"),
               dvias[0].y1 + r("m2.4"))
    d.rect("met2", dbus)

    # implant / well extents
    sdm = "nsdm" if pol == "n" else "psdm"
    tsdm = "psdm" if pol == "n" else "nsdm"
    e = r("sdm.enc")
    d.rect(sdm, diff.grow(e))
    if kind.endswith("_lvt"):
        d.rect("lvtn", diff.grow(r("lvtn.4b")))

    pins: dict[str, tuple[str, Box]] = {}
    bb = [diff, strap, gm1, sbus]
    body_box = None
    if tap:
        # tap strap below the source bus
        tm1_y1 = sbus.y0 - r("m1.2")
        tm1_h = lic + 2 * r("m1.4")
        tl_y0 = tm1_y1 - r("m1.4") - lic
        t_y1 = min(tl_y0 + lic + r("licon.5c"), -r("poly.8") - r("poly.5"), -r("difftap.3"))
        t_y1 = snap(t_y1)
        t_y0 = t_y1 - lic - 2 * r("licon.5c")
        tapb = Box(0, t_y0, dx1, t_y1)
        d.rect("tap", tapb)
        # implant boundary midway between the two implants' minimum extents
        assert tapb.y1 + e <= -e
        d.rect(tsdm, Box(tapb.x0 - e, tapb.y0 - e, tapb.x1 + e, -e))   # abuts the S/D implant
        lic_y0 = t_y0 + r("licon.5c")
        tc = d.cut_array("licon1", Box(r("licon.7"), lic_y0, dx1 - r("licon.7"), lic_y0 + lic))
        tli = d.rect("li1", Box(tc[0].x0 - r("li.5"), lic_y0, tc[-1].x1 + r("li.5"), lic_y0 + lic))
        tmc = d.cut_array("mcon", Box(tli.x0, lic_y0, tli.x1, lic_y0 + lic))
        body_box = d.rect("met1", Box(min(tmc[0].x0 - r("m1.5"), sbus.x0), lic_y0 - r("m1.4"),
                                      max(tmc[-1].x1 + r("m1.5"), sbus.x1), lic_y0 + lic + r("m1.4")))
        assert body_box.y1 <= sbus.y0 - r("m1.2"), (body_box, sbus)
        bb += [tapb, body_box]
    if pol == "p":
        nw = Box(diff.x0, (body_box.y0 if tap else 0), diff.x1, diff.y1)
        nw = Box(nw.x0, min(nw.y0, (tapb.y0 if tap else 0)), nw.x1, nw.y1).grow(r("difftap.8"))
        d.rect("nwell", nw)
        bb.append(nw)

    if dummies:
        dy1 = strap_y0 - r("poly.2")
        for x in (diff.x0 - r("poly.4") - L, diff.x1 + r("poly.4")):
            bb.append(d.rect("poly", Box(x, -r("poly.8"), x + L, dy1)))

    d.pin("met1", gm1, "G")
    pins["G"] = ("met1", gm1)
    d.pin("met2", dbus, "D")
    pins["D"] = ("met2", dbus)
    d.pin("met1", sbus, "S")
    pins["S"] = ("met1", sbus)
    if tap:
        d.pin("met1", body_box, "B")
        pins["B"] = ("met1", body_box)
    else:
        pins["B"] = ("", Box(0, 0, 0, 0))

    lines = [f".subckt {name} D G S B"]
    for i in range(nft):
        lines.append(f"XM{i} D G S B sky130_fd_pr__{kind} W={_fmt(W / 1000)} L={_fmt(L / 1000)}")
    lines.append(".ends")
    bbox = Box(min(b.x0 for b in bb), min(b.y0 for b in bb), max(b.x1 for b in bb), max(b.y1 for b in bb))
    return Prim(cell, name, pins, "\n".join(lines) + "\n", bbox,
                dict(kind=kind, w=w, l=l, nf=nf, m=m, dummies=dummies, tap=tap))
