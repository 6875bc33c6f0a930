"""Spectral analysis of single-bit delta-sigma modulator outputs.

One entry point, :func:`analyze`, takes a record (e.g. +-1 bitstream or any
real sequence), its sample rate and the signal bandwidth, and returns a small
:class:`Spectrum` dataclass with in-band SNDR, SNR and THD.

Method
------
* Coherent sampling: :func:`coherent_tone` picks a *prime* number of input
  cycles ``J`` in an ``N``-sample record so that the tone sits exactly on bin
  ``J`` (no leakage of the tone itself) and, with ``N`` a power of two, every
  sample phase is distinct.
* Window: the bitstream carries shaped quantisation noise rising steeply
  out of band; with a rectangular window that noise leaks into the band
  through the sidelobes.  The default is a Hann window (sidelobes fall at
  18 dB/octave = 60 dB/decade, faster than the 40 dB/decade rise of a
  second-order NTF).  A 4-term Blackman-Harris window (-92 dB sidelobes)
  is available with ``window="bh4"``.
* Signal-bin width: for a coherent tone the Hann window puts the tone's
  power into bins ``J-1 .. J+1`` (half-width 1); 4-term Blackman-Harris
  into ``J-3 .. J+3`` (half-width 3).  Those bins are summed as signal; the
  same half-width is excluded around DC and around each harmonic.
* Powers are sums of ``|X_k|^2`` (Parseval over the window), so a sine and
  white noise are scaled consistently.  Noise is the in-band bins
  ``1..k_bw`` that are neither DC, signal nor (for SNR) harmonic; its sum is
  extrapolated to all ``k_bw`` in-band bins by the mean per bin (the
  excluded bins are few: 3 + 3 of 256 at N = 2**16, OSR 128).
* Defaults follow the brief: BW = 1 kHz, OSR = 128, fs = 2*OSR*BW = 256 kHz.
"""
from __future__ import annotations

from dataclasses import dataclass, asdict

import numpy as np

BW_DEFAULT = 1e3
OSR_DEFAULT = 128
FS_DEFAULT = 2 * OSR_DEFAULT * BW_DEFAULT

_WINDOW_HALFWIDTH = {"hann": 1, "bh4": 3, "rect": 0}


def _is_prime(n: int) -> bool:
    if n < 2:
        return False
    if n % 2 == 0:
        return n == 2
    i = 3
    while i * i <= n:
        if n % i == 0:
            return False
        i += 2
    return True


def coherent_tone(f_target: float, fs: float = FS_DEFAULT, n: int = 2 ** 16) -> tuple[float, int]:
    """Return ``(f, cycles)``: the prime cycle count nearest ``f_target*n/fs``
    (at least 3, so the tone clears the DC bins) and the matching frequency."""
    j0 = max(3, int(round(f_target * n / fs)))
    for d in range(0, n):
        for j in (j0 - d, j0 + d):
            if 3 <= j < n // 2 and _is_prime(j):
                return j * fs / n, j
    raise ValueError("no prime cycle count found")


def window(name: str, n: int) -> np.ndarray:
    """Periodic (DFT-even) window of length n."""
    k = np.arange(n)
    x = 2 * np.pi * k / n
    if name == "hann":
        return 0.5 - 0.5 * np.cos(x)
    if name == "bh4":
        a = (0.35875, 0.48829, 0.14128, 0.01168)
        return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)
    if name == "rect":
        return np.ones(n)
    raise ValueError(f"unknown window {name!r}")


@dataclass
class Spectrum:
    sndr_db: float
    snr_db: float
    thd_db: float           # harmonic power / signal power, dB (negative)
    signal_bin: int
    signal_power: float     # same units as the squared input (sine: A^2/2)
    noise_power: float      # in-band noise (no harmonics), input units^2
    harmonic_power: float
    n: int
    fs: float
    bw: float
    window: str
    halfwidth: int

    def as_dict(self) -> dict:
        return asdict(self)


def _fold(k: int, n: int) -> int:
    k = k % n
    return n - k if k > n // 2 else k


