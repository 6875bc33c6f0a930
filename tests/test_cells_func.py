"""Cell set: functional benches (truth tables; DFF capture / hold / reset) at 0.45 V and 1.8 V."""
import pytest

from blocks.cells import netlists
from blocks.cells.func import functional
from somni.sim import Cond

CELLS = netlists.cell_names()
CONDS = [Cond("ss", -40.0, 0.45), Cond("ff", -40.0, 1.8)]
INV = "somni_inv_x1"


@pytest.mark.parametrize("cond", CONDS, ids=lambda c: c.label)
@pytest.mark.parametrize("cell", CELLS)
def test_functional(cell, cond):
    f = functional(netlists.topo_of(cell), cell, netlists.text(cell), netlists.text(INV) if cell != INV else "",
                   INV, cond)
    assert f.ok, f.detail
    assert f.margin > 0.05


def test_functional_catches_wrong_logic():
    """Control: a NOR2 netlist presented as a NAND2 fails the NAND2 truth table."""
    nor = netlists.text("somni_nor2_x1").replace("somni_nor2_x1", "fake_nand2")
    f = functional("nand2", "fake_nand2", nor, netlists.text(INV), INV, Cond("tt", 25.0, 0.6))
    assert not f.ok and f.errors >= 2
