"""The one list of figures not yet met: spec/gaps.toml.

Each [[gap]] names what is not met, or not built yet, and why:
  row       a spec row id (or a list of them), or a named item: a block, view, proof, planted fault or
            check not built or not met yet (then `limit` is given)
  conds     condition labels the entry covers, fnmatch patterns ("tt/27C/0.80V", "sf/*", "*")
  source    "schematic" (default) or "pex" (spec rows)
  measured  what was measured and where, or what exists so far ("not built", "not run")
  limit     named entries only: what must hold, as text (a spec row's limit is read from spec/table.toml)
  brief     named entries: the brief's words for the item, verbatim (optional: a proof the project's own
            rules ask for has none)
  why       the reason it is not met
  issue     the issue that owns it (number; optional where none is filed yet: then `make` says so)
  make      the make target that measures or builds it (or "none yet")

Every item of the brief (build step, row, proof, planted fault, view) maps in spec/brief.toml either to
the checks that hold it or to entries of this list (tests/test_brief.py holds the mapping).

CI prints the list at the start and the end of every run (tests/conftest.py) and `make` prints it
after the sign-off table.  `judge` holds it true in both directions on what a check measured: a
failing figure that is not listed is a failure, and a listed figure that now meets its limit is a
failure too ("remove it from spec/gaps.toml").  No release while the list holds an entry.
"""
from __future__ import annotations

import fnmatch
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import SpecError

GAPS = ROOT / "spec" / "gaps.toml"
FIELDS = ("row", "conds", "measured", "why", "make")
SOURCES = ("schematic", "pex")


@dataclass(frozen=True)
class Gap:
    rows: tuple[str, ...]
    conds: tuple[str, ...]
    measured: str
    why: str
    issue: int | None
    make: str
    source: str = "schematic"
    limit: str = ""
    brief: str = ""

    def owner(self) -> str:
        return f"issue {self.issue}" if self.issue else "no issue filed yet"

    def covers(self, row: str, label: str, source: str = "schematic") -> bool:
        return (row in self.rows and source == self.source
                and any(fnmatch.fnmatchcase(label, p) for p in self.conds))


def load(path: Path = GAPS, table: Path | None = None) -> list[Gap]:
    """Read and validate the list; a malformed entry is a one-line SpecError naming file, entry and field."""
    from . import spec

    doc = spec.read_toml(path, "list of unmet figures")
    rows = {r.id: r for r in spec.load(table or spec.TABLE)}
    out = []
    for i, g in enumerate(doc.get("gap", []), 1):
        name = g.get("row", "?")

        def bad(field: str, why: str) -> SpecError:
            return SpecError(f"{path}: gap {i} ({name}): field '{field}' {why}")

        for f in FIELDS:
            if f not in g:
                raise bad(f, "is missing")
        ids = tuple(g["row"]) if isinstance(g["row"], list) else (g["row"],)
        if not ids or not all(isinstance(x, str) and x for x in ids):
            raise bad("row", "must be a row id or a list of them")
        known = [x in rows for x in ids]
        if any(known) and not all(known):
            raise bad("row", "mixes spec rows and named entries")
        if not all(known) and not str(g.get("limit", "")).strip():
            raise bad("limit", f"is required for a named entry (not a row of {spec.TABLE.name})")
        if all(known) and "limit" in g:
            raise bad("limit", "is read from the specification table for a spec row: do not type it twice")
        if not isinstance(g["conds"], list) or not g["conds"] or not all(isinstance(c, str) and c for c in g["conds"]):
            raise bad("conds", "must be a non-empty list of condition labels or patterns")
        if all(known):
            labels = {c.label for x in ids for c in rows[x].conds() + rows[x].conds(full=True)}
            for p in g["conds"]:
                if not any(fnmatch.fnmatchcase(lab, p) for lab in labels):
                    raise bad("conds", f"'{p}' matches no condition of row(s) {', '.join(ids)}")
        source = g.get("source", "schematic")
        if source not in SOURCES:
            raise bad("source", f"must be one of {SOURCES}")
        issue = g.get("issue")
        if issue is not None and (not isinstance(issue, int) or isinstance(issue, bool) or issue < 1):
            raise bad("issue", "must be an issue number")
        if "brief" in g and (all(known) or not str(g["brief"]).strip()):
            raise bad("brief", "quotes the brief for a named entry only, and is not empty")
        for f in ("measured", "why", "make"):
            if not str(g[f]).strip():
                raise bad(f, "is empty")
        unknown = sorted(set(g) - set(FIELDS) - {"issue", "source", "limit", "brief"})
        if unknown:
            raise bad(unknown[0], "is not a field of an entry")
        out.append(Gap(ids, tuple(g["conds"]), str(g["measured"]), str(g["why"]), issue, str(g["make"]),
                       source, str(g.get("limit", "")), str(g.get("brief", ""))))
    return out


