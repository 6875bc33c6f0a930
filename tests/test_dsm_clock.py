"""Break before make on the modulator's switch phases (circuit.NONOVL_FROM, issue 23): the pure
overlap finder on synthetic edges, the block at the supply extremes, and the planted fault (the
non-overlap feedback from the unboosted d1 / p2) that overlapped at tt/0.8 V."""
import numpy as np
import pytest

from blocks.dsm import bench, circuit, diag
from somni.sim import Cond, parallel
from tests.faults import faulted_netlist

N_CYC = 5          # cycles of the edge transient; the first SETTLE are the supply ramp and reset
SETTLE = 3
STEP = 4e-9


def _synthetic(shift_ns: float = 0.0, vdd: float = 0.8):
    """One p1 -> p2 -> p1 sequence in the right order (times in ns); ``shift_ns`` moves p2b's fall
    earlier.  Boosted phases swing to 2 VDD."""
    t = np.linspace(0, 200e-9, 2001)
    win = lambda a, b: ((t >= a * 1e-9) & (t < b * 1e-9)).astype(float)
    p1 = 1 - win(10, 150)                          # p1 ends at 10 ns, starts again at 150 ns
    w = {"time": t, "p1": vdd * p1, "p1b": vdd * (1 - p1),
         "p1h": 2 * vdd * (1 - win(20, 160)), "d1h": 2 * vdd * (1 - win(30, 170)),
         "p2b": vdd * (1 - win(40 - shift_ns, 120)), "p2h": 2 * vdd * win(50, 130),
         "eh": vdd * win(60, 135), "el": 0 * t}
    w["p2"] = vdd - w["p2b"]
    return w


def test_overlap_finder_clean_and_planted():
    assert diag.phase_overlaps(_synthetic(), 0.8) == []
    bad = diag.phase_overlaps(_synthetic(shift_ns=15), 0.8)        # p2b falls at 25 ns, d1h at 30 ns
    assert len(bad) == 1 and "p2b on while d1h on" in bad[0], bad


def test_overlap_finder_just_past_each_side():
    """p2b falling 0.1 ns before d1h is down is an overlap; 0.1 ns after it is not."""
    assert diag.phase_overlaps(_synthetic(shift_ns=9.9), 0.8) == []
    bad = diag.phase_overlaps(_synthetic(shift_ns=10.1), 0.8)
    assert len(bad) == 1 and "p2b on while d1h on" in bad[0], bad


@pytest.fixture(scope="module")
def netlist():
    return circuit.netlist()


CONDS = [Cond("tt", 27.0, 0.8), Cond("ff", 27.0, 0.8), Cond("ss", 27.0, 0.55)]


def _overlaps(nl, c):
    """Mid-code trims: the clock path does not see the integrators' codes."""
    w = bench.clock_edges(nl, c, n=N_CYC, codes=(3, 3), step=STEP, tag=nl.stem)
    return diag.phase_overlaps(w, c.vdd, t_from=SETTLE * bench.T)


def test_block_breaks_before_make(netlist):
    """At the fastest (ff/0.8 V), typical 0.8 V and slowest (ss/0.55 V) conditions no switch phase
    turns on while a phase of the other half-cycle is still on."""
    got = dict(zip(CONDS, parallel(lambda c: _overlaps(netlist, c), CONDS)))
    assert all(v == [] for v in got.values()), {c.label: v[:4] for c, v in got.items() if v}


def test_fault_unboosted_nonoverlap_overlaps(netlist):
    """The planted fault tests/faults/dsm_nonovl_unboosted (feedback from d1 and p2) overlaps at tt/0.8 V: the vx
    switches and the DAC turn on while the input switch's boosted gate d1h is still up."""
    bad = _overlaps(faulted_netlist("dsm_nonovl_unboosted", netlist), Cond("tt", 27.0, 0.8))
    assert any("p2b on while d1h on" in b for b in bad), bad
    assert any("p1b on while p2h on" in b for b in bad), bad
