"""DELIBERATE TEST BUG (dsm_pn_skew): every nMOS of integrator 1's inverter (base and trim segments,
not the switches) at 30x its width (as m = 30), the brief's fault "one inverter P/N ratio skewed past
the trim range": ln(30) ~ 3.4 e-folds, about 70 mV of trip at ~20 mV per e-fold, past the +-36 mV trim
range.  A planted fault: it edits a copy of the modulator netlist, never the product."""
from __future__ import annotations

import re
from pathlib import Path

from tests.faults import joined, subckt_span, write

FACTOR = 30
SUB = "dsm_int1inv"


def apply(src: Path, out: Path) -> Path:
    lines = joined(Path(src).read_text())
    start, end = subckt_span(lines, SUB)
    n = 0
    for i in range(start, end):
        if re.match(r"XMN(0|S\d)\s", lines[i]):
            lines[i], k = re.subn(r"\bmult=1 m=1\b", f"mult={FACTOR} m={FACTOR}", lines[i])
            n += k
    if n != 4:
        raise RuntimeError(f"dsm_pn_skew: expected 4 nMOS in {SUB}, found {n}")
    return write(out, "\n".join(lines) + "\n")
