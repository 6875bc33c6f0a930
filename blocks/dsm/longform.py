"""Long forms of the modulator checks: make targets, not CI tests (they do not fit CI's 2-core budget;
spec/gaps.toml lists what they measure).

    python -m blocks.dsm.longform pex   # make dsm-pex: extracted layout, 4096-cycle record at tt/27 C/0.6 V
    python -m blocks.dsm.longform ci1   # make dsm-ci1: Ci1 halved, SNDR drop against nominal (4096 cycles, tt)

Each prints its figures against their limits and exits 1 if one fails (2 on bad input or a failed
simulation, with a one-line error).  `make dsm-full` (every row at every condition) is
`python -m somni check --block dsm --full`.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import replace

from somni import spec
from somni.errors import SomniError
from somni.sim import Cond

from . import check, circuit, faults

TT = Cond("tt", 27.0, 0.6)
LOOP_IDS = ("sndr", "power", "int_swing", "bandwidth", "osr")
# The brief's planted fault "integrator feedback capacitor halved, which drops SNDR": the drop that
# counts as caught (spec/gaps.toml quotes it for the named entry fault_ci1_sndr_drop).
CI1_DROP_DB = 3.0


def _rows_at_tt() -> list:
    rows = {r.id: r for r in spec.load()}
    return [replace(rows[i], corners=("tt",), supplies=(0.6,), full_corners=()) for i in LOOP_IDS]


def pex(n: int) -> int:
    """Loop rows on the extracted netlist (build/dsm/pex/dsm_pex.spice: make pex BLOCK=dsm first)."""
    rows = _rows_at_tt()
    got = check.measure(rows, source="pex", n=n)
    bad = 0
    for r in rows:
        v = got[r.id].get(TT.label, float("nan"))
        ok = r.passes(v)
        bad += not ok
        print(f"{'PASS' if ok else 'FAIL'}  {r.id:<10} pex {TT.label} {n} cycles: {v:.6g} {r.unit}  limit {r.limit_text()}")
    return 1 if bad else 0


def ci1(n: int) -> int:
    """SNDR of the Ci1-halved netlist against the good one, same record length, tt/27 C/0.6 V."""
    rows = [r for r in _rows_at_tt() if r.id == "sndr"]
    good = circuit.netlist()
    nominal = check.measure(rows, netlist=good, n=n)["sndr"][TT.label]
    halved = check.measure(rows, netlist=faults.ci1_halved(good), n=n)["sndr"][TT.label]
    drop = nominal - halved
    ok = drop > CI1_DROP_DB
    print(f"{'PASS' if ok else 'FAIL'}  fault_ci1_sndr_drop {TT.label} {n} cycles: nominal {nominal:.2f} dB, "
          f"Ci1 halved {halved:.2f} dB, drop {drop:.2f} dB  limit > {CI1_DROP_DB:g} dB")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m blocks.dsm.longform")
    ap.add_argument("form", choices=["pex", "ci1"])
    ap.add_argument("--cycles", type=int, default=check.N_DEFAULT, help="record length (clock cycles)")
    a = ap.parse_args(argv)
    try:
        if a.cycles < check.N_DEFAULT:
            raise SomniError(f"--cycles={a.cycles}: the long form needs at least {check.N_DEFAULT} cycles")
        return {"pex": pex, "ci1": ci1}[a.form](a.cycles)
    except SomniError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
