"""Cell layouts (issue 4, item 4): one row template, DRC clean on three decks, LVS against the xschem
schematics (pins and sizes), LEF per cell, Liberty area from the layout, and re-characterisation
from the C-extracted netlist at tt / 25 C / 0.6 V (rows cells_pex_delay and cells_pex_fo4).

About 1 min on 2 cores (DRC of the abutted row, LVS of 11 cells, PEX + 12 transient runs).
"""
from __future__ import annotations

import concurrent.futures as cf
import re

import klayout.db as kdb
import pytest

from blocks.cells import layout as L
from blocks.cells import lef, liberty
from somni import BUILD
from somni.flow.drc import drc
from somni.spec import row as spec_row
from somni.flow.lvs import lvs
from somni.layout.rules import GRID_NM, LAYERS, r
from tests.faults import patched_tree, planted, run_in

OUT = BUILD / "tests" / "cells_layout"
CELLS = L.all_cell_names()


@pytest.fixture(scope="module")
def row():
    return L.build(OUT / "row")


def test_template_and_exact_widths():
    for c in CELLS:
        pl = L.plan(c)
        assert pl.width % L.SITE == 0 and pl.width > 0
        assert abs(L.cell_area(c) - pl.width * L.H * 1e-6) < 1e-9
        # liberty takes the layout area (not its 2 um2-per-device placeholder)
        assert liberty.area_of(c) == pytest.approx(L.cell_area(c))
        _, devs = L.cell_spec(c)
        for dv in devs:
            f = dv.fingers()
            assert sum(f) == round(dv.w * 1000) * dv.m
            assert max(f) <= L.WNF and max(f) - min(f) <= 5


def test_gds_geometry(tmp_path):
    """Every cell: prBoundary = width x H, rails on met1 over the full width, pins labelled."""
    for c in CELLS:
        g = L.write_cell(c, tmp_path)
        ly = kdb.Layout()
        ly.read(str(g))
        top = ly.top_cell()
        assert top.name == c
        bnd = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS["prBoundary"])))
        assert bnd.bbox() == kdb.Box(0, 0, L.plan(c).width, L.H)
        labels = {s.text.string for s in top.shapes(ly.layer(*LAYERS["met1.pin"])).each() if s.is_text()}
        topo = L.plan(c).topo
        assert labels == set(L.TOPOS[topo].pins)


def _zero_on_three_decks(res):
    for d in res.decks:
        assert d.valid, (d.deck, d.note)
        assert d.count == 0, (d.deck, d.by_rule, d.markers[:20])
    assert res.clean


def test_drc_row_three_decks(row):
    """All cells abutted in one row (shared rails and wells): zero on sky130A_mr.drc, sky130A.lydrc
    with FEOL and Magic drc(full)."""
    _zero_on_three_decks(drc(row.gds, row.top, OUT / "drc", 2))


def test_lvs_every_cell():
    res = L.lvs_cells(CELLS, OUT / "cells")
    bad = {c: r.notes for c, r in res.items() if not r.clean}
    assert not bad, bad
    # the extracted devices carry the schematic sizes (netgen merges the fingers)
    ext = res["somni_nand2_x1"].extracted.read_text()
    ws = sorted(float(w) for w in re.findall(r"\bw=([\d.]+)", ext) if float(w) > 1)
    assert abs(sum(ws) - 2 * 4.195) < 1e-6


def test_lvs_row(row):
    r = lvs(row.gds, row.top, row.ref_spice, row.ref_subckt, OUT / "lvs_row")
    assert r.clean, r.notes


def test_lvs_catches_a_size_error(tmp_path):
    """A reference with one device 20 % wider must not pass (property error)."""
    c = "somni_inv_x1"
    g = L.write_cell(c, tmp_path)
    ref = L.reference(c).read_text().replace("W=2.59", "W=3.108")
    p = tmp_path / "ref.spice"
    p.write_text(ref)
    r = lvs(g, c, p, c, tmp_path / "lvs")
    assert not r.clean and r.property_errors > 0


def test_lef_committed_and_current():
    for c in CELLS:
        f = lef.LEF_DIR / f"{c}.lef"
        assert f.exists(), f"{f} missing: run python -m blocks.cells.lef"
        txt = f.read_text()
        assert txt == lef.lef_text(c), f"{f} is stale: run python -m blocks.cells.lef"
        pl = L.plan(c)
        assert f"SIZE {pl.width / 1000:.3f} BY {L.H / 1000:.3f} ;" in txt
        for p in L.TOPOS[pl.topo].pins:
            assert f"  PIN {p}\n" in txt


