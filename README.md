# SOMNI

A SKY130 test-chip tile for sensor products: a near-threshold (0.6 V) second-order, single-bit
switched-capacitor delta-sigma modulator with inverter-based integrators, a two-nMOS picowatt voltage
reference, post-fab trims with a serial trim register, an analog test mux, and the near-threshold cell set
the digital parts are built from. The customer's brief is `../shared/BRIEF.md`.

## Set up and run (fresh machine)

    make          # creates .venv if missing, then sign-off of every block at typical (reports under build/);
                  # today it ends in "Error 1": the modulator misses its power row at 0.8 V (below)
    make test     # same set-up, then the test suite (what CI runs, via .ci/run)

### What `make` does today

`make` measures every row of every block with a bench at typical (the tt corner; 27 C where the row holds
it; every supply of the row) and exits non-zero (`make: *** [Makefile:...: signoff] Error 1`, status 2)
while any row fails there, whether `spec/gaps.toml` lists the miss or not: a sign-off that passed with a
row missed would be a release, and there is none while the list holds an entry. `make test` (CI) differs
on purpose: it passes on a miss the list holds and fails on one it does not.

**Today `make` fails, on one row:** dsm.power @ tt/27C/0.80V, 8.505 uW against the brief's 5 uW
(modulator power: at most 5 uW, over the 0.55 to 0.8 V supply). The self-biased integrator inverters
leave weak inversion at 0.8 V and draw about nine times their 0.6 V current; the miss is listed in
`spec/gaps.toml` (issue 45, which ended without a redesign). Every other measured row passes at typical;
the tile's area reads PENDING (no tile yet; a block without a bench whose rows the list holds does not
fail the run). How long: `HOME=$(mktemp -d) taskset -c 0,1 make` on a clean
clone of 22b5300 (2 cores of an 8-core machine whose other cores ran other work) ended with exit status 2
after 7356 s (2.0 h): 110 min of it are the modulator's three 4096-cycle records with thermal noise at tt
and 27 C (0.55 and 0.6 V side by side, 50 min each, then 0.8 V alone, 60 min), 8 min the other blocks.
Another clean clone of 22b5300 on 4 cores shared with other runs took 12757 s. (Since 22b5300 the trim
bench reads the integrator gain at the trip, 30.23 dB at worst at typical, still passing; the records'
figures are unchanged.)

While it runs, `make` prints a line on stderr when each long transient starts and when every ngspice
run ends (with its seconds); its closing lines name each failing row and condition and say whether
`spec/gaps.toml` lists it. `make check BLOCK=<name>` runs one block (`make check BLOCK=vref` takes
minutes; `BLOCK=dsm` holds the long modulator records).

`make help` lists every other target (`check BLOCK=<name> [SOURCE=schematic|pex]`, `check-full`, `hand`,
`drc|lvs|pex BLOCK=<name>`, `datasheets`, `gaps`, ...). Long forms are make targets, never skipped tests:
`make dsm-pex` (extracted modulator, 4096 cycles), `make dsm-ci1` (planted fault, SNDR drop), `make dsm-full`,
`make dsm-long` (16384 cycles), `make mc` (500-run Monte Carlo), `make characterize` (full cell grid);
`make test-all` runs the suite and then all of them.

