"""Modulator layout (issue 7): the whole dsm block is DRC clean on the three decks (sky130A_mr.drc
with every rule group, sky130A.lydrc with FEOL, Magic drc(full)), matches its xschem netlist in LVS hierarchically through the cell-set
cells and its own sub-blocks, fits the dsm_area row, and the planted layout faults (tests/faults/
dsm_layout_*.patch, each applied to a copy of the tree whose generator then draws the layout) fail the
check that must catch them: a cut MiM spacing (DRC), a mis-sized device (LVS property error), a short
and an open (LVS).  Each build + check is one job; two run at a time (processes)."""
from __future__ import annotations

import concurrent.futures as cf
import shutil

import pytest

from blocks.dsm import layout as dl
from somni import BUILD, gaps, spec
from somni.flow.drc import drc
from somni.flow.lvs import lvs
from somni.flow.pex import pex
from tests import faults

OUT = BUILD / "tests" / "dsm_layout"

JOBS = {  # tag: (planted fault of tests/faults or None, check)
    "clean_drc": (None, "drc"),
    "clean_lvs": (None, "lvs"),
    "mim_space": ("dsm_layout_mim_space", "drc"),
    "mos_size": ("dsm_layout_mos_size", "lvs"),
    "short": ("dsm_layout_short", "lvs"),
    "open": ("dsm_layout_open", "lvs"),
    "pex": (None, "pex"),
}


def _job(tag):
    fault, check = JOBS[tag]
    work = OUT / tag
    planted_ = []
    if fault is None:
        built = dl.build(work)
    else:       # the patched generator of a copy of the tree draws the layout; the product's checks judge it
        tree = faults.patched_tree(fault, work / "tree")
        out = faults.run_in(tree, f"from blocks.dsm import layout as dl\ndl.build({str(work)!r})\n", work / "build")
        planted_ = faults.planted(out)
        built = dl.Built(gds=work / f"{dl.TOP}.gds", top=dl.TOP, ref_spice=work / f"{dl.TOP}.ref.spice",
                         ref_subckt=dl.TOP)
    if check == "pex":
        c = pex(built.gds, built.top, built.ref_spice, built.ref_subckt, work / "pex_c", "c", flat=dl.PEX_FLAT)
        res = dl.bench_netlist(built, c.netlist, "c", work, work / "dsm_pex.spice")
    elif check == "drc":
        res = drc(built.gds, built.top, work / "drc", threads=1)
    else:
        res = lvs(built.gds, built.top, built.ref_spice, built.ref_subckt, work / "lvs")
    return tag, (built, res, planted_)


@pytest.fixture(scope="module")
def results():
    OUT.mkdir(parents=True, exist_ok=True)
    with cf.ProcessPoolExecutor(2) as ex:      # processes: the cell planner is not thread-safe
        out = dict(ex.map(_job, list(JOBS)))
    yield out
    shutil.rmtree(OUT, ignore_errors=True)


def test_drc_clean_three_decks(results):
    """Zero on sky130A_mr.drc, sky130A.lydrc with FEOL and Magic drc(full) (lydrc read 185 before
    issues 14 and 16: poly.7 in the DFF, m4.5ab / m3.3ab at the MiM plates, licon.12)."""
    _, res, _ = results["clean_drc"]
    for d in res.decks:
        assert d.valid, (d.deck, d.note)
        assert d.count == 0, (d.deck, d.by_rule)
    assert res.clean


def test_lvs_clean_hierarchical(results):
    built, res, _ = results["clean_lvs"]
    assert res.match and res.property_errors == 0 and res.pin_errors == 0, res.summary()
    text = res.report.read_text()
    # compared as subcircuits, not flattened: the cells and the block's own sub-blocks
    for sub in ("somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1", "somni_dff_x1",
                "dsm_boost", "dsm_comp", "dsm_int1inv", "dsm_int2inv"):
        assert f"Circuit 1: {sub} " in text, sub
        assert f"Flattening unmatched subcell {sub} in" not in text, sub


def test_area_under_budget(results):
    """The drawn modulator's bounding box against the dsm_area row (0.0591 mm2 drawn)."""
    built, _, _ = results["clean_lvs"]
    w, h, a = dl.area_um2(built)
    assert a > 0 and spec.row("dsm_area").passes(a / 1e6), (w, h, a)


def test_fault_mim_spacing_cut_fails_drc(results):
    _, res, planted = results["mim_space"]
    assert planted and planted[0].startswith("mim_space dsm_mim_s1l"), planted
    assert not res.clean
    assert res.klayout.by_rule.get("capm.2a", 0) > 0, res.klayout.by_rule
    assert any("capm.2a" in k for k in res.magic.by_rule), res.magic.by_rule


def test_fault_missized_device_property_error(results):
    _, res, planted = results["mos_size"]
    assert planted and planted[0].startswith("mos_size XMNS1I"), planted
    assert not res.clean
    assert res.property_errors > 0, res.summary()


def test_fault_short_fails_lvs(results):
    _, res, planted = results["short"]
    assert planted and planted[0].startswith("short")
    assert not res.match, res.summary()


def test_fault_open_fails_lvs(results):
    _, res, planted = results["open"]
    assert planted and planted[0].startswith("open")
    assert not res.match, res.summary()


