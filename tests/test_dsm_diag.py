"""blocks/dsm/diag.py: the stage-1 update fit and the parasitic-C filters, on synthetic data."""
import math

import numpy as np
import pytest

from blocks.dsm import diag
from somni import spec

T = 1 / 256e3
VDD = 0.6


def _table(n, skip, amp, freq, c_vin, c_bit, c_x1, c0, c3, noise=0.0, seed=0):
    """Waveforms of a loop whose x1 update is the given polynomial: x1 steps at the start of
    each cycle, dout holds the cycle's bit; 16 points per cycle like bench.loop."""
    rng = np.random.default_rng(seed)
    m_all = np.arange(skip + n + 1)
    vin = amp * np.sin(2 * np.pi * freq * ((m_all + 0.5) * T - skip * T))
    bits = np.where(rng.random(m_all.size) > 0.5, 1.0, -1.0)
    x1 = np.zeros(m_all.size)
    for m in range(m_all.size - 1):
        x1[m + 1] = x1[m] + c_vin * vin[m] + c_bit * bits[m] + c_x1 * x1[m] + c0 + c3 * vin[m] ** 3 \
            + noise * rng.standard_normal()
    t = (np.arange(m_all.size * 16) + 0.5) * T / 16
    k = (t // T).astype(int)
    return {"time": t, "v(x1)": x1[k] + VDD / 2, "v(dout)": np.where(bits[k] > 0, VDD, 0.0)}


def test_fit_recovers_known_update_and_third_harmonic():
    amp, freq, n, skip = 0.15, 1000 / 3, 600, 32
    c_vin, c3 = 0.19, -0.5
    tab = _table(n, skip, amp, freq, c_vin, -0.057, -0.004, 1e-4, c3)
    fit = diag.stage1_fit(tab, vdd=VDD, period=T, skip=skip, n=n, amp=amp, freq=freq)
    assert fit.coef["vin"] == pytest.approx(c_vin, rel=1e-6)
    assert fit.coef["bit"] == pytest.approx(-0.057, rel=1e-6)
    assert fit.coef["x1"] == pytest.approx(-0.004, rel=1e-4)
    assert fit.resid_uv < 1e-3
    want = 20 * math.log10(abs(c3) * amp ** 3 / 4 / (c_vin * amp))
    assert fit.hd3_db == pytest.approx(want, abs=0.01)
    assert fit.hd2_db < -150


def test_fit_reports_noise_as_residual():
    tab = _table(600, 32, 0.15, 1000 / 3, 0.19, -0.057, -0.004, 0.0, 0.0, noise=200e-6)
    fit = diag.stage1_fit(tab, vdd=VDD, period=T, skip=32, n=600, amp=0.15, freq=1000 / 3)
    assert 150 < fit.resid_uv < 250


NET = """* test
.subckt dsm a b p1 vss
X1 a p1 b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
C1 a p1 2.5f
C2 b vss 1f
C3 p1 vss 3f
C4 a dsm_boost_0.K 0.5f
.ends
.subckt other a p1
C9 a p1 1f
.ends
"""


def test_clock_coupling_and_filters():
    cc = diag.clock_coupling(NET)
    assert set(cc) == {"a"}
    assert cc["a"]["p1"] == pytest.approx(2.5e-15)
    assert cc["a"]["dsm_boost_0.K"] == pytest.approx(0.5e-15)
    kept = diag.filter_caps(NET, lambda a, b: not (diag.is_clock(a) or diag.is_clock(b)))
    assert "C1 a p1" not in kept and "C3 p1 vss" not in kept and "C2 b vss" in kept
    assert "C9 a p1 1f" in kept              # only the named subckt is filtered
    added = diag.add_caps(NET, [("a", "b", 1e-15)])
    dsm = added.split(".ends")[0]
    assert "Cdiag0 a b 1e-15" in dsm


def test_pair_imbalance_sums_all_but_the_mutual_c():
    text = (".subckt dsm a b x\nC1 a vss 10f\nC2 b vss 12f\nC3 a b 50f\nC4 x a 1f\nC5 b x 0.5f\n"
            "Xm1 a b x vss n\n.ends\nC9 a vss 1p\n")
    ca, cb = diag.pair_imbalance(text, "a", "b")
    assert ca == pytest.approx(11e-15) and cb == pytest.approx(12.5e-15)


MATCH = spec.row("dsm_match_ff")


@pytest.mark.parametrize("d_ff,ok", [(MATCH.limit, True), (MATCH.limit * (1 + 1e-6), False),
                                     (-MATCH.limit * (1 + 1e-6), False), (-MATCH.limit, True)])
def test_matched_plates_gate_just_past(d_ff, ok):
    """The dsm_match_ff gate on a made-up pair: at the limit either way passes, one part in 1e6
    past it fails, whichever net is the larger."""
    text = f".subckt dsm a b\nC1 a vss 50f\nC2 b vss {50 + d_ff!r}f\n.ends\n"
    ca, cb = diag.pair_imbalance(text, "a", "b")
    assert MATCH.passes(round(abs(1e15 * (ca - cb)), 9)) == ok
