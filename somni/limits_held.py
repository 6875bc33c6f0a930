"""A limit once set is held: each row of spec/table.toml against every limit it held in the table's
committed history.

The table is the only place a limit is written, so nothing else states a project row's figure; the
file's own git history does.  A row's limit now must be as tight as the tightest it ever held
(kind "max": at most the least; "min": at least the greatest; "range": each end), its kind the one it
always had, and a row once in the table must still be there.  A tighter limit is allowed (it is
then the one held).  Brief rows are held the same way, beside ``spec.load``'s check against the brief.

The history is read with git (``committed``); a checkout without git, without the table's history or
shallow cannot run the check, which is then a failure, never a pass.
"""
from __future__ import annotations

import subprocess
import tomllib
from pathlib import Path

from . import ROOT
from .errors import SpecError
from .spec import TABLE, read_toml

Limits = dict[str, tuple[str, object]]       # row id -> (kind, limit as written)


def limits_of(doc: dict) -> Limits:
    """{id: (kind, limit)} of a parsed table."""
    try:
        return {str(r["id"]): (str(r["kind"]), r["limit"]) for r in doc.get("row", [])}
    except (KeyError, TypeError) as e:
        raise SpecError(f"limits_held: a row without field {e}") from None


def _ends(kind: str, lim) -> tuple[float, float]:
    """(lower, upper) bound a limit sets; the side a kind does not bound is infinite."""
    if kind == "range":
        return float(lim[0]), float(lim[1])
    return (float(lim), float("inf")) if kind == "min" else (float("-inf"), float(lim))


def eased(history: list[tuple[str, Limits]], now: Limits, path: Path = TABLE) -> list[str]:
    """Problems of the table now against its history [(commit, limits), ...]: a row removed, its kind
    changed, or its limit looser than the tightest it held.  Empty: every limit is held."""
    out = []
    first: dict[str, tuple[str, str]] = {}
    lo: dict[str, tuple[float, str]] = {}
    hi: dict[str, tuple[float, str]] = {}
    for commit, rows in history:
        for rid, (kind, lim) in rows.items():
            first.setdefault(rid, (kind, commit))
            if first[rid][0] != kind:
                continue          # judged below against the kind it was first set with
            try:
                a, b = _ends(kind, lim)
            except (TypeError, ValueError, IndexError):
                raise SpecError(f"{path} in commit {commit}: row '{rid}': field 'limit' {lim!r} is not a limit "
                                f"of kind '{kind}'") from None
            if rid not in lo or a > lo[rid][0]:
                lo[rid] = (a, commit)
            if rid not in hi or b < hi[rid][0]:
                hi[rid] = (b, commit)
    for rid, (kind, commit) in first.items():
        if rid not in now:
            out.append(f"{path}: row '{rid}' is gone; it was set in commit {commit} (a row once set is held)")
            continue
        k, lim = now[rid]
        if k != kind:
            out.append(f"{path}: row '{rid}': field 'kind' is '{k}', set as '{kind}' in commit {commit}")
            continue
        try:
            a, b = _ends(k, lim)
        except (TypeError, ValueError, IndexError):
            out.append(f"{path}: row '{rid}': field 'limit' {lim!r} is not a limit of kind '{k}'")
            continue
        if rid in lo and a < lo[rid][0]:
            out.append(f"{path}: row '{rid}': field 'limit' {lim!r} is looser than the lower bound {lo[rid][0]:g} "
                       f"it held in commit {lo[rid][1]} (a limit once set is never eased)")
        if rid in hi and b > hi[rid][0]:
            out.append(f"{path}: row '{rid}': field 'limit' {lim!r} is looser than the upper bound {hi[rid][0]:g} "
                       f"it held in commit {hi[rid][1]} (a limit once set is never eased)")
    return out


def _git(*args: str, root: Path = ROOT) -> str:
    try:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    except FileNotFoundError:
        raise SpecError("limits_held: git is not on PATH: the table's history cannot be read") from None
    if p.returncode:
        raise SpecError(f"limits_held: git {' '.join(args[:2])} failed: {p.stderr.strip().splitlines()[-1:]}")
    return p.stdout


def committed(path: Path = TABLE, root: Path = ROOT) -> list[tuple[str, Limits]]:
    """Every committed version of the table, oldest first, as (commit, limits)."""
    rel = str(Path(path).resolve().relative_to(Path(root).resolve()))
    if _git("rev-parse", "--is-shallow-repository", root=root).strip() != "false":
        raise SpecError(f"limits_held: {root} is a shallow clone: the history of {rel} is cut")
    revs = _git("log", "--format=%h", "--reverse", "--", rel, root=root).split()
    if not revs:
        raise SpecError(f"limits_held: no committed history of {rel}")
    out = []
    for h in revs:
        try:
            out.append((h, limits_of(tomllib.loads(_git("show", f"{h}:{rel}", root=root)))))
        except tomllib.TOMLDecodeError as e:
            raise SpecError(f"limits_held: {rel} in commit {h} is not valid TOML ({e})") from None
    return out


def check(path: Path = TABLE, root: Path = ROOT) -> list[str]:
    """The table in the working tree against its committed history (empty: every limit held)."""
    return eased(committed(path, root), limits_of(read_toml(path, "specification table")), path)
