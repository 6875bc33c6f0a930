"""Transistor-level modulator loop: spec rows at tt/ss/ff, thermal noise in the record, behavioural
agreement, planted faults, comparator mismatch Monte Carlo.

CI form, all in ONE pool (the `primed` fixture fills check's caches, the tests then read them) so
that 2 cores stay busy:
* tt/27 C/0.6 V, 4096 cycles WITH integrator 1's thermal noise (blocks/dsm/noise.py): the SNDR row,
  judged with the estimator's spread at that length (SNDR - 2 sigma), and power, swing, bandwidth, OSR;
* an N_FIT-cycle record at tt/0.6 V with the noise and Cs1's plates probed: the noise the bench drew
  is on the sampling capacitor, all of it (noise.on_cs1);
* N_CORNER-cycle records (noiseless) at tt/27 C/0.8 V, at the cold and hot extremes ss/0 C/0.55 V,
  ss/0 C/0.8 V and ff/120 C/0.8 V, and at ff/27 C/0.6 V (shared/cases/c-dsm-sndr-corners), for power,
  swing and the SNDR of the loop fitted to each record (blocks/dsm/calib.py, with the thermal noise
  measured at that condition); the fitted loop is held against the 4096-cycle record at tt/0.6 V;
  the Ci1-halved (N_CI1) and shorted-integrator (N_X1) faults; an N_PEX_CI-cycle record of the
  extracted layout.
Not in CI (spec/gaps.toml, with the target that measures each): the transistor-level SNDR (4096-cycle
records) away from tt/27 C/0.6 V, the SNDR at the other conditions of the row, the full corner set,
the supply row's 0.55 V records, the in-band floor of a transistor-level record with and without
noise (make dsm-long: a second long record does not fit 60 min on 2 cores), the 4096-cycle extracted
record and the Ci1-halved SNDR drop.
"""
import math
import threading
from dataclasses import replace

import numpy as np
import pytest

from blocks.dsm import behav, bench, calib, check, circuit, noise
from somni import BUILD, gaps, spec
from somni.sim import Cond, parallel
from somni.spec import SPREAD_SIGMAS
from tests import dsm_own_bench
from tests.faults import faulted_netlist

ROWS = {r.id: r for r in spec.load() if r.block == "dsm"}
LOOP_IDS = ("sndr", "power", "int_swing", "bandwidth", "osr", "supply")
SHORT_IDS = ("power", "int_swing", "bandwidth", "sndr")   # what an N_CORNER-cycle record measures (sndr: calib)
NOT_IN_CI = ("supply",)     # its 0.55 V records do not fit the 2-core budget (spec/gaps.toml)

TT = Cond("tt", 27.0, 0.6)
TT08 = Cond("tt", 27.0, 0.8)
FF27 = Cond("ff", 27.0, 0.6)
N_CORNER = 256      # tt/0.8 V and the extremes in CI: power, swing and the fitted loop's SNDR
N_CI1 = 256         # Ci1 halved at tt/0.8 V: caught on integrator swing (189.0 mV in 512 cycles, 190.3 in 1024; row 150)
N_X1 = 128          # x1 shorted to vx1: the bitstream sticks (one toggle 18 cycles in, of 512): SNDR -inf
N_PEX_CI = 256      # extracted-layout record in CI: power and swing only (too short for SNDR)
OWN_FFT_DB = 1.5    # the row's SNDR against an own FFT of the same record (test_sndr_against_an_own_fft)
CASE_RUNS = 16      # tone phases of the fitted loop against the case c-dsm-sndr-corners
N_FIT = 256         # the noise on Cs1: the share regressed from N_FIT cycles (about 0.5 % standard error)
# (corners, temperature, supply, record length) of each CI group; the first is the one 4096-cycle record.
# The cold and hot extremes of the tile's range: ss/0 C/0.55 V (least current), ss/0 C/0.8 V (the cold,
# slow end of the SNDR row's conditions that meets it) and ff/120 C/0.8 V (most current; the hot, fast
# end); ff/27 C/0.6 V is the case c-dsm-sndr-corners'.
GROUPS = ((("tt", "tt_mm"), 27.0, 0.6, None), (("tt",), 27.0, 0.8, N_CORNER), (("ss",), 0.0, 0.55, N_CORNER),
          (("ff",), 120.0, 0.8, N_CORNER), (("ss",), 0.0, 0.8, N_CORNER), (("ff",), 27.0, 0.6, N_CORNER))


