"""Grid of primitives: DRC-clean on the KLayout deck and Magic drc(full), LVS-clean each."""
from __future__ import annotations

import concurrent.futures as cf
import time

import pytest

from somni import BUILD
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


def test_grid_drc_both_decks(grid):
    gds, prims = grid
    t0 = time.time()
    res = drc(gds, "layout_grid", OUT / "drc", threads=2)
    print(f"grid DRC {time.time() - t0:.1f}s", res.summary())
    assert res.klayout.valid, res.klayout.note
    assert res.magic.valid, res.magic.note
    assert res.klayout.count == 0, res.klayout.by_rule
    assert res.magic.count == 0, res.magic.by_rule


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
