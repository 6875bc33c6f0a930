"""The run's transistor-level budget is counted, never timed (somni/budget.py)."""
import json

from somni import budget


def test_totals_sum_by_kind():
    lines = [json.dumps({"kind": "modulator cycles", "n": 4128}), "", json.dumps({"kind": "Monte Carlo samples", "n": 30}),
             json.dumps({"kind": "modulator cycles", "n": 544})]
    assert budget.totals(lines) == {"modulator cycles": 4672, "Monte Carlo samples": 30}


def test_add_and_since(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "path", lambda: tmp_path / "budget.jsonl")
    budget.add("ngspice runs", 2)
    mark = budget.mark()
    budget.add("ngspice runs", 3)
    budget.add("layouts DRC-checked")
    assert budget.since(mark) == {"ngspice runs": 3, "layouts DRC-checked": 1}
    assert budget.since(0) == {"ngspice runs": 5, "layouts DRC-checked": 1}


def test_ci_time_record_meets_its_row_or_is_listed():
    """Row ci_time (the brief's 'ends within 60 minutes'): the recorded clean-clone run on 2 cores
    (spec/ci_time.toml, make ci-time) meets the row, or spec/gaps.toml lists it with that time."""
    from somni import citime, gaps, spec
    rec = citime.load()
    row = spec.row("ci_time")
    (label,) = [c.label for c in row.conds()]
    assert not gaps.judge(row, {label: citime.minutes(rec)}), (rec, row.limit_text())


def test_ci_time_record_garbled_or_not_a_pass(tmp_path):
    """A record without a field, or with a mistyped one, is a one-line error; a failed, summary-less or
    wider-than-2-cores run gives no figure (NaN), which the row fails."""
    import pytest
    from somni import citime, spec
    from somni.errors import SpecError
    good = dict(commit="abc", command="c", cores=2, seconds=3000.0, exit=0, summary="300 passed in 2990s")
    p = tmp_path / "r.toml"
    citime.write(good, p)
    assert citime.load(p) == good and citime.minutes(good) == 50.0
    p.write_text("commit = \"abc\"\n")
    with pytest.raises(SpecError, match="field 'command' is missing"):
        citime.load(p)
    citime.write(dict(good, cores="two"), p)
    with pytest.raises(SpecError, match="field 'cores'"):
        citime.load(p)
    row = spec.row("ci_time")
    for bad in (dict(good, exit=1), dict(good, cores=8), dict(good, summary="no pytest summary line"),
                dict(good, summary="299 passed, 1 failed in 2990s")):
        assert citime.minutes(bad) != citime.minutes(bad) and not row.passes(citime.minutes(bad)), bad
    assert row.passes(citime.minutes(dict(good, seconds=60 * row.limit)))
    assert not row.passes(citime.minutes(dict(good, seconds=60 * row.limit * (1 + 1e-6))))


def test_readme_quotes_the_current_ci_time_record():
    """README.md states CI's time as the current record of spec/ci_time.toml says it (somni.citime.sentence:
    commit, command, pytest's line, minutes, within or over the row), not an older or shorter run."""
    import re

    from somni import ROOT, citime, spec
    want = citime.sentence(citime.load(), spec.row("ci_time").limit)
    text = re.sub(r"\s+", " ", (ROOT / "README.md").read_text())
    assert want in text, f"README.md must quote the current CI time record: {want}"


def test_ci_time_sentence_says_over_within_or_no_figure():
    from somni import citime
    good = dict(commit="abc", command="c", cores=2, seconds=3600.0, exit=0, summary="300 passed in 3590s")
    assert "within the 60 min" in citime.sentence(good, 60)
    assert "over the 60 min" in citime.sentence(dict(good, seconds=3600.6), 60)
    assert "no figure" in citime.sentence(dict(good, exit=1), 60)
