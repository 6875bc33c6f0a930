"""The specification table: spec/table.toml, the only place a limit is written.

Each [[row]] has:
  id        unique key (used by checks and the hand analysis)
  block     the block that measures it (blocks/<block>/check.py)
  param     human name;  unit
  origin    "brief" (a row of the customer's table) or "project" (our own row)
  brief     the brief's figure verbatim (brief rows; "" for project rows)
  kind      "min" (measured >= limit), "max" (measured <= limit) or "range" ([lo, hi])
  limit     number, or [lo, hi] for kind = "range"
  revised   true if the limit differs from the brief's figure; then `reason` is required, and the
            limit stays within MAX_REVISION of the brief's figure (the first number after its colon)
  reason    the engineering reason for a revision (hand analysis, with numbers)
  corners   process corners the CI check covers (typical plus at least two extremes)
  temps     temperatures in C;  supplies: supply voltages in V
  full_corners  optional wider corner set for the full (non-CI) sign-off
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .corners import section
from .errors import SpecError
from .sim import Cond

TABLE = ROOT / "spec" / "table.toml"
MAX_REVISION = 2.0      # a limit changes once, for a written reason, by a factor of 2 at most
KINDS = ("min", "max", "range")
REQUIRED = ("id", "block", "param", "unit", "origin", "brief", "kind", "limit", "corners", "temps", "supplies")


@dataclass(frozen=True)
class Row:
    id: str
    block: str
    param: str
    unit: str
    origin: str
    brief: str
    kind: str
    limit: float | tuple[float, float]
    corners: tuple[str, ...]
    temps: tuple[float, ...]
    supplies: tuple[float, ...]
    revised: bool = False
    reason: str = ""
    full_corners: tuple[str, ...] = ()
    note: str = ""

    def conds(self, full: bool = False) -> list[Cond]:
        corners = self.full_corners if (full and self.full_corners) else self.corners
        return [Cond(c, t, v) for c, t, v in itertools.product(corners, self.temps, self.supplies)]

    def passes(self, value: float) -> bool:
        if value is None or value != value:  # None or NaN: not measured is not a pass
            return False
        if self.kind == "min":
            return value >= self.limit
        if self.kind == "max":
            return value <= self.limit
        lo, hi = self.limit
        return lo <= value <= hi

    def worst(self, values: list[float]) -> float:
        """The measured value furthest on the failing side of the limit."""
        vals = [v for v in values if v is not None and v == v]
        if len(vals) != len(values) or not vals:
            return float("nan")
        if self.kind == "min":
            return min(vals)
        if self.kind == "max":
            return max(vals)
        lo, hi = self.limit
        mid = 0.5 * (lo + hi)
        return max(vals, key=lambda v: abs(v - mid) / (hi - lo))

    def limit_text(self) -> str:
        if self.kind == "min":
            return f">= {self.limit:g}"
        if self.kind == "max":
            return f"<= {self.limit:g}"
        return f"{self.limit[0]:g} .. {self.limit[1]:g}"


def brief_figure(brief: str) -> float | None:
    """The brief's number for a row: the first number after the colon ("reference TC: at most 150
    ppm/C ..." -> 150); None if there is none."""
    m = re.search(r":\s*(?:at most|at least|within)?\s*(-?\d+(?:\.\d+)?)", brief)
    return float(m.group(1)) if m else None


def _bad(path: Path, i: int, rid: str, field_: str, why: str) -> SpecError:
    return SpecError(f"{path}: row {i} ({rid}): field '{field_}' {why}")


def read_toml(path: Path, what: str) -> dict:
    """A TOML file as a dict; a missing or malformed file is a one-line SpecError naming it."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: not valid TOML ({e})") from None


def load(path: Path = TABLE) -> list[Row]:
    """Read and validate the table; any malformed row is a one-line SpecError naming file and field."""
    doc = read_toml(path, "specification table")
    rows = doc.get("row")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{path}: no [[row]] entries")
    out, seen = [], set()
    for i, r in enumerate(rows, 1):
        rid = str(r.get("id", "?"))
        for f in REQUIRED:
            if f not in r:
                raise _bad(path, i, rid, f, "is missing")
        if rid in seen:
            raise _bad(path, i, rid, "id", "is duplicated")
        seen.add(rid)
        if r["kind"] not in KINDS:
            raise _bad(path, i, rid, "kind", f"must be one of {KINDS}, got '{r['kind']}'")
        if r["origin"] not in ("brief", "project"):
            raise _bad(path, i, rid, "origin", "must be 'brief' or 'project'")
        if r["origin"] == "brief" and not str(r["brief"]).strip():
            raise _bad(path, i, rid, "brief", "must quote the brief's figure for a brief row")
        lim = r["limit"]
        if r["kind"] == "range":
            if not (isinstance(lim, list) and len(lim) == 2 and all(isinstance(x, (int, float)) for x in lim)
                    and lim[0] < lim[1]):
                raise _bad(path, i, rid, "limit", "must be [lo, hi] with lo < hi for kind 'range'")
            lim = (float(lim[0]), float(lim[1]))
        elif not isinstance(lim, (int, float)) or isinstance(lim, bool):
            raise _bad(path, i, rid, "limit", "must be a number")
        else:
            lim = float(lim)
        if r.get("revised", False) and not str(r.get("reason", "")).strip():
            raise _bad(path, i, rid, "reason", "is required for a revised row")
        if r.get("revised", False) and r["kind"] != "range":
            fig = brief_figure(str(r["brief"]))
            if fig is None or fig == 0:
                raise _bad(path, i, rid, "brief", "has no figure to hold a revised limit against")
            if not (1 / MAX_REVISION <= lim / fig <= MAX_REVISION):
                raise _bad(path, i, rid, "limit", f"{lim:g} is {max(lim / fig, fig / lim):.2f}x the brief's "
                           f"{fig:g}: a revision may change a limit by a factor of {MAX_REVISION:g} at most")
        for f in ("corners", "full_corners"):
            for c in r.get(f, []):
                section(c, f"{path}: row {i} ({rid}): field '{f}'")
        if not r["corners"]:
            raise _bad(path, i, rid, "corners", "is empty")
        for f in ("temps", "supplies"):
            if not r[f] or not all(isinstance(x, (int, float)) for x in r[f]):
                raise _bad(path, i, rid, f, "must be a non-empty list of numbers")
        if any(v <= 0 for v in r["supplies"]):
            raise _bad(path, i, rid, "supplies", "must be positive")
        out.append(Row(id=rid, block=r["block"], param=r["param"], unit=r["unit"], origin=r["origin"],
                       brief=str(r["brief"]), kind=r["kind"], limit=lim, corners=tuple(r["corners"]),
                       temps=tuple(float(t) for t in r["temps"]),
                       supplies=tuple(float(v) for v in r["supplies"]), revised=bool(r.get("revised", False)),
                       reason=str(r.get("reason", "")), full_corners=tuple(r.get("full_corners", ())),
                       note=str(r.get("note", ""))))
    return out


def by_block(rows: list[Row]) -> dict[str, list[Row]]:
    out: dict[str, list[Row]] = {}
    for r in rows:
        out.setdefault(r.block, []).append(r)
    return out
