"""vref: trim search logic, schematic in sync with the sizing code, xschem netlist devices and pins."""
import re

import pytest

from blocks.vref import design as d
from blocks.vref import schematic as sch


def test_trim_search_picks_closest_code():
    vals = [0.0968, 0.0956, 0.0944, 0.0933, 0.0922, 0.0912, 0.0901, 0.0892]
    assert d.trim_search(vals, target=0.0928) == (3, 0.0933)
    assert d.trim_search(lambda c: vals[c], target=0.0880) == (7, 0.0892)
    with pytest.raises(ValueError):
        d.trim_search(vals[:5])


def test_code_bits_and_units():
    assert d.code_bits(5) == [1, 0, 1]
    ts = d.DESIGN
    steps = [ts.units(c + 1) - ts.units(c) for c in range(d.CODES - 1)]
    assert all(abs(s - ts.lh / ts.lseg) < 1e-12 for s in steps)      # monotone, one unit per LSB
    assert 0.02 < ts.lsb_frac() < 0.05


def test_schematic_files_match_sizing_code():
    assert sch.SCH.read_text() == sch.sch_text(), "vref.sch is stale: run python -m blocks.vref.schematic"
    assert sch.SYM.read_text() == sch.sym_text()


def test_xschem_netlist_has_the_designed_devices():
    text = sch.netlist().read_text()
    assert sorted(sch.pin_order(sch.netlist())) == sorted(d.PINS)
    for n, model, dn, g, s, b, w, l, m, nf in d.devices():
        line = next(ln for ln in text.splitlines() if ln.startswith(f"X{n} "))
        assert line.split()[1:6] == [dn, g, s, b, model], line
        assert f"W={w:g}" in line and f"L={l:g}" in line and f"nf={nf}" in line
        full = text[text.index(line):].split("\nX")[0]
        assert re.search(rf"\bm={m}\b", full), full
