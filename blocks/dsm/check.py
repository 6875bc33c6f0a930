"""Spec measurements of block dsm (somni/check.py contract).

measure(rows, source, full) -> {row_id: {Cond.label: value}} for each row.conds(full).

* int_trip / int_gain: both integrator inverters at all 8 trim codes, each tied out-to-in
  (bench.trims: one deck per corner, an operating point and one AC point per condition); the code
  nearest mid-rail is the trim result; trip = worst |trip - VDD/2| of the two inverters (mV), gain =
  the lower small-signal gain at that trip (dB).
* sndr, power, int_swing, bandwidth, osr, supply: one transistor-level transient of the
  whole modulator per condition (bench.loop) with the trim codes found above, a -6 dBFS
  coherent tone, ``n`` clock cycles recorded after 32 settling cycles.
  - sndr: somni.spectrum.analyze of the bitstream (Hann, in-band 0..fs/2/OSR), with integrator 1's
    thermal noise in the record; from a record shorter than bench.SPECTRUM_MIN_N (CI's 256 cycles):
    the loop fitted to that record (blocks/dsm/calib.py), FIT_COUNT runs of FIT_N cycles with the
    thermal noise measured at that condition, their mean SNDR and the spread of one run;
  - power: VDD x (average current of vdda + vddd + vrefp) over the record (uW);
  - int_swing: largest |x1|, |x2| from VDD/2 at the end of each phase (mV);
  - bandwidth: fs/(2 OSR) with fs from the simulated p1 period (Hz, rounded to what the record resolves: resolved);
  - osr: fs / (2 x 1 kHz), the FFT band the SNDR is taken over;
  - supply: at the row's supply (0.55 V): that supply if SNDR there meets the sndr row's
    limit, else the lowest of 0.6 / 0.8 V that does (nan if none).
* int_trip_mc: fixed-seed mismatch Monte Carlo (tt_mm, MC_TRIM_COUNT samples) of both
  integrator inverters at all 8 codes (bench.trim_mc); per sample the best code's
  |trip - VDD/2|, worst sample and integrator (mV).
* comp_offset: fixed-seed mismatch Monte Carlo (tt_mm) of the comparator alone
  (bench.comparator_offset), |mean| + 3 sigma (mV).

Record length: DSM_N (environment, default 4096 cycles); results are cached under
build/dsm/cache keyed by the netlist text and the run parameters.
``source="pex"`` reads build/dsm/pex/dsm_pex.spice (make pex BLOCK=dsm); SomniError if it is missing.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import sys
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np

from somni import BUILD
from somni.errors import SomniError
from somni.spec import SPREAD_SIGMAS
from somni.sim import Cond, parallel

from . import behav, bench, calib, circuit, noise

N_DEFAULT = 4096
SEED = 1
MC_COUNT = 10
LOOP_ROWS = ("sndr", "power", "int_swing", "bandwidth", "osr", "supply")
TRIM_ROWS = ("int_trip", "int_gain")
MC_TRIM_COUNT = 10
MONTE_CARLO = {"comp_offset": (SEED, MC_COUNT), "int_trip_mc": (SEED, MC_TRIM_COUNT)}   # somni.check contract
CACHE = BUILD / "dsm" / "cache"
FIT_N, FIT_COUNT, FIT_SEED = 16384, 8, 1     # the fitted loop's runs (fitted_sndr)
PEX_NETLIST = BUILD / "dsm" / "pex" / "dsm_pex.spice"


def record_length() -> int:
    try:
        return int(os.environ.get("DSM_N", N_DEFAULT))
    except ValueError:
        raise SomniError(f"environment: DSM_N='{os.environ['DSM_N']}' is not an integer") from None


def _key(netlist: Path, *parts) -> str:
    h = hashlib.sha1(Path(netlist).read_bytes())
    h.update(repr(parts).encode())
    return h.hexdigest()[:16]


def cached_loop(netlist: Path, cond: Cond, n: int, codes, amp_dbfs: float = -6.0, use_cache: bool = True,
                **kw) -> bench.LoopRun:
    key = _key(netlist, cond.label, n, tuple(codes), amp_dbfs, sorted(kw.items()), bench.SOLVER, bench.PERIOD_EDGES,
               bench.RELTOL, bench.TRTOL, bench.TMAX)
    f = CACHE / f"loop_{key}.npz"
    if use_cache and f.exists():
        z = np.load(f, allow_pickle=False)
        meta = json.loads(str(z["meta"]))
        r = bench.LoopRun(cond, n, amp_dbfs, z["bits"], z["x1"], z["x2"], meta["period"],
                          meta["currents"], meta["seconds"], meta["signal_bin"], tuple(codes))
        if n >= bench.SPECTRUM_MIN_N:
            r.spectrum = bench.analyze(r.bits, r.fs, r.signal_bin)
        return r
    r = bench.loop(netlist, cond, n=n, amp_dbfs=amp_dbfs, codes=codes, tag=f"_n{n}_a{amp_dbfs:g}", **kw)
    CACHE.mkdir(parents=True, exist_ok=True)
    meta = dict(period=r.period, currents=r.currents, seconds=r.seconds, signal_bin=r.signal_bin)
    np.savez(f, bits=r.bits, x1=r.x1, x2=r.x2, meta=json.dumps(meta))
    return r


def noise_factor(netlist: Path, cond: Cond, code: int, count: int = noise.BRANCH_COUNT) -> dict:
    """Integrator 1's thermal noise at ``cond`` (blocks/dsm/noise.py), cached like a loop record:
    r1 = sampled p1 variance of the branch transient over kT/Cs1, a1_noise = the same from .noise,
    a2 = p2 from .noise, total = r1 + a2 (the bench's per-cycle input-referred variance over kT/Cs1)."""
    f = CACHE / f"noise_{_key(netlist, cond.label, code, count, noise.SEED, noise.METHOD)}.json"
    with _GUARD:
        lock = _LOCKS.setdefault(f, threading.Lock())
    with lock:                    # two records of one condition in a pool measure it once
        if f.exists():
            return json.loads(f.read_text())
        return _noise_factor(netlist, cond, code, count, f)


_GUARD, _LOCKS = threading.Lock(), {}


def _noise_factor(netlist: Path, cond: Cond, code: int, count: int, f: Path) -> dict:
    b = noise.branch_ktc(netlist, cond, count)
    p1, p2 = noise.phase_noise(netlist, cond, 1, code), noise.phase_noise(netlist, cond, 2, code)
    out = dict(cond=cond.label, code=code, r1=b.ratio, count=count, ron={k: float(v) for k, v in b.ron.items()},
               a1_noise=p1.ratio, a2=p2.ratio, flicker_v2=p1.flicker_v2 + p2.flicker_v2, total=b.ratio + p2.ratio,
               ktc_v2=b.ktc_v2)
    CACHE.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(out, indent=1))
    return out


