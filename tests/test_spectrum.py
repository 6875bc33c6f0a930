"""somni.spectrum on synthetic records whose SNDR/SNR/THD are known."""
import numpy as np
import pytest

from somni import spectrum as sp

N = 2 ** 16
FS = sp.FS_DEFAULT
OSR = sp.OSR_DEFAULT


def tone(amp, f_target=250.0):
    f, j = sp.coherent_tone(f_target, FS, N)
    t = np.arange(N)
    return amp * np.sin(2 * np.pi * j * t / N + 0.3), j


def test_coherent_tone_prime_and_on_bin():
    f, j = sp.coherent_tone(1000 / 3, FS, N)
    assert sp._is_prime(j)
    assert abs(j * FS / N - f) < 1e-9
    assert j == 83            # 1000/3 Hz is bin 85.3; nearest prime is 83 (89 is farther)
    f, j = sp.coherent_tone(0.0, FS, N)
    assert j == 3


@pytest.mark.parametrize("win", ["hann", "bh4"])
def test_sine_plus_white_noise(win):
    # one 2**16 record estimates in-band noise from ~256 correlated bins
    # (std ~0.5 dB), so average the noise power over 8 seeded records
    a, sigma = 0.5, 0.01
    x, j = tone(a)
    res = [sp.analyze(x + np.random.default_rng(s).normal(0, sigma, N), FS,
                      window_name=win, signal_bin=j) for s in range(8)]
    expect = 10 * np.log10((a * a / 2) / (sigma ** 2 / OSR))   # noise in band = sigma^2/OSR
    snr = 10 * np.log10(a * a / 2 / np.mean([r.noise_power for r in res]))
    sndr = 10 * np.log10(a * a / 2 / np.mean([r.noise_power + r.harmonic_power for r in res]))
    assert abs(snr - expect) < 0.35, (snr, expect)
    assert abs(sndr - expect) < 0.35, (sndr, expect)
    for r in res:
        assert abs(r.signal_power - a * a / 2) / (a * a / 2) < 2e-3
        assert abs(r.snr_db - expect) < 2.0


def test_sine_plus_known_harmonic():
    a = 0.5
    x, j = tone(a, 100.0)
    t = np.arange(N)
    x = x + a * 1e-3 * np.sin(2 * np.pi * 3 * j * t / N)       # -60 dBc third harmonic
    x = x + np.random.default_rng(2).normal(0, 1e-5, N)
    s = sp.analyze(x, FS)
    assert s.signal_bin == j
    assert abs(s.thd_db - (-60.0)) < 0.1
    assert abs(s.sndr_db - 60.0) < 0.1
    assert s.snr_db > 95                                          # harmonic not counted as noise


def test_quantised_sine_sqnr():
    bits = 12
    lsb = 2.0 / 2 ** bits
    x, j = tone(1.0 - lsb)
    q = np.round(x / lsb) * lsb
    s = sp.analyze(q, FS, signal_bin=j)
    expect = 6.02 * bits + 1.76 + 10 * np.log10(OSR)
    assert abs(s.sndr_db - expect) < 1.0, (s.sndr_db, expect)


def _shaped(order, seed=3):
    """u + (1-z^-1)^order e with e uniform: an ideal linear-model modulator output."""
    rng = np.random.default_rng(seed)
    e = rng.uniform(-1, 1, N + order)            # variance 1/3 (delta = 2, +-1 levels)
    ne = e.copy()
    for _ in range(order):
        ne = ne[1:] - ne[:-1]
    kbw = int(sp.BW_DEFAULT * N / FS)
    k = np.arange(1, kbw + 1)
    # exact in-band power of the shaped noise for white e of variance 1/3
    pn = (1 / 3) * np.sum((2 * np.sin(np.pi * k / N)) ** (2 * order)) / (N / 2)
    return ne, pn


@pytest.mark.parametrize("order", [1, 2])
def test_ideal_shaped_sequence(order):
    a = 0.5
    x, j = tone(a)
    ne, pn = _shaped(order)
    s = sp.analyze(x + ne, FS, signal_bin=j)
    expect = 10 * np.log10(a * a / 2 / pn)
    assert abs(s.sndr_db - expect) < 0.6, (s.sndr_db, expect)
    # textbook approximation pi^(2L)/((2L+1) OSR^(2L+1)) * sigma_e^2 agrees too
    approx = (1 / 3) * np.pi ** (2 * order) / ((2 * order + 1) * OSR ** (2 * order + 1))
    assert abs(10 * np.log10(pn / approx)) < 0.1


def test_rect_window_leaks_shaped_noise():
    """The reason for the window: rectangular leaks 2nd-order shaped noise into the band."""
    a = 0.5
    x, j = tone(a)
    ne, pn = _shaped(2)
    expect = 10 * np.log10(a * a / 2 / pn)
    hann = sp.analyze(x + ne, FS, signal_bin=j, window_name="hann").sndr_db
    rect = sp.analyze(x + ne, FS, signal_bin=j, window_name="rect").sndr_db
    assert abs(hann - expect) < 0.6
    assert rect < expect - 10
