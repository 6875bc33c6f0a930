"""Behavioural DSM loop (blocks.dsm.model) and its design code (blocks.dsm.design)."""
import math
from pathlib import Path

import numpy as np
import pytest

from blocks.dsm import model as m
from blocks.dsm import design as d

CASES = Path(__file__).parent / "cases"
NOISELESS_30DB = m.Nonideal(a0=d.DESIGN_NI.a0, vknee=d.DESIGN_NI.vknee, vclip=d.DESIGN_NI.vclip)


@pytest.fixture(scope="module")
def nominal():
    return d.check(d.design())


def test_ideal_loop_reaches_second_order_sqnr():
    """Ideal 1-bit loop, -6 dBFS, OSR 128.  Reference: linear model with
    delta = 2*FS, sigma_e^2 = delta^2/12, NTF (1-z^-1)^2:
    SQNR = Ps / (sigma_e^2 pi^4 / (5 OSR^5)) = 88.2 dB at -6 dBFS.  A 1-bit
    loop falls a few dB short of that (its effective quantiser gain is not 1);
    accept [ref - 6, ref + 2]."""
    ps = (10 ** (-6 / 20)) ** 2 / 2
    ref = 10 * math.log10(ps / ((1 / 3) * math.pi ** 4 / (5 * 128 ** 5)))
    assert abs(ref - 88.2) < 0.1
    e = d.evaluate(d.design(), -6, m.IDEAL)
    assert ref - 6 < e.sndr_db < ref + 2, (e.sndr_db, ref)
    # structure independence: Boser-Wooley CIFB reaches the same band
    e2 = d.evaluate(m.boser_wooley_caps(), -6, m.IDEAL, structure="cifb")
    assert ref - 6 < e2.sndr_db < ref + 2
    # ... but its integrators swing ~4x more than the CIFF loop's
    assert max(e2.swing1_V, e2.swing2_V) > 2.5 * max(e.swing1_V, e.swing2_V)


def test_design_meets_sndr_and_swing(nominal):
    assert nominal["sndr_db"] > 70.0, nominal
    assert max(nominal["swing1_V"], nominal["swing2_V"]) <= d.SWING_MAX
    assert nominal["pass"]


def test_planted_fault_ci1_halved_fails(nominal):
    bad = d.check(d.design().scaled(ci1=0.5))
    assert not bad["pass"]
    assert not bad["swing_ok"]                       # x1 swing doubles past the bound
    assert bad["sndr_db"] < nominal["sndr_db"] - 3   # and SNDR drops measurably


def test_low_integrator_gain_reduces_sndr():
    c = d.design()
    hi = d.evaluate(c, -6, m.Nonideal(a0=1e4))
    lo = d.evaluate(c, -6, m.Nonideal(a0=10 ** (14 / 20)))   # 14 dB inverter
    assert lo.sndr_db < hi.sndr_db - 10, (lo.sndr_db, hi.sndr_db)


def test_ktc_noise_floor_scales_with_capacitance():
    ni = m.Nonideal(thermal=True)
    snr = []
    for cs in (10e-15, 40e-15):
        caps = m.ciff_caps(d.A1, d.A2, d.G, cs1=cs, cs2=cs / 5, cf0=20e-15)
        e = d.evaluate(caps, -6, ni)
        # thermal-limited: agrees with the 2kT/(Cs*OSR) hand formula
        assert abs(e.snr_db - d.thermal_snr_db(cs, noise_factor=1.0)) < 1.5
        snr.append(e.snr_db)
    assert abs((snr[1] - snr[0]) - 6.02) < 1.0, snr