def noisy_loop(netlist: Path, cond: Cond, n: int, trim: bench.Trim, noise_netlist: Path | None = None) -> tuple:
    """The record with integrator 1's thermal noise (the row's SNDR), its noise factor and the
    estimator's spread (dB) at this length: (LoopRun, factor dict, spread).  ``noise_netlist``: the
    netlist whose devices give the noise factor (the schematic's for an extracted record)."""
    codes = (trim.code[1], trim.code[2])
    fac = noise_factor(noise_netlist or netlist, cond, trim.code[1])
    sigma = noise.sigma_v(noise_netlist or netlist, cond, fac["total"])
    r = cached_loop(netlist, cond, n, codes, noise_v=sigma, noise_seed=noise.SEED)
    ens = behav.ensemble(behav.caps_from_netlist(noise_netlist or netlist), n, fac["total"], gain_db=trim.gain_db[1],
                         vdd=cond.vdd, temp_c=cond.temp)
    return r, fac, behav.spread_db(ens)


def _netlist(source: str, netlist: Path | None) -> Path:
    if source == "pex":
        if netlist is None and not PEX_NETLIST.exists():
            raise SomniError(f"dsm: no extracted netlist at {PEX_NETLIST}: run make pex BLOCK=dsm first")
        return Path(netlist or PEX_NETLIST)
    if source != "schematic":
        raise SomniError(f"dsm: unknown source '{source}' (schematic|pex)")
    return Path(netlist) if netlist is not None else circuit.netlist()


def resolved(x: float, n: int, tmax: float = bench.TMAX) -> float:
    """A figure proportional to the measured clock frequency, rounded to what an n-cycle record
    resolves.  The period is the time between two p1 crossings n-2 cycles apart (ngspice `meas when`,
    linear interpolation between accepted points); each crossing is off by less than one time step,
    at most ``tmax``, so the relative error is below 2 tmax / ((n-2) T): 121 ppm at 256 cycles,
    7.5 ppm at 4096.  The figure is rounded to the decade step at or above that bound (1 Hz of the
    bandwidth at 256 cycles, 0.01 Hz at 4096).  Seen at 0.6 V, 256 cycles, for the bench's exact
    1000 Hz: 999.99919 Hz at ss, 1000.00010 Hz at ff; 6 significant digits failed ss's >= 1000 row
    on an error 150 times smaller than the bound."""
    if n < 3 or x <= 0:
        raise SomniError(f"dsm: cannot resolve a clock figure {x!r} from a {n}-cycle record")
    e = math.ceil(math.log10(x * 2 * tmax / ((n - 2) * bench.T)))
    return float(f"{round(x / 10 ** e) * 10 ** e:.{max(0, -e)}f}")


