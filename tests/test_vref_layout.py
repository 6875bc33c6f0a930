"""vref layout (issue 5, item 7): guard ring and dummies present in the GDS (and the check rejects
layouts built without them), DRC/LVS clean, extracted netlist re-simulated at tt.

The layout check works on the GDS alone:
  * guard ring: every transistor gate (poly over diff) lies in the hole of a closed tap ring;
  * dummies: every matched row (>= 4 gates of one length side by side) has, beyond its first and
    last gate, a poly line of the same length running over the full gate height and over no diff.
"""
from __future__ import annotations

import re
import shutil
from collections import defaultdict

import klayout.db as kdb
import numpy as np
import pytest

from blocks.vref import bench as b
from blocks.vref import design as d
from blocks.vref import layout as vl
from somni import BUILD, gaps
from somni.layout.rules import LAYERS
from somni.sim import Cond

OUT = BUILD / "tests" / "vref_layout"


def _regions(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    reg = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[n]))).merged()
           for n in ("tap", "diff", "poly", "licon1")}
    return reg, top.dbbox()


def gates_outside_rings(reg) -> int:
    """Gates not inside the hole of a closed, contacted tap ring."""
    holes = kdb.Region()
    for poly in reg["tap"].each():
        if poly.holes() and not (kdb.Region(poly) & reg["licon1"]).is_empty():
            for h in range(poly.holes()):
                holes.insert(kdb.Polygon(list(poly.each_point_hole(h))))
    gates = (reg["poly"] & reg["diff"]).merged()
    return gates.count() - gates.inside(holes).count()


def rows_without_dummies(reg, min_gates: int = 4) -> list[str]:
    """Matched rows (>= min_gates gates of one L at one height) lacking an end dummy on either side."""
    gates = (reg["poly"] & reg["diff"]).merged()
    rows = defaultdict(list)
    for g in gates.each():
        bb = g.bbox()
        rows[(bb.bottom, bb.top, bb.width())].append(bb)
    free_poly = reg["poly"] - reg["diff"]
    bad = []
    for (y0, y1, w), gs in rows.items():
        if len(gs) < min_gates:
            continue
        gs.sort(key=lambda bb: bb.left)
        pitch = min(b2.left - b1.left for b1, b2 in zip(gs, gs[1:]))
        for side, edge in (("left", gs[0].left), ("right", gs[-1].right)):
            win = (kdb.Box(edge - pitch - w, y0, edge, y1) if side == "left"
                   else kdb.Box(edge, y0, edge + pitch + w, y1))
            strip = (free_poly & kdb.Region(win)).merged()
            ok = any(p.bbox().height() == y1 - y0 and p.bbox().width() >= w
                     and p.area() == p.bbox().area() for p in strip.each())
            if not ok:
                bad.append(f"row y={y0 / 1000:.2f} L={w / 1000:g}: no {side} dummy")
    return bad


@pytest.fixture(scope="module")
def variants():
    out = {}
    for tag, kw in (("full", {}), ("noring", {"guard": False}), ("nodummy", {"dummies": False})):
        built = vl.build(OUT / tag, **kw)
        out[tag] = _regions(built.gds)
    yield out
    shutil.rmtree(OUT, ignore_errors=True)


def test_guard_ring_and_dummies_present(variants):
    reg, bbox = variants["full"]
    assert gates_outside_rings(reg) == 0
    assert rows_without_dummies(reg) == []
    # matched rows found: 2 ML rows + 2 MK rows + 5 MH/segment rows
    gates = (reg["poly"] & reg["diff"]).merged()
    per = defaultdict(int)
    for g in gates.each():
        bb = g.bbox()
        per[(bb.bottom, bb.top, bb.width())] += 1
    assert sorted(n for n in per.values() if n >= 4) == [7] * 5 + [8] * 4
    area = bbox.width() * bbox.height()
    print(f"vref layout bbox {bbox.width():.2f} x {bbox.height():.2f} um = {area:.0f} um2")
    assert area < 0.15e6 / 10          # well inside a tenth of the tile budget


def test_check_rejects_layout_without_guard_ring(variants):
    reg, _ = variants["noring"]
    assert gates_outside_rings(reg) == 39           # the 35 MH/segment units, 3 switches and MQ


def test_check_rejects_layout_without_dummies(variants):
    reg, _ = variants["nodummy"]
    assert len(rows_without_dummies(reg)) == 2 * 9  # both ends of all nine matched rows


