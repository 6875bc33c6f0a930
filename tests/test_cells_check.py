"""The cell set's inverter and flip-flop rows at their CI conditions (tt/ss/ff over the table's
temperatures) through the sign-off path, each figure held against the table and spec/gaps.toml.
The rows over the whole cell set (rise/fall mismatch at the extremes, functional margins) are
`make check BLOCK=cells` (listed in spec/gaps.toml: beyond CI's 2-core budget)."""
from somni import check, gaps, spec
from somni.corners import EXTREMES, TYPICAL

IDS = ("cells_inv_fo4", "cells_inv_energy", "cells_inv_leak", "cells_dff_clkq")
ROWS = [r for r in spec.load() if r.id in IDS]


def test_cell_rows_at_ci_conditions():
    res = check.measure_block("cells", ROWS)
    print(check.report("cells", res))
    bad = [p for x in res for p in gaps.judge(x.row, x.measured)]
    assert not bad, bad
    assert {x.row.id for x in res} == set(IDS)
    for x in res:
        assert TYPICAL in {k.split("/")[0] for k in x.measured}, x.row.id
    assert set(EXTREMES) <= {k.split("/")[0] for x in res if x.row.id == "cells_inv_fo4" for k in x.measured}