def sndr_of_stuck(r: bench.LoopRun) -> float | None:
    """-inf if the bitstream is stuck at one level over the second half of the record, else None."""
    tail = r.bits[r.bits.size // 2:]
    return float("-inf") if tail.size and np.all(tail == tail[0]) else None


def sndr_of(r: bench.LoopRun) -> float:
    """The record's SNDR (dB); SomniError if the record is too short to give one (bench.SPECTRUM_MIN_N).
    A bitstream stuck at one level over the second half of the record has no signal at any length:
    -inf dB (a working loop at -6 dBFS toggles on about half its cycles; the shorted-integrator fault
    toggled once, 18 cycles into its record, then stuck)."""
    if sndr_of_stuck(r) is not None:
        return float("-inf")
    if r.n < bench.SPECTRUM_MIN_N or r.spectrum is None:
        raise SomniError(f"dsm: a {r.n}-cycle record at {r.cond.label} is too short for an SNDR "
                         f"(bench.SPECTRUM_MIN_N = {bench.SPECTRUM_MIN_N} cycles)")
    return r.spectrum.sndr_db


def fitted_sndr(r: bench.LoopRun, weights: tuple, noise_v: float, extra: np.ndarray | None = None) -> tuple:
    """(mean SNDR, spread of one run, calib.Fitted) of the loop fitted to record ``r`` (calib.fit), run
    FIT_COUNT times for FIT_N cycles with a -6 dBFS coherent tone and ``noise_v`` rms of input noise a
    cycle (each run its own tone phase and draws).  ``weights``: the summer's weights of (vin, x1, x2);
    ``extra``: what the bench added to the input each cycle of the record (its noise draws), None for a
    quiet record.  SomniError if the fit does not stand for the record (calib.stands, calib.records)."""
    vfs = r.cond.vdd / 2
    f, _, a = bench.tone(r.n, r.amp_dbfs, vfs)
    u, du = calib.tone_samples(r.n, a, f, bench.T, extra=extra)
    try:
        fm = calib.fit(calib.samples(r.bits, r.x1[:r.n], r.x2[:r.n], u, du, vfs), weights)
        bad = calib.stands(fm)
        if bad:
            raise calib.ModelError("; ".join(bad))
        f2, j2, a2 = bench.tone(FIT_N, r.amp_dbfs, vfs)
        bits = calib.records(fm, FIT_N, a2, f2, bench.T, FIT_COUNT, noise_v=noise_v, seed=FIT_SEED)
    except calib.ModelError as e:
        raise SomniError(f"dsm: no SNDR from the loop fitted to the {r.n}-cycle record at {r.cond.label}: {e}") from None
    mean, sd = calib.sndr(bits, bench.FS, bench.BW, j2)
    return mean, sd, fm


def summer_weights(netlist: Path) -> tuple:
    """The comparator summer's weights of (vin, x1, x2): Cf0, Cf1, Cf2 over their sum (netlist caps)."""
    c = behav.caps_from_netlist(netlist)
    s = c.cf0 + c.cf1 + c.cf2
    return c.cf0 / s, c.cf1 / s, c.cf2 / s


def _sndr_limit(rows) -> float:
    for r in rows:
        if r.id == "sndr":
            return r.limit
    from somni import spec
    return next(r for r in spec.load() if r.id == "sndr").limit


def measure(rows, source: str = "schematic", full: bool = False, netlist: Path | None = None,
            n: int | None = None, log=None, with_noise: bool = True) -> dict:
    """Measure the dsm rows.  ``netlist``: a (possibly faulted) netlist to measure instead of
    the xschem netlist of blocks/dsm/xschem/dsm.sch (same path otherwise).  ``log``: a dict
    that receives the raw runs (trim results, LoopRuns, MC offsets, noise factors, spreads).
    A record long enough for an SNDR carries integrator 1's thermal noise (``with_noise``), and
    its SNDR comes with the estimator's spread at that length: (SNDR, spread) in dB."""
    nl = _netlist(source, netlist)
    n = n or record_length()
    rows = [r for r in rows if r.block == "dsm"]
    want = {r.id: r.conds(full) for r in rows}
    loop_conds = sorted({c for rid in LOOP_ROWS for c in want.get(rid, [])}, key=lambda c: c.label)
    if "supply" in want:  # fall-back supplies for the lowest-supply search are measured only if needed
        pass
    trim_conds = sorted({c for rid in TRIM_ROWS for c in want.get(rid, [])} | set(loop_conds),
                        key=lambda c: c.label)
    trims = bench.trims(nl, trim_conds)

    schematic = circuit.netlist() if source == "pex" else nl
    spread, factors, fits = {}, {}, {}

    errors: dict[str, str] = {}

    def do_loop(c):
        """The record at ``c``; None if a simulation of it failed (its rows read n/a and fail: the
        error is printed as one line, the other conditions are still measured)."""
        t = trims[c]
        try:
            if n < bench.SPECTRUM_MIN_N or not with_noise:     # no SNDR from it: a noiseless record
                return cached_loop(nl, c, n, (t.code[1], t.code[2]))
            r, factors[c.label], spread[c.label] = noisy_loop(nl, c, n, t, schematic)
        except SomniError as e:
            errors[c.label] = str(e)
            print(f"error: dsm record at {c.label} could not run, its rows fail: {e}", file=sys.stderr, flush=True)
            return None
        return r

    jobs = [("loop", c) for c in loop_conds]
    if "comp_offset" in want:
        jobs += [("mc", c) for c in want["comp_offset"]]
    jobs += [("trim_mc", c) for c in want.get("int_trip_mc", [])]

    def run_job(job):
        kind, c = job
        if kind == "loop":
            return do_loop(c)
        if kind == "trim_mc":
            return bench.trim_mc(nl, c, seed=SEED, count=MC_TRIM_COUNT)
        return bench.comparator_offset(nl, c, seed=SEED, count=MC_COUNT)

    # the long transients first so that the pool stays busy
    done = dict(zip(jobs, parallel(run_job, jobs)))
    loops = {c: done[("loop", c)] for c in loop_conds}
    out: dict[str, dict[str, float]] = {r.id: {} for r in rows}
    for rid in TRIM_ROWS:
        for c in want.get(rid, []):
            t = trims[c]
            out[rid][c.label] = max(t.trip_err_mv.values()) if rid == "int_trip" else min(t.gain_db.values())
    for c, r in loops.items():
        lab = c.label
        if r is None:                       # failed to run: n/a, which fails every row it judges
            for rid in LOOP_ROWS:
                if c in want.get(rid, []) and rid != "supply":
                    out[rid][lab] = float("nan")
            continue
        if c in want.get("sndr", []):
            if r.n < bench.SPECTRUM_MIN_N and sndr_of_stuck(r) is None:     # the loop fitted to the record
                sigma = 0.0
                if with_noise:
                    fac = factors[lab] = noise_factor(schematic, c, trims[c].code[1])
                    sigma = noise.sigma_v(schematic, c, fac["total"])
                try:
                    mean, sd, fits[lab] = fitted_sndr(r, summer_weights(schematic), sigma)
                    out["sndr"][lab] = (mean, sd)
                except SomniError as e:
                    errors[lab] = str(e)
                    print(f"error: {e}", file=sys.stderr, flush=True)
                    out["sndr"][lab] = float("nan")
            else:
                out["sndr"][lab] = (sndr_of(r), spread[lab]) if lab in spread else sndr_of(r)
        if c in want.get("power", []):
            out["power"][lab] = r.power_w * 1e6
        if c in want.get("int_swing", []):
            out["int_swing"][lab] = r.swing_mv()
        if c in want.get("bandwidth", []):
            out["bandwidth"][lab] = resolved(r.fs / (2 * bench.OSR), r.n)
        if c in want.get("osr", []):
            out["osr"][lab] = resolved(r.fs / (2 * bench.BW), r.n)
    if "supply" in want:
        lim = _sndr_limit(rows)
        for c in want["supply"]:
            val = float("nan")
            for v in sorted({c.vdd, 0.6, 0.8}):
                if v < c.vdd:
                    continue
                cc = replace(c, vdd=v)
                if cc not in loops:
                    trims[cc] = bench.trim_search(nl, cc)
                    loops[cc] = do_loop(cc)
                r = loops[cc]
                if r is None:                   # that record failed: the search stops at n/a
                    break
                if sndr_of(r) - SPREAD_SIGMAS * spread.get(cc.label, 0.0) >= lim:
                    val = v
                    break
            out["supply"][c.label] = val
    for c in want.get("int_trip_mc", []):
        err = bench.trimmed_error_mv(done[("trim_mc", c)], c.vdd)
        out["int_trip_mc"][c.label] = float(err.max())
        if log is not None:
            log.setdefault("trim_mc", {})[c.label] = err
    if "comp_offset" in want:
        for c in want["comp_offset"]:
            o = done[("mc", c)]
            out["comp_offset"][c.label] = 1e3 * (abs(float(np.mean(o))) + 3 * float(np.std(o, ddof=1)))
            if log is not None:
                log.setdefault("mc", {})[c.label] = o
    if log is not None:
        log["noise"], log["spread"], log["errors"], log["fits"] = factors, spread, errors, fits
        log["trims"] = trims
        log["loops"] = loops
        log["netlist"] = nl
    return out
