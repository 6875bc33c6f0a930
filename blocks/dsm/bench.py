"""ngspice benches of the transistor-level modulator (netlist from blocks/dsm/circuit.py).

* :func:`trims` (:func:`trim_search` for one condition) -- both integrator inverters at all 8 trim
  codes, each tied out-to-in, one deck per corner: trip points (one operating point), the code
  nearest mid-rail, and the small-signal gain at that code's trip point (one AC point).
* :func:`loop` -- transient of the whole modulator (bench sources only: supplies, clock,
  input, trim/reset levels) over ``skip + n`` clock cycles; returns the bitstream (one
  sample per cycle, coherent tone), sampled integrator outputs, clock period measured from
  the simulated p1 phase, and the average current of each supply pin.
* :func:`comparator_offset` -- Monte Carlo (tt_mm) of the clocked comparator: the summer
  input is ramped across the threshold over ``n`` cycles and the flip gives the offset.
"""
from __future__ import annotations

import hashlib
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from somni import budget, spectrum as sp
from somni.sim import Cond, at_condition, run, monte_carlo, mc_values

from . import noise as nz

BLOCK = "dsm"
FS = 256e3
T = 1 / FS
BW = 1e3
OSR = 128
TR = 5e-9              # bench clock edge
SUPPLIES = ("vdda", "vddd", "vrefp")
RELTOL = 2e-4          # loop transients (see loop())
# Shortest record given an SNDR.  At OSR 128 a record of N cycles has N/256 in-band bins; with the
# Hann window the signal takes 3, DC 2 and the in-band harmonics 3 each, so 2048 cycles leave ONE noise
# bin (ss read 67.99 dB with KLU against 82.29 dB with Sparse, same circuit) and 4096 leave six.
SPECTRUM_MIN_N = 4096
# Bound of a loop transient, in accepted timepoints per clock cycle: a 96-cycle tt record took
# 16658 (173 a cycle, 20431 with the rejected ones); 1000 leaves room for the extracted netlist
# and the corners, and a loop that crawls fails its check instead of running on.
POINTS_PER_CYCLE = 1000
# Truncation-error tolerance of the loop transient (ngspice's default 7).  Part of a cached record's key.
TRTOL = 7
# Matrix solver of the loop transient.  KLU against ngspice's default Sparse, 4096-cycle tt/27C/0.6V
# record, codes 3/3, one thread: SNDR 80.52 / 80.54 dB, power 0.5483 / 0.5482 uW, swing 86.12 / 86.10 mV,
# 1219 / 1372 s of one core.  Part of a cached record's key (blocks/dsm/check.py).
SOLVER = "klu"
# The clock period is measured between p1's rising edges at cycles `skip` and `skip + n - 2`, after
# the supply ramp and the reset: from cycle 2 (during the ramp) a 512-cycle record read 999.997 Hz of
# bandwidth for the bench's exact 1000 Hz, which fails the >= 1000 Hz row at 6 digits.  Part of a
# cached record's key (blocks/dsm/check.py).
PERIOD_EDGES = "p1 rise skip .. skip+n-2"
# Largest transient step of the loop bench (s); it also bounds the error of a p1 crossing time
# (blocks/dsm/check.py: resolved).
TMAX = 60e-9


def _bits(prefix: str, code: int, vdd: str = "{vdd}", ramp: str = "") -> str:
    lev = (lambda on: f"PWL(0 0 {ramp} {vdd})" if on else "0") if ramp else (lambda on: vdd if on else "0")
    return "\n".join(f"V{prefix}_{k} {prefix}_{k} 0 {lev(code >> k & 1)}" for k in range(3))


# ------------------------------------------------------------------ trim ---
@dataclass
class Trim:
    cond: Cond
    trips: dict            # integrator -> [trip V per code]
    code: dict             # integrator -> best code
    trip_err_mv: dict      # integrator -> |trip - vdd/2| at best code (mV)
    gain_db: dict          # integrator -> DC gain at the trip point (best code)


