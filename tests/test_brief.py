"""spec/brief.toml: every item of the brief maps to checks that run in this suite, rows of the table,
or entries of spec/gaps.toml.  An item that is not done keeps a gap; removing its entry from the list
while the item stays unbuilt fails here (test_removed_entry_of_an_unbuilt_item_fails)."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from somni import ROOT, gaps, spec

BRIEF_MD = ROOT.parent / "shared" / "BRIEF.md"
MAPPING = ROOT / "spec" / "brief.toml"
KINDS = ("step", "phase2", "row", "proof", "fault", "ci", "view")


def brief_text() -> str:
    assert BRIEF_MD.exists(), f"{BRIEF_MD} is missing: clone the project beside shared/ (README)"
    return BRIEF_MD.read_text()


def items(path: Path = MAPPING) -> list[dict]:
    return tomllib.loads(path.read_text())["item"]


def test_exists(ref: str) -> bool:
    """A check 'tests/<file>.py::<test>' names a test function defined in that file."""
    path, _, name = ref.partition("::")
    f = ROOT / path
    return bool(name) and f.exists() and re.search(rf"^def {re.escape(name)}\(", f.read_text(), re.M) is not None


test_exists.__test__ = False        # a helper, not a test


def problems(its: list[dict], listed: list[gaps.Gap], rows: set[str]) -> list[str]:
    """What is wrong with the mapping (pure): unknown kinds, checks, rows or gap names; an item with
    neither checks nor gaps; a named entry of the list that no item names."""
    names = {x for g in listed for x in g.rows}
    out = []
    for it in its:
        b = it.get("brief", "")[:60]
        if it.get("kind") not in KINDS:
            out.append(f"{b}: kind {it.get('kind')!r} not one of {KINDS}")
        checks, rws, gps = it.get("checks", []), it.get("rows", []), it.get("gaps", [])
        if not checks and not gps:
            out.append(f"{b}: neither a check that holds it nor an entry of spec/gaps.toml")
        out += [f"{b}: check {c} is not a test of the suite" for c in checks if not test_exists(c)]
        out += [f"{b}: row {r} is not in spec/table.toml" for r in rws if r not in rows]
        out += [f"{b}: gap {g} is not in spec/gaps.toml (still unbuilt? list it)" for g in gps if g not in names]
    mapped = {g for it in its for g in it.get("gaps", [])}
    out += [f"spec/gaps.toml entry {n} is named by no item of spec/brief.toml"
            for g in listed for n in g.rows if n not in rows and n not in mapped]
    return out


def test_mapping_holds():
    rows = {r.id for r in spec.load()}
    assert not problems(items(), gaps.load(), rows)


def test_held_by_rows_name_tests_of_the_suite():
    """A row of spec/table.toml that names its tests (held_by) names tests that exist, and each of those
    tests' files names that row, so the limit is judged where it is declared to be."""
    for r in spec.load():
        for ref in r.held_by:
            assert test_exists(ref), (r.id, ref)
            assert re.search(rf"\b{r.id}\b", (ROOT / ref.split("::")[0]).read_text()), (r.id, ref)


def test_every_item_quotes_the_brief():
    """Items of spec/brief.toml and the `brief` field of spec/gaps.toml's entries are verbatim."""
    text = " ".join(brief_text().split())
    quotes = [it["brief"] for it in items()] + [g.brief for g in gaps.load() if g.brief]
    bad = [q for q in quotes if " ".join(q.split()) not in text]
    assert not bad, bad


def _section(text: str, start: str, end: str) -> str:
    i = text.index(start)
    return text[i + len(start):text.index(end, i)]


def test_every_item_of_the_brief_is_mapped():
    """Read from the brief itself: each numbered build step holds an item, and each table row, proof,
    planted fault, CI fault and phase 2 sentence is an item."""
    text = brief_text()
    quoted = [" ".join(it["brief"].split()) for it in items()]
    steps = re.findall(r"^(\d)\. (.+)$", text, re.M)
    assert [n for n, _ in steps] == [str(i) for i in range(1, 8)], steps
    for n, step in steps:
        assert any(q in step for q in quoted), f"build step {n} has no item: {step[:80]}"
    table = re.findall(r"^- (\S[^:\n]*: .+)$", _section(text, "Specification table", "Proof:"), re.M)
    proofs = re.findall(r"^- (.+)$", _section(text, "Proof:", "Planted faults"), re.M)
    planted = _section(text, "Planted faults that must fail: ", "\n").rstrip(".").split("; ")
    ci_faults = _section(text, "CI also plants faults (", ")").split(", ")
    phase2 = re.split(r"(?<=\.) ", re.search(r"^Phase 2 adds .+$", text, re.M).group(0))
    assert len(table) == 10 and len(proofs) == 4 and len(planted) == 6 and len(ci_faults) == 3 and len(phase2) == 3
    for what in table + proofs + planted + ci_faults + [p.strip() for p in phase2]:
        assert " ".join(what.split()) in quoted, f"not mapped in spec/brief.toml: {what}"


def test_removed_entry_of_an_unbuilt_item_fails(tmp_path):
    """Planted: spec/gaps.toml without the trim register's entry (the item 'a serial trim register' is
    still unbuilt: no blocks/trimreg/check.py) is caught by the mapping, and only that is."""
    assert not (ROOT / "blocks" / "trimreg" / "check.py").exists()
    text = gaps.GAPS.read_text()
    cut = re.sub(r'\[\[gap\]\]\nrow = "trim_register"\n(?:(?!\[\[gap\]\]).)*', "", text, count=1, flags=re.S)
    assert cut != text
    p = tmp_path / "gaps.toml"
    p.write_text(cut)
    got = problems(items(), gaps.load(p), {r.id for r in spec.load()})
    assert got and all("gap trim_register is not in spec/gaps.toml" in g for g in got), got


def test_item_without_check_or_gap_fails(tmp_path):
    its = items() + [{"kind": "step", "brief": "an item nothing holds"}]
    got = problems(its, gaps.load(), {r.id for r in spec.load()})
    assert got == ["an item nothing holds: neither a check that holds it nor an entry of spec/gaps.toml"], got


@pytest.mark.parametrize("ref,ok", [("tests/test_brief.py::test_mapping_holds", True),
                                    ("tests/test_brief.py::test_no_such_test", False),
                                    ("tests/no_such_file.py::test_mapping_holds", False),
                                    ("tests/test_brief.py", False)])
def test_check_names_are_resolved(ref, ok):
    assert test_exists(ref) == ok