def test_sampling_cap_formula():
    r = d.sampling_cap(70, 128, 0.3, 300.0, -6, thermal_fraction=0.5, margin_db=3, noise_factor=2)
    a = 0.3 * 10 ** (-6 / 20)
    pth = 0.5 * (a * a / 2) / 10 ** 7.3
    assert math.isclose(r["cs_single_ended_F"], 2 * m.K_B * 300 * 2 / (128 * pth), rel_tol=1e-9)
    assert math.isclose(r["cs_diff_per_side_F"], r["cs_single_ended_F"] / 2, rel_tol=1e-9)
    assert 0.4e-12 < r["cs_single_ended_F"] < 0.5e-12
    # the chosen Cs1 covers the requirement, also at 125 C within 25 %
    assert d.design().cs1 >= r["cs_single_ended_F"]
    assert d.sampling_cap(T=398.15)["cs_single_ended_F"] < 1.25 * d.design().cs1


def test_comparator_offset_and_hysteresis():
    c = d.design()
    base = d.evaluate(c, -6, NOISELESS_30DB).sndr_db
    off = d.evaluate(c, -6, m.Nonideal(a0=d.DESIGN_NI.a0, vknee=0.2, vclip=0.25, comp_offset=0.02)).sndr_db
    hys = d.evaluate(c, -6, m.Nonideal(a0=d.DESIGN_NI.a0, vknee=0.2, vclip=0.25, comp_hyst=0.05)).sndr_db
    assert off > base - 3            # offset is second-order shaped
    assert hys < base - 10           # 50 mV hysteresis is not


def test_cap_ratio_errors_small_effect():
    c = d.design()
    rng = np.random.default_rng(7)
    base = d.evaluate(c, -6, NOISELESS_30DB).sndr_db
    for _ in range(3):
        e = d.evaluate(m.perturb_caps(c, 0.005, rng), -6, NOISELESS_30DB)
        assert e.sndr_db > base - 4
        assert max(e.swing1_V, e.swing2_V) < d.SWING_MAX


def test_choose_coefficients_small_grid():
    r = d.choose_coefficients(a1_grid=(0.2, 0.4), a2_grid=(0.5,), g_grid=(1.0,), n=2 ** 14)
    rows = {row["a1"]: row for row in r["rows"]}
    assert rows[0.4]["x1_m6"] > r["swing_limit_used"] and not rows[0.4]["ok"]
    assert r["best"]["a1"] == d.A1 and r["best"]["a2"] == d.A2


def test_dynamic_range_and_plot(tmp_path):
    png = tmp_path / "dr.png"
    r = d.dynamic_range(amps_dbfs=[-60, -20, -6, -3], plot=str(png))
    assert png.stat().st_size > 1000
    assert r["peak_sndr_db"] > 70
    assert r["max_swing_V"] <= d.SWING_MAX
    s = [row["sndr_db"] for row in r["rows"]]
    assert s[0] < s[1] < s[2]                      # SNDR grows with amplitude


def test_read_caps_netlist():
    f = CASES / "dsm_caps.spice"
    allc = m.read_caps(f)
    ca, dw = 2.0e-15, 0.15
    assert math.isclose(allc["cs1"], ca * (15.66 + dw) ** 2, rel_tol=1e-9)
    assert math.isclose(allc["ci1"], 4 * ca * (17.5 + dw) ** 2, rel_tol=1e-9)      # m=4
    assert math.isclose(allc["cs2"], ca * (6.92 + dw) ** 2, rel_tol=1e-9)          # continuation line
    assert math.isclose(allc["cf0"], 20e-15) and math.isclose(allc["cf1"], 0.2e-12)
    assert math.isclose(allc["cf2"], 200e-15) and math.isclose(allc["cpar"], 15e-15)
    rescap = m.read_caps(f, ["Cs1"], model="rescap")["Cs1"]
    assert math.isclose(rescap, 2.0e-15 * 15.66 ** 2 + 2 * 0.19e-15 * 2 * 15.66, rel_tol=1e-9)
    with pytest.raises(KeyError):
        m.read_caps(f, ["Cmissing"])
    caps = m.caps_from_netlist(f, {"cs1": "cs1", "ci1": "ci1", "cs2": "cs2", "ci2": "ci2",
                                   "cf0": "cf0", "cf1": "cf1", "cf2": "cf2"})
    assert abs(caps.cs1 / caps.ci1 - d.A1) < 0.01
    assert d.check(caps)["pass"]                      # netlist caps drive the loop


