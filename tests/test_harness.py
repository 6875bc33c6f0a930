"""Foundation: simulation harness, corner map, spec table, checker, CLI: on real ngspice runs."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from somni import ROOT, check, corners, gaps, signoff, spec
from somni.errors import SimError, SpecError, ToolMissing, require_tool
from somni.sim import Cond, mc_values, monte_carlo, run

CASES = Path(__file__).parent / "cases"


def rows_of(block):
    return [r for r in spec.load() if r.block == block]


# ----------------------------------------------------------------- corners ---
def test_corner_map_known_and_unknown():
    assert corners.section("tt") == "tt" and corners.section("ss_mm") == "ss_mm" and corners.section("mc") == "mc"
    with pytest.raises(SpecError, match="unknown corner 'nocorner'"):
        corners.section("nocorner")
    with pytest.raises(SpecError, match="unknown corner"):
        run("bad_corner", "R1 a 0 1k\nV1 a 0 1", "op\nprint v(a)", Cond("nocorner", 27, 0.6), block="test")


# --------------------------------------------------------- checker on ngspice ---
def test_vth_rows_pass_at_tt_ss_ff_and_are_ordered():
    res = check.measure_block("devices", rows_of("devices"))
    assert not [p for x in res for p in gaps.judge(x.row, x.measured)], check.report("devices", res)
    nlvt = next(x for x in res if x.row.id == "vth_nlvt").measured
    # physics the check must see: ss slower (higher Vth) than tt, tt than ff
    assert nlvt["ss/27C/0.60V"] > nlvt["tt/27C/0.60V"] > nlvt["ff/27C/0.60V"]
    check.record("devices", res, "schematic")
    doc = json.loads(signoff.path("devices").read_text())
    row = doc["rows"][0]
    for key in ("param", "unit", "brief", "limit", "measured", "worst", "pass", "source"):
        assert key in row
    assert set(row["measured"]) == {"tt/27C/0.60V", "ss/27C/0.60V", "ff/27C/0.60V"}


def test_planted_wrong_limit_fails_the_checker():
    rows = rows_of("devices")
    bad = [replace(r, limit=(0.50, 0.60)) if r.id == "vth_nlvt" else r for r in rows]
    res = {x.row.id: x for x in check.measure_block("devices", bad)}
    assert not res["vth_nlvt"].ok           # tt 455 mV is outside 0.50..0.60
    assert res["vth_nstd"].ok


def test_missing_measurement_is_a_fail():
    r = rows_of("devices")[0]
    assert not r.passes(float("nan"))
    assert np.isnan(r.worst([0.45, float("nan")]))


def test_check_cli_exits_nonzero_on_fail(tmp_path):
    text = (ROOT / "spec" / "table.toml").read_text()
    text = text.replace("limit = [0.40, 0.52]", "limit = [0.50, 0.60]")
    t = tmp_path / "table.toml"
    t.write_text(text)
    env = dict(os.environ, SOMNI_BUILD=str(tmp_path / "build"))   # a planted fault never touches build/
    p = subprocess.run([sys.executable, "-m", "somni", "--table", str(t), "check", "--block", "devices"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"FAIL\s+vth_nlvt", p.stdout)
    assert "brief" in p.stdout or "project row" in p.stdout


# ------------------------------------------------------------- sim failures ---
def test_ngspice_error_is_a_failed_check():
    with pytest.raises(SimError, match=r"deck\.spice: ngspice failed"):
        run("bad_model", "X1 d g 0 0 no_such_fet w=1 l=1\nVd d 0 0.1\nVg g 0 0.5", "op\nprint i(Vd)",
            block="test")


def test_failed_measure_is_a_failed_check():
    with pytest.raises(SimError, match="failed"):
        run("bad_meas", "R1 a 0 1k\nV1 a 0 dc 0", "dc V1 0 1 0.1\nmeas dc x find v(a) when v(a)=5", block="test")


def test_missing_value_is_a_failed_check():
    r = run("ok_deck", "R1 a 0 1k\nV1 a 0 1", "op\nprint v(a)", block="test")
    assert r.value("v(a)") == pytest.approx(1.0)
    with pytest.raises(SimError, match="no value 'v\\(b\\)'"):
        r.value("v(b)")


BOUND_NET = "R1 a 0 1k\nC1 a 0 1u\nV1 a 0 sin(0 1 1k)"


def test_transient_bound_is_a_failed_check():
    """A transient that reaches its count of accepted timepoints is a failed check naming deck and count."""
    with pytest.raises(SimError, match=r"deck\.spice: transient stopped at its bound of 50 accepted timepoints"):
        run("bounded_deck", BOUND_NET, "tran 1u 10m", block="test", max_points=50)


def test_transient_inside_its_bound_passes():
    """The same deck with room to finish: the bound is a count, not a verdict on speed."""
    r = run("bounded_deck_ok", BOUND_NET, "tran 10u 1m\nmeas tran vend find v(a) at=1m", block="test", max_points=5000)
    assert r.value("vend") == pytest.approx(0.0, abs=0.05)
    with pytest.raises(SpecError, match="max_points"):
        run("bounded_deck_bad", BOUND_NET, "op", block="test", max_points=0)


def test_one_thread_and_iteration_bounds_in_every_run():
    """Every run folder's .spiceinit asks for one OpenMP thread; every deck states ITL1/ITL4."""
    r = run("threads_deck", "R1 a 0 1k\nV1 a 0 1", "op\nprint v(a)", block="test")
    init = (r.deck.parent / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "ngbehavior=hsa" in init
    assert re.search(r"^\.option gmin=\S+ itl1=\d+ itl4=\d+$", r.deck.read_text(), re.M)


def test_missing_kit_is_one_line_error(tmp_path, monkeypatch):
    with monkeypatch.context() as m:
        m.setenv("PDK_ROOT", str(tmp_path / "nokit"))
        with pytest.raises(SpecError, match=r"environment: PDK_ROOT='\S*nokit' holds no sky130A kit"):
            corners.pdk_root()
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), SOMNI_BUILD=str(tmp_path / "build"))
    out = subprocess.run([sys.executable, "-m", "somni", "check", "--block", "devices"], capture_output=True,
                         text=True, cwd=ROOT, env=env)
    assert out.returncode == 2, out.stdout + out.stderr
    lines = out.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT=" in lines[0] and "nokit" in lines[0] and "Traceback" not in out.stderr


