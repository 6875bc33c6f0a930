"""blocks/dsm/calib.py on synthetic loops (no ngspice): the loop fitted to a 256-cycle record of a known
loop gives that loop's SNDR over long records, a distorting loop's low SNDR too, and a record the fit
cannot stand for gives no SNDR."""
from __future__ import annotations

import numpy as np
import pytest

from blocks.dsm import bench, calib, check
from blocks.dsm import model as m
from somni import spectrum as sp
from somni.errors import SomniError
from somni.sim import Cond

VREF = 0.3
A1, A2 = 0.2, 0.5
W = (0.05, 0.475, 0.475)       # summer weights of (u, x1, x2): the CIFF loop (Cf1 a1 : Cf2 a1 a2 = 2 : 1)


def loop(u, gain=40.0, k2=0.0, offset=0.0, delay=0.0, du=None):
    """A second-order CIFF loop (the model's equations) with finite integrator gain, an input square
    term k2 (u + k2 u^2 / VREF reaches integrator 1) and a comparator offset: bits, x1, x2 at each
    decision.  ``delay``: the input is sampled ``delay`` periods late (u + delay du)."""
    u = np.asarray(u, float) + (0.0 if du is None else delay * np.asarray(du, float))
    x1 = x2 = 0.0
    bits, s1, s2 = (np.empty(u.size) for _ in range(3))
    leak = 1.0 - 1.0 / gain
    for i in range(u.size):
        v = 1.0 if W[0] * u[i] + W[1] * x1 + W[2] * x2 - offset >= 0 else -1.0
        bits[i], s1[i], s2[i] = v, x1, x2
        x1, x2 = leak * x1 + A1 * (u[i] + k2 * u[i] ** 2 / VREF - v * VREF), leak * x2 + A2 * x1
    return bits, s1, s2


def record(n=256, **kw):
    f, j, a = bench.tone(n, -6.0, VREF)
    u, du = calib.tone_samples(n, a, f, bench.T)
    bits, x1, x2 = loop(u, du=du, **kw)
    return calib.samples(bits, x1, x2, u, du, VREF)


def long_sndr(n=16384, count=6, **kw):
    """The synthetic loop's own SNDR: mean over ``count`` tone phases."""
    f, j, a = bench.tone(n, -6.0, VREF)
    out = []
    for k in range(count):
        th = 2 * np.pi * f * bench.T * (np.arange(64 + n) - 64 + calib.P1_END) + 0.7 * k
        u, du = a * np.sin(th), a * 2 * np.pi * f * bench.T * np.cos(th)
        out.append(sp.analyze(loop(u, du=du, **kw)[0][64:], bench.FS, bench.BW, signal_bin=j).sndr_db)
    return float(np.mean(out))


def fitted(n=16384, count=6, **kw):
    fm = calib.fit(record(**kw), W)
    assert not calib.stands(fm), calib.stands(fm)
    f, j, a = bench.tone(n, -6.0, VREF)
    return calib.sndr(calib.records(fm, n, a, f, bench.T, count), bench.FS, bench.BW, j)[0], fm


@pytest.mark.parametrize("kw", [dict(gain=40.0), dict(gain=12.0, offset=0.01, delay=0.05)],
                         ids=["gain40", "gain12-offset-delay"])
def test_fitted_loop_gives_the_loops_sndr(kw):
    """A leaky loop (finite gain), with and without comparator offset and a late sampling instant: the loop
    fitted to 256 cycles reads the SNDR of the loop itself over long records to 1.5 dB."""
    got, fm = fitted(**kw)
    want = long_sndr(**kw)
    assert fm.agree == 1.0 and fm.resid < 1e-6
    assert abs(got - want) <= 1.5, (got, want)


def test_fitted_loop_sees_distortion_below_the_row():
    """A loop whose input reaches integrator 1 with a square term (HD2 about -56 dBc) reads below 70 dB; the
    fitted loop reads the same to 1.5 dB, and the clean loop stands 10 dB and more above it."""
    got, _ = fitted(k2=0.006)
    want = long_sndr(k2=0.006)
    clean, _ = fitted()
    assert want < 70 and abs(got - want) <= 1.5, (got, want)
    assert clean > got + 10, (clean, got)