def test_pex_recharacterisation():
    cells = ["somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1"]
    nets = L.pex_cells(cells)
    for c, p in nets.items():
        assert len(re.findall(r"^C\S*\s", p.read_text(), re.M)) > 3
    res = L.recharacterise(cells)
    for c, v in res.items():
        # parasitics were extracted and simulated: the input capacitance grows, delays do not shrink
        assert v["cin_ff"]["pex"] > v["cin_ff"]["schematic"] * 1.02, (c, v["cin_ff"])
        assert min(v["arc_mid_ns"]["pex"][k] / v["arc_mid_ns"]["schematic"][k] for k in (0, 1)) > 0.98, (c, v)
        assert spec_row("cells_pex_delay").passes(100 * v["worst_arc"]), (c, v)
        assert spec_row("cells_pex_fo4").passes(100 * v["fo4"]), (c, v["fo4_ns"])
        assert v["pass"], (c, v)


def test_dff_pairs_share_gates():
    """DFF floorplan: every n device paired with the p device of the same gate net (the
    transmission gates cross-paired), so no p-side gate contact is left in the cell."""
    pl = L.plan("somni_dff_x1")
    assert not [k for k, t in pl.terms.items() if k[1] == "p" and t.kind == "g"]
    cb = [x1 - x0 for _, x0, x1 in L.segments(pl, "cb")] + [x1 - x0 for _, x0, x1 in L.segments(pl, "cc")]
    assert sum(cb) < 12000, cb      # clock met1 in nm (the least-wire placement had 24 um)


def test_dff_pex_clock_to_q():
    """Extracted DFF clock-to-Q (into 4 extracted INV X1, tt / 25 C / 0.6 V) against the schematic."""
    L.pex_cells(["somni_dff_x1", "somni_inv_x1"])
    v = L.recharacterise(["somni_dff_x1"])["somni_dff_x1"]
    s, p = v["fo4_ns"]["schematic"], v["fo4_ns"]["pex"]
    assert min(b / a for a, b in zip(s, p)) > 1.0, v          # parasitics slow it, never speed it
    delay = spec_row("cells_pex_delay")       # measured +14.0 % / +8.7 % (clock-to-Q), CLK->Q arc +14.99 % worst
    assert delay.passes(100 * v["fo4"]), v
    assert delay.passes(100 * v["worst_arc"]), v              # CLK -> Q, 3 slews x 3 loads
    assert v["pass"], v
    # the equal rise/fall row holds on the extracted DFF too (4.66 %; 6.09 % before its second pass)
    assert spec_row("cells_rf_tt").passes(100 * abs(p[0] - p[1]) / (0.5 * (p[0] + p[1]))), v


def test_dff_low_p_template_and_met2_clock():
    """The DFF on the low-p template variant (p diffusion right above the n gate contacts; rails,
    taps, height and the p-row / n-tap implant boundary those of the standard template) with its
    cc clock on met2: no route conflicts, and the template keeps abutting (row DRC: test above)."""
    pl = L.plan("somni_dff_x1")
    assert not L.route_errors(pl)
    assert pl.route["cc"].m2 and not any(pl.route[p].m2 for p in pl.pins if p in pl.route)
    for k in ("tap_n0", "tap_n1", "tap_p0", "tap_p1", "H", "mid_p", "nd0", "nd1", "ng0", "ng1"):
        assert L.Y_LOW[k] == L.Y_STD[k], k
    assert L.Y_LOW["pd0"] < L.Y_STD["pd0"] - 400
    assert all(L.plan(c).route and not any(rt.m2 for rt in L.plan(c).route.values())
               for c in CELLS if c != "somni_dff_x1")


def test_dff_abuts_both_sides(tmp_path):
    """The low-p DFF between standard cells on both sides, plain and mirrored, DRC clean on the three decks."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dff_abut")
    seq = [("somni_inv_x1", False), ("somni_dff_x1", False), ("somni_nand2_x1", False),
           ("somni_dff_x1", True), ("somni_dff_x1", False), ("somni_nor2_x1", True)]
    cells = {c: L.draw(ly, c) for c in {c for c, _ in seq}}
    x = 0
    for c, mirror in seq:
        w = L.plan(c).width
        t = kdb.Trans(kdb.Trans.M90, x + w, 0) if mirror else kdb.Trans(x, 0)
        top.insert(kdb.CellInstArray(cells[c].cell_index(), t))
        x += w
    g = tmp_path / "dff_abut.gds"
    ly.write(str(g))
    _zero_on_three_decks(drc(g, "dff_abut", tmp_path / "drc", 1))


def _flipped_rows_block(path, rows):
    """Rows of abutted cells at pitch H; odd rows mirrored about the x-axis (MX / "FS"), so row 0
    and row 1 share the VDD rail and row 1 and row 2 share the VSS rail.  ``rows``: per row a list
    of (cell, mirrored about the y-axis).  Returns the GDS path (top ``flipped_rows``)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("flipped_rows")
    cells = {c: L.draw(ly, c) for c in {c for row in rows for c, _ in row}}
    for k, row in enumerate(rows):
        x = 0
        for c, my in row:
            w = L.plan(c).width
            if k % 2 == 0:      # N (or FN with my): bottom at k*H
                t = kdb.Trans(kdb.Trans.M90, x + w, k * L.H) if my else kdb.Trans(x, k * L.H)
            else:               # FS (or S with my): y -> (k+1)*H - y
                t = kdb.Trans(kdb.Trans.R180, x + w, (k + 1) * L.H) if my else kdb.Trans(kdb.Trans.M0, x, (k + 1) * L.H)
            top.insert(kdb.CellInstArray(cells[c].cell_index(), t))
            x += w
    ly.write(str(path))
    return path