def ci_form(r, corners, temp, supply, n):
    """The row at the group's corners, temperature and supply; from a record too short for an SNDR only
    the rows a short record measures (limits unchanged; what CI leaves out is listed in spec/gaps.toml)."""
    if (r.id in NOT_IN_CI or (n < bench.SPECTRUM_MIN_N and r.id not in SHORT_IDS) or supply not in r.supplies
            or temp not in r.temps):
        return replace(r, corners=())
    return replace(r, corners=tuple(c for c in r.corners if c in corners), temps=(temp,), supplies=(supply,))


@pytest.fixture(scope="module")
def netlist():
    return circuit.netlist()


@pytest.fixture(scope="module")
def pex_netlist():
    """The C-only extraction of the modulator layout, made as `make pex BLOCK=dsm --mode c` does."""
    from somni.flow.__main__ import main
    assert main(["pex", "--block", "dsm", "--mode", "c"]) == 0
    assert check.PEX_NETLIST.exists()
    return check.PEX_NETLIST


def _n(n):
    return check.record_length() if n is None else n


_EARLY = {}


def start_early():
    """Start this file's one long transient (the noisy 4096-cycle tt record, with its trim search and
    noise factor) in a background thread; tests/conftest.py calls it when the session collects these
    tests, so that it runs beside the rest of the suite, whose tests mostly keep one core busy at a
    time.  `primed` waits for it; an error in it is raised there.  (A daemon thread: a session that
    stops before `primed` does not wait for it.)"""
    box = {}

    def job():
        try:
            nl = circuit.netlist()
            box["value"] = check.noisy_loop(nl, TT, check.record_length(), bench.trim_search(nl, TT))
        except BaseException as e:            # raised again in primed: a crash is a failed check
            box["error"] = e

    th = threading.Thread(target=job, name="dsm-early", daemon=True)    # a session that stops early exits
    th.start()
    _EARLY["noisy"] = (th, box)


def _early_result():
    th, box = _EARLY["noisy"]
    th.join()
    if "error" in box:
        raise box["error"]
    return box["value"]


@pytest.fixture(scope="module")
def primed(netlist, pex_netlist):
    """Every CI transient of this file in one parallel pool (results land in the caches): the
    schematic at tt/0.6 V with and without noise, the short records, the two loop faults.
    The 4096-cycle extracted record does not fit the CI budget (about 75 min of one core): it is
    `make dsm-pex`, listed in spec/gaps.toml."""
    ci1, x1s = faulted_netlist("dsm_ci1_half", netlist), faulted_netlist("dsm_x1_short", netlist)
    leak = faulted_netlist("dsm_vx1_leak", netlist)
    n_tt = check.record_length()
    # longest first, so that the pool's two cores finish together; the noisy short record last, when the
    # long record's job has measured the noise factor they share (check.noise_factor).  The long record
    # itself runs here only if conftest did not start it early.
    jobs = [] if "noisy" in _EARLY else [("noisy", netlist, TT, n_tt)]
    jobs += [("quiet", netlist, Cond(g[0][0], g[1], g[2]), g[3]) for g in GROUPS[1:]]
    jobs += [("quiet", pex_netlist, TT, N_PEX_CI), ("quiet", ci1, TT08, N_CI1), ("quiet", x1s, TT, N_X1)]
    jobs += [("quiet", leak, FF27, N_CORNER)]
    jobs += [("cs1_noisy", netlist, TT, N_FIT)]
    jobs += [("own", netlist, Cond(g[0][0], g[1], g[2]), None) for g in GROUPS]   # tests/dsm_own_bench.py
    # the thermal noise the fitted loops carry (check.measure reads it from the cache)
    jobs += [("factor", netlist, Cond(g[0][0], g[1], g[2]), None) for g in GROUPS[1:]
             if g[2] in ROWS["sndr"].supplies and g[1] in ROWS["sndr"].temps]

    def one(job):
        kind, nl, c, n = job
        t = bench.trim_search(nl, c)
        codes = (t.code[1], t.code[2])
        if kind == "own":
            return dsm_own_bench.run(nl, c, codes, BUILD / "tests" / "dsm_own" / c.label.replace("/", "_"))
        if kind == "factor":
            return check.noise_factor(nl, c, t.code[1])
        if kind == "noisy":
            return check.noisy_loop(nl, c, n, t)
        if kind == "cs1_noisy":
            sigma = noise.sigma_v(nl, c, check.noise_factor(nl, c, t.code[1])["total"])
            return bench.loop(nl, c, n=n, codes=codes, probes=noise.CS1_PROBES, tag="_cs1", noise_v=sigma,
                              noise_seed=noise.SEED), sigma
        return check.cached_loop(nl, c, n, codes)

    res = parallel(one, jobs)
    out = {j[0]: v for j, v in zip(jobs, res) if j[0] in ("noisy", "cs1_noisy")}
    out["own"] = {j[2]: v for j, v in zip(jobs, res) if j[0] == "own"}
    if "noisy" in _EARLY:
        out["noisy"] = _early_result()
    return {"ci1": ci1, "x1": x1s, "leak": leak, **out}