def test_negative_monte_carlo_count_is_one_line_error(tmp_path):
    env = dict(os.environ, SOMNI_BUILD=str(tmp_path / "build"))
    out = subprocess.run([sys.executable, "-m", "blocks.vref.mc", "--count", "-3"], capture_output=True,
                         text=True, cwd=ROOT, env=env)
    assert out.returncode == 2, out.stdout + out.stderr
    lines = out.stderr.strip().splitlines()
    assert len(lines) == 1 and "--count=-3" in lines[0] and "Traceback" not in out.stderr


# ------------------------------------------------------------- Monte Carlo ---
MC_NET = "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nVd d 0 0.1\nVg g 0 0.4"


def test_monte_carlo_reproducible_and_varies():
    a = mc_values(monte_carlo("mc_rep", MC_NET, "op\nprint i(Vd)", Cond("tt_mm"), seed=7, count=12, block="test"), "i(vd)")
    b = mc_values(monte_carlo("mc_rep", MC_NET, "op\nprint i(Vd)", Cond("tt_mm"), seed=7, count=12, block="test"), "i(vd)")
    c = mc_values(monte_carlo("mc_rep", MC_NET, "op\nprint i(Vd)", Cond("tt_mm"), seed=8, count=12, block="test"), "i(vd)")
    assert a.size == 12
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)
    assert np.std(a) / abs(np.mean(a)) > 0.02      # mismatch is really drawn


def test_monte_carlo_bad_inputs():
    with pytest.raises(SpecError, match="count=-3"):
        monte_carlo("mc_bad", MC_NET, "op", Cond("tt_mm"), seed=1, count=-3)
    with pytest.raises(SpecError, match="seed"):
        monte_carlo("mc_bad", MC_NET, "op", Cond("tt_mm"), seed=-1, count=3)
    with pytest.raises(SpecError, match="has no variation"):
        monte_carlo("mc_bad", MC_NET, "op", Cond("tt"), seed=1, count=3)


# ------------------------------------------------------------ spec table ---
def _table_without(tmp_path, pattern, repl=""):
    text = (ROOT / "spec" / "table.toml").read_text()
    new = re.sub(pattern, repl, text, count=1, flags=re.M)
    assert new != text
    p = tmp_path / "table.toml"
    p.write_text(new)
    return p


def test_spec_missing_field_names_file_and_field(tmp_path):
    p = _table_without(tmp_path, r'^unit = "V"\n')
    with pytest.raises(SpecError, match=r"table\.toml: row 1 \(supply\): field 'unit' is missing"):
        spec.load(p)


def test_spec_unknown_corner_names_file_and_field(tmp_path):
    p = _table_without(tmp_path, r'^corners = \["tt", "ss", "ff"\]', 'corners = ["tt", "nocorner"]')
    with pytest.raises(SpecError, match=r"table\.toml: row 1 \(supply\): field 'corners': unknown corner 'nocorner'"):
        spec.load(p)


def test_spec_unknown_field_names_file_and_field(tmp_path):
    p = _table_without(tmp_path, r'^kind = "max"', 'kind = "max"\nlimmit = 3')
    with pytest.raises(SpecError, match=r"row 1 \(supply\): field 'limmit' is not a field of a row$"):
        spec.load(p)


