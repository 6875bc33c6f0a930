"""Long form of a planted fault (a make target, not CI): ``python -m tests.faults sndr-drop``
(`make dsm-ci1`): the SNDR of the modulator netlist with the fault dsm_ci1_half applied to a copy,
against the good netlist, same record length (4096 cycles), tt/27 C/0.6 V.  Prints both figures and
the drop; exits 1 when the drop is not more than CI1_DROP_DB (2 on a failed simulation)."""
from __future__ import annotations

import sys

from blocks.dsm import check, circuit
from blocks.dsm.longform import TT, cli, rows_at_tt
from tests.faults import faulted_netlist

# The brief says only that the halved feedback capacitor "drops SNDR": a drop of more than this counts
# as caught (spec/gaps.toml, entry fault_ci1_sndr_drop, quotes it and lists the measured drop).
CI1_DROP_DB = 3.0


def _fig(v):
    return v[0] if isinstance(v, tuple) else v


def sndr_drop(n: int) -> int:
    rows = [r for r in rows_at_tt() if r.id == "sndr"]
    good = circuit.netlist()
    # both records carry the same thermal noise (the good netlist's factor); the figures, not their spreads
    nominal = _fig(check.measure(rows, netlist=good, n=n)["sndr"][TT.label])
    halved = _fig(check.measure(rows, netlist=faulted_netlist("dsm_ci1_half", good), n=n)["sndr"][TT.label])
    drop = nominal - halved
    ok = drop > CI1_DROP_DB
    print(f"{'PASS' if ok else 'FAIL'}  fault_ci1_sndr_drop {TT.label} {n} cycles: nominal {nominal:.2f} dB, "
          f"Ci1 halved {halved:.2f} dB, drop {drop:.2f} dB  limit > {CI1_DROP_DB:g} dB")
    return 0 if ok else 1


def main(argv=None) -> int:
    return cli({"sndr-drop": sndr_drop}, argv, prog="python -m tests.faults")


if __name__ == "__main__":
    sys.exit(main())
