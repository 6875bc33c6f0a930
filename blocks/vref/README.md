# vref: two-nMOS picowatt reference with 3-bit trim (issue 5)

Files: `design.py` (sizing as code; `python -m blocks.vref.design` prints the numbers below),
`schematic.py` (writes `vref.sch`/`vref.sym` from `design.devices()` and netlists them with xschem),
`bench.py` (decks; same for schematic and extracted netlists), `check.py` (`measure()`), `mc.py`
(`python -m blocks.vref.mc --count 500`), `plot_trim.py` (`trim_vs_code.png`).

## STATUS (DNW-junction redesign, in progress): line sensitivity FAILS
Sign-off found two defects in the L = 8 design: (A) the deep-n-well junctions (not extracted by Magic)
were 54 % of ML's current at 120 C (TC 2129 / 10806 ppm/C); (B) Magic lumped the VSS tap area onto MC.
Redesign (design.DESIGN): **ML nfet_01v8_lvt 45/0.75 (nf 2) x 8; MH nfet_01v8 6.89/0.375 x 28 + trim
1/2/4 units; no MC; DNW tied to VDD; TARGET_V 95.25 mV.** Junction leakage / ML current at 120 C
(pw2dn, VDD tie): 1.75 % tt, 2.84 % ss, 1.06 % ff (was 54 / 77 / 37 %). The short MH (0.375) lifts VREF
back into 85..105 mV (the short ML alone gave ~78 mV at zero TC).
- **DNW tie = VDD**: p-well/DNW reverse biased leaks VDD -> VREF through pw2dn (2.2e-14 A at 27 C,
  9.9e-10 A at 120 C for 2222 um2); DNW/substrate (ps2dn, 8x larger per area) then only loads VDD. A VREF
  tie puts the ps2dn leak on VREF (VREF -> VSS); a VSS tie forward-biases the p-well/DNW junction by VREF.
- **DNW diodes in every bench**: `design.dnw_geometry(ts)` measures the DNW/p-well that `layout.ml_dnw`
  draws for the sizing (one drawing code for layout and bench: 715.5 um2 / 129.6 um DNW); `bench.with_dnw`
  wraps the schematic AND the extracted netlist with pw2dn (p-well area/perimeter) and ps2dn (DNW area/
  perimeter). The LVS reference (`trim_netlist`, vref.sch) has no diodes: Magic does not extract them.
- **Kit diode rs**: the kit's pw2dn/ps2dn write rs = 900e-12 ohm (area-scaled: ~1e-21 ohm), a numerical
  short: a bare diode's current came out as +-6e-5 A quantised round-off and the block found false
  operating points (VREF 0.527 V / 0 V). `design.dnw_models()` copies the two kit subckts unchanged except
  rs = 0 (the earlier 0 V-probe workaround only hid this).
- **B fixed by the redesign**: MC dropped (its n-well on VREF was itself an unmodelled VREF -> substrate
  leak); no p-type terminal is left on VSS, the extracted netlist has no pfet. Extracted (pex_c + DNW) vs
  schematic at tt, code 3: VREF 95.77 / 95.77 mV, TC 28.7 / 29.2 ppm/C, I 180.5 / 180.5 pA, LS 10.57 / 10.57 %/V.
- **RC vs C**: all 8 codes of pex_rc within 0.005 mV of pex_c at tt: `check --source pex` uses pex_c
  (`bench.pex_block("c")`), 2 min 45 s.
- Layout: 19.1 x 112.3 um (2147 um2), DRC klayout 0 / magic 0, LVS match, 0 property/pin errors.

`make check BLOCK=vref` (schematic, DNW diodes in): iref 0.18 / 0.092 / 0.35 nA (tt/ss/ff); tc_trim 29.2 /
179.2 / 169.6 ppm/C (codes 3 / 0 / 7: ss and ff at the ends of the trim range); vref_value 94.65 / 87.52 /
101.9 mV; vref_trim 0.65 % tt_mm, 0.60 % mc; PSRR 20 Hz -35.6 dB; power 0.11 nW. **FAIL: line_sens
10.6-10.9 %/V (limit 6.5), psrr_10khz -5.3..-6.4 dB (limit -6), vdd_min 0.60-0.64 V (limit 0.55),
vtp 12-14 % (limit 8)** -- all from ML's drain-induced barrier lowering at L = 0.75: the off-current's
Vds dependence, LS vs L (two-device sweep): 10.1 %/V at 0.75, 7.8 at 2, 5.8 at 3, 4.6 at 4 um. The
DNW leakage fraction grows ~L^2, so one ML length cannot meet both; next step (not done): shield ML's
drain with a cascode whose source sits at a VDD-independent potential (e.g. a native nMOS, gate = VREF)
and keep ML short. `check --source pex`: same four rows fail, the others pass (tc_trim 28.7/173.7/170.9).

The sections below describe the previous (L = 8) design and are superseded where they differ.