@pytest.fixture(scope="module")
def nominal(netlist, primed):
    """The loop rows in their CI form and the comparator MC, measured per group with that group's
    record length (the records come from primed's cache)."""
    rows = [ROWS[i] for i in LOOP_IDS] + [ROWS["comp_offset"]]
    got, log = {r.id: {} for r in rows}, {}
    for corners, temp, supply, n in GROUPS:
        sub = [r for r in (ci_form(r, corners, temp, supply, _n(n)) for r in rows) if r.corners]
        lg = {}
        g = check.measure(sub, netlist=netlist, n=_n(n), log=lg)
        for rid, vals in g.items():
            got[rid].update(vals)
        for k in ("loops", "trims", "mc", "noise", "spread", "fits"):
            log.setdefault(k, {}).update(lg.get(k, {}))
    return rows, got, log


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_loop_rows_meet_spec(nominal, corner):
    """Each figure meets its row, or is listed in spec/gaps.toml and still fails or is not measured
    here (gaps.judge: an unmeasured figure is NaN, a FAIL unless listed)."""
    rows, got, _ = nominal
    bad, seen = [], 0
    for r in rows:
        vals = {c.label: got[r.id].get(c.label, float("nan")) for c in r.conds()
                if c.corner == corner or (corner == "tt" and c.corner == "tt_mm")}
        seen += len(vals)
        bad += gaps.judge(r, vals)
    assert seen >= 3, f"no loop rows at {corner}"
    assert not bad, bad


def test_record_is_long_enough(nominal):
    _, _, log = nominal
    tt = next(r for c, r in log["loops"].items() if c.corner == "tt")
    assert tt.n >= 4096 and tt.bits.size == tt.n


def test_behavioural_agrees(nominal, netlist):
    """2^16-sample behavioural loop with the netlist's caps, the measured inverter gain and the
    measured noise factor agrees with the transistor-level SNDR (with noise) at tt within
    behav.MARGIN_DB."""
    _, got, log = nominal
    gain = min(log["trims"][TT].gain_db.values())
    res = behav.compare(netlist, got["sndr"][TT.label][0], gain_db=gain, noise_total=log["noise"][TT.label]["total"])
    assert res["agree"], res


def test_sndr_counts_thermal_noise_and_states_its_spread(nominal, primed):
    """tt/0.6 V: the row's SNDR is the noisy record's, given with the estimator's spread at its length
    (behavioural ensemble, behav.SPREAD_COUNT records), judged SNDR - SPREAD_SIGMAS spreads; the
    noise factor is the measured one (both phases)."""
    _, got, log = nominal
    v, sd = got["sndr"][TT.label]
    r, fac, spread = primed["noisy"]
    assert v == pytest.approx(check.sndr_of(r)) and sd == pytest.approx(spread)
    assert 0.2 < sd < 4.0, sd
    assert log["noise"][TT.label] == fac and fac["total"] == pytest.approx(fac["r1"] + fac["a2"])
    row = replace(ROWS["sndr"], supplies=(0.6,), corners=("tt",), temps=(27.0,))
    assert row.passes(row.judged(v, sd)) == (v - SPREAD_SIGMAS * sd >= row.limit)


