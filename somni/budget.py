"""The transistor-level budget of a run, as counts (never seconds).

Every process that simulates or checks something appends one line to build/budget.jsonl
(`add`): modulator clock cycles simulated, Monte Carlo samples, ngspice runs, layouts checked.
The test session reads what was added while it ran (`mark`, `since`) and prints the sums at the
end, so the suite's growth shows as counts on any machine.
"""
from __future__ import annotations

import json
import threading
from pathlib import Path

_LOCK = threading.Lock()


def path() -> Path:
    from . import BUILD
    return BUILD / "budget.jsonl"


def add(kind: str, n: int = 1) -> None:
    """Count ``n`` of ``kind`` (one short line, appended: processes and threads may share the file)."""
    f = path()
    f.parent.mkdir(parents=True, exist_ok=True)
    with _LOCK, f.open("a") as fh:
        fh.write(json.dumps({"kind": kind, "n": int(n)}) + "\n")


def mark() -> int:
    """The current end of the budget file (bytes): pass it to `since` later."""
    f = path()
    return f.stat().st_size if f.exists() else 0


def totals(lines: list[str]) -> dict[str, int]:
    """Sum the counts of budget lines by kind (pure: unit-tested on synthetic lines)."""
    out: dict[str, int] = {}
    for line in lines:
        line = line.strip()
        if not line:
            continue
        rec = json.loads(line)
        out[rec["kind"]] = out.get(rec["kind"], 0) + int(rec["n"])
    return out


def since(offset: int) -> dict[str, int]:
    """Counts added to the budget file after byte ``offset`` (see `mark`)."""
    f = path()
    if not f.exists():
        return {}
    with f.open() as fh:
        fh.seek(offset if offset <= f.stat().st_size else 0)
        return totals(fh.read().splitlines())
