"""Cell netlists for simulation: xschem netlists of the committed schematics (source 'schematic')
or the bench-ready extracted netlists of the layout (source 'pex')."""
from __future__ import annotations

import threading
from pathlib import Path

from somni import BUILD
from somni.errors import SimError

from . import xschem
from .topology import TOPOS

LAYOUT_DIR = BUILD / "cells" / "layout"


def topo_of(cell: str) -> str:
    """'somni_nand2_x2' -> 'nand2'."""
    t = cell.split("_")[1]
    if t not in TOPOS:
        raise SimError(f"cells: unknown cell '{cell}'")
    return t


def cell_names() -> list[str]:
    return [xschem.cell_name_of(t, d) for t, d in xschem.all_cells()]


_cache: dict[tuple[str, str], Path] = {}
_lock = threading.Lock()


def schematic(cell: str) -> Path:
    """xschem netlist of a committed schematic (netlisted once per process; thread-safe)."""
    key = ("schematic", cell)
    with _lock:
        if key not in _cache:
            _cache[key] = xschem.netlist(xschem.SCH_DIR / f"{cell}.sch")
        return _cache[key]


def pex(cell: str, mode: str = "c") -> Path:
    """Extracted netlist of one cell, written by blocks/cells/layout.py pex_cells()."""
    p = LAYOUT_DIR / "cells_pex" / f"{cell}.pex_{mode}.spice"
    if not p.exists():
        raise SimError(f"{p}: no extracted netlist (run `python -m blocks.cells.layout --pex` or "
                       "`python -m somni.flow pex --block cells` first)")
    return p


def text(cell: str, source: str = "schematic", override: dict[str, Path] | None = None) -> str:
    """SPICE text defining subckt `cell` (pins per topology: inputs, output, VDD, VSS)."""
    if override and cell in override:
        return Path(override[cell]).read_text()
    if source == "schematic":
        return xschem.subckt_of(schematic(cell))
    if source == "pex":
        return Path(pex(cell)).read_text()
    raise SimError(f"cells: unknown netlist source '{source}'")
