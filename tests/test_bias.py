"""Bias generator of the integrators (blocks/bias): schematic, every row at every condition in CI (one
deck per corner, 30-sample Monte Carlo), the bounds the rows hold, the start-up gate and its fault."""
from dataclasses import replace

import numpy as np
import pytest

from blocks.bias import bench, check, design, schematic
from blocks.dsm import design as dsm_design
from somni import BUILD, gaps, spec
from somni.sim import Cond
from tests.faults import faulted_netlist

ROWS = [r for r in spec.load() if r.block == "bias"]
COLD = Cond("ss", 0.0, 0.55)


@pytest.fixture(scope="module")
def netlist():
    return schematic.netlist()


@pytest.fixture(scope="module")
def measured(netlist):
    log = {}
    got = check.measure(ROWS, netlist=netlist, log=log)
    return got, log


def test_schematic_matches_generator():
    for name, text in schematic.texts().items():
        assert (schematic.XDIR / name).read_text() == text, f"blocks/bias/xschem/{name} is stale: " \
                                                               "run python -m blocks.bias.schematic"


def test_netlist_devices_only(netlist):
    """Kit devices only (no ideal element), L >= 0.35 um, the pins in design order."""
    lines = [ln for ln in netlist.read_text().splitlines() if ln and ln[0] not in "*.+"]
    assert lines and all(ln[0].upper() == "X" for ln in lines), lines
    import re
    models = re.findall(r"sky130_fd_pr__(\w+)(?: L=(\S+))?", netlist.read_text())
    assert {m for m, _ in models} <= {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"}
    assert all(float(l) >= 0.35 for m, l in models if l)
    assert schematic.netlist().read_text().splitlines()[1].split()[2:] == [p for p, _ in design.PINS]


@pytest.mark.parametrize("rid", [r.id for r in ROWS])
def test_rows_meet_spec_at_every_condition(measured, rid):
    """Every condition of the row (5 corners x 0/27/120 C x 0.55/0.6/0.8 V; the Monte Carlo at tt_mm)
    meets it, or is listed in spec/gaps.toml."""
    got, _ = measured
    r = next(x for x in ROWS if x.id == rid)
    vals = {c.label: got[rid].get(c.label, float("nan")) for c in r.conds()}
    assert len(vals) == len(r.conds()) and not gaps.judge(r, vals), gaps.judge(r, vals)


def test_monte_carlo_is_30_fixed_seed_samples(measured, netlist):
    _, log = measured
    (lab, first), = log["mc"].items()
    assert lab == "tt_mm/27C/0.60V" and first.size == check.MC_COUNT == 30
    assert np.unique(first).size == first.size, "mismatch draws give one value: no variation"


def test_bounds_hold_the_table():
    """The table's bias_iout limits lie inside the bounds design.bounds gives for the measured inputs the
    hand analysis prints (docs/hand_analysis.md section 6); the bounds move the right way."""
    caps = dsm_design.design().as_dict()
    b = design.bounds(59.62, 1.204e-12, caps)
    lo, hi = spec.row("bias_iout").limit
    assert b["unit_min"] * 1e9 <= lo < 1.05 * b["unit_min"] * 1e9
    assert 0.95 * b["unit_max"] * 1e9 < hi <= b["unit_max"] * 1e9
    assert spec.row("bias_iout_mc").limit == spec.row("bias_iout").limit
    more_c = design.bounds(59.62, 2 * 1.204e-12, caps)
    less_gm = design.bounds(30.0, 1.204e-12, caps)
    assert more_c["i_int1_min"] > b["i_int1_min"] and less_gm["i_int1_min"] > b["i_int1_min"]
    assert design.bounds(59.62, 1.204e-12, caps, vdd_top=0.55)["i_int_max"] > b["i_int_max"]


def test_startup_time_on_synthetic_waveforms():
    """Pure: settled at once -> 0; settles at 20 periods -> 20 T; a ripple inside each period is averaged
    out; a final current below the floor (stuck) -> inf; NaN -> inf."""
    T = bench.T
    t = np.arange(0, 100 * T, T / 50)
    ripple = 0.3 * np.sin(2 * np.pi * t / T)
    assert bench.startup_time(t, 1.0 + ripple, 1.0, 0.5) == 0.0
    i = np.where(t < 20 * T, 3.0, 1.0) + ripple
    assert bench.startup_time(t, i, 1.0, 0.5) == pytest.approx(20 * T)
    assert bench.startup_time(t, i * 0.01, 0.01, 0.5) == float("inf")
    assert bench.startup_time(t, i, float("nan"), 0.5) == float("inf")


def test_fault_no_startup_stuck(netlist):
    """Planted fault bias_no_startup (CSU removed): at ss/0 C/0.55 V the loop stays at zero current from
    the supply ramp, so bias_startup reads inf and bias_iout falls below its range; the good netlist's
    figures there pass (test_rows_meet_spec_at_every_condition)."""
    bad = faulted_netlist("bias_no_startup", netlist)
    got = bench.sweep(bad, COLD.corner, [COLD.temp], [COLD.vdd], run_tag="_fault")[COLD]
    lo = spec.row("bias_iout").limit[0] * 1e-9
    t = bench.startup_time(got["t"], got["i"], got["iout"], lo)
    assert t == float("inf") and not spec.row("bias_startup").passes(t * 1e6)
    assert not spec.row("bias_iout").passes(got["iout"] * 1e9)


@pytest.mark.parametrize("rid", ["bias_iout", "bias_startup", "bias_power"])
def test_one_bad_condition_fails_the_row(measured, rid):
    """A row judged over 45 conditions: one planted figure one part in 1e6 past each side of its limit
    fails it while the other 44 pass; the same figure at the limit passes."""
    got, _ = measured
    r = spec.row(rid)
    vals = dict(got[rid])
    lab = sorted(vals)[7]
    edges = [(r.limit[0], 1 - 1e-6), (r.limit[1], 1 + 1e-6)] if r.kind == "range" else [(r.limit, 1 + 1e-6)]
    for edge, past in edges:
        v = dict(vals, **{lab: edge * past})
        assert not r.passes(r.worst(list(v.values())))
        assert r.passes(r.worst([x for k, x in v.items() if k != lab]))
        assert r.passes(r.worst(list(dict(vals, **{lab: edge}).values())))


def test_own_power_against_the_branch_currents(measured):
    """Independent of the supply-current bookkeeping: the block's own current is its two mirror branches
    (MP1, MP2), each a copy of the unit output, so at 27 C VDD x own current lies between 1.5 and 2.5 x
    VDD x iout (a forgotten output subtraction reads 3x, a lost branch 1x)."""
    got, log = measured
    seen = 0
    for c, m in log["sweep"].items():
        if c.temp != 27.0:
            continue
        ratio = got["bias_power"][c.label] / (c.vdd * m["iout"] * 1e6)
        assert 1.5 < ratio < 2.5, (c.label, ratio)
        seen += 1
    assert seen == 15


def test_output_current_agrees_with_the_switched_capacitor_law(measured):
    """Independent of the output mirror: the loop's current is what CR carries from node x, V(x) fs CR.
    At 27 C (every corner and supply) the mirrored output agrees within 10 %; a factor of 2, a wrong
    sign or a wrong clock would not.  Hot, the pfet_01v8_lvt mirror's current at small VSG adds to the
    copy (README), so 0 and 120 C are not compared."""
    _, log = measured
    seen = 0
    for c, m in log["sweep"].items():
        if c.temp != 27.0:
            continue
        law = design.unit_current(m["vx"])
        assert m["iout"] == pytest.approx(law, rel=0.10), (c.label, m["iout"], law)
        seen += 1
    assert seen == 15


def test_garbled_netlist_is_a_failed_check(tmp_path):
    """A netlist without the bias subcircuit: the check raises (one line naming the deck), never a figure."""
    from somni.errors import SimError
    bad = tmp_path / "bias.spice"
    bad.write_text("* garbled: no .subckt bias here\n")
    row = replace(spec.row("bias_iout"), corners=("tt",), temps=(27.0,), supplies=(0.6,))
    with pytest.raises(SimError, match="deck.spice"):
        check.measure([row], netlist=bad)


# The start-up time cross-checked by a deck written apart from blocks/bias/bench.py: its own supply ramp and
# phase sources (gap 2 % of the period, 10 ns edges), its own settled value (the last 20 periods), and a
# sliding one-period mean instead of bench.startup_time's period bins.  The two definitions differ by at
# most about one period at the end of the band, so agreement within 1.5 periods + 10 % holds; a factor of
# 2, a window read from the wrong end or a stuck loop read as settled does not.
START_CONDS = (Cond("ss", 0.0, 0.55), Cond("ff", 120.0, 0.8))     # the row's slowest and a fast one


def _own_startup(netlist, c: Cond, out) -> float:
    import subprocess
    from somni import budget
    from somni.corners import SECTIONS, model_lib
    from somni.sim import write_spiceinit
    per = 1 / design.FS                                           # the modulator's clock
    gap, edge, stop, ramp = 0.02 * per, 10e-9, 100 * per, bench.RAMP    # the row's 20 us ramp
    high = per / 2 - 2 * gap - edge
    deck = f"""* start-up cross-check, {c.label}
.lib {model_lib()} {SECTIONS[c.corner]}
.include {netlist}
.temp {c.temp:g}
VS s 0 PWL(0 0 {ramp:g} {c.vdd:g})
VA a 0 PULSE(0 {2 * c.vdd:g} {gap:g} {edge:g} {edge:g} {high:g} {per:g})
VB b 0 PULSE(0 {2 * c.vdd:g} {per / 2 + gap:g} {edge:g} {edge:g} {high:g} {per:g})
VO o 0 {c.vdd / 2:g}
X1 a b p n o s 0 bias
.control
tran 20n {stop:g} 0 100n uic
linearize i(VO)
wrdata own.txt i(VO)
.endc
.end
"""
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.spice").write_text(deck)
    write_spiceinit(out)
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=out, capture_output=True, text=True)
    budget.add("ngspice runs", 1)
    assert p.returncode == 0 and (out / "own.txt").exists(), p.stdout[-1500:] + p.stderr[-1500:]
    t, i = np.loadtxt(out / "own.txt", usecols=(0, 1), unpack=True)
    dt = t[1] - t[0]
    n = int(round(per / dt))
    mean = np.convolve(i, np.ones(n) / n, mode="valid")         # mean over the period ending at t[n-1:]
    final = i[t >= stop - 20 * per].mean()
    out_of_band = np.nonzero(np.abs(mean - final) > bench.SETTLE_TOL * abs(final))[0]   # the row's 5 % band
    return float(t[n - 1 + out_of_band[-1]]) if out_of_band.size else 0.0


