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

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .routing import Box, Drawer, snap, um
from .rules import GRID_NM, LAYERS, area_nm2, r

GRID_STEP_M4 = 5 * GRID_NM   # track widening beyond m4.1 (keeps tracks off the minimum)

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
        dummies: bool = False, tap: bool = True, name: str | None = None,
        dummy_tie: bool = False, island: int | None = None) -> Prim:
    """Multi-finger MOSFET.

    kind: nfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt.  w, l in um (w per finger).
    nf*m fingers share source/drain diffusion; even S/D columns are source, odd drain.
    dummies: a floating dummy poly line at each end of the row (same L).
    dummy_tie: join the dummy lines to the gate strap (they then sit at the gate potential,
    not a floating node a DC simulation of the extracted netlist cannot solve).
    tap: draw a body tap strap (p-tap for nMOS, n-tap in the n-well for pMOS) with pin B;
    without it the body is left to the enclosing cell (B is still a subckt pin).
    island: fingers per diffusion island (default: all nf*m in one).  Islands are difftap.3
    apart, each with its own end columns (column parity S, D, S, ... restarts per island), under
    one gate strap, source bus and drain bus.  Why: sky130A.lydrc licon.12 flags a gate's
    diffusion wider than 5.7 um in both directions, so a row of wide fingers (W > 5.7 um) must
    be cut into islands shorter than 5.7 um along x.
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
    isl = island or nft
    gx, sdx, is_d, x0 = [], [], [], 0     # gate x0; S/D column centres and which are drains
    for k in range(0, nft, isl):
        g0 = [x0 + sd_end + i * pitch for i in range(min(isl, nft - k))]
        gx += g0
        sdx += [x0 + sd_end - g2c - lic // 2] + [g + L + g2c + lic // 2 for g in g0]
        is_d += [j % 2 == 1 for j in range(len(g0) + 1)]
        x1 = g0[-1] + L + sd_end
        d.rect("diff", Box(x0, 0, x1, W))
        x0 = snap(x1 + r("difftap.3"), up=True)
    dx1 = x1
    diff = Box(0, 0, dx1, W)        # the row's extent (implants, wells, dummies)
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
    for i in (i for i in range(len(sd_m1)) if is_d[i]):
        b = sd_m1[i]
        sd_m1[i] = Box(b.x0, min(b.y0, vyy0 - r("via.5a")), b.x1, max(b.y1, vyy0 + vs + r("via.5a")))
    # source bus (met1) below the device, source straps run down to it
    d_bot = min(b.y0 for i, b in enumerate(sd_m1) if is_d[i])
    sbus = Box(sd_m1[0].x0, d_bot - r("m1.2") - m1w, sd_m1[-1].x1, d_bot - r("m1.2"))
    d.rect("met1", sbus)
    for i, b in enumerate(sd_m1):
        if not is_d[i]:
            b = Box(b.x0, sbus.y0, b.x1, b.y1)
        d.rect("met1", b)
    dvias = []
    for i in (i for i in range(len(sdx)) if is_d[i]):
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
            if dummy_tie:   # dummy joined to the gate strap: no floating poly node
                bb.append(d.rect("poly", Box(x, -r("poly.8"), x + L, strap_y1)))
                d.rect("poly", Box(min(x, strap.x0), strap_y0, max(x + L, strap.x1), strap_y1))
            else:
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
                dict(kind=kind, w=w, l=l, nf=nf, m=m, dummies=dummies, tap=tap, dummy_tie=dummy_tie,
                     island=island, gates=gx))


def island_fingers(l: float, step: int = 1) -> int:
    """Most fingers (a multiple of ``step``) of gate length ``l`` um that one diffusion island of
    :func:`mos` holds while shorter than licon.12 (5.7 um) along x."""
    lic, g2c = r("licon.1"), r("licon.11")
    sd_in, sd_end = 2 * g2c + lic, r("licon.5c") + lic + g2c
    k = step
    while 2 * sd_end + (k + step) * um(l) + (k + step - 1) * sd_in < r("licon.12"):
        k += step
    return k


# --------------------------------------------------------------------------- MiM
# Widest met4 of a MiM top plate (nm): under the 3 um of the wide-metal rule m4.5ab, whose
# sky130A.lydrc form (met4 opened by 1.5 um) flags every narrow met4 joined to a wider-than-3-um
# plate as a zero-distance spacing error; a top plate drawn as a ladder of strips and two spines, no
# piece wider than this, has no such part (docs/layout_flow.md).
M4_PLATE_MAX = 2900


def _mim_unit(d: Drawer, x0: int, y0: int, W: int, L: int) -> tuple[Box, Box]:
    """capm plate at (x0, y0) with via3 columns and its met4 top plate (no met3): vertical met4
    strips of at most M4_PLATE_MAX, each over a group of via3 columns (one column left out between
    strips for met4 spacing), joined by a spine over the top and one over the bottom via row.
    Returns (capm box, bounding box of the met4)."""
    cap = d.rect("capm", Box(x0, y0, x0 + W, y0 + L))
    e, enc = r("capm.4"), r("m4.3")
    s, sp = r("via3.1"), r("via3.2")
    inner = cap.grow(-e)
    pitch = s + sp
    ncol = (inner.w - s) // pitch + 1 if inner.w >= s else 0
    nrow = (inner.h - s) // pitch + 1 if inner.h >= s else 0
    assert ncol > 0 and nrow > 0, "MiM plate too small for one via3"
    per = max(1, (M4_PLATE_MAX - 2 * enc + sp) // pitch)          # via columns per strip
    cols = [c for c in range(ncol) if (c % (per + 1)) != per or ncol <= per]
    ox = snap(inner.x0 + (inner.w - (ncol - 1) * pitch - s) / 2)
    oy = snap(inner.y0 + (inner.h - (nrow - 1) * pitch - s) / 2)
    ox, oy = max(ox, inner.x0), max(oy, inner.y0)
    for c in cols:
        for j in range(nrow):
            d.rect("via3", Box(ox + c * pitch, oy + j * pitch, ox + c * pitch + s, oy + j * pitch + s))
    y_lo, y_hi = oy - enc, oy + (nrow - 1) * pitch + s + enc
    strips, run = [], []
    for c in range(ncol + 1):
        if c < ncol and c in cols:
            run.append(c)
        elif run:
            strips.append(Box(ox + run[0] * pitch - enc, y_lo, ox + run[-1] * pitch + s + enc, y_hi))
            run = []
    for b in strips:
        d.rect("met4", b)
    x_lo, x_hi = strips[0].x0, strips[-1].x1
    if len(strips) > 1:            # the spines: one via row high, across the strips
        d.rect("met4", Box(x_lo, y_lo, x_hi, y_lo + s + 2 * enc))
        d.rect("met4", Box(x_lo, y_hi - s - 2 * enc, x_hi, y_hi))
    return cap, Box(x_lo, y_lo, x_hi, y_hi)


def _mim_line(name: str, top: str, bot: str, W: int, L: int) -> str:
    return f"{name} {top} {bot} sky130_fd_pr__cap_mim_m3_1 W={_fmt(W / 1000)} L={_fmt(L / 1000)}"


def mim(layout: kdb.Layout, w: float, l: float, name: str | None = None) -> Prim:
    """cap_mim_m3_1 of w x l um (capm plate).  Top plate: capm -> via3 array -> met4 (pin TOP).
    Bottom plate: met3 enclosing capm by capm.3, extended below the plate into an access
    strip carrying pin BOT (met3)."""
    W, L = um(w), um(l)
    if min(W, L) < r("capm.1"):
        raise ValueError("MiM plate below capm.1")
    name = _unique(layout, name or f"mim_w{w:g}_l{l:g}".replace(".", "p"))
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    cap, m4all = _mim_unit(d, 0, 0, W, L)
    m4 = Box(m4all.x0, m4all.y1 - r("via3.1") - 2 * r("m4.3"), m4all.x1, m4all.y1)     # the top spine
    e3 = r("capm.3")
    strip = 2 * r("m3.1")
    m3 = d.rect("met3", Box(-e3, -e3 - strip, W + e3, L + e3))
    botpin = Box(m3.x0, m3.y0, m3.x1, m3.y0 + strip)
    d.pin("met4", m4, "TOP")
    d.pin("met3", botpin, "BOT")
    spice = f".subckt {name} TOP BOT\n{_mim_line('XC0', 'TOP', 'BOT', W, L)}\n.ends\n"
    return Prim(cell, name, {"TOP": ("met4", m4), "BOT": ("met3", botpin)}, spice, m3,
                dict(w=w, l=l, m4=m4all))


def centroids(grid: list[list[str]]) -> dict[str, tuple[float, float]]:
    """Centroid (column, row) of each group of an assignment grid ('.' = dummy, not a group)."""
    acc: dict[str, list[float]] = {}
    for j, row in enumerate(grid):
        for i, g in enumerate(row):
            if g != ".":
                a = acc.setdefault(g, [0.0, 0.0, 0])
                a[0] += i
                a[1] += j
                a[2] += 1
    return {g: (a[0] / a[2], a[1] / a[2]) for g, a in acc.items()}


def centroid_spread(grid: list[list[str]]) -> float:
    """Largest distance between two groups' centroids, in unit pitches (0 for one group)."""
    cs = list(centroids(grid).values())
    return max((math.dist(a, b) for a in cs for b in cs), default=0.0)


