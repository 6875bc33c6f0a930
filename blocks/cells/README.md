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
| `layout.py`, `lef.py`, `lef/`, `layout.png` | cell layouts on one row template, DRC/LVS/PEX helpers, re-characterisation from extraction, LEF views |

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
| OAI21 X1 | 4.69 | 3.32 | 4.85 | 0.78 |
| AOI22 X1 | 6.04 | 3.92 | 5.91 | 0.88 |
| DFF X1 | CLK->Q 9.91, setup 2.48, hold -1.24, clear 9.34 | 9.51 per Q toggle | D 15.0 / CLK 5.7 / RN 10.2 | 7.0 |

(`python -m blocks.cells.characterize`, 11 cells in 433 s on a loaded 8-core machine; the OAI21 X1 and
AOI22 X1 rows from the `--cells` run below, worst side state.)

An arc is written without `when`, so each entry of its tables is the largest over every side state
that passes its pin (`characterize.worst`; AOI22: three states for each pin, OAI21: three for B, one
for A1 and A2; NAND2 and NOR2: one), and a comment in the arc names them: a timer reading it is never
optimistic for any of them. Until e264346 the first such state was taken, the fastest for AOI22: its
X1 A1 rise at tt / 25 C / 0.6 V, 3 ns / 10 fF, read 5.07 ns against 7.64 ns at B1 = 1 B2 = 0 (case
c-liberty-side-states). The four cells with more than one state (OAI21 X1/X2, AOI22 X1/X2) were
characterised again at all 63 tt/ss/ff conditions and written into the committed views in place
(`python -m blocks.cells.characterize --full --cells somni_aoi22_x1,somni_aoi22_x2,somni_oai21_x1,somni_oai21_x2`;
the other cells of each view stand as they were; 252 cell runs, 5619 s wall on 8 cores with code as at
6d674c3, an AOI22 cell taking 140 s of one core at tt/25 C/0.6 V and up to 560 s at ff/-40 C).
Setup/hold are measured for both D edges (`characterize.dff_setup_hold`): a rising D into a reset
flop (setup of a 1, hold of a 0) and a falling D into a flop preset to 1 by a first clock edge with
D = 1 (setup of a 0, judged against the falling clock-to-Q; hold of a 1). Liberty: setup_rising /
hold_rising with rise_constraint = D rising, fall_constraint = D falling. tt / 25 C / 0.6 V
(schematic): setup 2.49 / 2.49 ns, hold -1.25 / -0.83 ns (D rise / D fall; the search's final
resolution is 0.42 ns, 2 x 13 offsets, so the two setups landing in one bin is within it); the four
searches take about 3.5 min on 2 cores. Cached full-grid DFF runs from before this (`v` < 2 in the
run pickle) are redone. The `--full` grid (7 supplies x 3 temperatures x
tt/ss/ff, plus sf/fs for INV and DFF) is below: only its tt third finished.

## Full characterisation grid (`make characterize`): 101 of 105 conditions

105 conditions (tt/ss/ff x -40/25/125 C x 7 supplies, 11 cells; sf/fs for INV X1/X2 and DFF).
**101 are done, their Liberty files are in `lib/`, and all 101 load with Yosys `read_liberty -lib`.**
The other four are fs/-40 C/0.45 V, fs/25 C/0.45 V, fs/125 C/0.45 V and fs/125 C/0.50 V. At these
conditions the DFF does not work (see below), so no Liberty file was written for them.

The grid was run over four sittings. The first three (tt, most of ss and ff: 52 conditions, on a
machine shared with modulator transients) are described in the git history. In the fourth sitting the
DFF clock-to-Q fix below was in place, and the run was
`SOMNI_JOBS=2 python -m blocks.cells.characterize --full --missing`. It ran the 53 conditions
that had no view in `lib/`: ss/1.8 V at -40 / 25 / 125 C, ff/25 C/1.8 V, ff/125 C at all 7
supplies, and all of sf and fs. This took 95 min wall on a fresh machine with an empty run cache,
at a load of 5-10 on 8 cores. 49 conditions finished, and the 4 fs conditions above failed. The finished
runs add up to 114 min of run time. An 11-cell condition took 2.6-6.6 min of run time and a 3-cell sf/fs
condition 1.2-3.7 min (per condition: `build/cells/char/timing_full.json`). Each of the 4 failures
held one worker for 18-20 min: three windows that missed their measures, then a fourth that timed out
at 600 s. A repeat of `--missing` would spend that time again.

Selecting conditions: runs are cached per (condition, cell) under `build/cells/char/runs/`, so an
interrupted `make characterize` resumes where it stopped. The cache lives in `build/`, though: on a
fresh machine a plain `--full` redoes all 105 conditions, because it does not look at `lib/`.
`--missing` skips every condition whose view is already committed in `lib/`. `--only GLOB`
(repeatable) keeps the condition labels that match, e.g. `--only 'ss/*/1.80V' --only 'ff/125C/*'`.
With either option, `summary_full.json` / `timing_full.json` are merged rather than overwritten,
and the tt/25 C plots are left alone. Each finished condition writes its Liberty file to
`build/cells/lib/` and its line in `build/cells/char/summary_full.json` / `timing_full.json` right away.
The committed views in `lib/` are copies of those files. The writer orders the cells of a file by run
completion, so a file that is written again can differ in cell order only.

