"""build/<block>/signoff.json: the project's machine-readable datasheet.

One file per block.  Top-level keys:
  block   -- block name
  source  -- "schematic" or "pex" (the netlist the rows were measured on)
  rows    -- list of spec rows (param, unit, brief, limit, measured{corner: value}, worst, pass, source)
  drc/lvs/pex -- sections filled by the layout flow when a layout exists
Sections are merged: each writer replaces only its own key.
"""
from __future__ import annotations

import json
from pathlib import Path

from . import BUILD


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
    p = path(block)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=2, sort_keys=False) + "\n")
    tmp.replace(p)
    return p
