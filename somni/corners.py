"""The one place where corner names map to the kit's .lib sections.

Process corners: tt ss ff sf fs (no variation).  '<corner>_mm' adds per-instance
mismatch (MC_MM_SWITCH=1) on top of that corner; 'mc' is global process variation
plus mismatch.  An unknown name is an error, never a default.
"""
from __future__ import annotations

import os
from pathlib import Path

from .errors import SpecError

PROCESS = ("tt", "ss", "ff", "sf", "fs")
MISMATCH = tuple(f"{c}_mm" for c in PROCESS)
GLOBAL_MC = ("mc",)
SECTIONS = {name: name for name in PROCESS + MISMATCH + GLOBAL_MC}
TYPICAL = "tt"
EXTREMES = ("ss", "ff")          # the two extreme corners every CI check includes
STATISTICAL = set(MISMATCH) | set(GLOBAL_MC)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def model_lib() -> Path:
    """The kit's combined model library (loads fastest, see TOOLCHAIN.md)."""
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def spinit() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def section(corner: str, where: str = "corner") -> str:
    """Kit .lib section for a corner name; `where` names the caller's file/field for the error."""
    try:
        return SECTIONS[corner]
    except KeyError:
        raise SpecError(f"{where}: unknown corner '{corner}' (known: {', '.join(SECTIONS)})") from None


def lib_line(corner: str, where: str = "corner") -> str:
    return f'.lib "{model_lib()}" {section(corner, where)}'