def trim_from(cond: Cond, trips: dict, gains: dict) -> Trim:
    """The Trim of one condition (pure): {integrator: [trip V per code]} and {integrator: [|gain| per code]}
    give the code nearest mid-rail, its |trip - VDD/2| (mV) and the gain there (dB)."""
    code, err, gain = {}, {}, {}
    for i in (1, 2):
        best = int(np.argmin([abs(x - cond.vdd / 2) for x in trips[i]]))
        code[i], err[i] = best, 1e3 * abs(trips[i][best] - cond.vdd / 2)
        gain[i] = float(20 * np.log10(gains[i][best]))
    return Trim(cond, {i: [float(x) for x in trips[i]] for i in (1, 2)}, code, err, gain)


# The trip point of an inverter is the input at which out = in: the operating point of the inverter with
# its output tied to its input.  Each copy is tied through L_TIE (a short at DC, open at F_GAIN) and driven
# through C_DRIVE (open at DC, a short at F_GAIN) from one AC source, so one `op` gives every trip and one
# AC point gives each copy's small-signal gain |v(out)/v(in)| at its own trip (the output pole is above
# 100 kHz at every condition, F_GAIN far below it).
L_TIE, C_DRIVE, F_GAIN = 1e15, 1.0, 1.0


def _tied(i: int, k: int, bits: str) -> list[str]:
    return [f"xI{i}c{k} n{i}_{k} o{i}_{k} {bits} vdd 0 dsm_int{i}inv",
            f"L{i}_{k} o{i}_{k} n{i}_{k} {L_TIE:g}", f"C{i}_{k} n{i}_{k} s {C_DRIVE:g}"]


def trim_grid(netlist: Path, corner: str, conds, tag: str = "") -> dict:
    """Trip point and gain of both integrator inverters at all 8 trim codes at every condition of ``conds``
    (one corner), in ONE deck: 16 copies, each tied out-to-in; per temperature and supply the parameter and
    temperature are set, then one `op` (the trips) and one AC point (the gains).  {Cond: Trim}."""
    conds = sorted(conds, key=lambda c: (c.temp, c.vdd))
    lines = ["Vdd vdd 0 {vdd}", "Vs s 0 dc 0 ac 1"]
    for k in range(8):
        for kk in range(3):
            lines.append(f"Vb{k}_{kk} b{k}_{kk} 0 {'{vdd}' if k >> kk & 1 else 0}")
        for i in (1, 2):
            lines += _tied(i, k, f"b{k}_0 b{k}_1 b{k}_2")
    names = [f"{i}_{k}" for i in (1, 2) for k in range(8)]
    body = []
    for j, c in enumerate(conds):
        body += [*at_condition(c.temp, c.vdd), "op", *(f"let t{j}_{n} = v(o{n})" for n in names),
                 "print " + " ".join(f"t{j}_{n}" for n in names), f"ac lin 1 {F_GAIN:g} {F_GAIN:g}",
                 *(f"let g{j}_{n} = mag(v(o{n})/v(n{n}))" for n in names),
                 "print " + " ".join(f"g{j}_{n}" for n in names)]
    res = run("trim", "\n".join(lines), "\n".join(body), Cond(corner, conds[0].temp, conds[0].vdd), block=BLOCK,
              includes=[netlist], tag=f"_op{len(conds)}{tag}")
    return {c: trim_from(c, {i: [res.value(f"t{j}_{i}_{k}") for k in range(8)] for i in (1, 2)},
                         {i: [res.value(f"g{j}_{i}_{k}") for k in range(8)] for i in (1, 2)})
            for j, c in enumerate(conds)}


_TRIMS: dict = {}          # (netlist text digest, cond, tag) -> Trim: each condition's deck runs once a process


def trims(netlist: Path, conds, tag: str = "") -> dict:
    """The trim search at each condition of ``conds``: one deck per corner (trim_grid) for the
    conditions this process has not measured on this netlist text yet.  {Cond: Trim}."""
    from somni.sim import parallel
    key = hashlib.sha1(Path(netlist).read_bytes()).hexdigest()
    todo = sorted({c for c in conds if (key, c, tag) not in _TRIMS}, key=lambda c: c.label)
    corners = sorted({c.corner for c in todo})
    for part in parallel(lambda k: trim_grid(netlist, k, [c for c in todo if c.corner == k], tag), corners):
        for c, t in part.items():
            _TRIMS[(key, c, tag)] = t
    return {c: _TRIMS[(key, c, tag)] for c in conds}


def trim_search(netlist: Path, cond: Cond, tag: str = "") -> Trim:
    """The trim search at one condition (see trims)."""
    return trims(netlist, [cond], tag)[cond]


