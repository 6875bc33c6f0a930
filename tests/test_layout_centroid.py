"""Common centroid (issue 16): the generator's assignment for odd and 4 + 4 counts, and the check
read from the drawn GDS (somni/layout/centroid.py), with a planted swap of one unit."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from somni import BUILD
from somni.layout.centroid import check_gds, within
from somni.spec import row

MAX_SPREAD = row("centroid_spread").limit
from somni.layout.primitives import centroid_spread, common_centroid, mim_array

OUT = BUILD / "tests" / "layout_centroid"


@pytest.mark.parametrize("counts", [{"A": 5, "B": 5}, {"A": 4, "B": 4}, {"A": 3, "B": 6}, {"A": 2, "B": 4},
                                    {"A": 2, "B": 2}, {"A": 7, "B": 7}])
def test_assignment_has_one_centroid(counts):
    g = common_centroid(counts)
    assert centroid_spread(g) < 1e-9, g
    flat = [x for row in g for x in row]
    assert all(flat.count(k) == n for k, n in counts.items())


def _gds(grid, tag):
    ly = kdb.Layout()
    ly.dbu = 0.001
    counts = {k: sum(row.count(k) for row in grid) for k in ("A", "B")}
    p = mim_array(ly, counts, 3.0, 3.0, assignment=grid, name=f"cc_{tag}")
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"cc_{tag}.gds"
    ly.write(str(path))
    return path, p.name


def test_gds_check_and_planted_swap():
    """5 + 5 read back from the drawn GDS: one centroid; one A unit swapped with one B unit moves
    the groups apart by more than a tenth of a pitch and fails."""
    grid = common_centroid({"A": 5, "B": 5})
    path, name = _gds(grid, "ok")
    res = check_gds(path)[name]
    assert res["units"] == {"A": 5, "B": 5} and res["ok"] and res["spread"] < 1e-9, res
    cells = [(j, i) for j, row in enumerate(grid) for i, x in enumerate(row) if x != "."]
    a = next(c for c in cells if grid[c[0]][c[1]] == "A")
    b = max((c for c in cells if grid[c[0]][c[1]] == "B"), key=lambda c: abs(c[0] - a[0]) + abs(c[1] - a[1]))
    bad = [row[:] for row in grid]
    bad[a[0]][a[1]], bad[b[0]][b[1]] = "B", "A"
    path, name = _gds(bad, "swap")
    res = check_gds(path)[name]
    assert res["units"] == {"A": 5, "B": 5} and not res["ok"] and res["spread"] > MAX_SPREAD, res


def test_spread_just_past_its_limit():
    """somni.layout.centroid.spread on made-up unit centres (x pitch 5 um): group B's centroid
    shifted in y at the centroid_spread row's limit passes and one part in 1e6 past it fails; shifted
    in x (the shifted units then set the pitch, 5 - d, on a 0.1 nm grid) 0.9x the limit passes and
    1.1x fails."""
    from somni.layout.centroid import spread
    for frac, ok in ((MAX_SPREAD, True), (MAX_SPREAD * (1 + 1e-6), False), (0.0, True)):
        d = frac * 5.0
        s, pitch = spread({"A": [(0.0, 0.0), (10.0, 0.0)], "B": [(5.0, 5.0 + d), (5.0, -5.0 + d)]})
        assert pitch == 5.0 and abs(s - frac) < 1e-12 and within(s) == ok, (frac, s, pitch)
    for frac, ok in ((0.9 * MAX_SPREAD, True), (1.1 * MAX_SPREAD, False)):
        d = frac * 5.0
        s, pitch = spread({"A": [(0.0, 0.0), (10.0, 0.0)], "B": [(5.0 + d, 5.0), (5.0 + d, -5.0)]})
        assert abs(pitch - (5.0 - d)) < 1e-9 and within(s) == ok, (frac, s, pitch)
