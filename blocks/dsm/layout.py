"""Layout of the whole modulator (issue 7), generated from the xschem LVS netlist with the
project's primitives.

Netlist-driven: ``blocks.dsm.circuit`` netlists dsm.sch (LVS form) into build/dsm/netlist/;
:func:`devices` flattens the block's own subckts (dsm_boost, dsm_comp, dsm_int1inv,
dsm_int2inv: internal nets get the instance name as prefix, e.g. ``Bp1_G``) and keeps every
cell-set instance (somni_inv_x1, somni_nand2_x1, somni_nor2_x1, somni_dff_x1) as an instance of
the cell layout from blocks/cells/layout.py, so LVS matches hierarchically through the cells.
netgen flattens the reference's dsm_* subckts (unmatched in the layout) itself.

Drawing:
  * MOS: :func:`somni.layout.primitives.mos` with its own body tap (nMOS p-tap, pMOS n-tap in its
    own n-well, so every pMOS body net - vdda, vddd, the boosters' G nodes - is separate).  W above
    ``WMAX`` is folded into fingers whose widths sum exactly to the schematic W (two primitives
    when the equal split is off the 5 nm grid).
  * MiM: :func:`mim_array` per (bottom net, unit size) with at most two top nets (common centroid,
    e.g. Cs1A/Cs1B) and a ring of dummy units whose plates are tied to the bottom plate.
  * Cells: instances of ``blocks.cells.layout.draw`` cells, 2.2 um apart (separate n-wells: the
    integrator trim inverters are on vdda, the rest on vddd).
Floorplan: slots (one device, array or cell) packed left to right into rows of at most
``ROW_W``; above each row a routing channel of horizontal met2 tracks (left-edge packed); every
terminal reaches its net's track by a vertical met3 stub from a via stack on the terminal
(MOS: D on the met2 bus, G/S/B on their met1 bands extended into a pin field right of the device;
cells: on the pin's met1 track where the via pad clears the other nets; MiM: BOT from the met3
plate, TOP by a via3 on the met4 bus extended above the array).  A net in more than one channel
gets a vertical met3 trunk in the zone left or right of the rows.  Ports are met2 pin shapes on a
track of the net; internal nets carry a met2 label (the benches probe e.g. ``x1.p1``).

LVS reference: the xschem LVS netlist plus one shorted MiM line per dummy unit (layout-only
devices, both plates on the array's bottom-plate net; ``dummies=False`` draws no dummies and adds
none).
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from somni import BUILD
from somni.layout import Built
from somni.layout.primitives import common_centroid, mim_array, mos
from somni.layout.routing import Box, Drawer, snap, um
from somni.layout.rules import GRID_NM, LAYERS, r

TOP = "dsm"
HERE = Path(__file__).resolve().parent
CELL_SET = ("somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1", "somni_dff_x1")
OWN = ("dsm_boost", "dsm_comp", "dsm_int1inv", "dsm_int2inv")

# ----------------------------------------------------------------------------- geometry (nm)
# cut sizes / enclosures by rule name; pitches are the rule sums (design margins named)
V1 = r("via.1a")
V2 = r("via2.1a")
V3 = r("via3.1")
M1PX = V1 + 2 * r("via.5a")                   # met1 pad along x (adjacent-edge enclosure)
M1PY = V1 + 2 * r("via.4a")                   # met1 pad along y
M2P = V2 + 2 * r("via2.5")                    # met2 pad / track width (via2 adjacent enclosure)
M3W = snap(max(r("m3.1"), V3 + 2 * r("via3.5")), up=True)   # met3 stub width (holds a via2 or via3 pad)
M4P = V3 + 2 * r("via3.5")                    # met4 pad over a via3
TRACK_W = M2P
TRACK_P = TRACK_W + r("m2.2") + 2 * GRID_NM   # channel track pitch
COL_P = snap(M3W + r("m3.2") + 8 * GRID_NM, up=True)        # stub column pitch
FIELD0 = um(0.6)        # pin field starts this far right of a MOS primitive (design margin)
GAP = um(1.5)           # slot to slot (> nwell.2a between separate n-wells; design margin)
GAP_CAP = snap(r("capm.11") + um(0.7), up=True)   # around MiM arrays (capm to unrelated met3)
CELL_GAP = um(2.2)      # cell to cell: n-wells apart (2 x difftap.10 + nwell.2a) + 2 rail columns
CH_MARGIN = um(1.0)     # row top / next row bottom to the nearest channel track
ROW_W = um(170)         # row length budget (design choice: near-square block)
# nets kept off their neighbours: own channel line with empty lines beside it, empty trunk columns
# beside their trunk (the comparator's summing node y picked up 15.6 fF from p1b on a neighbouring
# track: 21 mV extracted comparator offset)
SENSITIVE = {"dsm_comp": {"y"}, "dsm_int1inv": {"IN"}, "dsm_int2inv": {"IN"},
             "dsm": {"vx1", "vx2", "s1l", "s1ra", "s1rb", "s2la", "s2lb", "s2ra", "s2rb", "x1", "x2"}}
GUARD = {"dsm_comp": "vss", "dsm_int1inv": "VSS", "dsm_int2inv": "VSS", "dsm": "vss"}   # guard-line net
# Guard-net met3 columns beside sensitive trunks instead of empty columns.  They cut the clock C onto
# s1rb from 8.9 to 4.4 fF (the q trunk ran 65 um beside it), but gave the Cs2 right plates unequal
# static C (s2ra 86.0 / s2rb 75.1 fF): x1 moved +40 mV and the extracted 4096-cycle SNDR at
# tt/27 C/0.6 V fell from 77.87 to 74.36 dB (README).  Off until the A/B plate routes are matched.
GUARD_COLUMNS = False
# A / B halves of the mid-rail capacitor pairs: their right (TOP) plates carry (Cp_A - Cp_B) VDD/2 into
# the virtual ground each cycle, so the routes of each pair are length-matched: equal met2 track length
# (the shorter net's own guarded lines run on, dangling) and equal met3 trunk length.  Unmatched, the
# present floorplan gave s2ra 61.9 / s2rb 93.5 fF (extracted): x1 moved -65 mV and the extracted SNDR
# fell to 33.6 dB (README).
MATCHED = {"dsm": (("s2ra", "s2rb"), ("s2la", "s2lb"), ("s1ra", "s1rb"))}
# The extracted parasitic C of the two nets of a matched pair is held by the spec row dsm_match_ff.
# Blocks whose MiM arrays set a level, not a ratio (the boosters' pump capacitors Cb, Ch): no dummy
# ring (it took 16 unit slots around Cb's 9)
NO_DUMMY_RING = {"dsm_boost"}
# row length per block (nm), chosen by `python -m blocks.dsm.layout --search` (smallest bbox area)
ROW_WIDTHS: dict[str, int] = {"dsm_boost": um(40), "dsm_comp": um(70), "dsm_int1inv": um(150),
                              "dsm_int2inv": um(130), "dsm": um(160)}
# widest finger (um) by L: sets the row height.  Below licon.12 (5.7 um): sky130A.lydrc flags a gate's
# diffusion 5.7 um wide in both directions (8 um fingers of the integrators gave 5 licon.12)
WMAX = {0.35: 4.0, 0.7: 5.6, 1.0: 5.6}
# C-only extraction flat with parallel fingers merged (somni.flow.pex): 173 devices as in the
# schematic instead of 305 fingers, 1158 caps and no negative hierarchical corrections (the
# hierarchical extraction gave 58 negative caps to vss, down to -8.5 fF on vdda).
PEX_FLAT = True


# ----------------------------------------------------------------------------- netlist
@dataclass
class Dev:
    kind: str            # "mos" | "cap" | "cell"
    name: str
    model: str = ""
    nets: dict = field(default_factory=dict)    # terminal -> net
    w: float = 0.0
    l: float = 0.0
    m: int = 1
    group: str = ""      # floorplan group


def _joined(text: str) -> list[str]:
    return re.sub(r"\n\+", " ", text).splitlines()


def _params(toks):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in toks if "=" in t)}


def parse_subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    subs, cur = {}, None
    for ln in _joined(text):
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur][1].append(t)
    return subs


def block_devices(subs: dict, sub: str) -> list[Dev]:
    """Devices of one subckt: MOS and MiM lines, cell-set instances ("cell") and instances of
    the block's own subckts ("sub", laid out as their own cells)."""
    out: list[Dev] = []
    for t in subs[sub][1]:
        nm = t[0]
        model = [x for x in t[1:] if "=" not in x][-1]
        args = [x for x in t[1:] if "=" not in x][:-1]
        p = _params(t)
        if model.startswith("sky130_fd_pr__cap_mim"):
            out.append(Dev("cap", nm, model, {"TOP": args[0], "BOT": args[1]},
                           float(p["w"]), float(p["l"]), int(float(p.get("m", 1)))))
        elif model.startswith("sky130_fd_pr__"):
            out.append(Dev("mos", nm, model, dict(zip("DGSB", args)), float(p["w"]),
                           float(p["l"]), int(float(p.get("m", 1)))))
        elif model in CELL_SET:
            out.append(Dev("cell", nm, model, dict(zip(subs[model][0], args))))
        elif model in OWN:
            out.append(Dev("sub", nm, model, dict(zip(subs[model][0], args))))
        else:
            raise ValueError(f"unknown model {model} in {sub}")
    return out


