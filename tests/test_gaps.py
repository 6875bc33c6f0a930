"""spec/gaps.toml, the one list of unmet figures: it loads, it is held true in both directions, bad
entries are one-line errors, and nothing in the suite is skipped or xfailed instead."""
from __future__ import annotations

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from somni import ROOT, gaps, spec
from somni.errors import SpecError

ROWS = {r.id: r for r in spec.load()}


def test_list_loads_and_prints():
    listed = gaps.load()
    assert listed, "spec/gaps.toml is empty: remove this assertion together with the last entry"
    text = gaps.render(listed)
    assert text.startswith(f"spec/gaps.toml: {len(listed)} entries not yet met or built")
    # a spec row's limit is printed from the table, beside the brief's figure
    assert "sndr >= 70 dB (brief: SNDR: at least 70 dB at -6 dBFS)" in text


def test_judge_both_directions():
    """A failing figure that is not listed fails; a listed figure that meets its limit fails too."""
    row = ROWS["sndr"]                       # min 70 dB
    listed = [gaps.Gap(("sndr",), ("tt/27C/0.80V",), "69.61 dB", "why", 23, "make check BLOCK=dsm")]
    assert gaps.judge(row, {"tt/27C/0.80V": 69.61}, gaps=listed) == []               # listed and failing
    assert gaps.judge(row, {"tt/27C/0.60V": 80.5}, gaps=listed) == []                # met, not listed
    got = gaps.judge(row, {"tt/27C/0.80V": 70.0}, gaps=listed)                       # listed, met now
    assert len(got) == 1 and "remove it from spec/gaps.toml" in got[0]
    got = gaps.judge(row, {"ss/27C/0.60V": 69.99}, gaps=listed)                      # failing, not listed
    assert len(got) == 1 and got[0].startswith("FAIL sndr ss/27C/0.60V")
    got = gaps.judge(row, {"ss/27C/0.60V": float("nan")}, gaps=listed)              # not measured
    assert len(got) == 1 and got[0].startswith("FAIL")
    # the source matters: a pex entry does not cover the schematic
    pex = [replace(listed[0], source="pex", conds=("*",))]
    assert gaps.judge(row, {"tt/27C/0.80V": 69.61}, gaps=pex)
    assert gaps.judge(row, {"tt/27C/0.80V": 69.61}, source="pex", gaps=pex) == []


def test_judge_named_both_directions():
    listed = [gaps.Gap(("fault_x",), ("tt/27C/0.60V",), "2.9 dB", "why", 6, "make dsm-ci1", limit="> 3 dB")]
    assert gaps.judge_named("fault_x", "tt/27C/0.60V", False, "2.9 dB", listed) == []
    assert "remove it" in gaps.judge_named("fault_x", "tt/27C/0.60V", True, "3.1 dB", listed)[0]
    assert gaps.judge_named("fault_y", "tt/27C/0.60V", False, "1 dB", listed)[0].startswith("FAIL")
    assert gaps.judge_named("fault_y", "tt/27C/0.60V", True, "4 dB", listed) == []


def _bad(tmp_path, text: str) -> Path:
    p = tmp_path / "gaps.toml"
    p.write_text(text)
    return p


GOOD = '''[[gap]]
row = "sndr"
conds = ["tt/27C/0.80V"]
measured = "69.61 dB"
why = "swing"
issue = 23
make = "make check BLOCK=dsm"
'''


def test_bad_entries_are_one_line_errors(tmp_path):
    assert len(gaps.load(_bad(tmp_path, GOOD))) == 1
    cases = {
        GOOD.replace('why = "swing"\n', ""): r"gap 1 \(sndr\): field 'why' is missing",
        GOOD.replace('issue = 23', 'issue = "x"'): r"field 'issue' must be an issue number",
        GOOD.replace('"tt/27C/0.80V"', '"nocorner/27C/0.80V"'): r"field 'conds' 'nocorner/27C/0.80V' matches no condition",
        GOOD.replace('row = "sndr"', 'row = "named_thing"'): r"field 'limit' is required for a named entry",
        GOOD + 'limit = "70"\n': r"field 'limit' is read from the specification table",
        GOOD + 'source = "nosource"\n': r"field 'source' must be one of",
        GOOD.replace('row = "sndr"', 'row = ["sndr", "named_thing"]'): r"mixes spec rows and named entries",
        GOOD.replace('measured = "69.61 dB"', 'measured = ""'): r"field 'measured' is empty",
        GOOD + 'isue = 3\n': r"field 'isue' is not a field of an entry",
        GOOD + 'brief = "SNDR"\n': r"field 'brief' quotes the brief for a named entry only",
    }
    for text, msg in cases.items():
        with pytest.raises(SpecError, match=msg):
            gaps.load(_bad(tmp_path, text))
    named = GOOD.replace('row = "sndr"', 'row = "named_thing"').replace('issue = 23\n', '') + 'limit = "x"\n'
    (g,) = gaps.load(_bad(tmp_path, named))          # no issue filed yet: allowed, and said so
    assert g.issue is None and g.owner() == "no issue filed yet"
    with pytest.raises(SpecError, match="not valid TOML"):
        gaps.load(_bad(tmp_path, "[[gap]\n"))


def test_liberty_grid_gap_is_exactly_the_missing_views():
    """Both directions on the committed Liberty views: every grid condition without a view is
    listed under liberty_grid, and every listed condition still has none."""
    from blocks.cells import characterize
    missing = {c.label for c, _ in characterize.conditions(full=True, missing=True)}
    listed = {p for g in gaps.load() if "liberty_grid" in g.rows for p in g.conds}
    assert missing == listed, (f"views missing but not listed: {sorted(missing - listed)}; "
                               f"listed but present (remove from spec/gaps.toml): {sorted(listed - missing)}")


