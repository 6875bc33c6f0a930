"""SOMNI layout: rule table, primitives and routing helpers written with klayout.db."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass
class Built:
    """What a block's ``layout.build(out_dir)`` returns to the sign-off flow."""
    gds: Path          # GDS file written by the block
    top: str           # top cell name in that GDS
    ref_spice: Path    # reference (schematic) SPICE netlist for LVS
    ref_subckt: str    # subckt name inside ref_spice that the top cell must match