Three grid bugs were found and fixed on the way (the first two are tested by
`tests/test_cells_char.py::test_grid_edges_measure`, which is slow; the third by
`test_dff_clkq_table_negative_at_slow_clock`, about 7 s):
- INV at 0.45 V: with the slowest input ramp the rising delay is negative (the pMOS-strong cell
  trips above mid-rail, so Y crosses VDD/2 before A does: -11.6 ns at tt/25C); the window check
  rejected any delay <= 0 and grew the window 10x three times (3 ms decks), then failed. Now a
  delay may be negative down to minus the ramp; transitions must stay positive.
- DFF at 1.0 / 1.2 V: the setup-of-a-1 search asked Q to rise within 1.1x the *mean* clock-to-Q;
  rise is more than 10 % slower than fall there, so no offset passed. Now judged against the
  rising clock-to-Q.
- DFF clock-to-Q table at ss/1.8 V (all three temperatures): the grid's `char_somni_dff_x1_clkq`
  grew its window 10x three times, to a 15 us deck that timed out at the 600 s run limit.
  The cause was in the first window's deck (16.7 ns, `build/cells/sim/char_somni_dff_x1_clkq/ss_25C_1.800V_*`).
  All 36 measurements were there, but at the slowest clock slew (6.67 ns 20-80 %, an 11.1 ns ramp)
  the falling clock-to-Q is negative: -0.067 ns at 2 fF and -0.027 ns at 10 fF. The flop's clock
  trip point is below mid-rail, so Q falls before CLK crosses VDD/2. The table rejected any delay
  <= 0, and a longer window cannot change that, because the slews are set by the condition and not
  by the window. The slews scale with the speed guess, which takes ss as 5x slower than tt. At 1.8 V the INV X1
  delay is only 2.1x tt's (0.408 / 0.194 ns), so the slow ramp is long compared with the flop's delay.
  `check.clkq` uses a 0.83 ns ramp and never saw the problem. The fix is the same as for the INV
  arcs: a clock-to-Q may be negative down to minus the ramp, and the transitions must stay positive.
  ss/25 C/1.8 V now measures in its first window, at 10 fF and the middle slew: 0.85 / 0.53 ns rise / fall.
- None of the three changes any value at 0.6 V. For the clock-to-Q fix, the tt/25 C/0.6 V DFF table
  (clock-to-Q, transitions, energy; all 9 entries each) was run before and after and is identical
  bit for bit. It also equals the committed `lib/` file (e.g. CLK->Q rise at 3 ns / 10 fF:
  9.96068 ns).

The Liberty files are committed as views in `lib/` (about 54 kB for an 11-cell file, 13 kB for a
3-cell sf/fs file). Negative entries occur in slow-slew rows (see above).

tt / 25 C (10 fF, middle slew; the slews scale with the condition's speed, 0.5/2/8 x a speed guess); OAI21 and AOI22
with each entry the worst side state, from the `--cells` run above):

| VDD (V) | INV X1 tpd (ns) / E (fJ) | NAND2 X1 | NOR2 X1 | OAI21 X1 | AOI22 X1 | DFF CLK->Q (ns) / E (fJ) | DFF setup / hold (ns) | INV X1 leak (nA) |
|---|---|---|---|---|---|---|---|---|
| 0.45 | 26.2 / 1.32 | 30.7 | 35.4 | 40.8 | 41.8 | 80.7 / 5.13 | 13.4 / 3.36 | 0.506 |
| 0.50 | 12.0 / 1.64 | 13.9 | 15.8 | 17.8 | 19.1 | 35.8 / 6.4 | 5.97 / 0 | 0.545 |
| 0.60 | 2.88 / 2.41 | 3.47 | 4.11 | 4.69 | 6.04 | 9.91 / 9.51 | 2.48 / -1.24 | 0.624 |
| 0.80 | 0.871 / 4.32 | 1.17 | 1.39 | 1.64 | 2.50 | 3.13 / 17.8 | 0.782 / -0.261 | 0.78 |
| 1.00 | 0.55 / 6.69 | 0.751 | 0.862 | 1.05 | 1.62 | 1.79 / 28.6 | 0.165 / 0 | 0.935 |
| 1.20 | 0.386 / 9.7 | 0.535 | 0.6 | 0.743 | 1.16 | 1.2 / 42.3 | 0.0572 / 0 | 1.09 |
| 1.80 | 0.194 / 23.5 | 0.28 | 0.303 | 0.384 | 0.606 | 0.586 / 104 | 0.0299 / 0 | 1.56 |

tt, three temperatures:

| VDD (V) | INV X1 tpd -40 / 25 / 125 C (ns) | DFF CLK->Q -40 / 25 / 125 C (ns) | INV X1 leak -40 / 25 / 125 C (nA) |
|---|---|---|---|
| 0.45 | 151 / 26.2 / 8.63 | 454 / 80.7 / 29.5 | 0.0031 / 0.506 / 27.3 |
| 0.50 | 60.9 / 12.0 / 5.0 | 150 / 35.8 / 15.7 | 0.00336 / 0.545 / 29.0 |
| 0.60 | 11.8 / 2.88 / 1.66 | 26.0 / 9.91 / 5.89 | 0.00387 / 0.624 / 32.3 |
| 0.80 | 1.03 / 0.871 / 0.719 | 3.72 / 3.13 / 2.63 | 0.00491 / 0.78 / 38.7 |
| 1.00 | 0.60 / 0.55 / 0.493 | 1.88 / 1.79 / 1.69 | 0.00594 / 0.935 / 45.1 |
| 1.20 | 0.401 / 0.386 / 0.366 | 1.18 / 1.2 / 1.21 | 0.00696 / 1.09 / 51.5 |
| 1.80 | 0.188 / 0.194 / 0.201 | 0.537 / 0.586 / 0.648 | 0.01 / 1.56 / 70.5 |

