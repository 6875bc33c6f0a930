"""Layout of the vref block (issue 5, item 7), drawn with the project's primitives.

Floor plan (y up):
  * top:    ML, 8 copies of nfet_01v8_lvt 20/8 (nf = 2, shared drain) as two rows of four copies,
            replicas A B C D / D C B A (each replica's centroid at the array centre), a dummy poly
            line (same L) at each row end, in a deep-n-well isolated p-well (primitives.dnw_pwell):
            p-tap ring = p-well = ML body = VREF; n-tap ring = n-well/deep n-well, tied to VREF (default,
            zero bias across the p-well/DNW junction) or VDD (``dnw_tie="VDD"``).
  * bottom left: MH (28 units of nfet_01v8 1.12/2) and the trim segments (1 + 2 + 4 units, same
            device) as single-finger islands on a 5 x 7 grid: seg1 at the centre, seg2 and seg4 on
            point-symmetric pairs, the four MH replicas (7 units each: two point-symmetric pairs and
            one zero-sum triple) so that every replica's centroid is the grid centre; a dummy poly
            line at each row end; below the grid the three trim switches (nfet_01v8 1/1); all inside a
            p-tap guard ring (VSS).
  * bottom right: MC (pfet_01v8_lvt 20/0.35, one finger as in the schematic so its junction areas
            match) in an n-tap guard ring (its body, VREF).
Reference netlist: design.trim_netlist() (the schematic's subckt ``vref``).

``build(out_dir, guard=True, dummies=True, dnw_tie="VREF")``: the two flags make the variants the
layout check (tests/test_vref_layout.py) must reject.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import klayout.db as kdb

from somni.layout import Built
from somni.layout.primitives import Prim, dnw_pwell, guard_ring, island_fingers, mim, mos
from somni.layout.routing import Box, Drawer
from somni.layout.rules import LAYERS, r

from . import design as d

TOP = "vref"
NM = 1000

# ----------------------------------------------------------------------------- placement maps
ML_MAP = [["A", "B", "C", "D"], ["D", "C", "B", "A"]]       # ML copies (nf=2 pairs), row 0 bottom
GRID_ROWS, GRID_COLS = 5, 7


def mh_map() -> list[list[str]]:
    """5 x 7 grid (row 0 bottom) of the MH/segment units: 'S0' seg1 (D0), 'S1' seg2 (D1), 'S2' seg4
    (D2), 'A'..'D' MH replicas.  Every group's centroid is the grid centre (asserted)."""
    cx, cy = GRID_COLS // 2, GRID_ROWS // 2
    g: dict[tuple[int, int], str] = {(0, 0): "S0"}
    for p in ((0, 1), (1, 0), (2, 0)):      # seg2 vertical pair, seg4 two horizontal pairs
        lab = "S1" if p == (0, 1) else "S2"
        g[p] = g[(-p[0], -p[1])] = lab
    free = [(x, y) for y in range(-cy, cy + 1) for x in range(-cx, cx + 1)
            if (x, y) not in g and (y > 0 or (y == 0 and x > 0))]        # one of each point-symmetric pair
    fs = set(free) | {(-x, -y) for x, y in free}

    def triples(avail):
        for p, q in itertools.combinations(sorted(avail), 2):
            s = (-(p[0] + q[0]), -(p[1] + q[1]))
            if s in fs and s not in (p, q) and (-s[0], -s[1]) not in (p, q):
                rep = s if s in avail else (-s[0], -s[1])
                if rep in avail and rep not in (p, q):
                    yield p, q, s, rep
    # two zero-sum triples on disjoint pair sets; each triple and its mirror make two replicas
    avail = set(free)
    chosen = None
    for p, q, s, rep in triples(avail):
        rest = avail - {p, q, rep}
        for p2, q2, s2, rep2 in triples(rest):
            chosen = ((p, q, s, rep), (p2, q2, s2, rep2))
            break
        if chosen:
            break
    assert chosen, "no triple split"
    (p, q, s, rep), (p2, q2, s2, rep2) = chosen
    m = lambda v: (-v[0], -v[1])  # noqa: E731
    for lab, pts in (("A", (p, q, s)), ("B", (m(p), m(q), m(s))), ("C", (p2, q2, s2)), ("D", (m(p2), m(q2), m(s2)))):
        for v in pts:
            g[v] = lab
    rest = sorted(avail - {p, q, rep, p2, q2, rep2}, key=lambda v: (abs(v[1]), abs(v[0])))
    assert len(rest) == 8
    for k, v in enumerate(rest):          # remaining pairs: two per replica, interleaved A B C D D C B A
        lab = "ABCDDCBA"[k]
        g[v] = g[m(v)] = lab
    grid = [[g[(x - cx, y - cy)] for x in range(GRID_COLS)] for y in range(GRID_ROWS)]
    for lab in set(g.values()):
        pts = [(x, y) for y in range(GRID_ROWS) for x in range(GRID_COLS) if grid[y][x] == lab]
        assert sum(x for x, _ in pts) * 2 == len(pts) * (GRID_COLS - 1), lab
        assert sum(y for _, y in pts) * 2 == len(pts) * (GRID_ROWS - 1), lab
    n = {lab: sum(row.count(lab) for row in grid) for lab in set(g.values())}
    assert n == {"A": 7, "B": 7, "C": 7, "D": 7, "S0": 1, "S1": 2, "S2": 4}, n
    return grid