def _by_distance(rows: int, cols: int) -> list[tuple[int, int]]:
    """Grid cells (column, row), nearest the grid centre first."""
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    return sorted(((i, j) for j in range(rows) for i in range(cols)),
                  key=lambda p: ((p[0] - cx) ** 2 + (p[1] - cy) ** 2, p[1], p[0]))


def _pairs_assignment(counts: dict[str, int], rows: int, cols: int) -> list[list[str]] | None:
    """Point-symmetric pairs, nearest the centre first, each to the group with the largest remaining
    share; the centre cell (odd grids) goes to the group of odd count, else stays a dummy.  None
    when the counts do not fit that pattern (two odd groups, or an odd group and no centre cell)."""
    grid = [["." for _ in range(cols)] for _ in range(rows)]
    pos = _by_distance(rows, cols)
    left = dict(counts)
    done = set()
    for (i, j) in pos:
        if (i, j) in done:
            continue
        mate = (cols - 1 - i, rows - 1 - j)
        done |= {(i, j), mate}
        if mate == (i, j):
            odd = [g for g in left if left[g] % 2 == 1]
            if odd:
                grid[j][i] = odd[0]
                left[odd[0]] -= 1
            continue
        cands = [g for g in left if left[g] >= 2]
        if not cands:
            continue
        g = max(cands, key=lambda g: (left[g] / counts[g], left[g]))
        grid[j][i] = grid[mate[1]][mate[0]] = g
        left[g] -= 2
    return grid if all(v == 0 for v in left.values()) else None