The fourth sitting's conditions are below (10 fF, middle slew). DFF setup / hold are given for a
rising D and then for a falling D. Leakage is the mean supply current over the input states.

ff / 125 C:

| VDD (V) | INV X1 tpd (ns) / E (fJ) | NAND2 X1 | NOR2 X1 | OAI21 X1 | AOI22 X1 | DFF CLK->Q (ns) / E (fJ) | DFF setup / hold, D rise; D fall (ns) | INV X1 leak (nA) |
|---|---|---|---|---|---|---|---|---|
| 0.45 | 3.1 / 0.862 | 3.75 | 4.28 | 5.25 | 5.26 | 13 / 7.69 | 3.74 / -1.87; -2.49 / 6.23 | 146 |
| 0.50 | 1.91 / 1.44 | 2.36 | 2.62 | 3.06 | 3.14 | 7.53 / 8.72 | 1.79 / -0.716; 0.716 / 1.07 | 154 |
| 0.60 | 0.745 / 2.43 | 1.01 | 1.19 | 1.41 | 1.43 | 3.46 / 11.8 | 1.09 / -0.625; 0.937 / -0.312 | 170 |
| 0.80 | 0.39 / 4.47 | 0.574 | 0.677 | 0.818 | 0.814 | 1.76 / 19.4 | 0.453 / -0.227; 0.68 / -0.151 | 199 |
| 1.00 | 0.285 / 6.96 | 0.43 | 0.496 | 0.615 | 0.599 | 1.2 / 32.2 | 0.164 / 0; 0.438 / -0.11 | 228 |
| 1.20 | 0.221 / 10 | 0.34 | 0.388 | 0.489 | 0.471 | 0.898 / 47.9 | 0.0428 / 0.0428; 0.3 / -0.0856 | 257 |
| 1.80 | 0.133 / 22.6 | 0.21 | 0.233 | 0.301 | 0.285 | 0.524 / 113 | 0 / 0.0266; 0.0799 / -0.0533 | 343 |

1.8 V, the conditions that timed out before the fix:

| condition | INV X1 tpd (ns) / E (fJ) | NAND2 X1 | NOR2 X1 | OAI21 X1 | AOI22 X1 | DFF CLK->Q (ns) / E (fJ) | DFF setup / hold, D rise; D fall (ns) | INV X1 leak (nA) |
|---|---|---|---|---|---|---|---|---|
| ss/-40C/1.80V | 0.412 / 27.5 | 0.54 | 0.572 | 0.663 | 0.642 | 0.648 / 99.7 | 0.174 / -0.139; 0.625 / -0.59 | 8.67e-05 |
| ss/25C/1.80V | 0.408 / 30.8 | 0.541 | 0.574 | 0.672 | 0.65 | 0.691 / 107 | 0.177 / -0.106; 0.673 / -0.637 | 0.0405 |
| ss/125C/1.80V | 0.4 / 36.4 | 0.539 | 0.573 | 0.677 | 0.654 | 0.741 / 120 | 0.19 / -0.114; 0.723 / -0.685 | 7.32 |
| ff/25C/1.80V | 0.125 / 22.1 | 0.196 | 0.215 | 0.28 | 0.261 | 0.469 / 106 | 0 / 0.0239; 0.0957 / -0.0478 | 31.1 |

sf (INV X1 / X2 and DFF only):

| VDD (V) | INV X1 tpd -40 / 25 / 125 C (ns) | DFF CLK->Q -40 / 25 / 125 C (ns) | DFF setup D rise -40 / 25 / 125 C (ns) | INV X1 leak -40 / 25 / 125 C (nA) |
|---|---|---|---|---|
| 0.45 | 506 / 64.4 / 20.8 | 1.8e+03 / 159 / 42.3 | 339 / 27.3 / 7.08 | 1.53e-05 / 0.00385 / 1.03 |
| 0.50 | 194 / 29 / 11 | 616 / 73.7 / 23 | 113 / 12.5 / 3.86 | 1.59e-05 / 0.00404 / 1.1 |
| 0.60 | 33.8 / 6.78 / 3.08 | 95.4 / 20.2 / 8.46 | 12.4 / 3.4 / 1.1 | 1.69e-05 / 0.00441 / 1.22 |
| 0.80 | 2.38 / 1.64 / 1.17 | 7.82 / 4.92 / 3.44 | 0.686 / 0.445 / 0.314 | 1.91e-05 / 0.00515 / 1.46 |
| 1.00 | 1.07 / 0.908 / 0.748 | 2.81 / 2.4 / 2.05 | 0.263 / 0.227 / 0.194 | 2.12e-05 / 0.00588 / 1.7 |
| 1.20 | 0.652 / 0.595 / 0.529 | 1.55 / 1.47 / 1.39 | 0.15 / 0.144 / 0.136 | 2.33e-05 / 0.00661 / 1.94 |
| 1.80 | 0.271 / 0.271 / 0.269 | 0.619 / 0.653 / 0.693 | 0.0661 / 0.0692 / 0.0728 | 2.96e-05 / 0.0088 / 2.66 |

fs (INV X1 / X2 and DFF only):