def power_bins(v, window_name: str = "hann") -> np.ndarray:
    """Per-bin power of a real record (mean removed, window ``window_name``), scaled so that a sine
    of amplitude A gives A^2/2 summed over its bins (rfft bins 0 .. n/2)."""
    v = np.asarray(v, dtype=float)
    n = v.size
    w = window(window_name, n)
    x = np.fft.rfft((v - v.mean()) * w)
    return (np.abs(x) ** 2) * 2.0 / (n * np.sum(w ** 2))


def harmonic_bins(ks: int, n: int, kbw: int, h: int, n_harmonics: int = 5) -> dict[int, np.ndarray]:
    """{m: bins} of the harmonics m = 2 .. n_harmonics of a tone on bin ks, folded about fs/2, that land
    in band (1 .. kbw) clear of the tone's own bins; each takes its window's half-width h either side."""
    out = {}
    for m in range(2, n_harmonics + 1):
        kh = _fold(m * ks, n)
        if kh <= kbw and abs(kh - ks) > 2 * h:
            out[m] = np.arange(max(0, kh - h), kh + h + 1)
    return out


def separable(p_record: np.ndarray, p_noise: np.ndarray, bins: np.ndarray, margin_db: float = 10.0) -> bool:
    """Whether a harmonic's bins of a record can be told from noise: their power stands ``margin_db``
    above the expected noise power in the same bins (``p_noise``: e.g. the mean per-bin power of an
    ensemble of records of the same length without the tone's harmonics; pure)."""
    return float(p_record[bins].sum()) >= 10 ** (margin_db / 10) * float(p_noise[bins].sum())


def analyze(v, fs: float = FS_DEFAULT, bw: float = BW_DEFAULT, signal_bin: int | None = None,
            window_name: str = "hann", n_harmonics: int = 5) -> Spectrum:
    """In-band SNDR/SNR/THD of a real record ``v`` sampled at ``fs``.

    ``signal_bin``: the tone's bin (cycle count); if None the largest
    in-band bin outside DC is used.  Harmonics 2..n_harmonics are folded
    about fs/2 and counted only if they land in band.
    """
    v = np.asarray(v, dtype=float)
    n = v.size
    h = _WINDOW_HALFWIDTH[window_name]
    p = power_bins(v, window_name)
    kbw = int(np.floor(bw * n / fs))
    if kbw < 4 * h + 4:
        raise ValueError("record too short for the bandwidth")
    if signal_bin is None:
        signal_bin = h + 1 + int(np.argmax(p[h + 1:kbw + 1]))
    ks = int(signal_bin)
    inband = np.zeros(p.size, bool)
    inband[1:kbw + 1] = True
    used = inband.copy()
    used[:h + 1] = False                      # DC and its window skirt
    sig = np.zeros(p.size, bool)
    sig[max(0, ks - h):ks + h + 1] = True
    used &= ~sig
    harm = np.zeros(p.size, bool)
    for b in harmonic_bins(ks, n, kbw, h, n_harmonics).values():
        harm[b] = True
    harm &= used
    ps = float(p[sig].sum())
    noise_bins = used & ~harm
    scale = kbw / max(1, int(noise_bins.sum()))
    pn = float(p[noise_bins].sum()) * scale
    # harmonic bins also hold noise: remove the mean noise per bin from them
    # (pn already covers every in-band bin by extrapolation)
    ph = max(0.0, float(p[harm].sum()) - pn / kbw * int(harm.sum()))
    pnd = pn + ph
    db = lambda r: 10 * np.log10(r) if r > 0 else float("inf")
    return Spectrum(
        sndr_db=float(db(ps / pnd)), snr_db=float(db(ps / pn)),
        thd_db=float(10 * np.log10(ph / ps)) if ph > 0 else float("-inf"),
        signal_bin=ks, signal_power=ps, noise_power=pn, harmonic_power=ph,
        n=n, fs=fs, bw=bw, window=window_name, halfwidth=h)