def reference_netlist(out: Path) -> Path:
    """The xschem LVS netlist of dsm.sch (no ad/as/pd/ps)."""
    from . import circuit, xsch
    return xsch.netlist(circuit.XDIR / "dsm.sch", out, lib_dirs=circuit._extra(), lvs=True, top_subckt=True)


# ----------------------------------------------------------------------------- helpers
def _li(ly, name):
    return ly.layer(*LAYERS[name])


def _mv(b: Box, dx: int, dy: int) -> Box:
    return Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy)


def _kbox(ly, cell, layer) -> Box:
    b = cell.bbox_per_layer(_li(ly, layer))
    return Box(b.left, b.bottom, b.right, b.top)


def _sq(x, y, s):
    h = s // 2
    return Box(x - h, y - h, x - h + s, y - h + s)


@dataclass
class Access:
    net: str
    x: int
    y: int
    layer: str          # layer of the terminal at (x, y): met1 | met2 | met3 | met4
    grow: int = 0       # met1 pad: +1 grow up from the band's bottom, -1 down from its top, 0 centred
    band: Box | None = None

    def __post_init__(self):
        self.x, self.y = snap(self.x), snap(self.y)


@dataclass
class Slot:
    kind: str
    name: str
    w: int
    h: int
    place: object = None        # callable(dx, dy) -> list[Access]
    x: int = 0
    y: int = 0
    acc: list = field(default_factory=list)


_OK_W: dict = {}


def _finger_ok(kind: str, fw: float, l: float) -> bool:
    """mos() draws some finger widths with an mcon outside the li1 bar (ct.4, e.g. nfet W = 3.28
    L = 0.35); such widths are avoided by the folding."""
    key = (kind, fw, l)
    if key not in _OK_W:
        ly = kdb.Layout()
        ly.dbu = 0.001
        p = mos(ly, kind, fw, l, nf=1)
        li = kdb.Region(p.cell.begin_shapes_rec(_li(ly, "li1"))).merged()
        mc = kdb.Region(p.cell.begin_shapes_rec(_li(ly, "mcon")))
        _OK_W[key] = (mc - li).is_empty()
    return _OK_W[key]


