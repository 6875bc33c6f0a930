"""Long forms of the modulator checks: make targets, not CI tests (they do not fit CI's 2-core budget;
spec/gaps.toml lists what they measure).

    python -m blocks.dsm.longform pex   # make dsm-pex: extracted layout, 4096-cycle record at tt/27 C/0.6 V
    python -m blocks.dsm.longform long --cycles 16384
                                        # make dsm-long: the datasheet's SNDR with thermal noise at
                                        # tt/ss/ff/sf/fs, 27 C, 0.6 V, -6 dBFS (and tt without noise),
                                        # records in parallel on the cores; FoM; signoff.json 'long'

    python -m blocks.dsm.longform fitted
                                        # make dsm-fitted: the loop fitted to a 256-cycle record (what CI
                                        # holds the SNDR row with away from tt/27 C/0.6 V) against
                                        # noiseless 4096-cycle records at FITTED_CONDS

(`make dsm-ci1`, the planted Ci1-halved fault's SNDR drop, is ``python -m tests.faults sndr-drop``: a
planted fault lives under tests/, never in the product.)

Each prints its figures against their limits and exits 1 if one fails (2 on bad input or a failed
simulation, with a one-line error).  `make dsm-full` (every row at every condition) is
`python -m somni check --block dsm --full`.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import replace

import math

import numpy as np

from somni import signoff, spec, spectrum as sp
from somni.check import judge
from somni.errors import SomniError
from somni.sim import Cond, parallel

from . import behav, bench, calib, check, circuit, noise

TT = Cond("tt", 27.0, 0.6)
LOOP_IDS = ("sndr", "power", "int_swing", "bandwidth", "osr")


def rows_at_tt() -> list:
    rows = {r.id: r for r in spec.load()}
    return [replace(rows[i], corners=("tt",), supplies=(0.6,), full_corners=()) for i in LOOP_IDS]


def pex(n: int) -> int:
    """Loop rows on the extracted netlist (build/dsm/pex/dsm_pex.spice: make pex BLOCK=dsm first)."""
    rows = rows_at_tt()
    got = check.measure(rows, source="pex", n=n)
    bad = 0
    for r in rows:
        x = judge(r, got[r.id])
        bad += not x.ok
        print(f"{'PASS' if x.ok else 'FAIL'}  {r.id:<10} pex {n} cycles: {_figure(x)} {r.unit}  limit {r.limit_text()}")
    return 1 if bad else 0


def _figure(x) -> str:
    out = []
    for k, v in x.measured.items():
        sd = (x.spread or {}).get(k)
        out.append(f"{k} {v:.6g}" + (f" +-{sd:.2f} (1 sigma; judged {x.judged[k]:.6g})" if sd is not None else ""))
    return "; ".join(out)


LONG_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def long(n: int) -> int:
    """The datasheet's SNDR: records of ``n`` cycles WITH integrator 1's thermal noise at each corner of
    LONG_CORNERS (27 C, 0.6 V, -6 dBFS), and tt without noise, all in parallel (SOMNI_JOBS or the
    cores this process may use).  Prints SNDR +- its spread, the judged figure, SNR/THD where the
    harmonics can be told from the shaped noise, power and the Schreier FoM; writes them into
    build/dsm/signoff.json (section 'long'), which the datasheet prints."""
    rows = {r.id: r for r in spec.load()}
    sndr = rows["sndr"]
    nl = circuit.netlist()
    conds = [Cond(c, 27.0, 0.6) for c in LONG_CORNERS]
    trims = dict(zip(conds, parallel(lambda c: bench.trim_search(nl, c), conds)))
    jobs = [("noise", c) for c in conds] + [("quiet", TT)]

    def one(job):
        kind, c = job
        t = trims[c]
        if kind == "quiet":
            return check.cached_loop(nl, c, n, (t.code[1], t.code[2])), None, None
        return check.noisy_loop(nl, c, n, t)

    done = dict(zip(jobs, parallel(one, jobs)))
    out, bad = {"cycles": n, "records": []}, 0
    for (kind, c), (r, fac, sd) in done.items():
        v = check.sndr_of(r)
        p_uw = r.power_w * 1e6
        rec = {"cond": c.label, "noise": kind == "noise", "sndr_db": v, "power_uw": p_uw,
               "fom_db": v + 10 * math.log10(bench.BW / r.power_w), "codes": list(r.codes)}
        if fac is not None:
            judged = sndr.judged(v, sd)
            ok = sndr.passes(judged)
            bad += not ok
            rec.update(spread_db=sd, judged_db=judged, noise_factor=fac, **{"pass": ok})
            rec.update(split(r, nl, fac["total"], trims[c].gain_db[1], c))
        out["records"].append(rec)
        tag = "with noise" if fac is not None else "NO noise  "
        extra = (f" +-{sd:.2f} (1 sigma) judged {rec['judged_db']:.2f} {'PASS' if rec['pass'] else 'FAIL'};"
                 f" {rec['split']}") if fac is not None else ""
        print(f"{c.label} {n} cycles {tag}: SNDR {v:.2f} dB{extra}; power {p_uw:.4f} uW; FoM {rec['fom_db']:.1f} dB")
    noisy = next((v for (k, c), v in done.items() if k == "noise" and c == TT), None)
    if noisy is not None:
        out["floor"] = floor(noisy, done[("quiet", TT)][0], nl, trims[TT].gain_db[1])
        fl = out["floor"]
        bad += not fl["pass"]
        print(f"{TT.label} {n} cycles, floor with noise against without, lower half of the band: "
              f"{fl['stat_db']:+.2f} dB off the kT/C prediction ({fl['predicted_db']:.2f} dB rise), tolerance "
              f"{fl['tol_db']:.2f} dB ({spec.SPREAD_SIGMAS} spreads): {'PASS' if fl['pass'] else 'FAIL'}")
    f = signoff.update_section("dsm", "long", out)
    print(f"wrote the section 'long' of {f} (the datasheet's long-record table)")
    return 1 if bad else 0


def floor(noisy: tuple, quiet, nl, gain_db: float, count: int = 40) -> dict:
    """The noise is in the record: the noisy record's floor over the lower half of the band against the
    same bench's without noise, less the kT/C prediction (noise.floor_rise), judged within
    SPREAD_SIGMAS spreads of that statistic over ``count`` behavioural pairs of the same length."""
    r, fac, _ = noisy
    vfs = r.cond.vdd / 2
    var = fac["total"] * fac["ktc_v2"]
    bins = noise.low_band_bins(r.n, r.signal_bin)
    pn, pq = sp.power_bins(r.bits * vfs), sp.power_bins(quiet.bits * vfs)
    caps = behav.caps_from_netlist(nl)
    _, rn = behav.records(caps, r.n, fac["total"], gain_db=gain_db, count=count)
    _, rq = behav.records(caps, r.n, 0.0, gain_db=gain_db, count=count)
    ens = [noise.floor_rise(sp.power_bins(a), sp.power_bins(b), var, bins) for a, b in zip(rn, rq)]
    stat = noise.floor_rise(pn, pq, var, bins)
    tol = spec.SPREAD_SIGMAS * float(np.std(ens, ddof=1))
    return {"stat_db": stat, "tol_db": tol, "predicted_db": -noise.floor_rise(pq, pq, var, bins),
            "bins": int(bins.size), "pass": bool(abs(stat) <= tol)}


def split(r, nl, noise_total: float, gain_db: float, c: Cond, margin_db: float = 10.0) -> dict:
    """SNR and THD of a record, or why not: each in-band harmonic must stand ``margin_db`` above the
    mean noise power in its bins of 40 behavioural records of the same length with the same noise."""
    vfs = c.vdd / 2
    p = sp.power_bins(r.bits * vfs)
    _, recs = behav.records(behav.caps_from_netlist(nl), r.n, noise_total, gain_db=gain_db, vdd=c.vdd,
                            temp_c=c.temp, count=40)
    pn = np.mean([sp.power_bins(v) for v in recs], axis=0)
    hb = sp.harmonic_bins(r.signal_bin, r.n, r.n // (2 * bench.OSR), 1)
    apart = {m: sp.separable(p, pn, b, margin_db) for m, b in hb.items()}
    s = r.spectrum
    if apart and all(apart.values()):
        return {"split": f"SNR {s.snr_db:.2f} dB, THD {s.thd_db:.2f} dB", "snr_db": s.snr_db, "thd_db": s.thd_db}
    hidden = [f"HD{m}" for m, ok in apart.items() if not ok]
    return {"split": f"SNR/THD not reported: {', '.join(hidden) or 'no harmonic'} in band not {margin_db:g} dB "
                     f"above the shaped noise in its bins", "snr_db": None, "thd_db": None}


def cli(forms: dict, argv=None, prog: str = "python -m blocks.dsm.longform") -> int:
    """Run one long form by name: {name: fn(cycles) -> exit code}; bad input or a failed simulation is a
    one-line error and exit 2."""
    ap = argparse.ArgumentParser(prog=prog)
    ap.add_argument("form", choices=sorted(forms))
    ap.add_argument("--cycles", type=int, default=check.N_DEFAULT, help="record length (clock cycles)")
    a = ap.parse_args(argv)
    try:
        if a.cycles < check.N_DEFAULT:
            raise SomniError(f"--cycles={a.cycles}: the long form needs at least {check.N_DEFAULT} cycles")
        return forms[a.form](a.cycles)
    except SomniError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def spread(n: int) -> int:
    """The SNDR estimator's spread at the record lengths the project uses (2048, 4096, n), with and
    without the thermal noise measured at tt/27 C/0.6 V: mean and standard deviation over
    behav.SPREAD_COUNT behavioural records with the netlist's caps and trimmed gain."""
    nl = circuit.netlist()
    t = bench.trim_search(nl, TT)
    fac = check.noise_factor(nl, TT, t.code[1])
    caps = behav.caps_from_netlist(nl)
    print(f"{TT.label}: noise factor {fac['total']:.3f} kT/Cs1 per cycle (r1 {fac['r1']:.3f}, a2 {fac['a2']:.3f}), "
          f"gain {t.gain_db[1]:.2f} dB, {behav.SPREAD_COUNT} records per length")
    for total in (0.0, fac["total"]):
        for m in sorted({2048, 4096, n}):
            x = np.array([s.sndr_db for s in behav.ensemble(caps, m, total, gain_db=t.gain_db[1])])
            print(f"  {'with' if total else 'without'} noise, {m:>6} cycles: SNDR {x.mean():.2f} dB, spread "
                  f"{np.std(x, ddof=1):.2f} dB (1 sigma), range {x.min():.1f} .. {x.max():.1f}")
    return 0


