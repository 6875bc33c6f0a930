"""DELIBERATE TEST BUG (bias_no_startup): the bias generator's start-up capacitor CSU taken out, so
nothing lifts the loop out of its zero-current state on a supply ramp.  A planted fault: it edits a
copy of the bias netlist, never the product."""
from __future__ import annotations

from pathlib import Path

from tests.faults import joined, write


def apply(src: Path, out: Path) -> Path:
    lines = joined(Path(src).read_text())
    kept = [ln for ln in lines if not ln.startswith("XCSU ")]
    if len(kept) != len(lines) - 1:
        raise RuntimeError("bias_no_startup: expected one XCSU line in the bias netlist")
    return write(out, "\n".join(kept) + "\n")