| VDD (V) | INV X1 tpd -40 / 25 / 125 C (ns) | DFF CLK->Q -40 / 25 / 125 C (ns) | DFF setup D rise -40 / 25 / 125 C (ns) | INV X1 leak -40 / 25 / 125 C (nA) |
|---|---|---|---|---|
| 0.45 | - / - / - | - / - / - | - / - / - | - / - / - |
| 0.50 | 66.9 / 12.6 / - | 252 / 54.3 / - | 23.6 / 12.4 / - | 2.69 / 36.4 / - |
| 0.60 | 13.1 / 3.42 / 1.83 | 37.8 / 11.8 / 7.23 | 1.63 / 1.63 / 1.74 | 3.12 / 41 / 283 |
| 0.80 | 1.18 / 1.04 / 0.861 | 3.61 / 3.24 / 2.88 | 0.755 / 0.683 / 0.613 | 3.93 / 49.5 / 318 |
| 1.00 | 0.741 / 0.678 / 0.6 | 1.96 / 1.91 / 1.84 | 0.342 / 0.333 / 0.401 | 4.74 / 57.9 / 351 |
| 1.20 | 0.506 / 0.48 / 0.447 | 1.25 / 1.28 / 1.3 | 0.227 / 0.232 / 0.236 | 5.56 / 66.3 / 384 |
| 1.80 | 0.227 / 0.233 / 0.239 | 0.523 / 0.574 / 0.641 | 0.0765 / 0.0841 / 0.094 | 7.99 / 91.3 / 481 |

fs at 0.45 V (all temperatures) and at 125 C / 0.5 V: **the DFF does not work, so there are no Liberty
files.** The grid's clock-to-Q table fails by growing its window. Its first windows show Q falling long
before the second clock edge (fs/-40 C/0.45 V: "clock-to-Q" of -13.7 us), which means Q does not keep
a captured 1. The functional bench (`func.functional`) confirms this at all four conditions:
6-17 errors and a margin of -71 to -86 % of VDD. Q never reaches a 1. The same bench passes at
fs/-40 C/0.5 V (margin 9.44 %), fs/25 C/0.5 V (7.73 %) and fs/125 C/0.6 V (7.98 %), and sf/-40 C/0.45 V
passes at 10.0 %. The cause is the master's NAND, mb = NAND(ma, RN): with ma = RN = 1 it cannot pull
mb low. Measured in a transient at fs/25 C/0.45 V, mb is 0.41 V, and 0.34 V at fs/-40 C/0.45 V;
at tt/25 C/0.45 V it is 0.001 V.

In the kit's `fs` section the lvt devices measure as a weak nMOS and a strong, leaky pMOS (0.45 V, 25 C):
- pMOS W 0.42 um: off current (Vgs = 0) 69 nA, against 1.0 nA at tt; on current 2.88 uA, against 1.03 uA at tt.
- nMOS W 2.59 um: on current 100 nA, against 278 nA at tt.

So the two off pMOS of the NAND together leak more than its two-nMOS stack conducts. At fs/-40 C the
figures are 5.0 nA pMOS off against 12.4 nA nMOS on, and at fs/125 C 515 nA against 604 nA. `sf` is
the mirror case: nMOS on 735 nA, pMOS on 111 nA. The INV X1 / X2 runs at these four conditions
finished; only the DFF failed. This is a limit of the DFF's sizing at fs at 0.45 V (and at 0.5 V when hot), not a bench fault.
The `cells_func*` rows do not cover fs at 0.45 / 0.5 V. The fs INV leaks a lot, which matches the
leaky pMOS: at -40 C it draws 2.7-8 nA, against 0.003-0.01 nA at tt, and the current is mostly in
the A = 1 state, where the pMOS is off.

A hold of exactly 0 is where the hold search's bracket closed on 0 (its resolution there; not
looked into). Plots (tt / 25 C, every cell): ![delay](delay_vs_vdd.png) ![energy](energy_vs_vdd.png)

## Liberty views against an independent simulation

Own decks (`tests/liberty_bench.py`, on xschem's netlists of the committed schematics; nothing of
`characterize.py` or `bench.py`) check the views in two ways.

**Every view, every cell (`tests/test_liberty_views.py`).** For each of the 101 files in `lib/`, one
deck holds every cell of the file at the middle point of its tables (slew index_1[1], load
index_2[1]): each combinational arc at every side state that passes its pin (44 copies in an 11-cell
view), and the DFF's clock-to-Q. The view's cell_rise, cell_fall, rise_transition and fall_transition
must lie within 5 % of the largest own figure over the side states (a delay within 5 % of the larger
of itself and its output edge's transition: a delay near zero, where the output crosses 50 % as the
slow input does, is judged on that scale). The test also holds that a view exists for every grid
condition but the four listed (liberty_grid) and that each holds the condition's cells, and it runs
the case c-liberty-side-states: the own bench reproduces the case's ten rows within 2 %, and each view
the case names holds the slowest of its rows. Planted copies fail: one view with cell_rise and
cell_fall exchanged in every cell (tried at four views: ff/125C/1.8V, tt/25C/0.6V, ss/-40C/0.45V,
fs/125C/1.8V; each fails in every cell, and no other view does), and a typical view whose AOI22 X1/X2
or OAI21 X1/X2 arc holds its fastest side state at the compared point. Not compared here: the other
table points, internal power, pin capacitance, leakage, setup / hold and the clear arc; these are
compared at two views only (below). Agreement (`SOMNI_JOBS=6 python -m pytest tests/test_liberty_views.py
-rA` with the views of 78d6bf3, 545 s of set-up on 6 cores, about 1300 s on 2): 6756 figures, median
deviation 0.02 %, 6623 within 1 %, all but one within 4 %; the one miss, the DFF's CLK->Q
fall_transition at ss/-40C/1.8V (0.1147 against 0.1087 ns, 1.056x), is listed under liberty_xcheck.

