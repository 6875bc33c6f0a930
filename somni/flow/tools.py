"""Tool lookup and subprocess helpers for the sign-off flow."""
from __future__ import annotations

import subprocess
from pathlib import Path


from ..corners import KIT, pdk_root as _kit_root
from ..errors import ToolMissing, require_tool as need  # noqa: F401  (one definition, project-wide)


def pdk_root() -> Path:
    """The sky130A kit folder ($PDK_ROOT/sky130A; somni.corners checks that it is there)."""
    return _kit_root() / KIT


def run(cmd: list[str], cwd: Path, log: Path) -> subprocess.CompletedProcess:
    need(cmd[0])
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, text=True)
    log.write_text(p.stdout)
    return p


def magic(script: str, cwd: Path, name: str) -> str:
    """Run a Magic Tcl script in batch with the kit rc file; return its output."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    rc = pdk_root() / "libs.tech/magic/sky130A.magicrc"
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd,
            cwd / f"{name}.log")
    return p.stdout


# Magic preamble shared by DRC, extraction and PEX scripts (formatted with gds=, top=): read the GDS,
# report a missing cell (Magic's `load` would silently keep the previous one) and the top bbox.
LOAD_TOP = """gds read {gds}
if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{ puts "SOMNI_NOCELL" }} else {{
load {top}
}}
select top cell
set bb [box values]
puts "SOMNI_BBOX $bb"
"""
