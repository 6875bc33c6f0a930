"""Layouts of the SOMNI near-threshold cell set on one row template (issue 4, item 4).

Row template (y up, every cell the same height ``H``; see README "Layout"):
  * VSS rail (met1, ``RAIL`` tall) at the bottom over a full-width p-tap strip; VDD rail at the top
    over a full-width n-tap strip in the n-well.  Cells abut left/right: rails, taps, wells and
    implant bands are full-width bands, so they merge.
  * n row: nMOS fingers (poly vertical) on diffusion starting ``difftap.3`` above the p-tap; a finger
    is at most ``WNF`` wide, wider devices are folded into equal-as-possible fingers whose widths
    sum exactly to the schematic W (they differ by at most one 5 nm grid step).  Gate contacts sit
    in one row above the tallest n finger.  p row mirrored below the n-tap, gate contacts below it.
  * Vertical grid of "slots" at pitch ``PITCH`` (= mcon size + spacing): every S/D contact column
    and every gate sits on a slot; each device contacts its terminals with one vertical li1 line
    per slot.  Nets run on horizontal met1 tracks (pitch ``TRACK``) between the rails; an mcon joins
    a li1 line to its net's track.  Rail terminals run their li1 line into the tap strip.
  * Devices are diffusion islands; neighbouring islands whose touching S/D nets are equal share
    the column (merged diffusion).
  * Pins: signal pins on the net's met1 track segment (pin purpose + label), VDD/VSS on the rails.

Placement is a greedy diffusion chaining per row; the p row is shifted against the n row and the
tracks are assigned by a small backtracking search (same-slot n/p li1 lines must not overlap, same
track segments keep met1 spacing); the narrowest feasible arrangement is kept.  Where no such
arrangement exists (the DFF), complementary pairs go on the same slots and each net gets an
n-side and a p-side track joined by li1 ("two-band" routing).  The DFF uses a floorplan chosen by
simulating the extracted clock-to-Q (``FLOORPLANS``: pairs of one gate net, transmission gates
cross-paired); other two-band cells keep the arrangement with the least weighted wiring.  The DFF
is drawn on a template variant with its p diffusion right above the n gate contacts (``Y_LOW``;
rails, taps, height and implant boundaries unchanged) and with a measured track choice (``ROUTES``)
that puts its clock cc on met2.

Public functions: :func:`cell_spec` (devices of a cell from topology + sizing.json),
:func:`plan` (placement and routing, pure), :func:`draw` (klayout.db cell), :func:`cell_area`,
:func:`build` (flow entry: all cells abutted in one row ``somni_cells``), :func:`write_cells`
(one GDS per cell), :func:`lvs_cells`, :func:`pex_cells`.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from somni import BUILD
from somni.layout import Built
from somni.layout.routing import Box, Drawer, snap, um
from somni.layout.rules import GRID_NM, r

from .topology import LEN, TOPOS, cell_name

HERE = Path(__file__).resolve().parent
SIZING_JSON = HERE / "sizing.json"
LAYOUT_DIR = BUILD / "cells" / "layout"
TOP = "somni_cells"

# ----------------------------------------------------------------------------- template (nm)
L_NM = um(LEN)
LIC = r("licon.1")
PITCH = max(r("ct.1") + r("ct.2"), r("li.1") + r("li.3"), L_NM // 2 + LIC // 2 + r("licon.11"))
RAIL = 480                      # rail width: design choice (3.4x m1.1), not a rule
WNF = 2710                      # widest n finger (design choice: sets the cell height; only NAND2 folds)
PTOP = 2                        # extra met1 tracks above the p row (room for the DFF's p-side nets)
CHANNEL = 0                     # extra met1 tracks between the n and p gate-contact rows (the DFF needs 3)
TAP_H = r("tap.ring")           # tap strip height: licon + 2 x licon.7
TRACK_W = r("ct.1") + 2 * r("m1.4")      # met1 track: mcon + enclosure
TRACK = TRACK_W + r("m1.2")              # track pitch
M1_END = r("ct.1") // 2 + r("m1.5")      # met1 beyond an mcon centre along a track
LI_PAD = r("li.5")              # li1 beyond a licon, vertical direction
SITE = PITCH
# Source/drain length a finger keeps at its own width on each side of its gate (poly.7).  A shared
# S/D column is only PITCH - L/2 = 0.185 um from the gate (tests/faults/cells_poly7_short.patch plants a
# shorter one on a copy).
SD_LEN = r("poly.7")


def _y_template(low_p: bool = False) -> dict[str, int]:
    """y coordinates (nm) of the row template.  ``low_p``: the variant for a cell without p-side
    gate contacts (the DFF, whose every n and p gate of one net share the n contact): its p
    diffusion starts as low as the n gate contacts allow (licon.9 from the gate licon, difftap.9 +
    difftap.8 from the n diffusion), which shortens every poly and li1 line crossing between the
    rows.  Height, rails, taps and the implant boundary between the p row and the n-tap stay those
    of the standard template, so the variant abuts any cell of the row."""
    y: dict[str, int] = {}
    y["tap_n0"] = (RAIL - TAP_H) // 2 // GRID_NM * GRID_NM          # p-tap under VSS
    y["tap_n1"] = y["tap_n0"] + TAP_H
    y["nd0"] = y["tap_n1"] + r("difftap.3")                         # n diffusion bottom
    y["nd1"] = y["nd0"] + WNF                                       # tallest n diffusion top
    y["ng0"] = y["nd1"] + r("licon.14")                             # n gate licon bottom
    y["ng1"] = y["ng0"] + LIC
    pad_n1 = y["ng1"] + r("licon.8a")
    yp0 = max(y["nd1"] + r("difftap.9") + r("difftap.8"),
              pad_n1 + r("poly.2") + CHANNEL * (TRACK_W + r("m1.2")) + r("licon.8a") + LIC + r("licon.9"))
    y["pd0"] = snap(yp0, up=True)                                   # p diffusion bottom
    y["pg1"] = y["pd0"] - r("licon.9")                              # p gate licon top
    y["pg0"] = y["pg1"] - LIC
    y["pd1"] = y["pd0"] + um(0.48)                                  # widest p diffusion top
    y["tap_p0"] = y["pd1"] + r("difftap.3") + PTOP * TRACK
    y["tap_p1"] = y["tap_p0"] + TAP_H
    H = y["tap_p1"] + y["tap_n0"]                                   # tap centred in the VDD rail
    y["H"] = snap(H, up=True)
    y["mid_p"] = snap((y["pd1"] + y["tap_p0"]) / 2)                 # psdm (p row) / nsdm (n-tap) boundary
    y["p_contacts"] = 1
    if low_p:
        y["pd0"] = snap(max(y["nd1"] + r("difftap.9") + r("difftap.8"), y["ng1"] + r("licon.9")), up=True)
        y["pg1"] = y["pd0"] - r("licon.9")
        y["pg0"] = y["pg1"] - LIC
        y["pd1"] = y["pd0"] + um(0.48)
        y["p_contacts"] = 0
    y["nw0"] = y["pd0"] - r("difftap.8")
    # two-band routing: the highest n-side track top and the lowest p-side track bottom (li1 lines
    # of one slot keep li.3 apart: n lines below the n gate pads / the p contacts, p lines above
    # the p gate pads / the n contacts)
    y["nband_top"] = min(y["ng1"] + LI_PAD, y["pd0"] + r("licon.5a") - LI_PAD - r("li.3"))
    y["pband_bot"] = (y["pg0"] - LI_PAD) if y["p_contacts"] else (y["nd1"] - r("licon.5a") + LI_PAD + r("li.3"))
    return y


Y_STD = _y_template()
Y_LOW = _y_template(low_p=True)
LOW_P = ("dff",)      # topologies drawn on the low-p template variant (no p-side gate contacts)
Y = Y_STD             # the template in use (switched by _template while a cell is planned / drawn)
H = Y["H"]


class _template:
    """Context: module template ``Y`` set for topology ``topo`` (plan / draw of one cell)."""

    def __init__(self, topo: str):
        self.y = Y_LOW if topo in LOW_P else Y_STD

    def __enter__(self):
        global Y
        self.old, Y = Y, self.y

    def __exit__(self, *exc):
        global Y
        Y = self.old


TRACK_Y0 = RAIL + r("m1.2") + TRACK_W // 2 + GRID_NM
TRACKS = [TRACK_Y0 + k * TRACK for k in range(64) if TRACK_Y0 + k * TRACK + TRACK_W // 2 + r("m1.2") <= H - RAIL]


# ----------------------------------------------------------------------------- devices
@dataclass(frozen=True)
class Device:
    name: str
    pol: str                # "n" | "p"
    d: str
    g: str
    s: str
    w: float                # um, one device (schematic W)
    m: int                  # schematic multiplier

    def fingers(self) -> list[int]:
        """Finger widths (nm): W folded into ceil(W / WNF) fingers (n only) whose widths sum
        exactly to W, repeated m times."""
        W = um(self.w)
        k = max(1, math.ceil(W / WNF)) if self.pol == "n" else 1
        base = (W // k) // GRID_NM * GRID_NM
        extra = (W - base * k) // GRID_NM
        one = [base + GRID_NM if i < extra else base for i in range(k)]
        assert sum(one) == W and min(one) >= r("difftap.2")
        return one * self.m


def _sizing() -> dict:
    return json.loads(SIZING_JSON.read_text())


def all_cell_names() -> list[str]:
    """Every cell of sizing.json, e.g. somni_inv_x1."""
    return [cell_name(c["topo"], c["drive"]) for c in _sizing()["cells"].values()]


def cell_spec(cell: str) -> tuple[str, list[Device]]:
    """(topology, devices) of cell ``somni_<topo>_x<n>`` from topology.py and sizing.json."""
    key = cell.removeprefix("somni_")
    c = _sizing()["cells"][key]
    t = TOPOS[c["topo"]]
    out = []
    for dv in t.devs:
        if dv.grp == "out" and "wn_out" in c:
            w = c["wn_out"] if dv.pol == "n" else c["wp_out"]
        else:
            w = c["wn"] if dv.pol == "n" else c["wp"]
        out.append(Device(dv.name, dv.pol, dv.d, dv.g, dv.s, float(w), int(c["m"])))
    return c["topo"], out


# ----------------------------------------------------------------------------- placement
@dataclass
class Island:
    """Diffusion island of one row: columns (S/D nets) and gates between them."""
    cols: list[str]                         # net of each S/D column (len = gates + 1)
    gates: list[tuple[str, str, int]]       # (device name, gate net, finger width nm) per gate
    slot0: int = 0                          # slot of the first column

    def slots(self) -> int:
        return 2 * len(self.gates) + 1


def _device_island(dv: Device, flip: bool) -> Island:
    fw = dv.fingers()
    a, b = (dv.d, dv.s) if flip else (dv.s, dv.d)
    cols = [a if i % 2 == 0 else b for i in range(len(fw) + 1)]
    return Island(cols, [(dv.name, dv.g, w) for w in fw])


def _chain(devs: list[Device], first: int = 0) -> list[Island]:
    """Greedy diffusion chaining: starting from device ``first``, append the device (and
    orientation) whose first column net equals the current last column net; otherwise start
    a new island (next device in list order)."""
    left = list(devs)
    out: list[Island] = []
    start = left.pop(first)
    out.append(_device_island(start, flip=start.d in RAILS))
    while left:
        end = out[-1].cols[-1]
        pick = None
        for dv in left:
            for flip in (False, True):
                isl = _device_island(dv, flip)
                if isl.cols[0] == end:
                    pick = (dv, isl)
                    break
            if pick:
                break
        if pick:
            dv, isl = pick
            out[-1].cols += isl.cols[1:]
            out[-1].gates += isl.gates
            left.remove(dv)
            continue
        dv = left.pop(0)
        out.append(_device_island(dv, flip=dv.d in RAILS))
    return out


def _aligned(devs: list[Device], n: list[Island]) -> list[Island]:
    """p row placed against a placed n row: each p device goes where its gate slot meets an
    n gate of the same net (if it can), merging diffusion with the previous p device when the
    touching nets agree and the positions allow it."""
    gate_slot: dict[str, list[int]] = {}
    for isl in n:
        for j, (_, g, _) in enumerate(isl.gates):
            gate_slot.setdefault(g, []).append(isl.slot0 + 2 * j + 1)

    def want(dv: Device) -> int:
        return min(gate_slot.get(dv.g, [10 ** 6]))
    out: list[Island] = []
    last = -2
    for dv in sorted(devs, key=want):
        best = None
        for flip in (False, True):
            isl = _device_island(dv, flip)
            wish = want(dv) - 1 if want(dv) < 10 ** 6 else -10
            merge = bool(out) and isl.cols[0] == out[-1].cols[-1]
            for s0 in ([last] if merge else []) + [last + 2]:
                s = max(s0, wish) if s0 == last + 2 else s0
                if s != last and s < last + 2:
                    continue
                cost = (abs(s + 1 - want(dv)) if want(dv) < 10 ** 6 else 0, s)
                if best is None or cost < best[0]:
                    best = (cost, isl, s)
        _, isl, s = best
        if out and s == last:
            out[-1].cols += isl.cols[1:]
            out[-1].gates += isl.gates
        else:
            isl.slot0 = s
            out.append(isl)
        last = out[-1].slot0 + out[-1].slots() - 1
    return out


def _gate_pairs(nd: list[Device], pd: list[Device]) -> dict[str, str] | None:
    """n device -> p device with the same gate net (ties: the one sharing most S/D nets, then
    name order), one to one; None if some n device finds no partner.  For a transmission gate
    (n gate cb, p gate cc) the partner is the p device of the *other* gate that has cb on its gate,
    so every pair's poly runs straight through both rows on one gate contact."""
    left = {d.name: d for d in pd}
    out = {}
    for d in nd:
        c = [q for q in left.values() if q.g == d.g]
        if not c:
            return None
        q = max(c, key=lambda q: (len({q.d, q.s} & {d.d, d.s}), q.name == "MP" + d.name[2:], -ord(q.name[-1])))
        out[d.name] = q.name
        del left[q.name]
    return out


