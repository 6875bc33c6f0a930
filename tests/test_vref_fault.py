"""Planted fault tests/faults/vref_mh_half (the brief's "high-threshold reference device mis-sized,
which breaks TC"): MH at half width must break TC and fail the vref check through the same measure()
code, applied to a copy of the netlist; the unmodified schematic passes the same rows at tt (control)."""
import dataclasses

from blocks.vref import bench as b
from blocks.vref import check
from blocks.vref import schematic as sch
from somni.spec import load
from tests.faults import faulted_netlist

ROWS = ("tc_trim", "vref_value")


def _rows():
    return [dataclasses.replace(r, corners=("tt",), full_corners=()) for r in load() if r.id in ROWS]


def test_mh_half_width_fails_check():
    good = sch.netlist()
    bad = faulted_netlist("vref_mh_half", good)
    rows = _rows()
    ok = check.measure(rows, block=b.from_file(good))
    ko = check.measure(rows, block=b.from_file(bad))
    lim = {r.id: r for r in rows}
    assert lim["tc_trim"].passes(ok["tc_trim"]["tt/27C/0.60V"])
    assert not lim["tc_trim"].passes(ko["tc_trim"]["tt/27C/0.60V"]), ko