# the conditions the fitted loop is held at: CI's four and the row's failing extremes at 0.6 V, ss/27 C
FITTED_CONDS = tuple(Cond(*x) for x in (("tt", 27.0, 0.6), ("ff", 27.0, 0.6), ("ss", 0.0, 0.6), ("ff", 120.0, 0.6),
                                        ("tt", 27.0, 0.8), ("ss", 0.0, 0.8), ("ff", 120.0, 0.8), ("ss", 27.0, 0.6)))
FIT_RECORD = 256          # cycles of the record the loop is fitted to (CI's)
FIT_RUNS = 16             # tone phases of the fitted loop at the long record's length


def fitted(n: int) -> int:
    """At each of FITTED_CONDS, noiseless: a transistor-level record of ``n`` cycles (its SNDR from the FFT)
    and the loop fitted to a FIT_RECORD-cycle record (check.fitted_sndr, the figure CI uses), which must
    read the record's SNDR as calib.agrees holds it, with SPREAD_SIGMAS spreads of a fitted run of ``n``
    cycles (FIT_RUNS tone phases).  All records in parallel."""
    nl = circuit.netlist()
    conds = list(FITTED_CONDS)
    trims = bench.trims(nl, conds)
    jobs = [(c, m) for c in conds for m in (n, FIT_RECORD)]
    recs = dict(zip(jobs, parallel(lambda j: check.cached_loop(nl, j[0], j[1], (trims[j[0]].code[1], trims[j[0]].code[2])),
                                   jobs)))
    w, bad = check.summer_weights(nl), 0
    print(f"{'condition':<15} {'codes':>6} {'record':>9} {'fitted':>15} {'diff':>6} {'tolerance':>9}")
    for c in conds:
        r = recs[(c, n)]
        want = check.sndr_of(r)
        try:
            mean, _, fm = check.fitted_sndr(recs[(c, FIT_RECORD)], w, 0.0)
            f, j, a = bench.tone(n, -6.0, c.vdd / 2)
            _, sd = calib.sndr(calib.records(fm, n, a, f, bench.T, FIT_RUNS), bench.FS, bench.BW, j)
        except SomniError as e:
            print(f"{c.label:<15} FAIL {e}")
            bad += 1
            continue
        tol = spec.SPREAD_SIGMAS * sd
        ok = calib.agrees(mean, want, tol)
        bad += not ok
        print(f"{c.label:<15} {r.codes[0]:>2}/{r.codes[1]:<3} {want:>9.2f} {mean:>9.2f} (fit) {mean - want:>+6.2f} "
              f"{tol:>9.2f}  {'PASS' if ok else 'FAIL'}")
    return 1 if bad else 0


def main(argv=None) -> int:
    return cli({"pex": pex, "long": long, "spread": spread, "fitted": fitted}, argv)


if __name__ == "__main__":
    sys.exit(main())
