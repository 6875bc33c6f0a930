"""The specification table: spec/table.toml, the only place a limit is written.

Each [[row]] has:
  id        unique key (used by checks and the hand analysis)
  block     the block that measures it (blocks/<block>/check.py)
  param     human name;  unit
  origin    "brief" (a row of the customer's table) or "project" (our own row)
  brief     the brief's figure verbatim (brief rows; "" for project rows)
  kind      "min" (measured >= limit), "max" (measured <= limit) or "range" ([lo, hi])
  limit     number, or [lo, hi] for kind = "range".  A brief row's limit is the brief's figure or
            tighter, never looser (no limit of the brief's table is eased): ``load`` refuses a looser one
  corners   process corners the CI check covers (typical plus at least two extremes)
  temps     temperatures in C;  supplies: supply voltages in V
  full_corners  optional wider corner set for the full (non-CI) sign-off
  note      optional: the reason for a project row's limit, or how a row is held
  held_by   optional: the test(s) that measure and judge the row ("tests/<file>.py::<test>"), for a
            row no bench of blocks/<block>/check.py measures (layout geometry, extraction); `make
            check` lists such a row as held by its tests instead of measuring it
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
KINDS = ("min", "max", "range")
REQUIRED = ("id", "block", "param", "unit", "origin", "brief", "kind", "limit", "corners", "temps", "supplies")
OPTIONAL = ("full_corners", "note", "held_by")
PREFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
# A figure measured with a stated estimator spread (one standard deviation, e.g. the SNDR of a
# finite record) is judged this many spreads toward the failing side of its limit.
SPREAD_SIGMAS = 2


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
    full_corners: tuple[str, ...] = ()
    note: str = ""
    held_by: tuple[str, ...] = ()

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

    def judged(self, value: float, spread: float = 0.0) -> float:
        """The figure a measurement with estimator spread ``spread`` (1 sigma, >= 0) is judged by:
        SPREAD_SIGMAS spreads toward the failing side (min: lower, max: higher, range: further
        from the middle)."""
        if spread != spread or value != value:        # an unknown spread or figure judges nothing: NaN fails
            return float("nan")
        if spread < 0:
            raise ValueError(f"row {self.id}: spread {spread!r} must be >= 0")
        d = SPREAD_SIGMAS * spread
        if self.kind == "min":
            return value - d
        if self.kind == "max":
            return value + d
        mid = 0.5 * (self.limit[0] + self.limit[1])
        return value + d if value >= mid else value - d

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


def brief_figure(brief: str, kind: str, unit: str) -> float:
    """The brief's figure for a row, in the row's unit, read from its verbatim quote: "at most N"
    (kind max), "within N" (max), "at least N" (min); else a range "A to B" (max: A, the row holds
    the low end; min: B); else the first number after the colon ("OSR: 128", "1 kHz" -> 1000 Hz).
    ValueError if the quote has no figure, or its phrase or unit does not fit the row."""
    body = brief.split(":", 1)[1] if ":" in brief else brief
    num = r"(-?\d+(?:\.\d+)?)"
    m = re.search(rf"\b(at most|at least|within)\s+{num}\s*(\S*)", body)
    if m:
        want = "min" if m.group(1) == "at least" else "max"
        if kind != want:
            raise ValueError(f"'{m.group(1)} {m.group(2)}' is a {want} figure, the row's kind is '{kind}'")
        value, tok = float(m.group(2)), m.group(3)
    elif (m := re.search(rf"{num}\s+to\s+{num}\s*(\S*)", body)):
        value, tok = float(m.group(1) if kind == "max" else m.group(2)), m.group(3)
    elif (m := re.search(rf"{num}\s*(\S*)", body)):
        value, tok = float(m.group(1)), m.group(2)
    else:
        raise ValueError("holds no figure")
    tok = tok.rstrip(",;.")
    if not unit or tok == unit or not tok or not re.match(r"[A-Za-z%]", tok):
        return value
    if tok[:1] in PREFIX and tok[1:] == unit:
        return value * PREFIX[tok[:1]]
    if unit[:1] in PREFIX and unit[1:] == tok:
        return value / PREFIX[unit[:1]]
    raise ValueError(f"figure {value:g} {tok} is not in the row's unit '{unit}'")


def looser_than_brief(kind: str, limit: float, figure: float) -> bool:
    """True when a brief row's limit is looser than the brief's figure (a tighter one is allowed)."""
    return limit > figure if kind == "max" else limit < figure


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
        unknown = sorted(set(r) - set(REQUIRED) - set(OPTIONAL))
        if unknown:
            why = (" (no limit of the brief's table is eased: a brief row holds the brief's figure or a tighter one)"
                   if {"revised", "reason"} & set(unknown) else "")
            raise _bad(path, i, rid, unknown[0], f"is not a field of a row{why}")
        if r["origin"] == "brief":
            if r["kind"] == "range":
                raise _bad(path, i, rid, "kind", "must be 'min' or 'max' for a brief row")
            try:
                fig = brief_figure(str(r["brief"]), r["kind"], str(r["unit"]))
            except ValueError as e:
                raise _bad(path, i, rid, "brief", str(e)) from None
            if looser_than_brief(r["kind"], lim, fig):
                raise _bad(path, i, rid, "limit", f"{lim:.10g} is looser than the brief's {fig:.10g} {r['unit']}: no limit "
                           "of the brief's table is eased")
        held = r.get("held_by", [])
        held = [held] if isinstance(held, str) else held
        if not isinstance(held, list) or not all(isinstance(x, str) and re.fullmatch(r"tests/\w+\.py::\w+", x)
                                                 for x in held):
            raise _bad(path, i, rid, "held_by", "must be 'tests/<file>.py::<test>' or a list of them")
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
                       supplies=tuple(float(v) for v in r["supplies"]),
                       full_corners=tuple(r.get("full_corners", ())), note=str(r.get("note", "")),
                       held_by=tuple(held)))
    return out


def by_block(rows: list[Row]) -> dict[str, list[Row]]:
    out: dict[str, list[Row]] = {}
    for r in rows:
        out.setdefault(r.block, []).append(r)
    return out


def row(rid: str, path: Path = TABLE) -> Row:
    """One row of the table by id (a test or a layout check reads its limit here, never types it)."""
    for r in load(path):
        if r.id == rid:
            return r
    raise SpecError(f"{path}: no row '{rid}'")