# ----------------------------------------------------------------------------- helpers
def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def _bbox(ly: kdb.Layout, cell: kdb.Cell, layer: str) -> Box:
    b = cell.bbox_per_layer(_li(ly, layer))
    return Box(b.left, b.bottom, b.right, b.top)


def _put(cell: kdb.Cell, p: Prim, dx: int, dy: int) -> None:
    cell.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(dx, dy)))


def _strip_pins(ly: kdb.Layout, cell: kdb.Cell) -> None:
    """Flatten and delete every pin-purpose shape and text (the block draws its own ports)."""
    cell.flatten(-1, True)
    for name in LAYERS:
        if name.endswith(".pin") or name.endswith(".label"):
            cell.shapes(_li(ly, name)).clear()


def _mark(cell: kdb.Cell, text: str, x: int, y: int) -> None:
    """Replica marker (somni.layout.centroid): a text on the marker layer, ignored by Magic and DRC."""
    cell.shapes(_li(cell.layout(), "marker")).insert(kdb.Text(text, kdb.Trans(x, y)))


def _mv(b: Box, dx: int, dy: int) -> Box:
    return Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy)


def _via2(dr: Drawer, x: int, y: int) -> None:
    """via2 with a met2 landing pad (met3 comes from the track it sits on)."""
    s = r("via2.1a")
    dr.rect("via2", Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2))
    h = s // 2 + r("via2.5")
    dr.rect("met2", Box(x - h, y - h, x + h, y + h))


def _prim(cell: kdb.Cell, pins: dict, lines: list[str], name: str) -> Prim:
    bb = cell.bbox()
    spice = f".subckt {name} {' '.join(pins)}\n" + "\n".join(lines) + "\n.ends\n"
    return Prim(cell, name, pins, spice, Box(bb.left, bb.bottom, bb.right, bb.top))


