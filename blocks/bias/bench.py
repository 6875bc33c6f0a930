"""ngspice benches of the bias block (bench sources only: supply ramp, boosted clock phases, output load).

* :func:`sweep` -- one deck per process corner: for each temperature and supply a transient from a
  supply ramp (every node at 0 V first), TSTOP long; returns per condition the output current and
  the block's own supply current averaged over the last AVG_WINDOW, and the output current waveform
  (start-up).
* :func:`monte_carlo` -- the same transient at one condition per mismatch sample.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from somni.sim import Cond, at_condition, mc_values, monte_carlo as mc_run, run

from . import design as d

BLOCK = "bias"
T = 1 / d.FS
TR = 5e-9
RAMP = 20e-6            # supply ramp 0 -> VDD
TSTOP = 400e-6          # 102 clock periods
AVG_WINDOW = 50e-6      # the settled figures: mean over the last 50 us (12.8 periods)
TSTEP, TMAX = 50e-9, 100e-9
POINTS = 40000          # accepted timepoints a transient may take (count bound; ~9000 used)
SETTLE_TOL = 0.05       # start-up: within 5 % of the settled output current for good


def bench_net(subckt: str = "bias", ramp: float = RAMP) -> str:
    """Supply ramp, ideal non-overlapping phases at 2 VDD (the modulator's boosted p1h/p2h), the
    output held at VDD/2."""
    g = 0.05 * T
    w = T / 2 - 2 * g - TR
    return f"""
Vdd vdd 0 PWL(0 0 {ramp:g} {{vdd}})
Vph1 ph1 0 PULSE(0 {{2*vdd}} {g:g} {TR:g} {TR:g} {w:g} {T:g})
Vph2 ph2 0 PULSE(0 {{2*vdd}} {T / 2 + g:g} {TR:g} {TR:g} {w:g} {T:g})
Vout out 0 {{vdd/2}}
XB ph1 ph2 vbp vbn out vdd 0 {subckt}
.option reltol=1e-4
"""


def _tran(tag: str, tstop: float = TSTOP) -> str:
    t0 = tstop - AVG_WINDOW
    return (f"tran {TSTEP:g} {tstop:g} 0 {TMAX:g} uic\n"
            f"meas tran iout_{tag} avg i(Vout) from={t0:g} to={tstop:g}\n"
            f"meas tran idd_{tag} avg i(Vdd) from={t0:g} to={tstop:g}\n"
            f"meas tran vx_{tag} avg v(xb.x) from={t0:g} to={tstop:g}\n"
            f"linearize i(Vout)\nwrdata start_{tag}.txt i(Vout)")


def tag_of(temp: float, vdd: float) -> str:
    return f"t{temp:g}_v{round(vdd * 1000):d}"


def sweep(netlist: Path, corner: str, temps, supplies, run_tag: str = "", ramp: float = RAMP) -> dict:
    """{Cond: {"iout": A, "idd": A (own, output excluded), "vx": V (node x, mean), "t": s, "i": A (output
    current)}}."""
    body = []
    for t in temps:
        for v in supplies:
            body += [*at_condition(t, v), _tran(tag_of(t, v), TSTOP - RAMP + ramp)]
    res = run("sweep", bench_net(ramp=ramp), "\n".join(body), Cond(corner, 27.0, 0.6), block=BLOCK,
              includes=[netlist], max_points=int(POINTS * (TSTOP - RAMP + ramp) / TSTOP), tag=run_tag)
    out = {}
    for t in temps:
        for v in supplies:
            k = tag_of(t, v)
            iout = res.value(f"iout_{k}")        # the mirror drives current into the held output
            tab = res.table(f"start_{k}.txt")
            out[Cond(corner, float(t), float(v))] = {
                "iout": iout, "idd": -res.value(f"idd_{k}") - iout, "vx": res.value(f"vx_{k}"), "t": tab["time"],
                "i": tab["i(vout)"]}
    return out


def startup_time(t: np.ndarray, i: np.ndarray, i_final: float, floor: float, tol: float = SETTLE_TOL,
                 period: float = T) -> float:
    """Time (s, from the start of the supply ramp) after which the output current, averaged over each
    clock period (the switched capacitor ripples it within a period), stays within ``tol`` of
    ``i_final`` (pure).  A final current below ``floor`` (the lower bound of the output current) is a
    state stuck at (near) zero current: inf."""
    if not np.isfinite(i_final) or i_final < floor:
        return float("inf")
    k = np.floor(np.asarray(t) / period).astype(int)
    n = int(k.max()) + 1
    cnt = np.bincount(k, minlength=n)
    mean = np.bincount(k, weights=np.asarray(i, dtype=float), minlength=n) / np.maximum(cnt, 1)
    out = (np.abs(mean - i_final) > tol * abs(i_final)) & (cnt > 0)
    if not out.any():
        return 0.0
    return float((np.nonzero(out)[0][-1] + 1) * period)


def monte_carlo(netlist: Path, cond: Cond, seed: int, count: int) -> np.ndarray:
    """Output current (A) of ``count`` mismatch samples at ``cond`` (a *_mm corner)."""
    t0 = TSTOP - AVG_WINDOW
    ctl = (f"tran {TSTEP:g} {TSTOP:g} 0 {TMAX:g} uic\n"
           f"meas tran iout avg i(Vout) from={t0:g} to={TSTOP:g}")
    res = mc_run("bias_mc", bench_net(), ctl, cond, seed=seed, count=count, block=BLOCK, includes=[netlist])
    return mc_values(res, "iout")


if __name__ == "__main__":        # python -m blocks.bias.bench [ramp_s]: start-up from a slower ramp
    import sys
    from somni.sim import parallel
    from . import schematic
    ramp = float(sys.argv[1]) if len(sys.argv) > 1 else RAMP
    nl = schematic.netlist()
    for part in parallel(lambda k: sweep(nl, k, [0.0, 120.0], [0.55, 0.8], run_tag=f"_ramp{ramp:g}", ramp=ramp),
                         ["tt", "ss", "ff", "sf", "fs"]):
        for c, m in part.items():
            t = startup_time(m["t"], m["i"], m["iout"], 0.0)
            print(f"{c.label}: {m['iout'] * 1e9:.2f} nA, within 5 % from {max(t - ramp, 0.0) * 1e6:.1f} us after "
                  f"the {ramp * 1e6:g} us ramp")