def listed(row: str, label: str, source: str = "schematic", gaps: list[Gap] | None = None) -> Gap | None:
    """The entry that lists this figure, or None."""
    for g in gaps if gaps is not None else load():
        if g.covers(row, label, source):
            return g
    return None


def judge(row, measured: dict[str, float], source: str = "schematic", gaps: list[Gap] | None = None) -> list[str]:
    """Problems of one spec row's measured figures against the table and the list (empty: all true).
    A failing figure must be listed; a listed figure must still fail.  A figure given as (value,
    spread) is judged by Row.judged (SPREAD_SIGMAS spreads toward the failing side)."""
    gaps = gaps if gaps is not None else load()
    out = []
    for label, v in measured.items():
        g = listed(row.id, label, source, gaps)
        if isinstance(v, tuple):
            fig, sd = v
            v = row.judged(fig, sd)
            label_v = f"{fig:.4g} +-{sd:.2f} (1 sigma), judged {v:.4g}"
        else:
            label_v = None
        ok = row.passes(v)
        if label_v and not ok and g is None:
            out.append(f"FAIL {row.id} {label} ({source}): {label_v} vs {row.limit_text()}, not in spec/gaps.toml")
            continue
        if not ok and g is None:
            out.append(f"FAIL {row.id} {label} ({source}): {v:.4g} vs {row.limit_text()}, not in spec/gaps.toml")
        elif ok and g is not None:
            out.append(f"{row.id} {label} ({source}) meets its limit now ({v:.4g} vs {row.limit_text()}): "
                       f"remove it from spec/gaps.toml ({g.owner()})")
    return out


def judge_named(name: str, label: str, ok: bool, value: str, gaps: list[Gap] | None = None) -> list[str]:
    """As `judge` for a named proof/fault/check: ``ok`` is whether it meets its limit now."""
    g = listed(name, label, "schematic", gaps)
    if not ok and g is None:
        return [f"FAIL {name} {label}: {value}, not in spec/gaps.toml"]
    if ok and g is not None:
        return [f"{name} {label} meets its limit now ({value}): remove it from spec/gaps.toml ({g.owner()})"]
    return []


def render(gaps: list[Gap] | None = None, table: Path | None = None) -> str:
    """The list as printed by CI and `make`: one block per entry, limit in force beside the brief's figure."""
    from . import spec

    gaps = gaps if gaps is not None else load()
    rows = {r.id: r for r in spec.load(table or spec.TABLE)}
    lines = [f"spec/gaps.toml: {len(gaps)} entries not yet met or built (no release while this list holds an entry)"]
    for g in gaps:
        if g.rows[0] in rows:
            lims = "; ".join(f"{x} {rows[x].limit_text()} {rows[x].unit}".rstrip()
                             + (f" (brief: {rows[x].brief})" if rows[x].brief else "") for x in g.rows)
        else:
            lims = g.limit + (f" (brief: {g.brief})" if g.brief else "")
        src = "" if g.source == "schematic" else f" [{g.source}]"
        lines.append(f"  GAP {', '.join(g.rows)}{src} @ {', '.join(g.conds)}  ({g.owner()})\n"
                     f"      limit: {lims}\n      measured: {g.measured}\n      why: {g.why}\n"
                     f"      measure: {g.make}")
    return "\n".join(lines)