def test_unmeasured_block_rows_are_listed():
    """A block without a bench (the tile) has every row listed; `make` would otherwise hide it."""
    from somni import check
    for r in spec.load():
        if not check.has_bench(r.block) and not r.held_by:      # a held_by row is measured by its tests
            assert all(gaps.listed(r.id, c.label) for c in r.conds()), f"{r.id}: no bench and not in spec/gaps.toml"


def test_gaps_cli_prints_the_list():
    out = subprocess.run([sys.executable, "-m", "somni", "gaps"], capture_output=True, text=True, cwd=ROOT)
    assert out.returncode == 0 and out.stdout.startswith("spec/gaps.toml:"), out.stderr


def test_block_without_bench_is_pending_when_listed(tmp_path):
    """`make`'s sign-off: the tile (no bench yet, its area row listed in spec/gaps.toml) prints PENDING
    and does not fail the run."""
    env = dict(os.environ, SOMNI_BUILD=str(tmp_path / "build"))
    out = subprocess.run([sys.executable, "-m", "somni", "check", "--block", "tile"], capture_output=True,
                         text=True, cwd=ROOT, env=env)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "PENDING  area" in out.stdout and "PENDING (no bench yet" in out.stdout


def test_block_without_bench_fails_when_not_listed(tmp_path):
    """The same block with one more row that spec/gaps.toml does not list: a FAIL, exit 1."""
    t = tmp_path / "table.toml"
    t.write_text(spec.TABLE.read_text() + '\n[[row]]\nid = "tile_extra"\nblock = "tile"\nparam = "x"\nunit = "mm2"\n'
                 'origin = "project"\nbrief = ""\nkind = "max"\nlimit = 1.0\ncorners = ["tt"]\ntemps = [27]\n'
                 'supplies = [0.6]\n')
    env = dict(os.environ, SOMNI_BUILD=str(tmp_path / "build"))
    out = subprocess.run([sys.executable, "-m", "somni", "--table", str(t), "check", "--block", "tile"],
                         capture_output=True, text=True, cwd=ROOT, env=env)
    assert out.returncode == 1, out.stdout + out.stderr
    assert "FAIL  tile_extra" in out.stdout and "PENDING  area" in out.stdout and "FAIL: tile.tile_extra" in out.stdout


def test_layout_problems_each_deck_both_directions():
    """somni.check.layout_problems on synthetic signoff documents: one violation on an unlisted deck
    fails, the same count on a deck listed for the block does not, a listed deck at zero must leave
    the list, an invalid deck run and a failed LVS fail."""
    from somni.check import layout_problems
    listed = [gaps.Gap(("drc_lydrc_feol",), ("dsm",), "179", "why", 16, "make drc BLOCK=dsm", limit="0")]

    def doc(k=0, y=0, m=0, valid=True, lvs=True):
        decks = {"klayout": k, "lydrc_feol": y, "magic": m}
        return {"drc": {"clean": valid and not any(decks.values()),
                        **{n: {"count": c, "valid": valid, "by_rule": {}, "note": "" if valid else "no report"}
                           for n, c in decks.items()}},
                "lvs": {"clean": lvs}}

    assert layout_problems("dsm", doc(), listed) == []
    assert layout_problems("dsm", doc(y=179), listed) == []                      # listed deck, failing
    assert layout_problems("vref", doc(y=1), listed)[0].startswith("vref: FAIL drc_lydrc_feol")
    assert layout_problems("dsm", doc(k=1, y=179), listed)[0].startswith("dsm: FAIL drc_klayout")
    assert any(p.startswith("dsm: FAIL drc_magic") for p in layout_problems("dsm", doc(m=1, y=179), listed))
    got = layout_problems("dsm", doc(k=1), listed)                            # listed deck clean now
    assert len(got) == 2 and "remove it" in got[1]
    assert any("invalid" in p for p in layout_problems("dsm", doc(valid=False), listed))
    assert layout_problems("dsm", doc(lvs=False), listed) == ["dsm: lvs failed"]
    assert layout_problems("dsm", {"drc": {"clean": False, "error": "magic crashed"}}, listed) == \
        ["dsm: drc failed (magic crashed)"]


def test_readme_names_what_make_fails_today():
    """README.md's 'What `make` does today' names each row `make` (the sign-off at typical) fails on as
    'block.row @ condition': each must be a row of that block, the condition one `make` measures
    (somni.check._typical), and the miss listed in spec/gaps.toml; the count in words matches."""
    import re

    from somni import check

    text = (ROOT / "README.md").read_text()
    sec = text.split("### What `make` does today", 1)
    assert len(sec) == 2, "README.md has no section 'What `make` does today'"
    sec = sec[1].split("\n#", 1)[0]
    m = re.search(r"\*\*Today `make` fails, on (\w+) rows?:\*\*(.*?)\n\n", sec, re.S)
    assert m, "README.md: 'What `make` does today' does not say what `make` fails on"
    named = re.findall(r"(\w+)\.(\w+) @ (\S+?/\S+?/[\d.]+V)", m.group(2))
    words = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5}
    assert named and words.get(m.group(1)) == len(named), (m.group(1), named)
    listed = gaps.load()
    for block, rid, label in named:
        r = ROWS.get(rid)
        assert r is not None and r.block == block, f"README.md: {block}.{rid} is not a row of block {block}"
        assert label in {c.label for c in check._typical(r).conds()}, f"README.md: {label} is not typical for {rid}"
        assert gaps.listed(rid, label, "schematic", listed), f"README.md: {rid} @ {label} is not in spec/gaps.toml"