def _paired(nd: list[Device], pd: list[Device], start: int = 0,
            by_gate: bool = False) -> tuple[list[Island], list[Island]] | None:
    """Complementary pairs (MNx with MPx; with ``by_gate`` the p device of the same gate net,
    see :func:`_gate_pairs`) on the same slots, so their S/D and gate lines line up;
    a pair abuts the previous one (shared columns in both rows) when both rows' touching nets
    agree, else it starts two slots on.  Greedy chaining from pair ``start``.  None if the
    devices do not pair up one to one with single fingers."""
    pm = {d.name: d for d in pd}
    gm = _gate_pairs(nd, pd) if by_gate else None
    if by_gate and gm is None:
        return None
    pairs = []
    for d in nd:
        q = pm.get(gm[d.name] if gm else "MP" + d.name[2:])
        if q is None or len(d.fingers()) != 1 or len(q.fingers()) != 1:
            return None
        pairs.append((d, q))
    if len(pairs) != len(pd):
        return None
    left = list(pairs)
    first = left.pop(start)
    n_out: list[Island] = []
    p_out: list[Island] = []

    def orient(pair, end_n=None, end_p=None):
        best = None
        for fn in (False, True):
            for fp in (False, True):
                a, b = _device_island(pair[0], fn), _device_island(pair[1], fp)
                score = (a.cols[0] == end_n) + (b.cols[0] == end_p) + 0.5 * (a.cols[-1] == b.cols[-1])
                if best is None or score > best[0]:
                    best = (score, a, b)
        return best
    _, a, b = orient(first)
    a.slot0 = b.slot0 = 0
    n_out.append(a)
    p_out.append(b)
    while left:
        en, ep = n_out[-1].cols[-1], p_out[-1].cols[-1]
        pick = None
        for pair in left:
            sc, a, b = orient(pair, en, ep)
            if a.cols[0] == en and b.cols[0] == ep:
                pick = (pair, a, b)
                break
        if pick:
            pair, a, b = pick
            n_out[-1].cols += a.cols[1:]
            n_out[-1].gates += a.gates
            p_out[-1].cols += b.cols[1:]
            p_out[-1].gates += b.gates
        else:
            pair = left[0]
            _, a, b = orient(pair, en, ep)
            s0 = n_out[-1].slot0 + n_out[-1].slots() + 1
            a.slot0 = b.slot0 = s0
            n_out.append(a)
            p_out.append(b)
        left.remove(pair)
    return n_out, p_out


