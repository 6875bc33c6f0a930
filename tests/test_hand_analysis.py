"""First milestone: the hand analysis runs (real ngspice sweeps + behavioural loop), its verdicts hold,
the specification table carries exactly the limits it states, and docs/hand_analysis.md is its output."""
from __future__ import annotations

import re

import pytest

from somni import ROOT, hand, spec
from somni.errors import SpecError

BRIEF_IDS = ("supply", "bandwidth", "osr", "sndr", "power", "iref", "tc_trim", "line_sens", "vref_trim", "area")


@pytest.fixture(scope="module")
def analysis():
    return hand.analyse()


def test_table_limits_equal_hand_analysis_limits():
    rows = {r.id: r for r in spec.load()}
    for rid in BRIEF_IDS:
        assert rows[rid].limit == pytest.approx(hand.LIMITS[rid]), rid
        assert rows[rid].revised == (rid in hand.REVISIONS), rid


def test_only_the_analysed_rows_are_revised():
    revised = {r.id for r in spec.load() if r.revised}
    assert revised == set(hand.REVISIONS)


def test_brief_figures_are_verbatim():
    brief = (ROOT.parent / "shared" / "BRIEF.md")
    assert brief.exists(), f"{brief} is missing: clone the project beside shared/ (README)"
    text = brief.read_text()
    for r in spec.load():
        if r.origin == "brief":
            assert r.brief in text, r.id


def test_analysis_supports_every_verdict(analysis):
    verdicts = hand.verdicts(analysis)
    assert set(verdicts) == set(BRIEF_IDS)
    for rid, (text, ok) in verdicts.items():
        if rid in hand.REVISIONS:
            assert text.startswith("revise"), rid
        else:
            assert ok, f"{rid}: {text}"      # a confirmed row must be supported by the numbers


def test_revised_limits_follow_from_the_numbers(analysis):
    derived = hand.derived_limits(analysis)
    for rid in BRIEF_IDS:
        assert derived[rid] == pytest.approx(hand.LIMITS[rid]), rid


def test_tc_revision_is_met_by_the_built_block(analysis):
    worst = max(c["tc_pick"] for c in analysis["reference"]["tc_trimmed"].values())
    assert worst <= hand.LIMITS["tc_trim"]


def test_reference_numbers_are_physical(analysis):
    ref = analysis["reference"]
    # the paper: predicted and simulated zero-TC ratios agree within ~10-20 %; here within a factor 1.5
    assert 0.67 < ref["ratio_sim"] / ref["params"]["ratio_eq10"] < 1.5
    assert 0.06 < ref["vref_27"] < 0.15
    assert ref["tc_tt"] < 50


def test_committed_document_matches_analysis(analysis):
    doc = (ROOT / "docs" / "hand_analysis.md").read_text()
    fresh = hand.render(analysis)
    table = lambda t: [l for l in t.splitlines() if re.match(r"\| (supply|bandwidth|osr|sndr|power|iref|tc_trim|line_sens|vref_trim|area) \|", l)]
    assert table(doc) == table(fresh), "docs/hand_analysis.md is stale: run make hand"


def test_revised_limits_within_a_factor_of_two(tmp_path):
    """Every revised brief row stays within 2x of the brief's figure; a planted 2.1x revision fails."""
    for r in spec.load():
        if r.revised:
            fig = spec.brief_figure(r.brief)
            assert 0.5 <= r.limit / fig <= 2.0, (r.id, r.limit, fig)
    text = spec.TABLE.read_text()
    planted = text.replace('brief = "line sensitivity: at most 1 %/V from 0.55 to 1.8 V"\nkind = "max"\nlimit = 1\n',
                           'brief = "line sensitivity: at most 1 %/V from 0.55 to 1.8 V"\nkind = "max"\nlimit = 2.1\n'
                           'revised = true\nreason = "planted"\n')
    assert planted != text
    p = tmp_path / "table.toml"
    p.write_text(planted)
    with pytest.raises(SpecError, match=r"row \d+ \(line_sens\): field 'limit' 2.1 is 2.10x the brief's 1"):
        spec.load(p)
    p.write_text(planted.replace("limit = 2.1\n", "limit = 2\n"))          # at the factor: allowed
    assert next(r for r in spec.load(p) if r.id == "line_sens").limit == 2.0
    p.write_text(planted.replace("limit = 2.1\n", "limit = 0.49\n"))       # the other side: 1/2.04
    with pytest.raises(SpecError, match=r"\(line_sens\): field 'limit' 0.49 is 2.04x the brief's 1"):
        spec.load(p)
    p.write_text(planted.replace("limit = 2.1\n", "limit = 0.5\n"))        # at the factor: allowed
    assert next(r for r in spec.load(p) if r.id == "line_sens").limit == 0.5


def test_revision_reasons_quote_the_hand_analysis():
    """Every figure a revised row's reason quotes appears in docs/hand_analysis.md."""
    doc = (ROOT / "docs" / "hand_analysis.md").read_text()
    for r in spec.load():
        if r.revised:
            figures = re.findall(r"(?<![\w.])\d+\.\d+|(?<![\w.])\d{2,}(?![\w.])", r.reason)
            assert figures, r.id
            missing = [x for x in figures if not re.search(rf"(?<![\d.]){re.escape(x)}(?![\d])", doc)]
            assert not missing, f"{r.id}: reason quotes {missing}, not in docs/hand_analysis.md"


def test_line_sensitivity_holds_the_brief_figure():
    rows = {r.id: r for r in spec.load()}
    assert rows["line_sens"].limit == 1.0 and not rows["line_sens"].revised
    # vref_vtp is derived, not typed: line_sens x 1 V + tc_trim x 100 C (ppm/C -> %)
    assert rows["vref_vtp"].limit == pytest.approx(rows["line_sens"].limit * 1.0 + rows["tc_trim"].limit * 100 / 1e4)


def test_readme_counts_the_revised_rows():
    revised = [r.id for r in spec.load() if r.revised]
    m = re.search(r"Revised brief rows: (\d+) \(([^)]*)\)", (ROOT / "README.md").read_text())
    assert m and int(m.group(1)) == len(revised), "README: 'Revised brief rows: N (ids ...)' is stale"
    assert all(rid in m.group(2) for rid in revised)
