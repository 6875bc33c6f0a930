# Layout primitives and sign-off flow (issue 3)

## Files
- `somni/layout/rules.py` – GDS layers and every rule value the generators use, by rule
  name, with the deck each was read from (KLayout `sky130A_mr.drc`, Magic `sky130A.tech`
  drc section). Generators call `r("poly.8")` (nm) / `rule()` (um); no rule literals.
- `somni/layout/routing.py` – `Drawer` (rect by layer name, cut arrays, via stacks li1..met4,
  wires at min width, `pin()` = pin-purpose shape + text so Magic makes a port).
- `somni/layout/primitives.py` – `mos`, `mim`, `mim_array` (+ `common_centroid`),
  `guard_ring` (p / n), `dnw_pwell`, `assemble`. Each returns `Prim(cell, name, pins,
  spice, bbox, params)`; `spice` is the `.subckt` the cell must extract to.
- `somni/layout/grid.py` – the test grid (12 MOS, 3 MiM, 1 MiM array, 3 rings).
- `somni/flow/{drc,lvs,pex,__main__}.py` – `python -m somni.flow drc|lvs|pex --block NAME`.
- `blocks/prim/layout.py` – demo block (7 primitives in `prim_top`).

## Cell conventions
- dbu 1 nm, every vertex on the 5 nm grid (asserted when drawn).
- MOS: x along the channel; `w` is the width of one finger, `nf*m` fingers in one row share
  S/D; even S/D columns are source. Pins: `G` met1 gate strap (top), `S` met1 bus (below),
  `D` met2 bus (over the device), `B` met1 tap strap (bottom, p-tap for nMOS, n-tap in
  the n-well for pMOS). `tap=False` leaves the body to an enclosing ring (`guard_ring`,
  `dnw_pwell` with `content=`), which copies the device flat and ties its body to the ring.
  `dummies=True` adds a floating dummy poly line (same L) at each row end.
  Reference netlist: one `sky130_fd_pr__<kind>` line per finger (netgen merges them).
- nMOS bodies in the p-substrate are one net: in `assemble` give them one port name
  (`join=`), as `blocks/prim` does with `VSUB`.
- MiM: pins `TOP` (met4) and `BOT` (met3 strip below the plate). `mim_array`: up to two
  groups on one common met3 bottom plate; group 1 on a met4 track above each row to a bus
  on the left, group 2 below each row to a bus on the right; a ring of dummy units with
  their top plate tied to `BOT` (via3 in the column gap; needs l >= 2 um).
- Placing two primitives side by side: their implants (nsdm/psdm) must be merged or kept
  nsdm.1 apart (two nfets at difftap.3 spacing leave a 20 nm implant slot = nsdm.1 error).

## Flow
- DRC on three decks: KLayout `sky130A_mr.drc` with feol, beol, offgrid, floating_met = 1;
  KLayout `sky130A.lydrc` with its FEOL group on (a copy written at run time into the work
  folder: `FEOL = true`, the run's thread count, `source($input, $top_cell)`); Magic
  `drc(full)`. Pass = zero on all three: `_mr` has no poly.4-12, licon, difftap.4-11 or lvtn
  rules, and Magic checks poly.7 on nfet/pfet but not on the lvt devices (a poly.7 fault on an
  lvt nMOS passes both and fails lydrc: `tests/test_cells_layout.py::test_planted_poly7_fails_drc`).
  A KLayout report with < 50 rule categories or missing one of `poly.1a`, `m1.x`,
  `poly_OFFGRID`, `m1.1` (`_mr`) or `poly.7`, `m1.1`, `poly_OFFGRID` (lydrc) (a rule group
  off), or not naming the top cell, is invalid; Magic is invalid if the named cell is not in
  the GDS or has an empty bbox. `signoff.json` records each deck's count and the rules that
  fired; `make` reports a deck with violations as a failure unless `spec/gaps.toml` lists it
  (`drc_lydrc_feol @ <block>`).
- LVS: Magic `ext2spice lvs`, netgen with `sky130A_setup.tcl`; verdict from the report:
  "Circuits match uniquely", property-error lines (`w circuit1: … circuit2: …`), and
  `(no matching pin)` / "failed pin matching" counts.
- PEX: `build/<block>/layout/pex_c/<ref>.pex_c.spice` (C only, cthresh 0) and
  `pex_rc/<ref>.pex_rc.spice` (extresist). The top subckt is renamed to the reference
  subckt with its pin order, and Magic's `VSUBS` is tied to node 0 in the top subckt, so a
  bench can `.include` it in place of the schematic netlist.

## Measured run times (this machine, 8 cores; single primitive = own GDS)
| primitive | KLayout DRC | Magic DRC | LVS | PEX C | PEX RC |
|---|---|---|---|---|---|
| nfet_01v8_lvt w2 l0.5 nf4 | 3.9 s | 1.2 s | 0.5 s | 0.5 s | 0.4 s |
| mim 10x10 | 4.0 s | 1.1 s | 0.4 s | 0.4 s | 0.5 s |
| mim_array A2 B4 4x4 | 4.1 s | 1.1 s | 0.5 s | 0.4 s | 0.5 s |
| p-ring + nfet | 3.8 s | 1.1 s | 0.5 s | 0.4 s | 0.5 s |
| dnw p-well + nfet_lvt | 3.7 s | 1.2 s | 0.5 s | 0.5 s | 0.4 s |

KLayout DRC time is almost all deck start-up, so the grid (19 cells) is checked in one run:
5.4 s KLayout + 1.5 s Magic; LVS of the 19 cells 5.5 s with 2 workers.
`tests/test_layout_*.py` total: see the issue report (about 40 s).

## MiM capacitance
Kit model (`combined/continuous/parameters_cap_nom.spice`): C = 2 fF/um2 x (W+0.15)(L+0.15).
Magic C extraction simulated in ngspice: 2x2 +4.1 %, 10x10 +4.3 %, 5x20 +4.3 %. The excess
is a separate TOP–BOT capacitor Magic adds from its met4-over-met3 overlap coefficient
(84 aF/um2) across the plate, on top of the cap_mim device: a partial double count of the
plate area the test tolerates within its 5 % bound. A full double count (+100 %) fails it.
