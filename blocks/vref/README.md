# vref: two-nMOS picowatt reference with 3-bit trim (issue 5)

Files: `design.py` (sizing as code; `python -m blocks.vref.design` prints the device parameters and
zero-TC numbers), `schematic.py` (writes `vref.sch`/`vref.sym` from `design.devices()`/`design.caps()` and
netlists them with xschem), `bench.py` (decks; same for schematic and extracted netlists), `check.py`
(`measure()`), `mc.py` (`python -m blocks.vref.mc --count 500`), `layout.py`, `plot_trim.py`.

## STATUS: `make check BLOCK=vref` fails tc_trim at ss and ff (the brief's 150 ppm/C; listed in spec/gaps.toml) and vref_vtp at ss; every other row passes on the schematic and on the extracted netlist (tt/ss/ff, and sf/fs with `--full`)
The line-sensitivity failure of the short-ML design (LS 10.6-10.9 %/V, psrr_10khz, vdd_min 0.60-0.64 V and
VTP all failing from ML's drain-induced barrier lowering) is fixed by a circuit change, the **DIBL shield**:
ML's drain no longer sits on VDD but on an internal node VX that a second leaker (MK) feeds and a diode
(MQ) clamps a few VT above VREF, nearly independent of VDD. Thin margins that remain (all measured below):
tc_trim at ss 206.5 and ff 174.4 ppm/C against the brief's 150 (unmet, spec/gaps.toml; the DNW p-well grew 4.6 % with the licon.12 diffusion islands), vref_value at ss 85.56 mV (limit 85..105), psrr_10khz at ss
-6.6 dB extracted (limit -6). What is not done is listed at the end.

## Circuit (design.DESIGN)
- **ML** nfet_01v8_lvt 45/0.75 (nf 2) x 8: gate = source = body = VREF (isolated p-well in deep n-well,
  DNW tied to VDD), **drain = VX**.
- **MK** nfet_01v8_lvt 45/0.5 (nf 2) x 8: drain = VDD, gate = source = body = VX, in its own p-well in
  its own deep n-well (DNW tied to VDD). A zero-Vgs leaker like ML, stronger (shorter L, no body effect):
  it supplies ML and the clamp.
- **MQ** nfet_01v8 1/2, diode (gate = drain = VX, source = body = VSS): sinks MK's surplus current, so
  VX = Vgs(MQ) at that surplus, logarithmic in it.
- **CX** cap_mim_m3_1 16 x 16 um (about 0.5 pF) VX -> VSS: VX's supply coupling at 10 kHz.
- **MH** nfet_01v8 6.6/0.35 x 28, diode-connected (source = body = VSS), plus trim segments of 1, 2, 4 MH
  units, each switched on the drain side by an nfet_01v8 1/1 whose gate is the trim bit (code 0 = highest
  VREF, LSB 3.2 % of MH, about 1.1 mV). Trim search (`design.trim_search`): the code whose VREF is
  closest to `TARGET_V` = 93.3 mV (mean of codes 3 and 4 at tt).
- DNW junctions (Magic does not extract them) are added in every bench **inside** the block subckt
  (`design.with_dnw_text`, they need the internal node VX), with the area/perimeter `layout.ml_dnw` draws
  (`design.dnw_diodes()`; tests/test_vref_layout.py holds these figures to it): ML well pw2dn VREF->VDD
  (613.48 um2, 122.52 um of isolated p-well) and ps2dn VSS->VDD (743.92 um2, 130.76 um of DNW); MK well
  pw2dn VX->VDD (491.85 um2, 117.52 um; feeds VX) and ps2dn VSS->VDD (617.14 um2, 125.76 um). The kit diodes are copied with rs = 0 (`dnw_models`:
  the kit's 900e-12 ohm made a numerical short and false operating points).

## Hand analysis of the shield (numbers from `ngspice` sweeps of the block netlist at code 4, 27 C)
Unshielded, LS = 100 n_H VT g_L / VREF with g_L = d ln I_ML / dVDD. The old block's 10.57 %/V at
VREF 94.8 mV, n_H 1.42 gives **g_L = 0.27 /V** (ML at L = 0.75, Vds = VDD - VREF).

With the shield, KCL at VX: I_MK(VDD - VX) = I_ML(VX - VREF) + I_Q(VX), and VX = V_Q0 + n_Q VT ln I_Q.
MK's current rises with VDD by g_K = d ln I_K / dVDD; ML takes a nearly fixed share, so the rise lands
in MQ, amplified by I_K/I_Q:

    dVX/dVDD = n_Q VT g_K (I_K / I_Q)

At tt: I_VDD 217.7 pA, I_ML 159.5 pA -> I_Q = 58 pA, I_K/I_Q = 3.7; g_K = ln(I_VDD(1.8)/I_VDD(0.55))/1.25
= 0.35 /V; n_Q = 1.47 (n of nfet_01v8 at this L, `design.device_params`) -> **predicted 49 mV/V,
simulated 31.8 mV/V** (VX 266.6 mV at 0.55 V, 306.3 mV at 1.8 V; the prediction counts all of I_VDD's
rise as MK channel current). ML's current then changes by only ln(159.5/156.3)/1.25 = **0.0162 /V**
(17x less than 0.27 /V; ML's Vds-sensitivity at Vds = 0.17 V is steeper than at 0.5 V, so the product
g_L dVX/dVDD = 0.009 /V underestimates it), giving

    LS = 100 n_H VT g / VREF = 100 x 1.474 x 25.9 mV x 0.0162 / 92.8 mV = 0.67 %/V   (simulated 0.63 %/V)

ML stays saturated: VX - VREF = 161 / 177 / 196 / 235 mV at 0 / 27 / 60 / 120 C (tt; 6.8-7.0 VT, nearly
PTAT, so (1 - exp(-Vds/VT)) > 0.999 and its temperature variation does not bend VREF); ss and ff within
1 mV of these. MK/ML current ratio holds over corners because both are zero-Vgs lvt devices: I_VDD/I_ML
= 1.36 tt, 1.32 ss, 1.41 ff at 27 C, 0.6 V.

Why this topology (each alternative simulated with the same at_code benches at the picked trim code,
during the exploration, with MQ 1/1 and the old MH 6.89/0.375 unless stated):
- **Stacked zero-Vgs nMOS with body on VSS** (MK gate = source = VX, body = p-substrate, the body effect
  holding VX): LS 1.08 %/V, but it needs a wide MK (200 x 10/0.35 um) and MK's VX -> substrate source
  junction pulls VX down above 80 C (VX 320 mV at 80 C, 255 mV at 120 C; without that junction 385 mV):
  the best TC over the MH width was 143 ppm/C at tt, 242 ppm/C at ss after trim.
- **pMOS clamp** (pfet_01v8_lvt S = B = VX, G = VREF, D = VSS): fails at fs (VREF 34 mV, LS 35.8 %/V:
  the clamp's Vsg collapses and ML goes into triode). The nMOS diode is referred to VSS, not VREF, but
  VX - VREF stays >= 160 mV at all five corners.
- **ML's DNW tied to VX** instead of VDD (removes the VDD -> VREF p-well capacitance): psrr_10khz -10.9 dB,
  but the DNW/substrate leak (715 um2) loads VX at 120 C beyond MK's surplus: TC 601 ppm/C ss, 1130 fs.
- **No CX**: psrr_10khz -6.3 tt / -5.8 ss (VX follows VDD through MK's drain overlap and its p-well/DNW
  capacitance, and reaches VREF through ML's drain overlap). Ideal 0.3 pF on VX: -7.8 / -7.1 dB; 1 pF:
  -9.2 / -8.4 dB; chosen 16 x 16 um MiM (about 0.5 pF).

Zero-TC re-sizing with the shield (ML's lower Vds lowered VREF by about 5 mV at the old MH): MH 6.6/0.35
(was 6.89/0.375; the shorter MH raises VREF back, keeping ss's mid code above 85 mV). `python -m
blocks.vref.design` (tt): n_L 1.334, kappa_L -0.720 mV/C, n_H 1.474, kappa_H -0.768 mV/C; zero-TC ratio
eq. 10 **0.804**, simulated two-device optimum **0.816** (zero slope 0.822), block at mid code 0.808
[paper: 1.67 predicted, 1.85 simulated]; VREF eq. 11 88.6 mV, two-device 97.9 mV, block codes 3/4
93.93/92.82 mV at TC 25.4/34.3 ppm/C. Mismatch (Pelgrom A 5.9/5.0 mV um): sigma VREF 0.71 mV predicted.
(`design.sweep`, `zero_tc_ratio` and `switch_effect` are two-device/ML-on-VDD analyses without the
shield; the trimmed-block numbers come from `trim_zero_tc` and the benches.)

## Measured (this machine, shared load; DNW diodes in every bench)
`python -m somni check --block vref` (schematic, 27 s) and `python -m somni check --block vref --source
pex` (C-extracted netlist + DNW diodes, 31 s); trimmed code per corner 4 (tt), 0 (ss), 7 (ff):

| row | tt sch / pex | ss sch / pex | ff sch / pex | limit |
|---|---|---|---|---|
| iref (nA) | 0.218 / 0.218 | 0.108 / 0.107 | 0.439 / 0.440 | <= 1 |
| tc_trim (ppm/C) | 31.0 / 34.1 | 206.5 / 200.6 (FAIL) | 174.4 / 175.9 (FAIL) | <= 150 (brief 150) |
| line_sens (%/V) | 0.634 / 0.633 | 0.681 / 0.682 | 0.589 / 0.588 | <= 1 (brief 1) |
| vref_value mid code (mV) | 92.82 / 92.82 | 85.56 / 85.47 | 100.3 / 100.4 | 85..105 |
| PSRR 20 Hz (dB) | -42.7 / -40.0 | -35.4 / -33.0 | -49.7 / -46.8 | <= -20 |
| PSRR 10 kHz (dB) | -8.03 / -7.27 | -7.20 / -6.61 | -8.99 / -7.90 | <= -6 |
| vdd_min 0 C / 120 C (V) | 0.19 / 0.21 both | 0.28 / 0.37 both | 0.17 / 0.29 both | <= 0.55 |
| VTP (%) | 0.93 / 0.95 | 2.89 / 2.86 (FAIL) | 2.19 / 2.20 | <= 2.5 |
| power (nW) | 0.131 / 0.131 | 0.065 / 0.064 | 0.263 / 0.264 | <= 0.6 |

vref_trim (30 samples, seed 5): 0.60 % tt_mm, 0.58 % mc (schematic); 0.86 % / 0.57 % (pex).
500 samples (`python -m blocks.vref.mc --count 500`, tt_mm, 74 s): sigma/mu 0.564 % before trim, 0.363 %
after, max |error| 0.858 %, codes used 2..5. `trim_vs_code.png` (`.venv/bin/python -m blocks.vref.plot_trim`,
54 s): VREF and box TC at every code, tt/ss/ff: the TC minimum sits at codes 3-4 at every corner, so ss
and ff, trimmed to codes 0 and 7 for VREF, pay the trim-TC coupling.
`--full` (schematic, 41 s) adds sf / fs: iref 0.578 / 0.082 nA, tc_trim 43.0 / 45.6, LS 0.60 / 0.68,
vref_value 95.5 / 90.1 mV, PSRR 10 kHz -9.8 / -7.2 dB, vdd_min <= 0.36 V, VTP 0.98 / 1.37 %: all pass.
`tests/test_vref_layout.py::test_pex_resim_tt` (tt, pex vs schematic): codes 4/4, VREF 92.82/92.82 mV,
TC 37.4/34.3 ppm/C, I 217.70/217.70 pA, LS 0.63/0.63 %/V.

Supply current above room temperature is dominated by junctions, not by the reference: tt I_VDD 33 pA at
0 C, 218 pA at 27 C, 1.45 nA at 60 C, 29.6 nA at 120 C (ML 15.3 nA; the rest is the two DNW/substrate
junctions and MK's drain junction, VDD -> VSS). The iref row is specified at 27 C only.

## Findings that still hold (from the earlier designs)
1. **Narrow-width bins.** MH units narrower than about 1.05 um have a strongly different Vth; segments
   are whole MH units.
2. **Junction leakage.** ML's junctions into its p-well and the p-well/DNW junction feed VREF; at L = 8
   the DNW junctions were 54 % of ML's current at 120 C (TC 2129 ppm/C), hence the short ML (p-well area
   ~ W L against channel current ~ W/L). Shielded, ML's drain junction sees VX - VREF (about 0.18 V), and
   only the ML well's pw2dn still leaks VDD -> VREF.
3. **Trim moves TC.** Moving VREF by one LSB moves the slope by LSB/(T VREF), about 40 ppm/C per code; ss
   and ff trim to the ends of the range (codes 0 and 7), which is why their tc_trim misses the brief's 150
   ppm/C while tt is 34 ppm/C. MH width 6.6 balances ss (200.8) against ff (176.4); with MQ 1/1, 6.7 um gave ss 162.6 /
   ff 210.8 and put ss's mid-code VREF at 84.95 mV (below 85).
4. **Magic tap-area lumping** (old MC compensator) no longer applies: there is no p-type terminal on VSS.

## Layout (`layout.py`, `layout.png`; `python -m blocks.vref.layout [--png]`, `make drc|lvs|pex BLOCK=vref`)
**43.37 x 169.31 um = 7343 um2** (4.9 % of the 0.15 mm2 tile budget; was 2147 um2 before the shield).
Bottom to top: MH grid + switches + MQ in a p-tap guard ring (VSS), CX to its right; the ML well (two rows
of four nf = 2 copies, replicas A B C D / D C B A, dummy poly at each row end; each row two diffusion
islands of two copies, 4.41 um long, because a 22.5 um finger row in one diffusion is a gate diffusion wider
than 5.7 um both ways, licon.12); the MK well (same drawing code, `ml_dnw(..., tag="mk")`), 6.5 um above
(cell boxes; DNW spacing 6.3 um). ML's drain met2 strip (VX) runs up to MK's p-tap ring; ML's
n-tap ring is strapped (met2) to MK's (VDD); MQ's gate/drain stub -> met4 -> CX top plate -> met4 up to the
VX strip between the two wells (labelled VX, so the extracted netlist names the node). MQ is 1/2 (not 1/1
like the switches) so the switch row is not a matched row needing end dummies.
Sign-off: DRC 0 on the three decks (`sky130A_mr.drc`, `sky130A.lydrc` with FEOL, Magic; 21 s), LVS
"Circuits match uniquely", 0 property and 0 pin errors (1.5 s), PEX c + rc 4.5 s; deep n-well 1361 um2
drawn = 743.9 (ML) + 617.1 (MK) in the benches (tested). The islands cost p-well area, whose DNW junction
leaks into VREF: islands of one copy (p-well +14 %) read tc_trim 212 ppm/C extracted at ss;
islands of two copies (+4.6 %) read 200.6.
netgen compares cap_mim_m3_1's W and L as it does a MOSFET's (1 % tolerance): the extracted netlist has
`sky130_fd_pr__cap_mim_m3_1 l=16 w=16` on VX/VSS, and a reference with CX drawn 8 x 8 um reads two property
errors ("w circuit1: 16 circuit2: 8 (delta=66.7%, cutoff=1%)" and the same for l; tests/test_vref_layout.py).
The LVS reference lists its ports in the symbol's order, `VDD T0 T1 T2 VSS VREF` (`design.PORTS`, as the
xschem netlist of vref.sch); LVS fails any other order (tests/test_lvs_ports.py).
Layout check (`tests/test_vref_layout.py`): every gate inside a contacted tap ring; nine matched rows
(2 ML, 2 MK, 5 MH/segment) with end dummies; the no-ring variant leaves 39 gates outside rings, the
no-dummy variant 18 row ends without dummies.

## Test run times (this machine, `SOMNI_JOBS=3`, shared load)
`.venv/bin/pytest tests/test_vref_design.py tests/test_vref_trim.py tests/test_vref_fault.py
tests/test_vref_layout.py`: 14 passed in 55 s (pex re-simulation setup 16.4 s, MH-half-width fault 15.3 s,
DRC/LVS/PEX setup 12.9 s, trim convergence 9.1 s, the rest < 0.5 s each).

## Not done
- `check --source pex` on the RC netlist (C only; the earlier design's RC and C agreed within 0.1 mV).
- The datasheet (`--publish`) was not regenerated. `docs/hand_analysis.md` was regenerated (its test
  failed on the new built-block numbers), but `somni/hand.py`'s wording is stale: `_block_sizing()` names
  ML and MH only (no MK/MQ/CX), the LS line calls the built block's 0.68 %/V "short ML (DNW leakage) ...
  open", and the block description still mentions the removed leakage compensator.
