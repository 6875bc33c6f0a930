"""Transistor-level modulator: schematics, netlist, trim benches, planted P/N skew (fast)."""
from dataclasses import replace

import pytest

from blocks.dsm import behav, check, circuit, design, model
from somni import gaps, spec
from somni.errors import SomniError
from tests.faults import faulted_netlist

ROWS = {r.id: r for r in spec.load() if r.block == "dsm"}


@pytest.fixture(scope="module")
def netlist():
    return circuit.netlist()


def test_schematics_match_generator():
    """The committed xschem files are what the sizing code writes (no hand edits drift)."""
    for name, text in circuit.texts().items():
        assert (circuit.XDIR / name).read_text() == text, f"blocks/dsm/xschem/{name} is stale: " \
                                                          "run python -m blocks.dsm.circuit"


def test_netlist_devices_only(netlist):
    """Only kit devices and subcircuits inside the block: no ideal element, L >= 0.35 um."""
    text = netlist.read_text()
    body = [l for l in text.splitlines() if l and l[0] not in "*.+"]
    assert body
    for l in body:
        head = l.split()[0][0].upper()
        assert head == "X", f"non-subcircuit element in the block netlist: {l}"
    import re
    for l in re.findall(r"sky130_fd_pr__(\w+) L=(\S+)", text):
        assert l[0] in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8")
        assert float(l[1]) >= 0.35


def test_cells_from_cell_set(netlist):
    """Comparator latch, clock generator and DAC drivers instance the cell set's symbols."""
    text = netlist.read_text()
    for c in circuit.CELLS.values():
        assert f".subckt {c} " in text
    assert circuit.cells_present(), "blocks/cells/xschem is missing: the netlist would use stand-ins, not the cell set"
    assert "standin" not in text


def test_caps_read_back(netlist):
    """read_caps on the xschem netlist gives the designed caps (MiM units) within 0.5 %."""
    got = behav.caps_from_netlist(netlist)
    want = design.design()
    for k in behav.CAP_NAMES:
        assert getattr(got, k) == pytest.approx(getattr(want, k), rel=5e-3), k


def test_balance_ratio_rederived():
    """R0 (mid-code Wp/Wn of the integrator inverters) re-derived from the kit models."""
    assert circuit.balance_ratio() == pytest.approx(circuit.R0, rel=0.05)


def test_pex_source_missing_netlist_is_one_line_error(monkeypatch, tmp_path):
    monkeypatch.setattr(check, "PEX_NETLIST", tmp_path / "absent.spice")
    with pytest.raises(SomniError, match="no extracted netlist at .*absent.spice: run make pex BLOCK=dsm"):
        check.measure([ROWS["int_trip"]], source="pex")


@pytest.fixture(scope="module")
def trim_rows():
    """int_trip and int_gain at every condition (one DC deck per corner); int_trip_mc at 27 C (its 0 and
    120 C Monte Carlo is make check's: spec/gaps.toml)."""
    return [ROWS["int_trip"], ROWS["int_gain"], replace(ROWS["int_trip_mc"], temps=(27.0,))]


def test_trim_and_gain_meet_spec(netlist, trim_rows):
    got = check.measure(trim_rows, netlist=netlist)
    bad = [p for r in trim_rows for p in gaps.judge(r, {c.label: got[r.id].get(c.label, float("nan"))
                                                          for c in r.conds()})]
    assert not bad, bad


def test_fault_pn_skew_fails_trip(netlist, trim_rows):
    """One integrator inverter's P/N ratio skewed past the trim range: int_trip fails at every corner
    (the mismatch Monte Carlo of int_trip_mc caught it too, 33.6 mV; it runs on the good netlist in
    test_trim_and_gain_meet_spec and is left out here for the CI budget)."""
    bad = faulted_netlist("dsm_pn_skew", netlist)
    rows = [ROWS["int_trip"]]
    got = check.measure(rows, netlist=bad)
    for row in rows:
        vals = [got[row.id][c.label] for c in row.conds()]
        assert not row.passes(row.worst(vals)), (row.id, vals)


@pytest.mark.parametrize("order", [0, 1])
def test_trim_from_takes_the_code_nearest_mid_rail_in_both_orders(order):
    """bench.trim_from (pure, synthetic trips): the code nearest VDD/2 wins whichever side of mid-rail it
    lies and whatever the code order; its error and its own gain (not the largest) are reported."""
    from blocks.dsm import bench
    from somni.sim import Cond

    c = Cond("tt", 27.0, 0.6)
    trips = [0.262, 0.271, 0.2985, 0.309, 0.318, 0.327, 0.336, 0.345]     # 0.2985: 1.5 mV below mid-rail
    gains = [40.0, 50.0, 31.0, 60.0, 70.0, 80.0, 90.0, 100.0]            # linear gains; the best code's is 31
    if order:
        trips, gains = trips[::-1], gains[::-1]
    t = bench.trim_from(c, {1: trips, 2: [x + 0.0025 for x in trips]}, {1: gains, 2: gains})
    best = 5 if order else 2
    assert t.code == {1: best, 2: best}
    assert t.trip_err_mv[1] == pytest.approx(1.5) and t.trip_err_mv[2] == pytest.approx(1.0)
    assert t.gain_db[1] == pytest.approx(20 * __import__("math").log10(31.0))


def test_trim_bench_against_an_own_fine_sweep(netlist):
    """The trim bench (each inverter tied out-to-in: op for the trip, one AC point for the gain) against a
    deck written here: integrator 2 alone at its picked code, its input swept 4 mV either side of the
    bench's trip in 20 uV steps; the crossing out = in and the slope there.  At tt/120C/0.55V, where the
    slope's peak lies about 2 mV from the trip and 0.85 dB above the slope at the trip."""
    import numpy as np

    from blocks.dsm import bench
    from somni.sim import Cond, run

    c = Cond("tt", 120.0, 0.55)
    t = bench.trim_search(netlist, c)
    k, trip = t.code[2], t.trips[2][t.code[2]]
    lines = ["Vdd vdd 0 {vdd}", "Vin in 0 0", *(f"Vb{j} b{j} 0 {'{vdd}' if k >> j & 1 else 0}" for j in range(3)),
             "xI in o b0 b1 b2 vdd 0 dsm_int2inv"]
    r = run("trim_fine", "\n".join(lines), f"dc Vin {trip - 4e-3:.6f} {trip + 4e-3:.6f} 2e-5\nwrdata fine.txt v(o)",
            c, block="dsm", includes=[netlist])
    tab = r.table("fine.txt")
    vin, vo = tab["v-sweep"], tab["v(o)"]
    d = vo - vin
    j = int(np.where(np.diff(np.sign(d)) != 0)[0][0])
    own_trip = vin[j] - d[j] * (vin[j + 1] - vin[j]) / (d[j + 1] - d[j])
    slope = np.abs(np.gradient(vo, vin))
    own_gain = 20 * np.log10(np.interp(own_trip, vin, slope))
    assert abs(own_trip - trip) < 50e-6, (own_trip, trip)
    assert abs(own_gain - t.gain_db[2]) < 0.1, (own_gain, t.gain_db[2])
    assert 20 * np.log10(slope.max()) - own_gain > 0.3      # the peak is not the gain at the trip