def trim_mc(netlist: Path, cond: Cond, seed: int = 1, count: int = 10) -> np.ndarray:
    """Trip points (V) of both integrator inverters at all 8 trim codes over ``count``
    mismatch samples (cond.corner *_mm or mc): shape (count, 2, 8).

    Unlike :func:`trims` (one copy per code, fine without variation), each integrator is ONE
    copy, tied out-to-in as in :func:`trim_grid`, whose trim bits are switched by ``alter`` between
    operating points, so that every code of a sample sees the same mismatched devices, as on silicon."""
    v = cond.vdd
    lines = ["Vdd vdd 0 {vdd}", "Vs s 0 0"]
    lines += [f"Vb_{k} b_{k} 0 0" for k in range(3)]
    lines += [x for i in (1, 2) for x in _tied(i, 0, "b_0 b_1 b_2")]
    body = []
    for code in range(8):
        body += [f"alter Vb_{k} = {v if code >> k & 1 else 0:g}" for k in range(3)]
        body += ["op", *(f"let trip{i}_{code} = v(o{i}_0)" for i in (1, 2)),
                 f"print trip1_{code} trip2_{code}"]
    ctl = "\n".join(body)
    res = monte_carlo("trim_mc", "\n".join(lines), ctl, cond, seed=seed, count=count, block=BLOCK,
                      includes=[netlist])
    out = np.array([[mc_values(res, f"trip{i}_{code}") for code in range(8)] for i in (1, 2)])
    return np.transpose(out, (2, 0, 1))


def trimmed_error_mv(trips: np.ndarray, vdd: float) -> np.ndarray:
    """Per sample and integrator: |trip - VDD/2| at the best code (mV); trips (..., 8)."""
    return 1e3 * np.abs(trips - vdd / 2).min(axis=-1)


# ------------------------------------------------------------------ loop ---
@dataclass
class LoopRun:
    cond: Cond
    n: int
    amp_dbfs: float
    bits: np.ndarray
    x1: np.ndarray           # from mid-rail, samples at the end of each phase
    x2: np.ndarray
    period: float            # measured clock period (s)
    currents: dict           # supply -> average current (A)
    seconds: float
    signal_bin: int
    codes: tuple
    deck: Path = None
    spectrum: sp.Spectrum = None
    table: dict = None       # the linearized waveforms (time + probes) when loop(probes=...) asked for them

    @property
    def fs(self) -> float:
        return 1.0 / self.period

    @property
    def power_w(self) -> float:
        return self.cond.vdd * sum(self.currents.values())

    def swing_mv(self) -> float:
        return 1e3 * float(max(np.abs(self.x1).max(), np.abs(self.x2).max()))


def tone(n: int, amp_dbfs: float, vfs: float, f_target: float = 1000 / 3):
    f, j = sp.coherent_tone(f_target, FS, n)
    return f, j, vfs * 10 ** (amp_dbfs / 20)


def loop_net(cond: Cond, amp: float, freq: float, t0: float, codes, subckt: str = "dsm",
             noise: str = "") -> str:
    """The loop bench's sources and the block instance: supplies ramped over one period, the clock,
    the reset, the input tone (amplitude ``amp`` V, phase 0 at ``t0``) and the trim levels.
    ``noise``: PWL text (blocks/dsm/noise.py: pwl) of a source in series with the tone, integrator
    1's thermal noise referred to the input; "" for none."""
    tone_src = f"SIN({{vdd/2}} {amp:.6g} {freq:.8g} {t0:g} 0 0)"
    vin = f"Vin vin0 0 {tone_src}\nVnoise vin vin0 {noise}" if noise else f"Vin vin 0 {tone_src}"
    return f"""
Vdda vdda 0 PWL(0 0 {T:g} {{vdd}})
Vddd vddd 0 PWL(0 0 {T:g} {{vdd}})
Vrefp vrefp 0 PWL(0 0 {T:g} {{vdd}})
Vss vss 0 0
Vclk clk 0 PULSE(0 {{vdd}} {T:g} {TR:g} {TR:g} {T / 2 - TR:g} {T:g})
Vrst rstn 0 PULSE(0 {{vdd}} {2 * T:g} {TR:g} {TR:g} 1 2)
{vin}
{_bits('t1', codes[0], ramp=f'{T:g}')}
{_bits('t2', codes[1], ramp=f'{T:g}')}
X1 vin clk rstn t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 dout x1 x2 vdda vddd vrefp vss {subckt}
* Newton tolerance: the default reltol 1e-3 (300 uV at 0.3 V per step) left an in-band error
* floor of SNR ~61 dB at tt; 2e-4 gave SNDR 76.2 dB on the same netlist (README).
.option reltol={RELTOL:g} trtol={TRTOL:g}
.options {SOLVER}
"""


