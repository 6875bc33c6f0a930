"""DELIBERATE TEST BUG (dsm_vx1_leak): an "off" pfet_01v8_lvt at L = 0.35 um, W = 0.42 um (gate and source
on vdda) added from vdda to integrator 1's virtual ground vx1, the leaky device blocks/dsm/circuit.py keeps
off charge-holding nodes: 0.86 nA at tt, 16 nA at ff, 26 pA at ss (27 C, |Vds| = 0.3 V).  Its charge each
period is an input offset of I T / Cs1: about 7 mV at tt, about 125 mV at ff (the -6 dBFS tone peaks at
150 mV of the 300 mV full scale) and nothing at ss, so the SNDR falls at the fast corner alone.  A
planted fault: it edits a copy of the modulator netlist, never the product."""
from __future__ import annotations

import re
from pathlib import Path

from tests.faults import joined, subckt_span, write

LINE = ("XMLEAK vx1 vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
        "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def apply(src: Path, out: Path) -> Path:
    lines = joined(Path(src).read_text())
    start, end = subckt_span(lines, "dsm")
    if not any(re.match(r"xI1 vx1 x1 ", l) for l in lines[start:end]):
        raise RuntimeError("dsm_vx1_leak: integrator 1 (xI1 vx1 x1 ...) not found in .subckt dsm")
    lines.insert(start + 1, LINE)
    return write(out, "\n".join(lines) + "\n")
