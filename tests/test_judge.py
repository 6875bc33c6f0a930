"""Rows judged with an estimator spread (somni.spec Row.judged, somni.check.judge, somni.gaps.judge):
SPREAD_SIGMAS spreads toward the failing side, just past the limit on each side and of each kind,
one condition failing while the others pass, in both orders."""
from dataclasses import replace

import pytest

from somni import check, gaps, spec
from somni.spec import SPREAD_SIGMAS
from somni.sim import Cond

SNDR = spec.row("sndr")
POWER = spec.row("power")
EPS = 1e-6


def _two(row):
    r = replace(row, corners=("tt", "ss"), temps=(27.0,), supplies=(0.6,), full_corners=())
    return r, [c.label for c in r.conds()]


def test_min_row_judges_the_figure_less_two_spreads():
    lim, sd = SNDR.limit, 1.5
    assert SNDR.judged(lim + SPREAD_SIGMAS * sd, sd) == pytest.approx(lim)
    assert SNDR.passes(SNDR.judged(lim + SPREAD_SIGMAS * sd, sd))
    assert not SNDR.passes(SNDR.judged(lim + SPREAD_SIGMAS * sd - EPS, sd))
    assert SNDR.passes(SNDR.judged(lim + SPREAD_SIGMAS * sd + EPS, sd))
    assert not SNDR.passes(SNDR.judged(lim + SPREAD_SIGMAS * sd - EPS, sd))


def test_max_row_judges_the_figure_plus_two_spreads():
    lim, sd = POWER.limit, 0.1
    assert POWER.passes(POWER.judged(lim - SPREAD_SIGMAS * sd, sd))
    assert not POWER.passes(POWER.judged(lim - SPREAD_SIGMAS * sd + EPS, sd))
    assert POWER.passes(POWER.judged(lim - SPREAD_SIGMAS * sd - EPS, sd))


def test_range_row_moves_away_from_the_middle():
    r = spec.row("dsm_ktc_branch")
    lo, hi = r.limit
    sd = 0.01
    assert r.judged(hi - 0.02, sd) == pytest.approx(hi)
    assert r.judged(lo + 0.02, sd) == pytest.approx(lo)
    assert not r.passes(r.judged(hi - 0.02 + EPS, sd)) and not r.passes(r.judged(lo + 0.02 - EPS, sd))


def test_unknown_spread_or_figure_fails_and_negative_spread_is_refused():
    assert not SNDR.passes(SNDR.judged(90.0, float("nan")))
    assert not SNDR.passes(SNDR.judged(float("nan"), 1.0))
    with pytest.raises(ValueError, match="sndr"):
        SNDR.judged(90.0, -0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_judged_condition_decides_in_both_orders(order):
    """Two conditions: the higher figure with the larger spread judges lower, and decides the row."""
    row, labs = _two(SNDR)
    a, b = (80.0, 4.0), (75.0, 0.5)              # judged 72.0 and 74.0
    vals = dict(zip(labs, (a, b) if order == 0 else (b, a)))
    res = check.judge(row, vals)
    assert res.worst == pytest.approx(72.0) and res.ok
    assert res.measured[labs[order]] == 80.0 and res.spread[labs[order]] == 4.0
    # one condition just past the limit, the other well inside: the row fails on that one alone
    bad = (SNDR.limit + SPREAD_SIGMAS * 4.0 - EPS, 4.0)
    vals = dict(zip(labs, (bad, b) if order == 0 else (b, bad)))
    res = check.judge(row, vals)
    assert not res.ok and res.worst == pytest.approx(SNDR.limit - EPS)
    assert res.as_json()["judged"][labs[order]] == pytest.approx(SNDR.limit - EPS)


def test_missing_condition_fails():
    row, labs = _two(SNDR)
    assert not check.judge(row, {labs[0]: (90.0, 1.0)}).ok


def test_gaps_judge_reads_the_spread():
    row, labs = _two(SNDR)
    lim = SNDR.limit
    ok = {labs[0]: (lim + 2 * SPREAD_SIGMAS, 2.0), labs[1]: (lim + 10, 0.1)}
    assert gaps.judge(row, ok, gaps=[]) == []
    bad = {labs[0]: (lim + 2 * SPREAD_SIGMAS - EPS, 2.0), labs[1]: (lim + 10, 0.1)}
    out = gaps.judge(row, bad, gaps=[])
    assert len(out) == 1 and labs[0] in out[0] and "judged" in out[0]


def test_typical_takes_tt_at_27c_and_keeps_the_supplies():
    """`make`'s sign-off at typical (somni.check._typical, pure): tt where the row holds it, else its first
    corner; 27 C where the row holds it, else its temperatures; every supply; no full-corner set."""
    r = replace(spec.row("power"), corners=("ss", "tt", "ff"), temps=(0.0, 27.0, 120.0), supplies=(0.55, 0.8),
                full_corners=("ss", "tt", "ff", "sf", "fs"))
    t = check._typical(r)
    assert (t.corners, t.temps, t.supplies, t.full_corners) == (("tt",), (27.0,), (0.55, 0.8), ())
    assert {c.label for c in t.conds(full=True)} == {"tt/27C/0.55V", "tt/27C/0.80V"}
    u = check._typical(replace(r, corners=("ss_mm", "ff_mm"), temps=(0.0, 120.0)))
    assert (u.corners, u.temps) == (("ss_mm",), (0.0, 120.0))


def _power_at(vals: dict):
    r = replace(POWER, corners=("tt",), temps=(27.0,), supplies=(0.6, 0.8), full_corners=())
    return check.judge(r, vals)


def _gap(conds):
    return gaps.Gap(("power",), tuple(conds), "synthetic", "synthetic", 45, "none")


@pytest.mark.parametrize("order", [0, 1])
def test_verdict_names_listed_and_unlisted_misses(order):
    """A failed sign-off's closing lines (somni.check.verdict, pure): a row whose every failing condition
    is listed is a listed miss; a row failing at a condition the list does not hold is not listed; the
    failing condition is named, whichever of the two supplies fails."""
    lim = POWER.limit
    bad, good = lim * 1.7, lim * 0.2
    labs = ["tt/27C/0.60V", "tt/27C/0.80V"]
    vals = dict(zip(labs, (good, bad) if order == 0 else (bad, good)))
    failing = labs[1] if order == 0 else labs[0]
    res = _power_at(vals)
    assert check.failing_conds(res) == [failing]
    listed = check.verdict(["dsm.power"], [res], [_gap([failing])])
    assert f"Listed misses: dsm.power @ {failing}. Not listed: none." in listed
    other = labs[0] if failing == labs[1] else labs[1]
    unlisted = check.verdict(["dsm.power"], [res], [_gap([other])])
    assert f"Listed misses: none. Not listed: dsm.power @ {failing}." in unlisted
    assert "Exit status 1" in listed and unlisted.startswith("FAIL: dsm.power")


def test_verdict_counts_layout_problems_and_unmeasured_rows_as_not_listed():
    res = _power_at({"tt/27C/0.60V": POWER.limit * 2, "tt/27C/0.80V": float("nan")})
    assert check.failing_conds(res) == ["tt/27C/0.60V", "tt/27C/0.80V"]
    half = check.verdict(["dsm.power", "dsm: drc deck magic invalid (x)"], [res], [_gap(["tt/27C/0.60V"])])
    assert "Listed misses: none." in half
    assert "dsm.power @ tt/27C/0.60V, tt/27C/0.80V; dsm: drc deck magic invalid (x)." in half