**Each entry type at two views (`tests/test_liberty_xcheck.py`).** The own decks simulate every row
of the case c-liberty-arcs and, at tt/25C/0.6V and ss/-40C/0.45V, one or more points of each entry
type: INV/NAND2/NOR2 X1 arcs at the three diagonal table points (delay, transition, internal energy,
pin capacitance), every `when` leakage state, the DFF's clock-to-Q table, CLK energy, clear arc, pin
capacitances, setup/hold for both D edges and leakage (operating points of four held states).
Tolerances: 5 % delay/transition, 15 % capacitance/leakage, energy 15 % of the larger edge energy,
setup/hold 0.07 x clock-to-Q. The misses are listed in spec/gaps.toml (liberty_xcheck): NAND2's B-arc
energies (side input on the measured supply), DFF leakage (transient samples) and the clear delay (0.9 ns
RN ramp, not the documented middle slew). Planted copies of the views (cell_rise/cell_fall or the
transitions exchanged, an entry doubled) fail. Not compared: the energies, capacitances and other
table points of the X2, OAI21 and AOI22 cells (their delays and transitions at the middle point are, in
every view, above); a doubled hold closer than 0.07 x clock-to-Q or a doubled falling-output energy
(about 0.1 fJ) is under the comparison's resolution.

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

## Layout (`layout.py`, `lef.py`; `make cells-layout`)

![cells](layout.png)

All eleven cells, drawn from scratch with klayout.db on one row template (`layout.py`, rule values
by name from `somni/layout/rules.py`, drawing through `somni.layout.routing.Drawer`). The MOS
primitive `mos()` draws a stand-alone device with its own tap and buses, too large for a cell row,
so the cells draw their diffusion, poly and contacts directly with the same rules.

Row template (all cells; numbers from `python -m blocks.cells.layout`):
- height **6.495 um**, site 0.360 um x 6.495 um (`somni_core`); widths are whole sites.
- met1 rails 0.48 um: VSS at the bottom over a full-width p-tap strip, VDD at the top over a
  full-width n-tap strip in the n-well; wells, implant bands (nsdm/psdm abutting) and lvtn are
  full-width bands, so abutted cells merge them (the DRC run is on all cells abutted in one row).
- Flipped rows: the tap strips and their li1 run out to the cell's bottom / top edge (licons and
  mcons stay centred in the rails; psdm / nsdm / n-well reach 0.125 / 0.125 / 0.18 um past the
  edge), so a row flipped about the x-axis (FS) abutted at pitch H merges its rail, tap and li1
  strips with the next row's. Before, the taps ended 0.035 um and the tap li1 0.075 um inside the
  edge: two flipped rows left 0.07 um of tap spacing (difftap.3, 0.27) and 0.15 um of li1
  (li.3, 0.17). `test_flipped_rows_share_rails` (three rows of mixed cells incl. the DFF, row 1
  FS, so rows 0/1 share VDD and rows 1/2 share VSS): KLayout li.3 130 + difftap.3 2 and Magic
  li.3 280 + diff/tap.3 290 before, **0 / 0** now. Height, LEF views and the extracted delays
  below are unchanged.
- vertical slot grid at 0.36 um (mcon 0.17 + spacing 0.19): each S/D contact column and each
  gate sits on a slot and reaches its net with one vertical li1 line; nets run on horizontal
  met1 tracks (pitch 0.37 um, 14 tracks); an mcon joins a li1 line to its track.
- n row: diffusion top-aligned under one gate-contact row (short gate poly for narrow devices);
  a finger is at most 2.71 um, so only NAND2 folds (4.195 um = 2.1 + 2.095 um: finger widths sum
  exactly to the schematic W, differ by at most one 5 nm step). p row: single 0.42 / 0.48 um
  fingers above their own gate-contact row, two spare tracks above it. An n and a p gate of one
  net on one slot share the n contact (poly straight through).
- X2 = the X1 devices twice (m = 2) as extra fingers; series stacks share diffusion.
- Source/drain length (`SD_LEN`, poly.7 0.25 um): a finger keeps its own width for 0.25 um past
  its gate on each side. A shared contact column is only 0.185 um from the gate, so where the
  neighbouring finger is narrower (NAND2's folded fingers differ by 5 nm; the DFF's slave TG nMOS
  MNT3 0.42 um and MNT4 2.59 um share `sa`, MPT4 0.42 / MPT3 0.48 likewise) the wider diffusion
  runs 0.065 um past the column centre. Before this, `sky130A.lydrc` with FEOL found 12 poly.7
  (NAND2 X1 3, X2 7, DFF 2) that neither `sky130A_mr.drc` nor Magic reports: Magic checks poly.7
  on nfet/pfet but not on the lvt devices (`test_planted_poly7_fails_drc`: one grid step short
  fails lydrc on the lvt cell while Magic passes it, and Magic too once lvtn is removed).
- Routing: a small backtracking search assigns one track per net so that no two li1 lines of one
  slot collide; the DFF needs more: n/p pairs on the same slots and "two-band" routing
  (each net's n-side terminals on a track below the n contacts, its p-side ones above the p
  contacts, the two joined by li1 in a shared or free slot).
- DFF floorplan (`FLOORPLANS` in `layout.py`): every nMOS is paired with the pMOS of the *same gate
  net*; for the transmission gates that crosses the pairs (MNT1 with MPT2, MNT2 with MPT1, MNT3 with
  MPT4, MNT4 with MPT3), so each pair's poly runs straight through both rows on one gate contact and
  the cell has no p-side gate contact at all. Order: master latch, master TGs, the two clock
  inverters, slave TGs, slave latch, so the clocks cb / cc only span the gates between the TG pairs.
  The clocks are packed first, on the tracks nearest the gate row, off tracks beside each other's
  segments; a net whose p side is only its joining slot gets no p-side track.
