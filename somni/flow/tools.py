"""Tool lookup and subprocess helpers for the sign-off flow."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path


class ToolMissing(RuntimeError):
    """A required executable is not on PATH."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def need(tool: str) -> str:
    p = shutil.which(tool)
    if p is None:
        raise ToolMissing(f"{tool} not found on PATH")
    return p


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 1800) -> subprocess.CompletedProcess:
    need(cmd[0])
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, text=True, timeout=timeout)
    log.write_text(p.stdout)
    return p


def magic(script: str, cwd: Path, name: str, timeout: int = 1800) -> str:
    """Run a Magic Tcl script in batch with the kit rc file; return its output."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    rc = pdk_root() / "libs.tech/magic/sky130A.magicrc"
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd,
            cwd / f"{name}.log", timeout)
    return p.stdout
