"""Transistor-level modulator loop: spec rows at tt/ss/ff, behavioural agreement, planted
faults, comparator mismatch Monte Carlo.

CI form: 4096-cycle records at tt at both supplies of the SNDR row (0.6 and 0.8 V, the top of the
brief's range), N_CORNER-cycle records at ss and ff (0.6 V), the Ci1-halved (N_CI1 cycles) and
shorted-integrator (N_X1 cycles) faults and an N_PEX_CI-cycle record of the extracted layout, all in
ONE pool (the `primed` fixture fills check.cached_loop's cache, the tests then read it) so that 2
cores stay busy.  An SNDR needs 4096 cycles (bench.SPECTRUM_MIN_N): at ss and ff CI holds power,
swing and bandwidth.  A third 4096-cycle tt record, the supply row's 0.55 V, brought a 2-core run
past 60 min: it is `make check BLOCK=dsm` (and `make`), listed in spec/gaps.toml with the ss/ff SNDR,
the full corner set, the 4096-cycle extracted record and the Ci1-halved SNDR drop (make dsm-full,
make dsm-pex, make dsm-ci1).
"""
from dataclasses import replace

import numpy as np
import pytest

from blocks.dsm import behav, bench, check, circuit
from somni import gaps, spec
from somni.sim import Cond, parallel
from tests.faults import faulted_netlist

ROWS = {r.id: r for r in spec.load() if r.block == "dsm"}
LOOP_IDS = ("sndr", "power", "int_swing", "bandwidth", "osr", "supply")
SHORT_IDS = ("power", "int_swing", "bandwidth")        # what an N_CORNER-cycle record measures
NOT_IN_CI = ("supply",)     # its 0.55 V record does not fit the 2-core budget (spec/gaps.toml)


def ci_form(r, corners):
    """The row at the given corners of its own; at ss/ff only the rows a short record measures,
    at 0.6 V (limits unchanged; what CI leaves out is listed in spec/gaps.toml)."""
    cs = tuple(c for c in r.corners if c in corners) if r.id not in NOT_IN_CI else ()
    if corners[0] != "tt":
        cs = cs if r.id in SHORT_IDS else ()
        return replace(r, corners=cs, supplies=tuple(v for v in r.supplies if v == 0.6) or r.supplies)
    return replace(r, corners=cs)


def tt_supplies() -> list[float]:
    """Every supply the table holds a loop row at that CI measures, at tt: CI's tt records."""
    return sorted({v for i in LOOP_IDS if i not in NOT_IN_CI for v in ROWS[i].supplies})


@pytest.fixture(scope="module")
def netlist():
    return circuit.netlist()


TT = Cond("tt", 27.0, 0.6)
TT08 = Cond("tt", 27.0, 0.8)
N_CORNER = 256      # ss, ff in CI: power, swing and bandwidth; their SNDR needs 4096 cycles (spec/gaps.toml)
N_CI1 = 256         # Ci1 halved at tt/0.8 V: caught on integrator swing (189.0 mV in 512 cycles, 190.3 in 1024; row 150)
N_X1 = 128          # x1 shorted to vx1: the bitstream sticks (one toggle 18 cycles in, of 512): SNDR -inf
N_PEX_CI = 256      # extracted-layout record in CI: power and swing only (too short for SNDR)


@pytest.fixture(scope="module")
def pex_netlist():
    """The C-only extraction of the modulator layout, made as `make pex BLOCK=dsm --mode c` does."""
    from somni.flow.__main__ import main
    assert main(["pex", "--block", "dsm", "--mode", "c"]) == 0
    assert check.PEX_NETLIST.exists()
    return check.PEX_NETLIST


@pytest.fixture(scope="module")
def primed(netlist, pex_netlist):
    """Every CI transient of this file in one parallel pool (results land in the cache): the
    schematic at tt at 0.6 / 0.8 V and at ss/ff, a short record of the extracted layout at tt, the two
    loop faults.
    The 4096-cycle extracted record does not fit the CI budget (about 75 min of one core): it is
    `make dsm-pex`, listed in spec/gaps.toml."""
    ci1, x1s = faulted_netlist("dsm_ci1_half", netlist), faulted_netlist("dsm_x1_short", netlist)
    # longest first, so that the pool's two cores finish together
    jobs = [(netlist, Cond("tt", 27.0, v), _n("tt")) for v in sorted(tt_supplies(), reverse=True)]
    jobs += [(pex_netlist, TT, N_PEX_CI), (ci1, TT08, N_CI1), (x1s, TT, N_X1)]
    jobs += [(netlist, Cond(c, 27.0, 0.6), _n(c)) for c in ROWS["sndr"].corners if c != "tt"]

    def one(job):
        nl, c, n = job
        t = bench.trim_search(nl, c)
        return check.cached_loop(nl, c, n, (t.code[1], t.code[2]))

    parallel(one, jobs)
    return {"ci1": ci1, "x1": x1s}


def _n(corner: str) -> int:
    return check.record_length() if corner.startswith("tt") else N_CORNER


@pytest.fixture(scope="module")
def nominal(netlist, primed):
    """The loop rows in their CI form and the comparator MC, measured per corner with that corner's
    record length (the records come from primed's cache)."""
    rows = [ROWS[i] for i in LOOP_IDS] + [ROWS["comp_offset"]]
    got, log = {r.id: {} for r in rows}, {}
    for group in (("tt", "tt_mm"), ("ss",), ("ff",)):
        # no SNDR from a record too short for one (ss/ff in CI: listed in spec/gaps.toml, NaN here)
        sub = [r for r in (ci_form(r, group) for r in rows) if r.corners]
        lg = {}
        g = check.measure(sub, netlist=netlist, n=_n(group[0]), log=lg)
        for rid, vals in g.items():
            got[rid].update(vals)
        for k in ("loops", "trims", "mc"):
            log.setdefault(k, {}).update(lg.get(k, {}))
    return rows, got, log