def _place_row(islands: list[Island], offset: int) -> int:
    """Assign slots (islands 2 slots apart, first at ``offset``); returns the last used slot."""
    s = offset
    last = offset
    for isl in islands:
        isl.slot0 = s
        last = s + isl.slots() - 1
        s = last + 2
    return last


@dataclass
class Term:
    net: str
    lo: int      # li1 extent of the terminal itself (nm)
    hi: int
    kind: str    # "sd" | "g"


@dataclass(frozen=True)
class Route:
    """Tracks of one net: n-side terminals on ``yn``, p-side on ``yp`` (nm); when they differ a
    vertical li1 line in slot ``join`` (free, or a slot the net holds in both rows) ties them."""
    yn: int
    yp: int
    join: int | None = None
    m2: bool = False        # the net runs on met2 at y = yn (= yp): met1 only as via pads (see segments)


@dataclass
class Plan:
    cell: str
    topo: str
    pins: list[str]
    n: list[Island]
    p: list[Island]
    nslots: int
    terms: dict[tuple[int, str], Term]      # (slot, row) -> terminal
    route: dict[str, "Route"] = field(default_factory=dict)   # net -> its track(s)
    note: str = ""
    width: int = 0

    @property
    def track(self) -> dict[str, int]:
        """net -> track y of its n-side terminals (nm)."""
        return {k: v.yn for k, v in self.route.items()}

    @property
    def area_um2(self) -> float:
        return self.width * H * 1e-6


def slot_x(s: int) -> int:
    """Centre x (nm) of slot s (slot 0 one pitch in from the left cell edge)."""
    return (s + 1) * PITCH


def _terms(n: list[Island], p: list[Island]) -> dict[tuple[int, str], Term]:
    t: dict[tuple[int, str], Term] = {}
    for row, isls in (("n", n), ("p", p)):
        for isl in isls:
            for i, net in enumerate(isl.cols):
                ws = [isl.gates[j][2] for j in (i - 1, i) if 0 <= j < len(isl.gates)]
                wmin = min(ws)
                if row == "n":
                    lo, hi = Y["nd1"] - wmin + r("licon.5a") - LI_PAD, Y["nd1"] - r("licon.5a") + LI_PAD
                else:
                    lo, hi = Y["pd0"] + r("licon.5a") - LI_PAD, Y["pd0"] + wmin - r("licon.5a") + LI_PAD
                t[(isl.slot0 + 2 * i, row)] = Term(net, lo, hi, "sd")
            seen = set()
            for j, (dname, g, w) in enumerate(isl.gates):
                if dname in seen:
                    continue      # one gate contact per device (its fingers share a poly strap)
                seen.add(dname)
                if row == "n":
                    lo, hi = Y["ng0"] - LI_PAD, Y["ng1"] + LI_PAD
                else:
                    lo, hi = Y["pg0"] - LI_PAD, Y["pg1"] + LI_PAD
                t[(isl.slot0 + 2 * j + 1, row)] = Term(g, lo, hi, "g")
    # an n and a p gate of one net on one slot share the n contact: the poly runs straight through
    for (s, row), tt in list(t.items()):
        if row == "p" and tt.kind == "g":
            o = t.get((s, "n"))
            if o is not None and o.kind == "g" and o.net == tt.net:
                del t[(s, row)]
    return t


RAILS = ("VDD", "VSS")


