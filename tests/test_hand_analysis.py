"""First milestone: the hand analysis runs (real ngspice sweeps + behavioural loop), its verdicts hold,
the specification table carries exactly the limits it states, and docs/hand_analysis.md is its output."""
from __future__ import annotations

import re

import pytest

from somni import ROOT, gaps, hand, spec
from somni.errors import SpecError

BRIEF_IDS = hand.BRIEF_IDS


@pytest.fixture(scope="module")
def analysis():
    return hand.analyse()


def test_brief_rows_hold_the_brief_figure():
    """Every brief row's limit is the brief's figure or tighter (no limit of the brief's table is eased)."""
    rows = {r.id: r for r in spec.load()}
    assert set(BRIEF_IDS) == {r.id for r in rows.values() if r.origin == "brief"}
    for rid in BRIEF_IDS:
        r = rows[rid]
        fig = spec.brief_figure(r.brief, r.kind, r.unit)
        assert not spec.looser_than_brief(r.kind, r.limit, fig), (rid, r.limit, fig)
    assert hand.limits() == {rid: rows[rid].limit for rid in BRIEF_IDS}


def test_brief_figures_are_verbatim():
    brief = (ROOT.parent / "shared" / "BRIEF.md")
    assert brief.exists(), f"{brief} is missing: clone the project beside shared/ (README)"
    text = brief.read_text()
    for r in spec.load():
        if r.origin == "brief":
            assert r.brief in text, r.id


def test_analysis_supports_every_verdict_or_lists_it(analysis):
    """A row the hand analysis does not support is listed in spec/gaps.toml (at some condition)."""
    verdicts = hand.verdicts(analysis)
    assert set(verdicts) == set(BRIEF_IDS)
    rows = {r.id: r for r in spec.load()}
    listed = gaps.load()
    for rid, (text, ok) in verdicts.items():
        on_list = any(gaps.listed(rid, c.label, "schematic", listed) for c in rows[rid].conds(full=True))
        assert ok or on_list, f"{rid}: {text}"


def test_tc_after_trim_per_corner_met_or_listed(analysis):
    """The analysis's TC after trim at each corner meets tc_trim (150 ppm/C) or the corner is listed."""
    row = spec.row("tc_trim")
    listed = gaps.load()
    for corner, c in analysis["reference"]["tc_trimmed"].items():
        label = f"{corner}/27C/0.60V"
        assert row.passes(c["tc_pick"]) or gaps.listed("tc_trim", label, "schematic", listed), (corner, c["tc_pick"])


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_tc_is_the_largest_in_either_order(order):
    """hand.worst_tc on unequal made-up figures, given in both orders: the largest TC, never the least."""
    vals = {"tt": 31.0, "ss": 206.5, "ff": 174.4}
    assert hand.worst_tc({c: {"tc_pick": vals[c]} for c in order}) == ("ss", 206.5)


def test_reference_numbers_are_physical(analysis):
    ref = analysis["reference"]
    # the paper: predicted and simulated zero-TC ratios agree within ~10-20 %; here within a factor 1.5
    assert 0.67 < ref["ratio_sim"] / ref["params"]["ratio_eq10"] < 1.5
    assert 0.06 < ref["vref_27"] < 0.15
    assert ref["tc_tt"] < 50


_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def same_document(doc: str, fresh: str) -> list[str]:
    """Lines of a generated document that differ from a fresh rendering (pure): the words must be equal, and
    each number equal to within one unit of its last printed digit (a last-digit rounding flip between hosts
    is not a stale figure; any other change is)."""
    bad = []
    a, b = doc.splitlines(), fresh.splitlines()
    if len(a) != len(b):
        return [f"{len(a)} lines, a fresh rendering has {len(b)}"]
    for i, (x, y) in enumerate(zip(a, b), 1):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            bad.append(f"line {i}: {x[:120]!r} != {y[:120]!r}")
            continue
        for u, v in zip(_NUM.findall(x), _NUM.findall(y)):
            mant, _, exp = u.lower().partition("e")
            unit = 10.0 ** (int(exp or 0) - (len(mant.split(".")[1]) if "." in mant else 0))
            if abs(float(u) - float(v)) > 1.0001 * unit:
                bad.append(f"line {i}: {u} != {v}: {x[:120]!r}")
                break
    return bad


def test_same_document_catches_a_stale_figure():
    doc = "| iref | confirm 1 nA: 20.9 pA at ff/27 C |\nCurrent 11.4 pA (tt)."
    assert same_document(doc, doc) == []
    assert same_document(doc, doc.replace("20.9", "21.0")) == []                  # one unit of the last digit
    assert same_document(doc, doc.replace("20.9", "578.1"))                       # a figure changed
    assert same_document(doc, doc.replace("(tt)", "(ff)"))                        # words changed
    assert same_document(doc, doc + "\nmore")                                    # a line added


def test_committed_document_matches_analysis(analysis):
    """docs/hand_analysis.md is the analysis's rendering, every line of it (not only the verdict table)."""
    doc = (ROOT / "docs" / "hand_analysis.md").read_text()
    bad = same_document(doc, hand.render(analysis))
    assert not bad, "docs/hand_analysis.md is stale (run make hand): " + "; ".join(bad[:5])


