# Project conventions (read before adding a block)

## Layout of the tree
- `blocks/<name>/`: everything about one block: xschem schematic(s) and symbol(s), benches, `check.py`
  (spec measurements), `layout.py` (generator), `design.py` (sizing as code), README.md.
- `spec/table.toml`: the ONLY place a limit is written (see `somni/spec.py` for fields). A brief row holds the
  brief's figure or a tighter one, never a looser one (the loader refuses it); a block issue may ADD project
  rows for its block, each with its reason (`note`). A limit that code or a test judges is read from the
  table (`somni.spec.row(id)`), never typed again; a row only layout or extraction measures names its tests
  in `held_by`.
- `somni/`: shared code. `sim.py` (ngspice harness), `corners.py` (corner -> .lib section; the one place),
  `spec.py`, `check.py`, `signoff.py`, `datasheet.py`, `spectrum.py`, `layout/` (rules, primitives, routing),
  `flow/` (DRC, LVS, PEX).
- `tests/`: pytest; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
  Planted faults live in `tests/faults/` (the fixed list `FAULTS`): each a patch of the code or an edit of a
  copied netlist whose first line says it is a deliberate test bug, applied to a copy, never a parameter
  of the product.
  Nothing is skipped or xfailed: a figure not yet met goes into `spec/gaps.toml` (row, conditions, measured,
  why, owning issue, the make target that measures it), as does every brief item not built yet
  (`spec/brief.toml` maps each to its checks or entries), and the test holds it with `somni.gaps.judge`; a long
  form (long record, full corner grid, 500-run Monte Carlo) is a make target, not a skipped test.
- Generated output goes under `build/` only (git-ignored). Never commit GDS, .raw, .ext, .mag, extracted netlists.

## Simulation (somni/sim.py)
- `Cond(corner, temp, vdd)`; `Cond.label` like `tt/27C/0.60V` is the key measured values are stored under.
- `run(title, netlist, control, cond, block=..., params=None, includes=(), max_points=None, tag="") -> Result`
  writes `build/<block>/sim/<title>/...`, runs ngspice in batch with the kit's `.lib` section for `cond.corner`,
  `.temp`, `.option gmin=1e-18 itl1=100 itl4=10` and `.param vdd=<cond.vdd>`, one OpenMP thread (the run
  folder's `.spiceinit`). Bounds are counts, never seconds: `max_points=N` stops a transient after N accepted
  timepoints (`stop after N`) and reaching it is a failed check naming the deck and N. Result: `.value(name)` (a printed `name = x`
  line: `print`, `meas`), `.values(name)`, `.table("file.txt")` (from `wrdata file.txt ...`; columns keyed by
  lower-case vector name, `set wr_singlescale`/`wr_vecnames` are on).
- Any ngspice error, failed `meas`, missing vector, non-convergence or a reached point bound raises `SimError`
  naming the deck.
- `parallel(fn, items)` maps over a thread pool (one ngspice per item; SOMNI_JOBS overrides the core count).
- `monte_carlo(title, netlist, control, cond, seed=, count=)` with `cond.corner` in `*_mm` or `mc`;
  `mc_values(results, name)` gives the per-sample array. Same seed + count -> same numbers. A check module
  names its Monte Carlo rows in `MONTE_CARLO = {row_id: (seed, samples)}`; both go into signoff.json.
- xschem netlisting: `xschem -n -s -x -q --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o OUTDIR -N out.spice
  file.sch` (see ../shared/TOOLCHAIN.md). Use ipin/opin/iopin for ports.

## Spec check (somni/check.py)
- A block takes part by providing `blocks/<name>/check.py` with
  `measure(rows, source="schematic"|"pex", full=False) -> {row_id: {Cond.label: value}}` for each
  `row.conds(full)`. Missing values are FAILs. `make check BLOCK=<name> [SOURCE=schematic|pex]` prints the
  rows and writes `build/<name>/signoff.json` (rows, source) and `build/<name>/datasheet.md`.
- Layout steps record `drc`, `lvs`, `pex` sections into the same signoff.json (`somni.signoff.update_section`).

## Layout (somni/layout, somni/flow): see docs/layout_flow.md
- `blocks/<name>/layout.py: build(out_dir: Path) -> somni.layout.Built` (gds, top cell, reference spice, ref subckt);
  `make drc|lvs|pex BLOCK=<name>` runs `python -m somni.flow <step> --block <name>`.
