"""An own ngspice bench of the modulator, written apart from blocks/dsm/bench.py, to hold the figures the
product reports (power, integrator swing, bandwidth) against a simulation that shares none of the producing
code: its own sources, its own timing, its own solver (ngspice's default) and its own measurements.

The deck: the block's xschem netlist, instanced by pin NAME (read from its .subckt line); the three
supplies and the trim bits ramped 0 -> VDD over RAMP_PERIODS clock periods; the clock a 0 -> VDD pulse at
the modulator's rate with EDGE edges, its first rise at RAMP_PERIODS periods; rstn low until RESET_PERIODS
periods; vin a -6 dBFS tone at bin TONE_BIN of a 4096-cycle record.  Figures over clock periods FIRST ..
LAST: each supply's average current, the largest |x1|, |x2| from VDD/2 just before each clock edge (the
end of each phase), and the clock rate read from the block's own p1 phase (its rising crossings of VDD/2).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from somni import budget, spec
from somni.corners import SECTIONS, model_lib
from somni.sim import Cond, write_spiceinit

FS = 2 * spec.row("bandwidth").limit * spec.row("osr").limit    # the clock the table's rows imply (256 kHz)
RAMP_PERIODS, RESET_PERIODS = 2, 3
FIRST, LAST = 16, 80     # the clock periods the figures are taken over
EDGE = 4e-9
TONE_BIN, TONE_N = 7, 4096
TMAX = 50e-9
POINTS_PER_PERIOD = 1000  # bound of the transient by count (ngspice 'stop after'): a crawling run fails
SUPPLIES = ("vdda", "vddd", "vrefp")


@dataclass
class Own:
    cond: Cond
    codes: tuple
    currents: dict        # supply -> average current (A), positive into the block
    swing_mv: float
    fs: float

    @property
    def power_w(self) -> float:
        return self.cond.vdd * sum(self.currents.values())


def pins(netlist: Path, top: str = "dsm") -> list[str]:
    m = re.search(rf"^\.subckt\s+{top}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no '.subckt {top}' line")
    return m.group(1).split()


def deck(netlist: Path, c: Cond, codes) -> str:
    per, v = 1 / FS, c.vdd
    ramp = RAMP_PERIODS * per
    amp = (v / 2) * 10 ** (-6 / 20)
    nodes = {"vin": "vin", "clk": "clk", "rstn": "rstn", "dout": "dout", "x1": "x1", "x2": "x2", "vss": "0",
             **{s: s for s in SUPPLIES}}
    src = [f"V{s} {s} 0 PWL(0 0 {ramp:g} {v:g})" for s in SUPPLIES]
    for i, code in zip((1, 2), codes):
        for k in range(3):
            nodes[f"t{i}_{k}"] = f"t{i}_{k}"
            src.append(f"Vt{i}_{k} t{i}_{k} 0 PWL(0 0 {ramp:g} {v if code >> k & 1 else 0:g})")
    src += [f"Vclk clk 0 PULSE(0 {v:g} {ramp:g} {EDGE:g} {EDGE:g} {per / 2 - EDGE:g} {per:g})",
            f"Vrst rstn 0 PWL(0 0 {RESET_PERIODS * per:g} 0 {RESET_PERIODS * per + EDGE:g} {v:g})",
            f"Vin vin 0 SIN({v / 2:g} {amp:.6g} {TONE_BIN * FS / TONE_N:.8g})"]
    names = pins(netlist)
    missing = [p for p in names if p.lower() not in nodes]
    if missing:
        raise ValueError(f"{netlist}: pins {missing} of subckt dsm are not driven by the own bench")
    inst = "Xdut " + " ".join(nodes[p.lower()] for p in names) + " dsm"
    t1, t2 = FIRST * per, LAST * per
    meas = "\n".join(f"meas tran i_{s} avg i(V{s}) from={t1:g} to={t2:g}" for s in SUPPLIES)
    return f"""* own modulator bench @ {c.label}, trim codes {codes[0]}/{codes[1]}
