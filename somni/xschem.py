"""xschem in batch mode: the one place the project starts it (blocks/dsm/xsch.py, blocks/cells/xschem.py,
blocks/vref/schematic.py netlist through it).

Two traps of xschem 3.4 on these machines, both seen as an exit status 1 with no netlist and nothing on
stderr: runs that start together where HOME has no .xschem folder (CI runs with an empty HOME; the suite
netlists the modulator in a background thread while the first tests netlist theirs), and ten or more runs
starting within one second unless each keeps its undo buffer in memory.  So the folder is made first and
every run sets undo_type memory.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from .corners import pdk_root
from .errors import require_tool


def rcfile() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


def run(sch: Path, out_dir: Path, name: str, log: Path, tcl: str = "", cwd: Path | None = None):
    """Netlist ``sch`` into ``out_dir/name`` (xschem -n -s -x -q with the kit's rcfile); the completed
    process (the caller judges its exit status and output)."""
    exe = require_tool("xschem")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    script = "set undo_type memory; " + tcl
    cmd = [exe, "-n", "-s", "-x", "-q", "--rcfile", str(rcfile()), "--tcl", script, "-o", str(out_dir),
           "-N", name, "-l", str(log), str(sch)]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, stdin=subprocess.DEVNULL)
