"""Planted fault tests/faults/cells_inv_skew: one inverter's P/N ratio skewed far past equal rise/fall
(a copy of its netlist) is caught by the cells_rf_tt spec row through the same check code `make check
BLOCK=cells` runs."""
from blocks.cells import check, netlists, sizing
from somni import gaps, spec
from somni.check import measure_block
from tests.faults import faulted_netlist

ROW = next(r for r in spec.load() if r.id == "cells_rf_tt")


def _rf(override=None):
    vals = check.measure([ROW], override=override)
    return vals[ROW.id]


def test_skewed_inverter_caught():
    bad = faulted_netlist("cells_inv_skew", netlists.schematic("somni_inv_x1"))
    got = _rf({"somni_inv_x1": bad})
    (label, v), = got.items()
    k = sizing.load()["cells"]["inv_x1"]["ratio"]
    assert not ROW.passes(v), f"skewed inverter (8 x Wp/Wn = {8 * k:.2f}) not caught: {v:.1f} %"
    assert v > 30


def test_good_cells_pass_rf_row():
    """Control: the committed cells pass the same row (through somni.check's measure_block)."""
    res = measure_block("cells", [ROW])
    assert not gaps.judge(ROW, res[0].measured), res[0].measured