def _fitted_tt(primed, netlist, noise_v=None):
    """The loop fitted to the N_FIT-cycle tt/0.6 V record (the bench's noise draws added to its input),
    run with ``noise_v`` of input noise a cycle (None: the record's own sigma)."""
    r, sigma = primed["cs1_noisy"]
    drawn = noise.held(32 + N_FIT + 1, sigma, noise.SEED)[32:32 + N_FIT]
    return check.fitted_sndr(r, check.summer_weights(netlist), sigma if noise_v is None else noise_v, extra=drawn)


def test_fitted_loop_against_the_long_record(nominal, primed, netlist):
    """The loop fitted to a 256-cycle record gives the SNDR of the conditions CI holds without a 4096-cycle
    record; here it is held against the one it has: fitted to the N_FIT-cycle tt/0.6 V record and run with
    the same thermal noise, its SNDR is at most SPREAD_SIGMAS times their spreads combined (the record's,
    from the behavioural ensemble; one fitted run's) above the 4096-cycle record's, and at most that and
    calib.LOW_BIAS_DB below it (calib.agrees: the fitted loop's floor stands above the transistor's)."""
    _, got, _ = nominal
    v, sd = got["sndr"][TT.label]
    mean, msd, fm = _fitted_tt(primed, netlist)
    tol = SPREAD_SIGMAS * math.hypot(sd, msd)
    print(f"tt/27C/0.6V: 4096-cycle record {v:.2f} +- {sd:.2f} dB; fitted loop {mean:.2f} +- {msd:.2f} dB "
          f"(residual {fm.resid:.4f}, comparator {fm.agree:.3f}); tolerance {tol:.2f} dB")
    assert not calib.stands(fm)
    assert calib.agrees(mean, v, tol), (mean, v, tol)


def test_sndr_is_held_at_typical_and_the_extremes(nominal):
    """The brief's CI check: the SNDR row judged at typical and at two extreme corners at least.  CI holds it
    at tt (27 C, 0.6 and 0.8 V), ss/0 C/0.8 V, ff/27 C/0.6 V and ff/120 C/0.8 V; each figure is judged
    (gaps.judge: SNDR - SPREAD_SIGMAS spreads against the row, a listed miss stays listed), and a figure
    moved just past the limit at ONE condition fails that condition alone, on either side."""
    rows, got, log = nominal
    row = ROWS["sndr"]
    held = {lab: v for lab, v in got["sndr"].items()}
    corners = {lab.split("/")[0] for lab in held}
    assert {"tt", "ss", "ff"} <= corners, held
    assert {"ss/0C/0.80V", "ff/120C/0.80V", "ff/27C/0.60V", "tt/27C/0.80V", TT.label} <= set(held), held
    for lab, (v, sd) in held.items():
        assert np.isfinite(v) and 0 < sd < 4, (lab, v, sd)
    assert set(log["fits"]) == set(held) - {TT.label}, sorted(log["fits"])
    for lab, (v, sd) in sorted(held.items()):
        print(f"sndr {lab}: {v:.2f} +- {sd:.2f} dB, judged {row.judged(v, sd):.2f} "
              f"({'fitted loop' if lab in log['fits'] else '4096-cycle record'})")
    passing = [lab for lab, x in held.items() if row.passes(row.judged(*x))]
    assert len(passing) >= 3, held
    for lab in passing:
        for eps, fails in ((-0.01, True), (0.01, False)):
            sd = held[lab][1]
            moved = dict(held, **{lab: (row.limit + SPREAD_SIGMAS * sd + eps, sd)})
            bad = gaps.judge(row, moved)
            assert len(bad) == (1 if fails else 0) and all(lab in b for b in bad), (lab, eps, bad)


def own_fft_sndr(bits: np.ndarray, j: int, osr: int) -> float:
    """SNDR (dB) of a bitstream by an FFT written apart from somni.spectrum: periodic Hann window, mean
    removed; signal = bins j-1..j+1; noise = the mean of every other in-band bin from 2 up (harmonics
    included) times the in-band bin count."""
    n = bits.size
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    p = np.abs(np.fft.rfft((bits - bits.mean()) * w)) ** 2
    kbw = n // (2 * osr)
    others = [k for k in range(2, kbw + 1) if abs(k - j) > 1]
    return float(10 * np.log10(p[j - 1:j + 2].sum() / (p[others].mean() * kbw)))