def _fails(row, got):
    vals = [got[row.id].get(c.label, float("nan")) for c in row.conds()]
    return not row.passes(row.worst(vals))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_loop_rows_meet_spec(nominal, corner):
    """Each figure meets its row, or is listed in spec/gaps.toml and still fails or is not measured
    here (gaps.judge: an unmeasured figure is NaN, a FAIL unless listed)."""
    rows, got, _ = nominal
    bad, seen = [], 0
    for r in rows:
        vals = {c.label: got[r.id].get(c.label, float("nan")) for c in r.conds()
                if c.corner == corner or (corner == "tt" and c.corner == "tt_mm")}
        seen += len(vals)
        bad += gaps.judge(r, vals)
    assert seen >= 3, f"no loop rows at {corner}"
    assert not bad, bad


def test_record_is_long_enough(nominal):
    _, _, log = nominal
    tt = next(r for c, r in log["loops"].items() if c.corner == "tt")
    assert tt.n >= 4096 and tt.bits.size == tt.n


def test_behavioural_agrees(nominal, netlist):
    """2^16-sample behavioural loop with the netlist's caps and the measured inverter gain
    agrees with the transistor-level SNDR at tt within behav.MARGIN_DB."""
    _, got, log = nominal
    c = Cond("tt", 27.0, 0.6)
    gain = min(log["trims"][c].gain_db.values())
    res = behav.compare(netlist, got["sndr"][c.label], gain_db=gain)
    assert res["agree"], res


def test_comparator_mc_reproducible(nominal, netlist):
    """Fixed seed: the Monte Carlo offsets are the same numbers on a re-run."""
    from blocks.dsm import bench
    _, _, log = nominal
    lab, first = next(iter(log["mc"].items()))
    again = bench.comparator_offset(netlist, Cond("tt_mm", 27.0, 0.6), seed=check.SEED, count=check.MC_COUNT)
    assert lab == Cond("tt_mm", 27.0, 0.6).label
    assert np.allclose(again, first)


def test_fault_ci1_halved_fails_check(primed):
    """Ci1 halved: the dsm check fails on the integrator swing row at tt/0.8 V.  CI form: an
    N_CI1-cycle record.  (At 0.6 V the L = 0.7 um integrators swung 145.1 mV in 1024 cycles, inside the
    150 mV row: the fault is caught where the row holds at 0.8 V.)"""
    row = replace(ROWS["int_swing"], corners=("tt",), supplies=(0.8,))
    got = check.measure([row], netlist=primed["ci1"], n=N_CI1)
    val = got[row.id][TT08.label]
    assert np.isfinite(val) and not row.passes(val), got


def test_fault_x1_shorted(primed):
    """Integrator 1's output shorted to its virtual ground: no integration, the DAC no longer reaches
    the loop and the bitstream sticks at one level (1 toggle in 512 cycles; a good loop toggles on
    about half its cycles), so the SNDR row reads -inf dB and fails.  (Its swing no longer catches it:
    x2 saturates at -128.7 mV with the L = 0.7 um integrators, under the 150 mV row.)"""
    row = replace(ROWS["sndr"], corners=("tt",), supplies=(0.6,))
    log = {}
    got = check.measure([row], netlist=primed["x1"], n=N_X1, log=log)
    val = got[row.id][TT.label]
    run = next(iter(log["loops"].values()))
    assert val == float("-inf") and not row.passes(val), got
    assert np.count_nonzero(np.diff(run.bits)) < N_X1 // 8, "shorted integrator still toggles"


def test_pex_short_record_tt(primed):
    """Extracted layout, tt/27 C/0.6 V, N_PEX_CI cycles (CI form): the loop runs (the bitstream
    toggles), power and integrator swing meet their rows."""
    rows = [replace(ROWS[i], corners=("tt",), supplies=(0.6,)) for i in ("power", "int_swing")]
    log = {}
    got = check.measure(rows, source="pex", n=N_PEX_CI, log=log)
    run = next(iter(log["loops"].values()))
    assert np.count_nonzero(np.diff(run.bits)) > N_PEX_CI // 8, "extracted loop does not toggle"
    bad = [p for r in rows for p in gaps.judge(r, {c.label: got[r.id].get(c.label, float("nan"))
                                                    for c in r.conds()}, source="pex")]
    assert not bad, bad


def test_ci_holds_the_supply_range(nominal):
    """CI measures SNDR at tt at both supplies of its row, 0.6 V and the top of the brief's range
    (0.8 V), not only at 0.6 V: `make` can no longer fail there while CI passes.  The supply row's
    0.55 V record is not in CI: spec/gaps.toml lists it at every corner with the target that runs it."""
    _, got, _ = nominal
    assert tt_supplies() == [0.6, 0.8] == sorted(ROWS["sndr"].supplies)
    for v in (0.6, 0.8):
        assert np.isfinite(got["sndr"][Cond("tt", 27.0, v).label]), got["sndr"]
    for c in ROWS["supply"].conds():
        g = gaps.listed("supply", c.label)
        assert g is not None and "make check BLOCK=dsm" in g.make, c.label
