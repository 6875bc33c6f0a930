"""The reference's rows through the sign-off path (somni.check -> signoff.json), on the schematic and
on the extracted layout, at every corner of the table (tt/ss/ff and the full set's sf/fs; vref_trim by
a 30-sample fixed-seed Monte Carlo on tt_mm and mc): every figure is held against the table and
spec/gaps.toml, and the Monte Carlo seed and sample count are recorded."""
import pytest

from blocks.vref import check as vref_check
from somni import check, gaps, signoff, spec
from somni.corners import EXTREMES, TYPICAL

ROWS = [r for r in spec.load() if r.block == "vref"]


@pytest.mark.parametrize("source", ["schematic", "pex"])
def test_vref_rows_at_every_corner(source):
    res = check.measure_block("vref", ROWS, source=source, full=True)
    check.record("vref", res, source)
    print(check.report("vref", res))
    bad = [p for x in res for p in gaps.judge(x.row, x.measured, source=source)]
    assert not bad, bad
    for x in res:             # typical plus the two extremes at least, wherever the row is a process row
        corners = {k.split("/")[0] for k in x.measured}
        if x.row.id != "vref_trim":
            assert {TYPICAL, *EXTREMES} <= corners, (x.row.id, corners)
    doc = signoff.load("vref")
    mc = next(r for r in doc["rows"] if r["id"] == "vref_trim")["monte_carlo"]
    assert mc == {"seed": vref_check.MC_SEED, "samples": 30}, mc        # the brief's 30 samples