def test_sndr_against_an_own_fft(nominal, primed):
    """The tt/0.6 V row's SNDR against an FFT of the same bitstream written apart from the product's
    estimator (own_fft_sndr): within OWN_FFT_DB.  The two weight in-band harmonics differently (the own one
    averages them into the noise of 12 bins and scales to 16: at most 10 log10(16/12) = 1.25 dB apart); a
    factor of 2 in the noise power (3 dB) is past it.  On synthetic figures the check fails a doubled
    noise and a signal bin off by one."""
    _, got, _ = nominal
    r = primed["noisy"][0]
    v = got["sndr"][TT.label][0]
    osr = int(ROWS["osr"].limit)
    own = own_fft_sndr(r.bits, r.signal_bin, osr)
    print(f"tt/27C/0.6V: reported {v:.2f} dB, own FFT {own:.2f} dB")
    assert abs(own - v) <= OWN_FFT_DB, (own, v)
    rng = np.random.default_rng(2)
    n, j = r.bits.size, r.signal_bin
    tone = 0.5 * np.sin(2 * np.pi * j * np.arange(n) / n)
    white = 1e-4 * rng.standard_normal(n)
    quiet, loud = tone + white, tone + np.sqrt(2) * white        # the same draws, twice the power
    assert abs(own_fft_sndr(quiet, j, osr) - own_fft_sndr(loud, j, osr) - 10 * np.log10(2)) < 0.01
    assert own_fft_sndr(quiet, j + 2, osr) < own_fft_sndr(quiet, j, osr) - 20


def test_noise_is_in_the_transistor_record(primed):
    """Row dsm_noise_on_cs1, tt/0.6 V, an N_FIT-cycle record with the thermal-noise source: the voltage
    across Cs1 late in p1 carries the noise the bench drew for each cycle (noise.on_cs1), all of it;
    read against another seed's draws (the noise garbled) the share is near 0 and fails."""
    r, sigma = primed["cs1_noisy"]
    f, _, a = bench.tone(N_FIT, -6.0, TT.vdd / 2)
    kw = dict(period=bench.T, skip=32, n=N_FIT, amp=a, freq=f)
    drawn = noise.held(32 + N_FIT + 1, sigma, noise.SEED)
    share, resid = noise.on_cs1(r.table, drawn=drawn, **kw)
    other, _ = noise.on_cs1(r.table, drawn=noise.held(32 + N_FIT + 1, sigma, noise.SEED + 1), **kw)
    row = spec.row("dsm_noise_on_cs1")
    print(f"share of the bench noise on Cs1 {share:.4f} (rms {sigma * 1e6:.1f} uV a cycle; residual {resid * 1e6:.1f} uV); "
          f"against other draws {other:.4f}")
    assert row.passes(share), (share, resid)
    assert not row.passes(other), other


def test_comparator_mc_reproducible(nominal, netlist):
    """Fixed seed: the Monte Carlo offsets are the same numbers on a re-run."""
    from blocks.dsm import bench
    _, _, log = nominal
    lab, first = next(iter(log["mc"].items()))
    again = bench.comparator_offset(netlist, Cond("tt_mm", 27.0, 0.6), seed=check.SEED, count=check.MC_COUNT)
    assert lab == Cond("tt_mm", 27.0, 0.6).label
    assert np.allclose(again, first)


def test_fault_ci1_halved_fails_check(primed):
    """Ci1 halved: the dsm check fails on the integrator swing row at tt/0.8 V.  CI form: an
    N_CI1-cycle record.  (At 0.6 V the L = 0.7 um integrators swung 145.1 mV in 1024 cycles, inside the
    150 mV row: the fault is caught where the row holds at 0.8 V.)"""
    row = replace(ROWS["int_swing"], corners=("tt",), temps=(27.0,), supplies=(0.8,))
    got = check.measure([row], netlist=primed["ci1"], n=N_CI1)
    val = got[row.id][TT08.label]
    assert np.isfinite(val) and not row.passes(val), got


def test_fault_x1_shorted(primed):
    """Integrator 1's output shorted to its virtual ground: no integration, the DAC no longer reaches
    the loop and the bitstream sticks at one level (1 toggle in 512 cycles; a good loop toggles on
    about half its cycles), so the SNDR row reads -inf dB and fails.  (Its swing no longer catches it:
    x2 saturates at -128.7 mV with the L = 0.7 um integrators, under the 150 mV row.)"""
    row = replace(ROWS["sndr"], corners=("tt",), temps=(27.0,), supplies=(0.6,))
    log = {}
    got = check.measure([row], netlist=primed["x1"], n=N_X1, log=log)
    val = got[row.id][TT.label]
    run = next(iter(log["loops"].values()))
    assert val == float("-inf") and not row.passes(val), got
    assert np.count_nonzero(np.diff(run.bits)) < N_X1 // 8, "shorted integrator still toggles"