def _planted(tmp_path, rid: str, limit: str):
    """The table with row ``rid``'s limit line replaced (a copy; the product table is untouched)."""
    text = spec.TABLE.read_text()
    pat = rf'(id = "{rid}"\n(?:(?!\[\[row\]\]).)*?\nlimit = )[^\n]+'
    new, n = re.subn(pat, lambda m: m.group(1) + limit, text, count=1, flags=re.S)
    assert n == 1, rid
    p = tmp_path / f"{rid}_{limit}.toml"
    p.write_text(new)
    return p


@pytest.mark.parametrize("rid,limit,ok", [
    ("sndr", "70", True), ("sndr", "69.99993", False), ("sndr", "70.5", True),          # min: 1e-6 below fails
    ("power", "5", True), ("power", "5.000005", False), ("power", "4.9", True),         # max: 1e-6 above fails
    ("tc_trim", "150.00015", False), ("tc_trim", "210", False),
    ("bandwidth", "999.999", False), ("bandwidth", "1000", True),                     # 1 kHz read as 1000 Hz
    ("supply", "0.5500006", False), ("supply", "0.55", True),                         # "0.55 to 0.8 V": the low end
])
def test_brief_row_looser_than_the_brief_fails_to_load(tmp_path, rid, limit, ok):
    """A brief row looser than the brief's figure by one part in 1e6 (each kind) does not load; the
    brief's figure itself and a tighter one load."""
    p = _planted(tmp_path, rid, limit)
    if ok:
        assert next(r for r in spec.load(p) if r.id == rid).limit == float(limit)
    else:
        with pytest.raises(SpecError, match=rf"\({rid}\): field 'limit' {limit} is looser than the brief's"):
            spec.load(p)


def test_revised_field_is_refused(tmp_path):
    """The old escape hatch (revised = true with a reason) is not a field of a row."""
    text = spec.TABLE.read_text().replace('id = "tc_trim"\n', 'id = "tc_trim"\nrevised = true\n', 1)
    p = tmp_path / "table.toml"
    p.write_text(text)
    with pytest.raises(SpecError, match=r"\(tc_trim\): field 'revised' is not a field of a row \(no limit of the brief"):
        spec.load(p)


@pytest.mark.parametrize("brief,kind,unit,fig", [
    ("SNDR: at least 70 dB at -6 dBFS", "min", "dB", 70), ("modulator power: at most 5 uW", "max", "uW", 5),
    ("signal bandwidth: 1 kHz", "min", "Hz", 1000), ("OSR: 128", "min", "", 128),
    ("supply: 0.6 V nominal, 0.55 to 0.8 V", "max", "V", 0.55), ("supply: 0.6 V nominal, 0.55 to 0.8 V", "min", "V", 0.8),
    ("VREF after trim: within 1 % over 30 Monte Carlo samples", "max", "%", 1)])
def test_brief_figure_parser(brief, kind, unit, fig):
    assert spec.brief_figure(brief, kind, unit) == pytest.approx(fig)


@pytest.mark.parametrize("brief,kind,unit,why", [
    ("SNDR: at least 70 dB", "max", "dB", "is a min figure"), ("power: at most 5 uW", "max", "nW", "not in the row's unit"),
    ("power: none", "max", "uW", "holds no figure")])
def test_brief_figure_parser_refuses(brief, kind, unit, why):
    with pytest.raises(ValueError, match=why):
        spec.brief_figure(brief, kind, unit)


def test_line_sensitivity_holds_the_brief_figure():
    rows = {r.id: r for r in spec.load()}
    assert rows["line_sens"].limit == 1.0
    # vref_vtp is derived, not typed: line_sens x 1 V + tc_trim x 100 C (ppm/C -> %)
    assert rows["vref_vtp"].limit == pytest.approx(rows["line_sens"].limit * 1.0 + rows["tc_trim"].limit * 100 / 1e4)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_extreme_picks_greatest_and_least_in_either_order(order):
    """hand.extreme (section 6's widest spans) on unequal made-up entries in both orders: max is the
    greatest, min the least, never swapped."""
    vals = {"a": 0.1, "b": 97.1, "c": -3.0}
    sb = {k: {"p": vals[k]} for k in order}
    assert hand.extreme(sb, lambda e: e["p"]) == ("b", 97.1)
    assert hand.extreme(sb, lambda e: e["p"], min) == ("c", -3.0)


def test_section_6_bounds_are_the_table_rows(analysis):
    """The bias bounds the analysis derives contain the bias_iout row's limits (rounded inward)."""
    b = analysis["temperature"]["bounds"]
    lo, hi = spec.row("bias_iout").limit
    assert b["unit_min"] * 1e9 <= lo and hi <= b["unit_max"] * 1e9


def test_section_6_small_signal_is_physical(analysis):
    """Integrator 1's inverter at ss/0C/0.55V, checked against device physics rather than the bench: in
    weak inversion both devices carry the current, gm/I = 2/(n VT) with 1 < n < 1.6; the input capacitance
    lies between a tenth and all of Cox x (sum of gate areas) (Cox 8.4 fF/um2 for 4.1 nm of oxide)."""
    from blocks.dsm import circuit
    ss = analysis["temperature"]["small_signal"]
    vt = hand.K_B * 273.15 / hand.Q
    assert 2 / (1.6 * vt) < ss["gm_per_i"] < 2 / (1.0 * vt), ss
    sz = circuit.inv_size(circuit.WN1_MID)
    area = circuit.L_INT * (sz.wn0 + sz.wp0 + sum(sz.wn_seg) + sum(sz.wp_seg))
    cox = 8.4e-15
    assert 0.1 * cox * area < ss["cin"] < cox * area, (ss["cin"], cox * area)