def test_sndr_needs_a_long_enough_record():
    """blocks/dsm/check.sndr_of refuses a record one cycle short of bench.SPECTRUM_MIN_N and reads one at it
    (synthetic bitstream: no simulation)."""
    from blocks.dsm import bench, check
    from somni.errors import SomniError
    from somni.sim import Cond

    def record(n):
        f, j, a = bench.tone(n, -6.0, 0.3)
        bits = np.where(np.sin(2 * np.pi * j * np.arange(n) / n) + np.random.default_rng(1).normal(0, 0.3, n) > 0, 1.0, -1.0)
        r = bench.LoopRun(Cond(), n, -6.0, bits, np.zeros(2 * n), np.zeros(2 * n), bench.T, {}, 0.0, j, (3, 3))
        if n >= bench.SPECTRUM_MIN_N:
            r.spectrum = bench.analyze(bits, 1 / bench.T, j)
        return r

    n = bench.SPECTRUM_MIN_N
    with pytest.raises(SomniError, match=rf"a {n - 1}-cycle record at tt/27C/0.60V is too short for an SNDR"):
        check.sndr_of(record(n - 1))
    assert np.isfinite(check.sndr_of(record(n)))


def test_stuck_bitstream_has_no_sndr_at_any_length():
    """A bitstream stuck at one level over the second half of its record (the shorted-integrator fault)
    reads -inf dB from a record of any length; one toggle in that half of a short record is still
    refused as too short."""
    from blocks.dsm import bench, check
    from somni.errors import SomniError
    from somni.sim import Cond
    n = 512
    mk = lambda bits: bench.LoopRun(Cond(), n, -6.0, bits, np.zeros(2 * n), np.zeros(2 * n), bench.T, {}, 0.0, 5, (3, 3))
    assert check.sndr_of(mk(-np.ones(n))) == float("-inf")
    bits = -np.ones(n)
    bits[:18] = 1.0                     # flips once early, then stuck
    assert check.sndr_of(mk(bits)) == float("-inf")
    bits[n // 2 + 1] = 1.0              # one toggle in the second half
    with pytest.raises(SomniError, match="too short for an SNDR"):
        check.sndr_of(mk(bits))


def test_clock_figures_rounded_to_what_the_record_resolves():
    """blocks/dsm/check.resolved: the bandwidth from the p1 period, rounded to the bound 2 tmax / ((n-2) T)
    (1 Hz at 256 cycles, 0.01 Hz at 4096).  The ss record's 999.99919 Hz reads 1000; a clock slow by
    more than the bound (one dropped edge in 256 cycles: 996.1 Hz; 999.4 Hz) fails the >= 1000 Hz row;
    at 4096 cycles 999.99 Hz still fails."""
    from blocks.dsm import check
    from somni import spec
    from somni.errors import SomniError
    row = next(r for r in spec.load() if r.id == "bandwidth")
    assert check.resolved(999.99919, 256) == 1000.0 and row.passes(check.resolved(999.99919, 256))
    assert check.resolved(1000.0001, 256) == 1000.0
    assert check.resolved(999.4, 256) == 999.0 and not row.passes(check.resolved(999.4, 256))
    assert not row.passes(check.resolved(1000 * 255 / 256, 256))
    assert check.resolved(999.99919, 4096) == 1000.0
    assert check.resolved(999.99, 4096) == 999.99 and not row.passes(check.resolved(999.99, 4096))
    assert check.resolved(1000.006, 4096) == 1000.01
    osr = next(r for r in spec.load() if r.id == "osr")
    assert check.resolved(127.9999, 4096) == 128.0 and osr.passes(check.resolved(127.9999, 4096))
    assert not osr.passes(check.resolved(127.99, 4096))
    with pytest.raises(SomniError, match="2-cycle record"):
        check.resolved(1000.0, 2)
