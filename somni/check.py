"""Spec checker: measure a block's rows, hold them against the table, write signoff.json.

A block takes part by providing blocks/<block>/check.py with
    measure(rows: list[Row], source: str, full: bool) -> {row_id: {cond_label: value}}
where cond_label is Cond.label for each of row.conds(full).  A missing value is a FAIL.  A value may
be a pair (figure, spread): the figure's estimator spread (1 sigma, e.g. an SNDR from a finite
record); the row then judges the figure SPREAD_SIGMAS spreads toward its failing side (Row.judged),
and signoff.json and the report carry the spread and the judged figure beside it.
A row measured by Monte Carlo is named in the module's MONTE_CARLO = {row_id: (seed, samples)}:
its seed and sample count go into signoff.json and the datasheet beside the figure.
"""
from __future__ import annotations

import importlib
import math
from dataclasses import dataclass

from . import BLOCKS
from .errors import SpecError
from .signoff import load as load_signoff, update_section
from .spec import SPREAD_SIGMAS, Row

SOURCES = ("schematic", "pex")


@dataclass
class RowResult:
    row: Row
    measured: dict[str, float]
    worst: float
    ok: bool
    source: str
    monte_carlo: tuple[int, int] | None = None      # (seed, samples) of a Monte Carlo figure
    spread: dict[str, float] | None = None           # cond label -> estimator spread (1 sigma)
    judged: dict[str, float] | None = None           # cond label -> the figure the row judged

    def as_json(self) -> dict:
        r = self.row
        out = {"param": r.param, "id": r.id, "unit": r.unit, "brief": r.brief or None, "origin": r.origin,
               "limit": r.limit_text(),
               "measured": {k: _num(v) for k, v in self.measured.items()}, "worst": _num(self.worst),
               "pass": self.ok, "source": self.source}
        if self.spread:
            out["spread"] = {k: _num(v) for k, v in self.spread.items()}
            out["judged"] = {k: _num(v) for k, v in self.judged.items()}
            out["spread_sigmas"] = SPREAD_SIGMAS
        if self.monte_carlo is not None:
            out["monte_carlo"] = {"seed": self.monte_carlo[0], "samples": self.monte_carlo[1]}
        return out


def _num(v):
    return None if v is None or (isinstance(v, float) and math.isnan(v)) else v


def has_bench(block: str) -> bool:
    return (BLOCKS / block / "check.py").exists()


def measure_block(block: str, rows: list[Row], source: str = "schematic", full: bool = False,
                  typical_only: bool = False) -> list[RowResult]:
    if source not in SOURCES:
        raise SpecError(f"check: SOURCE='{source}' must be one of {SOURCES}")
    if not has_bench(block):
        raise SpecError(f"blocks/{block}/check.py: no bench for block '{block}' (rows: "
                        f"{', '.join(r.id for r in rows)})")
    if typical_only:
        rows = [_typical(r) for r in rows]
    mod = importlib.import_module(f"blocks.{block}.check")
    got = mod.measure(rows, source=source, full=full)
    mc = getattr(mod, "MONTE_CARLO", {})
    return [judge(r, got.get(r.id, {}), full, source, mc.get(r.id)) for r in rows]


def judge(r: Row, vals: dict, full: bool = False, source: str = "schematic", monte_carlo=None) -> RowResult:
    """One row's verdict from {cond_label: value or (value, spread)} (pure): every condition of
    r.conds(full) must be there; the worst judged figure must meet the limit."""
    measured, spread, judged = {}, {}, {}
    for c in r.conds(full):
        v = vals.get(c.label, float("nan"))
        if isinstance(v, tuple):
            v, sd = v
            spread[c.label] = sd
            judged[c.label] = r.judged(v, sd)
        else:
            judged[c.label] = v
        measured[c.label] = v
    worst = r.worst(list(judged.values()))
    return RowResult(r, measured, worst, r.passes(worst), source, monte_carlo, spread or None,
                     judged if spread else None)


def _typical(r: Row) -> Row:
    """The row at typical: the tt corner (else its first), and 27 C where the row holds it (a row held
    over 0..120 C is signed off at typical at the nominal temperature; the full range is make check)."""
    from dataclasses import replace
    temps = (27.0,) if 27.0 in r.temps else r.temps
    return replace(r, corners=tuple(c for c in r.corners if c == "tt") or r.corners[:1], temps=temps, full_corners=())


