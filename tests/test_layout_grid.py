"""Grid of primitives: DRC-clean on sky130A_mr.drc and Magic drc(full) (sky130A.lydrc: MOS clean, MiM in spec/gaps.toml), LVS-clean each."""
from __future__ import annotations

import concurrent.futures as cf
import time

import pytest

from somni import BUILD, gaps
from somni.flow.drc import drc
from somni.flow.lvs import lvs
from somni.layout.grid import MIM_GRID, MOS_GRID, build_grid

OUT = BUILD / "tests" / "layout_grid"


@pytest.fixture(scope="module")
def grid():
    return build_grid(OUT)


def test_grid_covers_brief(grid):
    _, prims = grid
    kinds = {p.params.get("kind") for p in prims}
    assert {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"} <= kinds
    assert len(MOS_GRID) >= 12 and len(MIM_GRID) == 3
    assert any(p.name.startswith("dnw_") for p in prims)
    assert any(p.name.startswith("pring_") for p in prims) and any(p.name.startswith("nring_") for p in prims)


def test_grid_drc_three_decks(grid):
    gds, prims = grid
    t0 = time.time()
    res = drc(gds, "layout_grid", OUT / "drc", threads=2)
    print(f"grid DRC {time.time() - t0:.1f}s", res.summary())
    for d in (res.klayout, res.magic):
        assert d.valid, (d.deck, d.note)
        assert d.count == 0, (d.deck, d.by_rule)
    # sky130A.lydrc with FEOL: every MOS, ring and deep-n-well primitive clean; the MiM plates' joins
    # (m4.5ab / m3.3ab edge pairs) are held by spec/gaps.toml (drc_lydrc_feol @ prim, issue 16)
    y = res.lydrc
    assert y.valid, y.note
    assert not {c: n for c, n in y.by_cell.items() if not c.startswith("mim")}, y.by_cell
    mim = sum(n for c, n in y.by_cell.items() if c.startswith("mim"))
    assert not gaps.judge_named("drc_lydrc_feol", "prim", mim == 0, f"{mim} violations {y.by_rule}")


def test_grid_lvs_each(grid):
    gds, prims = grid
    t0 = time.time()

    def one(p):
        return p.name, lvs(gds, p.name, OUT / f"{p.name}.spice", p.name, OUT / "lvs" / p.name)

    with cf.ThreadPoolExecutor(2) as ex:
        results = dict(ex.map(one, prims))
    print(f"grid LVS {len(prims)} cells {time.time() - t0:.1f}s")
    bad = {n: r.summary() for n, r in results.items() if not r.clean}
    assert not bad, bad
    assert len(results) == len(prims) >= 19