def test_replicas_common_centroid():
    grid = vl.mh_map()
    for lab in "ABCD":
        pts = np.array([(x, y) for y, row in enumerate(grid) for x, c in enumerate(row) if c == lab])
        assert len(pts) == 7
        assert np.allclose(pts.mean(axis=0), [(vl.GRID_COLS - 1) / 2, (vl.GRID_ROWS - 1) / 2])
    for a, b_ in zip(vl.ML_MAP[0], vl.ML_MAP[1][::-1]):
        assert a == b_


def test_replicas_common_centroid_on_gds(tmp_path):
    """Read from the drawn GDS (replica markers, somni.layout.centroid.check_markers): the ML and MK
    copies' replicas and the MH grid's replicas and trim segments each share one centroid within a
    tenth of a unit pitch.  Planted: one MH unit of replica A swapped with a neighbouring seg4 unit
    (S2; a real rewiring, the unit counts unchanged) fails."""
    from somni.layout.centroid import check_markers
    from somni.spec import row
    max_spread = row("centroid_spread").limit
    built = vl.build(tmp_path / "ok")
    res = check_markers(built.gds, built.top)
    assert set(res) == {"ml", "mk", "mh"}, res
    assert res["mh"]["units"] == {"A": 7, "B": 7, "C": 7, "D": 7, "S0": 1, "S1": 2, "S2": 4}, res
    assert res["ml"]["units"] == {g: 2 for g in "ABCD"} == res["mk"]["units"], res
    assert all(v["ok"] for v in res.values()), res
    grid = [row[:] for row in vl.mh_map()]
    cells = [(j, i) for j, row in enumerate(grid) for i, _ in enumerate(row)]
    a, s2 = next((p, q) for p in cells for q in cells if grid[p[0]][p[1]] == "A" and grid[q[0]][q[1]] == "S2"
                 and abs(p[0] - q[0]) + abs(p[1] - q[1]) == 1)
    grid[a[0]][a[1]], grid[s2[0]][s2[1]] = "S2", "A"
    bad = vl.build(tmp_path / "swap", mh_grid=grid)
    res = check_markers(bad.gds, bad.top)
    assert res["mh"]["units"]["A"] == 7 and not res["mh"]["ok"] and res["mh"]["spread"] > max_spread, res["mh"]


def _resim(tag):
    """tt/27 C/0.6 V: VREF at all codes, then the trimmed code's figures; schematic vs extracted.
    The C-only extraction is used: at picoamps the wiring resistance is irrelevant (all 8 codes of the
    RC netlist within 0.005 mV of the C netlist at tt) and the RC netlist simulates slower.  Both
    sources carry the DNW junction diodes (bench.with_dnw)."""
    cond = Cond("tt", 27.0, 0.6)
    out = {}
    for src, blk in (("sch", b.schematic_block()), ("pex", b.pex_block("c"))):
        v = b.codes(cond, blk, tag=f"_{tag}_{src}")
        code = d.trim_search(v)[0]
        out[src] = (v, code, b.at_code(cond, blk, code, tag=f"_{tag}_{src}"))
    return out


@pytest.fixture(scope="module")
def signoff():
    """DRC (three decks), LVS (pins, sizes, no property errors) and PEX through the flow CLI."""
    import subprocess
    import sys
    res = {}
    for step in ("drc", "lvs", "pex"):
        r = subprocess.run([sys.executable, "-m", "somni.flow", step, "--block", "vref"],
                           capture_output=True, text=True)
        res[step] = (r.returncode, r.stdout + r.stderr)
    return res


def test_drc_lvs_pex_clean(signoff):
    """LVS and PEX pass; DRC is zero on sky130A_mr.drc and Magic, and sky130A.lydrc with FEOL is zero
    or listed in spec/gaps.toml (drc_lydrc_feol @ vref, issue 16), the step failing while it is not zero."""
    for step in ("lvs", "pex"):
        rc, out = signoff[step]
        assert rc == 0 and f"{step} vref: PASS" in out, out
    assert "property_errors=0 pin_errors=0" in signoff["lvs"][1]
    rc, out = signoff["drc"]
    counts = dict(re.findall(r"\b(klayout|lydrc_feol|magic)=(\d+)", out))
    assert counts.get("klayout") == "0" and counts.get("magic") == "0", out
    n = int(counts["lydrc_feol"])
    assert (rc == 0) == (n == 0) and ("drc vref: PASS" in out) == (n == 0), out
    assert not gaps.judge_named("drc_lydrc_feol", "vref", n == 0, out)


@pytest.fixture(scope="module")
def resim(signoff):
    assert signoff["pex"][0] == 0, signoff["pex"][1]
    return _resim("lt")