# Phase nets of the switches (inside the block): their edges are what break-before-make is about
PHASES = ("p1", "p1b", "p1h", "d1h", "p2", "p2b", "p2h", "eh", "el")


def clock_edges(netlist: Path, cond: Cond, n: int = 12, codes=(3, 3), step: float = 0.5e-9,
                tag: str = "") -> dict:
    """A short loop transient (``n`` cycles, -6 dBFS tone) that keeps the switch phases of
    PHASES at every accepted timepoint (step at most ``step`` s): {"time", "p1", ...} for
    diag.phase_overlaps.  Bounded by count: twice the timepoints the step alone needs."""
    f, _, a = tone(4096, -6.0, cond.vdd / 2)
    vecs = " ".join(f"v(x1.{p})" for p in PHASES)
    net = loop_net(cond, a, f, 0.0, codes) + f".save {vecs}\n"
    ctl = f"tran {step:g} {n * T:g} 0 {step:g} uic\nwrdata edges.txt {vecs}"
    res = run("edges", net, ctl, cond, block=BLOCK, includes=[netlist], tag=tag,
              max_points=int(2 * n * T / step))
    tab = res.table("edges.txt")
    return {"time": tab["time"], **{p: tab[f"v(x1.{p})"] for p in PHASES}}


def loop(netlist: Path, cond: Cond, n: int = 4096, amp_dbfs: float = -6.0, codes=(3, 3), skip: int = 32,
         tmax: float = TMAX, subckt: str = "dsm", tag: str = "", probes: tuple = (), noise_v: float = 0.0,
         noise_seed: int = 1) -> LoopRun:
    """``probes``: extra node voltages (e.g. ``("x1.vx1",)``) to keep; the run then returns its
    waveforms (16 points per cycle) in ``LoopRun.table`` (diagnostics, blocks/dsm/diag.py).
    ``noise_v``: per-cycle rms (V) of the input-referred thermal noise source (blocks/dsm/noise.py),
    a new draw each cycle from ``noise_seed``; 0 for a noiseless record.
    The transient is bounded by count: POINTS_PER_CYCLE x (skip + n) accepted timepoints."""
    extra = "".join(f" v({p})" for p in probes)
    vfs = cond.vdd / 2
    f, j, a = tone(n, amp_dbfs, vfs)
    t0 = skip * T               # the record starts here; tone phase 0 at t0
    tstop = (skip + n) * T
    sub = 16                    # output points per clock cycle (linearize)
    src = nz.pwl(nz.held(skip + n + 1, noise_v, noise_seed), T) if noise_v > 0 else ""
    net = loop_net(cond, a, f, t0, codes, subckt, noise=src) + f"""
* keep only what the record reads: all node voltages of a 4096-cycle record took 3-3.7 GB per
* ngspice process (nine at once ran this 24 GB machine out of memory)
.save v(dout) v(x1) v(x2) v(x1.p1) {" ".join(f"i(V{s[1:]})" for s in SUPPLIES)}{extra}
"""
    meas = "\n".join(f"meas tran i_{s} avg i(V{s[1:]}) from={t0:g} to={tstop:g}" for s in SUPPLIES)
    ctl = f"""tran {T / sub:g} {tstop:g} 0 {tmax:g} uic
rusage totiter traniter tranpoints tranaccept tranrejected trantime
{meas}
meas tran tp1a when v(x1.p1)={cond.vdd / 2:g} rise={skip}
meas tran tp1b when v(x1.p1)={cond.vdd / 2:g} rise={skip + n - 2}
linearize v(dout) v(x1) v(x2){extra}
wrdata loop.txt v(dout) v(x1) v(x2){extra}
"""
    w0 = time.perf_counter()
    res = run("loop", net, ctl, cond, block=BLOCK, includes=[netlist], tag=tag,
              max_points=POINTS_PER_CYCLE * (skip + n))
    budget.add("modulator cycles", skip + n)
    secs = time.perf_counter() - w0
    tab = res.table("loop.txt")
    tt = tab["time"]
    k = np.arange(skip, skip + n)
    idx = lambda frac: np.clip(np.searchsorted(tt, (k + frac) * T - 1e-12), 0, tt.size - 1)
    i_bit = idx(15 / 16)
    bits = np.where(tab["v(dout)"][i_bit] > cond.vdd / 2, 1.0, -1.0)
    mid = cond.vdd / 2
    xs = {}
    for x in ("x1", "x2"):
        v = tab[f"v({x})"]
        xs[x] = np.concatenate([v[idx(7 / 16)], v[i_bit]]) - mid
    period = (res.value("tp1b") - res.value("tp1a")) / (n - 2)
    cur = {s: -res.value(f"i_{s}") for s in SUPPLIES}
    r = LoopRun(cond, n, amp_dbfs, bits, xs["x1"], xs["x2"], period, cur,
                secs, j, tuple(codes), res.deck, table=tab if probes else None)
    if n >= SPECTRUM_MIN_N:
        r.spectrum = analyze(bits, 1.0 / period, j)
    return r