@pytest.mark.parametrize("c", START_CONDS, ids=lambda c: c.label)
def test_startup_time_against_an_own_deck(measured, netlist, c):
    got, _ = measured
    ours = got["bias_startup"][c.label] * 1e-6
    own = _own_startup(netlist, c, BUILD / "tests" / "bias_startup" / c.label.replace("/", "_"))
    print(f"bias start-up {c.label}: check {ours * 1e6:.2f} us, own deck {own * 1e6:.2f} us")
    assert abs(ours - own) <= 1.5 * bench.T + 0.10 * own, (c.label, ours, own)


def _datasheet_currents() -> dict:
    import re
    from somni import ROOT
    line = next(l for l in (ROOT / "docs" / "datasheets" / "bias.md").read_text().splitlines()
                if l.startswith("| Unit output current (pin iout"))
    return {k: float(v) for k, v in re.findall(r"(\w+/-?\d+C/[\d.]+V): ([\d.]+)", line)}


@pytest.mark.parametrize("order", [0, 1])
def test_gm_relative_in_both_orders(order):
    """design.gm_relative (pure): I/I_ref times T_ref/T; the hottest, largest current is the largest gm
    and the cold, small one the least, whichever order the conditions come in."""
    from blocks.bias import design as bd
    cur = {"tt/27C/0.60V": 10.0, "ss/0C/0.55V": 8.0, "fs/120C/0.80V": 40.0}
    items = list(cur.items())
    g = bd.gm_relative(dict(items if order == 0 else items[::-1]))
    assert g["tt/27C/0.60V"] == pytest.approx(1.0)
    assert g["fs/120C/0.80V"] == pytest.approx(4.0 * 300.15 / 393.15)
    assert g["ss/0C/0.55V"] == pytest.approx(0.8 * 300.15 / 273.15)
    assert max(g, key=g.get) == "fs/120C/0.80V" and min(g, key=g.get) == "ss/0C/0.55V"
    with pytest.raises(ValueError, match="not 'corner"):
        bd.gm_relative({"tt/27C/0.60V": 1.0, "tt/warm": 1.0})


