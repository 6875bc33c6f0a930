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
