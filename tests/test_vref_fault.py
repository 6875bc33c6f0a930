"""Planted fault: MH (the high-threshold diode) at half width must break TC and fail the vref check,
through the same measure() code; the unmodified schematic passes the same rows at tt (control)."""
import dataclasses
import re

from blocks.vref import bench as b
from blocks.vref import check
from blocks.vref import schematic as sch
from somni import BUILD
from somni.spec import load

ROWS = ("tc_trim", "vref_value")


def _rows():
    return [dataclasses.replace(r, corners=("tt",), full_corners=()) for r in load() if r.id in ROWS]


def _half_mh(text: str) -> str:
    out, hit = [], 0
    for ln in text.splitlines():
        if ln.startswith(("XMH ", "XMS")):
            ln, n = re.subn(r"\bW=([\d.]+)", lambda m: f"W={float(m.group(1)) / 2:g}", ln)
            hit += n
        out.append(ln)
    assert hit == 4
    return "\n".join(out) + "\n"


def test_mh_half_width_fails_check():
    good = sch.netlist()
    bad = BUILD / "vref" / "faults" / "vref_mh_half.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_half_mh(good.read_text()))
    rows = _rows()
    ok = check.measure(rows, block=b.from_file(good))
    ko = check.measure(rows, block=b.from_file(bad))
    lim = {r.id: r for r in rows}
    assert lim["tc_trim"].passes(ok["tc_trim"]["tt/27C/0.60V"])
    assert not lim["tc_trim"].passes(ko["tc_trim"]["tt/27C/0.60V"]), ko
