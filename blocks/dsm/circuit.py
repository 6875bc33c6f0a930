"""Transistor-level SOMNI modulator: sizing as code and the xschem schematics it writes.

``python -m blocks.dsm.circuit`` (re)writes blocks/dsm/xschem/*.sch|*.sym; ``netlist()``
netlists the top with xschem into build/dsm/netlist/.

Architecture (single-ended, all voltages around mid-rail VDD/2)
--------------------------------------------------------------
Two-phase, non-overlapping clocks p1/p2 (and complements) from the cell-set clock
generator; clock boosters (dsm_boost) give the nMOS of the signal-path switches gates at
~2 VDD.  Both integrators are inverter-based, with the swapped-plate (non-inverting) SC
branch, so that the loop is exactly the behavioural CIFF model.  There is no common-mode
node: every mid-rail reference is made from the rails by splitting a capacitor in two
halves whose reference plates go to vdda and to vss (the mean is VDD/2, exactly, from
low-impedance nodes).

* integrator 1: Cs1 = Cs1A + Cs1B, left plate = vin in p1, VREFP/VSS (bit 1/0) in p2 (DAC);
  right plates = vdda (A) / vss (B) in p1, virtual ground vx1 in p2.  Ci1 from vx1 to x1.
  x1 += Cs1/Ci1 * (vin - VDD/2 - vdac + vx1)  (non-inverting, like model.simulate).
* integrator 2: Cs2 = Cs2A + Cs2B, left plates = x1 in p1, vss (A) / vdda (B) in p2; right
  plates vdda (A) / vss (B) in p1, vx2 in p2: x2 += Cs2/Ci2 * (x1 - VDD + vx2).
* comparator: passive summer Cf0/Cf1/Cf2, each in halves (plates at vin/x1/x2 in p1, at
  vdda/vss in p2) onto node y; in p2 y is shorted to the output of an INV cell (auto-zero:
  the cell's trip point, mismatch offset included, is stored on the summer), in p1 the INV
  and a second INV amplify y, and a DFF cell (clocked by p1b, i.e. at the end of p1)
  latches the bit.
* DAC switch drivers: NAND2(p2, q) / NAND2(p2, qb) and INV cells give the enables of the
  VREFP and VSS transmission gates.
* trip trim: each integrator inverter has a base N/P pair plus three binary N segments
  and three binary P segments.  Bit k enables P segment k and disables N segment k
  (source switches; the bit's complement comes from an INV cell), so code c gives
  Wp/Wn = r0 (1 + c s) / (1 + (7 - c) s): the trip (~ n VT/2 ln(Wp/Wn) in weak
  inversion) moves in nearly equal steps, mid-code 3.5 = the cell-set balance r0.

Every switch is a transmission gate (nfet_01v8_lvt + pfet_01v8_lvt, L = 0.35 um); every
capacitor is cap_mim_m3_1 built from a 0.1 pF unit (Cf0 from a 20 fF unit).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from somni import BUILD, ROOT

from . import design as dsn
from . import xsch

HERE = Path(__file__).resolve().parent
XDIR = HERE / "xschem"
STANDIN = BUILD / "dsm" / "standin"          # transistor-level stand-ins while the cell set is missing
NETDIR = BUILD / "dsm" / "netlist"

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
# Integrator inverters: L and mid-code width set by settling at ss/0.55 V.  The hand analysis sized
# integrator 1 for 5 tau with beta = Ci1/(Ci1+Cs1) = 0.83, leaving out the inverter's own gate
# capacitance: at L = 1 um the gate load on vx1 is ~1.5 pF beside Ci1 = 2.5 pF (beta ~0.6) and
# tau ~0.5 us, so at ss/27 C/0.55 V x1 still moved 1.8 % of its step in the last 100 ns of p2
# (SNDR 66.0 dB, HD2 -66.9 dBc; blocks/dsm/README.md).  Gate C goes with W L and subthreshold gm
# with W / L: L = 0.7 um and 1.5x the width give 0.49 % (L = 0.85 um, 1.3x: 1.0 %) at a DC gain of
# ~31 dB (int_gain row 30 dB) and 1.5x the integrator current.
L_INT = 0.7          # integrator inverter length
L_SW = 0.35          # switches
S_TRIM = 0.69        # trim segment unit (fraction of the base width)
WN1_MID = 290.0      # um, integrator 1 nMOS width at mid-code
WN2_MID = 48.0       # um, integrator 2 (1/6: it drives Ci2 || Cs2 and Cf2 only)
W_TG1 = 4.0          # um, Cs1 / DAC switches
W_TG2 = 1.0          # um, Cs2 switches
W_TGF = 0.84         # um, summer switches
W_TGAZ = 0.42        # um, auto-zero switch
CU = 0.1e-12         # unit MiM
CU0 = 20e-15         # Cf0 unit
W_RP1, W_RN1 = 1.1, 1.4   # um, Cs1 rail switches (equal channel charge, unboosted)
W_TGV = 1.0          # um, Cs1 halves to vx1 (boosted TG)
W_MIN = 0.42         # um, Cs2 / summer rail switches
# Switches on charge-holding nodes (the virtual grounds vx1/vx2 through the Cs right plates,
# the comparator's summing node y).  pfet_01v8_lvt at L = 0.35 um leaks badly when "off" at
# Vsg = 0: W = 0.42 um, |Vds| = 0.3 V gives 0.86 nA (tt) / 16 nA (ff) / 26 pA (ss), 27 C; at
# L = 1 um 3.2 pA (tt) / 69 pA (ff); nfet_01v8_lvt at L = 0.35 um leaks 0.5 pA (tt) / 1 pA (ff).
# With L = 0.35 um pMOS on those nodes, ~10 nA flowed into vx2 at ff (x2 drifted 195 mV per
# clock cycle with Ci2 = 0.2 pF and the loop latched at both rails; ~20 mV/cycle at tt).
# Hence every pMOS touching those nodes has L = L_HOLD: the pMOS half of the switches to
# vx1/vx2/y (vx_tg) and the rail switches of the Cs right plates (the plate is on vx in p2);
# both rail switches of a pair get the same L so that their channel charges still cancel.
# The pMOS half is kept (gate p2b, on before the boosted nMOS): with nMOS-only switches the
# integrator-1 update of a 256-cycle tt record had HD2 -66 dB (fit of x1[n+1] - x1[n]), with
# the L = 1 um pMOS -86 dB, as with the old L = 0.35 um TG (-86 dB).
L_HOLD = 1.0
DAC_EN = "p2h"       # phase that enables the DAC switch drivers (see top_sch)
# Non-overlap feedback of the clock generator: phase -> the net whose fall lets it start (top_sch).
NONOVL_FROM = {"p2": "d1h", "p1": "p2h"}
CU1 = 50e-15         # Cs1 half-cap unit (Cs1 = 2 x 5 units)
# Clock boosters (see boost_sch): the nMOS of every signal-path switch gets a gate swinging
# 0 -> ~2 VDD.  Unboosted, a 4 um lvt TG at 0.6 V is 0.72 MOhm at 0.25 V (tt), 4.3 MOhm (ss):
# the input sampling network (TG + Cs1 + TG) settled only 5.4 tau (tt) / ~1 tau (ss) in a
# half period, a signal-dependent error that gave HD3 -43 dBc (tt) and -27 dBc (ss).
# Booster capacitor, 0.1 pF units.  High level VDD (1 + Cb / (Cb + Cload)), Cload = switch gates plus
# the routed boosted net: extracted 86 (p1h), 158 (p2h), 107 fF (d1h) of wiring beside ~30 fF of gates.
# Sized for 1.09 V at 0.6 V with Cload = 200 fF: Cb >= 0.9 pF.  At 3 units (gates only) the extracted
# loop's input switches turned signal dependent: HD2 -31.6 dBc in the stage-1 fit, 33 dB SNDR (README).
CB_UNITS = 9
W_KN, W_KP = 4.0, 2.0      # kick inverter driving Cb
W_PRE = 2.0                # cross-coupled precharge nMOS
W_DRN, W_DRP = 3.0, 2.0    # boosted-gate driver
CH_UNITS = 3               # H-node kick capacitor, 20 fF units

CELLS = {"inv": "somni_inv_x1", "nand2": "somni_nand2_x1", "nor2": "somni_nor2_x1", "dff": "somni_dff_x1"}
CELL_DIR = ROOT / "blocks" / "cells" / "xschem"


def cells_present() -> bool:
    return all((CELL_DIR / f"{c}.sym").exists() and (CELL_DIR / f"{c}.sch").exists() for c in CELLS.values())


R0 = 0.351           # Wp/Wn for a mid-rail trip at L = L_INT and WIDE devices (balance_ratio(); tt/27C/0.6V)


def balance_ratio(cond=None, w: float = 10.0) -> float:
    """Wp/Wn putting an L = L_INT lvt inverter's trip point at VDD/2, with the narrower device
    at ``w`` um: the same search as the cell set's integrator_inverter() (blocks/devices/bench),
    but at the integrator's widths and length.  At the 0.42 um minimum (cell set, hand analysis:
    0.231 at L = 1 um) the pMOS narrow-width effect moves the balance; at >= 10 um it is 0.66 at
    L = 1 um and 0.351 at L = 0.7 um (the lvt pMOS gains more from the shorter channel)."""
    import numpy as np
    from blocks.devices import bench as dev
    from somni.sim import Cond
    cond = cond or Cond("tt", 27.0, 0.6)
    grid = list(np.geomspace(0.3, 1.5, 17))
    t = dev.inverter_trip(grid, cond, wmin=w, l=L_INT)
    y = np.array([t[r] for r in grid]) - cond.vdd / 2
    return float(np.exp(np.interp(0.0, y, np.log(grid))))


def pn_ratio() -> tuple[float, str]:
    """Integrator inverter Wp/Wn at mid-code (the constant R0; tests re-derive it)."""
    return R0, f"blocks/dsm/circuit.balance_ratio() at W >= 10 um, L = {L_INT} um, tt/27C/0.6V"


def g5(w: float) -> float:
    return round(round(w / 0.005) * 0.005, 3)


@dataclass(frozen=True)
class InvSize:
    wn0: float
    wp0: float
    wn_seg: tuple[float, float, float]
    wp_seg: tuple[float, float, float]

    def ratio(self, code: int) -> float:
        wp = self.wp0 + sum(w for k, w in enumerate(self.wp_seg) if code >> k & 1)
        wn = self.wn0 + sum(w for k, w in enumerate(self.wn_seg) if not code >> k & 1)
        return wp / wn


def inv_size(wn_mid: float, r0: float | None = None, s: float = S_TRIM) -> InvSize:
    r0 = r0 or pn_ratio()[0]
    wn0 = wn_mid / (1 + 3.5 * s)
    wp0 = r0 * wn0
    return InvSize(g5(wn0), g5(wp0), tuple(g5(wn0 * s * 2 ** k) for k in range(3)),
                   tuple(g5(wp0 * s * 2 ** k) for k in range(3)))


def mim_side(c: float) -> float:
    return round(math.sqrt(c / 2e-15) - 0.15, 3)


# ----------------------------------------------------------------- writers ---
def mos(s: xsch.Sch, name, pol, d, g, src, b, w, l, m=1):
    s.inst(f"sky130_fd_pr/{N if pol == 'n' else P}.sym",
           dict(name=name, L=l, W=w, nf=1, mult=m, model=N if pol == "n" else P, spiceprefix="X"),
           dict(D=d, G=g, S=src, B=b))


def mim(s: xsch.Sch, name, top, bot, unit=CU, m=1):
    side = mim_side(unit)
    s.inst("sky130_fd_pr/cap_mim_m3_1.sym", dict(name=name, model="cap_mim_m3_1", W=side, L=side, MF=m,
                                                  spiceprefix="X"), dict(c0=top, c1=bot))


def vx_tg(s: xsch.Sch, name, a, b, w, vdd="vdda", vss="vss"):
    """p2 switch onto a charge-holding node: boosted nMOS (p2h) at L_SW, pMOS (p2b) at L_HOLD."""
    mos(s, f"MN{name}", "n", a, "p2h", b, vss, w, L_SW)
    mos(s, f"MP{name}", "p", a, "p2b", b, vdd, w, L_HOLD)


def tg(s: xsch.Sch, name, a, b, en, enb, w, vdd="vdda", vss="vss", enh=None):
    """Transmission gate; ``enh`` (boosted enable, 0..~2 VDD) drives the nMOS gate if given."""
    mos(s, f"MN{name}", "n", a, enh or en, b, vss, w, L_SW)
    mos(s, f"MP{name}", "p", a, enb, b, vdd, w, L_SW)


def cell(s: xsch.Sch, kind, name, **pins):
    s.inst(f"cells/xschem/{CELLS[kind]}.sym", dict(name=name), pins)


INV_PINS = [("IN", "in"), ("OUT", "out"), ("T0", "in"), ("T1", "in"), ("T2", "in"), ("VDD", "inout"),
            ("VSS", "inout")]
TOP_PINS = [("vin", "in"), ("clk", "in"), ("rstn", "in"), ("t1_0", "in"), ("t1_1", "in"), ("t1_2", "in"),
            ("t2_0", "in"), ("t2_1", "in"), ("t2_2", "in"), ("dout", "out"), ("x1", "out"), ("x2", "out"),
            ("vdda", "inout"), ("vddd", "inout"), ("vrefp", "inout"), ("vss", "inout")]


def _extra():
    return () if cells_present() else (STANDIN,)


def inv_sch(name: str, sz: InvSize) -> xsch.Sch:
    s = xsch.Sch(f"{name}: integrator inverter, L = {L_INT} um, 3-bit trip trim "
                 f"(bit k: +P segment k, -N segment k)", sym_extra=_extra())
    for p, d in INV_PINS:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    mos(s, "MN0", "n", "OUT", "IN", "VSS", "VSS", sz.wn0, L_INT)
    mos(s, "MP0", "p", "OUT", "IN", "VDD", "VDD", sz.wp0, L_INT)
    for k in range(3):
        cell(s, "inv", f"xTB{k}", A=f"T{k}", Y=f"TB{k}", VDD="VDD", VSS="VSS")
        mos(s, f"MNS{k}", "n", "OUT", "IN", f"sn{k}", "VSS", sz.wn_seg[k], L_INT)
        mos(s, f"MNW{k}", "n", f"sn{k}", f"TB{k}", "VSS", "VSS", g5(max(0.42, sz.wn_seg[k] / 4)), L_SW)
        mos(s, f"MPS{k}", "p", "OUT", "IN", f"sp{k}", "VDD", sz.wp_seg[k], L_INT)
        mos(s, f"MPW{k}", "p", f"sp{k}", f"TB{k}", "VDD", "VDD", g5(max(0.42, sz.wp_seg[k] / 2)), L_SW)
    return s


BOOST_PINS = [("IN", "in"), ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]


def boost_sch() -> xsch.Sch:
    """Clock booster: OUT = IN with its high level lifted to ~2 VDD (VDD (1 + Cb/(Cb + Cload))).

    Cross-coupled charge pump: node G is kicked by IN (through an inverter K) via Cb, node H
    by INB via Ch; each is precharged to VDD by an nMOS gated by the other, so G = VDD while
    IN is low and ~2 VDD while IN is high, and H the opposite.  Driver: nMOS gate INB, pMOS
    (source and n-well on G) gate H, so the pMOS turns off as H is kicked up, before G falls
    (with its gate on INB it fought the pull-down until K fell: 155 ns fall at ss/-40 C).
    Measured alone (10 um gate load, 0.35 um): high level 1.09 V tt/27 C/0.6 V, 1.01 V
    ss/27 C/0.55 V; fall 44 ns, rise 19 ns at ss/27 C/0.55 V.  No device sees more than 2 VDD (1.6 V at
    0.8 V), inside the 1.8 V rating."""
    s = xsch.Sch("dsm_boost: clock booster (cross-coupled precharge, boosted-gate driver)", sym_extra=_extra())
    for p, d in BOOST_PINS:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    cell(s, "inv", "xIB", A="IN", Y="INB", VDD="VDD", VSS="VSS")
    mos(s, "MKN", "n", "K", "INB", "VSS", "VSS", W_KN, L_SW)
    mos(s, "MKP", "p", "K", "INB", "VDD", "VDD", W_KP, L_SW)
    mim(s, "Cb", "G", "K", m=CB_UNITS)
    mim(s, "Ch", "H", "INB", unit=CU0, m=CH_UNITS)
    mos(s, "MPG", "n", "VDD", "H", "G", "VSS", W_PRE, L_SW)
    mos(s, "MPH", "n", "VDD", "G", "H", "VSS", W_PRE, L_SW)
    mos(s, "MDN", "n", "OUT", "INB", "VSS", "VSS", W_DRN, L_SW)
    mos(s, "MDP", "p", "OUT", "H", "G", "G", W_DRP, L_SW)
    return s


CMP_PINS = [("vin", "in"), ("x1", "in"), ("x2", "in"), ("p1", "in"), ("p1b", "in"), ("p2", "in"),
            ("p2b", "in"), ("p1h", "in"), ("p2h", "in"), ("rstn", "in"), ("q", "out"), ("vdda", "inout"), ("vddd", "inout"), ("vss", "inout")]


def comp_sch(caps) -> xsch.Sch:
    """Summer Cf0/Cf1/Cf2 on node y, each in two halves (plates at vin/x1/x2 in p1, at vdda
    and vss in p2: a mid-rail reference from the rails), INV cell
    auto-zeroed in p2 (y shorted to its output), second INV, DFF cell clocked by p1b."""
    s = xsch.Sch("dsm_comp: passive summer + auto-zeroed inverter comparator + DFF latch (cells)",
                 sym_extra=_extra())
    for p, d in CMP_PINS:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    D = dict(VDD="vddd", VSS="vss")
    for k, (src, c, unit) in enumerate((("vin", caps.cf0, CU0 / 2), ("x1", caps.cf1, CU), ("x2", caps.cf2, CU))):
        for h in "AB":
            tg(s, f"F{k}{h}I", src, f"f{k}{h.lower()}", "p1", "p1b", W_TGF / 2, enh="p1h")
            mim(s, f"Cf{k}{h}", "y", f"f{k}{h.lower()}", unit=unit, m=round(c / 2 / unit))
        mos(s, f"MPF{k}A", "p", "vdda", "p2b", f"f{k}a", "vdda", W_MIN, L_SW)     # half A: vdda in p2
        mos(s, f"MNF{k}B", "n", "vss", "p2", f"f{k}b", "vss", W_MIN, L_SW)        # half B: vss in p2
    cell(s, "inv", "xCP1", A="y", Y="c1", **D)
    cell(s, "inv", "xCP2", A="c1", Y="c2", **D)
    vx_tg(s, "AZ", "y", "c1", W_TGAZ, vdd="vddd")
    cell(s, "dff", "xFF", D="c2", CLK="p1b", RN="rstn", Q="q", **D)
    return s


def top_sch(caps) -> xsch.Sch:
    s = xsch.Sch("dsm: SOMNI 2nd-order CIFF single-bit SC modulator, inverter integrators", sym_extra=_extra())
    for p, d in TOP_PINS:
        s.port(p, {"in": "ipin", "out": "opin"}.get(d, "iopin"))
    D = dict(VDD="vddd", VSS="vss")
    # --- non-overlapping clock generator (cells): p1 while clk = 1, p2 while clk = 0
    cell(s, "inv", "xCK0", A="clk", Y="clkb", **D)
    cell(s, "nor2", "xCK1", A="clkb", B="d2", Y="a1", **D)
    cell(s, "inv", "xCK2", A="a1", Y="p1b", **D)
    cell(s, "inv", "xCK3", A="p1b", Y="p1", **D)
    # d1 = p1 two cell delays later (d1a its complement, one delay): the late phase of the
    # input-side switches.  Bottom-plate sampling: the vcm-side switches (p1) open first, so
    # the input switch's signal-dependent charge (exponential in Vgs in weak inversion:
    # odd-order distortion) finds no path into Cs1/Cs2.
    cell(s, "inv", "xCK4", A="p1", Y="d1a", **D)
    cell(s, "inv", "xCK5", A="d1a", Y="d1", **D)
    # Break before make on the BOOSTED phases (NONOVL_FROM): p2 starts only once d1h, the last
    # p1-phase gate to fall (booster fall delay), is down, and p1 only once p2h is.  With the
    # feedback from d1 / p2 the booster's slow fall let the phases overlap: at tt/0.8 V p2b fell
    # 5.4 ns and the DAC enable eh rose 0.3 ns before d1h (input switch still on, vin shorted to the
    # DAC level through Cs1's left plate), and p1b fell 2.2 ns before p2h (vdda onto vx1): the
    # integrator-1 update had HD2 -75.7 dBc and SNDR fell to 69.6 dB.  A boosted level (<= 2 VDD,
    # 1.6 V at 0.8 V) on a cell's gate input only turns its pMOS off harder.
    cell(s, "nor2", "xCK6", A="clk", B=NONOVL_FROM["p2"], Y="a2", **D)
    cell(s, "inv", "xCK7", A="a2", Y="p2b", **D)
    cell(s, "inv", "xCK8", A="p2b", Y="p2", **D)
    cell(s, "inv", "xCK9", A=NONOVL_FROM["p1"], Y="d2a", **D)
    cell(s, "inv", "xCK10", A="d2a", Y="d2", **D)
    # --- clock boosters: boosted nMOS gates of every signal-path switch (boost_sch)
    for ph in ("p1", "p2", "d1"):
        s.inst("dsm/xschem/dsm_boost.sym", dict(name=f"xB{ph}"), dict(IN=ph, OUT=f"{ph}h", VDD="vddd", VSS="vss"))
    # --- comparator (summer + auto-zeroed INV + INV + DFF), its own schematic
    s.inst("dsm/xschem/dsm_comp.sym", dict(name="xCMP"),
           dict(vin="vin", x1="x1", x2="x2", p1="p1", p1b="p1b", p2="p2", p2b="p2b", p1h="p1h", p2h="p2h", rstn="rstn",
                q="q", vdda="vdda", vddd="vddd", vss="vss"))
    cell(s, "inv", "xQB", A="q", Y="qb", **D)
    cell(s, "inv", "xQO", A="qb", Y="dout", **D)
    # --- DAC switch drivers
    # Enabled by the BOOSTED p2h, not p2, so that the DAC moves the left plate of Cs1 only
    # after the vx1 switches conduct (with p2 it moved 3 ns before p2h at tt, and the right
    # plates kicked outside the rails).  Integrator-1 update fit (256-cycle records, L = 1 um
    # pMOS in vx_tg): HD2 -86 dB tt / -83 ff with p2h, -77 / -74 with p2.  The price: at the end
    # of p2 the DAC opens only ~7 ns (tt) / 1 ns (ff, 0.8 V) before d1h closes the input switch
    # (harmless: the input then overwrites the left plate during p1).  p2h (0..~2 VDD) on a gate
    # input stays below the 1.8 V rating; above VDD it only turns the NAND's pMOS off harder.
    cell(s, "nand2", "xDH", A=DAC_EN, B="q", Y="ehb", **D)
    cell(s, "inv", "xDH1", A="ehb", Y="eh", **D)
    cell(s, "nand2", "xDL", A=DAC_EN, B="qb", Y="elb", **D)
    cell(s, "inv", "xDL1", A="elb", Y="el", **D)
    # --- integrator 1
    tg(s, "S1I", "vin", "s1l", "d1", "d1a", W_TG1, enh="d1h")        # late p1: opens after S1C
    tg(s, "S1H", "vrefp", "s1l", "eh", "ehb", W_TG1)
    tg(s, "S1L", "vss", "s1l", "el", "elb", W_TG1)
    # Cs1 in two halves whose right plates sample the RAILS in p1 (A: vdda through a pMOS,
    # B: vss through a boosted nMOS): the mean is mid-rail, and the 0.5 pF sampling charge no
    # longer flows through vcm, whose replica recovered it non-linearly (HD2/HD3 ~ -61 dBc
    # with vcm as the p1 plate, gone with an ideal vcm; 10 pF of decap only gave 1.5 dB).
    # Rail switches unboosted and sized for equal channel charge (their injection shifts the
    # two half-references in opposite directions and cancels): p 1.1 um at |Vgs|-|Vt| ~ 0.2 V,
    # n 1.4 um at ~0.15 V.  Boosted 4 um nMOS gave a ~40 mV input offset (DC bin -11 dB).
    mos(s, "MPS1A", "p", "vdda", "p1b", "s1ra", "vdda", W_RP1, L_HOLD)
    mos(s, "MNS1B", "n", "vss", "p1", "s1rb", "vss", W_RN1, L_HOLD)
    vx_tg(s, "S1VA", "vx1", "s1ra", W_TGV)
    vx_tg(s, "S1VB", "vx1", "s1rb", W_TGV)
    mim(s, "Cs1A", "s1ra", "s1l", unit=CU1, m=round(caps.cs1 / 2 / CU1))
    mim(s, "Cs1B", "s1rb", "s1l", unit=CU1, m=round(caps.cs1 / 2 / CU1))
    mim(s, "Ci1", "vx1", "x1", m=round(caps.ci1 / CU))
    s.inst("dsm/xschem/dsm_int1inv.sym", dict(name="xI1"),
           dict(IN="vx1", OUT="x1", T0="t1_0", T1="t1_1", T2="t1_2", VDD="vdda", VSS="vss"))
    # --- integrator 2
    # Cs2 in two halves, references from the rails: A samples x1 against vdda (p1) and
    # dumps from vss (p2), B the other way round: q = Cs2 (x1 - VDD + vx2) = Cs2 (x1 - vx2')
    # around mid-rail.  No vcm node is left in the block (see Cs1).
    for h, r1, r2 in (("A", "vdda", "vss"), ("B", "vss", "vdda")):
        lo, ro = f"s2l{h.lower()}", f"s2r{h.lower()}"
        tg(s, f"S2I{h}", "x1", lo, "d1", "d1a", W_TG2 / 2, enh="d1h")
        mos(s, f"M{'P' if r2 == 'vdda' else 'N'}S2C{h}", "p" if r2 == "vdda" else "n", r2,
            "p2b" if r2 == "vdda" else "p2", lo, r2, W_MIN, L_SW)
        mos(s, f"M{'P' if r1 == 'vdda' else 'N'}S2R{h}", "p" if r1 == "vdda" else "n", r1,
            "p1b" if r1 == "vdda" else "p1", ro, r1, W_MIN, L_HOLD)
        vx_tg(s, f"S2V{h}", "vx2", ro, W_TG2 / 2)
        mim(s, f"Cs2{h}", ro, lo, unit=CU1, m=round(caps.cs2 / 2 / CU1))
    mim(s, "Ci2", "vx2", "x2", m=round(caps.ci2 / CU))
    s.inst("dsm/xschem/dsm_int2inv.sym", dict(name="xI2"),
           dict(IN="vx2", OUT="x2", T0="t2_0", T1="t2_1", T2="t2_2", VDD="vdda", VSS="vss"))
    return s


# ----------------------------------------------------------- stand-ins -------
def write_standins(ratio: float = 0.5) -> Path:
    """Transistor-level stand-ins of the cell set (same topologies as blocks/cells/topology.py)
    under build/, used ONLY to netlist while blocks/cells/xschem/ is missing."""
    from blocks.cells import topology as topo
    d = STANDIN / "cells" / "xschem"
    for kind, cname in CELLS.items():
        t = topo.TOPOS[kind]
        wn, wp = topo.widths(ratio)
        s = xsch.Sch(f"{cname} STAND-IN (not the cell set)")
        for p in t.pins:
            s.port(p, "opin" if p == t.output else ("iopin" if p in ("VDD", "VSS") else "ipin"))
        for dv in t.devs:
            mos(s, dv.name, dv.pol, dv.d, dv.g, dv.s, "VSS" if dv.pol == "n" else "VDD",
                wn if dv.pol == "n" else wp, topo.LEN)
        s.write(d / f"{cname}.sch")
        xsch.symbol(d / f"{cname}.sym", [(p, "out" if p == t.output else ("inout" if p in ("VDD", "VSS") else "in"))
                                         for p in t.pins], cname)
    return d


def texts(caps=None) -> dict[str, str]:
    """File name -> text of every schematic and symbol of the block (blocks/dsm/xschem/)."""
    caps = caps or dsn.design()
    if not cells_present():
        write_standins()
    r0, _ = pn_ratio()
    out = {}
    for name, sz in (("dsm_int1inv", inv_size(WN1_MID, r0)), ("dsm_int2inv", inv_size(WN2_MID, r0))):
        out[f"{name}.sch"] = inv_sch(name, sz).text()
        out[f"{name}.sym"] = xsch.symbol_text(INV_PINS, name)
    out["dsm_boost.sch"] = boost_sch().text()
    out["dsm_boost.sym"] = xsch.symbol_text(BOOST_PINS, "dsm_boost")
    out["dsm_comp.sch"] = comp_sch(caps).text()
    out["dsm_comp.sym"] = xsch.symbol_text(CMP_PINS, "dsm_comp")
    out["dsm.sch"] = top_sch(caps).text()
    out["dsm.sym"] = xsch.symbol_text(TOP_PINS, "dsm")
    return out


def generate(caps=None) -> dict:
    """Write blocks/dsm/xschem/*.sch and *.sym.  Returns the sizing used."""
    caps = caps or dsn.design()
    XDIR.mkdir(parents=True, exist_ok=True)
    for name, pins in (("dsm_boost", BOOST_PINS), ("dsm_comp", CMP_PINS)):   # symbols the top instances
        (XDIR / f"{name}.sym").write_text(xsch.symbol_text(pins, name))
    for f, t in texts(caps).items():
        (XDIR / f).write_text(t)
    r0, src = pn_ratio()
    return {"pn_ratio": r0, "pn_ratio_source": src, "int1": inv_size(WN1_MID, r0).__dict__,
            "int2": inv_size(WN2_MID, r0).__dict__, "caps": caps.as_dict(),
            "cells": "blocks/cells/xschem" if cells_present() else "STAND-INS"}


def netlist(sch: Path | None = None, out: Path | None = None) -> Path:
    """xschem netlist of the top as a .subckt (build/dsm/netlist/dsm.spice)."""
    sch = sch or XDIR / "dsm.sch"
    out = out or NETDIR / "dsm.spice"
    if not cells_present():
        write_standins()
    return xsch.netlist(sch, out, lib_dirs=_extra(), top_subckt=True)


if __name__ == "__main__":
    print(json.dumps(generate(), indent=1))
    print(netlist())