def _search_assignment(counts: dict[str, int], rows: int, cols: int) -> list[list[str]] | None:
    """Two groups: every placement on a small grid (<= 16 cells), kept if both centroids coincide;
    of those, the nearest the grid centre, then the one with the most A-B neighbours (interleaved)."""
    import itertools
    (ga, na), (gb, nb) = counts.items()
    cells = [(i, j) for j in range(rows) for i in range(cols)]
    if len(cells) > 16:
        return None
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    best = None
    for a in itertools.combinations(range(len(cells)), na):
        sa = (sum(cells[k][0] for k in a), sum(cells[k][1] for k in a))
        rest = [k for k in range(len(cells)) if k not in a]
        for b in itertools.combinations(rest, nb):
            sb = (sum(cells[k][0] for k in b), sum(cells[k][1] for k in b))
            if sa[0] * nb != sb[0] * na or sa[1] * nb != sb[1] * na:
                continue
            off = math.dist((sa[0] / na, sa[1] / na), (cx, cy))
            pa, pb = {cells[k] for k in a}, {cells[k] for k in b}
            mix = sum(1 for (i, j) in pa for d in ((1, 0), (-1, 0), (0, 1), (0, -1)) if (i + d[0], j + d[1]) in pb)
            key = (round(off, 9), -mix)
            if best is None or key < best[0]:
                best = (key, pa, pb)
    if best is None:
        return None
    _, pa, pb = best
    return [[ga if (i, j) in pa else gb if (i, j) in pb else "." for i in range(cols)] for j in range(rows)]


def _fill_nearest(counts: dict[str, int], rows: int, cols: int) -> list[list[str]]:
    """Positions nearest the centre first, each to the group with the largest remaining share."""
    grid = [["." for _ in range(cols)] for _ in range(rows)]
    left = dict(counts)
    for (i, j) in _by_distance(rows, cols):
        rem = [g for g in left if left[g] > 0]
        if rem:
            g = max(rem, key=lambda g: left[g] / counts[g])
            grid[j][i] = g
            left[g] -= 1
    return grid


