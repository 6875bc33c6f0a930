"""The modulator check when one record cannot run: that condition's rows read n/a and fail, one
error line names it, the other conditions are still measured (stubs, no simulation)."""
from dataclasses import replace
from types import SimpleNamespace

from somni import spec
from somni.check import judge
from somni.errors import SimError
from somni.sim import Cond

from blocks.dsm import bench, check

BAD = Cond("tt", 27.0, 0.8)


def _trim(nl, c, tag=""):
    return bench.Trim(c, {}, {1: 3, 2: 3}, {1: 1.0, 2: 1.0}, {1: 31.0, 2: 31.0})


def _loop(nl, c, n, codes, **kw):
    if c == BAD:
        raise SimError("build/x/deck.spice: ngspice failed: Timestep too small")
    return SimpleNamespace(power_w=0.8e-6)


def test_failed_record_fails_its_rows_only(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "trims", lambda nl, conds, tag="": {c: _trim(nl, c) for c in conds})
    monkeypatch.setattr(bench, "trim_search", _trim)
    monkeypatch.setattr(check, "cached_loop", _loop)
    nl = tmp_path / "n.spice"
    nl.write_text("* stub\n")
    row = replace(spec.row("power"), corners=("tt",), supplies=(0.6, 0.8), full_corners=())
    log = {}
    got = check.measure([row], netlist=nl, n=256, log=log)
    res = judge(row, got["power"])
    assert abs(got["power"]["tt/27C/0.60V"] - 0.8) < 1e-9 and got["power"]["tt/27C/0.80V"] != got["power"]["tt/27C/0.80V"]
    assert not res.ok
    assert "Timestep too small" in log["errors"]["tt/27C/0.80V"] and list(log["errors"]) == ["tt/27C/0.80V"]
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error: dsm record at tt/27C/0.80V could not run")
    # the same row at the good condition alone passes: the failure is the bad record's, not the row's
    ok = replace(row, supplies=(0.6,))
    assert judge(ok, check.measure([ok], netlist=nl, n=256)["power"]).ok
