"""build/<block>/signoff.json: the project's machine-readable datasheet.

One file per block.  Top-level keys:
  block   -- block name
  source  -- "schematic" or "pex" (the netlist the rows were measured on)
  rows    -- list of spec rows (param, unit, brief, limit, measured{corner: value}, worst, pass, source)
  drc/lvs/pex -- sections filled by the layout flow when a layout exists
  runs    -- {section: {"command", "commit"}}: what wrote each section (the datasheet names it)
Sections are merged: each writer replaces only its own key.
"""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

from . import BUILD, ROOT


def path(block: str) -> Path:
    return BUILD / block / "signoff.json"


def load(block: str) -> dict:
    p = path(block)
    if p.exists():
        return json.loads(p.read_text())
    return {"block": block}


def update_section(block: str, key: str, data) -> Path:
    """Replace one top-level section of build/<block>/signoff.json, keeping the others."""
    doc = load(block)
    doc["block"] = block
    doc[key] = data
    doc.setdefault("runs", {})[key] = run_id()
    p = path(block)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=2, sort_keys=False) + "\n")
    tmp.replace(p)
    return p


def run_id() -> dict:
    """The command line and the commit of this run (``git describe --always --dirty``; a tree with
    uncommitted changes reads ``-dirty``).  Words for the datasheet, never a gate."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "not a git checkout"
    return {"command": command(sys.argv), "commit": commit}


def command(argv: list[str]) -> str:
    """``python -m package.module args`` for a module of this tree run by ``-m``, else the argv as given."""
    try:
        rel = Path(argv[0]).resolve().relative_to(ROOT.resolve()).with_suffix("")
    except (ValueError, IndexError, OSError):
        return " ".join(["python"] + list(argv))
    parts = [x for x in rel.parts if x != "__main__"]
    return " ".join(["python", "-m", ".".join(parts)] + list(argv[1:]))
