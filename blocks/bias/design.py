"""Bias generator of the integrators: sizing as code, and the current bounds it must meet.

Topology: a constant-gm (beta-multiplier) loop whose resistor is a switched capacitor.
  MP1/MP2  pfet_01v8_lvt mirror (1:1), MP2 diode-connected on vbp
  MN1      nfet_01v8_lvt diode on vbn, source at vss
  MN2      K x MN1, gate vbn, source on node x
  SA, SB   nfet_01v8 switches on the boosted phases ph1/ph2 (0 .. ~2 VDD) move CR between x and vss:
           a resistor of 1/(fs CR) on average; CX filters x
  CSU      MiM from vbp to vss: on a supply ramp it holds vbp low, so MP2 and MP1 conduct and the loop
           leaves the zero-current state (a diode-connected MP2 never lets vbp reach VDD while current flows)
  MPO      unit output (the mirror's copy into pin iout); vbp and vbn go to the integrators' mirrors.
In weak inversion MN1/MN2 set V(x) = n VT ln K, so I = n VT ln K fs CR: proportional to absolute
temperature, and the gm of a weak-inversion device fed a copy of it, I/(n VT) = ln K fs CR, is set by a
capacitor and the clock.  An integrator fed M I therefore settles in a number of clock periods that
neither the corner nor the temperature moves (docs/hand_analysis.md, section 6).
"""
from __future__ import annotations

from dataclasses import dataclass

from blocks.dsm.bench import FS            # the modulator's clock: the switched capacitor runs on it
from blocks.dsm.circuit import mim_side    # one MiM sizing rule for the tile

N, P, NS = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"
PINS = (("ph1", "in"), ("ph2", "in"), ("vbp", "out"), ("vbn", "out"), ("iout", "out"), ("vdd", "inout"),
        ("vss", "inout"))
# Output mirror ratios the integrators take from the unit current (part 2 of the 0..120 C work):
# integrator 1 at MIRROR["int1"] x, integrator 2 at MIRROR["int2"] x (its inverter is 48/290 of
# integrator 1's, so the same current density needs about a sixth).
MIRROR = {"int1": 20, "int2": 3}
# The integrators' share of the modulator's power limit at the top of the supply range: the clock
# generator, boosters, comparator, switching, this block and the reference share the rest.
INT_SHARE = 0.5
SETTLE_TAU = 5.0              # time constants of integrator 1 in half a clock period (hand analysis 1)


@dataclass(frozen=True)
class Sizing:
    wp: float = 12.0          # um, MP1/MP2/MPO (W/L = 3: README, mirror width)
    lp: float = 4.0
    wn: float = 4.0           # um, MN1 (MN2 = K copies)
    ln: float = 2.0
    k: int = 4                # K = 4 keeps V(x) ~ n VT ln 4 small: headroom for MN2 at 0 C / 0.55 V
    cr: float = 1.2e-12       # F, switched capacitor
    cx: float = 2e-12         # F, filter on x
    csu: float = 2e-12        # F, start-up capacitor on vbp
    ws: float = 1.0           # um, switches (nfet_01v8: an lvt switch leaks into x at 120 C)
    ls: float = 0.5


DESIGN = Sizing()


def devices(s: Sizing = DESIGN) -> list[tuple]:
    """(name, model, d, g, s, b, W, L, m) of every MOSFET."""
    return [("MP1", P, "vbn", "vbp", "vdd", "vdd", s.wp, s.lp, 1),
            ("MP2", P, "vbp", "vbp", "vdd", "vdd", s.wp, s.lp, 1),
            ("MN1", N, "vbn", "vbn", "vss", "vss", s.wn, s.ln, 1),
            ("MN2", N, "vbp", "vbn", "x", "vss", s.wn, s.ln, s.k),
            ("MSA", NS, "x", "ph1", "cr", "vss", s.ws, s.ls, 1),
            ("MSB", NS, "cr", "ph2", "vss", "vss", s.ws, s.ls, 1),
            ("MPO", P, "iout", "vbp", "vdd", "vdd", s.wp, s.lp, 1)]


def caps(s: Sizing = DESIGN) -> list[tuple]:
    """(name, top, bottom, side um) of every MiM."""
    return [("CR", "cr", "vss", mim_side(s.cr)), ("CX", "x", "vss", mim_side(s.cx)),
            ("CSU", "vbp", "vss", mim_side(s.csu))]


def unit_current(vx: float, s: Sizing = DESIGN, fs: float = FS) -> float:
    """The loop's current from the voltage on x: the switched capacitor's average current."""
    return vx * fs * s.cr


def gm_relative(currents: dict, ref: str = "tt/27C/0.60V") -> dict:
    """gm of a weak-inversion copy at each condition relative to ``ref`` (pure): gm = I / (n VT) with one n,
    so gm / gm_ref = (I / I_ref) (T_ref / T).  ``currents``: {condition label 'corner/<t>C/<v>V': unit
    current}.  The loop would hold this at 1 everywhere (gm = ln K fs CR) were its mirror and devices ideal."""
    import re

    def kelvin(label: str) -> float:
        m = re.fullmatch(r"[^/]+/(-?[\d.]+)C/[\d.]+V", label)
        if not m:
            raise ValueError(f"gm_relative: condition label {label!r} is not 'corner/<t>C/<v>V'")
        return float(m.group(1)) + 273.15

    i_ref, t_ref = currents[ref], kelvin(ref)
    return {k: (i / i_ref) * (t_ref / kelvin(k)) for k, i in currents.items()}


def bounds(gm_per_i: float, cin: float, caps_dsm: dict, vdd_top: float = 0.8, p_limit: float = 5e-6,
           settle_tau: float = SETTLE_TAU, share: float = INT_SHARE, fs: float = FS,
           mirror: dict = MIRROR) -> dict:
    """Bounds on the integrators' current and on this block's unit current (pure).

    Lower: integrator 1 settles ``settle_tau`` time constants in T/2 at the slowest condition, with its
    inverter's input capacitance ``cin`` in the feedback factor and the load, and the gm per ampere
    ``gm_per_i`` measured there.  Upper: the integrators' ``share`` of the power limit at ``vdd_top``."""
    cs1, ci1, cf1, cs2 = (caps_dsm[k] for k in ("cs1", "ci1", "cf1", "cs2"))
    beta = ci1 / (ci1 + cs1 + cin)
    c_load = ci1 * (cs1 + cin) / (ci1 + cs1 + cin) + cf1 + cs2
    gm_need = settle_tau * c_load / (beta * 0.5 / fs)
    i1_min = gm_need / gm_per_i
    i_max = share * p_limit / vdd_top
    m1, m2 = mirror["int1"], mirror["int2"]
    return {"beta": beta, "c_load": c_load, "gm_need": gm_need, "i_int1_min": i1_min, "i_int_max": i_max,
            "unit_min": i1_min / m1, "unit_max": i_max / (m1 + m2), "mirror": dict(mirror)}
