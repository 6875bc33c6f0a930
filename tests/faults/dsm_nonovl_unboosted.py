"""DELIBERATE TEST BUG (dsm_nonovl_unboosted): the clock generator's non-overlap feedback taken from the
unboosted d1 and p2 instead of the boosted d1h and p2h (blocks/dsm/circuit.py NONOVL_FROM): the switch
phases then overlap at tt/0.8 V.  A planted fault of the project's own: it edits a copy of the
modulator netlist, never the product."""
from __future__ import annotations

import re
from pathlib import Path

from tests.faults import write


def apply(src: Path, out: Path) -> Path:
    text = Path(src).read_text()
    new, k = re.subn(r"^(xCK6 clk )d1h( a2 )", r"\1d1\2", text, flags=re.M)
    new, k2 = re.subn(r"^(xCK9 )p2h( d2a )", r"\1p2\2", new, flags=re.M)
    if k != 1 or k2 != 1:
        raise RuntimeError("dsm_nonovl_unboosted: xCK6 (d1h) / xCK9 (p2h) not found")
    return write(out, new)