def _m1_min_len() -> int:
    """Shortest met1 track segment meeting m1.6 (area) at the track width (nm)."""
    from somni.layout.rules import area_nm2
    return -(-(-(-area_nm2("m1.6") // TRACK_W)) // GRID_NM) * GRID_NM + 2 * GRID_NM


def _line(term: Term, row: str, y: int | None) -> tuple[int, int]:
    """li1 extent of a terminal's vertical line, given its track y (None for a rail net)."""
    lo, hi = term.lo, term.hi
    if term.net == "VSS" and row == "n":
        lo = 0                  # into the tap strip's li1, which reaches the cell edge
    elif term.net == "VDD" and row == "p":
        hi = H
    if y is not None:
        lo, hi = min(lo, y - r("ct.1") // 2), max(hi, y + r("ct.1") // 2)
    return lo, hi


def _slots_of(pl: Plan, net: str) -> tuple[list[int], list[int]]:
    ns = [s for (s, row), t in pl.terms.items() if t.net == net and row == "n"]
    ps = [s for (s, row), t in pl.terms.items() if t.net == net and row == "p"]
    return ns, ps


def m2_pads(pl: Plan, net: str) -> list[tuple[int, int, int]]:
    """Met1 via pads (y, x0, x1) of a met2-routed net: one per terminal slot, PAD_H tall (via1
    enclosure), long enough for m1.6; pads closer than m1.2 merged."""
    rt = pl.route[net]
    ns, ps = _slots_of(pl, net)
    half = max(_m1_min_area_w(PAD_H), r("via.1a") + 2 * r("via.5a")) // 2
    out: list[list[int]] = []
    for s in sorted(set(ns + ps)):
        x0, x1 = snap(slot_x(s) - half), snap(slot_x(s) + half, up=True)
        if out and x0 - out[-1][2] < r("m1.2"):
            out[-1][2] = x1
        else:
            out.append([rt.yn, x0, x1])
    return [tuple(v) for v in out]


def m2_wire(pl: Plan, net: str) -> tuple[int, int, int]:
    """Met2 centre line (y, x0, x1) of a met2-routed net, between its outermost via centres."""
    ns, ps = _slots_of(pl, net)
    ss = ns + ps
    return pl.route[net].yn, slot_x(min(ss)), slot_x(max(ss))


def segments(pl: Plan, net: str, rt: Route | None = None) -> list[tuple[int, int, int]]:
    """Met1 track segments (y, x0, x1) of a routed net (nm), at least m1.6 in area.  A met2-routed
    net's met1 is its via pads (PAD_H tall, see :func:`m2_pads`)."""
    rt = rt or pl.route[net]
    if rt.m2:
        q = Plan(pl.cell, pl.topo, pl.pins, pl.n, pl.p, pl.nslots, pl.terms, {**pl.route, net: rt})
        return m2_pads(q, net)
    ns, ps = _slots_of(pl, net)
    j = [rt.join] if rt.join is not None else []
    groups = [(rt.yn, ns + ps + j)] if rt.yn == rt.yp else [(rt.yn, ns + j), (rt.yp, ps + j)]
    out = []
    amin = _m1_min_len()
    for y, ss in groups:
        if not ss:
            continue
        x0, x1 = slot_x(min(ss)) - M1_END, slot_x(max(ss)) + M1_END
        if x1 - x0 < amin:
            c = (x0 + x1) // 2
            x0, x1 = c - amin // 2 - GRID_NM, c + amin // 2 + GRID_NM
        out.append((y, snap(x0), snap(x1, up=True)))
    return out


PAD_H = r("via.1a") + 2 * r("via.4a")      # met1 via pad height (via1 enclosure across the track)


def _m1_min_area_w(h: int) -> int:
    from somni.layout.rules import area_nm2
    return -(-(-(-area_nm2("m1.6") // h)) // GRID_NM) * GRID_NM + 2 * GRID_NM


def _route(pl: Plan, split: bool = False, extra: int = 0) -> bool:
    """Backtracking track assignment; fills pl.route.  With ``split`` a net may take one track
    for its n-side and one for its p-side terminals, joined in a free slot (``extra`` free
    slots may be added at the right end).  False if no assignment exists within the budget."""
    nets: dict[str, list[tuple[int, str]]] = {}
    for (s, row), t in pl.terms.items():
        if t.net not in RAILS:
            nets.setdefault(t.net, []).append((s, row))
    for pn in pl.pins:
        if pn not in RAILS and pn not in nets:
            return False
    used = {s for s, _ in pl.terms}
    free = [s for s in range(pl.nslots + extra) if s not in used]
    pairs = [(pl.terms.get((s, "n")), pl.terms.get((s, "p"))) for s in sorted(used)]
    pairs = [(a, b) for a, b in pairs if a and b and a.net != b.net]
    order = sorted(nets, key=lambda n: -len(nets[n]))
    sp = r("li.3")
    m1s = r("m1.2")
    segs: dict[str, list[tuple[int, int, int]]] = {}
    joins: dict[int, str] = {}

    def pref(net: str, row: str | None) -> float:
        ys = [(t.lo + t.hi) / 2 for (_, rw), t in pl.terms.items() if t.net == net and (row is None or rw == row)]
        return sorted(ys)[len(ys) // 2]

    cands: dict[str, list[Route]] = {}
    for net, st in nets.items():
        c = [Route(y, y) for y in sorted(TRACKS, key=lambda t: (abs(t - pref(net, None)), t))]
        rows = {rw for _, rw in st}
        if split and rows == {"n", "p"}:
            both = sorted({s for s, rw in st if (s, "n") in pl.terms and (s, "p") in pl.terms
                           and pl.terms[(s, "n")].net == net == pl.terms[(s, "p")].net})
            mid = sum(s for s, _ in st) / len(st)
            js = both + sorted(free, key=lambda s: abs(s - mid))[:3]
            pn, pp = pref(net, "n"), pref(net, "p")
            sc = []
            for yn in TRACKS:
                for yp in TRACKS:
                    if yn < yp:
                        for k, j in enumerate(js):
                            sc.append((abs(yn - pn) + abs(yp - pp) + 200 * k, Route(yn, yp, j)))
            c += [rt for _, rt in sorted(sc, key=lambda v: v[0])]
        cands[net] = c

    def y_of(t: Term, row: str, net: str, rt: Route, optimistic: int) -> int | None:
        if t.net in RAILS:
            return None
        q = rt if t.net == net else pl.route.get(t.net)
        if q is None:
            return optimistic
        return q.yn if row == "n" else q.yp

    def ok(net: str, rt: Route) -> bool:
        if rt.join is not None and rt.join in joins and rt.join not in {s for s, _ in nets[net]}:
            return False
        mine = segments(pl, net, rt)
        for other, so in segs.items():
            for (y, x0, x1) in mine:
                for (yo, a0, a1) in so:
                    if yo == y and not (x1 + m1s <= a0 or a1 + m1s <= x0):
                        return False
        for a, b in pairs:
            if net not in (a.net, b.net):
                continue
            ya = y_of(a, "n", net, rt, TRACKS[0])
            yb = y_of(b, "p", net, rt, TRACKS[-1])
            _, ahi = _line(a, "n", ya)
            blo, _ = _line(b, "p", yb)
            if ahi + sp > blo:
                return False
        return True

    budget = [20000]    # search nodes; an arrangement that needs more is dropped

    def rec(i: int) -> bool:
        if i == len(order):
            return True
        budget[0] -= 1
        if budget[0] < 0:
            return False
        net = order[i]
        for rt in cands[net]:
            if ok(net, rt):
                pl.route[net] = rt
                segs[net] = segments(pl, net, rt)
                if rt.join is not None:
                    joins[rt.join] = net
                if rec(i + 1):
                    return True
                del pl.route[net], segs[net]
                if rt.join is not None and joins.get(rt.join) == net:
                    del joins[rt.join]
        return False

    return rec(0)


def _route_bands(pl: Plan) -> bool:
    """Two-band routing: every net's n-side terminals go to a track below the n gate contacts,
    its p-side terminals to a track above the p gate contacts (then no n/p li1 lines of one slot
    can collide), the two parts joined by a li1 line in a slot the net holds in both rows or in a
    free slot (added at the right end if needed).  Tracks by left-edge interval packing."""
    half = r("ct.1") // 2
    lo_band = [y for y in TRACKS if y + half <= Y["nband_top"]]     # n lines below the n pads / p contacts
    hi_band = [y for y in TRACKS if y - half >= Y["pband_bot"]]     # p lines above the p pads / n contacts
    nets: dict[str, dict[str, list[int]]] = {}
    for (s, row), t in pl.terms.items():
        if t.net not in RAILS:
            nets.setdefault(t.net, {"n": [], "p": []})[row].append(s)
    used = {s for s, _ in pl.terms}
    free = [s for s in range(pl.nslots) if s not in used]
    extra = pl.nslots
    joins: dict[str, int | None] = {}
    for net in sorted(nets, key=lambda k: -len(nets[k]["n"] + nets[k]["p"])):
        ns, ps = nets[net]["n"], nets[net]["p"]
        if not ns or not ps:
            joins[net] = None
            continue
        both = sorted(set(ns) & set(ps))
        both = [s for s in both if pl.terms[(s, "n")].net == pl.terms[(s, "p")].net == net]
        if both:
            joins[net] = both[0]
            continue
        mid = sum(ns + ps) / len(ns + ps)
        if free:
            j = min(free, key=lambda s: abs(s - mid))
            free.remove(j)
        else:
            j = extra
            extra += 1
        joins[net] = j
    pl.nslots = max(pl.nslots, extra)
    parts: list[tuple[str, str, int, int]] = []       # (net, band, x0, x1)
    for net, st in nets.items():
        j = [joins[net]] if joins[net] is not None else []
        for band, ss in (("n", st["n"]), ("p", st["p"])):
            if band == "p" and st["n"] and set(ss) <= set(j):
                continue      # p side only in the joining slot: its li1 line already reaches the n track
            if ss:
                tmp = [slot_x(x) for x in ss + j]
                parts.append((net, band, min(tmp), max(tmp)))
    amin = _m1_min_len()
    got: dict[tuple[str, str], int] = {}
    placed: dict[int, list[tuple[str, int, int]]] = {}      # track y -> (net, x0, x1)
    opp = _opposed(pl)
    gates: dict[str, int] = {}
    for (s, row), t in pl.terms.items():
        if t.kind == "g":
            gates[t.net] = gates.get(t.net, 0) + 1

    def quiet(net: str, y: int, a0: int, a1: int) -> bool:
        """No net switching against ``net`` on a neighbouring track over the same x range."""
        for yy in (y - TRACK, y + TRACK):
            for o, b0, b1 in placed.get(yy, []):
                if (net, o) in opp and b0 < a1 and a0 < b1:
                    return False
        return True
    for band, ys in (("n", lo_band), ("p", hi_band)):
        mine = [q for q in parts if q[1] == band]
        # nets with the most gate loads first (the clocks), each on the free track nearest its
        # gate row; then the others by left edge
        mine.sort(key=lambda q: (-gates.get(q[0], 0) if gates.get(q[0], 0) >= FIRST_GATES else 0, q[2]))
        for net, b, x0, x1 in mine:
            a0, a1 = x0 - M1_END, x1 + M1_END
            if a1 - a0 < amin:
                c = (a0 + a1) // 2
                a0, a1 = c - amin // 2 - GRID_NM, c + amin // 2 + GRID_NM
            # band n: nearest the gate row first (top of the band); band p: bottom first;
            # a track beside an opposed net's segment only if there is no other
            order = sorted(ys, reverse=True) if band == "n" else sorted(ys)
            free_y = [y for y in order
                      if all(b1 + r("m1.2") <= a0 or a1 + r("m1.2") <= b0 for _, b0, b1 in placed.get(y, []))]
            if not free_y:
                pl.note = f"band {band} full at {net} ({len(ys)} tracks)"
                return False
            first = gates.get(net, 0) >= FIRST_GATES
            y = None
            if first and SPACED:      # a clock net: neighbouring tracks kept empty over its span
                for yy in free_y:
                    if all(all(b1 + r("m1.2") <= a0 or a1 + r("m1.2") <= b0 for _, b0, b1 in placed.get(y2, []))
                           for y2 in (yy - TRACK, yy + TRACK)):
                        y = yy
                        for y2 in (yy - TRACK, yy + TRACK):
                            placed.setdefault(y2, []).append(("", a0, a1))
                        break
            if y is None:
                y = next((y for y in free_y if quiet(net, y, a0, a1)), free_y[0])
            got[(net, band)] = y
            placed.setdefault(y, []).append((net, a0, a1))
    for net, st in nets.items():
        yn = got.get((net, "n"), got.get((net, "p")))
        yp = got.get((net, "p"), yn)
        pl.route[net] = Route(yn, yp, joins[net])
    return True


def route_errors(pl: Plan) -> list[str]:
    """Geometric conflicts of a plan's routes: met1 shapes of two nets closer than m1.2 (tracks
    TRACK_W tall, via pads PAD_H tall), met2 lines of two nets on one y overlapping, li1 lines of one
    slot (n side, p side) closer than li.3, two joins in one slot or a join in a slot another net
    holds.  Empty if none."""
    out = []
    sp = r("m1.2")
    rects = []
    for net, rt in pl.route.items():
        h = PAD_H if rt.m2 else TRACK_W
        rects += [(net, x0, y - h // 2, x1, y + h - h // 2) for (y, x0, x1) in segments(pl, net)]
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if a[0] != b[0] and a[1] - sp < b[3] and b[1] - sp < a[3] and a[2] - sp < b[4] and b[2] - sp < a[4]:
                out.append(f"met1 {a[0]}/{b[0]}")
    m2 = [(net,) + m2_wire(pl, net) for net, rt in pl.route.items() if rt.m2]
    for i, a in enumerate(m2):
        for b in m2[i + 1:]:
            if a[1] == b[1] and not (a[3] + 2 * PITCH <= b[2] or b[3] + 2 * PITCH <= a[2]):
                out.append(f"met2 {a[0]}/{b[0]}")
    for (s, row), t in pl.terms.items():
        o = pl.terms.get((s, "p"))
        if row != "n" or o is None or o.net == t.net:
            continue
        rt, ro = pl.route.get(t.net), pl.route.get(o.net)
        _, hi = _line(t, "n", None if rt is None else rt.yn)
        lo, _ = _line(o, "p", None if ro is None else ro.yp)
        if hi + r("li.3") > lo:
            out.append(f"li1 slot {s} {t.net}/{o.net}")
    joins: dict[int, str] = {}
    for net, rt in pl.route.items():
        if rt.join is not None and rt.yn != rt.yp:
            if rt.join in joins:
                out.append(f"join {rt.join} {joins[rt.join]}/{net}")
            joins[rt.join] = net
            for row in "np":
                t = pl.terms.get((rt.join, row))
                if t is not None and t.net != net:
                    out.append(f"join {rt.join} {net} over {t.net}")
    return out


def _opposed(pl: Plan) -> set[tuple[str, str]]:
    """Net pairs that switch against each other: the input and output of an inverting stage
    (a device pair of one gate net whose n and p drains meet on one net), both orders.  Their
    coupling counts about twice (Miller), so the router keeps them off neighbouring tracks."""
    out = set()
    devs = cell_spec(pl.cell)[1]
    for a in devs:
        for b in devs:
            if a.pol == "n" and b.pol == "p" and a.g == b.g and a.g not in RAILS:
                for x in {a.d, a.s} & {b.d, b.s}:
                    if x not in RAILS and {a.d, a.s} - {x} == {"VSS"} and {b.d, b.s} - {x} == {"VDD"}:
                        out |= {(a.g, x), (x, a.g)}
    return out


SPACED = False        # two-band router: keep the tracks beside a clock net empty (measured: no gain)
# Floorplans (n devices left to right; each with the p device of the same gate net, see _gate_pairs):
# DFF = master latch, master transmission gates, clock inverters, slave transmission gates, slave
# latch, so the clocks cb / cc span only the gates between the two TG pairs.  Chosen by simulation
# (extracted clock-to-Q, tt / 25 C / 0.6 V, into 4 extracted INV X1) over 60 orders of these groups
# and ~50 searched placements: 10.89 / 10.24 ns rise / fall; the least-wire search gave 11.0-11.6 ns.
FLOORPLANS = {"dff": "MNM3 MNM2 MNM1 MNT1 MNT2 MNC1 MNC2 MNT3 MNT4 MNS1 MNS2 MNS3"}
# Measured track choice (topology -> net -> (n-side y, p-side y[, on met2]), nm), replacing the packed
# tracks of the floorplan: cc (the clock that only the rising clock-to-Q waits for) on met2 over
# short li1 stubs; the rest by a simulated local search (random one- to three-net moves, 12 per
# batch, kept when the worse of the two margins, rise/fall vs schematic against 15 % and the
# rise/fall skew against 5 %, improved), on the low-p template.  Extracted clock-to-Q 10.57 / 10.09 ns;
# after the poly.7 fix (SD_LEN: sa's diffusion +0.14 um2) the CLK->Q arc read +15.55 %, and a
# coordinate search (each net on every free track, kept only where the modulator's pin access
# still finds via positions) moved sf, CLK, Q and ma: +14.99 %, clock-to-Q 10.58 / 10.12 ns.
ROUTES: dict[str, dict[str, tuple]] = {"dff": {"mf": (2220, 4440), "mb": (1480, 5550), "x1": (1850, 1850), "RN": (1110, 1110), "ma": (2590, 2590), "D": (1850, 4070), "cb": (5180, 5180), "cc": (3330, 3330, True), "CLK": (4070, 4070), "sa": (4070, 4070), "sf": (1480, 4810), "Q": (3700, 3700), "x2": (740, 740)}}
FIRST_GATES = 3       # nets with at least this many gate contacts are packed first (two-band router)
BAND_TRIALS = 200     # seeded random device orders tried by the two-band router (the DFF)


def _wire_cost(pl: Plan) -> int:
    """Wiring figure of a routed plan (nm): met1 segment lengths plus li1 line lengths beyond
    the terminals (track stubs and joins), each net's weighted by 1 + its number of gate
    contacts (a clock net's capacitance is what slows the cell), plus the cell width."""
    wt: dict[str, int] = {}
    for t in pl.terms.values():
        wt[t.net] = wt.get(t.net, 1) + (t.kind == "g")
    c = pl.width
    for net, rt in pl.route.items():
        c += wt.get(net, 1) * sum(x1 - x0 for _, x0, x1 in segments(pl, net))
        if rt.join is not None:
            c += wt.get(net, 1) * abs(rt.yn - rt.yp)
    for (s, row), t in pl.terms.items():
        rt = pl.route.get(t.net)
        if rt is not None:
            y = rt.yn if row == "n" else rt.yp
            c += wt.get(t.net, 1) * max(0, t.lo - y, y - t.hi)
    return c


@lru_cache(maxsize=None)
def plan(cell: str) -> Plan:
    """Placement and track routing of one cell (pure; cached).  Tries p-row offsets against
    the n row and keeps the narrowest routable arrangement."""
    with _template(cell_spec(cell)[0]):
        return _plan(cell)


def _plan(cell: str) -> Plan:
    topo, devs = cell_spec(cell)
    pins = TOPOS[topo].pins
    nd = [d for d in devs if d.pol == "n"]
    pd = [d for d in devs if d.pol == "p"]
    best = None

    def consider(n: list[Island], p: list[Island]) -> None:
        nonlocal best
        ends = [i.slot0 + i.slots() - 1 for i in n + p]
        starts = [i.slot0 for i in n + p]
        if min(starts) < 0:
            return
        nslots = max(ends) + 1
        if best is not None and nslots >= best.nslots:
            return
        pl = Plan(cell, topo, pins, n, p, nslots, _terms(n, p))
        if _route(pl):
            pl.width = (nslots + 1) * PITCH
            best = pl
    for first in range(len(nd)):
        n = _chain(nd, first)
        _place_row(n, 0)
        consider(n, _aligned(pd, n))
        for off_n in range(0, 6):
            for off_p in range(0, 6):
                if off_n and off_p:
                    continue
                n = _chain(nd, first)
                p = _chain(pd)
                _place_row(n, off_n)
                _place_row(p, off_p)
                consider(n, p)
    if best is None and topo in FLOORPLANS:     # a measured floorplan (two-band routing)
        order = {d.name: d for d in nd}
        pr = _paired([order[x] for x in FLOORPLANS[topo].split()], pd, 0, by_gate=True)
        if pr is not None:
            n, p = pr
            ends = [i.slot0 + i.slots() - 1 for i in n + p]
            pl = Plan(cell, topo, pins, n, p, max(ends) + 1, _terms(n, p))
            if _route_bands(pl):
                pl.width = (pl.nslots + 1) * PITCH
                if topo in ROUTES:      # measured track choice replaces the packed one (joins kept)
                    pl.route = {k: Route(*ROUTES[topo][k][:2], v.join, *ROUTES[topo][k][2:]) if k in ROUTES[topo] else v
                                for k, v in pl.route.items()}
                    bad = route_errors(pl)
                    assert not bad, (cell, bad)
                    pl.note = "measured routes"
                best = pl
    if best is None:     # no single-track routing: two-band routing (n-side / p-side tracks)
        import random
        rng = random.Random(1)          # fixed seed: the same layout every run
        orders = [(list(nd), list(pd))]
        for _ in range(BAND_TRIALS):
            nn, pp = list(nd), list(pd)
            rng.shuffle(nn)
            rng.shuffle(pp)
            orders.append((nn, pp))
        best_cost = None
        tries = [(nd, k, g) for g in (False, True) for k in range(len(nd))] + [(nn, 0, True) for nn, _ in orders]
        for nn, k, by_gate in tries:
            pr = _paired(nn, pd, k, by_gate)
            if pr is None:
                continue
            n, p = pr
            ends = [i.slot0 + i.slots() - 1 for i in n + p]
            pl = Plan(cell, topo, pins, n, p, max(ends) + 1, _terms(n, p))
            if _route_bands(pl):
                pl.width = (pl.nslots + 1) * PITCH
                cost = _wire_cost(pl)
                if best_cost is None or cost < best_cost:
                    best, best_cost = pl, cost
        for nn, pp in orders:
            for variant in range(3):
                n = _chain(nn, 0)
                _place_row(n, 0)
                if variant == 2:
                    p = _aligned(pp, n)
                else:
                    p = _chain(pp, 0)
                    _place_row(p, variant)
                ends = [i.slot0 + i.slots() - 1 for i in n + p]
                pl = Plan(cell, topo, pins, n, p, max(ends) + 1, _terms(n, p))
                if not _route_bands(pl):
                    continue
                pl.width = (pl.nslots + 1) * PITCH
                cost = _wire_cost(pl)
                if best_cost is None or cost < best_cost:
                    best, best_cost = pl, cost
    if best is None:
        raise RuntimeError(f"{cell}: no routable placement")
    return best


def cell_area(cell: str) -> float:
    """Cell area in um2 (width x row height), from the layout plan."""
    return plan(cell).area_um2


# ----------------------------------------------------------------------------- drawing
def _fill_x(d: Drawer, cut: str, x0: int, x1: int, yc: int) -> None:
    """One row of cuts of layer ``cut`` centred on each slot between x0 and x1 (inclusive of
    slots whose cut fits), at height yc."""
    s = r("ct.1") if cut == "mcon" else LIC
    k = 0
    while True:
        x = k * PITCH + PITCH // 2
        if x + s // 2 > x1:
            break
        if x - s // 2 >= x0:
            d.rect(cut, Box(x - s // 2, yc - s // 2, x - s // 2 + s, yc - s // 2 + s))
        k += 1


def draw(layout: kdb.Layout, cell: str) -> kdb.Cell:
    """Draw one cell from its :func:`plan` into a new klayout.db cell named ``cell``."""
    pl = plan(cell)
    with _template(pl.topo):
        return _draw(layout, cell, pl)


def _draw(layout: kdb.Layout, cell: str, pl: Plan) -> kdb.Cell:
    W = pl.width
    c = layout.create_cell(cell)
    d = Drawer(layout, c)
    e = r("sdm.enc")
    # rails, taps, wells, implant bands
    d.rect("prBoundary", Box(0, 0, W, H))
    vss = d.rect("met1", Box(0, 0, W, RAIL))
    vdd = d.rect("met1", Box(0, H - RAIL, W, H))
    # The tap strips and their li1 run out to the cell's top / bottom edge (the licons and mcons
    # stay centred in the rails): a row flipped about the x-axis (FS) and abutted at a shared rail
    # then merges its tap and li1 strips with this row's; ending at tap_n0 / the licon pad they left
    # 2 x 0.035 um of tap spacing (difftap.3 0.27) and 2 x 0.075 um of li1 spacing (li.3 0.17).
    for (t0, t1, bottom) in ((Y["tap_n0"], Y["tap_n1"], True), (Y["tap_p0"], Y["tap_p1"], False)):
        yc = (t0 + t1) // 2
        l0, l1 = yc - LIC // 2 - LI_PAD, yc + LIC // 2 + LI_PAD
        d.rect("tap", Box(0, 0, W, t1) if bottom else Box(0, t0, W, H))
        d.rect("li1", Box(0, 0, W, l1) if bottom else Box(0, l0, W, H))
        _fill_x(d, "licon1", r("licon.7"), W - r("licon.7"), yc)
        _fill_x(d, "mcon", r("m1.5"), W - r("m1.5"), yc)
    mid_n = snap((Y["tap_n1"] + Y["nd0"]) / 2)
    mid_p = Y["mid_p"]
    d.rect("psdm", Box(-e, -e, W + e, mid_n))
    d.rect("nsdm", Box(0, mid_n, W, Y["nd1"] + e))
    d.rect("psdm", Box(0, Y["pd0"] - e, W, mid_p))
    d.rect("nsdm", Box(-e, mid_p, W + e, H + e))
    d.rect("nwell", Box(-r("difftap.10"), Y["nw0"], W + r("difftap.10"), H + r("difftap.10")))
    d.rect("lvtn", Box(0, Y["nd0"] - r("lvtn.4b"), W, Y["pd1"] + r("lvtn.4b")))
    npc = r("licon.15")
    if not Y["p_contacts"]:
        d.rect("npc", Box(0, Y["ng0"] - npc, W, Y["ng1"] + npc))
    elif Y["pg0"] - Y["ng1"] - 2 * npc < r("npc.2"):      # the two contact rows share one npc band
        d.rect("npc", Box(0, Y["ng0"] - npc, W, Y["pg1"] + npc))
    else:
        d.rect("npc", Box(0, Y["ng0"] - npc, W, Y["ng1"] + npc))
        d.rect("npc", Box(0, Y["pg0"] - npc, W, Y["pg1"] + npc))

    half_l = L_NM // 2
    # devices
    for row, isls in (("n", pl.n), ("p", pl.p)):
        for isl in isls:
            ng = len(isl.gates)
            for j, (_, _, w) in enumerate(isl.gates):
                xg = slot_x(isl.slot0 + 2 * j + 1)
                # a finger's own width runs poly.7 past its gate on each side: a shared S/D column
                # is only PITCH - L/2 (0.185 um) from the gate, and where the neighbour finger is
                # narrower (a folded device's fingers differ by a grid step; series devices of
                # different W) the step would sit inside the source/drain length (poly.7 0.25)
                xl = min(slot_x(isl.slot0 + 2 * j) - (LIC // 2 + r("licon.5c") if j == 0 else 0),
                         xg - half_l - SD_LEN)
                xr = max(slot_x(isl.slot0 + 2 * j + 2) + (LIC // 2 + r("licon.5c") if j == ng - 1 else 0),
                         xg + half_l + SD_LEN)
                if row == "n":
                    d.rect("diff", Box(xl, Y["nd1"] - w, xr, Y["nd1"]))
                    d.rect("poly", Box(xg - half_l, Y["nd1"] - w - r("poly.8"), xg + half_l, Y["ng1"] + r("licon.8a")))
                else:
                    d.rect("diff", Box(xl, Y["pd0"], xr, Y["pd0"] + w))
                    o = pl.terms.get((isl.slot0 + 2 * j + 1, "n"))
                    shared = (o is not None and o.kind == "g" and o.net == isl.gates[j][1]
                              and (isl.slot0 + 2 * j + 1, "p") not in pl.terms)
                    yb = Y["ng1"] if shared else Y["pg0"] - r("licon.8a")
                    d.rect("poly", Box(xg - half_l, yb, xg + half_l, Y["pd0"] + w + r("poly.8")))
            # poly straps joining the fingers of one device
            j = 0
            while j < ng:
                k = j
                while k + 1 < ng and isl.gates[k + 1][0] == isl.gates[j][0]:
                    k += 1
                if k > j:
                    x0, x1 = slot_x(isl.slot0 + 2 * j + 1) - half_l, slot_x(isl.slot0 + 2 * k + 1) + half_l
                    if row == "n":
                        d.rect("poly", Box(x0, Y["ng0"] - r("licon.8a"), x1, Y["ng1"] + r("licon.8a")))
                    else:
                        d.rect("poly", Box(x0, Y["pg0"] - r("licon.8a"), x1, Y["pg1"] + r("licon.8a")))
                j = k + 1
    # terminals: contacts and li1 lines; mcons to the tracks
    for (s, row), t in pl.terms.items():
        x = slot_x(s)
        rt = pl.route.get(t.net)
        y = None if rt is None else (rt.yn if row == "n" else rt.yp)
        lo, hi = _line(t, row, y)
        orow = "p" if row == "n" else "n"
        other = pl.terms.get((s, orow))
        if other is not None and other.net == t.net:      # one merged line for both rows
            oy = None if rt is None else (rt.yn if orow == "n" else rt.yp)
            olo, ohi = _line(other, orow, oy)
            lo, hi = min(lo, olo), max(hi, ohi)
        d.rect("li1", Box(x - LIC // 2, lo, x + LIC // 2, hi))
        if t.kind == "sd":
            cl, ch = t.lo + LI_PAD, t.hi - LI_PAD
            cuts = d.cut_array("licon1", Box(x - LIC // 2, cl, x + LIC // 2, ch))
            assert cuts, (pl.cell, s, row)
        else:
            yl = Y["ng0"] if row == "n" else Y["pg0"]
            d.rect("licon1", Box(x - LIC // 2, yl, x + LIC // 2, yl + LIC))
            d.rect("poly", Box(x - LIC // 2 - r("licon.8"), yl - r("licon.8a"), x + LIC // 2 + r("licon.8"),
                               yl + LIC + r("licon.8a")))
        if y is not None and not (other is not None and other.net == t.net and row == "p" and rt.yn == rt.yp):
            cs = r("ct.1")
            d.rect("mcon", Box(x - cs // 2, y - cs // 2, x - cs // 2 + cs, y - cs // 2 + cs))
    # joins of split nets, tracks and pins
    cs = r("ct.1")
    for net, rt in pl.route.items():
        if rt.join is not None and rt.yn != rt.yp and (rt.join, "n") not in pl.terms:
            x = slot_x(rt.join)
            d.rect("li1", Box(x - LIC // 2, min(rt.yn, rt.yp) - cs // 2, x + LIC // 2, max(rt.yn, rt.yp) + cs // 2))
            for y in (rt.yn, rt.yp):
                d.rect("mcon", Box(x - cs // 2, y - cs // 2, x - cs // 2 + cs, y - cs // 2 + cs))
        if rt.m2:       # via pads, via1 at every terminal slot, a met2 line between them
            assert net not in pl.pins and rt.yn == rt.yp, (pl.cell, net)
            for (y, x0, x1) in segments(pl, net):
                d.rect("met1", Box(x0, y - PAD_H // 2, x1, y + PAD_H - PAD_H // 2))
            y, xa, xb = m2_wire(pl, net)
            v1 = r("via.1a")
            ex, ey = v1 // 2 + r("m2.5"), v1 // 2 + r("m2.4")
            for s in sorted({s for (s, _), t in pl.terms.items() if t.net == net}):
                x = slot_x(s)
                d.rect("via", Box(x - v1 // 2, y - v1 // 2, x - v1 // 2 + v1, y - v1 // 2 + v1))
                d.rect("met2", Box(x - ex, y - ey, x + ex, y + ey))
            if xb > xa:
                w2 = r("m2.1")
                d.rect("met2", Box(xa, y - w2 // 2, xb, y + w2 - w2 // 2))
            continue
        for k, (y, x0, x1) in enumerate(segments(pl, net)):
            b = d.rect("met1", Box(x0, y - TRACK_W // 2, x1, y + TRACK_W - TRACK_W // 2))
            if net in pl.pins and k == 0:
                d.pin("met1", b, net)
    d.pin("met1", vss, "VSS")
    d.pin("met1", vdd, "VDD")
    return c


# ----------------------------------------------------------------------------- GDS, reference, flow
def reference(cell: str) -> Path:
    """xschem LVS netlist (no ad/as/pd/ps) of the cell's committed schematic."""
    from . import xschem
    return xschem.netlist(xschem.SCH_DIR / f"{cell}.sch", lvs=True)


def write_cell(cell: str, out_dir: Path) -> Path:
    """One GDS holding only ``cell``; returns its path."""
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    draw(ly, cell)
    p = out_dir / f"{cell}.gds"
    ly.write(str(p))
    return p


def write_cells(out_dir: Path = LAYOUT_DIR / "cells", cells: list[str] | None = None) -> dict[str, Path]:
    return {c: write_cell(c, out_dir) for c in (cells or all_cell_names())}


def build(out_dir: Path) -> Built:
    """Flow entry (python -m somni.flow drc|lvs|pex --block cells): every cell placed once,
    abutted left to right in one row (top ``somni_cells``, shared rails; pins ``<cell>_<pin>``,
    VDD, VSS).  The reference is the cells' xschem LVS subckts plus the row subckt."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    dtop = Drawer(ly, top)
    x = 0
    subs, inst, ports = [], [], ["VDD", "VSS"]
    from . import xschem
    for cell in all_cell_names():
        c = draw(ly, cell)
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x, 0)))
        pl = plan(cell)
        txt = xschem.subckt_of(reference(cell))
        subs.append(txt.strip())
        nets = []
        for p in pl.pins:
            if p in RAILS:
                nets.append(p)
                continue
            net = f"{cell.removeprefix('somni_')}_{p}"
            y, x0, _ = segments(pl, p)[0]
            cx = x + x0 + M1_END
            dtop.pin("met1", Box(cx - M1_END, y - TRACK_W // 2, cx + M1_END, y + TRACK_W - TRACK_W // 2), net)
            nets.append(net)
            ports.append(net)
        inst.append(f"X{cell} {' '.join(nets)} {cell}")
        x += pl.width
    dtop.pin("met1", Box(0, 0, PITCH, RAIL), "VSS")
    dtop.pin("met1", Box(0, H - RAIL, PITCH, H), "VDD")
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    ref = out_dir / f"{TOP}.ref.spice"
    ref.write_text("* reference for blocks/cells (xschem LVS netlists + the row)\n" + "\n".join(subs)
                   + f"\n.subckt {TOP} {' '.join(ports)}\n" + "\n".join(inst) + "\n.ends\n")
    return Built(gds=gds, top=TOP, ref_spice=ref, ref_subckt=TOP)


def lvs_cells(cells: list[str] | None = None, out_dir: Path = LAYOUT_DIR / "cells") -> dict:
    """LVS of every cell on its own GDS against its xschem LVS netlist: {cell: LvsResult}."""
    from somni.flow.lvs import lvs
    from somni.sim import parallel
    cells = cells or all_cell_names()
    gds = write_cells(out_dir, cells)
    refs = {c: reference(c) for c in cells}
    res = parallel(lambda c: lvs(gds[c], c, refs[c], c, out_dir / "lvs" / c), cells)
    return dict(zip(cells, res))


def drc_cells(cells: list[str] | None = None, out_dir: Path = LAYOUT_DIR / "cells") -> dict:
    """DRC of every cell on its own GDS on the three decks (somni.flow.drc): {cell: DrcResult}."""
    from somni.flow.drc import drc
    from somni.sim import parallel
    cells = cells or all_cell_names()
    gds = write_cells(out_dir, cells)
    res = parallel(lambda c: drc(gds[c], c, out_dir / "drc" / c, 1), cells)
    return dict(zip(cells, res))


def pex_cells(cells: list[str] | None = None, mode: str = "c") -> dict[str, Path]:
    """C-only (or RC) extraction of every cell into build/cells/layout/cells_pex/<cell>.pex_<mode>.spice
    (the path blocks/cells/netlists.pex() reads)."""
    from somni.flow.pex import pex
    from somni.sim import parallel
    cells = cells or all_cell_names()
    gds = write_cells(LAYOUT_DIR / "cells", cells)
    work = LAYOUT_DIR / "cells_pex"
    refs = {c: reference(c) for c in cells}
    res = parallel(lambda c: pex(gds[c], c, refs[c], c, work / c, mode), cells)
    out = {}
    for c, rr in zip(cells, res):
        dst = work / f"{c}.pex_{mode}.spice"
        dst.write_text(rr.netlist.read_text())
        out[c] = dst
    return out


def png(path: Path = HERE / "layout.png", width: int = 1800) -> Path:
    """Picture of the cell row (``build`` output) with the kit's layer colours."""
    import os
    import klayout.lay as lay
    built = build(LAYOUT_DIR)
    v = lay.LayoutView()
    v.load_layout(str(built.gds), True)
    from somni.corners import pdk_root
    lyp = pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.exists():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    ly = kdb.Layout()
    ly.read(str(built.gds))
    bb = ly.top_cell().dbbox()
    v.save_image(str(path), width, int(width * bb.height() / bb.width()) + 40)
    return path


def recharacterise(cells: list[str] | None = None, cond=None) -> dict:
    """Re-characterise cells from the C-extracted netlist against the xschem netlist at
    tt / 25 C / 0.6 V.  Per cell and source: the characterisation arc of the cell's switched
    input (characterize.comb_arc: 3 slews x 3 loads, rise and fall), its input capacitance, and
    the FO4 delays (bench.fo4_delays, loads of the same netlist; DFF: clock-to-Q into 4 INV X1).
    Returns {cell: {...}}; ``worst_arc`` is the largest |pex / schematic - 1| over the 18 arc
    delays (the criterion, spec row cells_pex_delay), ``fo4`` the same for the FO4 rise/fall (row
    cells_pex_fo4: it includes the extracted input capacitance of the four loads; the DFF's
    clock-to-Q into 4 INV X1 is held by cells_pex_delay).  Needs pex_cells() first."""
    from somni.sim import Cond, parallel
    from somni.spec import row
    from . import check, characterize, netlists
    arc_row, fo4_row = row("cells_pex_delay"), row("cells_pex_fo4")
    cond = cond or Cond("tt", 25.0, 0.6)
    cells = cells or ["somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1"]
    jobs = [(c, src, kind) for c in cells for src in ("schematic", "pex") for kind in ("arc", "fo4")]

    def one(j):
        c, src, kind = j
        topo = netlists.topo_of(c)
        if TOPOS[topo].seq:
            if kind == "arc":      # the DFF's characterisation arc: CLK -> Q, 3 slews x 3 loads
                tab = characterize.dff_clkq_table(c, cond, netlists.text(c, src))
                return {"tplh": tab[2].tolist(), "tphl": tab[3].tolist(), "cin": None}
            q = check.clkq(cond, src)
            return [float(q.tcq_r[0]), float(q.tcq_f[0])]
        if kind == "arc":
            a = characterize.comb_arc(c, TOPOS[topo].switch, cond, netlists.text(c, src))
            return {"tplh": a.tplh.tolist(), "tphl": a.tphl.tolist(), "cin": a.cin}
        d = check.fo4(c, cond, src)
        return [float(d.tplh[0]), float(d.tphl[0])]
    res = dict(zip(jobs, parallel(one, jobs)))
    out = {}
    for c in cells:
        rec: dict = {"cond": cond.label}
        s_f, p_f = res[(c, "schematic", "fo4")], res[(c, "pex", "fo4")]
        rec["fo4_ns"] = {"schematic": [x * 1e9 for x in s_f], "pex": [x * 1e9 for x in p_f]}
        rec["fo4"] = max(abs(b / a - 1) for a, b in zip(s_f, p_f))
        s_a, p_a = res[(c, "schematic", "arc")], res[(c, "pex", "arc")]
        if s_a is not None:
            import numpy as np
            ds = np.array(s_a["tplh"] + s_a["tphl"])
            dp = np.array(p_a["tplh"] + p_a["tphl"])
            rec["arc_mid_ns"] = {"schematic": [s_a["tplh"][1][1] * 1e9, s_a["tphl"][1][1] * 1e9],
                                 "pex": [p_a["tplh"][1][1] * 1e9, p_a["tphl"][1][1] * 1e9]}
            rec["worst_arc"] = float(np.max(np.abs(dp / ds - 1)))
            if s_a["cin"] is not None:
                rec["cin_ff"] = {"schematic": s_a["cin"] * 1e15, "pex": p_a["cin"] * 1e15}
        else:
            rec["worst_arc"] = rec["fo4"]
        # the DFF: its clock-to-Q into 4 INV X1 (the spec row's bench) must hold the arc's bound too
        seq = TOPOS[netlists.topo_of(c)].seq
        rec["pass"] = (arc_row.passes(100 * rec["worst_arc"])
                       and (fo4_row if not seq else arc_row).passes(100 * rec["fo4"]))
        out[c] = rec
    LAYOUT_DIR.mkdir(parents=True, exist_ok=True)
    (LAYOUT_DIR / "pex_char.json").write_text(json.dumps(out, indent=1))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.cells.layout")
    ap.add_argument("--drc", action="store_true")
    ap.add_argument("--lvs", action="store_true")
    ap.add_argument("--pex", action="store_true")
    ap.add_argument("--char", action="store_true", help="re-characterise from the extracted netlists")
    ap.add_argument("--png", action="store_true", help="write blocks/cells/layout.png")
    ap.add_argument("--cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or all_cell_names()
    print(f"row height {H / 1000:.3f} um, slot pitch {PITCH / 1000:.3f} um, {len(TRACKS)} tracks")
    for c in cells:
        pl = plan(c)
        print(f"{c:16s} width {pl.width / 1000:6.3f} um  area {pl.area_um2:7.3f} um2  tracks {pl.track}")
    rc = 0
    if a.png:
        print(f"png: {png()}")
    if a.drc:
        for c, res in drc_cells(cells).items():
            print(f"drc {c}: {'PASS' if res.clean else 'FAIL'} {res.line()} "
                  f"{ {d.deck: d.by_rule for d in res.decks if d.by_rule} }")
            rc |= not res.clean
    if a.lvs:
        for c, res in lvs_cells(cells).items():
            print(f"lvs {c}: match={res.match} property_errors={res.property_errors} pin_errors={res.pin_errors} {res.notes}")
            rc |= not res.clean
    if a.pex:
        for c, p in pex_cells(cells).items():
            print(f"pex {c}: {p}")
    if a.char:
        from somni.spec import row
        for c, v in recharacterise(a.cells).items():
            print(f"char {c}: worst arc delay change {100 * v['worst_arc']:+.1f} % (cells_pex_delay "
                  f"{row('cells_pex_delay').limit_text()} %), "
                  f"FO4 change {100 * v['fo4']:.1f} %, {json.dumps({k: v[k] for k in v if k.endswith(('_ns', '_ff'))})}")
            rc |= not v["pass"]
    return int(rc)


if __name__ == "__main__":
    sys.exit(main())
