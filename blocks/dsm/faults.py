"""Planted faults: edits of the xschem netlist that the dsm check must catch.

Each function takes the good netlist path and writes a faulted copy under
build/dsm/faults/, which then goes through the same check.measure() path.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from somni import BUILD
from somni.errors import SomniError

OUT = BUILD / "dsm" / "faults"


def _subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", l, re.I)), None)
    if start is None:
        raise SomniError(f"faults: no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def _write(name: str, text: str) -> Path:
    OUT.mkdir(parents=True, exist_ok=True)
    p = OUT / f"dsm_{name}.spice"
    p.write_text(text)
    return p


def ci1_halved(netlist: Path) -> Path:
    """Integrator 1's feedback capacitor at half its value (same unit count, smaller units)."""
    text = Path(netlist).read_text()
    pat = re.compile(r"^(XCi1 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 )W=(\S+) L=(\S+)(.*)$", re.M)
    m = pat.search(text)
    if not m:
        raise SomniError("faults: XCi1 not found")
    w = float(m.group(2))
    c = 2e-15 * (w + 0.15) ** 2 / 2
    side = math.sqrt(c / 2e-15) - 0.15
    return _write("ci1_half", pat.sub(lambda k: f"{k.group(1)}W={side:.3f} L={side:.3f}{k.group(4)}", text, count=1))


def x1_shorted(netlist: Path) -> Path:
    """Integrator 1's output shorted to its virtual ground (1 ohm across Ci1)."""
    lines = Path(netlist).read_text().splitlines()
    _, end = _subckt_span(lines, "dsm")
    lines.insert(end, "Rfault_short x1 vx1 1")
    return _write("x1_short", "\n".join(lines) + "\n")


def _join(text: str) -> list[str]:
    out = []
    for l in text.splitlines():
        if l.startswith("+") and out:
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l)
    return out


def pn_skewed(netlist: Path, factor: int = 30, sub: str = "dsm_int1inv") -> Path:
    """Every nMOS of integrator 1's inverter (base and trim segments, not the switches) at
    ``factor`` x its width (as m = factor): a P/N skew of ln(30) ~ 3.4 e-folds, about 70 mV of
    trip at ~20 mV per e-fold, past the +-36 mV trim range."""
    lines = _join(Path(netlist).read_text())
    start, end = _subckt_span(lines, sub)
    n = 0
    for i in range(start, end):
        if re.match(r"XMN(0|S\d)\s", lines[i]):
            lines[i], k = re.subn(r"\bmult=1 m=1\b", f"mult={factor} m={factor}", lines[i])
            n += k
    if n != 4:
        raise SomniError(f"faults: expected 4 nMOS in {sub}, found {n}")
    return _write("pn_skew", "\n".join(lines) + "\n")


def unboosted_nonoverlap(netlist: Path) -> Path:
    """The clock generator's non-overlap feedback taken from the unboosted d1 and p2 (the circuit of
    issue 23's run) instead of the boosted d1h and p2h (circuit.NONOVL_FROM)."""
    text = Path(netlist).read_text()
    new, k = re.subn(r"^(xCK6 clk )d1h( a2 )", r"\1d1\2", text, flags=re.M)
    new, k2 = re.subn(r"^(xCK9 )p2h( d2a )", r"\1p2\2", new, flags=re.M)
    if k != 1 or k2 != 1:
        raise SomniError("faults: xCK6 (d1h) / xCK9 (p2h) not found")
    return _write("nonovl_unboosted", new)


FAULTS = {"ci1_half": ci1_halved, "x1_short": x1_shorted, "pn_skew": pn_skewed,
          "nonovl_unboosted": unboosted_nonoverlap}