def analyze(bits: np.ndarray, fs: float, j: int) -> sp.Spectrum:
    """In-band SNDR of a bitstream; a stuck (constant) bitstream has no signal: -inf dB."""
    if np.all(bits == bits[0]):
        inf = float("-inf")
        return sp.Spectrum(inf, inf, float("nan"), j, 0.0, 0.0, 0.0, bits.size, fs, fs / (2 * OSR), "hann", 1)
    return sp.analyze(bits, fs, fs / (2 * OSR), signal_bin=j)


# ------------------------------------------------------------ comparator ---
HOLD = 4        # cycles at the low end before the ramp (the first decision precedes any auto-zero)


def comparator_net(n: int, span: float) -> tuple[str, float]:
    """dsm_comp alone: bench clocks p1/p2 and their boosted versions p1h/p2h at 2 VDD (ideal,
    non-overlapping, bench only), vin = x1 = x2 = VDD/2 + a ramp from -span to +span over n cycles (so y moves by the full
    ramp through the summer).  Returns (netlist, ramp slope V/s)."""
    g = 0.05 * T            # non-overlap gap
    tstop = (n + HOLD) * T
    slope = 2 * span / (n * T)
    net = f"""
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Vss vss 0 0
Vp1 p1 0 PULSE(0 {{vdd}} {g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vp1b p1b 0 PULSE({{vdd}} 0 {g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vp2 p2 0 PULSE(0 {{vdd}} {T / 2 + g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vp2b p2b 0 PULSE({{vdd}} 0 {T / 2 + g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vp1h p1h 0 PULSE(0 {{2*vdd}} {g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vp2h p2h 0 PULSE(0 {{2*vdd}} {T / 2 + g:g} {TR:g} {TR:g} {T / 2 - 2 * g - TR:g} {T:g})
Vrst rstn 0 PULSE(0 {{vdd}} {T / 4:g} {TR:g} {TR:g} 1 2)
Vin vin 0 PWL(0 {{vdd/2-{span:g}}} {HOLD * T:g} {{vdd/2-{span:g}}} {tstop:g} {{vdd/2+{span:g}}})
XC vin vin vin p1 p1b p2 p2b p1h p2h rstn q vdda vddd vss dsm_comp
"""
    return net, slope


def comparator_offset(netlist: Path, cond: Cond, seed: int = 1, count: int = 10, n: int = 32,
                      span: float = 0.008) -> np.ndarray:
    """Input-referred comparator offsets (V) of ``count`` mismatch samples (cond.corner *_mm).
    The bit for cycle k is latched at the end of p1 (t = kT + T/2); the first cycle whose bit
    is 1 gives the threshold: offset = ramp(t_k) - 0, resolution 2*span/n."""
    net, slope = comparator_net(n, span)
    ctl = (f"tran {T / 8:g} {(n + HOLD) * T:g} 0 {T / 20:g}\n"
           f"meas tran tflip when v(q)={cond.vdd / 2:g} rise=1 td={(HOLD - 0.5) * T:g}")
    res = monte_carlo("comp_offset", net, ctl, cond, seed=seed, count=count, block=BLOCK, includes=[netlist])
    tf = mc_values(res, "tflip")
    k = np.floor((tf - 0.5 * T) / T)               # the cycle whose p1 end latched the flip
    t_latch = k * T + 0.5 * T
    return -span + slope * (t_latch - HOLD * T)


