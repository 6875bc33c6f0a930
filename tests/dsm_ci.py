"""The modulator's CI form: the transistor-level loop records tests/test_dsm_loop.py holds against
the table, started in the background as soon as the session has collected them (tests/conftest.py),
so that they fill the cores the rest of the suite leaves idle (a 2-core run of the rest alone kept
the cores ~70 % busy).  The records land in check.cached_loop's cache; the tests wait for them.

Record lengths: 4096 cycles at tt, ss and ff (0.6 V, 27 C), as `make check BLOCK=dsm` runs them.
A 2048-cycle record leaves one noise bin in band after the signal, its skirt and the second
harmonic are taken out (ss read 67.99 dB with KLU against 82.29 dB with Sparse): too few to call
an SNDR.  The planted faults are as short as the rows that catch them allow.  The extracted
layout's record runs in the foreground: its extraction shares build/dsm/layout with
tests/test_dsm_layout.py.
"""
from __future__ import annotations

from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from blocks.dsm import bench, check, circuit, faults
from somni import spec
from somni.sim import Cond, jobs

TT = Cond("tt", 27.0, 0.6)
N_CORNER = check.N_DEFAULT   # tt, ss, ff
N_CI1 = 1024                 # Ci1 halved: caught on the integrator swing (157.8 mV vs 150 at 1024 cycles)
N_X1 = 512                   # x1 shorted to vx1: caught on swing and a stuck bitstream
N_PEX = 512                  # extracted layout: power and swing rows, the loop toggles
TAG = "_ci"                  # own run folders for the background trim searches (the foreground runs the same decks)

_started: dict[tuple, Future] = {}


def records() -> dict[str, tuple[Path, Cond, int]]:
    """name -> (netlist, condition, cycles) of every background record; writes the netlists."""
    nl = circuit.netlist()
    out = {c: (nl, Cond(c, 27.0, 0.6), N_CORNER) for c in next(r for r in spec.load() if r.id == "sndr").corners}
    out["ci1"] = (faults.ci1_halved(nl), TT, N_CI1)
    out["x1"] = (faults.x1_shorted(nl), TT, N_X1)
    return out


def run(job: tuple[Path, Cond, int]) -> bench.LoopRun:
    nl, c, n = job
    t = bench.trim_search(nl, c, tag=TAG)
    return check.cached_loop(nl, c, n, (t.code[1], t.code[2]))


def start() -> dict[str, Future]:
    """Start the records (once): the netlists are written here, in the caller's thread; the
    transients run on a pool of somni.sim.jobs() workers, longest first."""
    if not _started:
        recs = records()
        pool = ThreadPoolExecutor(max_workers=jobs(), thread_name_prefix="dsm_ci")
        for name, job in recs.items():
            _started[(name, job)] = pool.submit(run, job)
        pool.shutdown(wait=False)
    return {name: f for (name, _), f in _started.items()}


def wait() -> dict[str, tuple[tuple[Path, Cond, int], bench.LoopRun]]:
    """Block until every record is in; a failed record raises here (a failed test, never a skip)."""
    start()
    return {name: (job, f.result()) for (name, job), f in _started.items()}