def test_pex_bench_netlist_pins(results):
    """The bench netlist (what post_pex writes for check --source pex): dsm and the sub-blocks the
    benches instantiate alone carry the reference pin order; the bench probe node p1 exists."""
    from blocks.dsm import check
    assert dl.PEX_OUT == check.PEX_NETLIST          # make pex writes where check --source pex reads
    built, path, _ = results["pex"]
    text = path.read_text()
    ref = dl.parse_subckts(built.ref_spice.read_text())
    got = dl.parse_subckts(text)
    for sub in ("dsm", *dl.BENCH_SUBS):
        assert got[sub][0] == ref[sub][0], (sub, got[sub][0])
    top_lines = [t for t in got["dsm"][1]]
    assert any("p1" in t[1:3] for t in top_lines if t[0].startswith("C")), "no node p1 in the extracted top"
    assert sum(1 for t in top_lines if t[0].startswith("C")) > 100


def test_pex_counts_each_mim_once(results):
    """C extraction takes Magic's duplicate plate-to-plate capacitor off each MiM (somni.flow.mim):
    the Ci1 array (cell dsm_mim_x1 of the drawn modulator, extracted alone) keeps 25 devices, the
    removed part is 25 units' duplicate, and what stays between its plates (the array's own wiring:
    top-plate tracks and stubs, dummy ring) is held against 2 % of the devices' capacitance (kit
    model: row dsm_ci1_mim_left).  In the modulator the integrator inverter's own IN-OUT wiring adds to
    it (printed)."""
    import json
    from somni.flow.mim import parse_caps, unit_duplicate
    from tests.test_layout_mimcap import kit_mim_coeffs
    built, _, _ = results["pex"]
    work = OUT / "pex" / "ci1_alone"
    cell = "dsm_mim_x1"
    ref = work / "ref.spice"
    work.mkdir(parents=True, exist_ok=True)
    ref.write_text(f".subckt {cell} G0 BOT\n.ends\n")
    res = pex(built.gds, cell, ref, cell, work, "c", once=True)
    rep = json.loads((work / "mim_once.json").read_text())
    (ci1,) = rep.values()
    text = res.netlist.read_text()
    units = [ln for ln in text.splitlines() if "cap_mim_m3_1" in ln and {"G0", "BOT"} == set(ln.split()[1:3])]
    assert len(units) == 25, len(units)
    w = float(units[0].split("w=")[1].split()[0])
    assert abs(ci1["removed_fF"] - 25 * unit_duplicate(w, w) * 1e15) < 0.01, ci1
    ca, dw = kit_mim_coeffs()
    c_dev = 25 * ca * (w + dw) ** 2
    left = (ci1["extracted_fF"] - ci1["removed_fF"]) / c_dev
    ctx = json.loads((OUT / "pex" / "pex_c" / "mim_once.json").read_text())["vx1 x1"]
    print(f"Ci1 array: extracted {ci1['extracted_fF']:.2f} fF between the plates, removed {ci1['removed_fF']:.2f}, "
          f"left {100 * left:.2f} % of {c_dev:.0f} fF; in the modulator (vx1 - x1, all wiring) "
          f"{100 * (ctx['extracted_fF'] - ctx['removed_fF']) / c_dev:.2f} %")
    assert ci1_left_ok(left), f"{100 * left:.2f} % of Ci1"
    # planted: the same array extracted without the correction (Magic's duplicate left in) fails
    raw = pex(built.gds, cell, ref, cell, work / "twice", "c", once=False)
    twice = 1e15 * sum(v for (a, b), v in parse_caps(raw.netlist.read_text()).items() if {a, b} == {"G0", "BOT"})
    assert abs(twice - ci1["extracted_fF"]) < 0.01, (twice, ci1)
    assert not ci1_left_ok(twice / c_dev), f"uncorrected: {100 * twice / c_dev:.2f} % of Ci1"


MIM_LEFT = spec.row("dsm_ci1_mim_left")


def ci1_left_ok(left: float) -> bool:
    """``left``: the fraction of Ci1's device C left between its plates; the row is in per cent."""
    return MIM_LEFT.passes(100 * left)


@pytest.mark.parametrize("pct,ok", [(MIM_LEFT.limit[0], True), (MIM_LEFT.limit[1], True),
                                    (MIM_LEFT.limit[1] * (1 + 1e-6), False), (-1e-6, False)])
def test_mim_once_gate_just_past(pct, ok):
    """The MiM-once gate: passes at 0 and at the limit, fails just above it and below zero (more
    removed than Magic extracted: a duplicate over-subtracted)."""
    assert ci1_left_ok(pct / 100) == ok


def test_pex_matched_plates(results):
    """The A / B halves of the mid-rail capacitor pairs (layout.MATCHED) carry extracted parasitic C
    within the dsm_match_ff row of each other (their difference x VDD/2 moves an integrator's DC each
    cycle; unmatched routes gave s2ra 61.9 / s2rb 93.5 fF and 33.6 dB extracted SNDR)."""
    from blocks.dsm.diag import pair_imbalance
    text = (OUT / "pex" / "pex_c" / "dsm.pex_c.spice").read_text()
    for a, b in dl.MATCHED["dsm"]:
        ca, cb = (1e15 * c for c in pair_imbalance(text, a, b))
        print(f"{a} {ca:.2f} fF  {b} {cb:.2f} fF")
        assert ca > 20 and cb > 20, (a, ca, b, cb)       # the nets are there and routed
        assert spec.row("dsm_match_ff").passes(abs(ca - cb)), (a, ca, b, cb)


def test_gds_common_centroid(results):
    """Every array of the drawn modulator holding two capacitors (Cs1A/Cs1B) has one centroid,
    read from the GDS (somni.layout.centroid): within the centroid_spread row, a tenth of a unit pitch
    (it was 0.74 before common_centroid searched 5 + 5)."""
    from somni.layout.centroid import check_gds
    built, _, _ = results["clean_drc"]
    res = check_gds(built.gds)
    assert set(res) == {"dsm_mim_s1l"}, res
    assert all(v["ok"] for v in res.values()), res