def test_a_record_the_fit_cannot_stand_for_gives_no_sndr():
    """Bits shuffled (the comparator reproduces few of them), x1 garbled with noise as large as its step
    (the residual), a record too short for the terms: each is refused."""
    s = record()
    rng = np.random.default_rng(3)
    shuffled = calib.samples(rng.permutation(s.v), s.x1, s.x2, s.u, s.du, VREF)
    assert any("comparator" in b for b in calib.stands(calib.fit(shuffled, W)))
    noisy = calib.samples(s.v, s.x1 + 0.05 * rng.standard_normal(s.x1.size), s.x2, s.u, s.du, VREF)
    assert any("residual" in b for b in calib.stands(calib.fit(noisy, W)))
    with pytest.raises(calib.ModelError):
        calib.fit(calib.samples(s.v[:32], s.x1[:32], s.x2[:32], s.u[:32], s.du[:32], VREF), W)
    with pytest.raises(calib.ModelError):
        calib.samples(s.v[:-1], s.x1, s.x2, s.u, s.du, VREF)


def test_a_run_that_leaves_the_records_states_is_refused():
    """A fitted map scaled so that the run blows up leaves the record's range of states: ModelError."""
    fm = calib.fit(record(), W)
    from dataclasses import replace
    bad = replace(fm, c1=fm.c1 * 3.0)
    f, j, a = bench.tone(4096, -6.0, VREF)
    with pytest.raises(calib.ModelError, match="left the record's states"):
        calib.records(bad, 4096, a, f, bench.T, 2)


def test_check_fitted_sndr_on_a_short_record():
    """check.fitted_sndr on a LoopRun made from the synthetic loop: the loop's SNDR to 1.5 dB; a garbled
    record is a SomniError naming the condition."""
    c = Cond("tt", 27.0, 2 * VREF)
    n = 256
    f, j, a = bench.tone(n, -6.0, VREF)
    u, du = calib.tone_samples(n, a, f, bench.T)
    bits, x1, x2 = loop(u, gain=12.0)
    nxt = np.r_[x1[1:], x1[-1]]
    r = bench.LoopRun(c, n, -6.0, bits, np.r_[x1, nxt], np.r_[x2, x2], bench.T, {}, 0.0, j, (3, 3))
    mean, sd, fm = check.fitted_sndr(r, W, 0.0)
    assert abs(mean - long_sndr(gain=12.0)) <= 1.5 and 0 < sd < 4
    r.bits = np.random.default_rng(1).permutation(bits)
    with pytest.raises(SomniError, match="tt/27C/0.60V"):
        check.fitted_sndr(r, W, 0.0)


def test_thermal_noise_lowers_the_fitted_loops_sndr_as_the_loops():
    """Input noise of 300 uV a cycle: the fitted loop with it reads the noisy loop's SNDR to 1.5 dB."""
    n, count, sigma = 16384, 6, 300e-6
    fm = calib.fit(record(gain=40.0), W)
    f, j, a = bench.tone(n, -6.0, VREF)
    got = calib.sndr(calib.records(fm, n, a, f, bench.T, count, noise_v=sigma), bench.FS, bench.BW, j)[0]
    rng = np.random.default_rng(7)
    want = []
    for k in range(count):
        th = 2 * np.pi * f * bench.T * (np.arange(64 + n) - 64 + calib.P1_END) + 0.9 * k
        u = a * np.sin(th) + sigma * rng.standard_normal(th.size)
        want.append(sp.analyze(loop(u, gain=40.0)[0][64:], bench.FS, bench.BW, signal_bin=j).sndr_db)
    quiet = calib.sndr(calib.records(fm, n, a, f, bench.T, count), bench.FS, bench.BW, j)[0]
    assert abs(got - np.mean(want)) <= 1.5 and got < quiet - 3, (got, np.mean(want), quiet)


@pytest.mark.parametrize("d,ok", [(0.99, True), (1.01, False), (-1.0 - calib.LOW_BIAS_DB + 0.01, True),
                                  (-1.0 - calib.LOW_BIAS_DB - 0.01, False), (0.0, True)])
def test_agreement_is_one_sided_by_the_floor_bias(d, ok):
    """calib.agrees with a 1 dB tolerance: just inside and just past each side; a fitted figure above the
    record is held to the tolerance alone (it must not read the SNDR high), one below to it plus LOW_BIAS_DB."""
    assert calib.agrees(80.0 + d, 80.0, 1.0) == ok
