"""DELIBERATE TEST BUG (cells_inv_skew): INV X1 with its P/N ratio at 8x the equal rise-and-fall ratio
(Wn, Wp re-derived from the skewed ratio by the cell set's own width rule), which the cells_rf_tt row
must catch.  A planted fault of the project's own: it edits a copy of the inverter's netlist, never the
product."""
from __future__ import annotations

import re
from pathlib import Path

from blocks.cells.topology import widths
from tests.faults import write

SKEW = 8


def apply(src: Path, out: Path) -> Path:
    text = Path(src).read_text()
    wn0 = float(re.search(r"^XMN .*?\bW=([\d.]+)", text, re.M).group(1))
    wp0 = float(re.search(r"^XMP .*?\bW=([\d.]+)", text, re.M).group(1))
    wn, wp = widths(SKEW * wp0 / wn0)
    new, k = re.subn(r"^(XMN .*?\bW=)[\d.]+", lambda m: f"{m.group(1)}{wn:g}", text, count=1, flags=re.M)
    new, k2 = re.subn(r"^(XMP .*?\bW=)[\d.]+", lambda m: f"{m.group(1)}{wp:g}", new, count=1, flags=re.M)
    if k != 1 or k2 != 1:
        raise RuntimeError("cells_inv_skew: XMN / XMP not found")
    return write(out, new)