- DFF template variant (`Y_LOW`, `LOW_P` in `layout.py`): the DFF has no p-side gate contact, so its
  p diffusion starts right above the n gate contacts (licon.9 from the gate licon): p diffusion
  bottom 3.975 um instead of 4.56 um, n-well edge 3.795 instead of 4.38. Rails, taps, height, the n
  row, the n gate-contact row and the p-row / n-tap implant boundary are those of the standard
  template, so it abuts any cell (DRC of INV | DFF | NAND2 | DFF mirrored | DFF | NOR2 mirrored:
  0 / 0, `test_dff_abuts_both_sides`). Every poly and li1 line crossing between the rows is
  0.585 um shorter.
- DFF tracks (`ROUTES`): a measured track choice replaces the packed one; the clock cc (only the
  rising clock-to-Q waits for it) runs on **met2** at y = 3.33 um (via1 pads on its three
  terminals, li1 stubs of 0.3 um from the gate contacts); `route_errors()` checks every route set
  (met1 spacing with the taller via pads, met2 overlap, li1 lines of one slot, joins). LEF: the
  met2 line is a met2 OBS.
- Pins: signal pins on their met1 track segment (pin purpose 68/16 + label), VDD/VSS on the rails.

| cell | width (um) | area (um2) |
|---|---|---|
| INV X1 / X2 | 1.44 / 2.16 | 9.35 / 14.03 |
| NAND2 X1 / X2 | 3.60 / 6.48 | 23.38 / 42.09 |
| NOR2 X1 / X2 | 2.16 / 3.60 | 14.03 / 23.38 |
| OAI21 X1 / X2 | 3.60 / 5.76 | 23.38 / 37.41 |
| AOI22 X1 / X2 | 3.60 / 7.20 | 23.38 / 46.76 |
| DFF X1 | 15.12 | 98.20 (was 12.96 / 84.18 before the clock-to-Q rework) |

The Liberty `area` is now the layout area (`liberty.area_of` -> `layout.cell_area`).

Sign-off (`python -m blocks.cells.layout --drc --lvs`, one GDS per cell under
`build/cells/layout/cells/`; `make drc|lvs|pex BLOCK=cells` runs the row `somni_cells` with every
cell abutted): three DRC decks, KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met)
**0**, KLayout `sky130A.lydrc` with FEOL **0** (12 poly.7 before the `SD_LEN` fix) and Magic
`drc(full)` **0** for every cell, for the row, for the DFF abutment row and for the three
flipped rows; netgen LVS
against the xschem LVS netlists: **"Circuits match uniquely", 0 property errors, 0 pin errors**
for all 11 cells and the row (a reference with one W 20 % wider gives a property error: test).

LEF: `blocks/cells/lef/<cell>.lef` (`python -m blocks.cells.lef`; SITE, SIZE, met1 pins,
li1/met1 OBS); all eleven load in OpenROAD (`read_lef` after the kit's
`sky130_fd_sc_hd__nom.tlef` for the layer definitions) without warnings.

Re-characterisation from the C-extracted netlists (`python -m blocks.cells.layout --pex --char
--cells ...`; tt / 25 C / 0.6 V; results in `build/cells/layout/pex_char.json`). Criterion: the
characterisation arc of the switched input (`characterize.comb_arc`, 3 slews x 3 loads, rise and
fall: 18 delays) within 15 % of the schematic at every point. Also reported: FO4 delay in the
sizing bench, where the four loads are extracted cells too (so the extracted input capacitance
counts four times), and Cin.

| cell | worst arc change | tpd rise/fall 10 fF, mid slew: sch -> pex (ns) | FO4 rise/fall: sch -> pex (ns) | FO4 change | Cin sch -> pex (fF) |
|---|---|---|---|---|---|
| INV X1 | +10.9 % | 3.05/2.71 -> 3.12/2.74 | 2.88/2.87 -> 3.21/3.22 | +12.2 % | 5.75 -> 6.35 |
| INV X2 | +3.2 % | 2.45/2.48 -> 2.43/2.48 | 2.88/2.87 -> 3.06/3.00 | +6.1 % | 11.49 -> 12.58 |
| NAND2 X1 | +11.7 % | 3.37/2.83 -> 3.39/2.97 | 4.46/4.44 -> 4.85/5.08 | +14.4 % | 9.02 -> 9.80 |
| NAND2 X2 | +10.2 % | 2.76/2.55 -> 2.76/2.63 | 4.46/4.44 -> 4.78/4.98 | +12.3 % | 18.03 -> 19.51 |
| NOR2 X1 | +4.4 % | 4.69/3.38 -> 4.74/3.41 | 4.06/4.05 -> 4.71/4.59 | **+16.0 %** | 3.18 -> 3.84 |
| NOR2 X2 | +1.7 % | 3.34/2.88 -> 3.31/2.89 | 4.06/4.05 -> 4.48/4.36 | +10.3 % | 6.36 -> 7.36 |
| OAI21 X1 | +6.8 % | 6.51/4.38 -> 6.70/4.47 | 7.17/6.93 -> 7.96/7.72 | +11.3 % | 4.81 -> 5.43 |
| OAI21 X2 | +0.9 % | 5.08/3.79 -> 5.10/3.80 | 7.17/6.93 -> 7.64/7.29 | +6.5 % | 9.61 -> 10.71 |
| AOI22 X1 | +2.8 % | 5.07/3.67 -> 4.98/3.65 | 6.15/6.13 -> 6.51/6.36 | +5.8 % | 5.98 -> 6.63 |
| AOI22 X2 | +1.1 % | 3.99/3.20 -> 3.98/3.20 | 6.15/6.13 -> 6.52/6.40 | +6.0 % | 11.95 -> 13.14 |
| DFF X1 (CLK->Q into 4 INV X1) | +14.99 % (CLK->Q arc; +14.9 % before the poly.7 fix, +15.55 % with it on the old tracks) | 9.96/9.86 -> 11.05/10.51 | 9.27/9.28 -> 10.58/10.12 | +14.1 % (was +14.0 %, +17.4 %, +31.6 % before that) | |