def comparator_offset_nominal(netlist: Path, cond: Cond, n: int = 32, span: float = 0.008) -> float:
    net, slope = comparator_net(n, span)
    ctl = (f"tran {T / 8:g} {(n + HOLD) * T:g} 0 {T / 20:g}\n"
           f"meas tran tflip when v(q)={cond.vdd / 2:g} rise=1 td={(HOLD - 0.5) * T:g}")
    r = run("comp_nom", net, ctl, cond, block=BLOCK, includes=[netlist])
    tf = r.value("tflip")
    k = np.floor((tf - 0.5 * T) / T)
    return float(-span + slope * (k * T + 0.5 * T - HOLD * T))


# ------------------------------------------------ integrator inverters alone ---
def self_biased(netlist: Path, corner: str, temps, supplies, code: int = 3) -> dict:
    """Both integrator inverters self-biased (input tied to output) at trim ``code``, one deck per
    corner: {Cond.label: {"i1", "i2": supply current (A), "trip1", "trip2": trip - VDD/2 (V)}}."""
    bits = " ".join(f"b{k}" for k in range(3))
    net = "\n".join([*(f"Vb{k} b{k} 0 {'{vdd}' if code >> k & 1 else 0}" for k in range(3)),
                     "Vdd1 vdd1 0 {vdd}", "Vdd2 vdd2 0 {vdd}",
                     f"xI1 o1 o1 {bits} vdd1 0 dsm_int1inv", f"xI2 o2 o2 {bits} vdd2 0 dsm_int2inv"])
    body, keys = [], {}
    for t in temps:
        for v in supplies:
            k = f"t{t:g}_v{round(v * 1000)}"
            keys[Cond(corner, float(t), float(v)).label] = (k, v)
            body += [*at_condition(t, v), "op",
                     f"let i1_{k} = -i(Vdd1)", f"let i2_{k} = -i(Vdd2)", f"let o1_{k} = v(o1)", f"let o2_{k} = v(o2)",
                     f"print i1_{k} i2_{k} o1_{k} o2_{k}"]
    res = run("selfbias", net, "\n".join(body), Cond(corner, 27.0, 0.6), block=BLOCK, includes=[netlist])
    return {lab: {"i1": res.value(f"i1_{k}"), "i2": res.value(f"i2_{k}"),
                  "trip1": res.value(f"o1_{k}") - v / 2, "trip2": res.value(f"o2_{k}") - v / 2}
            for lab, (k, v) in keys.items()}


def small_signal(netlist: Path, cond: Cond, code: int = 3, f: float = 1e5) -> dict:
    """Integrator 1's inverter at its own trip point (a self-biased copy sets it; the measured copy's
    output is held there; Cac holds the trip at AC ground): gm (S), supply current (A), gm per ampere and input capacitance (F, from
    the input admittance at ``f``)."""
    bits = " ".join(f"b{k}" for k in range(3))
    net = "\n".join([*(f"Vb{k} b{k} 0 {'{vdd}' if code >> k & 1 else 0}" for k in range(3)),
                     "Vdd vdd 0 {vdd}", "Vdd2 vdd2 0 {vdd}", f"xR o1 o1 {bits} vdd 0 dsm_int1inv",
                     "Cac o1 0 1", "Vstep in o1 DC 0 AC 1", "Eo out 0 o1 0 1", f"xI in out {bits} vdd2 0 dsm_int1inv"])
    ctl = (f"dc Vstep -1m 1m 0.25m\nwrdata gm.txt i(Eo) i(Vdd2)\nac lin 1 {f:g} {f:g}\n"
           f"let cin = imag(-i(Vstep)) / (2 * pi * {f:g})\nprint cin")
    res = run("smallsignal", net, ctl, cond, block=BLOCK, includes=[netlist])
    t = res.table("gm.txt")
    v = t["v-sweep"] if "v-sweep" in t else t[next(iter(t))]
    j = int(np.argmin(np.abs(v)))
    gm = float(abs(np.gradient(t["i(eo)"], v)[j]))
    i = float(-t["i(vdd2)"][j])
    return {"gm": gm, "i": i, "gm_per_i": gm / i, "cin": res.value("cin")}