def record(block: str, results: list[RowResult], source: str) -> None:
    update_section(block, "source", source)
    update_section(block, "rows", [x.as_json() for x in results])


def fmt(v: float) -> str:
    if v is None or v != v:
        return "n/a"
    return f"{v:.4g}"


def report(block: str, results: list[RowResult]) -> str:
    lines = [f"== {block} =="]
    for x in results:
        r = x.row
        sd = x.spread or {}
        meas = "  ".join(f"{k}={fmt(v)}" + (f" +-{sd[k]:.2f} (1 sigma; judged {fmt(x.judged[k])})" if k in sd else "")
                         for k, v in x.measured.items())
        brief = f"brief: {r.brief}" if r.brief else "project row"
        mc = f" (Monte Carlo: seed {x.monte_carlo[0]}, {x.monte_carlo[1]} samples)" if x.monte_carlo else ""
        lines.append(f"{'PASS' if x.ok else 'FAIL'}  {r.id:<18} {r.param} [{r.unit}]  limit {r.limit_text()}"
                     f"  | {brief}\n      measured: {meas}{mc}\n      worst {fmt(x.worst)}")
    return "\n".join(lines)


def failing_conds(x: RowResult) -> list[str]:
    """The condition labels at which a row's judged figure misses its limit (or was not measured)."""
    return [k for k, v in (x.judged or x.measured).items() if not x.row.passes(v)]


def verdict(failed: list[str], results: list[RowResult], listed) -> str:
    """The closing lines of a failed check or sign-off (pure): which failures spec/gaps.toml lists (every
    failing condition of the row listed) and which it does not.  ``failed`` names 'block.row' for spec rows
    (their RowResults in ``results``) and holds free text for layout problems, which count as not listed
    here (a listed DRC deck never reaches ``failed``)."""
    from . import gaps

    by_name = {f"{x.row.block}.{x.row.id}": x for x in results}

    def known(f: str) -> bool:
        x = by_name.get(f)
        return x is not None and all(gaps.listed(x.row.id, k, x.source, listed) for k in failing_conds(x))

    def name(f: str) -> str:
        x = by_name.get(f)
        return f"{f} @ {', '.join(failing_conds(x))}" if x is not None else f

    yes = [name(f) for f in failed if known(f)]
    no = [name(f) for f in failed if not known(f)]
    return (f"FAIL: {', '.join(failed)}\n"
            f"Exit status 1: a sign-off or check fails while any row fails, listed in spec/gaps.toml or not (the "
            f"tile does not meet its specification there). Listed misses: {'; '.join(yes) or 'none'}. Not listed: "
            f"{'; '.join(no) or 'none'}. `make test` (CI) passes on listed misses only (README.md, 'What `make` "
            f"does today').")


def layout_verdict(block: str) -> list[str]:
    """Failures recorded by the layout flow in build/<block>/signoff.json (layout_problems)."""
    return layout_problems(block, load_signoff(block))


def layout_problems(block: str, doc: dict, listed=None) -> list[str]:
    """Failures in a signoff document's drc/lvs sections (pure).  A DRC deck with violations is a
    failure unless spec/gaps.toml (or ``listed``) lists it for this block (row ``drc_<deck>``, e.g.
    drc_lydrc_feol @ dsm); a listed deck that is clean now must leave the list; an invalid deck run
    is a failure."""
    from . import gaps
    bad = []
    drc = doc.get("drc")
    if isinstance(drc, dict) and (drc.get("clean") is False or drc.get("pass") is False):
        decks = {k: v for k, v in drc.items() if isinstance(v, dict) and "count" in v}
        if not decks:
            bad.append(f"{block}: drc failed ({drc.get('error', 'no deck ran')})")
        for name, d in decks.items():
            ok = bool(d.get("valid")) and d.get("count") == 0
            if not d.get("valid"):
                bad.append(f"{block}: drc deck {name} invalid ({d.get('note')})")
                continue
            bad += [f"{block}: {m}" for m in gaps.judge_named(f"drc_{name}", block, ok, f"{d.get('count')} violations",
                                                             listed)]
    lvs = doc.get("lvs")
    if isinstance(lvs, dict) and (lvs.get("clean") is False or lvs.get("pass") is False):
        bad.append(f"{block}: lvs failed")
    return bad
