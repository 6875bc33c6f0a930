"""SKY130 GDS layers and the design-rule values the SOMNI layout generators use.

Every value below was read from the kit's decks:
  K = $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc  (value in the .output() call)
  M = $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, section ``drc`` (value in nm there)
Where the two decks differ the stricter value is kept, and the source column says so.
Generators never write a rule value as a literal: they call :func:`rule` (um) or
:func:`r` (integer database units, nm) by rule name.
"""
from __future__ import annotations

DBU_UM = 0.001          # klayout.db layout database unit used by all generators (1 nm)
GRID_NM = 5             # manufacturing grid (K: x.1b ongrid(0.005))

# (layer, datatype) -- checked against sky130A.lyp and the layer block of sky130A_mr.drc
LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "pwell": (64, 44), "dnwell": (64, 18),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4.label": (71, 5), "met4.pin": (71, 16),
    "capm": (89, 44), "prBoundary": (235, 4),
    # replica markers (texts "<array>:<group>" at each matched unit's centre, read by
    # somni.layout.centroid): the kit's OUTLINE layer, which Magic's GDS input ignores and no DRC
    # deck reads, so the markers change neither extraction nor DRC
    "marker": (236, 0),
}

# name -> (value in um, source)
RULES: dict[str, tuple[float, str]] = {
    # wells
    "nwell.1": (0.84, "K,M nwell width"),
    "nwell.2a": (1.27, "K,M nwell spacing"),
    "nwell.5a_out": (0.40, "M nwell overlap of dnwell edge, outside"),
    "nwell.5a_in": (1.03, "M nwell overlap of dnwell edge, inside (K nwell.6 hole encl)"),
    "nwell.7": (4.5, "M dnwell spacing to unrelated nwell"),
    "dnwell.2": (3.0, "K dnwell.1 / M dnwell.2 width"),
    "dnwell.3": (6.3, "K dnwell.2 / M dnwell.3 spacing"),
    # diffusion / tap
    "difftap.1": (0.15, "K,M diff/tap width"),
    "difftap.2": (0.42, "M transistor width (diff/tap.2)"),
    "difftap.3": (0.27, "K,M diff/tap spacing"),
    "difftap.8": (0.18, "M nwell enclosure of pdiff"),
    "difftap.9": (0.34, "M ndiff spacing to nwell"),
    "difftap.10": (0.18, "M nwell enclosure of ntap"),
    "difftap.11": (0.13, "M ptap spacing to nwell"),
    "tap.ring": (0.41, "licon.1 + 2*licon.7: tap ring width that holds a 0.17 licon with 0.12 encl"),
    # poly
    "poly.1a": (0.15, "K,M poly width"),
    "poly.1b": (0.35, "M pfet_01v8_lvt minimum L"),
    "poly.2": (0.21, "K,M poly spacing"),
    "poly.4": (0.075, "M poly spacing to diff"),
    "poly.5": (0.055, "M poly spacing to tap"),
    "poly.7": (0.25, "M diff overhang of gate"),
    "poly.8": (0.13, "M poly endcap beyond gate (not in K _mr deck)"),
    # licon
    "licon.1": (0.17, "K,M licon size"),
    "licon.2": (0.17, "K,M licon spacing"),
    "licon.5a": (0.04, "M diff enclosure of licon"),
    "licon.5c": (0.06, "M diff enclosure of licon, one direction"),
    "licon.7": (0.12, "M tap enclosure of licon, one direction"),
    "licon.8": (0.05, "M poly enclosure of licon"),
    "licon.8a": (0.08, "M poly enclosure of licon, one direction"),
    "licon.9": (0.235, "M poly licon spacing to pdiff (licon.9 + psdm.5a)"),
    "licon.11": (0.055, "M diff licon spacing to gate"),
    "licon.14": (0.19, "M poly licon spacing to diff"),
    "licon.12": (5.7, "K max source/drain width without licon (lydrc: no gate diffusion 5.7 um wide both ways)"),
    "licon.4": (0.09, "K diff licon spacing to npc"),
    "licon.15": (0.10, "npc enclosure of poly licon (TOOLCHAIN; K licon.6 is 0.045 in core only)"),
    "npc.1": (0.27, "K npc width"),
    "npc.2": (0.27, "K npc spacing"),
    # implants
    "nsdm.1": (0.38, "K nsdm spacing"),
    "nsdm.2": (0.38, "K nsdm width"),
    "psdm.2": (0.38, "K psdm width"),
    "sdm.enc": (0.125, "M nsd/psd.5a: implant enclosure of diff/tap (butted junction)"),
    "lvtn.1a": (0.38, "K lvtn width"),
    "lvtn.2": (0.38, "K lvtn spacing"),
    "lvtn.4b": (0.18, "lvtn enclosure of gate (DRC manual); used with lvtn.3a"),
    "lvtn.3a": (0.36, "M lvt fet spacing to non-lvt fet"),
    # local interconnect
    "li.1": (0.17, "K,M li width"),
    "li.3": (0.17, "K,M li spacing"),
    "li.5": (0.08, "K,M li enclosure of licon, one direction"),
    "li.6": (0.0561, "K,M li area um2"),
    "ct.1": (0.17, "K,M mcon size"),
    "ct.2": (0.19, "K,M mcon spacing"),
    # metal 1
    "m1.1": (0.14, "K,M met1 width"),
    "m1.2": (0.14, "K,M met1 spacing"),
    "m1.3b": (0.28, "K,M met1 spacing to >3um wide met1"),
    "m1.4": (0.03, "K,M met1 enclosure of mcon"),
    "m1.5": (0.06, "K,M met1 enclosure of mcon, one direction"),
    "m1.6": (0.083, "K,M met1 area um2"),
    "via.1a": (0.15, "K via size"),
    "via.2": (0.17, "K via spacing"),
    "via.4a": (0.055, "K met1 enclosure of via"),
    "via.5a": (0.085, "K met1 enclosure of via, adjacent edges"),
    # metal 2
    "m2.1": (0.14, "K,M met2 width"),
    "m2.2": (0.14, "K,M met2 spacing"),
    "m2.4": (0.055, "K met2 enclosure of via"),
    "m2.5": (0.085, "K met2 enclosure of via, adjacent edges"),
    "m2.6": (0.0676, "K,M met2 area um2"),
    "via2.1a": (0.20, "K via2 size"),
    "via2.2": (0.20, "K via2 spacing"),
    "via2.4": (0.04, "K met2 enclosure of via2"),
    "via2.5": (0.085, "K met2 enclosure of via2, adjacent edges"),
    # metal 3
    "m3.1": (0.30, "K,M met3 width"),
    "m3.2": (0.30, "K,M met3 spacing"),
    "m3.3cd": (0.40, "K,M met3 spacing to >3um wide met3"),
    "m3.4": (0.065, "K met3 enclosure of via2"),
    "m3.6": (0.24, "K,M met3 area um2"),
    "via3.1": (0.20, "K via3 size"),
    "via3.2": (0.20, "K via3 spacing"),
    "via3.4": (0.06, "K met3 enclosure of via3"),
    "via3.5": (0.09, "K met3 enclosure of via3, adjacent edges"),
    # metal 4
    "m4.1": (0.30, "K,M met4 width"),
    "m4.2": (0.30, "K,M met4 spacing"),
    "m4.3": (0.065, "K met4 enclosure of via3"),
    "m4.4a": (0.24, "K,M met4 area um2"),
    "m4.5ab": (0.40, "K,M met4 spacing to >3um wide met4"),
    # MiM (cap_mim_m3_1)
    "capm.1": (1.0, "K,M capm width"),
    "capm.2a": (0.84, "K,M capm spacing"),
    "capm.2b": (1.2, "K spacing between separate met3 bottom plates"),
    "capm.3": (0.14, "K,M met3 enclosure of capm"),
    "capm.4": (0.14, "K capm enclosure of via3 (M: 0.08+via3.4)"),
    "capm.5": (0.14, "K capm spacing to via3"),
    "capm.8": (0.10, "M capm spacing to via2"),
    "capm.11": (1.34, "M capm spacing to unrelated met3 (K capm.11: 0.5)"),
}


def rule(name: str) -> float:
    """Rule value in um (area rules in um2)."""
    return RULES[name][0]


def r(name: str) -> int:
    """Rule value in database units (nm), rounded up to the 5 nm grid (not for area rules)."""
    v = round(RULES[name][0] / DBU_UM)
    return -(-v // GRID_NM) * GRID_NM


def area_nm2(name: str) -> int:
    """Area rule in nm^2."""
    return round(RULES[name][0] / DBU_UM / DBU_UM)


def layer(name: str) -> tuple[int, int]:
    return LAYERS[name]
