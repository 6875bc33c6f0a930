"""DELIBERATE TEST BUG (dsm_ci1_half): integrator 1's feedback capacitor Ci1 at half its value (same
unit count, smaller units), the brief's fault "the integrator feedback capacitor halved, which drops
SNDR".  A planted fault: it edits a copy of the modulator netlist, never the product."""
from __future__ import annotations

import math
import re
from pathlib import Path

from tests.faults import write


def apply(src: Path, out: Path) -> Path:
    text = Path(src).read_text()
    pat = re.compile(r"^(XCi1 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 )W=(\S+) L=(\S+)(.*)$", re.M)
    m = pat.search(text)
    if not m:
        raise RuntimeError("dsm_ci1_half: XCi1 not found")
    w = float(m.group(2))
    c = 2e-15 * (w + 0.15) ** 2 / 2          # half the unit's C (kit model: 2 fF/um2 on (W + 0.15)^2)
    side = math.sqrt(c / 2e-15) - 0.15
    return write(out, pat.sub(lambda k: f"{k.group(1)}W={side:.3f} L={side:.3f}{k.group(4)}", text, count=1))
