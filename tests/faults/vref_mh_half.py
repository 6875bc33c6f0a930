"""DELIBERATE TEST BUG (vref_mh_half): MH, the reference's high-threshold diode, and its trim segments
at half width, the brief's fault "the high-threshold reference device mis-sized, which breaks TC".  A
planted fault: it edits a copy of the reference netlist, never the product."""
from __future__ import annotations

import re
from pathlib import Path

from tests.faults import write


def apply(src: Path, out: Path) -> Path:
    lines, hit = [], 0
    for ln in Path(src).read_text().splitlines():
        if ln.startswith(("XMH ", "XMS")):
            ln, n = re.subn(r"\bW=([\d.]+)", lambda m: f"W={float(m.group(1)) / 2:g}", ln)
            hit += n
        lines.append(ln)
    if hit != 4:
        raise RuntimeError(f"vref_mh_half: expected MH and 3 trim segments, found {hit}")
    return write(out, "\n".join(lines) + "\n")
