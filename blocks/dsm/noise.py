"""Thermal noise of the modulator: measured where it arises, then carried by the loop bench.

Integrator 1's sampling capacitor Cs1 sets the noise floor (integrator 2, the summer and the
comparator are shaped by the loop).  Each clock cycle leaves two independent charge errors on it:

* p1 (sampling): Cs1 (halves A and B) is charged through S1I and the rail switches MPS1A / MNS1B;
  the charge on the right plates freezes when the rail switches open (bottom-plate sampling).
  :func:`branch_ktc` measures it: the branch's own devices (copied from the netlist), a white
  4kT Ron source in series with each of the three switches (Ron measured at its operating point by
  :func:`switch_ron`, per corner, temperature and supply; numpy draws with a fixed seed, read by
  ngspice's filesource: :func:`white_file`), ``count`` openings; the variance of the sampled charge
  over kT Cs1 is ``r1`` (kT/C gives 1).  ``.noise`` of the same branch (:func:`phase_noise`, phase 1)
  reads lower: the kit's channel-noise model at Vds = 0 is below 4kT/Ron; the bench takes r1.
* p2 (integration): the DAC switch, the vx1 switches and the inverter's channel noise.
  :func:`phase_noise` (phase 2) measures it by ngspice ``.noise`` of integrator 1 in its p2
  configuration (the same devices, DC at the trimmed code): the noise of the charge left on Cs1,
  q = (v(s1ra) + v(s1rb))/2 - v(s1l), from BW to 10 GHz (it aliases to a white floor), over
  kT/Cs1: ``a2``.

The loop bench (bench.loop, ``noise_v``) adds a voltage source in series with vin whose value is a
new Gaussian draw each cycle (fixed seed), changed in the middle of p2 while vin is disconnected
from every capacitor: it is sampled by Cs1 as the switch noise is, per-cycle variance
(r1 + a2) kT/Cs1.  The block netlist stays free of ideal elements; the source belongs to the bench.
Not counted: integrator 2 and the summer (shaped, model.simulate counts them: about 0.1 dB), the
inverter's flicker noise (its in-band part is :func:`phase_noise`'s ``flicker_v2``; row dsm_flicker_share).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from somni import BUILD, budget
from somni import spectrum as sp
from somni.errors import SimError
from somni.sim import Cond, run

from . import design as dsn
from . import model as m

BLOCK = "dsm"
K_B = m.K_B
BRANCH = ("XMNS1I", "XMPS1I", "XMPS1A", "XMNS1B", "XCs1A", "XCs1B")
PHASE2 = ("XMNS1H", "XMPS1H", "XMNS1VA", "XMPS1VA", "XMNS1VB", "XMPS1VB", "XCs1A", "XCs1B", "XCi1", "xI1")
SEED = 1                 # the loop bench's noise draws
METHOD = "branch-filesource, p2-noise"   # part of a cached noise factor's key (blocks/dsm/check.py)
BRANCH_COUNT = 800       # openings of the branch check: the variance is known to sqrt(2/count) = 5 %
STEP_FRAC = 0.75         # the noise source steps at this fraction of each cycle (middle of p2)
F_HI = 10e9              # .noise upper bound (Hz); x1's closed-loop bandwidth is a few MHz


def ktc(c: float, temp_c: float) -> float:
    """kT/C (V^2)."""
    return K_B * (temp_c + 273.15) / c


def instance_lines(netlist: Path, names, subckt: str = "dsm") -> dict[str, str]:
    """The lines of instances ``names`` of ``.subckt subckt`` (continuations joined), by name."""
    want = {n.lower(): n for n in names}
    out, inside = {}, False
    for line in m._logical_lines(Path(netlist).read_text()):
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.split()[0] in want:
            out[want[low.split()[0]]] = line
    missing = [n for n in names if n not in out]
    if missing:
        raise KeyError(f"{netlist}: .subckt {subckt} has no instance(s) {missing}")
    return out


def with_terminal(line: str, k: int, net: str) -> str:
    """The instance line with its k-th node (0 = first) renamed to ``net``."""
    t = line.split()
    t[1 + k] = net
    return " ".join(t)


def caps(netlist: Path) -> tuple[float, float]:
    """(Cs1, Ci1) of the netlist (F)."""
    c = m.read_caps(netlist)
    return c["cs1a"] + c["cs1b"], c["ci1"]


# ---------------------------------------------------------------- benches ---
def boost_level(netlist: Path, cond: Cond, net: str = "d1h", cycles: int = 6) -> float:
    """High level of a clock booster (dsm_boost) loaded by the gates the block puts on ``net``
    (every top-level MOS whose gate is ``net``, other terminals at VDD/2), at the end of the high
    phase of cycle ``cycles``."""
    loads = []
    for line in m._logical_lines(Path(netlist).read_text()):
        t = line.split()
        if t[0][:2].lower() == "xm" and len(t) > 5 and t[2] == net:
            loads.append(" ".join([t[0], "mid", net, "mid", "vss" if "nfet" in line else "vdd"] + t[5:]))
    if not loads:
        raise KeyError(f"{netlist}: no MOS gate on net '{net}'")
    T = 1 / dsn.FS
    net_text = "\n".join(["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vmid mid 0 {vdd/2}",
                          f"Vin in 0 PULSE(0 {{vdd}} {T / 2:g} 5n 5n {T / 2:g} {T:g})",
                          f"xB in {net} vdd vss dsm_boost", *loads])
    t_hi = (cycles + 0.5) * T + T / 2 - 20e-9
    ctl = f"tran {T / 200:g} {t_hi + 1e-9:g} 0 {T / 100:g}\nmeas tran vhi find v({net}) at={t_hi:g}"
    res = run("boost_level", net_text, ctl, cond, block=BLOCK, includes=[netlist], tag=f"_{net}",
              max_points=400 * (cycles + 2))
    return res.value("vhi")


def switch_ron(netlist: Path, cond: Cond, boost: float) -> dict[str, float]:
    """On-resistance (ohm) of the p1 switches at their operating points: S1I (TG, boosted nMOS gate
    at ``boost`` V) between two nodes at VDD/2, MPS1A at vdda, MNS1B at vss; 1 mV across each."""
    ln = instance_lines(netlist, BRANCH[:4])
    net = "\n".join([
        "Vdda vdda 0 {vdd}", "Vss vss 0 0", f"Vd1h d1h 0 {boost:g}", "Vd1a d1a 0 0", "Vp1b p1b 0 0",
        "Vp1 p1 0 {vdd}", "Vin vin 0 {vdd/2}", "Vti s1l 0 {vdd/2+1m}", ln["XMNS1I"], ln["XMPS1I"],
        "Vna na 0 {vdd}", "Vta s1ra 0 {vdd-1m}", with_terminal(ln["XMPS1A"], 0, "na"),
        "Vnb nb 0 0", "Vtb s1rb 0 1m", with_terminal(ln["XMNS1B"], 0, "nb")])
    ctl = "op\nprint abs(i(Vti)) abs(i(Vta)) abs(i(Vtb))"
    res = run("switch_ron", net, ctl, cond, block=BLOCK, includes=[netlist])
    return {k: 1e-3 / res.value(f"abs(i(V{v}))") for k, v in (("s1i", "ti"), ("ps1a", "ta"), ("ns1b", "tb"))}


@dataclass
class Branch:
    cond: Cond
    ron: dict              # switch -> ohm
    count: int
    var_v2: float          # variance of the sampled charge / Cs1 (V^2)
    ktc_v2: float          # kT / Cs1
    nt: float              # noise sample step (s)

    @property
    def ratio(self) -> float:
        return self.var_v2 / self.ktc_v2


def time_constants(r_i: float, r_a: float, r_b: float, c_a: float, c_b: float) -> tuple[float, float]:
    """The two time constants (s), shortest first, of the p1 branch: s1l to vin through r_i, Cs1A /
    Cs1B from s1l to the right plates, which go to their rails through r_a / r_b (pure).  States:
    u = v(right plate) - v(s1l); KCL gives v(s1l) = -(u_a/r_a + u_b/r_b) / G, G = 1/r_i + 1/r_a + 1/r_b,
    and C du/dt = -M u."""
    g = 1 / r_i + 1 / r_a + 1 / r_b
    mm = np.array([[1 / r_a - 1 / (r_a * r_a * g), -1 / (r_a * r_b * g)],
                   [-1 / (r_a * r_b * g), 1 / r_b - 1 / (r_b * r_b * g)]])
    ev = np.linalg.eigvals(np.linalg.solve(np.diag([c_a, c_b]), mm)).real
    return float(1 / ev.max()), float(1 / ev.min())


def white_file(path: Path, tstop: float, nt: float, amps, seed: int, t0: float = 0.0) -> Path:
    """A filesource table (time, one column per source) of independent Gaussian samples every ``nt``
    seconds, rms ``amps`` (V), from numpy's generator with ``seed``: linear interpolation between
    samples gives a one-sided PSD of 2 amp^2 nt at low frequency (ngspice's trnoise does the same, but
    draws its numbers from an unseeded generator, so its records cannot be repeated).  ``t0`` > 0:
    the same draws from time t0 on, moved to start at 0 (a later part of the record, run on its own;
    the first row is the record interpolated at t0)."""
    k = int(math.ceil(tstop / nt)) + 2
    rng = np.random.default_rng(seed)
    data = np.column_stack([np.arange(k) * nt] + [a * rng.standard_normal(k) for a in amps])
    if t0 > 0:
        i0 = int(t0 // nt)
        first = [0.0] + [float(np.interp(t0, data[i0:i0 + 2, 0], data[i0:i0 + 2, j])) for j in range(1, data.shape[1])]
        data = np.vstack([first, data[i0 + 1:]])
        data[1:, 0] -= t0
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, data, fmt="%.7e")
    return path


def branch_ktc(netlist: Path, cond: Cond, count: int = BRANCH_COUNT, seed: int = SEED) -> Branch:
    """Sampled kT/C of Cs1's p1 branch, by transient noise (see the module text): one transient of
    ``count`` openings.  Where ngspice stops it with "Timestep too small" (tt/0.8 V: at 122.304 us,
    the start of d1h's rising edge in opening 797, the same with gmin 1e-15 or 1e-12, itl4 50, gear,
    minbreak, exact pulse widths or another seed, and at 61.23 us with half the time step: an event of
    the time-step control, not of the circuit), the same openings with the same draws run as two
    transients of half the count each (the second reads the draws from its start time on)."""
    boost = boost_level(netlist, cond, "d1h")
    ron = switch_ron(netlist, cond, boost)
    cs1, _ = caps(netlist)
    try:
        v = _openings(netlist, cond, count, seed, boost, ron, cs1, 0, count)
    except SimError as e:
        if "Timestep too small" not in str(e):
            raise
        half = count // 2
        v = np.concatenate([_openings(netlist, cond, count, seed, boost, ron, cs1, 0, half),
                            _openings(netlist, cond, count, seed, boost, ron, cs1, half, count - half)])
    nt = time_constants(ron["s1i"], ron["ps1a"], ron["ns1b"], cs1 / 2, cs1 / 2)[0] / 10
    return Branch(cond, ron, count, float(np.var(v, ddof=1)), ktc(cs1, cond.temp), nt)


def _openings(netlist: Path, cond: Cond, count: int, seed: int, boost: float, ron: dict, cs1: float,
              first: int, n: int) -> np.ndarray:
    """Openings first .. first + n - 1 of the ``count``-opening branch record: the charge sampled
    on Cs1 at each (V, charge / Cs1)."""
    tau_min, tau_max = time_constants(ron["s1i"], ron["ps1a"], ron["ns1b"], cs1 / 2, cs1 / 2)
    nt = tau_min / 10
    track = 8 * tau_max
    ts = track + 40 * nt + 40e-9                 # one opening per ts: track, open, read, reset
    t_open = track
    kt = K_B * (cond.temp + 273.15)
    tstop = n * ts + t_open + 10e-9
    amp = [math.sqrt(2 * kt * ron[k] / nt) for k in ("s1i", "ps1a", "ns1b")]   # white 4kTR up to 1/(2 nt)
    part = "" if (first, n) == (0, count) else f"_f{first}_n{n}"
    src = white_file(BUILD / BLOCK / "noise" / f"branch_{cond.corner}_{cond.temp:g}C_{cond.vdd:.3f}V_c{count}_s{seed}{part}.txt",
                     count * ts + t_open + 10e-9, nt, amp, seed, t0=first * ts)
    ln = instance_lines(netlist, BRANCH)
    edge = 2e-9
    p1 = f"PULSE({{vdd}} 0 {t_open:g} {edge:g} {edge:g} {ts - t_open - 2 * edge:g} {ts:g})"
    p1b = f"PULSE(0 {{vdd}} {t_open:g} {edge:g} {edge:g} {ts - t_open - 2 * edge:g} {ts:g})"
    d1h = f"PULSE({boost:g} 0 {t_open + 20e-9:g} {edge:g} {edge:g} {ts - t_open - 20e-9 - 2 * edge:g} {ts:g})"
    d1a = f"PULSE(0 {{vdd}} {t_open + 20e-9:g} {edge:g} {edge:g} {ts - t_open - 20e-9 - 2 * edge:g} {ts:g})"
    net = "\n".join([
        "Vdda vdda 0 {vdd}", "Vss vss 0 0", f"Vp1 p1 0 {p1}", f"Vp1b p1b 0 {p1b}", f"Vd1h d1h 0 {d1h}",
        f"Vd1a d1a 0 {d1a}", "Vmid mid 0 {vdd/2}",
        "* the three noise sources, in series with S1I, MPS1A and MNS1B (bench only)",
        "Anoise %vd([vin mid na vdda nb vss]) nsrc",
        f'.model nsrc filesource (file="{src}" amploffset=[0 0 0] amplscale=[1 1 1] timeoffset=0 timescale=1 '
        "timerelative=false amplstep=false)",
        ln["XMNS1I"], ln["XMPS1I"], with_terminal(ln["XMPS1A"], 0, "na"), with_terminal(ln["XMNS1B"], 0, "nb"),
        ln["XCs1A"], ln["XCs1B"]])
    ctl = (f"tran {nt:g} {tstop:g} 0 {nt:g}\n"
           f"linearize v(s1ra) v(s1rb) v(s1l)\nwrdata branch.txt v(s1ra) v(s1rb) v(s1l)")
    res = run("ktc_branch", net, ctl, cond, block=BLOCK, includes=[netlist], tag=f"_c{count}_s{seed}{part}",
              max_points=int(10 * tstop / nt))
    budget.add("kT/C branch openings", n)
    tab = res.table("branch.txt")
    tt = tab["time"]
    t_read = np.arange(n) * ts + t_open + 10e-9                # rail switches open, S1I still on
    q = [np.interp(t_read, tt, tab[f"v({r})"] - tab["v(s1l)"]) for r in ("s1ra", "s1rb")]
    return (q[0] + q[1]) / 2                    # equal halves: charge / Cs1


@dataclass
class Phase:
    cond: Cond
    phase: int
    code: int
    white_v2: float        # input-referred, BW .. F_HI (V^2): aliases to a white per-cycle variance
    flicker_v2: float      # input-referred, 1 Hz .. BW (V^2): in band as it is
    ratio: float           # white_v2 / (kT/Cs1)


def phase_noise(netlist: Path, cond: Cond, phase: int, code: int = 3) -> Phase:
    """Integrator 1 in p1 (S1I from vin, right plates on the rails) or in p2 (DAC at vrefp, right
    plates on vx1, the inverter at trim ``code``), ngspice .noise (module text).

    What a phase leaves is the charge on Cs1's right plates when its switches open (in p2 the vx1
    node's charge is conserved less what stays on Cs1), so the input-referred noise is that of
    q = (v(s1ra) + v(s1rb)) / 2 - v(s1l) (equal halves), read by a noiseless bench B source."""
    cs1, _ = caps(netlist)
    if phase == 1:
        boost = boost_level(netlist, cond, "d1h")
        ln = instance_lines(netlist, BRANCH)
        src = "Vin vin 0 DC {vdd/2} AC 1"
        body = ["Vdda vdda 0 {vdd}", "Vss vss 0 0", src, f"Vd1h d1h 0 {boost:g}", "Vd1a d1a 0 0",
                "Vp1b p1b 0 0", "Vp1 p1 0 {vdd}", *ln.values()]
        inp = "Vin"
    elif phase == 2:
        boost = boost_level(netlist, cond, "p2h")
        ln = instance_lines(netlist, PHASE2)
        body = ["Vdda vdda 0 {vdd}", "Vss vss 0 0", "Vrefp vrefp 0 DC {vdd} AC 1", "Veh eh 0 {vdd}",
                "Vehb ehb 0 0", f"Vp2h p2h 0 {boost:g}", "Vp2b p2b 0 0",
                *[f"Vt{k} t1_{k} 0 {'{vdd}' if code >> k & 1 else 0}" for k in range(3)], *ln.values(),
                "* DC operating point only (x1 = vx1 = the trip point): a noiseless 1 POhm",
                "Rdc x1 vx1 1e15 noisy=0"]
        inp = "Vrefp"
    else:
        raise ValueError(f"phase {phase!r}: 1 or 2")
    body.append("Bq q 0 V = (v(s1ra) + v(s1rb)) / 2 - v(s1l)")
    bw = dsn.BW
    ctl = (f"noise v(q) {inp} dec 20 {bw:g} {F_HI:g}\nsetplot noise2\nlet hi = onoise_total\nprint hi\n"
           f"noise v(q) {inp} dec 20 1 {bw:g}\nsetplot noise4\nlet lo = onoise_total\nprint lo")
    res = run(f"p{phase}_noise", "\n".join(body), ctl, cond, block=BLOCK, includes=[netlist], tag=f"_c{code}")
    white = res.value("hi") ** 2
    return Phase(cond, phase, code, white, res.value("lo") ** 2, white / ktc(cs1, cond.temp))


@dataclass
class Factor:
    cond: Cond
    p1: Phase
    p2: Phase

    @property
    def total(self) -> float:
        """Per-cycle input-referred noise variance over kT/Cs1 (both phases)."""
        return self.p1.ratio + self.p2.ratio

    @property
    def flicker_v2(self) -> float:
        return self.p1.flicker_v2 + self.p2.flicker_v2


def factor(netlist: Path, cond: Cond, code: int) -> Factor:
    return Factor(cond, phase_noise(netlist, cond, 1, code), phase_noise(netlist, cond, 2, code))


def sigma_v(netlist: Path, cond: Cond, total: float) -> float:
    """Per-cycle rms (V) of the bench's input noise source for a factor ``total``."""
    return math.sqrt(total * ktc(caps(netlist)[0], cond.temp))