# ----------------------------------------------------------------------------- ML in DNW
def ml_array(ly: kdb.Layout, ts: d.TrimSizing, dummies: bool, tag: str = "ml",
             nets: tuple[str, str] = ("VX", "VREF")) -> tuple[Prim, dict]:
    """Two rows of 4 ML copies (nf_l fingers each), tap-less (body from the dnw p-well ring).
    Also MK's array (tag "mk", sizing design.mk_sizing): nets = (drain, gate = source = body)."""
    per_row = ts.nl // 2
    # diffusion islands of whole copies, each shorter than 5.7 um: a row of 22.5 um fingers in one
    # diffusion is a gate's diffusion wider than 5.7 um both ways (licon.12).  Same fingers, same
    # netlist; the fewest island gaps keep the p-well (its DNW junction leaks into VREF) small
    row = mos(ly, "nfet_01v8_lvt", ts.wl / ts.nf_l, ts.ll, nf=ts.nf_l, m=per_row, tap=False,
              dummies=dummies, dummy_tie=True, name=f"vref_{tag}_row",
              island=max(k for k in range(ts.nf_l, island_fingers(ts.ll, ts.nf_l) + 1, ts.nf_l)
                         if (ts.nf_l * per_row) % k == 0))       # equal islands
    cell = ly.create_cell(f"vref_{tag}")
    dr = Drawer(ly, cell)
    g, s, dd = row.pins["G"][1], row.pins["S"][1], row.pins["D"][1]
    top = max(row.bbox.y1, _bbox(ly, row.cell, "poly").y1)
    dy1 = (top + 300 - s.y0 + 4) // 5 * 5              # row 1 above row 0: poly and implants well apart
    _put(cell, row, 0, 0)
    _put(cell, row, 0, dy1)
    L = round(ts.ll * NM)
    for rr in range(2):         # replica markers: one text per copy at its gates' centre
        for c in range(per_row):
            gx = row.params["gates"][c * ts.nf_l:(c + 1) * ts.nf_l]
            x = (gx[0] + gx[-1] + L) // 2
            _mark(cell, f"{tag}:{ML_MAP[rr][c]}", x, rr * dy1 + round(ts.wl / ts.nf_l * NM) // 2)
    # row-0 gate strap to row-1 source bus: one VREF met1 plate (G = S = VREF)
    # G = S = VREF in both rows: a met1 strip beyond the last (source) column, bottom bus to top strap
    xe = s.x1 + r("m1.2") + 60
    dr.rect("met1", Box(s.x1 - 10, s.y0, xe + 300, s.y1))
    dr.rect("met1", Box(xe, s.y0, xe + 300, g.y1 + dy1))
    dr.rect("met1", Box(g.x1 - 10, g.y0 + dy1, xe + 300, g.y1 + dy1))
    # row-0 gate strap to row-1 source bus: one VREF met1 plate, joined to the strip
    dr.rect("met1", Box(g.x0, g.y1 - 10, xe + 10, s.y0 + dy1 + 10))
    dr.rect("met1", Box(g.x0, g.y0, xe + 10, g.y1))
    # the two drain buses (met2) joined on the left, then up past the array (VDD)
    vd = Box(dd.x0, dd.y0, dd.x0 + 300, dd.y1 + dy1)
    dr.rect("met2", vd)
    _strip_pins(ly, cell)
    lines = []
    k = 0
    for rr in range(2):
        for c in range(per_row):
            for f in range(ts.nf_l):
                lines.append(f"XM{k} {nets[0]} {nets[1]} {nets[1]} B sky130_fd_pr__nfet_01v8_lvt "
                             f"W={ts.wl / ts.nf_l:g} L={ts.ll:g}")
                k += 1
    pins = {"VDD": ("met2", vd), "G": ("met1", Box(g.x0, g.y0, g.x1, g.y1)), "S": ("met1", s),
            "B": ("", Box(0, 0, 0, 0))}
    info = {"row_dy": dy1, "s": s, "g1": _mv(g, 0, dy1), "vd": vd}
    return _prim(cell, pins, lines, f"vref_{tag}"), info


# ----------------------------------------------------------------------------- MH grid + switches
def mh_array(ly: kdb.Layout, ts: d.TrimSizing, dummies: bool, grid: list[list[str]] | None = None) -> tuple[Prim, dict]:
    grid = grid or mh_map()
    unit = mos(ly, "nfet_01v8", ts.wu, ts.lh, nf=1, tap=True, name="vref_mh_unit")
    sw = mos(ly, "nfet_01v8", ts.sw_w, ts.sw_l, nf=1, tap=True, name="vref_sw_unit")
    assert ts.lseg == ts.lh, "segments are MH units"
    cell = ly.create_cell("vref_mh")
    dr = Drawer(ly, cell)
    udiff = _bbox(ly, unit.cell, "diff")
    utap = _bbox(ly, unit.cell, "tap")
    G, D, S, B = (unit.pins[k][1] for k in ("G", "D", "S", "B"))
    P = udiff.w + 400                     # island pitch (diff space 0.4 um)
    H = max(2800, (unit.bbox.h + 400 + 4) // 5 * 5)   # row pitch: unit (diff + tap strap + gate strap) + 0.4 um
    xr = (GRID_COLS - 1) * P              # x of the last island
    net_of = {"A": "VREF", "B": "VREF", "C": "VREF", "D": "VREF", "S0": "D0", "S1": "D1", "S2": "D2"}
    # left buses (met2, vertical): VREF nearest the array, then D0, D1, D2
    L = ts.lh
    upoly = _bbox(ly, unit.cell, "poly")   # poly of the unit (finger + strap)
    ustrap_y0 = upoly.y1 - r("licon.1") - 2 * r("licon.8a")
    finger_x0 = udiff.x0 + (udiff.w - round(L * NM)) // 2
    dummy_left = finger_x0 - P
    bus_x = {"VREF": dummy_left - 700, "D0": dummy_left - 1400, "D1": dummy_left - 2100, "D2": dummy_left - 2800}
    bw = 300
    track_y = {0: 150, 1: 850}            # met3 track centres in a row (relative), width 340
    tw = 340
    dx_col = D.cx                         # drain column x within the unit
    lines = []
    k = 0
    bus_span = {n: [None, None] for n in bus_x}

    def span(n, y):
        lo, hi = bus_span[n]
        bus_span[n] = [y if lo is None else min(lo, y), y if hi is None else max(hi, y)]

    for j in range(GRID_ROWS):
        y0 = j * H
        nets_here = sorted({net_of[grid[j][i]] for i in range(GRID_COLS)} - {"VREF"})
        tslot = {n: track_y[t] for t, n in enumerate(nets_here)}
        assert len(nets_here) <= 2
        right_of = {}
        for i in range(GRID_COLS):
            x0 = i * P
            _put(cell, unit, x0, y0)
            _mark(cell, f"mh:{grid[j][i]}", x0 + finger_x0 + round(L * NM) // 2, y0 + udiff.cy)
            net = net_of[grid[j][i]]
            dxc = x0 + dx_col
            if net == "VREF":        # diode: drain pad -> met2 stub -> via1 on the gate strap
                pad = dr.via_stack(dxc, y0 + G.cy + 60, "met1", "met2")
                dr.rect("met2", Box(dxc - 130, y0 + D.y0, dxc + 130, pad.y1))
            else:
                ty = y0 + tslot[net]
                h2 = r("via2.1a") // 2 + r("via2.5")          # as wide as the via2 pad: no notch
                dr.rect("met2", Box(dxc - h2, min(ty, y0 + D.y0), dxc + h2, max(ty, y0 + D.y1)))
                _via2(dr, dxc, ty)
                right_of[net] = max(right_of.get(net, dxc), dxc)
            lines.append(f"XM{k} {net} VREF VSS B sky130_fd_pr__nfet_01v8 W={ts.wu:g} L={ts.lh:g}")
            k += 1
        # row straps: gate (VREF) to the left VREF bus, source+tap band (VSS) across the row
        dr.rect("met1", Box(bus_x["VREF"] - bw // 2, y0 + G.y0, xr + G.x1, y0 + G.y1))
        dr.via_stack(bus_x["VREF"], y0 + G.cy, "met1", "met2")
        span("VREF", y0 + G.cy)
        dr.rect("met1", Box(S.x0, y0 + B.y0, xr + S.x1, y0 + S.y1))
        dr.rect("tap", Box(utap.x0, y0 + utap.y0, xr + utap.x1, y0 + utap.y1))
        dr.rect("psdm", Box(utap.x0 - 125, y0 + utap.y0 - 125, xr + utap.x1 + 125, y0 - 125))
        dr.rect("nsdm", Box(udiff.x0 - 125, y0 - 125, xr + udiff.x1 + 125, y0 + udiff.y1 + 125))
        for n, ty in tslot.items():
            dr.rect("met3", Box(bus_x[n] - 200, y0 + ty - tw // 2, right_of[n] + 200, y0 + ty + tw // 2))
            _via2(dr, bus_x[n], y0 + ty)
            span(n, y0 + ty)
        if dummies:     # dummy poly, same L, at the island pitch beyond each row end, joined to the
            for x, xs in ((finger_x0 - P, 0), (xr + finger_x0 + P, xr)):    # end island's gate strap
                dr.rect("poly", Box(x, y0 - r("poly.8"), x + round(L * NM), y0 + upoly.y1))
                dr.rect("poly", Box(min(x, xs + finger_x0), y0 + ustrap_y0, max(x + round(L * NM), xs + finger_x0 + 10),
                                    y0 + upoly.y1))
    # ---- trim switches below the grid: MW_k drain VREF, gate T_k, source D_k
    sdiff = _bbox(ly, sw.cell, "diff")
    stap = _bbox(ly, sw.cell, "tap")
    sG, sD, sS, sB = (sw.pins[k][1] for k in ("G", "D", "S", "B"))
    ys = -H
    sp = 5000
    sx = [1500 + k * sp for k in range(d.BITS)]
    ch = {"VREF": ys - 1300, "D0": ys - 2000, "D1": ys - 2700, "D2": ys - 3400}
    tpins = {}
    for kk, x0 in enumerate(sx):
        _put(cell, sw, x0, ys)
        # source (D_k): bus stretched left, via to met2, stub down to the D_k channel track
        dr.rect("met1", Box(x0 - 900, ys + sS.y0, x0 + sS.x0 + 10, ys + sS.y1))
        pad = dr.via_stack(x0 - 600, ys + sS.y1 - 100, "met1", "met2")   # pad clear of the tap band
        dr.rect("met2", Box(x0 - 730, ch[f"D{kk}"], x0 - 470, pad.y1))
        _via2(dr, x0 - 600, ch[f"D{kk}"])
        # drain (VREF): pad stub down to the VREF track
        dxc = x0 + sD.cx
        dr.rect("met2", Box(dxc - 130, ch["VREF"], dxc + 130, ys + sD.y1))
        _via2(dr, dxc, ch["VREF"])
        # gate (T_k): via on the gate strap, met2 stub down past the channel (brought out later)
        gx = x0 + sdiff.x0 + 300
        dr.via_stack(gx, ys + sG.cy + 60, "met1", "met2")         # pad above the source strap
        tpins[f"T{kk}"] = (gx, ys + sG.cy + 60)
        dr.rect("met2", Box(gx - 130, ch["D2"] - 600, gx + 130, ys + sG.cy))
        lines.append(f"XM{k} VREF T{kk} D{kk} B sky130_fd_pr__nfet_01v8 W={ts.sw_w:g} L={ts.sw_l:g}")
        k += 1
    # MQ: the VX clamp (nfet_01v8 wq/lq diode, G = D = VX, S = B = VSS), right of the switches
    # (its L differs from the switches': the row is not a matched row that needs end dummies)
    assert ts.wq == ts.sw_w and ts.lq != ts.sw_l, "MQ shares the switch row's diff/tap heights"
    mq = mos(ly, "nfet_01v8", ts.wq, ts.lq, nf=1, tap=True, name="vref_mq_unit")
    qG, qD, qS, qB = (mq.pins[k][1] for k in ("G", "D", "S", "B"))
    assert (qB.y0, qB.y1, qS.y0, qS.y1) == (sB.y0, sB.y1, sS.y0, sS.y1)
    xq = sx[-1] + sp
    _put(cell, mq, xq, ys)
    dr.rect("met1", Box(xq + qS.x0, ys + qB.y1 - 10, xq + qS.x1, ys + qS.y0 + 10))   # S = B (VSS)
    qv = dr.via_stack(xq + qD.cx, ys + qG.cy + 60, "met1", "met2")                   # G = D (VX)
    vx_stub = dr.rect("met2", Box(xq + qD.x0, ch["D2"] - 600, xq + qD.x1, max(qv.y1, ys + qD.y1)))
    lines.append(f"XM{k} VX VX VSS B sky130_fd_pr__nfet_01v8 W={ts.wq:g} L={ts.lq:g}")
    k += 1
    qtap = _bbox(ly, mq.cell, "tap")
    dr.rect("met1", Box(sx[0] + sS.x0, ys + sB.y0, xq + qB.x1, ys + sB.y1))
    dr.rect("tap", Box(sx[0] + stap.x0, ys + stap.y0, xq + qtap.x1, ys + stap.y1))
    sw_psdm = dr.rect("psdm", Box(sx[0] + stap.x0 - 125, ys + stap.y0 - 125, xq + qtap.x1 + 125, ys - 125))
    for n, y in ch.items():
        right = max(sx) + sD.cx if n == "VREF" else sx[int(n[1])] - 600
        dr.rect("met3", Box(bus_x[n] - 200, y - tw // 2, right + 200, y + tw // 2))
        _via2(dr, bus_x[n], y)
        span(n, y)
    # vertical buses
    for n, x in bus_x.items():
        lo, hi = bus_span[n]
        if n == "VREF":
            hi = (GRID_ROWS - 1) * H + G.y1
        dr.rect("met2", Box(x - bw // 2, lo - 200, x + bw // 2, hi + 200))
    _strip_pins(ly, cell)
    vb = Box(bus_x["VREF"] - bw // 2, bus_span["VREF"][0] - 200, bus_x["VREF"] + bw // 2,
             (GRID_ROWS - 1) * H + G.y1 + 200)
    pins = {"VREF": ("met2", vb), "VSS": ("met1", Box(S.x0, B.y0, xr + S.x1, S.y1)), "B": ("", Box(0, 0, 0, 0))}
    for t, (x, y) in tpins.items():
        pins[t] = ("met2", Box(x - 130, ch["D2"] - 600, x + 130, y))
    pins["VX"] = ("met2", vx_stub)
    info = {"H": H, "xr": xr, "S": S, "B": B, "ys": ys, "sB": qB, "sx": sx + [xq], "grid": grid,
            "right_x": xr + udiff.x1, "tstub_y0": ch["D2"] - 600, "sw_psdm": sw_psdm}
    return _prim(cell, pins, lines, "vref_mh"), info


# ----------------------------------------------------------------------------- ML + deep n-well
def ml_dnw(ly: kdb.Layout, ts: d.TrimSizing, dummies: bool = True, dnw_tie: str = "VDD",
           tag: str = "ml", drain_tie: bool = False):
    """ML (or MK) array inside a deep-n-well isolated p-well (p-tap ring = body = gate = source),
    n-tap ring tied to VREF (dnw_tie "VREF") or, when drain_tie, to the array's drain strip (MK: VDD);
    otherwise left for the caller (ML, shielded: its drain is VX, its DNW goes to VDD by a strap).
    Also what design.dnw_geometry() measures: the bench's DNW diodes come from this cell."""
    ml, mli = ml_array(ly, ts, dummies, tag)
    dnw = dnw_pwell(ly, content=ml, name=f"vref_dnw_{tag}")
    dd = Drawer(ly, dnw.cell)
    clear = r("difftap.3") + r("sdm.enc")
    ox, oy = clear - ml.bbox.x0, clear - ml.bbox.y0          # content offset inside the dnw cell
    pw, nw = dnw.pins["PW"][1], dnw.pins["NW"][1]
    s0 = _mv(mli["s"], ox, oy)
    dd.rect("met1", Box(s0.x0, pw.y1 - 10, s0.x1, s0.y0 + 10))           # ML source bus -> p-well ring
    if dnw_tie == "VREF":                                                   # n-well/DNW ring -> p-well ring
        dd.rect("met1", Box(pw.x0 + 2000, nw.y1 - 10, pw.x0 + 6000, pw.y0 + 10))
    vd = _mv(mli["vd"], ox, oy)
    dtop = dnw.bbox.y1
    vdd_strip = dd.rect("met2", Box(vd.x0, vd.y0, vd.x1, dtop + 1000))    # drain up out of the rings
    if dnw_tie == "VDD" and drain_tie:                                      # drain (VDD) met2 -> via1 on the n-tap ring (top side)
        dd.via_stack(vd.cx, _ring_top_m1(ly, dnw), "met1", "met2")
    return dnw, mli, pw, vdd_strip


def dnw_geometry_of(ts: d.TrimSizing) -> dict:
    """Deep n-well (area um2, perimeter um) and isolated p-well (inside the n-well ring) that
    ml_dnw() draws for sizing ts (called by design.dnw_geometry)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    dnw, *_ = ml_dnw(ly, ts, True, "VDD")
    rr = lambda n: kdb.Region(dnw.cell.begin_shapes_rec(_li(ly, n))).merged()  # noqa: E731
    dn = rr("dnwell")
    pwell = (dn - rr("nwell")).merged()
    return {"area": dn.area() / 1e6, "perim": dn.perimeter() / 1e3,
            "pw_area": pwell.area() / 1e6, "pw_perim": pwell.perimeter() / 1e3}


# ----------------------------------------------------------------------------- block
def build(out_dir: Path, guard: bool = True, dummies: bool = True, dnw_tie: str = d.DNW_TIE,
          ts: d.TrimSizing = d.DESIGN, mh_grid: list[list[str]] | None = None) -> Built:
    """``mh_grid``: the MH / segment placement (default mh_map()); the tests plant a swapped unit."""
    if dnw_tie not in ("VREF", "VDD"):
        raise ValueError("dnw_tie is VREF or VDD")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    dr = Drawer(ly, top)

    # ---- ML in the isolated p-well (drain strip = VX), MK in its own (drain strip = VDD)
    assert ts.wq > 0, "layout draws the shielded design (ML drain = VX)"
    dnw, mli, pw, vx_strip = ml_dnw(ly, ts, dummies, dnw_tie, "ml", drain_tie=False)
    mk, mki, mkpw, vdd_strip = ml_dnw(ly, d.mk_sizing(ts), dummies, "VDD", "mk", drain_tie=True)
    clear = r("difftap.3") + r("sdm.enc")

    # ---- MH array, switches and guard ring
    mh, mhi = mh_array(ly, ts, dummies, mh_grid)
    if guard:
        ring = guard_ring(ly, "p", content=mh, name="vref_mhring")
        rc = ring.cell
        cdx, cdy = clear - mh.bbox.x0, clear - mh.bbox.y0
        rb = ring.bbox
    else:
        ring = mh
        rc = mh.cell
        cdx = cdy = 0
        rb = mh.bbox
    rd = Drawer(ly, rc)
    # VSS bands of every row extended right (into the ring's right side when there is one)
    inner_r = rb.x1 - r("tap.ring") - 200 if guard else rb.x1
    if True:
        for j in range(GRID_ROWS):
            y0 = j * mhi["H"] + cdy
            rd.rect("met1", Box(mhi["xr"] + mhi["S"].x1 + cdx - 10, y0 + mhi["B"].y0, inner_r, y0 + mhi["S"].y1))
        y0 = mhi["ys"] + cdy
        rd.rect("met1", Box(mhi["sx"][-1] + mhi["sB"].x1 + cdx - 10, y0 + mhi["sB"].y0, inner_r, y0 + mhi["sB"].y1))
        if guard:   # switch-row tap implant joined to the ring's (a narrow psdm gap is a psdm.1 error)
            sp_ = _mv(mhi["sw_psdm"], cdx, cdy)
            rd.rect("psdm", Box(sp_.x0, sp_.y0, rb.x1 - r("tap.ring") // 2, sp_.y1))

    # ---- MC in an n-tap ring (ring = its body = VREF): only when the sizing has one (wc > 0)
    mc = None
    if ts.wc > 0:
        mcd = mos(ly, "pfet_01v8_lvt", ts.wc / ts.nf_c, ts.lc, nf=ts.nf_c, tap=False, name="vref_mc_dev")
        mcc = Drawer(ly, mcd.cell)
        mg, ms = mcd.pins["G"][1], mcd.pins["S"][1]
        mcc.rect("met1", Box(max(mg.x0, ms.x0), ms.y0, min(mg.x1, ms.x1), mg.y1))   # D = G = S = VSS: one plate
        mc = guard_ring(ly, "n", content=mcd, name="vref_mcring")

    # ---- placement: MH ring bottom-left, DNW on top (its p-tap ring over the MH VREF bus), MC bottom-right
    gap_y = 2500
    mh_dx, mh_dy = -rb.x0, -rb.y0
    _put(top, ring, mh_dx, mh_dy)
    mh_top = rb.h
    vb = _mv(mh.pins["VREF"][1], mh_dx + cdx, mh_dy + cdy)
    dnw_dx = min(-dnw.bbox.x0, vb.cx - 1500 - pw.x0)
    dnw_dy = mh_top + gap_y - dnw.bbox.y0
    _put(top, dnw, dnw_dx, dnw_dy)
    dnw_bot = dnw_dy + dnw.bbox.y0
    gap_dnw = r("dnwell.3") + 200                      # cell boxes include the n-well beyond the dnwell
    mk_dx, mk_dy = dnw_dx, dnw_dy + dnw.bbox.y1 + gap_dnw - mk.bbox.y0
    _put(top, mk, mk_dx, mk_dy)
    if mc is not None:
        mc_dx = rb.w + 1500 - mc.bbox.x0
        mc_dy = min(-mc.bbox.y0, dnw_bot - r("nwell.7") - 1000 - mc.bbox.y1)
        _put(top, mc, mc_dx, mc_dy)

    # ---- top-level routing
    # VREF: MH VREF bus up to the dnw p-tap ring's bottom met1 (via1 there)
    pwb = _mv(pw, dnw_dx, dnw_dy)
    assert pwb.x0 + 500 < vb.cx < pwb.x1 - 500
    dr.rect("met2", Box(vb.x0, vb.y1 - 10, vb.x1, pwb.cy + 200))
    dr.via_stack(vb.cx, pwb.cy, "met1", "met2")
    vref_pin = Box(vb.x0, mh_top + 200, vb.x1, mh_top + gap_y - 200)
    if mc is not None:
        # MC body (n-tap ring, bottom met1, right end) -> VREF: via1 + met2 up to the p-tap ring
        mcnw = _mv(mc.pins["NW"][1], mc_dx, mc_dy)
        xb = mcnw.x1 - mcnw.h // 2                                              # ring corner
        assert xb < pwb.x1 - 500
        dr.via_stack(xb, mcnw.cy, "met1", "met2")
        dr.rect("met2", Box(xb - 150, mcnw.cy, xb + 150, pwb.cy + 200))
        dr.via_stack(xb, pwb.cy, "met1", "met2")
        # MC D/G/S (VSS): met2 from its drain pad left, down/up to a row VSS band, via1 there
        mcd_b = _mv(mc.pins["D"][1], mc_dx, mc_dy)
        j = min(range(GRID_ROWS), key=lambda j: abs(j * mhi["H"] + mh_dy + cdy + mhi["S"].cy - mcd_b.cy))
        by = j * mhi["H"] + mh_dy + cdy + (mhi["B"].y0 + mhi["S"].y1) // 2
        bx = mh_dx + inner_r - 300 - (r("tap.ring") if guard else 0)
        dr.via_stack(bx, by, "met1", "met2")
        xv = mcd_b.x0 + 150
        dr.rect("met2", Box(bx, by - 150, xv + 150, by + 150))
        dr.rect("met2", Box(xv - 150, min(by, mcd_b.cy) - 150, xv + 150, max(by, mcd_b.cy) + 150))
    # VX: ML drain strip up to MK's p-tap ring (MK body = gate = source = VX)
    vx = _mv(vx_strip, dnw_dx, dnw_dy)
    mkp = _mv(mkpw, mk_dx, mk_dy)
    assert mkp.x0 + 500 < vx.cx < mkp.x1 - 500
    dr.rect("met2", Box(vx.x0, vx.y1 - 10, vx.x1, mkp.cy + 200))
    dr.via_stack(vx.cx, mkp.cy, "met1", "met2")
    # ML's deep n-well to VDD: met2 strap from ML's n-tap ring (top side) to MK's (bottom side, VDD)
    mkn = _mv(mk.pins["NW"][1], mk_dx, mk_dy)
    xs = min(dnw_dx + dnw.bbox.x1, mk_dx + mk.bbox.x1) - 1500
    y_ml = dnw_dy + _ring_top_m1(ly, dnw)
    dr.via_stack(xs, y_ml, "met1", "met2")
    dr.via_stack(xs, mkn.cy, "met1", "met2")
    dr.rect("met2", Box(xs - 150, y_ml, xs + 150, mkn.cy))
    y_gap = (dnw_dy + dnw.bbox.y1 + mk_dy + mk.bbox.y0) // 2
    # trim inputs: stubs down out of the ring
    ybot = (min(0, mc_dy + mc.bbox.y0) if mc is not None else 0) - 1500
    tp = {}
    for t in d.TRIM_PINS:
        b = _mv(mh.pins[t][1], mh_dx + cdx, mh_dy + cdy)
        tp[t] = dr.rect("met2", Box(b.x0, ybot, b.x1, b.y0 + 10))
    # CX (MiM, VX -> VSS) right of the MH ring; MQ's VX stub -> met4 -> CX top plate -> up to VX strip
    qs = _mv(mh.pins["VX"][1], mh_dx + cdx, mh_dy + cdy)
    y_vx = ybot + 300
    dr.rect("met2", Box(qs.x0, y_vx - 150, qs.x1, qs.y0 + 10))
    qpad = dr.via_stack(qs.cx, y_vx, "met2", "met4")
    cx = mim(ly, ts.cx_w, ts.cx_l, name="vref_cx")
    ctop, cbot = cx.params["m4"], cx.pins["BOT"][1]      # the top plate's met4 (ladder) outline
    cx_dx = mh_dx + rb.x1 + 2000 - cx.bbox.x0
    cx_dy = y_vx - 150 - ctop.y0
    _put(top, cx, cx_dx, cx_dy)
    ct = _mv(ctop, cx_dx, cx_dy)
    cb = _mv(cx.bbox, cx_dx, cx_dy)
    dr.rect("met4", Box(qpad.x0, y_vx - 150, ct.x0 + 10, y_vx + 150))
    xm4 = ct.cx
    dr.rect("met4", Box(xm4 - 200, ct.y1 - 10, xm4 + 200, y_gap + 200))
    dr.rect("met4", Box(vx.cx - 200, y_gap - 200, xm4 + 200, y_gap + 200))
    dr.via_stack(vx.cx, y_gap, "met2", "met4")
    # CX bottom plate (met3, wider than 3 um) -> VSS: met2 from a via stack on the ring's right side
    # to a via2 inside the plate's bottom strip (a met3 wire joined to the plate is m3.3ab)
    if guard:
        xr_ring = mh_dx + rb.x1 - r("tap.ring") // 2
    else:
        xr_ring = mh_dx + cdx + mhi["right_x"] - 300
    bp = _mv(cbot, cx_dx, cx_dy)
    y_ring = (cb.y0 + cb.y1) // 2 + 1500          # on the ring's met1 side; then under the plate
    y_ss = bp.cy
    x_in = bp.x0 + 400
    dr.via_stack(xr_ring, y_ring, "met1", "met2")
    dr.rect("met2", Box(xr_ring - 200, y_ring - 200, x_in + 200, y_ring + 200))
    dr.rect("met2", Box(x_in - 200, y_ss - 200, x_in + 200, y_ring + 200))
    dr.via_stack(x_in, y_ss, "met2", "met3")
    _strip_pins(ly, top)
    for c in [c for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        c.delete()
    # ---- ports (pin purpose + text)
    vdd_b = _mv(vdd_strip, mk_dx, mk_dy)
    top.shapes(_li(ly, "met2.label")).insert(kdb.Text("VX", kdb.Trans(vx.cx, y_gap)))
    dr.pin("met2", Box(vdd_b.x0, vdd_b.y1 - 600, vdd_b.x1, vdd_b.y1), "VDD")
    dr.pin("met2", vref_pin, "VREF")
    for t, b in tp.items():
        dr.pin("met2", Box(b.x0, b.y0, b.x1, b.y0 + 600), t)
    if guard:
        vss = _mv(ring.pins["B"][1], mh_dx, mh_dy)
    else:       # no ring: a VSS pin on the first row's source/tap band
        sb = _mv(mh.pins["VSS"][1], mh_dx + cdx, mh_dy + cdy)
        vss = Box(sb.x0, sb.y0, sb.x0 + 600, sb.y1)
    dr.pin("met1", vss, "VSS")
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    ref = out_dir / f"{TOP}.ref.spice"
    ref.write_text("* reference netlist: blocks/vref/design.trim_netlist() (the schematic's subckt)\n"
                   + d.trim_netlist(ts) + "\n")
    return Built(gds=gds, top=TOP, ref_spice=ref, ref_subckt=d.SUBCKT)


def _ring_top_m1(ly: kdb.Layout, dnw: Prim) -> int:
    """y centre of the n-tap ring's top met1 side in the dnw cell."""
    nw = dnw.pins["NW"][1]
    return dnw.bbox.y1 - (nw.y0 - dnw.bbox.y0) - nw.h // 2


def area_um2(built: Built) -> tuple[float, float, float]:
    ly = kdb.Layout()
    ly.read(str(built.gds))
    b = ly.top_cell().dbbox()
    return b.width(), b.height(), b.width() * b.height()


# ----------------------------------------------------------------------------- deep-n-well junctions
def dnw_junctions(gds: Path) -> dict:
    """Area (um2) and perimeter (um) of the deep n-well, from the GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    reg = kdb.Region(t.begin_shapes_rec(ly.layer(*LAYERS["dnwell"]))).merged()
    return {"area": reg.area() / 1e6, "perim": reg.perimeter() / 1e3}


def save_png(gds: Path, png: Path, width: int = 900, height: int = 600) -> Path:
    """Datasheet picture of the layout (kit layer colours)."""
    import os
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(str(gds), True)
    from somni.corners import pdk_root
    lv.load_layer_props(str(pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    lv.max_hier()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.zoom_fit()
    lv.save_image(str(png), width, height)
    return png


if __name__ == "__main__":
    import sys
    from somni import BUILD
    bt = build(BUILD / "vref" / "layout")
    w, h, a = area_um2(bt)
    print(f"{bt.gds}: {w:.2f} x {h:.2f} um = {a:.0f} um2; dnwell {dnw_junctions(bt.gds)}")
    if "--png" in sys.argv:
        print(save_png(bt.gds, Path(__file__).resolve().parent / "layout.png"))
    for row in reversed(mh_map()):
        print(" ".join(f"{c:>2}" for c in row))
    sys.exit(0)