.lib "{model_lib()}" {SECTIONS[c.corner]}
.include "{Path(netlist).resolve()}"
.temp {c.temp:g}
.option reltol=2e-4
{chr(10).join(src)}
{inst}
.save v(x1) v(x2) v(xdut.p1) {' '.join(f'i(V{s})' for s in SUPPLIES)}
.control
stop after {POINTS_PER_PERIOD * LAST}
tran {per / 64:g} {t2:g} 0 {TMAX:g} uic
{meas}
meas tran p1a when v(xdut.p1)={v / 2:g} rise={FIRST}
meas tran p1b when v(xdut.p1)={v / 2:g} rise={LAST - 4}
linearize v(x1) v(x2)
wrdata own.txt v(x1) v(x2)
quit
.endc
.end
"""


def run(netlist: Path, c: Cond, codes, out: Path) -> Own:
    """Run the own deck in ``out``; any ngspice failure, a run stopped at its point bound or a missing
    figure raises (a cross-check that cannot run fails)."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "deck.spice").write_text(deck(netlist, c, codes))
    write_spiceinit(out)
    for f in out.glob("own.txt"):
        f.unlink()
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=out, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    budget.add("ngspice runs", 1)
    budget.add("modulator cycles", LAST)
    log = p.stdout + p.stderr
    (out / "ngspice.log").write_text(log)
    if p.returncode != 0 or re.search(r"interrupted|error|failed|too small", log, re.I):
        raise RuntimeError(f"{out / 'deck.spice'}: own bench failed (exit {p.returncode})")
    val = {k: float(x) for k, x in re.findall(r"^(i_\w+|p1[ab])\s*=\s*(\S+)", p.stdout, re.M)}
    need = [f"i_{s}" for s in SUPPLIES] + ["p1a", "p1b"]
    if any(k not in val for k in need):
        raise RuntimeError(f"{out / 'deck.spice'}: own bench printed no {[k for k in need if k not in val]}")
    t, x1, x2 = np.loadtxt(out / "own.txt", usecols=(0, 1, 3), unpack=True)
    per = 1 / FS
    ends = np.array([RAMP_PERIODS * per + k * per / 2 - 2 * EDGE for k in range(2 * FIRST, 2 * LAST)])
    mid = c.vdd / 2
    swing = max(np.abs(np.interp(ends, t, x1) - mid).max(), np.abs(np.interp(ends, t, x2) - mid).max())
    fs = (LAST - 4 - FIRST) / (val["p1b"] - val["p1a"])
    return Own(c, tuple(codes), {s: -val[f"i_{s}"] for s in SUPPLIES}, 1e3 * float(swing), float(fs))


# Agreement of a reported figure with the own bench (cycles 16..80 against the record's own window): tight
# enough to catch a factor of 2, a supply left out of the power (the digital one is 15 % at tt/0.6 V, a
# third at ss/0.55 V) and min for max.
TOL_POWER = 0.05            # reported power against VDD x the own bench's summed supply currents
TOL_CURRENT = {"vdda": 0.05, "vddd": 0.05, "vrefp": 0.25}   # each supply (vrefp: the DAC's, signal-dependent)
TOL_SWING = 0.25            # largest integrator excursion: the record is longer than the own 64 periods
TOL_FS = 1e-3               # the clock rate behind the bandwidth row


def compare(reported: dict, run_currents: dict, run_codes, own: Own, osr: float) -> list[str]:
    """Problems of the reported figures (pure): ``reported`` {power uW, int_swing mV, bandwidth Hz (where
    reported)}, ``run_currents`` the record's per-supply average currents (A) and trim codes, against the own
    bench.  The power must be VDD x the sum of ALL the record's supplies and agree with the own bench's sum;
    each supply's current, the swing and the clock rate must agree with the own bench's."""
    c, bad = own.cond, []
    if tuple(run_codes) != own.codes:
        bad.append(f"trim codes {tuple(run_codes)} against the own bench's {own.codes}")
    if set(run_currents) != set(SUPPLIES):
        return bad + [f"the record's supplies {sorted(run_currents)} are not {list(SUPPLIES)}"]
    p = reported.get("power", float("nan"))
    total = c.vdd * sum(run_currents.values()) * 1e6
    if not abs(p - total) <= 1e-9 * abs(total):
        bad.append(f"power {p:.6g} uW is not VDD x the sum of the record's supplies ({total:.6g} uW)")
    if not abs(p / (own.power_w * 1e6) - 1) <= TOL_POWER:
        bad.append(f"power {p:.6g} uW against the own bench's {own.power_w * 1e6:.6g} uW")
    for s, tol in TOL_CURRENT.items():
        if not abs(run_currents[s] / own.currents[s] - 1) <= tol:
            bad.append(f"{s} {run_currents[s]:.4g} A against the own bench's {own.currents[s]:.4g} A")
    sw = reported.get("int_swing", float("nan"))
    if not abs(sw / own.swing_mv - 1) <= TOL_SWING:
        bad.append(f"int_swing {sw:.4g} mV against the own bench's {own.swing_mv:.4g} mV")
    if "bandwidth" in reported and not abs(reported["bandwidth"] / (own.fs / (2 * osr)) - 1) <= TOL_FS:
        bad.append(f"bandwidth {reported['bandwidth']:.6g} Hz against the own bench's {own.fs / (2 * osr):.6g} Hz")
    return bad


def describe(reported: dict, run_currents: dict, own: Own) -> str:
    return (f"own bench {own.cond.label} codes {own.codes}: power {own.power_w * 1e6:.4g} uW (reported "
            f"{reported.get('power', float('nan')):.4g}), "
            + ", ".join(f"{s} {own.currents[s] * 1e9:.4g} nA (record {run_currents[s] * 1e9:.4g})" for s in SUPPLIES)
            + f", swing {own.swing_mv:.4g} mV (reported {reported.get('int_swing', float('nan')):.4g}), "
            f"fs {own.fs:.6g} Hz")