def test_fault_vx1_leak_fails_sndr_at_ff_alone(nominal, primed):
    """The planted fault tests/faults/dsm_vx1_leak (a leaky "off" pMOS on integrator 1's virtual ground:
    16 nA at ff, 0.86 nA at tt, 27 C) fails the SNDR row at ff/27 C/0.6 V, a condition the good netlist
    meets there (the loop fitted to an N_CORNER-cycle record, without thermal noise: the fault alone)."""
    _, got, _ = nominal
    row = replace(ROWS["sndr"], corners=("ff",), temps=(27.0,), supplies=(0.6,))
    log = {}
    bad = check.measure([row], netlist=primed["leak"], n=N_CORNER, log=log, with_noise=False)[row.id][FF27.label]
    good = got["sndr"][FF27.label]
    print(f"ff/27C/0.6V: good netlist {good[0]:.2f} +- {good[1]:.2f} dB, with the leak {bad[0]:.2f} +- {bad[1]:.2f} dB")
    assert row.passes(row.judged(*good)) and not row.passes(row.judged(*bad)), (good, bad)
    assert not gaps.judge(row, {FF27.label: good}) and gaps.judge(row, {FF27.label: bad})


def test_pex_short_record_tt(primed):
    """Extracted layout, tt/27 C/0.6 V, N_PEX_CI cycles (CI form): the loop runs (the bitstream
    toggles), power and integrator swing meet their rows."""
    rows = [replace(ROWS[i], corners=("tt",), temps=(27.0,), supplies=(0.6,)) for i in ("power", "int_swing")]
    log = {}
    got = check.measure(rows, source="pex", n=N_PEX_CI, log=log)
    run = next(iter(log["loops"].values()))
    assert np.count_nonzero(np.diff(run.bits)) > N_PEX_CI // 8, "extracted loop does not toggle"
    bad = [p for r in rows for p in gaps.judge(r, {c.label: got[r.id].get(c.label, float("nan"))
                                                    for c in r.conds()}, source="pex")]
    assert not bad, bad


def test_ci_holds_the_supply_range(nominal):
    """CI measures the SNDR (with noise) at tt/0.6 V in a 4096-cycle record and at tt/0.8 V (the top of the
    brief's range) from the loop fitted to a 256-cycle record, and power, swing and bandwidth at tt/0.8 V;
    the supply row's 0.55 V records are not in CI: spec/gaps.toml lists each with the target that runs
    it, so `make check` stays the one that can fail there."""
    _, got, log = nominal
    assert sorted(ROWS["sndr"].supplies) == [0.6, 0.8]
    assert np.isfinite(got["sndr"][TT.label][0]), got["sndr"]
    assert np.isfinite(got["int_swing"][TT08.label]) and np.isfinite(got["sndr"][TT08.label][0])
    assert TT08.label in log["fits"] and TT.label not in log["fits"]
    for c in ROWS["supply"].conds():
        g = gaps.listed("supply", c.label)
        assert g is not None and "make check BLOCK=dsm" in g.make, c.label


@pytest.mark.parametrize("g", GROUPS, ids=lambda g: f"{g[0][0]}/{g[1]:g}C/{g[2]:.2f}V")
def test_reported_figures_against_an_own_bench(nominal, primed, g):
    """Power (and each supply's current in it), integrator swing and bandwidth as the check reports them at
    each CI condition, against the own bench (tests/dsm_own_bench.py) at the same condition and trim codes;
    the power row is also held to the sum of all three supplies of its own record."""
    _, got, log = nominal
    c = Cond(g[0][0], g[1], g[2])
    own, run = primed["own"][c], log["loops"][c]
    reported = {k: got[k][c.label] for k in ("power", "int_swing", "bandwidth") if c.label in got[k]}
    print(dsm_own_bench.describe(reported, run.currents, own))
    bad = dsm_own_bench.compare(reported, run.currents, run.codes, own, spec.row("osr").limit)
    assert not bad, bad


