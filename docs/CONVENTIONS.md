# Project conventions (read before adding a block)

## Layout of the tree
- `blocks/<name>/`: everything about one block: xschem schematic(s) and symbol(s), benches, `check.py`
  (spec measurements), `layout.py` (generator), `design.py` (sizing as code), README.md.
- `spec/table.toml`: the ONLY place a limit is written (see `somni/spec.py` for fields). Brief rows were fixed
  at the first milestone (`docs/hand_analysis.md`); a block issue may ADD project rows for its block.
- `somni/`: shared code. `sim.py` (ngspice harness), `corners.py` (corner -> .lib section; the one place),
  `spec.py`, `check.py`, `signoff.py`, `datasheet.py`, `spectrum.py`, `layout/` (rules, primitives, routing),
  `flow/` (DRC, LVS, PEX).
- `tests/`: pytest; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/`.
  Mark long runs `@pytest.mark.slow` (skipped by `make test`, run by `make test-all`).
- Generated output goes under `build/` only (git-ignored). Never commit GDS, .raw, .ext, .mag, extracted netlists.

## Simulation (somni/sim.py)
- `Cond(corner, temp, vdd)`; `Cond.label` like `tt/27C/0.60V` is the key measured values are stored under.
- `run(title, netlist, control, cond, block=..., params=None, includes=(), timeout=600, tag="") -> Result`
  writes `build/<block>/sim/<title>/...`, runs ngspice in batch with the kit's `.lib` section for `cond.corner`,
  `.temp`, `.option gmin=1e-18` and `.param vdd=<cond.vdd>`. Result: `.value(name)` (a printed `name = x`
  line: `print`, `meas`), `.values(name)`, `.table("file.txt")` (from `wrdata file.txt ...`; columns keyed by
  lower-case vector name, `set wr_singlescale`/`wr_vecnames` are on).
- Any ngspice error, failed `meas`, missing vector, non-convergence or timeout raises `SimError` naming the deck.
- `parallel(fn, items)` maps over a thread pool (one ngspice per item; SOMNI_JOBS overrides the core count).
- `monte_carlo(title, netlist, control, cond, seed=, count=)` with `cond.corner` in `*_mm` or `mc`;
  `mc_values(results, name)` gives the per-sample array. Same seed + count -> same numbers.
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
