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
- Common centroid: `common_centroid` gives point-symmetric pairs where the counts allow (at most
  one odd group, on the centre cell; 4 + 4 leaves the centre a dummy), else for two groups (5 + 5,
  3 + 6) it searches small grids, dummy cells inside allowed, for placements with equal centroids;
  1 + 1 cannot have one. `somni/layout/centroid.py` reads each group's centroid from the drawn GDS
  (a unit's group is the pin on the met4 polygon over its capm) and fails a spread above 0.1 unit
  pitch; a planted swap of one unit fails it (`tests/test_layout_centroid.py`). Devices wired in
  parallel (the reference's ML / MK copies and MH replicas) carry a marker text
  `<array>:<group>` at each unit's centre on `LAYERS["marker"]` (236/0, the kit's OUTLINE: Magic's
  GDS input ignores it, no DRC deck reads it); `centroid.check_markers` reads those
  (`tests/test_vref_layout.py`, planted: an A unit swapped with a neighbouring trim-segment unit).
- MiM: pins `TOP` (met4, the top spine of the plate's ladder) and `BOT` (met3 strip below the
  plate); `params["m4"]` is the whole ladder's outline. `mim_array`: up to two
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
- What the lydrc rules that fired on this project's layouts mean, and the geometry that meets them:
  - **m4.5ab / m3.3ab** (0.4 um from met4 / met3 wider than 3 um): the deck takes the wide part as
    the metal opened by 1.5 um, so a narrow wire joined to a plate wider than 3 um is a zero-distance
    pair at the join (a 10 um plate with a 0.3, 3.0 or tapered wire: 1 each; a wire 0.4 um away:
    0). MiM top plates are therefore ladders of met4 strips no wider than 2.9 um
    (`primitives.M4_PLATE_MAX`, one via3 column left out between strips, a spine over the top and
    bottom via rows), and a bottom plate (met3, always wider than 3 um) is reached by a via from
    another layer, never by a met3 wire: `mim_array` puts a via3 and a met4 pad on it above the
    array; the reference joins its CX plate from met2 by a via2 in the plate's bottom strip.
  - **licon.12** (source/drain at most 5.7 um from a contact): the deck flags any gate diffusion
    5.7 um wide in both directions. Either no finger is wider than 5.6 um (`blocks/dsm/layout.WMAX`),
    or a row of wider fingers is cut into diffusion islands shorter than 5.7 um along x
    (`primitives.mos(island=)`, `island_fingers(l)`; the reference's 22.5 um ML/MK fingers), which
    keeps W per finger and so the device model's bin. Test: seven 6 um fingers in one diffusion
    5.75 um long fail, the same cut 6 + 1 pass (`tests/test_layout_faults.py`).
- C extraction counts each MiM once (`somni/flow/mim.py`): Magic adds a met4-over-met3 capacitor
  between the plates on top of the device, although the capm plate (at the top plate's potential)
  lies between them. The duplicate of a w x l unit is measured on a lone `mim(w, l)` (4.81 fF for
  6.92 um, 9.08 fF for 10 um) and taken off, per device, from the capacitor between its nets; the
  removed figures are in `pex_c/mim_once.json`. What stays is wiring coupling. The Ci1 array
  extracted alone (25 units of 6.92 um, dummy ring): 158.65 fF between the plates, 120.20 removed,
  38.45 fF left = 1.54 % of the devices (limit 2 %, `tests/test_dsm_layout.py`; 63.2 fF, 2.53 %, on
  one common bottom plate, under the met4 tracks: hence the row strips below). In the modulator the
  integrator inverter's own gate-to-drain wiring adds 44.7 fF between vx1 and x1 (3.36 % in all).
- `mim_array` bottom plate: where a row's met3 strip is wider than 3 um (units from 2.72 um) the
  plate is one strip per row, joined by one 3.3 um met3 bridge at the right end of each row gap
  (wide metal, m3.3ab), the gaps at least capm.2b + 2 capm.3 (separate plates to the deck); the
  top-plate tracks run in the gaps, not over met3. Smaller units stay on one plate.
- LVS: Magic `ext2spice lvs`, netgen with `sky130A_setup.tcl`; verdict from the report:
  "Circuits match uniquely", property-error lines (`w circuit1: … circuit2: …`), and
  `(no matching pin)` / "failed pin matching" counts.
  netgen pairs a top cell's pins by name, so the flow also holds the reference's top `.subckt` ports
  to the block's interface (the pin order of the symbol `<top>.sym` under blocks/) and compares the two
  tops inside a one-instance parent that connects them by position; a top without a symbol reads
  `port_order=unchecked` (the test arrays prim_top and somni_cells). A missing or garbled top `.subckt`
  line is a one-line failure.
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
Magic C extraction simulated in ngspice, before the correction: 2x2 +4.1 %, 10x10 +4.3 %, 5x20
+4.3 % (full met4 plates). The excess is a separate TOP–BOT capacitor Magic adds from its
met4-over-met3 overlap and fringe coefficients (84 aF/um2, 70.5 aF/um) on top of the cap_mim
device, although capm shields the two. `pex(mode="c")` now takes it off (`somni/flow/mim.py`, above):
the three lone units read +0.00 %, by construction, since each size is its own calibration; the
arrays are what the correction is checked on (`tests/test_dsm_layout.py`, Ci1).
