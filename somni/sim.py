"""Thin ngspice harness: write a deck into build/, run ngspice in batch, parse results.

A deck is the kit's .lib section for the corner, the temperature, a `vdd` parameter,
the caller's netlist and the caller's .control body.  Results come back from
  - scalars: every `name = number` line ngspice prints (print, meas, echo),
  - tables:  every `wrdata <file>` written in the run folder (header = vector names).
Anything that looks like a failed simulation (error, failed measure, missing vector,
non-convergence, a transient stopped at its point bound, non-zero exit) raises SimError
naming the deck: a failed simulation is a failed check, never a pass and never a skip.

Every run is bounded by counts, never by seconds: one OpenMP thread (`set num_threads=1` in
the run folder's .spiceinit), Newton iterations per operating point / timepoint (ITL1, ITL4),
and, for a transient given ``max_points``, ngspice's `stop after N` accepted timepoints.
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

import numpy as np

from . import BUILD, budget
from .corners import STATISTICAL, TYPICAL, lib_line, spinit
from .errors import SimError, SpecError, require_tool

# Output lines that mean the run is not to be trusted.
_FAIL = re.compile(
    r"(^\s*error\b|error:|\bfailed!|is not available|timestep too small|singular matrix|"
    r"simulation\(s\) aborted|too few args|unknown command|syntax error|no convergence|gmin stepping failed|source stepping failed|"
    r"doanalyses:|could not find|unknown subckt|unknown model|fatal)",
    re.IGNORECASE | re.MULTILINE,
)
_STOPPED = re.compile(r"condition met: stop|^\s*tran simulation interrupted", re.IGNORECASE | re.MULTILINE)
_SCALAR = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)


@dataclass(frozen=True)
class Cond:
    """One operating condition: process corner, temperature (C) and supply (V)."""

    corner: str = TYPICAL
    temp: float = 27.0
    vdd: float = 0.6

    @property
    def label(self) -> str:
        return f"{self.corner}/{self.temp:g}C/{self.vdd:.2f}V"


@dataclass
class Result:
    deck: Path
    log: str
    scalars: dict[str, list[float]] = field(default_factory=dict)
    tables: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)

    def value(self, name: str) -> float:
        """The one value printed under `name` (SimError if absent or repeated)."""
        vals = self.scalars.get(name.lower())
        if not vals:
            raise SimError(f"{self.deck}: no value '{name}' in the ngspice output")
        if len(vals) != 1:
            raise SimError(f"{self.deck}: '{name}' printed {len(vals)} times, expected once")
        return vals[0]

    def values(self, name: str) -> list[float]:
        vals = self.scalars.get(name.lower())
        if not vals:
            raise SimError(f"{self.deck}: no value '{name}' in the ngspice output")
        return vals

    def table(self, fname: str) -> dict[str, np.ndarray]:
        if fname not in self.tables:
            raise SimError(f"{self.deck}: ngspice wrote no table '{fname}'")
        return self.tables[fname]


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


def spice_number(tok: str) -> float:
    """Parse a SPICE number with optional scale suffix ('1.5p', '2meg', '3e-15F')."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", tok)
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    val = float(m.group(1))
    suf = m.group(2).lower()
    for s in ("meg", "mil", "f", "p", "n", "u", "m", "k", "g", "t"):
        if suf.startswith(s):
            return val * _SUFFIX[s]
    return val


def jobs() -> int:
    """Parallel ngspice runs: SOMNI_JOBS, else the machine's cores."""
    env = os.environ.get("SOMNI_JOBS")
    if env:
        try:
            n = int(env)
        except ValueError:
            raise SpecError(f"environment: SOMNI_JOBS='{env}' is not an integer") from None
        if n < 1:
            raise SpecError(f"environment: SOMNI_JOBS={n} must be >= 1")
        return n
    try:
        return max(1, len(os.sched_getaffinity(0)))   # the cores this process may use (CI may pin 2)
    except AttributeError:
        return os.cpu_count() or 2


# Progress lines on stderr (`python -m somni check|signoff` turns them on): one line when a transient
# bounded by a point count starts (the long records) and one when any run ends, with its seconds, so a
# sign-off that runs for hours shows what it is doing.  Off under the test suite.
PROGRESS = False


def _progress(text: str) -> None:
    if PROGRESS:
        print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


# Newton iteration bounds (ngspice's defaults, written into every deck so that the bound is stated).
ITL1 = 100   # DC operating point
ITL4 = 10    # one transient timepoint
THREADS = 1  # OpenMP threads per ngspice run: the harness runs one process per core

# ngspice's default GMIN (1e-12 S) across every junction swamps picoamp currents: it made the
# two-nMOS reference look 50x worse in TC and line sensitivity (docs/hand_analysis.md).
GMIN = 1e-18


