"""Thermal noise of the modulator (blocks/dsm/noise.py) and the SNDR estimator's spread
(blocks/dsm/behav.py ensemble): the methods on known cases, then the circuit's figures.  The
transistor-level record with and without noise is held in tests/test_dsm_loop.py."""
import math

import numpy as np
import pytest

from blocks.dsm import behav, bench, check, circuit, noise
from somni import spec
from somni.sim import Cond, run

TT = Cond("tt", 27.0, 0.6)


@pytest.fixture(scope="module")
def netlist():
    return circuit.netlist()


@pytest.fixture(scope="module")
def factor(netlist):
    """The noise factor the loop bench uses at tt/27 C/0.6 V (cached for test_dsm_loop's record)."""
    t = bench.trim_search(netlist, TT)
    return check.noise_factor(netlist, TT, t.code[1]), t


def test_noise_analysis_integrates_to_ktc_of_an_rc():
    """ngspice .noise read as phase_noise reads it (onoise_total squared, V^2): a 10 kOhm resistor
    on 1 pF gives kT/C within 1 % (and 2 pF half of it), so a factor of 2 or V for V^2 shows."""
    out = {}
    for c in (1e-12, 2e-12):
        res = run("rc_noise", f"V1 a 0 DC 0 AC 1\nR1 a b 10k\nC1 b 0 {c:g}",
                  "noise v(b) V1 dec 50 1 1e12\nsetplot noise2\nlet tot = onoise_total\nprint tot",
                  TT, block="dsm", tag=f"_{c:g}")
        out[c] = res.value("tot") ** 2
    for c, v in out.items():
        assert v == pytest.approx(noise.ktc(c, TT.temp), rel=0.01), (c, v)


def test_branch_ktc(factor):
    """Row dsm_ktc_branch: Cs1's p1 branch (its own devices, white 4kT Ron sources in series with each
    switch, BRANCH_COUNT openings) samples kT/C within 10 %."""
    fac, _ = factor
    row = spec.row("dsm_ktc_branch")
    assert fac["count"] == noise.BRANCH_COUNT >= 800
    assert row.passes(fac["r1"]), fac


def test_noise_factor_is_measured_per_phase(factor):
    """Both phases measured, and the bench's factor is their sum.  p1 is also read by .noise, whose
    channel noise at Vds = 0 (tnoimod = 1) reads below the transient's kT/C: the bench takes the
    transient's r1.  Row dsm_flicker_share: the flicker left out of the record is small beside the
    white noise it carries, in band."""
    fac, _ = factor
    assert fac["a2"] > 0 and 0 < fac["a1_noise"] < fac["r1"], fac
    assert fac["total"] == pytest.approx(fac["r1"] + fac["a2"])
    share = fac["flicker_v2"] / (fac["total"] * fac["ktc_v2"] / bench.OSR)
    assert spec.row("dsm_flicker_share").passes(share), (share, fac)


def test_held_source_is_fixed_and_steps_in_p2():
    v = noise.held(4000, 1e-4, seed=3)
    assert np.array_equal(v, noise.held(4000, 1e-4, seed=3)) and not np.array_equal(v, noise.held(4000, 1e-4, seed=4))
    assert np.std(v) == pytest.approx(1e-4, rel=0.05)
    txt = noise.pwl(v[:3], bench.T)
    nums = [float(x) for x in txt.replace("PWL(", "").replace(")", "").replace("+", " ").split()]
    t, y = nums[0::2], nums[1::2]
    assert t[1] == pytest.approx(noise.STEP_FRAC * bench.T) and y[1] == pytest.approx(v[0], rel=1e-6)
    assert y[2] == pytest.approx(v[1], rel=1e-6) and t[3] == pytest.approx((1 + noise.STEP_FRAC) * bench.T)
    assert 0.5 < noise.STEP_FRAC < 1.0          # p2 is the second half of a cycle (p1 first)


def test_time_constants_of_the_branch():
    """Limits of the pure function: no input switch resistance leaves each half on its own rail
    switch; both orders of unequal halves give the same pair, shortest first."""
    a = noise.time_constants(1e-3, 100e3, 20e3, 0.25e-12, 0.25e-12)
    assert a[0] == pytest.approx(20e3 * 0.25e-12, rel=1e-3) and a[1] == pytest.approx(100e3 * 0.25e-12, rel=1e-3)
    b = noise.time_constants(1e-3, 20e3, 100e3, 0.25e-12, 0.25e-12)
    assert a == pytest.approx(b)


