"""Planted fault: one inverter's P/N ratio skewed far past equal rise/fall is caught by the
cells_rf_tt spec row through the same check code `make check BLOCK=cells` runs."""
from dataclasses import replace

from blocks.cells import check, sizing, xschem
from blocks.cells.topology import widths
from somni import gaps, spec
from somni.check import measure_block

ROW = next(r for r in spec.load() if r.id == "cells_rf_tt")


def _rf(override=None):
    vals = check.measure([ROW], override=override)
    return vals[ROW.id]


def test_skewed_inverter_caught(tmp_path):
    k = sizing.load()["cells"]["inv_x1"]["ratio"] * 8        # 8x the equal rise/fall ratio
    wn, wp = widths(k)
    sch = xschem.write_cell("inv", wn, wp, 1, tmp_path, name="somni_inv_x1")
    bad = xschem.netlist(sch, tmp_path / "net")
    got = _rf({"somni_inv_x1": bad})
    (label, v), = got.items()
    assert not ROW.passes(v), f"skewed inverter (Wp/Wn = {k:.2f}) not caught: {v:.1f} %"
    assert v > 30


def test_good_cells_pass_rf_row():
    """Control: the committed cells pass the same row (through somni.check's measure_block)."""
    res = measure_block("cells", [ROW])
    assert not gaps.judge(ROW, res[0].measured), res[0].measured
