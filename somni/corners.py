"""The one place where corner names map to the kit's .lib sections.

Process corners: tt ss ff sf fs (no variation).  '<corner>_mm' adds per-instance
mismatch (MC_MM_SWITCH=1) on top of that corner.  'mc' is the kit's global process section: it
sets MC_MM_SWITCH = 0 (no mismatch) and its threshold-variation lines for the devices used here
are commented out, so it hardly varies them (VREF sigma/mu 0.22 % against +-8 % from ss to ff):
process coverage comes from the corner sections.  An unknown name is an error, never a default.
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


KIT = "sky130A"


def pdk_root() -> Path:
    """$PDK_ROOT (default /opt/pdk); SpecError naming the variable if it holds no sky130A kit."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT / "libs.tech").is_dir():
        raise SpecError(f"environment: PDK_ROOT='{root}' holds no {KIT} kit ({root / KIT / 'libs.tech'} is missing)")
    return root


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
