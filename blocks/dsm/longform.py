"""Long forms of the modulator checks: make targets, not CI tests (they do not fit CI's 2-core budget;
spec/gaps.toml lists what they measure).

    python -m blocks.dsm.longform pex   # make dsm-pex: extracted layout, 4096-cycle record at tt/27 C/0.6 V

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

from somni import spec
from somni.errors import SomniError
from somni.sim import Cond

from . import check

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
        v = got[r.id].get(TT.label, float("nan"))
        ok = r.passes(v)
        bad += not ok
        print(f"{'PASS' if ok else 'FAIL'}  {r.id:<10} pex {TT.label} {n} cycles: {v:.6g} {r.unit}  limit {r.limit_text()}")
    return 1 if bad else 0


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


def main(argv=None) -> int:
    return cli({"pex": pex}, argv)


if __name__ == "__main__":
    sys.exit(main())