def test_flipped_rows_share_rails(tmp_path):
    """Standard-cell row arrangement: three rows of different cells, the middle one flipped about
    the x-axis (MX), abutted at pitch H so rows 0/1 share VDD and rows 1/2 share VSS; cells of one
    row offset against the next.  DRC clean on the three decks."""
    rows = [
        [("somni_inv_x1", False), ("somni_nand2_x1", False), ("somni_dff_x1", False), ("somni_nor2_x2", False),
         ("somni_aoi22_x1", True)],
        [("somni_oai21_x1", False), ("somni_inv_x2", False), ("somni_dff_x1", True), ("somni_nand2_x2", False),
         ("somni_nor2_x1", False)],
        [("somni_aoi22_x2", False), ("somni_dff_x1", False), ("somni_oai21_x2", True), ("somni_inv_x1", False)],
    ]
    g = _flipped_rows_block(tmp_path / "flipped_rows.gds", rows)
    _zero_on_three_decks(drc(g, "flipped_rows", tmp_path / "drc", 2))


def _nand2_gds(path, lvt: bool = True, tree=None):
    """somni_nand2_x1 drawn by the product (``tree`` None) or by a patched copy of the tree; ``lvt=False``
    deletes the lvtn layer from the written GDS, so the same geometry is plain nfet_01v8 / pfet_01v8."""
    if tree is None:
        ly = kdb.Layout()
        ly.dbu = 0.001
        L.draw(ly, "somni_nand2_x1")
        ly.write(str(path))
        return path
    out = run_in(tree, "import klayout.db as kdb\nfrom blocks.cells import layout as L\nly = kdb.Layout()\n"
                       f"ly.dbu = 0.001\nL.draw(ly, 'somni_nand2_x1')\nly.write({str(path)!r})\n", path.parent / "build")
    assert planted(out) == [f"poly7_short SD_LEN {L.SD_LEN - GRID_NM} nm"], out
    if not lvt:
        ly = kdb.Layout()
        ly.read(str(path))
        ly.clear_layer(ly.layer(*LAYERS["lvtn"]))
        ly.write(str(path))
    return path


def test_planted_poly7_fails_drc(tmp_path):
    """Planted fault tests/faults/cells_poly7_short (a patch on a copy of the tree): poly.7 (source/drain
    length 0.25 um) one grid step short on the NAND2's folded fingers, whose widths differ by 5 nm: the
    lvt cell fails on sky130A.lydrc with FEOL although sky130A_mr.drc and Magic pass it (Magic checks
    poly.7 on nfet/pfet only); the same geometry without lvtn fails on Magic too.  The product's cell,
    at the rule's exact value, is clean on all three decks."""
    assert L.SD_LEN == r("poly.7")
    tree = patched_tree("cells_poly7_short", tmp_path / "tree")
    gds = {"ok": _nand2_gds(tmp_path / "ok.gds"), "lvt": _nand2_gds(tmp_path / "lvt.gds", tree=tree),
           "plain": _nand2_gds(tmp_path / "plain.gds", lvt=False, tree=tree)}
    with cf.ThreadPoolExecutor(2) as ex:        # the decks are subprocesses
        ok, lvt, plain = ex.map(lambda k: drc(gds[k], "somni_nand2_x1", tmp_path / k, 1), ("ok", "lvt", "plain"))
    _zero_on_three_decks(ok)
    assert all(d.valid for d in lvt.decks) and not lvt.clean
    assert lvt.lydrc.by_rule.get("poly.7", 0) > 0, lvt.lydrc.by_rule
    assert lvt.klayout.count == 0 and lvt.magic.count == 0, (lvt.klayout.by_rule, lvt.magic.by_rule)
    assert not plain.clean
    assert plain.lydrc.by_rule.get("poly.7", 0) > 0, plain.lydrc.by_rule
    assert any("poly.7" in k for k in plain.magic.by_rule), plain.magic.by_rule
