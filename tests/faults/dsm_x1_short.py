"""DELIBERATE TEST BUG (dsm_x1_short): integrator 1's output x1 shorted to its virtual ground vx1 by a
1 ohm resistor across Ci1, the brief's fault "an integrator output shorted to virtual ground".  A
planted fault: it edits a copy of the modulator netlist, never the product."""
from __future__ import annotations

from pathlib import Path

from tests.faults import subckt_span, write


def apply(src: Path, out: Path) -> Path:
    lines = Path(src).read_text().splitlines()
    _, end = subckt_span(lines, "dsm")
    lines.insert(end, "Rfault_short x1 vx1 1")
    return write(out, "\n".join(lines) + "\n")
