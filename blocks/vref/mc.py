"""Monte Carlo of the trimmed reference: sigma/mu before and after the per-sample trim search.

    python -m blocks.vref.mc --count 500 [--seed 5] [--corner tt_mm|mc]
"""
from __future__ import annotations

import argparse
import sys
import time

import numpy as np

from somni import spec
from somni.errors import SomniError
from somni.sim import Cond

from . import bench as b
from . import check
from . import design as d


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.vref.mc")
    ap.add_argument("--count", type=int, default=check.MC_COUNT)
    ap.add_argument("--seed", type=int, default=check.MC_SEED)
    ap.add_argument("--corner", action="append", choices=["tt_mm", "mc"])
    a = ap.parse_args(argv)
    try:
        return run(a)
    except SomniError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def run(a) -> int:
    if a.count < 1:
        raise SomniError(f"python -m blocks.vref.mc: --count={a.count} must be a positive number of samples")
    if a.seed < 0:
        raise SomniError(f"python -m blocks.vref.mc: --seed={a.seed} must be a non-negative integer")
    limit = next(r for r in spec.load() if r.id == "vref_trim").limit
    blk = b.schematic_block()
    worst = 0.0
    for corner in a.corner or ["tt_mm", "mc"]:
        t0 = time.time()
        r = check.mc_trim(Cond(corner, 27, 0.6), blk, seed=a.seed, count=a.count)
        hist = np.bincount(r["codes"], minlength=d.CODES)
        worst = max(worst, float(r["err_pct"].max()))
        print(f"{corner}: n={a.count} seed={a.seed}  before trim: mean {1e3 * r['before'].mean():.2f} mV "
              f"sigma/mu {100 * r['sigma_mu_before']:.3f} %  |  after trim: mean {1e3 * r['after'].mean():.2f} mV "
              f"sigma/mu {100 * r['sigma_mu_after']:.3f} %, max |err| {r['err_pct'].max():.3f} % "
              f"(target {1e3 * d.TARGET_V:.1f} mV)  codes {hist.tolist()}  [{time.time() - t0:.1f} s]")
    ok = worst <= limit
    print(f"{'PASS' if ok else 'FAIL'}  vref_trim: worst |err| {worst:.3f} % (limit {limit:g} %), {a.count} samples, seed {a.seed}")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
