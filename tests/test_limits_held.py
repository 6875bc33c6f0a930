"""A limit once set is held (somni/limits_held.py): spec/table.toml against its committed history.

The repository's table must hold every limit it held before; synthetic histories show each kind of
easing failing just past the tightest figure on each side, a tightening passing, a removed row or a
changed kind failing; a copy of the table with one project row eased (int_trip 25 -> 40 mV) fails on
that row alone; a checkout whose history cannot be read fails."""
import subprocess
import tomllib

import pytest

from somni import ROOT, limits_held, spec
from somni.errors import SpecError

H = [("c1", {"a": ("max", 30), "b": ("min", 5), "r": ("range", [4.7, 135])}),
     ("c2", {"a": ("max", 25), "b": ("min", 6), "r": ("range", [4.8, 135])}),
     ("c3", {"a": ("max", 40), "b": ("min", 5), "r": ("range", [4.7, 140])})]   # an easing in the past


def test_repository_table_holds_every_limit_it_held():
    hist = limits_held.committed()
    assert len(hist) > 10
    assert limits_held.check() == []


def test_just_past_the_tightest_fails_each_side_and_kind():
    ok = {"a": ("max", 25), "b": ("min", 6), "r": ("range", [4.8, 135])}
    assert limits_held.eased(H, ok) == []
    assert limits_held.eased(H, {**ok, "a": ("max", 24.99), "b": ("min", 6.01), "r": ("range", [4.81, 134.9])}) == []
    for rid, bad in (("a", ("max", 25.01)), ("b", ("min", 5.99)), ("r", ("range", [4.79, 135])),
                     ("r", ("range", [4.8, 135.01]))):
        got = limits_held.eased(H, {**ok, rid: bad})
        assert len(got) == 1 and f"row '{rid}'" in got[0] and "'limit'" in got[0], (rid, got)


def test_removed_row_or_changed_kind_fails():
    ok = {"a": ("max", 25), "b": ("min", 6), "r": ("range", [4.8, 135])}
    got = limits_held.eased(H, {k: v for k, v in ok.items() if k != "b"})
    assert len(got) == 1 and "'b' is gone" in got[0]
    got = limits_held.eased(H, {**ok, "a": ("min", 25)})
    assert len(got) == 1 and "'kind'" in got[0]
    with pytest.raises(SpecError):
        limits_held.eased(H + [("c4", {"a": ("max", "x")})], ok)


def test_int_trip_eased_to_40_fails_alone():
    """The table as it stands with one project row eased (int_trip 25 -> 40 mV)."""
    doc = tomllib.loads(spec.TABLE.read_text())
    row = next(r for r in doc["row"] if r["id"] == "int_trip")
    assert row["origin"] == "project" and row["kind"] == "max"
    now = limits_held.limits_of(doc)
    now["int_trip"] = ("max", 40)
    got = limits_held.eased(limits_held.committed(), now)
    assert len(got) == 1 and "row 'int_trip'" in got[0], got


def _eased(kind: str, lim):
    """A limit a little looser than lim on the side its kind bounds."""
    if kind == "range":
        return [lim[0] - 1e-6 * (abs(lim[0]) or 1), lim[1]]
    step = 1e-6 * (abs(lim) or 1)
    return lim + step if kind == "max" else lim - step


def test_every_row_eased_fails_on_its_own():
    """Each row of the table, eased a little past its limit: that row alone fails (brief and project
    rows alike)."""
    hist = limits_held.committed()
    base = limits_held.limits_of(tomllib.loads(spec.TABLE.read_text()))
    assert any(r.origin == "project" for r in spec.load())
    for rid, (kind, lim) in base.items():
        got = limits_held.eased(hist, {**base, rid: (kind, _eased(kind, lim))})
        assert len(got) == 1 and f"row '{rid}'" in got[0], (rid, got)


def test_history_that_cannot_be_read_fails(tmp_path):
    """No git repository, or a shallow clone: the check cannot run, which is a failure."""
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.toml").write_text(spec.TABLE.read_text())
    with pytest.raises(SpecError):
        limits_held.check(tmp_path / "spec" / "table.toml", tmp_path)
    shallow = tmp_path / "shallow"
    subprocess.run(["git", "clone", "-q", "--depth", "1", f"file://{ROOT}", str(shallow)], check=True)
    with pytest.raises(SpecError, match="shallow"):
        limits_held.check(shallow / "spec" / "table.toml", shallow)
