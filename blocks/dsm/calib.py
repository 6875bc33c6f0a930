"""The modulator's SNDR at a condition from a short transistor-level record: a loop fitted to it.

An SNDR needs a 4096-cycle record (bench.SPECTRUM_MIN_N), about 50 min of one core; a 256-cycle record
takes about 4.  At the end of each p1 (Cs1 has sampled the input, the summer x1 and x2, the comparator
decides) the record gives, per cycle i: the input u[i], the bit v[i], x1[i] and x2[i] (from mid-rail).
:func:`fit` writes the next cycle's x1 and x2 as polynomials of degree DEG in (u, x1, x2) and the bit,
plus a term in the input's slope (the sampling instant), by least squares over the record; the
comparator's weights are the summer's caps (from the netlist), its threshold the one that best
reproduces the record's bits.  Whatever the transistors do to a cycle -- finite and output-dependent
gain, incomplete settling, a trip off mid-rail, distortion of the sampled input -- is in the fitted
maps as far as the record shows it.  :func:`records` runs the fitted loop for as many cycles as an
SNDR needs (a coherent tone, integrator 1's thermal noise referred to the input as the transistor
bench draws it), :func:`sndr` analyses them as the transistor record is (somni.spectrum).

The fit can fail to stand for the record; then no SNDR comes from it (ModelError, a failed check):
* the one-cycle residual of x1 (rms) above RESID_MAX of its step, or the comparator reproducing fewer
  than AGREE_MIN of the record's bits;
* a run that leaves the states the record visited (each by more than RANGE_MARGIN of its span)
  on more than OUTSIDE_MAX of its cycles: the polynomial would be extrapolated.

All pure functions of arrays; the transistor records come from bench.loop.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from somni import spectrum as sp

DEG = 2               # polynomial degree of the per-cycle maps (chosen on 4096-cycle records: README)
SETTLE = 8            # first cycles of a record left out of the fit (after the bench's reset)
P1_END = 0.504        # p1's falling edge, fraction of the clock period (tt/27C/0.6V; 0.502-0.509 over corners,
#                       the slope term takes up the rest)
RESID_MAX = 0.01      # rms one-cycle residual of x1 over the rms of x1's step
AGREE_MIN = 0.95      # share of the record's bits the fitted comparator must reproduce
RANGE_MARGIN = 0.25   # a run may leave the record's range of x1 / x2 by this share of the span ...
OUTSIDE_MAX = 0.001   # ... on at most this share of its cycles
# The fitted loop's in-band noise floor stands above the transistor records' (SNR 80-82 dB against 84-90 dB
# at 27 C, 0.6 V): where that floor sets the SNDR it reads low, by up to 5.1 dB (ss/27C/0.6V: 78.79 against
# 83.85 dB); where distortion or overload sets it, within 1.5 dB either way (make dsm-fitted, README).  A
# fitted figure is held to a record from above within the spreads, from below within the spreads and this.
LOW_BIAS_DB = 6.0


class ModelError(ValueError):
    """The fitted loop does not stand for its record: no SNDR comes from it."""


@dataclass(frozen=True)
class Samples:
    """One record, per cycle at the end of p1 (V from mid-rail): input, input slope x period, bit (+-1),
    x1, x2; vref = VDD/2 (the DAC level)."""
    u: np.ndarray
    du: np.ndarray
    v: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    vref: float


@dataclass(frozen=True)
class Fitted:
    terms: tuple          # exponents (u, x1, x2, v) of each polynomial term
    c1: np.ndarray        # x1 step = F @ c1 (F: the terms and the slope, variables over vref)
    c2: np.ndarray
    w: tuple              # comparator weights of (u, x1, x2)
    offset: float         # comparator threshold (V at y)
    vref: float
    lo: np.ndarray        # least and greatest x1, x2 of the record
    hi: np.ndarray
    resid: float          # rms one-cycle residual of x1 over rms step
    agree: float          # share of the record's bits the comparator reproduces
    n: int                # cycles fitted


def tone_samples(n: int, amp: float, freq: float, period: float, frac: float = P1_END,
                 extra: np.ndarray | None = None) -> tuple[np.ndarray, np.ndarray]:
    """u and its slope x period at p1's end of cycles 0 .. n-1 of a tone of amplitude ``amp`` (V),
    phase 0 at cycle 0; ``extra``: a per-cycle value added to u (the bench's noise source)."""
    th = 2 * np.pi * freq * (np.arange(n) + frac) * period
    u = amp * np.sin(th)
    du = amp * 2 * np.pi * freq * period * np.cos(th)
    return (u if extra is None else u + extra), du


def samples(bits, x1_p1, x2_p1, u, du, vref: float) -> Samples:
    """Samples from a record's arrays (one value per cycle, bits +-1)."""
    arr = [np.asarray(a, float) for a in (u, du, bits, x1_p1, x2_p1)]
    if len({a.size for a in arr}) != 1:
        raise ModelError(f"record arrays of unequal length: {[a.size for a in arr]}")
    return Samples(*arr, vref=float(vref))


def terms(deg: int = DEG) -> tuple:
    """Exponents (u, x1, x2, v) of every monomial of total degree <= deg, v at most once (v^2 = 1)."""
    out = []
    for d in range(deg + 1):
        for comb in itertools.combinations_with_replacement(range(3), d):
            e = [comb.count(k) for k in range(3)]
            out.append((*e, 0))
            if d < deg:
                out.append((*e, 1))
    return tuple(out)


def _features(tl, u, x1, x2, v, du, vref):
    z = (np.asarray(u) / vref, np.asarray(x1) / vref, np.asarray(x2) / vref, np.asarray(v, float))
    cols = [np.prod([z[k] ** e[k] for k in range(4) if e[k]], axis=0) * np.ones_like(z[0]) if any(e)
            else np.ones_like(z[0]) for e in tl]
    return np.column_stack(cols + [np.asarray(du) / vref])


def fit(s: Samples, weights: tuple, deg: int = DEG, settle: int = SETTLE) -> Fitted:
    """The fitted loop of one record (``weights``: the summer's weights of u, x1, x2)."""
    n = s.u.size
    if n - settle < 4 * len(terms(deg)):
        raise ModelError(f"a {n}-cycle record is too short to fit {len(terms(deg)) + 1} terms a map")
    tl = terms(deg)
    i = slice(settle, n - 1)
    F = _features(tl, s.u[i], s.x1[i], s.x2[i], s.v[i], s.du[i], s.vref)
    d1, d2 = s.x1[settle + 1:] - s.x1[i], s.x2[settle + 1:] - s.x2[i]
    c1 = np.linalg.lstsq(F, d1, rcond=None)[0]
    c2 = np.linalg.lstsq(F, d2, rcond=None)[0]
    resid = float(np.std(d1 - F @ c1) / np.std(d1)) if np.std(d1) > 0 else math.inf
    w = tuple(float(x) for x in weights)
    y = w[0] * s.u + w[1] * s.x1 + w[2] * s.x2
    offs = np.linspace(-0.1, 0.1, 2001) * s.vref
    agree = np.array([np.mean(np.where(y - o >= 0, 1.0, -1.0) == s.v) for o in offs])
    best = np.flatnonzero(agree == agree.max())
    off = float(offs[best[best.size // 2]])
    lo = np.array([s.x1[settle:].min(), s.x2[settle:].min()])
    hi = np.array([s.x1[settle:].max(), s.x2[settle:].max()])
    return Fitted(tl, c1, c2, w, off, s.vref, lo, hi, resid, float(agree.max()), n - settle - 1)


def stands(f: Fitted) -> list[str]:
    """Why the fitted loop does not stand for its record ([] if it does)."""
    bad = []
    if not f.resid <= RESID_MAX:
        bad.append(f"one-cycle residual of x1 {f.resid:.4f} of its step (most {RESID_MAX})")
    if not f.agree >= AGREE_MIN:
        bad.append(f"comparator reproduces {f.agree:.3f} of the record's bits (least {AGREE_MIN})")
    return bad


def run(f: Fitted, u: np.ndarray, du: np.ndarray) -> tuple[np.ndarray, float]:
    """The fitted loop driven by u (shape (cycles,) or (cycles, records)): the bits (+-1, same shape)
    and the share of cycles whose state left the record's range by more than RANGE_MARGIN of its span
    (the state is held at that bound)."""
    u, du = np.atleast_1d(u).astype(float), np.atleast_1d(du).astype(float)
    shape = u.shape
    u2, du2 = u.reshape(shape[0], -1) / f.vref, du.reshape(shape[0], -1) / f.vref
    k = u2.shape[1]
    span = f.hi - f.lo
    lo, hi = (f.lo - RANGE_MARGIN * span) / f.vref, (f.hi + RANGE_MARGIN * span) / f.vref
    ex = np.array(f.terms)                             # (terms, 4) exponents of (u, x1, x2, v)
    deg = int(ex.max())
    a = np.column_stack([f.c1, f.c2]) / f.vref          # (terms + 1, 2), steps over vref
    ct, cs = a[:-1], a[-1]                              # the polynomial terms, the slope term
    w0, w1, w2 = f.w
    off = f.offset / f.vref
    x = np.zeros((2, k))                                # x1, x2 over vref
    z = np.ones((4, deg + 1, k))                        # powers 0 .. deg of (u, x1, x2, v)
    rows = np.arange(4)[None, :]
    bits = np.empty_like(u2)
    out = 0
    for i in range(u2.shape[0]):
        v = np.where(w0 * u2[i] + w1 * x[0] + w2 * x[1] - off >= 0, 1.0, -1.0)
        bits[i] = v
        z[0, 1], z[1, 1], z[2, 1], z[3, 1] = u2[i], x[0], x[1], v
        for p in range(2, deg + 1):
            z[:, p] = z[:, p - 1] * z[:, 1]
        feat = z[rows, ex].prod(axis=1)                 # (terms, k)
        x = x + ct.T @ feat + cs[:, None] * du2[i]
        bad = (x[0] < lo[0]) | (x[0] > hi[0]) | (x[1] < lo[1]) | (x[1] > hi[1])
        out += int(bad.sum())
        x = np.clip(x, lo[:, None], hi[:, None])
    return (bits * 1.0).reshape(shape), out / bits.size


def records(f: Fitted, n: int, amp: float, freq: float, period: float, count: int, noise_v: float = 0.0,
            seed: int = 1, settle: int = 64) -> np.ndarray:
    """``count`` runs of the fitted loop, ``n`` cycles recorded after ``settle``: a tone of amplitude
    ``amp`` and frequency ``freq`` (coherent over n cycles), run k with its own tone phase and, for
    noise_v > 0, its own per-cycle Gaussian input noise of rms noise_v (seed + k).  Bits (n, count);
    ModelError if the runs leave the record's states (OUTSIDE_MAX)."""
    m = settle + n
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi, count)
    th = 2 * np.pi * freq * period * (np.arange(m) - settle + P1_END)[:, None] + phase[None, :]
    u = amp * np.sin(th) + (noise_v * rng.standard_normal((m, count)) if noise_v > 0 else 0.0)
    du = amp * 2 * np.pi * freq * period * np.cos(th)
    bits, outside = run(f, u, du)
    if outside > OUTSIDE_MAX:
        raise ModelError(f"the fitted loop left the record's states on {outside:.4f} of its cycles "
                         f"(most {OUTSIDE_MAX}): it would be extrapolated")
    return bits[settle:]


def agrees(fitted_db: float, record_db: float, tol_db: float) -> bool:
    """Whether a fitted loop's SNDR stands for a record's: at most ``tol_db`` above it (the spreads) and at
    most ``tol_db`` + LOW_BIAS_DB below it (pure)."""
    d = fitted_db - record_db
    return bool(-(tol_db + LOW_BIAS_DB) <= d <= tol_db)


def sndr(bits: np.ndarray, fs: float, bw: float, signal_bin: int) -> tuple[float, float]:
    """Mean and standard deviation (dB) of the SNDR of each run (columns of ``bits``)."""
    x = np.array([sp.analyze(bits[:, k], fs, bw, signal_bin=signal_bin).sndr_db for k in range(bits.shape[1])])
    return float(np.mean(x)), float(np.std(x, ddof=1)) if x.size > 1 else 0.0