def test_readme_gm_span_is_the_datasheets():
    """blocks/bias/README.md's gm span (lowest, highest, ratio; at 27 C; per corner) is design.gm_relative on
    the published datasheet's unit currents, to the digits it prints."""
    import re
    from blocks.bias import design as bd
    from somni import ROOT
    g = bd.gm_relative(_datasheet_currents())
    assert len(g) == 45
    text = re.sub(r"\s+", " ", (ROOT / "blocks" / "bias" / "README.md").read_text())
    lo, hi = min(g, key=g.get), max(g, key=g.get)
    assert f"{g[lo]:.3f} ({lo}) to {g[hi]:.3f} ({hi}), a {g[hi] / g[lo]:.2f}x span" in text
    w = {k: v for k, v in g.items() if "/27C/" in k}
    lo27, hi27 = min(w, key=w.get), max(w, key=w.get)
    assert f"at 27 C alone {w[lo27]:.3f} ({lo27}) to {w[hi27]:.3f} ({hi27})" in text
    for c in ("tt", "ss", "ff", "sf", "fs"):
        v = [x for k, x in g.items() if k.startswith(c + "/")]
        assert f"{c} {min(v):.3f} .. {max(v):.3f}" in text, c
    assert f"spans {g[hi] / g[lo]:.1f}x over corner x temperature x supply" in text
