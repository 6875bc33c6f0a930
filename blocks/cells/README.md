# blocks/cells: near-threshold cell set (issue 4)

INV, NAND2, NOR2, OAI21, AOI22 (X1 and X2) and a positive-edge D flip-flop with active-low
asynchronous reset, all from `nfet_01v8_lvt` / `pfet_01v8_lvt` at L = 0.35 um (the pfet
minimum; a short nfet has a higher Vth from its halo implants, so 0.35 um serves both).
Measured nMOS lvt on-current at 0.6 V, tt, 25 C: 2.29 uA/um at L = 0.35 (1.44 at L = 0.15);
pMOS lvt 6.59 uA/um at L = 0.35: the pMOS is about 2.9x stronger, so every cell ends up with
Wp/Wn well below 1.

## Files
| file | what |
|---|---|
| `topology.py` | transistor lists of every cell (one source for sims, schematics, checks) |
| `sizing.py` | equal rise/fall sizing (FO4, 0.6 V, tt, 25 C) -> `sizing.json`; `integrator_inverter(l=...)` |
| `bench.py` | FO4 chain (ramp -> pre-driver -> driver -> DUT -> 4 loads, adaptive window), DFF clock-to-Q bench |
| `xschem.py` | writes `xschem/*.sch|.sym` from topology + sizing.json; netlists them with xschem |
| `xschem/` | the schematics and symbols (generated, committed; a test checks they match sizing.json) |
| `func.py` | functional benches (truth tables; DFF capture/hold/reset script); lowest functional supply |
| `characterize.py`, `liberty.py` | delay / transition / energy tables, Cin, leakage, DFF setup/hold/clear -> Liberty |
| `check.py` | `measure()` for the `cells_*` rows of spec/table.toml (`override=` feeds another netlist) |

Commands: `python -m blocks.cells.sizing` (about 3-4 min on 8 cores), `python -m blocks.cells.xschem`
(schematics + xschem netlists), `python -m blocks.cells.characterize [--full]`,
`python -m blocks.cells.func` (lowest functional supply at ss/-40 C), `python -m somni check --block cells`.

## Sizing (`python -m blocks.cells.sizing`, tt / 25 C / 0.6 V, FO4)

The ratio is found per cell on a 21-point log grid of Wp/Wn (0.03..1.2), narrower device at
0.42 um, then the rounded widths are simulated again. X2 is the X1 devices at m = 2, so its ratio
and its FO4 behaviour equal X1's.

| cell | Wp/Wn | Wn (um) | Wp (um) | FO4 rise (ns) | FO4 fall (ns) | mismatch |
|---|---|---|---|---|---|---|
| INV | 0.162 | 2.590 | 0.420 | 2.835 | 2.834 | +0.05 % |
| NAND2 | 0.100 | 4.195 | 0.420 | 4.397 | 4.392 | +0.13 % |
| NOR2 | 0.317 | 1.325 | 0.420 | 4.003 | 3.999 | +0.09 % |
| OAI21 (A1) | 0.192 | 2.185 | 0.420 | 7.068 | 6.861 | +2.96 % |
| AOI22 (A1) | 0.155 | 2.705 | 0.420 | 6.069 | 6.067 | +0.03 % |
| DFF (CLK->Q into 4 INV X1) | core 0.162, TG3 1.148 | 2.590 / TG3 0.420 | 0.420 / TG3 0.480 | 9.184 | 9.178 | +0.07 % |

OAI21's residual is the grid interpolation (the mismatch curve bends between grid points).

DFF: one ratio for all 24 devices cannot equalise clock-to-Q: rise stays 2..30 % faster than
fall for every Wp/Wn from 0.005 to 1.2 (and likewise when only the output inverter is varied).
Q falls when the slave pass gate TG3 passes mb = 1 to the slave node, which its pMOS does; so
the core is at the INV ratio and TG3 gets its own ratio (1.148), which balances the edges.

Integrator inverter (`integrator_inverter(l=1.0)`, tt / 27 C / 0.6 V, via
`blocks/devices/bench.balance_ratio`): Wp/Wn = 0.231 (Wn 1.815 um, Wp 0.420 um), trip point
0.3000 V, i.e. -0.01 mV from mid-rail. Mid-rail trip (DC, L = 1 um) and equal FO4 delays
(transient, L = 0.35 um) give different ratios (0.231 vs 0.162): both say the pMOS is the
stronger device; the delay rule weighs the on-currents with full gate drive, the trip rule the
weak-inversion currents at Vgs = VDD/2.

## Short characterisation (tt / 25 C / 0.6 V; 10 fF load, middle slew)

| cell | tpd (ns) | energy / transition (fJ, 10 fF) | Cin (fF) | leakage mean (nA) |
|---|---|---|---|---|
| INV X1 | 2.88 | 2.41 | 5.75 | 0.62 |
| INV X2 | 2.47 | 2.95 | 11.49 | 1.25 |
| NAND2 X1 | 3.47 | 2.79 | 8.92 | 0.62 |
| NOR2 X1 | 4.11 | 2.35 | 3.18 | 0.63 |
| OAI21 X1 | 4.66 | 3.32 | 4.85 | 0.78 |
| AOI22 X1 | 4.59 | 3.18 | 5.91 | 0.88 |
| DFF X1 | CLK->Q 9.91, setup 2.48, hold -1.24, clear 9.34 | 9.51 per Q toggle | D 15.0 / CLK 5.7 / RN 10.2 | 7.0 |