def fold(w: float, l: float, kind: str = "nfet_01v8_lvt") -> list[tuple[float, int]]:
    """[(finger width um, fingers)] summing exactly to w (5 nm grid), every finger width one
    that mos() draws cleanly; fewest fingers first."""
    wmax = WMAX.get(l, 4.0)
    W = um(w)
    assert abs(W - w * 1000) < 1, f"W={w} off the 5 nm grid"
    k0 = max(1, math.ceil(W / um(wmax)))
    for k in range(k0, k0 + 12):
        base = (W // k) // GRID_NM * GRID_NM
        extra = (W - base * k) // GRID_NM
        for sh in range(0, 6):        # move part of the width between the two finger sizes
            b0 = base - sh * GRID_NM
            rest = W - b0 * (k - 1)   # last finger takes the remainder
            parts = [(b0 / 1000, k - 1), (rest / 1000, 1)] if sh or extra else [(base / 1000, k)]
            parts = [(fw, n) for fw, n in parts if n > 0]
            if all(0.42 <= fw <= min(wmax * 1.2, (r("licon.12") - GRID_NM) / 1000) and _finger_ok(kind, fw, l)
                   for fw, _ in parts):
                return parts
    raise RuntimeError(f"no clean folding of W={w} L={l}")


# ----------------------------------------------------------------------------- slots
def mos_slots(ly, top: Drawer, d: Dev, block: str = TOP) -> list[Slot]:
    kind = d.model.removeprefix("sky130_fd_pr__")
    out = []
    for k, (fw, nf) in enumerate(fold(d.w * d.m, d.l, kind)):
        p = mos(ly, kind, fw, d.l, nf=nf, tap=True, name=f"{block}_{d.name}_{k}".replace(".", "_"))
        cb = p.cell.bbox()
        bb = Box(cb.left, cb.bottom, cb.right, cb.top)
        xr = bb.x1 + FIELD0
        w = (xr - bb.x0) + 2 * COL_P + M1PX + GAP
        h = bb.h + 2 * (M1PY - r("m1.4") * 2)

        def place(dx, dy, p=p, bb=bb, d=d, xr=xr):
            ox, oy = dx - bb.x0, dy - bb.y0 + (M1PY - 2 * r("m1.4"))
            top.cell.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(ox, oy)))
            G, S, D, B = (_mv(p.pins[t][1], ox, oy) for t in "GSDB")
            acc = [Access(d.nets["D"], D.cx, D.cy, "met2")]
            fx = dx + (xr - bb.x0)
            for i, (t, band, g) in enumerate((("G", G, 1), ("S", S, 0), ("B", B, -1))):
                x = fx + i * COL_P
                top.rect("met1", Box(band.x1 - 2 * GRID_NM, band.y0, x + M1PX // 2, band.y1))
                acc.append(Access(d.nets[t], x, band.cy, "met1", g, band))
            return acc
        out.append(Slot("mos", p.name, w, h, place))
    return out


def cap_slots(ly, top: Drawer, caps: list[Dev], dummies: bool, dum_lines: list[str], block: str) -> list[Slot]:
    """One mim_array per (bottom net, unit size); at most two top nets per array."""
    groups: dict[tuple, list[Dev]] = {}
    for c in caps:
        groups.setdefault((c.nets["BOT"], c.w, c.l), []).append(c)
    out = []
    for (bot, w, l), cs in groups.items():
        tops = {}
        for c in cs:
            tops[c.nets["TOP"]] = tops.get(c.nets["TOP"], 0) + c.m
        assert len(tops) <= 2, (bot, tops)
        names = list(tops)
        counts = {f"G{i}": tops[nm] for i, nm in enumerate(names)}
        grid = common_centroid(counts, dummy_ring=dummies)
        if not dummies:
            grid = [[g for g in row] for row in grid]
        p = mim_array(ly, counts, w, l, dummy_ring=dummies, assignment=grid,
                      name=f"{block}_mim_{bot}".replace(".", "_"))
        ndum = sum(row.count(".") for row in grid)
        for k in range(ndum):
            dum_lines.append(f"XDUM_{bot}_{k} {bot} {bot} sky130_fd_pr__cap_mim_m3_1 W={um(w) / 1000:g} L={um(l) / 1000:g}")
        bb = p.bbox
        lift = snap(r("capm.11") + um(0.3), up=True)      # via3 of a TOP bus this far above the array
        w_ = bb.w + GAP_CAP
        h_ = bb.h + lift + M4P

        def place(dx, dy, p=p, bb=bb, names=names, bot=bot, lift=lift):
            bb = bb
            ox, oy = dx - bb.x0, dy - bb.y0
            top.cell.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(ox, oy)))
            acc = []
            ytop = dy + bb.h
            m3 = _mv(_kbox(ly, p.cell, "met3"), ox, oy)
            for i, nm in enumerate(names):
                bus = _mv(p.pins[f"G{i}"][1], ox, oy)
                yv = ytop + lift
                top.rect("met4", Box(bus.x0, bus.y1 - 2 * GRID_NM, bus.x1, yv + M4P // 2))
                acc.append(Access(nm, bus.cx, yv, "met4"))
            # bottom plate: from the array's via3 pad on it (met4, above the array's met4) up to the
            # TOP buses' height: no narrow met3 on the wide plate (m3.3ab)
            pad = _mv(p.params["bot_via"], ox, oy)
            yv = ytop + lift
            top.rect("met4", Box(pad.x0, pad.y0, pad.x1, yv + M4P // 2))
            acc.append(Access(bot, pad.cx, yv, "met4"))
            return acc
        out.append(Slot("cap", p.name, w_, h_, place))
    return out


def cell_slots(ly, top: Drawer, cells: list[Dev], cell_of) -> list[Slot]:
    out = []
    for c in cells:
        cc = cell_of(c.model)
        plan = _cell_plan(ly, cc)
        w = max(CELL_GAP + cc.bbox().right + GAP, plan["w"])

        def place(dx, dy, c=c, cc=cc, plan=plan):
            ox, oy = dx + CELL_GAP, dy - cc.bbox().bottom
            top.cell.insert(kdb.CellInstArray(cc.cell_index(), kdb.Trans(ox, oy)))
            acc = []
            for pin, (vx, vy, kind, cx, shapes) in plan["pins"].items():
                for layer, b in shapes:
                    top.rect(layer, _mv(b, dx, oy))
                acc.append(Access(c.nets[pin], cx + dx, vy + oy, "met2" if kind == "sig" else "met1"))
            return acc
        out.append(Slot("cell", c.name, w, cc.bbox().height(), place))
    return out


_PLAN_CACHE: dict = {}


def _cell_plan(ly, cc) -> dict:
    """Pin access of a cell-set cell, relative to its slot (x from the slot's left edge, the cell
    at x = CELL_GAP; y in cell coordinates).  Rails: met1 extended left into the gap, via stack
    on a column each.  Signal pins: via1 on the pin's met1 track where the pad keeps met1 spacing
    to the cell's other met1 (pad centred on the track, or grown up / down), a met2 jog along the
    track's y to a free stub column (met2 spacing checked against the pads and jogs already drawn)."""
    if cc.name in _PLAN_CACHE:
        return _PLAN_CACHE[cc.name]
    ox = CELL_GAP
    m1 = kdb.Region(cc.begin_shapes_rec(_li(ly, "met1"))).merged()
    boxes = [sh.bbox() for sh in cc.shapes(_li(ly, "met1.pin")).each() if not sh.is_text()]
    texts = {sh.text.string: (sh.text.x, sh.text.y) for sh in cc.shapes(_li(ly, "met1.pin")).each() if sh.is_text()}
    pins = {}
    cols: list[int] = []
    # the cell's own met2 (if any) is an obstacle for the pads and jogs; met3 above a cell is ours
    m2 = kdb.Region(cc.begin_shapes_rec(_li(ly, "met2"))).moved(ox, 0)
    assert kdb.Region(cc.begin_shapes_rec(_li(ly, "met3"))).is_empty(), f"{cc.name} uses met3"
    col0 = COL_P // 2 + M2P // 2
    for i, rail in enumerate(("VSS", "VDD")):
        tx, ty = texts[rail]
        pb = [b for b in boxes if b.contains(kdb.Point(tx, ty))][0]
        x = col0 + i * COL_P
        cols.append(x)
        shapes = [("met1", Box(x - M1PX // 2, pb.bottom, pb.left + ox + 2 * GRID_NM, pb.top))]
        pins[rail] = (x, pb.center().y, "rail", x, shapes)
        m2.insert(_sq(x, pb.center().y, M2P).kbox())
        m2.insert(Box(x - M1PX // 2, pb.bottom, pb.left + ox, pb.top).kbox())
    sig = []
    for name, (tx, ty) in texts.items():
        if name in ("VDD", "VSS"):
            continue
        pb = [b for b in boxes if b.contains(kdb.Point(tx, ty))][0]
        own = m1.interacting(kdb.Region(pb))
        other = m1 - own
        cands = []
        yc0 = pb.center().y
        for yc in (yc0, pb.bottom + M1PY // 2, pb.top - M1PY // 2):
            x = pb.left + M1PX // 2
            while x + M1PX // 2 <= pb.right:
                pad = kdb.Box(x - M1PX // 2, yc - M1PY // 2, x + M1PX // 2, yc + M1PY // 2)
                if (other & kdb.Region(pad.enlarged(r("m1.2") - 1, r("m1.2") - 1))).is_empty():
                    cands.append((x + ox, yc, False))
                x += 4 * GRID_NM
        if not cands:
            # the pin's track is boxed in by neighbouring tracks: land on the net's li1 instead
            # (mcon + met1 pad + via1 where the pad keeps met1 spacing and the mcon ct.2 spacing)
            li1 = kdb.Region(cc.begin_shapes_rec(_li(ly, "li1"))).merged()
            mc = kdb.Region(cc.begin_shapes_rec(_li(ly, "mcon")))
            own_li = li1.interacting(mc.interacting(kdb.Region(pb)))
            cs = r("ct.1")
            for poly in own_li.each():
                b = poly.bbox()
                for x in range(b.left + cs // 2, b.right - cs // 2 + 1, GRID_NM):
                    for yc in range(b.bottom + cs // 2, b.top - cs // 2 + 1, 4 * GRID_NM):
                        cut = kdb.Box(x - cs // 2, yc - cs // 2, x + cs // 2, yc + cs // 2)
                        pad = kdb.Box(x - M1PX // 2, yc - M1PY // 2, x + M1PX // 2, yc + M1PY // 2)
                        if ((own_li & kdb.Region(cut)).area() == cut.area()
                                and (other & kdb.Region(pad.enlarged(r("m1.2") - 1, r("m1.2") - 1))).is_empty()
                                and (mc & kdb.Region(cut.enlarged(r("ct.2") - 1, r("ct.2") - 1))).is_empty()):
                            cands.append((x + ox, yc, True))
        if not cands:
            raise RuntimeError(f"{cc.name}: no via position on pin {name}")
        sig.append((name, cands, pb))
    sp = r("m2.2")

    def score(name, x):
        d = []
        for q, _, qb in sig:
            if q != name:
                d.append(max(0, qb.left + ox - x, x - qb.right - ox))
        return min(d) if d else 0

    order = sorted(sig, key=lambda t: len(t[1]))

    def options(name, cands, m2r, cols_):
        for vx, vy, li in sorted(cands, key=lambda c: (c[2], -score(name, c[0]), c[0])):
            pad = Box(vx - M1PX // 2, vy - M1PY // 2, vx + M1PX // 2, vy + M1PY // 2)
            if not (m2r & kdb.Region(pad.kbox()).sized(sp - 1)).is_empty():
                continue
            for k in range(60):
                cx = col0 + k * COL_P
                if any(abs(cx - c) < COL_P for c in cols_):
                    continue
                jog = Box(min(cx, vx) - M1PX // 2, vy - M1PY // 2, max(cx, vx) + M1PX // 2, vy + M1PY // 2)
                reg = kdb.Region(jog.kbox()) + kdb.Region(_sq(cx, vy, M2P).kbox())
                if not (m2r & reg.sized(sp - 1)).is_empty():
                    continue
                yield vx, vy, li, cx, pad, jog, reg
                break

    def solve(i, m2r, cols_, acc):
        if i == len(order):
            return acc
        name, cands, pb = order[i]
        for vx, vy, li, cx, pad, jog, reg in options(name, cands, m2r, cols_):
            shapes = [("via", _sq(vx, vy, V1)), ("met1", pad), ("met2", pad), ("met2", jog)]
            if li:
                shapes.append(("mcon", _sq(vx, vy, r("ct.1"))))
            res = solve(i + 1, m2r + reg, cols_ + [cx], {**acc, name: (vx, vy, "sig", cx, shapes)})
            if res is not None:
                return res
        return None
    res = solve(0, m2, cols, {})
    if res is None:
        raise RuntimeError(f"{cc.name}: no via/column arrangement for the pins")
    pins.update(res)
    cols = cols + [v[3] for v in res.values()]
    w = max(cols) + COL_P // 2 + M2P // 2 + GAP
    plan = {"pins": pins, "w": w}
    _PLAN_CACHE[cc.name] = plan
    return plan


def match_spans(spans: list[dict], a: str, b: str, xmin: int, xmax: int) -> None:
    """Equalise the summed channel-track lengths of nets a and b (``spans``: per channel {net: (lo,
    hi)} in nm, edited in place): the shorter net's tracks are extended, channel by channel, first
    down to ``xmin`` then up to ``xmax``.  Raises when the room does not hold the difference."""
    tot = {n: sum(sp[n][1] - sp[n][0] for sp in spans if n in sp) for n in (a, b)}
    short = a if tot[a] < tot[b] else b
    need = abs(tot[a] - tot[b])
    for sp in spans:
        if need <= 0 or short not in sp:
            continue
        lo, hi = sp[short]
        d = min(need, max(0, lo - xmin))
        lo, need = lo - d, need - d
        d = min(need, max(0, xmax - hi))
        hi, need = hi + d, need - d
        sp[short] = (snap(lo), snap(hi, up=True))
    if need > 0:
        raise RuntimeError(f"route of {short} cannot be lengthened to match its pair by {need} nm")


# ----------------------------------------------------------------------------- drawing of stacks
def _stack(top: Drawer, a: Access) -> None:
    """Via stack from the terminal's layer up to met3 at (a.x, a.y) (met3 pad left to the stub)."""
    x, y = a.x, a.y
    if a.layer == "met1":
        if a.grow == 0:
            yc = y
        elif a.grow > 0:      # pad grows up from the band bottom
            yc = a.band.y0 + M1PY // 2
        else:
            yc = a.band.y1 - M1PY // 2
        a.y = yc
        top.rect("via", _sq(x, yc, V1))
        top.rect("met1", Box(x - M1PX // 2, yc - M1PY // 2, x + M1PX // 2, yc + M1PY // 2))
        top.rect("met2", _sq(x, yc, M2P))
        top.rect("via2", _sq(x, yc, V2))
    elif a.layer == "met2":
        top.rect("met2", _sq(x, y, M2P))
        top.rect("via2", _sq(x, y, V2))
    elif a.layer == "met4":
        top.rect("via3", _sq(x, y, V3))
        top.rect("met4", _sq(x, y, M4P))


# ----------------------------------------------------------------------------- build
@dataclass
class Ctx:
    ly: kdb.Layout
    subs: dict
    dummies: bool
    cells: dict = field(default_factory=dict)
    blocks: dict = field(default_factory=dict)      # own subckt -> (cell, ports {pin: (x, y)}, bbox)
    dum: dict = field(default_factory=dict)         # subckt -> dummy MiM lines
    row_w: dict = field(default_factory=dict)       # block -> row length (nm), overrides ROW_WIDTHS

    def cell_of(self, name):
        if name not in self.cells:
            from blocks.cells import layout as cl
            self.cells[name] = cl.draw(self.ly, name)
        return self.cells[name]


def sub_slots(ctx: Ctx, top: Drawer, subs_: list[Dev]) -> list[Slot]:
    out = []
    for d in subs_:
        if d.model not in ctx.blocks:
            ctx.blocks[d.model] = assemble(ctx, d.model)
        cell, ports, bb = ctx.blocks[d.model]

        def place(dx, dy, cell=cell, ports=ports, bb=bb, d=d):
            ox, oy = dx - bb.x0, dy - bb.y0
            top.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(ox, oy)))
            return [Access(d.nets[p], x + ox, y + oy, "met3") for p, (x, y) in ports.items()]
        out.append(Slot("sub", d.name, bb.w + GAP, bb.h, place))
    return out


def assemble(ctx: Ctx, name: str):
    """Lay out subckt ``name`` as cell ``name``: returns (cell, ports, bbox).  For an own subckt
    every port net gets a met3 trunk run up to the block's top edge (the parent's stub lands
    there; port = met3 pin shape + text, written in the subckt's pin order); for the top, ports
    are met2 pin shapes on a track."""
    ly = ctx.ly
    is_top = name == TOP
    ports = ctx.subs[name][0]
    devs = block_devices(ctx.subs, name)
    top = ly.create_cell(name)
    dr = Drawer(ly, top)
    dum_lines = ctx.dum.setdefault(name, [])
    cells = [d for d in devs if d.kind == "cell"]
    caps = [d for d in devs if d.kind == "cap"]
    mosd = [d for d in devs if d.kind == "mos"]
    big = [d for d in mosd if d.l >= 1.0]
    small = [d for d in mosd if d.l < 1.0]
    subs_ = [d for d in devs if d.kind == "sub"]
    rows_spec = [
        ("subs", sorted(sub_slots(ctx, dr, subs_), key=lambda s: -s.h)),
        ("caps", sorted(cap_slots(ly, dr, caps, ctx.dummies and name not in NO_DUMMY_RING, dum_lines, name),
                        key=lambda s: -s.h)),
        ("int", [s for d in big for s in mos_slots(ly, dr, d, name)]),
        ("sw", [s for d in small for s in mos_slots(ly, dr, d, name)]),
        ("cells", cell_slots(ly, dr, cells, ctx.cell_of)),
    ]
    row_w = ctx.row_w.get(name, ROW_WIDTHS.get(name, ROW_W))
    # first-fit decreasing height: slots sorted by height, each into the first row it fits
    rows: list[list[Slot]] = []
    for s in sorted((s for _, sl in rows_spec for s in sl), key=lambda s: -s.h):
        for row in rows:
            if sum(x.w for x in row) + s.w <= row_w:
                row.append(s)
                break
        else:
            rows.append([s])
    # ---- pass 1: stub x positions (independent of y)
    for row in rows:
        x = 0
        for s in row:
            s.x = x
            x += s.w
    chans = []
    for row in rows:
        xs: dict[str, list[int]] = {}
        for s in row:
            for a in s.place(s.x, 0):
                xs.setdefault(a.net, []).append(a.x)
        chans.append({"nets": xs})
    for inst in list(top.each_inst()):
        inst.delete()
    top.clear()
    width = max(sum(s.w for s in row) for row in rows)
    net_rows: dict[str, set] = {}
    for ci, ch in enumerate(chans):
        for n in ch["nets"]:
            net_rows.setdefault(n, set()).add(ci)
    top_ports = [p for p, _ in __import__("blocks.dsm.circuit", fromlist=["TOP_PINS"]).TOP_PINS] if is_top else []
    trunk_nets = sorted(n for n, rs in net_rows.items() if len(rs) > 1 or (not is_top and n in ports))
    left, right = [], []
    for n in trunk_nets:
        allx = [x for ch in chans for x in ch["nets"].get(n, [])]
        (left if sum(allx) / len(allx) < width / 2 else right).append(n)
    quiet = SENSITIVE.get(name, set())
    guard = GUARD.get(name)
    trunk_x = {}
    guard_cols: dict[int, set] = {}    # guard trunk column x -> the sensitive nets it flanks
    kk = {"l": 0, "r": 0}
    col = lambda side: (-GAP - kk[side] * COL_P) if side == "l" else (width + GAP + kk[side] * COL_P)
    for side, lst in (("l", left), ("r", right)):
        prev_quiet = None
        for n in lst:
            q = GUARD_COLUMNS and n in quiet and guard in trunk_nets
            if n in quiet and not q:           # an empty column on each side of a sensitive trunk
                kk[side] += 1
            elif q and prev_quiet is None:     # or a guard-net column (neighbours share one)
                guard_cols.setdefault(col(side), set()).add(n)
                kk[side] += 1
            elif q:
                guard_cols[col(side) + (COL_P if side == "l" else -COL_P)].add(n)
            trunk_x[n] = col(side)
            kk[side] += 1
            if q:
                guard_cols.setdefault(col(side), set()).add(n)
            if n in quiet:
                kk[side] += 1
            prev_quiet = n if q else None
    spans = []
    for ch in chans:
        sp = {}
        for n, xs in ch["nets"].items():
            lo, hi = min(xs), max(xs)
            if n in trunk_x:
                lo, hi = min(lo, trunk_x[n]), max(hi, trunk_x[n])
            if n in top_ports and n not in trunk_x:
                lo = min(lo, hi - um(2))
            sp[n] = (lo - M2P // 2, hi + M2P // 2)
        spans.append(sp)
    for a, b in MATCHED.get(name, ()):
        match_spans(spans, a, b, 0, width)
    for ch, sp in zip(chans, spans):
        iv = sorted((lo, hi, n) for n, (lo, hi) in sp.items())
        ends: list[int] = []
        assign = {}
        for lo, hi, n in [v for v in iv if v[2] not in quiet]:
            for t, e in enumerate(ends):
                if e + r("m2.2") + 20 * GRID_NM <= lo:
                    ends[t] = hi
                    assign[n] = (t, lo, hi)
                    break
            else:
                ends.append(hi)
                assign[n] = (len(ends) - 1, lo, hi)
        ch["guards"] = []
        sens = [v for v in iv if v[2] in quiet]
        for lo, hi, n in sens:     # own line between two guard lines (the guard net, via2 on its trunk)
            if guard in trunk_x:
                lo, hi = min(lo, trunk_x[guard] - M2P // 2), max(hi, trunk_x[guard] + M2P // 2)
            for gx in (gx for gx, ns in guard_cols.items() if n in ns):     # and on its guard columns
                lo, hi = min(lo, gx - M2P // 2), max(hi, gx + M2P // 2)
            if not ch["guards"] or ch["guards"][-1][0] != len(ends) - 1:
                ends.append(hi)
                ch["guards"].append((len(ends) - 1, lo, hi))
            else:       # the line below is the previous sensitive net's upper guard: cover both spans
                t, glo, ghi = ch["guards"][-1]
                ch["guards"][-1] = (t, min(glo, lo), max(ghi, hi))
            ends.append(hi)
            assign[n] = (len(ends) - 1, *[v[:2] for v in iv if v[2] == n][0])
            ends.append(hi)
            ch["guards"].append((len(ends) - 1, lo, hi))
        if guard not in trunk_x:
            ch["guards"] = []
        ch["assign"] = assign
        ch["ntr"] = len(ends)
    # ---- pass 2: final placement with the channel heights
    y = 0
    for ri, row in enumerate(rows):
        h = max(s.h for s in row)
        for s in row:
            s.y = y
            s.acc = s.place(s.x, y)
        chans[ri]["ty0"] = y + h + CH_MARGIN + TRACK_W // 2
        y = y + h + 2 * CH_MARGIN + chans[ri]["ntr"] * TRACK_P
    y_top = y
    track_y: dict[str, list[int]] = {}
    labelled, pinned = set(), set()
    for ri, row in enumerate(rows):
        ch = chans[ri]
        ch["ty"] = {}
        for n, (t, lo, hi) in ch["assign"].items():
            ty = ch["ty0"] + t * TRACK_P
            b = dr.rect("met2", Box(snap(lo), ty - TRACK_W // 2, snap(hi, up=True), ty + TRACK_W - TRACK_W // 2))
            track_y.setdefault(n, []).append(ty)
            ch["ty"][n] = ty
            if n in top_ports and n not in pinned:
                dr.pin("met2", Box(b.x0, b.y0, b.x0 + um(1), b.y1), n)
                pinned.add(n)
            elif n not in top_ports and n not in labelled and n not in ports:
                top.shapes(_li(ly, "met2.label")).insert(kdb.Text(n, kdb.Trans(b.x0 + M2P // 2, b.cy)))
                labelled.add(n)
        for t, lo, hi in ch["guards"]:       # guard lines beside a sensitive net's track
            ty = ch["ty0"] + t * TRACK_P
            dr.rect("met2", Box(snap(lo), ty - TRACK_W // 2, snap(hi, up=True), ty + TRACK_W - TRACK_W // 2))
            track_y.setdefault(GUARD[name], []).append(ty)
        xs_used = []
        for s in row:
            for a in s.acc:
                _stack(dr, a)
                ty = ch["ty"][a.net]
                dr.rect("met3", Box(a.x - M3W // 2, a.y - M3W // 2, a.x + M3W // 2, ty + M3W // 2))
                dr.rect("via2", _sq(a.x, ty, V2))
                xs_used.append(a.x)
        xs_used.sort()
        for u, v in zip(xs_used, xs_used[1:]):
            assert v - u >= COL_P, f"{name} row {ri}: stub columns {u} {v} too close"
    guard_lines = [(ch["ty0"] + t * TRACK_P, lo, hi) for ch in chans for t, lo, hi in ch["guards"]]
    for gx, ns in guard_cols.items():      # guard columns: met3 over the flanked trunks' span, via2 on guard lines
        ys = [y for n in ns for y in track_y[n]]
        y0, y1 = min(ys) - M3W // 2, max(ys) + M3W // 2
        dr.rect("met3", Box(gx - M3W // 2, y0, gx + M3W // 2, y1))
        taps = [ty for ty, lo, hi in guard_lines if lo <= gx - M2P // 2 and gx + M2P // 2 <= hi and y0 <= ty <= y1]
        assert taps, f"{name}: guard column at {gx} reaches no guard line"
        for ty in taps:
            dr.rect("via2", _sq(gx, ty, V2))
    port_xy = {}
    trunk_extra = {}        # matched nets: the shorter trunk runs on (dangling) to the longer one's length
    for a, b in MATCHED.get(name, ()):
        if a in trunk_x and b in trunk_x:
            la, lb = (max(track_y[n]) - min(track_y[n]) for n in (a, b))
            trunk_extra[a if la < lb else b] = abs(la - lb)
    for n, x in trunk_x.items():
        ys = track_y[n]
        y1 = max(ys) + M3W // 2 + trunk_extra.get(n, 0)
        if not is_top and n in ports:
            y1 = y_top
        dr.rect("met3", Box(x - M3W // 2, min(ys) - M3W // 2, x + M3W // 2, y1))
        for ty in ys:
            dr.rect("via2", _sq(x, ty, V2))
    if not is_top:
        for n in ports:           # pin texts in the subckt's pin order
            if n not in trunk_x:      # a pin the subckt does not use (dsm_comp p1): a met3 stub
                x = width + GAP + kk["r"] * COL_P       # beyond the right trunks, joined by the parent
                kk["r"] += 1
                dr.rect("met3", Box(x - M3W // 2, y_top - um(1), x + M3W // 2, y_top))
            else:
                x = trunk_x[n]
            dr.pin("met3", Box(x - M3W // 2, y_top - M3W, x + M3W // 2, y_top), n)
            port_xy[n] = (x, y_top - M3W // 2)
    bb = top.bbox()
    return top, port_xy, Box(bb.left, bb.bottom, bb.right, bb.top)


def build(out_dir: Path, dummies: bool = True) -> Built:
    """Write <out_dir>/dsm.gds and the LVS reference (the planted layout faults are patches of this
    module applied to a copy of the tree: tests/faults/)."""
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    refnet = reference_netlist(out_dir / "dsm.lvs.spice")
    ly = kdb.Layout()
    ly.dbu = 0.001
    ctx = Ctx(ly, parse_subckts(refnet.read_text()), dummies)
    assemble(ctx, TOP)
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    ref = out_dir / f"{TOP}.ref.spice"
    ref.write_text(add_dummies(refnet.read_text(), ctx.dum))
    build.seconds = time.time() - t0
    return Built(gds=gds, top=TOP, ref_spice=ref, ref_subckt=TOP)


def add_dummies(txt: str, dum: dict[str, list[str]]) -> str:
    """Insert each block's dummy MiM lines (both plates on the array's bottom-plate net) into
    that block's subckt of the reference."""
    for sub, lines in dum.items():
        if not lines:
            continue
        txt = re.sub(rf"(^\.subckt {sub} .*?)(^\.ends)", lambda m: m.group(1) + "* layout dummy MiM units (shorted)\n"
                     + "\n".join(lines) + "\n" + m.group(2), txt, count=1, flags=re.S | re.M)
    return txt


# ----------------------------------------------------------------------------- PEX netlist for the benches
PEX_OUT = BUILD / "dsm" / "pex" / "dsm_pex.spice"     # = blocks/dsm/check.py PEX_NETLIST
BENCH_SUBS = ("dsm_int1inv", "dsm_int2inv", "dsm_comp")   # subckts the dsm benches instantiate alone


def _subckt_names(text: str) -> list[str]:
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)


def _rename_subckts(text: str, mapping: dict[str, str]) -> str:
    """Rename subckt definitions and the instance lines that use them (model = last non-parameter token)."""
    out = []
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] in mapping:
            t[1] = mapping[t[1]]
            ln = " ".join(t)
        elif t and t[0][0] in "xX":
            idx = max(i for i, x in enumerate(t) if "=" not in x)
            if t[idx] in mapping:
                t[idx] = mapping[t[idx]]
                ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def bench_netlist(built: Built, netlist: Path, mode: str, work: Path, out: Path) -> Path:
    """One bench netlist from an extraction of ``mode`` ("c" | "rc"): the extracted top
    (``dsm``, reference pin order) as is; Magic gives the in-context sub-blocks extra ports (nodes
    coupled to the parent) and its own pin order, so they are renamed ``<name>_ctx``; the
    sub-blocks the benches instantiate alone (trim search, comparator offset) are extracted on
    their own (same mode, reference pin order, inner subckts suffixed ``__<block>``)."""
    from somni.flow.pex import pex
    main = Path(netlist).read_text()
    names = set(_subckt_names(main))
    text = _rename_subckts(main, {n: f"{n}_ctx" for n in OWN if n in names})
    parts = [f"* dsm extracted ({mode}) from {built.gds}; in-context own sub-blocks renamed *_ctx\n", text]
    for sub in BENCH_SUBS:
        rr = pex(built.gds, sub, built.ref_spice, sub, work / f"pex_{mode}_{sub}", mode, flat=PEX_FLAT and mode == "c")
        t = rr.netlist.read_text()
        inner = [n for n in _subckt_names(t) if n != sub]
        parts.append(f"* {sub} extracted alone ({mode})\n" + _rename_subckts(t, {n: f"{n}__{sub}" for n in inner}))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


def post_pex(built: Built, netlists: dict[str, Path], work: Path) -> Path:
    """Hook of ``python -m somni.flow pex``: bench netlists under build/dsm/pex/.  PEX_OUT
    (= check.py PEX_NETLIST) is the C-only extraction (2.2 k capacitors): a 256-cycle tt loop
    took 686 s against 197 s on the schematic; the RC extraction (14 k C, 20 k R) is written
    beside it as dsm_pex_rc.spice (its 256-cycle loop and the trim DC sweep were far slower,
    see README)."""
    outs = {}
    for mode, nl in netlists.items():
        out = PEX_OUT if mode == "c" else PEX_OUT.with_name(f"dsm_pex_{mode}.spice")
        outs[mode] = bench_netlist(built, Path(nl), mode, work, out)
    return outs.get("c") or next(iter(outs.values()))


def area_um2(built: Built) -> tuple[float, float, float]:
    ly = kdb.Layout()
    ly.read(str(built.gds))
    b = ly.cell(built.top).dbbox()
    return b.width(), b.height(), b.width() * b.height()


def save_png(gds: Path, png: Path, width: int = 900, height: int = 700) -> Path:
    from blocks.vref.layout import save_png as sp
    return sp(gds, png, width, height)


def search(cands=None) -> dict[str, int]:
    """Row length per block giving the smallest bounding box (sub-blocks first, then the top)."""
    refnet = reference_netlist(BUILD / "dsm" / "layout" / "search" / "dsm.lvs.spice")
    subs = parse_subckts(refnet.read_text())
    best: dict[str, int] = {}
    for name in (*OWN, TOP):
        res = []
        for w in (cands or {}).get(name, range(40, 241, 10)):
            ly = kdb.Layout()
            ly.dbu = 0.001
            ctx = Ctx(ly, subs, True, row_w={**best, name: um(w)})
            try:
                _, _, bb = assemble(ctx, name)
            except RuntimeError:
                continue
            res.append((bb.w * bb.h, um(w), bb))
        a, w, bb = min(res, key=lambda t: t[0])
        best[name] = w
        print(f"{name}: row {w / 1000:g} um -> {bb.w / 1000:.1f} x {bb.h / 1000:.1f} um = {a / 1e6:.0f} um2", flush=True)
    return best


if __name__ == "__main__":
    import sys
    if "--search" in sys.argv:
        print(search())
        sys.exit(0)
    bt = build(BUILD / "dsm" / "layout")
    w, h, a = area_um2(bt)
    print(f"{bt.gds}: {w:.1f} x {h:.1f} um = {a:.0f} um2 ({a / 1e6:.4f} mm2) in {build.seconds:.1f} s")
    if "--png" in sys.argv:
        print(save_png(bt.gds, HERE / "layout.png"))