CI (`.ci/run`) installs what it uses (Debian packages, EDA tools among them, only when missing; the pinned venv), checks every
EDA tool the tests call, then runs `make test`; it passes with an empty HOME. The suite runs every ngspice
deck with one thread (one run per core, `SOMNI_JOBS` to change the count), bounds transients by a count
of accepted timepoints, never by seconds, and ends with the run's transistor-level budget as counts
(modulator cycles, Monte Carlo samples, ngspice runs, layouts checked). The suite holds ONE 4096-cycle
transistor-level record of the modulator (tt/0.6 V, with thermal noise: the SNDR row), started as soon as
the tests are collected; the tests that read it run last, so the rest of the suite runs beside it. The
modulator's rows are held over 0, 27 and 120 C (power over 0.55 to 0.8 V): CI measures power and swing in
256-cycle records at tt/27 C/0.8 V, at the cold and hot extremes (ss/0 C/0.55 V, ss/0 C/0.8 V,
ff/120 C/0.8 V) and at ff/27 C/0.6 V, and trip and gain at every condition. At each of these conditions
CI holds the reported power (each supply's current in it), swing and bandwidth against an own bench
written apart from the product's (`tests/dsm_own_bench.py`).

**What CI does not do: a transistor-level SNDR away from tt/27 C/0.6 V.** A 4096-cycle record takes about
50 minutes of one core, so CI judges the SNDR row at tt/27 C/0.8 V, ss/0 C/0.8 V, ff/27 C/0.6 V and
ff/120 C/0.8 V from a model: the loop fitted to each condition's 256-cycle transistor record
(`blocks/dsm/calib.py`: the next cycle's integrator outputs as polynomials of the present ones, the
input and the bit, with that condition's thermal noise), run for 8 x 16384 cycles. It is held against
the 4096-cycle tt record in CI and against noiseless 4096-cycle records at eight conditions by
`make dsm-fitted` (`blocks/dsm/README.md`, "The loop fitted to a short record"): within 1.6 dB where
distortion or overload sets the SNDR, but up to 5.1 dB low where the in-band noise floor does (its floor
stands above the transistor records'). A copy with a leaky device on integrator 1's virtual ground
(planted fault `dsm_vx1_leak`) fails the row at ff/27 C/0.6 V alone. The transistor-level SNDR at every
condition of the row is `make check BLOCK=dsm` (tt, ss, ff) and `make dsm-full`; the SNDR of the tt record is held against an FFT
written apart from the product's estimator (within 1.5 dB), but not against an own bench's record in CI
(a second 4096-cycle record: `spec/gaps.toml`, independent_crosschecks). `make` signs off at tt and 27 C.

**What CI does not do: every Liberty entry at every view.** CI compares the delays and transitions of
every cell of every committed view (`blocks/cells/lib/`, 101 files) with an own bench at the middle
point of its tables, each arc against the slowest side state that passes its pin
(`tests/test_liberty_views.py`). The other table points, internal power, pin capacitance, leakage,
setup / hold and the clear arc are compared at two views only, tt/25 C/0.6 V and ss/-40 C/0.45 V
(`tests/test_liberty_xcheck.py`; `blocks/cells/README.md`, "Liberty views against an independent
simulation"). The arcs carry no `when`: each holds the slowest of its side states.

**CI's time.** The brief asks CI to end within 60 minutes (row `ci_time`: a clean clone, empty HOME,
pinned to 2 cores). The latest record, written by `make ci-time` into `spec/ci_time.toml`:
at 4acb4c5, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run (clean clone, ../shared beside it)`: "443 passed in 8383.45s (2:19:43)", 8430 s from start to end, 140.5 min on 2 cores: over the 60 min of row ci_time, listed in spec/gaps.toml.
This is past the 120 minutes after which a run does not land, on this machine (the previous record, 94.1 min
at aa0c122, landed in 3708 s on the landing machine). The slowest (pytest's durations in that run): the
modulator loop's set-up 2523 s (the wait for the 4096-cycle record, then the pool of short records; 1950 s
at aa0c122), the every-view Liberty check's set-up 1963 s (101 decks, one a view, new at e264346; about
1300 s alone on 2 cores, most of it ngspice reading the kit's library, about 10 s a deck), the hand
analysis 479 s, the short characterisation 344 s, vref's rows on the extracted netlist 184 s. Not cut yet:
the every-view decks could share the library load (several views of one corner and temperature in one
deck), and the modulator pool's four noise factors (about 100 s each) could be measured once.
The same tests take longer on a machine whose other cores are busy: a clean clone of 22b5300 (before the
trim bench moved from DC sweeps to operating points: its test took 1331-2743 s then, 45 s now) with six other cores
loaded (load 10 to 27) took 8474 s.

## Tools

Expected on PATH: `ngspice` (45), `xschem`, `klayout`, `magic`, `netgen`, `yosys`, `sta`; the sky130A kit
under `$PDK_ROOT` (a `PDK_ROOT` without it is a one-line error naming the variable).
A missing tool stops the run with one line, e.g. `error: required tool 'ngspice' is not on PATH`, never a
traceback (`make tools` checks them all). Python packages are pinned in `requirements.txt` (numpy, scipy,
matplotlib, klayout, pytest) and installed into `.venv` by the Makefile; every package the brief names is
served by PyPI, so no substitute is used.

## Where things are

- `spec/table.toml`: the specification table, the only place a limit is written. Each brief row holds
  the brief's figure (printed beside it): no limit of the brief's table is eased, and `spec/table.toml`
  does not load with a brief row looser than the brief. No row's limit is eased once set, project rows
  included: `tests/test_limits_held.py` (`somni/limits_held.py`) holds each row against every limit it
  held in the table's git history (as tight as the tightest, same kind, never removed; a tighter limit
  is allowed), and a checkout without that history (no git, a shallow clone) fails it. Project rows carry their reason; rows that only
  layout or extraction can measure (`held_by`) name the tests that judge them. `make spec` prints it.
- `docs/hand_analysis.md`: the first milestone, generated by `somni/hand.py` from ngspice sweeps of the kit
  models (`make hand`): for each brief row whether the numbers support the brief's figure; a row they do
  not support (tc_trim at ss/ff) is listed in `spec/gaps.toml`.
- `spec/gaps.toml`: the one list of what is not met or not built yet: every unmet figure (row, condition,
  measured, why, owning issue, the make target that measures it) and every block, view, proof and planted
  fault of the brief not built yet. `make test` prints it at its start and end, `make` after the sign-off
  table, `make gaps` alone. Tests fail on a failing figure that is not listed and on a listed figure that
  CI measures and now meets. No release while it holds an entry.
- `spec/brief.toml`: every item of the brief, in its own words, mapped to the tests that hold it or to
  entries of `spec/gaps.toml` (`tests/test_brief.py`).
- `tests/faults/`: the planted faults, a fixed list run by CI: each a patch of the code or an edit of a
  netlist, applied to a copy (never to the product), whose first line says it is a deliberate test bug.
- `blocks/<name>/`: one folder per block (schematics, benches, `check.py`, layout generator, design code):
  `cells` (near-threshold cell set), `dsm` (modulator), `vref` (reference), `bias` (the integrators' bias
  generator: a constant-gm loop on a switched MiM capacitor, `blocks/bias/README.md`), `devices`, `prim`.
- `somni/`: shared harness: `sim.py` (ngspice), `corners.py` (corner names -> kit `.lib` sections),
  `spec.py`, `check.py`, `signoff.py` (`build/<block>/signoff.json`), `datasheet.py`, `spectrum.py`,
  `layout/` (rule table, primitives), `flow/` (DRC, LVS, PEX).
- `docs/CONVENTIONS.md` (interfaces for a new block), `docs/layout_flow.md` (layout cells and flow),
  `docs/datasheets/` (published datasheets).
- Generated files (decks, logs, GDS, extraction, reports) go to `build/`, which is not committed.