def test_noise_in_record_behavioural(netlist, factor):
    """Row dsm_noise_floor_rise: 16384-cycle behavioural records with the netlist's caps and gain,
    with and without the bench's thermal noise: the in-band noise power rises by F kT/Cs1 / OSR
    (ensemble means, 16 records each)."""
    fac, t = factor
    caps = behav.caps_from_netlist(netlist)
    kw = dict(gain_db=t.gain_db[1], vdd=TT.vdd, temp_c=TT.temp, count=16)
    noisy = np.mean([s.noise_power for s in behav.ensemble(caps, 16384, fac["total"], **kw)])   # V^2
    quiet = np.mean([s.noise_power for s in behav.ensemble(caps, 16384, 0.0, **kw)])
    pred = fac["total"] * noise.ktc(caps.cs1, TT.temp) / bench.OSR
    rise = 10 * math.log10((noisy - quiet) / pred) if noisy > quiet else float("-inf")
    assert spec.row("dsm_noise_floor_rise").passes(rise), (noisy, quiet, pred, rise)


def test_spread_falls_with_record_length(factor):
    """The estimator's spread at the record lengths the project uses: 2048 > 4096 > 16384 cycles."""
    fac, t = factor
    caps = behav.caps_from_netlist(circuit.netlist())
    sd = {n: behav.spread_db(behav.ensemble(caps, n, fac["total"], gain_db=t.gain_db[1], count=40))
          for n in (2048, 4096, 16384)}
    assert sd[2048] > sd[4096] > sd[16384] > 0.2, sd


def test_spread_needs_finite_records():
    s = behav.ensemble(behav.caps_from_netlist(circuit.netlist()), 4096, 0.0, count=2)
    behav.spread_db(s)
    with pytest.raises(ValueError):
        behav.spread_db(s[:1])
    s[0].sndr_db = float("-inf")
    with pytest.raises(ValueError):
        behav.spread_db(s)


def test_white_file_later_part_is_the_same_draws(tmp_path):
    """The split branch run (noise.branch_ktc) reads the same draws: a file from t0 on equals the
    whole file's values at t0 + its times (synthetic, no simulation)."""
    nt, t0 = 1e-9, 7.3e-9
    full = np.loadtxt(noise.white_file(tmp_path / "a.txt", 40e-9, nt, [1.0, 2.0], seed=5))
    part = np.loadtxt(noise.white_file(tmp_path / "b.txt", 40e-9, nt, [1.0, 2.0], seed=5, t0=t0))
    assert part[0, 0] == 0.0 and np.all(np.diff(part[:, 0]) > 0)
    for j in (1, 2):
        assert np.allclose(part[:, j], np.interp(part[:, 0] + t0, full[:, 0], full[:, j]), atol=1e-6)
    assert part[-1, 0] == pytest.approx(full[-1, 0] - t0)
    same = np.loadtxt(noise.white_file(tmp_path / "c.txt", 40e-9, nt, [1.0, 2.0], seed=5, t0=0.0))
    assert np.array_equal(same, full)


def test_branch_split_only_on_timestep_failure(monkeypatch, tmp_path):
    """branch_ktc runs the two halves only where ngspice stops the whole record with "Timestep too
    small"; any other failure stands (stubs, no simulation)."""
    from somni.errors import SimError
    monkeypatch.setattr(noise, "boost_level", lambda *a, **k: 1.5)
    monkeypatch.setattr(noise, "switch_ron", lambda *a, **k: {"s1i": 1e3, "ps1a": 1e5, "ns1b": 3e4})
    monkeypatch.setattr(noise, "caps", lambda nl: (0.5e-12, 2.5e-12))
    calls = []

    def openings(nl, cond, count, seed, boost, ron, cs1, first, n, fail="Timestep too small"):
        calls.append((first, n))
        if (first, n) == (0, count):
            raise SimError(f"deck.spice: ngspice failed: {fail}")
        return np.full(n, 1e-4 * (1 + first))

    monkeypatch.setattr(noise, "_openings", openings)
    c = Cond("tt", 27.0, 0.8)
    b = noise.branch_ktc(tmp_path / "n.spice", c, count=10)
    assert calls == [(0, 10), (0, 5), (5, 5)] and b.count == 10
    assert b.var_v2 == pytest.approx(np.var([1e-4] * 5 + [6e-4] * 5, ddof=1))
    monkeypatch.setattr(noise, "_openings", lambda *a: openings(*a, fail="no convergence"))
    with pytest.raises(SimError, match="no convergence"):
        noise.branch_ktc(tmp_path / "n.spice", c, count=10)