def _case_rows(name: str) -> list[list[str]]:
    """The table rows of ../shared/cases/<name>/README.md (a missing case is a failure, not a skip)."""
    from somni import ROOT
    f = ROOT.parent / "shared" / "cases" / name / "README.md"
    assert f.exists(), f"{f} is missing: clone the project beside shared/ (README)"
    rows = [[x.strip() for x in l.strip().strip("|").split("|")] for l in f.read_text().splitlines()
            if l.startswith("|") and not l.startswith("|---")]
    assert len(rows) > 1, f"{f}: no table"
    return rows[1:]


def test_case_c_dsm_power(nominal, primed):
    """shared/cases/c-dsm-power: another bench's supply currents at tt/27C/0.6V and ff/120C/0.8V (trim code 3
    on both integrators, the code the trim search picks there): the own bench reads them again, and the power
    row as the check reports it agrees with the case's sum within dsm_own_bench.TOL_POWER."""
    _, got, _ = nominal
    rows = _case_rows("c-dsm-power")
    assert len(rows) == 2
    for cells in rows:
        corner, temp, vdd = [x.strip() for x in cells[0].split("/")]
        c = Cond(corner, float(temp.rstrip(" C")), float(vdd.rstrip(" V")))
        cur = dict(zip(dsm_own_bench.SUPPLIES, (float(x) * 1e-6 for x in cells[1:4])))
        power = float(cells[4])
        own = primed["own"][c]
        assert own.codes == (3, 3), own.codes
        for s, tol in dsm_own_bench.TOL_CURRENT.items():
            assert abs(own.currents[s] / cur[s] - 1) <= tol, (c.label, s, own.currents[s], cur[s])
        assert abs(own.power_w * 1e6 / power - 1) <= dsm_own_bench.TOL_POWER, (c.label, own.power_w, power)
        assert abs(got["power"][c.label] / power - 1) <= dsm_own_bench.TOL_POWER, (c.label, got["power"][c.label])


def test_case_c_dsm_sndr_corners(nominal, primed, netlist):
    """shared/cases/c-dsm-sndr-corners: another bench's noiseless SNDR (Hann) at ff/27C/0.6V and tt/27C/0.6V
    with a tone at bin 7 of 4096 (its third harmonic out of band).  CI picks the case's trim codes there,
    holds the SNDR row at both (judged, with thermal noise: the 4096-cycle record at tt, the fitted loop at
    ff), reads the case's power within dsm_own_bench.TOL_POWER, and the loop fitted at each condition, run
    noiseless at the case's tone (CASE_RUNS tone phases, 4096 cycles after 64), reads the case's SNDR as
    calib.agrees holds it to a record, with SPREAD_SIGMAS spreads of one such 4096-cycle run."""
    _, got, log = nominal
    rows = _case_rows("c-dsm-sndr-corners")
    assert len(rows) == 2
    row = ROWS["sndr"]
    for cells in rows:
        corner, temp, vdd = [x.strip() for x in cells[0].split("/")]
        c = Cond(corner, float(temp.rstrip(" C")), float(vdd.rstrip(" V")))
        codes = tuple(int(x) for x in cells[1].split("/"))
        sndr_case, power_case = float(cells[2]), float(cells[4])
        assert (log["trims"][c].code[1], log["trims"][c].code[2]) == codes, (c.label, log["trims"][c].code)
        v, sd = got["sndr"][c.label]
        assert row.passes(row.judged(v, sd)) and not gaps.judge(row, {c.label: (v, sd)}), (c.label, v, sd)
        assert abs(got["power"][c.label] / power_case - 1) <= dsm_own_bench.TOL_POWER, (c.label, got["power"][c.label])
        fm = _fitted_tt(primed, netlist)[2] if c == TT else log["fits"][c.label]
        n, j = 4096, 7
        a = c.vdd / 2 * 10 ** (-6 / 20)
        mean, spread = calib.sndr(calib.records(fm, n, a, j / n * bench.FS, bench.T, CASE_RUNS, settle=64),
                                  bench.FS, bench.BW, j)
        print(f"{c.label}: case {sndr_case:.2f} dB; the fitted loop at its tone {mean:.2f} +- {spread:.2f} dB "
              f"(row's figure {v:.2f} +- {sd:.2f})")
        assert calib.agrees(mean, sndr_case, SPREAD_SIGMAS * spread), (c.label, mean, spread, sndr_case)
