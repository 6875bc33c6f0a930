"""Routing helpers: via stacks li1..met4 and min-width wires are DRC-clean on the three decks;
the same wires one grid step closer than min spacing are not."""
from __future__ import annotations

import concurrent.futures as cf

import klayout.db as kdb

from somni import BUILD
from somni.flow.drc import drc
from somni.layout.routing import Box, Drawer, min_space, min_width
from somni.layout.rules import GRID_NM

OUT = BUILD / "tests" / "layout_routing"


def _cell(cut: int):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(f"routing_{cut}")
    d = Drawer(ly, c)
    d.via_stack(0, 0, "li1", "met4")
    d.via_stack(4000, 0, "met1", "met3")
    # two met2 wires, each landing on via stacks, at min spacing (minus cut)
    y2 = 3000
    d.via_stack(0, y2, "met1", "met2")
    d.via_stack(4000, y2, "met1", "met2")
    d.wire("met2", 0, y2, 4000, y2)
    pad = d.via_stack(0, y2 + 2000, "met1", "met2").h
    y3 = y2 + min_width("met2") // 2 + min_space("met2") - cut + pad // 2
    d.via_stack(-2000, y3, "met1", "met2")
    d.wire("met2", -2000, y3, 4000, y3)
    d.pin("met4", Box(-150, -150, 150, 150), "A")
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"routing_{cut}.gds"
    ly.write(str(gds))
    return gds, c.name


def test_routing_clean_and_cut():
    jobs = [_cell(0), _cell(GRID_NM)]
    with cf.ThreadPoolExecutor(2) as ex:
        ok, bad = list(ex.map(lambda j: drc(j[0], j[1], OUT / j[1], threads=1), jobs))
    assert ok.clean, ok.summary()
    assert not bad.clean
    assert bad.klayout.by_rule.get("m2.2", 0) > 0, bad.klayout.by_rule
    assert any("met2.2" in k for k in bad.magic.by_rule), bad.magic.by_rule