## Circuit (design.DESIGN)
- ML: nfet_01v8_lvt W/L = 20/8, nf = 2 (shared drain), 8 copies; gate = source = body = VREF, drain = VDD.
- MH: nfet_01v8 W/L = 1.12/2, 28 base copies, diode-connected, source = body = VSS.
- Trim: segments of 1, 2, 4 MH units (same W/L as MH), each with its drain switched to VREF by an
  nfet_01v8 1/1 whose gate is the trim bit (at VDD = on). Code 0 = highest VREF; LSB = 3.2 % of MH
  (about 1.1 mV). Drain-side switch: off, its source sits at the segment drain (< 1 mV) so Vgs < 0.
- MC: pfet_01v8_lvt W/L = 20/0.35, D = G = S = VSS, body = VREF: a junction-leakage compensator (see below).
- Trim search (`design.trim_search`): measure VREF at all 8 codes, pick the one closest to
  `TARGET_V` = 92.8 mV (the mean of codes 3 and 4 at tt).

## Findings that changed the milestone sizing (ML 16/20, 16 MH copies of 1.366/2)
1. **Narrow-width bins.** MH units narrower than about 1.05 um have a strongly different Vth (VREF *rose*
   with MH width below 1 um). Segments are therefore whole MH units, W >= 1.05 um.
2. **Segment length.** Segments at L = 3 or 4 um (to make a finer LSB) add 60-80 ppm/C curvature; L = 2 for all units.
3. **Junction leakage.** With the drain/source junctions xschem's symbol writes (ad/as/pd/ps), ML's
   drain junction (VDD -> VREF through the p-well) made the 16/20 design 900-3500 ppm/C (VREF turns
   up above 90 C). The hand analysis (`design.sweep`, no ad/pd) does not see it. ML was shortened to
   L = 8 (more channel current per junction width), nf = 2 halves the drain area, and the pfet
   compensator leaks VREF -> VSS through its p+/n-well junction. 
4. **Trim moves TC.** Changing the ratio to move VREF by one LSB moves the slope by LSB/(T VREF), about
   40 ppm/C per code. At ss and ff the VREF-closest code is 2 LSB away from the TC-best code, in opposite
   directions (plot `trim_vs_code.png`), so **tc_trim fails at ss (191 ppm/C) and ff (162 ppm/C)**.
   No (wu, compensator) pair in the scan met 150 at both; see the report.

## Numbers (schematic, `make check BLOCK=vref`, 33 s)
| row | tt | ss | ff | limit |
|---|---|---|---|---|
| iref (pA) | 15.6 | 8.4 | 29.0 | <= 1000 |
| tc_trim (ppm/C), code | 19.8 (3) | **190.8** (2) | **161.6** (5) | <= 150 |
| line_sens (%/V) | 5.67 | 5.68 | 5.72 | <= 6.5 |
| vref_value mid code 4 (mV) | 92.18 | 90.87 | 93.68 | 85..105 |
| PSRR 20 Hz / 10 kHz (dB) | -31.7 / -11.0 | -26.6 / -11.1 | -36.9 / -11.2 | <= -20 / -6 |
| vdd_min 0 C / 120 C (V) | 0.20 / 0.22 | 0.20 / 0.24 | 0.15 / 0.16 | <= 0.55 |
| VTP (%) | 6.10 | 7.32 | 7.22 | <= 8 |
| power (pW) | 9.4 | 5.1 | 17.4 | <= 600 |

vref_trim (30 samples, seed 5): tt_mm 0.81 %, mc 0.63 %. 500 samples (`mc.py`): tt_mm sigma/mu 0.511 %
before trim, 0.387 % after, max error 0.82 %; mc 0.514 % -> 0.349 %, max 0.66 %.

Zero-TC (tt, `python -m blocks.vref.design`): eq. 10 predicts ratio 0.929 from extracted parameters
(n_L 1.214, n_H 1.422, kappa_L -0.748, kappa_H -0.867 mV/C); the simulated two-device optimum
(no junctions, no trim devices) is 1.200 (zero slope 1.209); the block runs at 1.134 at mid code
(paper: 1.67 predicted, 1.85 simulated). VREF eq. 11: 76.9 mV; simulated two-device 80.6 mV; block 92.2 mV.
Mismatch (Pelgrom, A = 5.9 / 5.0 mV um): sigma Vth_L 0.165 mV (1280 um2), sigma Vth_H 0.595 mV
(70.6 um2 at mid code) -> sigma VREF 0.63 mV predicted, 0.47 mV simulated (tt_mm).
Device area 1361 um2.

Switches (`design.switch_effect`, 4-unit segment): off error -0.07..-0.31 mV, on error 0..-0.56 mV
(largest at ss 0 C), voltage across an on switch <= 0.07 mV: under half an LSB everywhere.