def test_spec_bad_held_by_names_file_and_field(tmp_path):
    p = _table_without(tmp_path, r'^kind = "max"', 'kind = "max"\nheld_by = "test_x"')
    with pytest.raises(SpecError, match=r"row 1 \(supply\): field 'held_by' must be 'tests/<file>.py::<test>'"):
        spec.load(p)


def test_spec_garbled_brief_quote_or_kind_fails_to_load(tmp_path):
    """A brief row whose quote holds no figure, or whose kind is a range, does not load (one line)."""
    p = _table_without(tmp_path, r'^brief = "supply: 0.6 V nominal, 0.55 to 0.8 V"', 'brief = "supply: nominal"')
    with pytest.raises(SpecError, match=r"row 1 \(supply\): field 'brief' holds no figure"):
        spec.load(p)
    p = _table_without(tmp_path, r'^kind = "max"\nlimit = 0.55', 'kind = "range"\nlimit = [0.5, 0.55]')
    with pytest.raises(SpecError, match=r"row 1 \(supply\): field 'kind' must be 'min' or 'max' for a brief row"):
        spec.load(p)


HELD = [r for r in spec.load() if r.held_by]


@pytest.mark.parametrize("row", HELD, ids=[r.id for r in HELD])
def test_held_row_just_past_each_side(row):
    """Every row its tests hold (held_by): passes at its limit, fails one part in 1e6 past it on each side
    that exists, and fails on a value that is not a number."""
    lims = [row.limit] if row.kind != "range" else list(row.limit)
    for lim in lims:
        assert row.passes(lim), (row.id, lim)
    if row.kind == "max":
        past = [row.limit * (1 + 1e-6) + 1e-12]
    elif row.kind == "min":
        past = [row.limit * (1 - 1e-6) - 1e-12]
    else:
        past = [row.limit[0] - 1e-6 * abs(row.limit[1]) - 1e-12, row.limit[1] * (1 + 1e-6) + 1e-12]
    for v in past:
        assert not row.passes(v), (row.id, v)
    assert not row.passes(float("nan"))


def test_spec_bad_kind_and_limit(tmp_path):
    with pytest.raises(SpecError, match="field 'kind'"):
        spec.load(_table_without(tmp_path, r'^kind = "max"', 'kind = "most"'))
    with pytest.raises(SpecError, match="field 'limit'"):
        spec.load(_table_without(tmp_path, r'^limit = 0\.55', 'limit = "low"'))


def test_cli_bad_table_is_one_line_error(tmp_path):
    p = _table_without(tmp_path, r'^unit = "V"\n')
    out = subprocess.run([sys.executable, "-m", "somni", "--table", str(p), "spec"], capture_output=True, text=True,
                         cwd=ROOT)
    assert out.returncode == 2
    lines = out.stderr.strip().splitlines()
    assert len(lines) == 1 and "field 'unit' is missing" in lines[0] and "Traceback" not in out.stderr


def test_every_brief_row_is_in_the_table():
    ids = {r.id: r for r in spec.load()}
    for rid in ("supply", "bandwidth", "osr", "sndr", "power", "iref", "tc_trim", "line_sens", "vref_trim", "area"):
        assert rid in ids and ids[rid].origin == "brief" and ids[rid].brief
    for r in ids.values():
        assert r.origin == "brief" or r.brief == ""


def test_missing_tool_is_one_line_error(tmp_path):
    with pytest.raises(ToolMissing, match="required tool 'no-such-tool' is not on PATH"):
        require_tool("no-such-tool")
    env = dict(os.environ, PATH=str(tmp_path))
    out = subprocess.run([sys.executable, "-m", "somni", "check", "--block", "devices"], capture_output=True, text=True,
                         cwd=ROOT, env=env)
    assert out.returncode == 2
    assert out.stderr.strip() == "error: required tool 'ngspice' is not on PATH (see README: Tools)"


def test_xschem_runs_started_together_in_an_empty_home(tmp_path, monkeypatch):
    """Twelve netlistings started at once with an empty HOME (as CI runs): every one writes its netlist
    (somni.xschem makes HOME/.xschem and keeps the undo buffer in memory; without both, some exit 1 with
    no netlist)."""
    import threading
    from blocks.bias import schematic
    from blocks.dsm import xsch
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    (tmp_path / "home").mkdir()
    res = {}

    def one(i):
        try:
            res[i] = xsch.netlist(schematic.SCH, tmp_path / str(i) / "bias.spice", top_subckt=True).exists()
        except Exception as e:           # noqa: BLE001 - any failure is the finding
            res[i] = repr(e)

    th = [threading.Thread(target=one, args=(i,)) for i in range(12)]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert all(v is True for v in res.values()) and len(res) == 12, res
