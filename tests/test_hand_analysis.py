"""First milestone: the hand analysis runs (real ngspice sweeps + behavioural loop), its verdicts hold,
the specification table carries exactly the limits it states, and docs/hand_analysis.md is its output."""
from __future__ import annotations

import re

import pytest

from somni import ROOT, hand, spec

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
    if not brief.exists():
        pytest.skip("shared/BRIEF.md is not beside this checkout")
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