def test_pex_resim_tt(resim):
    (vs, cs, ms), (vp, cp, mp) = resim["sch"], resim["pex"]
    print(f"pex vs schematic at tt: codes {cp}/{cs}, VREF {1e3 * mp['vref']:.2f}/{1e3 * ms['vref']:.2f} mV, "
          f"TC {mp['tc']:.1f}/{ms['tc']:.1f} ppm/C, I {1e12 * mp['iref']:.2f}/{1e12 * ms['iref']:.2f} pA, "
          f"LS {mp['ls']:.2f}/{ms['ls']:.2f} %/V")
    assert np.max(np.abs(vp - vs)) < 1.0e-3          # VREF at every code within 1 mV of the schematic
    assert abs(mp["iref"] / ms["iref"] - 1) < 0.05
    assert abs(mp["ls"] - ms["ls"]) < 0.3
    from somni.spec import load
    lim = {r_.id: r_.limit for r_ in load() if r_.block == "vref"}
    assert mp["ls"] <= lim["line_sens"] and mp["iref"] * 1e9 <= lim["iref"]
    assert lim["vref_value"][0] <= 1e3 * vp[4] <= lim["vref_value"][1]


def test_pex_resim_tc_tt(resim):
    (_, _, ms), (_, _, mp) = resim["sch"], resim["pex"]
    from somni.spec import load
    lim = {r_.id: r_.limit for r_ in load() if r_.block == "vref"}
    print(f"extracted TC {mp['tc']:.1f} ppm/C, schematic {ms['tc']:.1f} ppm/C (DNW diodes in both)")
    assert mp["tc"] <= lim["tc_trim"] and abs(mp["tc"] - ms["tc"]) < 30.0


def test_bench_dnw_diodes_match_drawn_dnw(signoff):
    """The bench's DNW diode geometry (design.dnw_geometry, ML and MK wells) equals the dnwell drawn
    in the block GDS, and both wells' diodes are in the bench netlist."""
    g, gk = d.dnw_geometry(d.DESIGN), d.dnw_geometry(d.DESIGN, "MK")
    drawn = vl.dnw_junctions(BUILD / "vref" / "layout" / "vref.gds")
    assert abs(drawn["area"] - g["area"] - gk["area"]) < 0.01
    assert abs(drawn["perim"] - g["perim"] - gk["perim"]) < 0.01
    text = b.schematic_block().path.read_text()
    assert f"area={g['area']:.5g}" in text and f"area={gk['area']:.5g}" in text


def test_readme_dnw_figures_are_the_bench_diodes():
    """blocks/vref/README.md's DNW junction figures (area um2, perimeter um, in the order ML pw2dn, ML ps2dn,
    MK pw2dn, MK ps2dn) are the ones design.dnw_diodes() puts in every bench."""
    from somni import ROOT
    text = (ROOT / "blocks" / "vref" / "README.md").read_text()
    part = text.split("DNW junctions (Magic does not extract them)", 1)[1].split("\n- ", 1)[0]
    said = [(float(a), float(p)) for a, p in re.findall(r"\(([\d.]+) um2, ([\d.]+) um", part)]
    bench = [(float(a), float(p)) for a, p in re.findall(r"area=([\d.]+) perim=([\d.]+)", d.dnw_diodes())]
    assert said == bench, (said, bench)


def test_lvs_compares_mim_size(signoff):
    """netgen with the kit's setup compares cap_mim_m3_1's W and L: the reference with CX drawn 8 x 8 um
    instead of 16 x 16 against the extracted layout is a property error (LVS fails), the reference itself
    is clean."""
    from somni.flow import lvs
    assert signoff["lvs"][0] == 0, signoff["lvs"][1]
    lay = BUILD / "vref" / "layout"
    ref = (lay / "vref.ref.spice").read_text()
    line = re.search(r"^(X\S*\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=)16(\s+L=)16\b", ref, re.M | re.I)
    assert line, "vref.ref.spice: no 16 x 16 um cap_mim_m3_1"
    work = (BUILD / "vref" / "lvs_mim8").resolve()
    work.mkdir(parents=True, exist_ok=True)
    bad = work / "ref_mim8.spice"
    bad.write_text("* deliberate test bug: CX drawn 8 x 8 um in a copy of the reference\n"
                   + ref.replace(line.group(0), f"{line.group(1)}8{line.group(2)}8", 1))
    ext = (lay / "lvs" / "vref.ext.spice").resolve()
    res = lvs.netgen_compare(ext, "vref", bad, "vref", work)
    assert not res.clean and res.property_errors >= 2, res.summary()
    good = lvs.netgen_compare(ext, "vref", (lay / "vref.ref.spice").resolve(), "vref", work)
    assert good.clean, good.summary()
