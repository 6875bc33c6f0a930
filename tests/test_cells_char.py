"""Short characterisation (tt / 25 C / 0.6 V, INV X1, NAND2 X1, NOR2 X1, DFF) -> Liberty -> Yosys.

The full grid is `make characterize` (not in CI)."""
import os
import re
import shutil
import subprocess

import pytest

from blocks.cells import characterize
from somni import BUILD

CELLS = ["somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1", "somni_dff_x1"]
COUNTER = characterize.HERE.parent.parent / "tests" / "cases" / "cells_counter4.v"


@pytest.fixture(scope="module")
def lib():
    libs = characterize.characterize(full=False, cells=CELLS, lib_dir=BUILD / "cells" / "lib_test", verbose=False)
    assert len(libs) == 1
    return libs[0]


def _block(text, cell):
    m = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}\n", text, re.S)
    assert m, cell
    return m.group(1)


def _nums(block, key):
    m = re.search(rf"{key} \(delay_tpl\) \{{.*?values \((.*?)\);", block, re.S)
    return [float(x) for x in re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", m.group(1))]


def test_liberty_tables_physical(lib):
    text = lib.read_text()
    inv = _block(text, "somni_inv_x1")
    rise, fall = _nums(inv, "cell_rise"), _nums(inv, "cell_fall")
    assert len(rise) == 9 and all(x > 0 for x in rise + fall)
    # delay grows with load along each slew row (3 x 3 table)
    for row in (rise[0:3], rise[3:6], rise[6:9], fall[0:3], fall[3:6], fall[6:9]):
        assert row[0] < row[1] < row[2], row
    # INV at 0.6 V tt: 10 fF, middle slew between 1 and 20 ns (FO4 in check is 2.9 ns)
    assert 1.0 < rise[4] < 20.0 and 1.0 < fall[4] < 20.0
    cap = float(re.search(r"pin \(A\) \{\s*direction : input;\s*capacitance : ([\d.e-]+)", inv).group(1))
    assert 1e-3 < cap < 0.05    # pF
    dff = _block(text, "somni_dff_x1")
    assert 'clocked_on : "CLK"' in dff and 'clear : "!RN"' in dff
    setup = float(re.search(r"setup_rising;\s*rise_constraint \(scalar\) \{ values \(\"([-\d.e]+)\"", dff).group(1))
    assert -20 < setup < 20


def _constraint(dff, kind, edge):
    m = re.search(rf"{kind}_rising;.*?{edge}_constraint \(scalar\) \{{ values \(\"([-\d.e]+)\"", dff, re.S)
    assert m, (kind, edge)
    return float(m.group(1))


def test_dff_falling_d_constraints(lib):
    """Setup / hold for a falling D (a flop preset by a first clock edge) and a rising D, both in the
    Liberty file: at tt / 25 C / 0.6 V each lies within +-2 clock-to-Q (about 10 ns) and each edge's
    capture window (setup + hold) has a positive width.  Measured: setup 2.49 / 2.49 ns, hold
    -1.25 / -0.83 ns (D rise / D fall; search resolution 0.42 ns)."""
    dff = _block(lib.read_text(), "somni_dff_x1")
    su_r, su_f = _constraint(dff, "setup", "rise"), _constraint(dff, "setup", "fall")
    ho_r, ho_f = _constraint(dff, "hold", "rise"), _constraint(dff, "hold", "fall")
    for v in (su_r, su_f, ho_r, ho_f):
        assert -20 < v < 20, (su_r, su_f, ho_r, ho_f)
    assert su_f + ho_f > 0 and su_r + ho_r > 0, (su_r, su_f, ho_r, ho_f)    # a capture window of positive width


def _yosys():
    y = shutil.which("yosys")
    if not y:
        pytest.fail("yosys not on PATH")
    return y


def test_liberty_loads_in_yosys(lib, tmp_path):
    p = subprocess.run([_yosys(), "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, cwd=tmp_path)
    assert p.returncode == 0, p.stderr


def test_counter_synthesises_onto_cells(lib, tmp_path):
    """A 4-bit counter maps onto the cells only: 4 DFFs, no generic gate left.
    ABC's default &nf script fails on a library without a buffer cell ('status B'); the classic
    mapper script is used ('abc -liberty ... -script +strash;map;topo')."""
    script = (f"read_liberty -lib {lib}; read_verilog {COUNTER}; synth -top counter4; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib} -script +strash;map;topo; opt_clean; "
              f"stat; write_verilog -noattr {tmp_path / 'counter4_syn.v'}")
    p = subprocess.run([_yosys(), "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, cwd=tmp_path)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    net = (tmp_path / "counter4_syn.v").read_text()
    cells = re.findall(r"^[ \t]*([A-Za-z_]\w*)[ \t]+\S+[ \t]*\([ \t]*$", net, re.M)
    used = [c for c in cells if c not in ("module",)]
    assert used.count("somni_dff_x1") == 4, used
    assert all(c.startswith("somni_") for c in used), used
    assert len(used) >= 8


def test_grid_edges_measure():
    """Two grid conditions that the full run first failed on: INV X1 at 0.45 V (tt / 25 C), whose
    slow-ramp rising delay is negative (the pMOS-strong trip point is above mid-rail: Y crosses
    VDD/2 before A does), and the DFF at 1.0 V, whose setup search judged Q rising against the
    rise/fall mean (rise is >10 % slower there)."""
    from blocks.cells import netlists
    from somni.sim import Cond
    a = characterize.comb_arc("somni_inv_x1", "A", Cond("tt", 25.0, 0.45), netlists.text("somni_inv_x1"))
    assert a.tplh[2, 0] < 0 < a.tplh[0, 0] and a.trise.min() > 0 and a.tfall.min() > 0
    assert a.tplh[2, 0] > -max(a.slews) / (characterize.HI - characterize.LO)
    r = characterize.char_cell("somni_dff_x1", Cond("tt", 25.0, 1.0))["dff"]
    assert 0 < r.setup_r < 3 * float(r.tcq_r[1, 1]), (r.setup_r, r.tcq_r[1, 1])


def test_dff_clkq_table_negative_at_slow_clock(monkeypatch):
    """ss / 25 C / 1.8 V: with the slowest clock ramp (11.1 ns) Q falls before CLK crosses VDD/2
    (the flop's clock trip point is below mid-rail), a negative clock-to-Q.  The grid's DFF table
    once rejected any delay <= 0 and grew its window 10x three times to a 15 us deck that timed
    out; now it measures in its first window (one ngspice run, about 7 s)."""
    from blocks.cells import netlists
    from somni.sim import Cond
    calls = []
    real = characterize.run
    monkeypatch.setattr(characterize, "run", lambda *a, **k: calls.append(a[0]) or real(*a, **k))
    slews, loads, tcr, tcf, tr, tf, e = characterize.dff_clkq_table("somni_dff_x1", Cond("ss", 25.0, 1.8),
                                                                    netlists.text("somni_dff_x1"))
    assert len(calls) == 1, calls
    ramp = max(slews) / (characterize.HI - characterize.LO)
    assert tcf[2, 0] < 0 and min(tcr.min(), tcf.min()) > -ramp, (tcr, tcf)
    # middle slew and load: the spec-bench figures (check.clkq 1.36 / 0.64 ns into 4 INV X1)
    assert 0.3e-9 < tcr[1, 1] < 3e-9 and 0.2e-9 < tcf[1, 1] < 2e-9, (tcr[1, 1], tcf[1, 1])
    assert tr.min() > 0 and tf.min() > 0


def test_sides_are_every_sensitising_state():
    """AOI22's A1 passes to Y at three side states, OAI21's B at three, NAND2's A at one."""
    assert characterize.sensitise("aoi22", "A1") == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1},
                                                      {"A2": 1, "B1": 1, "B2": 0}]
    assert len(characterize.sensitise("oai21", "B")) == 3 and characterize.sensitise("nand2", "A") == [{"B": 1}]


def test_worst_arc_takes_the_largest_entry_in_either_order():
    """characterize.worst on two side states' unequal tables, both orders: each entry the larger,
    never the smaller (an arc without `when` is never optimistic)."""
    import numpy as np
    one = lambda *v: np.array(v, dtype=float).reshape(1, 2)
    a = characterize.Arc("A1", [1e-9], [1e-15, 2e-15], one(2, 1), one(1, 3), one(5, 5), one(0.5, 2),
                         one(1, 1), one(3, 0), 2e-15, ({"B1": 0},))
    b = characterize.Arc("A1", [1e-9], [1e-15, 2e-15], one(1, 2), one(4, 2), one(6, 4), one(0.4, 1),
                         one(2, 0), one(1, 1), 1e-15, ({"B1": 1},))
    for arcs in ([a, b], [b, a]):
        w = characterize.worst(arcs)
        for n in ("tplh", "tphl", "trise", "tfall", "e_rise", "e_fall"):
            assert (getattr(w, n) == np.maximum(getattr(a, n), getattr(b, n))).all(), n
        assert w.cin == 2e-15 and {s["B1"] for s in w.sides} == {0, 1}
    c = characterize.Arc("A2", [1e-9], [1e-15, 2e-15], *([one(1, 1)] * 6), 1e-15)
    with pytest.raises(ValueError):
        characterize.worst([a, c])