## Not done
Layout, DRC/LVS/PEX and the guard-ring/dummy check: see "Layout" below. Open: the pex re-simulation
TC (Magic tap-area lumping onto MC) and `check --source pex` on the RC netlist (ngspice timeout), and the
deep-n-well junction leakage question.

## Layout (issue 5, item 7: `layout.py`, `layout.png`, `tests/test_vref_layout.py`)
`python -m blocks.vref.layout [--png]` writes `build/vref/layout/vref.gds`; `make drc|lvs|pex BLOCK=vref`.
Bounding box **87.41 x 57.14 um = 4995 um2** (3.3 % of the 0.15 mm2 tile budget); deep n-well 2222 um2.
- **ML** (top): two rows of four nf = 2 copies (W 10 um/finger, L 8), replicas A B C D / D C B A (every
  replica's centroid at the array centre), a dummy poly line (L = 8) at each row end joined to the gate
  strap (`mos(..., dummy_tie=True)`: a floating poly node made the extracted netlist singular in DC), in
  `dnw_pwell`: p-tap ring = p-well = body = VREF; n-tap ring (n-well + deep n-well) **tied to VREF** as
  intended here (p-well/DNW junction at zero bias, DNW never below the p-well). `build(dnw_tie="VDD")`
  ties it to VDD instead; that variant is also DRC/LVS clean.
- **MH + trim segments**: 35 single-finger islands (1.12/2) on a 5 x 7 grid (`mh_map()`): seg1 at the centre,
  seg2 and seg4 on point-symmetric pairs, each MH replica (7 units) = two point-symmetric pairs + one
  zero-sum triple, so all seven groups share the grid centre as centroid (asserted). Dummy poly (L = 2) at
  both ends of every row, on the island pitch, tied to the end gate. The three switches (1/1) below the
  grid; all inside a p-tap guard ring (VSS). Drains of the segments run on met3 tracks to met2 buses.
- **MC** (pfet_01v8_lvt 20/0.35, one finger as in the schematic so its junction area matches) in an n-tap
  ring = its body (VREF).
- Ports VDD, VREF, T0-T2 on met2, VSS on met1 (pin purpose + text).
- Primitive changes (compatible, `tests/test_layout_*.py` 16 passed): `mos(dummy_tie=False)` new option;
  `_tap_ring` keeps the end mcons of the horizontal sides m1.5 from the corner (rings of some lengths
  had a met1.5 error; rings that were clean are unchanged, `cut_array` centres).

Sign-off (this machine, shared load): DRC klayout 0 / magic 0 (6-15 s); LVS "Circuits match uniquely",
0 property errors, 0 pin errors against `design.trim_netlist()` (1-3 s; netgen merges the 16 ML fingers /
8 m-copies by W); PEX c + rc 3-7 s (rc: 18034 R, 8529 C).

Re-simulation at tt (27 C, 0.6 V), `pex_c` netlist vs schematic (`tests/test_vref_layout.py`):
VREF 93.22 / 93.33 mV at the trimmed code 3 (every code within 0.11 mV), current 15.62 / 15.62 pA,
LS 5.69 / 5.67 %/V, **TC 1227 / 19.8 ppm/C: FAILS**. Cause: Magic gives the node's leftover p+ area
(the 86 um2 of p-substrate taps on VSS) to the only p-type terminal on VSS, MC's source (`as=86.05` vs
5.7 drawn), so the extracted compensator leaks 15x too much. With MC's drawn area restored in the
netlist: TC 31.6 ppm/C tt, 153.7 ppm/C ss (schematic 190.8). This needs a fix in the extraction
post-processing (`somni/flow/pex.py`); the test carries it as a strict xfail.
`python -m somni check --block vref --source pex` (RC netlist) did **not** complete: an at_code deck hit
ngspice's 600 s timeout (RC simulates ~3x slower than C; all 8 codes agree with C within 0.09 mV).

**Deep-n-well junction (not extracted by Magic).** Kit models `..._diode_ps2dn` / `_pw2dn` with the drawn
DNW (2222 um2, 224.5 um), added to the corrected pex_c netlist (`layout.dnw_wrapper`):
| tt, trimmed | VREF 0 C | VREF 120 C | TC (ppm/C) |
|---|---|---|---|
| no DNW diode | 93.15 | 93.02 | 31.6 |
| DNW tied to VREF (DNW/psub leaks VREF -> VSS, 8.3 nA at 120 C) | 93.12 | 7.06 | 10806 |
| DNW tied to VDD (p-well/DNW leaks VDD -> VREF, 0.9 nA at 120 C) | 92.12 | 116.75 | 2129 |
At ss: 12102 (VREF tie), 3100 (VDD tie). With either tie the isolated p-well's junction leakage (nA at
120 C against a 15 pA reference) ruins the high-temperature end if the kit's diode model holds: ML with
body = VREF in a deep n-well is a design question for the sizing owner, not fixable in the layout.