def common_centroid(counts: dict[str, int], rows: int | None = None, cols: int | None = None,
                    dummy_ring: bool = True) -> list[list[str]]:
    """Assign unit capacitors to groups on a grid so that the groups' centroids coincide: point-
    symmetric pairs when the counts allow (at most one odd group, on the centre cell), else, for
    two groups (e.g. 5 + 5), a search of small grids for placements with equal centroids (dummy
    cells inside the grid where needed).  The smallest grid that gives equal centroids is used.
    '.' marks a dummy.  With dummy_ring a ring of dummies surrounds the active grid."""
    n = sum(counts.values())
    if rows is not None or cols is not None:
        cols = cols or -(-n // rows)
        rows = rows or -(-n // cols)
        shapes = [(rows, cols)]
    else:
        side = math.ceil(math.sqrt(n))
        shapes = sorted({(r_, c_) for c_ in range(1, n + 3) for r_ in range(1, n + 3)
                         if n <= r_ * c_ <= n + max(2, n // 2) and max(r_, c_) <= side + 1},
                        key=lambda s: (max(s), s[0] * s[1], -s[1]))
    grid = None
    for r_, c_ in shapes:
        g = _pairs_assignment(counts, r_, c_)
        if g is None and len(counts) == 2:
            g = _search_assignment(counts, r_, c_)
        if g is not None and centroid_spread(g) < 1e-9:
            grid = g
            break
    if grid is None:        # e.g. 1 + 1: two single units never share a centroid; nearest pattern
        side = math.ceil(math.sqrt(n))
        grid = _fill_nearest(counts, -(-n // side), side)
    if dummy_ring:
        cols = len(grid[0])
        grid = [["."] * (cols + 2)] + [["."] + row + ["."] for row in grid] + [["."] * (cols + 2)]
    return grid


def mim_array(layout: kdb.Layout, counts: dict[str, int], w: float, l: float,
              dummy_ring: bool = True, assignment: list[list[str]] | None = None,
              gap: float | None = None, name: str | None = None) -> Prim:
    """Ratioed MiM capacitors from w x l unit caps on a common met3 bottom plate (pin BOT): one
    strip per row joined at the right end of each row gap (the top-plate tracks run in the gaps;
    units under 2.7 um on one plate).

    counts: units per group, at most two groups (e.g. {"A": 4, "B": 8}); each group's
    top plates join on met4: the first group's per-row track runs above each row and
    leaves to a bus on the left (pin = group name), the second group's below each row to a
    bus on the right.  Dummy units ('.') have their top plate tied to the bottom plate
    through a via3 in the column gap.  assignment: explicit grid (row 0 = bottom), else
    :func:`common_centroid`.  gap: plate spacing in um (default capm.2a).
    """
    groups = list(counts)
    if not 1 <= len(groups) <= 2:
        raise ValueError("mim_array routes one or two groups")
    grid = assignment or common_centroid(counts, dummy_ring=dummy_ring)
    W, L = um(w), um(l)
    G = um(gap) if gap is not None else r("capm.2a")
    name = _unique(layout, name or ("mimarr_" + "_".join(f"{g}{counts[g]}" for g in groups)
                                    + f"_w{w:g}_l{l:g}").replace(".", "p"))
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    rows, cols = len(grid), len(grid[0])
    m4s = r("m4.5ab")            # plates are wider than 3 um: wide-metal spacing
    trk = r("m4.1") + 2 * GRID_STEP_M4
    # inset of the met4 plate inside the capm edge (via array centring), measured on a unit
    probe = Drawer(layout, layout.create_cell("_probe"))
    _, pm4 = _mim_unit(probe, 0, 0, W, L)
    inset_lo, inset_hi = pm4.y0, L - pm4.y1
    layout.delete_cell(probe.cell.cell_index())
    # row gap holds: [row r plates] A-track(row r) , B-track(row r+1) [row r+1 plates]
    rowgap = max(r("capm.2a"), -inset_hi - inset_lo + 3 * m4s + 2 * trk)
    # bottom plate split into row strips (below) where a strip is wide metal (m3.3ab: a narrow strip
    # joined to a wide bridge is a zero-distance pair); the strips are then separate plates to capm.2b
    e3 = r("capm.3")
    split = L + 2 * e3 > 3000 + r("m3.1")
    if split:
        rowgap = max(rowgap, r("capm.2b") + 2 * e3)
    rowgap = snap(rowgap, up=True)
    px, py = W + G, L + rowgap
    # first row's B track is below row 0 / last row's A track above the last row
    tracks = {}
    plates = {}
    units_by_group: dict[str, int] = {g: 0 for g in groups}
    lines = []
    k = 0
    ndum = 0
    for j in range(rows):
        for i in range(cols):
            x0, y0 = i * px, j * py
            cap, m4 = _mim_unit(d, x0, y0, W, L)
            plates[(i, j)] = (cap, m4)
            g = grid[j][i]
            if g == ".":
                # tie top plate to the bottom plate: met4 tab into the gap, via3 onto met3
                side = 1 if i < cols - 1 or cols == 1 else -1
                vs = r("via3.1")
                vx0 = cap.x1 + r("capm.5") if side > 0 else cap.x0 - r("capm.5") - vs
                # tabs entering the same gap from both sides sit at different heights
                tabh = vs + 2 * r("m4.3")
                off = snap((tabh + r("m4.5ab")) / 2, up=True) * side   # tabs hang on >3 um plates: wide-metal spacing
                vy0 = snap(cap.cy + off - vs // 2)
                if not (m4.y0 <= vy0 - r("m4.3") and vy0 + vs + r("m4.3") <= m4.y1):
                    raise ValueError("unit plate too short for the dummy tie tab; use l >= 2 um")
                via = d.rect("via3", Box(vx0, vy0, vx0 + vs, vy0 + vs))
                tab = Box(min(m4.x1 - 2 * GRID_NM, via.x0 - r("m4.3")) if side > 0 else via.x0 - r("m4.3"),
                          via.y0 - r("m4.3"),
                          via.x1 + r("m4.3") if side > 0 else max(m4.x0 + 2 * GRID_NM, via.x1 + r("m4.3")),
                          via.y1 + r("m4.3"))
                tab = Box(snap(tab.x0), tab.y0, snap(tab.x1, up=True), tab.y1)
                d.metal("met4", tab)
                lines.append(_mim_line(f"XD{ndum}", "BOT", "BOT", W, L))
                ndum += 1
            else:
                if g not in units_by_group:
                    raise ValueError(f"assignment uses unknown group {g}")
                units_by_group[g] += 1
                lines.append(_mim_line(f"XC{k}", g, "BOT", W, L))
                k += 1
    for g in groups:
        if units_by_group[g] != counts[g]:
            raise ValueError(f"assignment has {units_by_group[g]} units of {g}, counts say {counts[g]}")
    # tracks and stubs
    x_lo = -snap(G / 2, up=True) - m4s - trk          # left bus (group 0) x0
    x_hi = (cols - 1) * px + W + snap(G / 2, up=True) + m4s   # right bus x0 (group 1)
    xa_bus = Box(x_lo, 0, x_lo + trk, 0)
    xb_bus = Box(x_hi, 0, x_hi + trk, 0)
    ys = {g: [] for g in groups}
    for j in range(rows):
        y0 = j * py
        m4_top = y0 + L - inset_hi
        m4_bot = y0 + inset_lo
        ta = Box(xa_bus.x0, m4_top + m4s, (cols - 1) * px + W, m4_top + m4s + trk)
        tb = Box(0, m4_bot - m4s - trk, xb_bus.x1, m4_bot - m4s)
        for gi, (g, t) in enumerate(zip(groups, (ta, tb))):
            members = [i for i in range(cols) if grid[j][i] == g]
            if not members:
                continue
            d.rect("met4", t)
            ys[g].append(t)
            for i in members:
                cap, m4 = plates[(i, j)]
                sw = snap(min(m4.w, M4_PLATE_MAX, max(r("m4.1"), m4.w // 3)))
                sx0 = snap(m4.cx - sw // 2)
                if gi == 0:
                    d.rect("met4", Box(sx0, m4.y1 - 2 * GRID_NM, sx0 + sw, t.y0 + 2 * GRID_NM))
                else:
                    d.rect("met4", Box(sx0, t.y1 - 2 * GRID_NM, sx0 + sw, m4.y0 + 2 * GRID_NM))
    pins = {}
    for gi, g in enumerate(groups):
        if not ys[g]:
            continue
        bx = xa_bus if gi == 0 else xb_bus
        bus = d.rect("met4", Box(bx.x0, min(t.y0 for t in ys[g]), bx.x1, max(t.y1 for t in ys[g])))
        d.pin("met4", bus, g)
        pins[g] = ("met4", bus)
    strip = 2 * r("m3.1")
    # BOT reached from met4: a via3 on the bottom plate above every met4 of the array, so that no
    # narrow met3 joins the plate (wider than 3 um: m3.3ab, as m4.5ab for the top plates)
    m4top = cell.bbox_per_layer(layout.layer(*LAYERS["met4"])).top
    captop = cell.bbox_per_layer(layout.layer(*LAYERS["capm"])).top
    vs = r("via3.1")
    vy0 = max(m4top + r("m4.2") + r("m4.3"), captop + r("capm.5"))
    vx0 = snap(((cols - 1) * px + W) / 2 - vs / 2)
    d.rect("via3", Box(vx0, vy0, vx0 + vs, vy0 + vs))
    side = 2 * snap(max(vs + 2 * r("m4.3"), area_nm2("m4.4a") ** 0.5 + GRID_NM) / 2, up=True)
    botv = d.rect("met4", Box(vx0 + vs // 2 - side // 2, vy0 - r("m4.3"), vx0 + vs // 2 - side // 2 + side,
                              vy0 - r("m4.3") + side))       # grows up and out: met4 min area (m4.4a)
    # the bottom plate: one met3 strip per row joined by a bridge at the right end of each row gap,
    # so the met4 tracks in the gaps do not run over it (on one common plate they coupled Ci1's top
    # net to its bottom by 32 fF beside 2.4 pF).  The bridge is wider than 3 um (m3.3ab) and crosses
    # under the tracks over its width only.  Strips narrower than 3 um: one common plate.
    xr = (cols - 1) * px + W + e3
    y_hi = max((rows - 1) * py + L + e3, vy0 + vs + r("via3.5"))
    if split:
        bw = snap(3000 + r("m3.1"), up=True)            # bridge: 3 um + one met3 width
        for j in range(rows):
            y0 = j * py
            m3 = d.rect("met3", Box(-e3, -e3 - strip if j == 0 else y0 - e3, xr,
                                    y_hi if j == rows - 1 else y0 + L + e3))
            m3_0 = m3 if j == 0 else m3_0
            if j < rows - 1:
                d.rect("met3", Box(xr - bw, y0 + L + e3 - 2 * GRID_NM, xr, y0 + py - e3 + 2 * GRID_NM))
    else:
        m3_0 = d.rect("met3", Box(-e3, -e3 - strip, xr, y_hi))
    botpin = Box(m3_0.x0, m3_0.y0, m3_0.x1, m3_0.y0 + strip)
    d.pin("met3", botpin, "BOT")
    pins["BOT"] = ("met3", botpin)
    spice = f".subckt {name} {' '.join(pins)}\n" + "\n".join(lines) + "\n.ends\n"
    bb = cell.bbox()
    return Prim(cell, name, pins, spice, Box(bb.left, bb.bottom, bb.right, bb.top),
                dict(counts=counts, w=w, l=l, grid=grid, bot_via=botv))


# --------------------------------------------------------------------------- guard rings
def _ring_rects(b: Box, wd: int) -> list[Box]:
    """Four rectangles of width wd whose outer edge is box b (bottom, top, left, right)."""
    return [Box(b.x0, b.y0, b.x1, b.y0 + wd), Box(b.x0, b.y1 - wd, b.x1, b.y1),
            Box(b.x0, b.y0 + wd, b.x0 + wd, b.y1 - wd), Box(b.x1 - wd, b.y0 + wd, b.x1, b.y1 - wd)]


def _tap_ring(d: Drawer, inner: Box, ptype: bool) -> tuple[Box, Box]:
    """Contacted tap ring whose tap inner edge is ``inner``.  Returns (tap outer box,
    met1 ring outer box)."""
    tw = r("tap.ring")
    outer = inner.grow(tw)
    for b in _ring_rects(outer, tw):
        d.rect("tap", b)
    e = r("sdm.enc")
    imp = "psdm" if ptype else "nsdm"
    for b in _ring_rects(outer.grow(e), tw + 2 * e):
        d.rect(imp, b)
    lic = r("licon.1")
    c = (tw - lic) // 2          # licon offset from the outer tap edge (centred in the ring)
    cc = outer.grow(-c)           # box through the licon outer edges
    # contacts: bottom/top full length, left/right between the corner contacts
    # li/met1 rings are centred on the contacts
    li_w = lic + 2 * r("li.5")
    m1_w = lic + 2 * r("m1.4")
    for b in _ring_rects(cc, lic):
        reg = b
        if b.h > b.w:   # vertical side: keep clear of the corner contacts
            reg = Box(b.x0, b.y0 + r("licon.2"), b.x1, b.y1 - r("licon.2"))
        d.cut_array("licon1", reg)
        # horizontal sides: the end mcons need met1 enclosure m1.5 along the side (the ring
        # met1 is only m1.4 beyond the contact row); cut_array centres, so this only
        # changes rings whose end mcon came within m1.5 of the corner (a met1.5 error)
        ex = 0 if b.h > b.w else r("m1.5") - r("m1.4")
        d.cut_array("mcon", Box(reg.x0 + ex, reg.y0 + (r("ct.2") if b.h > b.w else 0), reg.x1 - ex,
                                reg.y1 - (r("ct.2") if b.h > b.w else 0)))
    for b in _ring_rects(cc.grow(r("li.5")), li_w):
        d.rect("li1", b)
    m1o = cc.grow(r("m1.4"))
    for b in _ring_rects(m1o, m1_w):
        d.rect("met1", b)
    return outer, m1o


def _place(layout: kdb.Layout, cell: kdb.Cell, content: Prim, dx: int, dy: int) -> None:
    """Copy content's shapes flat into cell, shifted by (dx, dy) (labels become ports)."""
    cell.insert(kdb.CellInstArray(content.cell.cell_index(), kdb.Trans(dx, dy)))
    cell.flatten(1, False)


def _rename_body(spice: str, old_name: str, new_name: str, body_net: str, pins: list[str]) -> tuple[str, list[str]]:
    lines = spice.strip().splitlines()
    body = []
    for ln in lines[1:-1]:
        t = ln.split()
        if t[0].startswith("XM"):
            t[4] = body_net
        body.append(" ".join(t))
    return "\n".join(body), pins


def guard_ring(layout: kdb.Layout, kind: str, inner_w: float = 2.0, inner_h: float = 2.0,
               content: Prim | None = None, name: str | None = None) -> Prim:
    """Tap guard ring.

    kind "p": p-tap ring (psdm) -- pin B (the substrate / body of nMOS inside);
    kind "n": n-tap ring in an n-well ring (nwell.1 wide at least) -- pin NW.
    The ring's tap inner edge surrounds an inner_w x inner_h um clear area, or, with
    ``content`` (a MOS Prim drawn with tap=False), the content's bbox plus clearances; the
    content is copied flat into the ring cell and its body terminal becomes the ring net.
    """
    ptype = kind == "p"
    if kind not in ("p", "n"):
        raise ValueError("kind is 'p' or 'n'")
    pin = "B" if ptype else "NW"
    clear = r("difftap.3") + r("sdm.enc")    # content diff to ring tap, with room for implants
    if content is not None:
        cb = content.bbox
        ib = cb.grow(clear)
        W, H = ib.w, ib.h
    else:
        W, H = um(inner_w), um(inner_h)
    base = name or (f"{kind}ring_w{W / 1000:g}_h{H / 1000:g}" if content is None
                    else f"{kind}ring_{content.name}").replace(".", "p")
    name = _unique(layout, base)
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    inner = Box(0, 0, W, H)
    outer, m1o = _tap_ring(d, inner, ptype)
    if not ptype:
        e = r("difftap.10")
        nw_out = outer.grow(e)
        nw_w = max(r("nwell.1"), r("tap.ring") + 2 * e)
        if content is not None:      # pMOS body: one n-well under ring and content
            d.rect("nwell", nw_out)
        else:
            for b in _ring_rects(nw_out, nw_w):
                d.rect("nwell", b)
    ring_pin = Box(m1o.x0, m1o.y0, m1o.x1, m1o.y0 + r("licon.1") + 2 * r("m1.4"))
    d.pin("met1", ring_pin, pin)
    pins = {pin: ("met1", ring_pin)}
    lines = []
    if content is not None:
        dx, dy = clear - content.bbox.x0, clear - content.bbox.y0
        _place(layout, cell, content, dx, dy)
        for p, (mt, b) in content.pins.items():
            if p != "B" and mt:
                pins[p] = (mt, Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy))
        body, _ = _rename_body(content.spice, content.name, name, pin, [])
        lines.append(body)
    spice = f".subckt {name} {' '.join(pins)}\n" + ("\n".join(lines) + "\n" if lines else "") + ".ends\n"
    bb = cell.bbox()
    return Prim(cell, name, pins, spice, Box(bb.left, bb.bottom, bb.right, bb.top),
                dict(kind=kind, content=content.name if content else None))


def dnw_pwell(layout: kdb.Layout, inner_w: float = 2.0, inner_h: float = 2.0,
              content: Prim | None = None, name: str | None = None) -> Prim:
    """Deep-n-well isolated p-well for an nMOS whose body is not ground.

    From inside out: the content (an nMOS drawn with tap=False) or an inner_w x inner_h um
    clear area; a p-tap ring (pin PW, the isolated p-well = nMOS body); the n-well ring
    (overlapping the dnwell edge by nwell.5a_in inside and nwell.5a_out outside) with an
    n-tap ring (pin NW, biases n-well and deep n-well); dnwell under all of it.
    """
    clear = r("difftap.3") + r("sdm.enc")
    if content is not None:
        W, H = content.bbox.w + 2 * clear, content.bbox.h + 2 * clear
    else:
        W, H = um(inner_w), um(inner_h)
    name = _unique(layout, (name or (f"dnw_w{W / 1000:g}_h{H / 1000:g}" if content is None
                                      else f"dnw_{content.name}")).replace(".", "p"))
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)
    inner = Box(0, 0, W, H)
    pouter, pm1 = _tap_ring(d, inner, True)
    # n-well ring: inner edge at ptap-to-nwell spacing (implant included) from the p-tap ring
    nw_in = pouter.grow(max(r("difftap.11"), r("sdm.enc")))
    nw_w = max(r("nwell.5a_in") + r("nwell.5a_out"), r("tap.ring") + 2 * r("difftap.10"))
    nw_out = nw_in.grow(nw_w)
    for b in _ring_rects(nw_out, nw_w):
        d.rect("nwell", b)
    dnw = nw_in.grow(r("nwell.5a_in"))
    if min(dnw.w, dnw.h) < r("dnwell.2"):
        dnw = dnw.grow(snap((r("dnwell.2") - min(dnw.w, dnw.h)) / 2, up=True))
    d.rect("dnwell", dnw)
    # n-tap ring centred in the n-well ring
    ninner = nw_in.grow(snap((nw_w - r("tap.ring")) / 2))
    nouter, nm1 = _tap_ring(d, ninner, False)
    pw_pin = Box(pm1.x0, pm1.y0, pm1.x1, pm1.y0 + r("licon.1") + 2 * r("m1.4"))
    nw_pin = Box(nm1.x0, nm1.y0, nm1.x1, nm1.y0 + r("licon.1") + 2 * r("m1.4"))
    d.pin("met1", pw_pin, "PW")
    d.pin("met1", nw_pin, "NW")
    pins = {"PW": ("met1", pw_pin), "NW": ("met1", nw_pin)}
    lines = []
    if content is not None:
        dx, dy = clear - content.bbox.x0, clear - content.bbox.y0
        _place(layout, cell, content, dx, dy)
        for p, (mt, b) in content.pins.items():
            if p != "B" and mt:
                pins[p] = (mt, Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy))
        body, _ = _rename_body(content.spice, content.name, name, "PW", [])
        lines.append(body)
    spice = f".subckt {name} {' '.join(pins)}\n" + ("\n".join(lines) + "\n" if lines else "") + ".ends\n"
    bb = cell.bbox()
    return Prim(cell, name, pins, spice, Box(bb.left, bb.bottom, bb.right, bb.top),
                dict(content=content.name if content else None))


# --------------------------------------------------------------------------- assembly
def subckt_header(spice: str) -> tuple[str, list[str]]:
    """(name, pins) of the first .subckt line of a SPICE text."""
    for ln in spice.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            return t[1], [x for x in t[2:] if "=" not in x]
    raise ValueError("no .subckt")


def assemble(layout: kdb.Layout, name: str, prims: list[Prim], gap: float = 3.0,
             prefixes: list[str] | None = None, join: dict[str, str] | None = None
             ) -> tuple[kdb.Cell, str]:
    """Place primitives in a row in a new top cell, bring every pin up as a top-level port
    named ``<prefix>_<pin>`` (a pin shape + label drawn in the top cell over the sub-cell's
    pin), and return (top cell, hierarchical reference SPICE: the primitives' subckts plus
    the top subckt instantiating them).  ``join`` renames ports (e.g. every substrate
    tap {"P0_B": "VSUB", "P1_B": "VSUB"}): nets the layout connects anyway, such as nMOS
    bodies through the p-substrate, must share one name."""
    join = join or {}
    top = layout.create_cell(name)
    d = Drawer(layout, top)
    prefixes = prefixes or [f"P{i}" for i in range(len(prims))]
    x = 0
    ports: list[str] = []
    inst: list[str] = []
    subckts: list[str] = []
    G = um(gap)
    for pfx, p in zip(prefixes, prims):
        dx, dy = x - p.bbox.x0, -p.bbox.y0
        top.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(dx, dy)))
        x += p.bbox.w + G
        sname, spins = subckt_header(p.spice)
        nets = []
        for pin in spins:
            metal, b = p.pins.get(pin, ("", None))
            if not metal:
                raise ValueError(f"{p.name}: pin {pin} has no shape; cannot bring it up")
            nb = Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy)
            d.rect(metal, nb)
            net = join.get(f"{pfx}_{pin}", f"{pfx}_{pin}")
            d.pin(metal, nb, net)
            nets.append(net)
        ports += [n for n in nets if n not in ports]
        inst.append(f"X{pfx} {' '.join(nets)} {sname}")
        subckts.append(p.spice.strip())
    spice = "\n".join(subckts) + f"\n.subckt {name} {' '.join(ports)}\n" + "\n".join(inst) + "\n.ends\n"
    return top, spice
