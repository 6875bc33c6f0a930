"""vref trim convergence over 30 fixed-seed Monte Carlo samples (tt_mm), through check.mc_trim."""
import numpy as np

from blocks.vref import bench as b
from blocks.vref import check
from blocks.vref import design as d
from somni.sim import Cond
from somni.spec import load


def test_trim_converges_over_30_mc_samples():
    r = check.mc_trim(Cond("tt_mm", 27, 0.6), b.schematic_block(), seed=check.MC_SEED, count=30)
    v = r["v"]          # the same 30 samples at every code (one Monte Carlo, not a second draw)
    # the search lands every sample on its best code ...
    best = np.abs(v - d.TARGET_V).argmin(axis=1)
    assert (r["codes"] == best).all()
    # ... VREF falls monotonically with the code in every sample (no missing code) ...
    assert (np.diff(v, axis=1) < 0).all()
    # ... and the residual is inside the spec row and within ~half an LSB plus the step spread
    limit = next(x for x in load() if x.id == "vref_trim").limit
    assert r["err_pct"].max() <= limit
    lsb = np.abs(np.diff(v, axis=1)).max()
    assert (np.abs(r["after"] - d.TARGET_V) <= 0.5 * lsb + 1e-6).all()
    # the samples really vary: the trim had work to do
    assert r["sigma_mu_before"] > 0.002 and len(set(r["codes"])) >= 2