Findings:
- Without the extracted capacitors the extracted devices give the schematic delays (INV FO4 2.86
  vs 2.88 ns): the whole change is wiring capacitance. These cells have only 3-18 fF of input
  capacitance, so 0.6-1 fF of gate wiring per input is 10-20 %.
- Folding costs current in these models: at 0.6 V, tt, nfet_01v8_lvt L = 0.35 carries 7.25 uA at
  W = 2.59 but 6.41 uA as 2 x 1.295 (-12 %), and 13.0 uA at 4.195 vs 10.6 uA as 3 x 1.4 (-18 %).
  A first template (1.4 um fingers, bottom-aligned n row, a 3-track channel between the contact
  rows) had INV/NAND2/NOR2 FO4 +22/+32/+37 %; the 2.71 um finger
  limit (only NAND2 folds, 2.1 um fingers) is why the row is 6.5 um tall.
- DFF, second pass (commit 6e1e731): clock-to-Q into 4 INV X1 10.89 / 10.24 -> **10.57 / 10.09 ns**
  (+14.0 % / +8.7 %, rise/fall skew 6.09 -> 4.66 %); CLK -> Q arc worst +19.1 -> +14.9 % (at the
  small load). Measured with `build`-only scripts (extract the DFF, clock-to-Q at tt / 25 C / 0.6 V
  into 4 extracted INV X1, many DFF variants per ngspice deck). Sensitivity of the old layout to
  one extracted capacitor at a time (removed): cc-VSS (0.81 fF) -0.20 ns rise, cc-cb (0.39 fF,
  opposed) -0.19, cc-sa (0.12 fF) -0.13, each about 0 on the fall; all of cc's wiring -0.78 rise /
  +0.09 fall: cc is the rise-only net, so it sets the skew. Steps:
  - track moves only (~150 simulated variants of the old template, one to three nets moved): best
    10.82 / 10.11, the skew stays above 6 %;
  - cc on met2 alone (6 heights): 10.84-10.93 rise; cc's wiring fell only 2.5 -> 2.1 fF, because
    most of it is the poly crossing between the rows and the li1 drain line (Magic: cc's 0.81 fF
    to substrate is poly and li1 area / perimeter, not the met1 track);
  - the low-p template variant (above): 10.71 / 10.14 with the old track packing (a first try with
    the p diffusion licon.14 from the gate licon failed Magic's licon.9 + psdm.5a, 0.235 um);
  - then cc on met2 at 3.33 um: 10.60 / 10.10, and a simulated local search of all tracks (the
    worse of the two normalised margins as the objective, 17 batches of 12): 10.57 / 10.09.
  Extracted wiring on the clocks now: cc 1.83 fF (was 2.51), cb 3.53 fF (was 3.25: its track is
  the 5.18 um p-side one, 0.99 fF to VDD, chosen by the search), sa 1.12 (1.38), Q 1.09 (1.30).
  Margins are small (rise 1 % under the bound, skew 0.34 % under 5 %, arc 0.1 %); no transistor
  size was changed.
- DFF, poly.7 (issue 14): the wider diffusion at the slave TGs' shared `sa` column (see "Source/drain
  length") adds 0.14 um2 of junction on `sa`, the node the rising clock-to-Q waits on: CLK->Q arc
  +14.9 -> **+15.55 %** on the old tracks (fails the 15 % bound). Moving one net at a time to every
  free track (`build/` script, 16 s per variant: extract, 9-point CLK->Q table; rounds until no
  one-net move helps): sa elsewhere +15.9..+19.5 %, sa on met2 +15.12 %; sf (1.48, 4.81 um)
  +15.06 %, then CLK 4.07 um +15.01 %, Q 3.70 um and ma 2.59 um **+14.99 %**. CLK at 3.70 um reached
  +14.97 % but leaves the modulator's pin access (a met2 jog from the CLK pin past the cell's cc
  met2) no via position, so the search keeps only variants `blocks/dsm/layout._cell_plan` accepts.
  Extracted clock-to-Q into 4 INV X1 10.57 / 10.09 -> **10.58 / 10.12 ns** (+14.1 % / +9.0 %, skew
  4.46 %). The arc's margin is 0.01 % of the schematic delay: tracks are exhausted, and the next
  change to this cell needs a sizing look (MNT4, the feedback TG nMOS at 2.59 um, puts most of
  `sa`'s junction there). Also measured, not kept (circuit changes, netlist-edited W in both netlists):
  C2 pMOS 0.84 um gives +14.6 % rise but a 10.5 % schematic skew; TG3 nMOS 0.63 / 0.84 no gain
  (+17.5 %); the feedback TG nMOS at 0.42 um makes the schematic faster and the ratio worse
  (+17.8 .. +21.9 %); a pMOS above 0.48 um would also need p-finger folding in the template.
- NOR2 X1's FO4 (+16.0 %, all-extracted chain) was looked at and left: its inputs already have one
  gate contact each and a 0.4 um track; the extracted input capacitance (+0.66 fF) is the poly run
  between the rows and the A-Y coupling, fixed by the row template, and counts four times in that
  bench. Its characterisation arcs are within +4.4 %.

Tests (`tests/test_cells_layout.py`, about 45 s on 2 cores): template and exact finger widths,
GDS boundary and pin labels, DRC of the row on the three decks, planted poly.7 (one grid step
short) failing lydrc on the lvt NAND2 while Magic passes it and failing Magic too without lvtn, LVS of every cell and of the row, LVS
catching a 20 % W error, committed LEF equal to the generated one, and PEX re-characterisation of
INV/NAND2/NOR2 X1 (arc within 15 %, extracted Cin above the schematic's, FO4 within 25 %); DFF:
no p-side gate contact left and clock met1 under 12 um (`test_dff_pairs_share_gates`), extracted
clock-to-Q slower than the schematic and within the `cells_pex_delay` row's 15 % on both edges and on the CLK->Q
arc, extracted rise/fall skew within 5 % (`test_dff_pex_clock_to_q`), low-p template and met2 clock
(`test_dff_low_p_template_and_met2_clock`), abutment DRC (`test_dff_abuts_both_sides`).
12 tests in 128 s on a loaded machine (SOMNI_JOBS=2).

## Spec rows on the extracted netlists (`python -m somni check --block cells --source pex`)

`check.measure(source="pex")` reads every cell from `build/cells/layout/cells_pex/` (C-only
extraction, `python -m blocks.cells.layout --pex`), loads extracted too; every row's conditions,
not only tt. 16.1 min wall at SOMNI_JOBS=3 on the shared machine. **7 of 8 rows pass; `cells_rf_tt`
FAILS: 6.09 % (limit 5 %)**, the DFF's extracted clock-to-Q skew (10.89 / 10.24 ns). **After the DFF's second layout pass
all 8 rows pass on the extracted netlists** (`python -m somni check --block cells --source pex`,
SOMNI_JOBS=2, about 20 min wall): `cells_rf_tt` **4.657 %** (limit 5 %), DFF clock-to-Q worst 73.21 ns
ss/-40C (was 75.1), tt/-40C 21.5, tt/125C 6.263; the other rows' figures equal those below (INV
FO4 17.29 ns ss/-40C, rf corners 39.38 %, INV energy 5.677 fJ ff, func 7.601 %, func 0.45 V 9.853 %,
INV leakage 1246 pA). The old-layout figures: Schematic ->
pex, worst of each row: INV FO4 15.0 -> 17.29 ns (ss/-40C; tt/25C 2.87 -> 3.21); rf corners 36.4 ->
39.38 % (ss/-40C); INV energy 4.85 -> 5.42 fJ tt (worst 5.68 ff); DFF clock-to-Q 66.6 -> 75.1 ns
(ss/-40C; tt/25C is not a condition of this row: 9.28 -> 10.57 ns in the layout re-characterisation); func margin worst 7.60 % (ff/125C/0.55V), func 0.45 V 9.85 %;
INV leakage 1246 pA tt (extraction adds no leakage).
A first run stopped on a timeout: AOI22 X1 extracted, ss/125C, FO4 bench. Its output rose through
0.8 VDD with a small wiggle, `meas ... val=0.8VDD fall=1` took the wiggle for the falling edge
(tf = 2 us), the window check grew the window 10x twice to a 500 us deck that timed out. The bench
now measures the output transitions with `rise=LAST` / `fall=LAST` (same values where the edge is
monotonic).

## Not done in this issue
- DFF X1 after extraction now meets 15 % (+14.0 % / +8.7 %, arc +14.9 %) and the skew 5 % (4.66 %),
  with small margins (see the Layout findings). The NOR2 X1 FO4 (all-extracted chain) stays
  +16.0 % (its characterisation arcs are within +4.4 %).
- `cells_rf_tt` on the extracted netlists passes at 4.657 % (limit 5 %), with little margin.
- Full characterisation grid: 101 of 105 conditions are done (see "Full characterisation grid").
  The four left out are fs/-40, 25 and 125 C at 0.45 V and fs/125 C at 0.5 V, where the DFF does not
  work: the master's NAND cannot pull low against the leaky pMOS of the kit's fs section. Getting
  them would need a DFF change (e.g. a stronger nMOS stack or a longer-L pMOS in mb = NAND(ma, RN)),
  which is outside this issue. Until then, the flop is not specified there. The plots are tt / 25 C only.
- DFF leakage in the grid comes from a transient: `dff_misc` reads the supply current at fixed times
  after the edges. In cold conditions the reading is probably dominated by nodes that are still
  settling, not by leakage (not verified). Some committed files carry a negative DFF
  `cell_leakage_power`, e.g. tt/-40 C/1.8 V -38.8 nW and tt/-40 C/0.6 V -2.2 nW, and ss/-40 C/1.8 V
  has states of -0.28 nA and 13.9 nA. A DC operating point per held state, as `comb_leakage`
  uses, would likely avoid this. It was not changed here, because every condition would have to be re-run.
- Liberty views with the falling-D setup/hold: all 101 files were written by DFF runs made after
  the falling-D measurement went in (`DFF_VERSION` 2), so fall_constraint is measured in each of
  them. The tt / -40 C and tt / 125 C files were re-made in the third sitting. Examples, tt / 25 C setup / hold, D rise | D fall (ns): 0.45 V 13.73 / 3.43 | 10.30 / 0;
  0.6 V 2.49 / -1.25 | 2.49 / -0.83. ff/125 C/0.45 V has a long falling-D hold: 6.23 ns, with
  setup -2.49 ns (the window is 3.7 ns wide). This was not looked into.