def deck_text(title: str, netlist: str, control: str, cond: Cond, params: dict | None = None,
              includes: Sequence[Path | str] = ()) -> str:
    lines = [f"* {title} @ {cond.label}", lib_line(cond.corner, f"deck {title}: corner"),
             f".temp {cond.temp:g}", f".option gmin={GMIN:g} itl1={ITL1} itl4={ITL4}", f".param vdd={cond.vdd:g}"]
    for k, v in (params or {}).items():
        lines.append(f".param {k}={v}")
    lines += [f'.include "{Path(p).resolve()}"' for p in includes]
    lines += [netlist.strip(), ".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale",
              control.strip(), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _read_table(path: Path) -> dict[str, np.ndarray]:
    with path.open() as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise SimError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def _context(log: str, m: re.Match) -> str:
    """The failing line plus the next non-empty one (ngspice splits its messages)."""
    lines = [l.strip() for l in log[m.start():].splitlines() if l.strip()]
    line = log[:m.start()].rsplit("\n", 1)[-1] + (lines[0] if lines else "")
    more = lines[1] if len(lines) > 1 else ""
    return f"{line.strip()} {more[:160]}".strip()


def run(title: str, netlist: str, control: str, cond: Cond = Cond(), *, block: str = "sim",
        params: dict | None = None, includes: Sequence[Path | str] = (), max_points: int | None = None,
        tag: str = "") -> Result:
    """Write the deck into build/<block>/sim/<title>/<cond>[tag]/ and run it; raise SimError on failure.

    ``max_points``: the transient of this deck stops after that many accepted timepoints
    (`stop after N`), and a run that reaches the bound is a failed check naming deck and count."""
    exe = require_tool("ngspice")
    if max_points is not None:
        if not isinstance(max_points, int) or max_points < 1:
            raise SpecError(f"run({title}): max_points={max_points!r} must be a positive integer")
        control = f"stop after {max_points}\n{control.strip()}"
    text = deck_text(title, netlist, control, cond, params, includes)
    slug = re.sub(r"[^\w.-]+", "_", f"{cond.corner}_{cond.temp:g}C_{cond.vdd:.3f}V{tag}")
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    rundir = BUILD / block / "sim" / title / f"{slug}_{digest}"
    rundir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(rundir)
    for old in rundir.glob("*.txt"):
        old.unlink()
    deck = rundir / "deck.spice"
    deck.write_text(text)
    budget.add("ngspice runs", 1)
    what = f"ngspice {title} {cond.label}{tag}"
    if max_points is not None:
        _progress(f"{what}: started (transient, at most {max_points} timepoints)")
    t0 = time.monotonic()
    proc = subprocess.run([exe, "-b", deck.name], cwd=rundir, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    _progress(f"{what}: ended after {time.monotonic() - t0:.0f} s")
    log = proc.stdout + "\n" + proc.stderr
    (rundir / "ngspice.log").write_text(log)
    if max_points is not None and _STOPPED.search(log):
        raise SimError(f"{deck}: transient stopped at its bound of {max_points} accepted timepoints "
                       f"(stop after {max_points}) before tstop")
    bad = _FAIL.search(log)
    if proc.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {proc.returncode}"
        raise SimError(f"{deck}: ngspice failed: {_context(log, bad) if bad else why}")
    res = Result(deck=deck, log=log)
    for name, num in _SCALAR.findall(proc.stdout):
        res.scalars.setdefault(name.lower(), []).append(float(num))
    for t in rundir.glob("*.txt"):
        res.tables[t.name] = _read_table(t)
    return res


def at_condition(temp: float, vdd: float) -> list[str]:
    """Control lines that move a running deck to another temperature and supply: the `vdd` parameter is
    altered and re-evaluated (`reset`), then the temperature set (after `reset`, which undoes it), so one
    deck of one corner sweeps its temperatures and supplies."""
    return [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}"]


def write_spiceinit(rundir: Path) -> Path:
    """The kit's spinit (ngbehavior=hsa) plus one OpenMP thread: the .spiceinit of every run folder."""
    f = Path(rundir) / ".spiceinit"
    f.write_text(spinit().read_text().rstrip() + f"\n* SOMNI: one thread per ngspice run\nset num_threads={THREADS}\n")
    return f


def parallel(fn: Callable, items: Iterable, workers: int | None = None) -> list:
    """Map fn over items on a thread pool (each item runs its own ngspice process)."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=min(workers or jobs(), max(1, len(items)))) as pool:
        return list(pool.map(fn, items))


MC_CHUNK = 10  # samples per ngspice process; fixed so that a seed gives the same numbers on any machine


def monte_carlo(title: str, netlist: str, control: str, cond: Cond, *, seed: int, count: int,
                block: str = "sim", params: dict | None = None, includes: Sequence[Path | str] = ()) -> list[Result]:
    """Run `count` Monte Carlo samples (cond.corner must be a *_mm or mc section).

    The control body runs once per sample after `mc_source` re-draws every AGAUSS.
    Samples are split into fixed chunks of MC_CHUNK with seeds seed*100003 + chunk, so the
    same (seed, count) gives the same numbers whatever the number of cores.
    Returns one Result per chunk; use mc_values() to get per-sample lists.
    """
    if not isinstance(count, int) or count < 1:
        raise SpecError(f"monte_carlo({title}): count={count!r} must be a positive integer")
    if not isinstance(seed, int) or seed < 0:
        raise SpecError(f"monte_carlo({title}): seed={seed!r} must be a non-negative integer")
    if cond.corner not in STATISTICAL:
        raise SpecError(f"monte_carlo({title}): corner '{cond.corner}' has no variation "
                        f"(use one of {', '.join(sorted(STATISTICAL))})")
    budget.add("Monte Carlo samples", count)
    chunks = [(k, min(MC_CHUNK, count - k * MC_CHUNK)) for k in range((count + MC_CHUNK - 1) // MC_CHUNK)]

    def one(chunk):
        k, n = chunk
        body = (f"setseed {seed * 100003 + k}\nlet mc_run = 0\nwhile mc_run < {n}\n mc_source\n"
                f"{control.strip()}\n let mc_run = mc_run + 1\nend")
        return run(title, netlist, body, cond, block=block, params=params, includes=includes,
                   tag=f"_mc{seed}_{k}")

    return parallel(one, chunks)


def mc_values(results: list[Result], name: str) -> np.ndarray:
    """Concatenate a per-sample printed value over the chunks of a Monte Carlo run."""
    return np.concatenate([np.asarray(r.values(name)) for r in results])
