"""Cell set: sizing reproduces, schematics follow sizing.json, xschem netlists carry the sizes."""
import re

import numpy as np
import pytest

from blocks.cells import sizing, xschem
from blocks.cells.topology import TOPOS, widths

SZ = sizing.load()


def test_inverter_ratio_reproduces():
    """The INV X1 FO4 sweep at tt/25 C/0.6 V puts the equal rise/fall ratio where sizing.json says."""
    d = sizing.comb_sweep("inv", grid=np.geomspace(0.1, 0.3, 7))
    k = sizing._zero(np.geomspace(0.1, 0.3, 7), d.mismatch)
    assert abs(k / SZ["cells"]["inv_x1"]["ratio"] - 1) < 0.05, k
    # and the pMOS really is the stronger device: equal delays need Wp < Wn
    assert k < 0.5


def test_integrator_inverter_trip_mid_rail():
    it = sizing.integrator_inverter(l=1.0)
    assert abs(it["trip_minus_mid_mv"]) < 2.0, it
    assert 0.1 < it["ratio"] < 0.5


def test_sizing_json_mismatch_small():
    for name, c in SZ["cells"].items():
        assert abs(c["mismatch"]) < 0.05, (name, c)


def test_schematics_in_sync(tmp_path):
    """Regenerating the schematics from sizing.json gives the committed files."""
    xschem.write_all(SZ, tmp_path)
    for p in sorted(tmp_path.glob("*.s*")):
        assert p.read_text() == (xschem.SCH_DIR / p.name).read_text(), p.name


@pytest.mark.parametrize("cell", [f"somni_{t}_x{d}" for t, d in xschem.all_cells()])
def test_xschem_netlist_sizes(cell, tmp_path):
    """xschem netlists each schematic (LVS form) with the cell's pins and every device at its width."""
    net = xschem.netlist(xschem.SCH_DIR / f"{cell}.sch", tmp_path, lvs=True).read_text()
    topo, drive = cell.split("_")[1], int(cell[-1])
    t = TOPOS[topo]
    assert re.search(rf"^\.subckt {cell} {' '.join(t.pins)}\s*$", net, re.M), net
    c = SZ["cells"][f"{topo}_x{drive}"]
    devs = re.findall(r"^X(\S+) .*sky130_fd_pr__(\w+) L=([\d.]+) W=([\d.]+) nf=1 m=(\d+)", net, re.M)
    assert len(devs) == len(t.devs)
    byname = {d.name: d for d in t.devs}
    for name, model, l, w, m in devs:
        dv = byname[name]
        want = (c.get("wn_out"), c.get("wp_out")) if dv.grp == "out" else (c["wn"], c["wp"])
        assert float(w) == pytest.approx(want[0] if dv.pol == "n" else want[1])
        assert float(l) == 0.35 and int(m) == drive
        assert model == ("nfet_01v8_lvt" if dv.pol == "n" else "pfet_01v8_lvt")