(`python -m blocks.cells.characterize`, 11 cells in 433 s on a loaded 8-core machine.)
Setup/hold are measured for a rising D into a reset flop (setup of a 1, hold of a 0); the
Liberty file uses them for both D edges. The `--full` grid (7 supplies x 3 temperatures x
tt/ss/ff, plus sf/fs for INV and DFF) was NOT run in this issue (see below).

## Spec rows (spec/table.toml, block "cells") and their limits

Measured on the xschem netlists (FO4 chains, the same bench as the sizing):

- `cells_inv_fo4` <= 19.5 ns at 0.6 V, tt/ss/ff x -40/25/125 C. The clock path of the modulator
  (non-overlap generator, latch, DAC drivers) is about 10 gates deep and must settle in 10 % of
  the 1.95 us half period: 195 ns / 10 = 19.5 ns per FO4. Measured: 2.87 ns tt/25 C, 15.0 ns
  ss/-40 C (worst), 1.36 ns ff/125 C.
- `cells_rf_tt` <= 5 %: worst |rise - fall| / mean over all 11 cells at the sizing point.
  Sizing residual 3.0 % (OAI21); an INV at 8x the ratio gives far more (planted-fault test).
- `cells_rf_corners` <= 45 % at -40 / 125 C over tt/ss/ff: the two devices' thresholds move
  differently with corner and temperature; measured 36.4 % ss/-40 C, 24.2 % ff/125 C,
  21.2 % ff/-40 C, 20.4 % ss/125 C. This is a sanity bound (a skewed cell exceeds it too),
  not a design target.
- `cells_inv_energy` <= 6.5 fJ per transition (INV X1 into FO4, 0.6 V, tt/ss/ff, 25 C):
  measured 4.85 fJ tt (C_eff = E / V^2 = 13.5 fF), 4.57 ss, 5.13 ff; limit = tt x 1.35.
- `cells_dff_clkq` <= 100 ns (0.6 V, -40 / 125 C): 5 % of the half period; measured 9.3 ns
  tt/25 C, 66.6 ns ss/-40 C.
- `cells_func` >= 5 % of VDD: every sample of every truth table / DFF script inside 5 % of its
  rail (a sample at the rail scores 10), at 0.55 V (the brief's lowest supply) and 1.8 V,
  tt/ss/ff, -40 / 125 C. `cells_func_045`: the same at 0.45 V, tt/ss, -40 / 25 C (the brief asks
  for 0.45 V ss/-40 C: margin 9.985).
  Finding: at 0.45 V ff/125 C the OAI21 output low level is 46-49 mV = 10.2-10.9 % of VDD
  (settled DC level, same for X1 and X2): the hot-ff leakage of the strong lvt pMOS pair fights
  the two-high nMOS stack. That is a logic 0 for any following gate (trip near mid-rail) but is
  outside the 10 % band, so 0.45 V hot/fast is not in the rows; a first run of the row over
  0.45 V at all corners failed there (margin -0.9 %) and also exposed a too-short step in the
  bench (fixed: steps now hold ~200 speed guesses).
- `cells_inv_leak` <= 2000 pA (INV X1, worst input state, 0.6 V, tt/ss, 25 C): 1.25 nA tt.
  100 such gates draw 0.12 uA = 75 nW at 0.6 V, inside the 0.37 uW digital budget of the hand
  analysis. (At ff/125 C the lvt leakage is 339 nA per inverter: the decimator will need a
  high-Vt variant or power gating there; not in this row.)

Planted fault (`tests/test_cells_fault.py`): the INV X1 schematic regenerated at 8x its
equal rise/fall ratio, netlisted by xschem and fed through `check.measure(override=...)`:
the `cells_rf_tt` row fails (mismatch > 30 %); the committed cells pass the same row.

Lowest supply with every cell functional at ss/-40 C (`python -m blocks.cells.func` sweep in
0.05 V steps from 0.45 V): 0.25 V passes (worst margin 9.86 % of VDD, OAI21), 0.20 V fails.

`python -m somni check --block cells`: all 8 rows PASS, 15.7 min wall on a machine shared with
other jobs (load 20-25 on 8 cores).

## Synthesis (`tests/test_cells_char.py`)
The short Liberty file loads with `read_liberty -lib`; a 4-bit counter with asynchronous
reset (`tests/cases/cells_counter4.v`) maps to 4 `somni_dff_x1` plus INV/NAND2/NOR2/OAI21 only.
ABC's default script (`&nf`) fails with "ABC failed with status B" on this library (ABC warns
that it finds no buffer gate); the classic mapper works: `abc -liberty LIB -script +strash;map;topo`.

## Not done in this issue
- Layouts (`layout.py`, row template, LEF, DRC/LVS/PEX, re-characterisation from extraction).
  `netlists.pex()` and `check.measure(source="pex")` expect `build/cells/layout/cells_pex/<cell>.pex_c.spice`.
- The full characterisation grid and the delay/energy-vs-supply PNGs (`--full` calls
  `plots.make`, which is not written yet).
- Liberty `area` is a placeholder (2 um2 per device) until the layouts exist.
- Falling-D setup/hold (needs a preset state).