# ------------------------------------------------------------- the source ---
def held(n_cycles: int, sigma: float, seed: int = SEED) -> np.ndarray:
    """One Gaussian value per cycle (V), fixed seed."""
    return sigma * np.random.default_rng(seed).standard_normal(n_cycles)


def pwl(values: np.ndarray, period: float, frac: float = STEP_FRAC, edge: float = 10e-9) -> str:
    """PWL text of a source holding values[k] over cycle k's p1: it steps (``edge`` s) at
    ``frac`` of every cycle, from values[k] to values[k+1]."""
    pts = [f"0 {values[0]:.6e}"]
    for k in range(len(values) - 1):
        t = (k + frac) * period
        pts.append(f"{t:.9e} {values[k]:.6e} {t + edge:.9e} {values[k + 1]:.6e}")
    return "PWL(" + "\n+ ".join(pts) + ")"


# ------------------------------------------------------------- analysis ---
def low_band_bins(n: int, j: int, osr: int = dsn.OSR, h: int = 1) -> np.ndarray:
    """Noise bins of the lower half of the band (bins 1 .. n/(4 osr)) of an n-point record with a
    tone on bin j: without DC's and the tone's window skirts (half-width h) and the in-band harmonics.
    There integrator 1's white thermal noise stands above the loop's shaped quantisation noise, so a
    record with noise reads a floor clearly higher than the same bench without (pure)."""
    kbw = n // (2 * osr)
    use = np.zeros(n // 2 + 1, bool)
    use[h + 1:kbw // 2 + 1] = True
    use[max(0, j - h):j + h + 1] = False
    for b in sp.harmonic_bins(j, n, kbw, h).values():
        use[b] = False
    return np.flatnonzero(use)


def floor_rise(p_noisy: np.ndarray, p_quiet: np.ndarray, var_cycle: float, bins: np.ndarray) -> float:
    """How much higher (dB) a record with noise reads over ``bins`` than the same bench without, less
    what white noise of ``var_cycle`` V^2 per cycle adds there (2 var / n a bin, Hann-scaled bins of
    somni.spectrum.power_bins): 0 dB when the record carries exactly that noise (pure)."""
    n = 2 * (p_noisy.size - 1)
    add = 2 * var_cycle / n * bins.size
    pn, pq = float(p_noisy[bins].sum()), float(p_quiet[bins].sum())
    if not (pn > 0 and pq > 0):
        return float("nan")
    return 10 * math.log10(pn / pq) - 10 * math.log10((pq + add) / pq)


CS1_PROBES = ("x1.s1ra", "x1.s1rb", "x1.s1l")


def on_cs1(table: dict, *, period: float, skip: int, n: int, amp: float, freq: float, drawn: np.ndarray,
           frac: float = 7 / 16) -> tuple[float, float]:
    """How much of the bench's noise a loop record carries on Cs1 (pure): the voltage across Cs1,
    q = (v(s1ra) + v(s1rb)) / 2 - v(s1l), at ``frac`` of each cycle m (late in p1, the input still on),
    regressed on the tone (sin, cos: the input network's lag), a constant and the noise value the
    bench drew for the cycle, ``drawn[m]``.  q follows -(vin + noise): returns (minus the noise
    coefficient, so 1 when all of it is there; the rms residual in V).  ``table``: bench.loop's
    waveforms with CS1_PROBES."""
    t = table["time"]
    m = np.arange(skip, skip + n)
    tr = (m + frac) * period
    v = {p: np.interp(tr, t, table[f"v({p})"]) for p in CS1_PROBES}
    q = (v["x1.s1ra"] + v["x1.s1rb"]) / 2 - v["x1.s1l"]
    ph = 2 * np.pi * freq * (tr - skip * period)
    a = np.column_stack([amp * np.sin(ph), amp * np.cos(ph), np.ones_like(ph), drawn[m]])
    c, *_ = np.linalg.lstsq(a, q, rcond=None)
    return float(-c[3]), float(np.sqrt(np.mean((q - a @ c) ** 2)))
