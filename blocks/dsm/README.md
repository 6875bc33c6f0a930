# blocks/dsm: 2nd-order 1-bit SC delta-sigma modulator (behavioural model and design code)

Files: `model.py` (the loop and `read_caps`), `design.py` (kT/C, coefficient sweep, check,
dynamic range), tests in `tests/test_dsm_model.py`, analysis in `somni/spectrum.py`.
Run `python -m blocks.dsm.design [--sweep] [--plot]` from the repo root. `--plot` writes
`build/dsm/dr.png`.

## Structure
Second-order CIFF with input feed-in (low-distortion feed-forward). Both integrators
are delaying. The comparator input is a passive capacitor summer:

    x1[n+1] = x1[n] + (Cs1*u[n] - Cs1*v[n]) / Ci1        a1 = Cs1/Ci1   (Cs1 is shared by input and DAC)
    x2[n+1] = x2[n] + Cs2*x1[n] / Ci2                    a2 = Cs2/Ci2
    y[n]    = (Cf0*u + Cf1*x1 + Cf2*x2) / (Cf0+Cf1+Cf2)
    v[n]    = vref*sign(y - Voff + Vhys/2*sign(v[n-1]))

The NTF is (1-z^-1)^2 when Cf1*a1 : Cf2*a1*a2 = 2 : 1. Because the input is fed
forward, the integrators carry only shaped quantisation error. In the ideal loop at
-6 dBFS, max |x1| is 0.106 V here against 0.407 V in Boser-Wooley CIFB (a1 = a2 = 0.5),
which is also in the model as `structure="cifb"`. Both reach the same SQNR, 84.2 and
84.7 dB, against 88.2 dB from the linear-model formula. `test_ideal_loop_reaches_second_order_sqnr` checks
this. Voltages are measured from mid-rail. The design is single-ended: the DAC levels
are VDD and GND, so vref = full scale = ±0.3 V at VDD = 0.6 V.

Non-idealities:
- Integrator gain depends on the output: A(x) = A0/(1+(x/vknee)^4).
- Finite-gain SC update: x' = (Ci(1+1/A)x + q)/(Ci(1+1/A) + Cin/A). This gives leakage
  and gain error.
- The output clips at ±vclip.
- kT/C noise: each sampling cap adds charge variance 2kTC per cycle, times
  `noise_factor`. The summer adds kT/ΣCf.
- The comparator has offset, hysteresis and noise.
- Cap-ratio errors come from `perturb_caps`.

The design point `DESIGN_NI` is A0 = 30 dB, vknee = 0.2 V, vclip = 0.25 V (50 mV from the
rails), T = 300 K and noise_factor = 2. The factor of 2 stood for the inverter and switch noise on
top of kT/C, an assumption; the transistor level measures 0.75-0.86 (F = 1.5-1.7 kT/Cs1 per cycle,
section "Thermal noise in the record" below), and `behav` runs the loop with the measured one.

`read_caps(netlist, names)` reads `X.. sky130_fd_pr__cap_mim_m3_1 W= L= [MF=] m=` lines
(the xschem format) and plain `C` elements. It uses the kit's current model from
`libs.tech/combined/continuous/models_capacitors.spice` and `parameters_cap_nom.spice`:
C = m·Ca·(W+dw)(L+dw), with Ca = 2.0 fF/µm² and dw = 0.15 µm. The older area+perimeter
form from `rescap/res_typical__cap_typical__lin.spice` (Ca = 2.00 fF/µm²,
Cp = 0.19 fF/µm) is available as `model="rescap"`.

## Numbers (all from the code; 2^16-sample records, tone at 1000/3 Hz → bin 83, Hann window)
- **kT/C** (`sampling_cap()`):
  - Inputs: 70 dB at -6 dBFS plus 3 dB margin, with half the noise power given to
    thermal noise. Ps = 11.3 mV², so the thermal budget is 2.83e-10 V² (16.8 µV rms in
    band).
  - Formula: Cs = 2kT·nf/(OSR·Pn_th).
  - Result: Cs1 ≥ 0.457 pF single-ended at 300 K (0.606 pF at 125 °C). Fully
    differential needs 0.228 pF per side, which is the same total.
  - Chosen Cs1 = 0.5 pF. That is 17 % under the 125 °C requirement. The kT/C-only SNR at
    -6 dBFS is 76.4 dB at 300 K and 75.2 dB at 125 °C.
- **Coefficients** (`choose_coefficients()`):
  - Method: sweep a1 ∈ {0.1…0.5} × a2 ∈ {0.25…1} × g ∈ {0.5, 1, 2} on the noiseless
    30 dB-gain model.
  - Feasibility: |x1|, |x2| ≤ 0.75 × 0.15 V at both -6 and -3 dBFS, and SNDR ≥ 76 dB.
  - Pick: the smallest Ci1 + Ci2, which gives **a1 = 0.2, a2 = 0.5, g = 1**.
  - a1 ≥ 0.4 fails on swing, and the noiseless SNDR falls to about 70 dB there because of
    gain compression.
- **Caps** (`design()`), with the side of a square MiM in µm in brackets:
  - Cs1 = 0.5 pF (15.7), Ci1 = 2.5 pF (35.2)
  - Cs2 = 0.1 pF (6.9), Ci2 = 0.2 pF (9.85)
  - Cf0 = 20 fF (3.0), Cf1 = Cf2 = 200 fF (9.85)
- **Performance with DESIGN_NI:**
  - At -6 dBFS: SNDR 76.0 dB, SNR 76.4 dB, THD -86.8 dB. Max |x1| = 0.098 V and
    |x2| = 0.078 V.
  - Peak SNDR is 76.5 dB at -4 dBFS.
  - At -2 dBFS SNDR is 72.4 dB. Distortion rises above -3 dBFS as x2 grows, reaching
    0.16 V at -1 dBFS.
  - MSA (SNDR within 10 dB of the peak and no clipping) is -1.5 dBFS. DR is about 81 dB.
- **Planted fault**, Ci1 halved: x1 reaches 0.19 V, over the 0.15 V bound, and SNDR falls
  from 76.0 to 69.7 dB. `check()` fails on both counts.
- **Other sensitivities:**
  - A0 = 10 (20 dB) costs about 8 dB in the noiseless loop.
  - A 20 mV comparator offset costs nothing.
  - 50 mV of hysteresis costs about 20 dB.
- **Run time:** one 2^16-sample record takes 0.1-0.15 s (plain Python loop). The sweep
  takes about 9 s, and the tests about 3 s.

## Open
- The supply range (0.55-0.8 V changes vref and swing) has not been swept.
- A(x) is assumed (the noise factor is measured at the transistor level, see below).
- Settling is not modelled: there is no finite-bandwidth term for the inverter.

# Transistor level (issue 6)

Files: `circuit.py` (sizing as code; writes `xschem/*.sch|*.sym`, netlists with xschem),
`xsch.py` (label-per-pin xschem writer), `bench.py` (trim DC, loop transient, comparator
Monte Carlo), `check.py` (`measure()` for the dsm rows; its planted faults are in `tests/faults/dsm_*`),
`behav.py` (behavioural loop on the netlist's caps), `plots.py` (datasheet PNGs).
Tests: `tests/test_dsm_circuit.py` (fast), `tests/test_dsm_loop.py` (transistor records).
Regenerate the schematics with `python -m blocks.dsm.circuit` (a test checks that the
committed files match).

## Circuit (blocks/dsm/xschem/dsm.sch)
- Single-ended CIFF loop of `model.py`. Both SC branches swap plates, so they are
  non-inverting. **There is no common-mode node**: every mid-rail reference is made from the
  rails by splitting the capacitor in two equal halves whose reference plates go to vdda and
  to vss (mean exactly VDD/2, from low-impedance nodes):
  - Cs1 = Cs1A + Cs1B (2 x 5 units of 50 fF): left plate vin in p1 (late phase d1), DAC level
    (VREFP or VSS) in p2; right plates vdda (A, pMOS 1.1 um) / vss (B, nMOS 1.4 um) in p1, vx1
    in p2. Transferred charge Cs1 (vin - VDD/2 - vdac + vx1).
  - Cs2 = Cs2A + Cs2B (2 x 50 fF): left plates x1 in p1, vss (A) / vdda (B) in p2; right plates
    vdda (A) / vss (B) in p1, vx2 in p2: charge Cs2 (x1 - VDD + vx2).
  - Summer Cf0/Cf1/Cf2, each in halves: plates at vin/x1/x2 in p1, vdda/vss in p2.
- **Clock boosters** (`dsm_boost.sch`, one per phase p1, p2, d1): cross-coupled charge pump
  (G kicked by IN through Cb = 0.9 pF, H by INB through 60 fF, each precharged by an nMOS gated
  by the other) and a driver whose pMOS (source and n-well on G) is gated by H. The nMOS of every
  signal-path switch gets a gate at ~2 VDD. Cb is sized for the switch gates plus the routed
  boosted net (`circuit.CB_UNITS`; the extracted wiring is 43-172 fF): at 0.3 pF, sized for the
  gates alone, the extracted loop lost 40 dB (section "Extracted distortion"). Highest level in
  the loop (`bench.clock_edges`, 8 cycles, p1h / p2h / d1h): schematic 1.226 / 1.182 / 1.214 V at
  tt/27 C/0.6 V, 1.125 / 1.065 / 1.098 V at ss/27 C/0.55 V, 1.579 / 1.545 / 1.551 V at tt/0.8 V
  (1.581 at ff/0.8 V: inside the 1.8 V rating); extracted 1.081 / 0.863 / 1.006 V at tt/0.6 V,
  against 0.878 / 0.604 / 0.696 V with the 0.3 pF Cb (schematic 1.213 / 1.104 / 1.173 V).
- Integrators: lvt inverters at L = 0.7 um. Mid-code widths are Wn = 290 um for integrator 1
  and 48 um for integrator 2, set by settling at ss/0.55 V (section "Supply range" below; the
  hand analysis's 195 um at L = 1 um left out the inverter's own gate capacitance). P/N ratio
  `circuit.R0 = 0.351` from the balance search of the cell set (`blocks/devices/bench`) at
  widths >= 10 um and L = 0.7 um (the cell set's 0.231 is at the 0.42 um minimum width, where the
  pMOS narrow-width effect moves the balance). DC gain vs output (tt/27 C, integrator 1):
  28.0 / 30.9 / 30.7 / 29.2 / 22.5 dB at 0.10 / 0.20 / 0.30 / 0.40 / 0.50 V (0.6 V, code 3);
  31.6 / 32.0 / 31.8 / 31.3 / 29.4 dB at 0.20 / 0.30 / 0.40 / 0.50 / 0.60 V (0.8 V, code 5).
- Trip trim, 3 bits: base N/P pair plus binary N and P segments switched at their sources;
  bit k adds P segment k and removes N segment k. 265 to 335 mV over codes 0..7 at tt.
- Comparator (`dsm_comp.sch`): passive summer, INV cell auto-zeroed in p2, second INV, DFF
  cell clocked by p1b. Clock: non-overlapping generator from cells (INV, NOR2), late phase d1
  for the input-side switches (bottom-plate sampling). DAC drivers: NAND2/INV cells.
  **Break before make on the boosted phases** (`circuit.NONOVL_FROM`): p2 starts when d1h, the
  last p1-phase gate to fall, is down, and p1 when p2h is down (the cross-coupled NOR feedback
  takes the booster outputs, not d1 / p2). `tests/test_dsm_clock.py` holds it on 5-cycle records
  (`bench.clock_edges`, `diag.phase_overlaps`: no phase turns on above 0.2 VDD, or below 0.8 VDD for
  a "b" phase, while one it must wait for is on) at tt/0.8, ff/0.8 and ss/0.55 V; the planted fault
  `faults.unboosted_nonoverlap` (the old feedback) overlaps at tt/0.8 V.
- Switches: boosted-nMOS transmission gates, lvt, L = 0.35 um, 4 um (input, DAC), 1 um
  (to vx1, Cs2 input), 0.42 um (summer, auto-zero); rail switches unboosted (above).
  **Every pMOS touching a charge-holding node has L = 1 um** (`circuit.L_HOLD`): the pMOS half of
  the p2 switches onto vx1, vx2 and the comparator node y (`vx_tg`), and the Cs1/Cs2 right-plate
  rail switches (their plates sit on vx in p2; the nMOS partner of each pair gets L = 1 um too,
  so the channel charges still cancel). Why: an "off" pfet_01v8_lvt at L = 0.35 um (W 0.42 um,
  Vsg = 0, |Vds| 0.3 V, 27 C) leaks 0.86 nA tt / 16 nA ff / 26 pA ss; at L = 1 um 3.2 pA tt /
  69 pA ff; the nfet_01v8_lvt at L = 0.35 um 0.5 pA tt / 1 pA ff. With L = 0.35 um, ~10 nA flowed
  into vx2 at ff: x2 drifted ~195 mV per cycle (Ci2 = 0.2 pF) and the loop latched at both
  rails (12.3 dB); at tt the drift was ~20 mV per cycle (the DC-shifted integrator outputs).
- DAC drivers: NAND2(p2h, q) / NAND2(p2h, qb) + INV cells. Enabled by the **boosted** p2h so that
  the DAC moves the Cs1 left plate only after the vx1 switches conduct (with p2 it moved 3 ns
  before p2h at tt and kicked the right plates outside the rails). Integrator-1 update fit over a
  256-cycle record (x1 after p2 minus x1 after p1 against vin, bit, x1, vin^2, vin^3): HD2
  -86 dB (tt) / -83 dB (ff) with p2h, -77 / -74 dB with p2, -66 dB (tt) with nMOS-only vx switches.
- Supply pins: vdda (integrators, rail references), vddd (cells, boosters), vrefp (DAC level), vss.

### Why the boosters and the rail references (measured, 4096-cycle tt/27 C/0.6 V records)
1. With plain TGs, **SNDR 43.1 dB tt / 27.0 dB ss, HD3 -43 / -27 dBc**. Cause: TG on-resistance
   at mid-rail. A 4 um lvt TG at 0.6 V is 0.72 MOhm (tt) / 4.3 MOhm (ss) at 0.25 V and
   38 kOhm at 0.10 V (DC sweep); the input sampling path (TG + Cs1 0.5 pF + TG) then settles
   only ~5.4 tau (tt) / ~1 tau (ss) in the ~1.9 us half period, a strongly signal-dependent
   error. Boosted gates (Vgs ~ 0.8 V) make the switches kOhm-class.
   -> **56.7 dB tt (THD -60.6, SNR 58.9), 47.5 dB ss.**
2. Debug runs (bench-only, not part of the block): an ideal source on vcm removed the
   harmonics (THD below the floor, SNDR 60.6); 10 pF instead of 1 pF of vcm decap gave only
   58.2 dB. The vcm replica recovered the 0.5 pF sampling charge every cycle non-linearly
   (kicks of ~150 mV on 1 pF, subthreshold replica). Hence no vcm node at all (above).
   First version (boosted 4 um rail switches): 56.2 dB tt, **58.6 dB ss** (THD -60.4), but a
   ~40 mV input offset (bitstream DC bin at -11 dB) from unequal channel charge of the
   boosted nMOS and the pMOS rail switches, and x1/x2 swing 118 mV: the rail switches were
   then made unboosted and sized for equal channel charge.
3. Still open: an in-band error floor, SNR 62-63 dB, with the behavioural loop at 75-77 dB on
   the same caps and gain (4096-sample records, 4 seeds: 75.0 / 75.0 / 75.7 / 76.8 dB). A
   least-squares fit of the simulated integrator-1 update x1[n+1] - x1[n] to
   (x1, u, v, 1) leaves a 176 uV rms residual (77 uV in band, input-referred: -63 dB of the
   signal), not explained by x1^2, x1^3, (u-v)^2, the previous bit, x2 or x1*v terms. The
   static gain curve (above) is too flat to explain it: in the behavioural model a gain knee
   of vknee = 0.06 V would be needed (0.17 V fits the DC curve). Next suspects: ngspice
   Newton tolerance (reltol 1e-3 of 0.3 V = 300 uV per step, the same order as the residual;
   a reltol 1e-4 record did not finish in the 3000 s timeout), charge injection of the
   vx1 switches and settling of integrator 1 in p2.

## Benches and check
See the docstrings of `bench.py` and `check.py`. The bench sources are the supplies, the
clock, the input, and the trim and reset levels. They start from 0 with `uic` and ramp over
one clock period. A plain OP failed ("dynamic gmin stepping failed") with the integrators'
floating virtual grounds. `source="pex"` raises SomniError while no extracted netlist
exists.

Record length comes from `DSM_N` (default 4096). Loop results are cached in
`build/dsm/cache` under a hash of the netlist, the run parameters and the solver. A loop transient
runs one ngspice thread with the KLU solver (`bench.SOLVER`: on the 4096-cycle tt record 80.52 dB,
0.5483 uW against 80.54 dB, 0.5482 uW with Sparse, 11 % less CPU) and is bounded by count, never by
seconds: `bench.POINTS_PER_CYCLE` x cycles accepted timepoints (`stop after N`; a 96-cycle tt record
takes 173 a cycle); a record that reaches it is a failed check naming the deck and N.

## Results (measured, 4096-cycle records, -6 dBFS, 27 C)
4096-cycle records (`make check BLOCK=dsm`, 2026-12-17, booster Cb 0.9 pF; the same `check.cached_loop` path; committed netlist,
reltol 2e-4, KLU, trim codes from `bench.trim_search` at each condition; 1500-1700 s of ngspice per
record with 7-9 records at once on 8 cores). These records carry no thermal noise (section "Thermal noise in the
record" below: every SNDR the check reports now does). **CI form** (`tests/test_dsm_loop.py`, for the 60-minute,
2-core budget): 4096 cycles at tt/0.6 V with thermal noise (started when the session begins, beside the
rest of the suite), 256 at tt/0.8 V, ss/0 C at 0.55 and 0.8 V, ff/27 C/0.6 V and ff/120 C/0.8 V (power,
swing, bandwidth, and the SNDR of the loop fitted to each: next section), 256 at tt/0.6 V with noise and
Cs1's plates probed, Ci1 halved 256 at 0.8 V, x1 shorted 128, extracted layout 256. A transistor-level SNDR needs
4096 cycles (`bench.SPECTRUM_MIN_N`: a 2048-cycle record leaves one in-band noise bin, and ss read
67.99 dB with KLU against 82.29 dB with Sparse on one circuit); the ss/ff SNDR and the supply row
(0.55 V at every corner) stay in `make check BLOCK=dsm` (`make` holds tt at 0.55 V), listed in
`spec/gaps.toml`: with the 0.55 V tt record as well, a clean-clone `.ci/run` on 2 cores
(`taskset -c 0,1`) reached the loop pool after 20 min with three 4096-cycle records of ~25 min each
ahead of two cores, past the 60-minute budget.

| condition | trim codes | SNDR / SNR / THD (dB) | HD2 (dBc) | power (uW): vdda / vddd / vrefp (nA) | swing x1 / x2 (mV) |
|---|---|---|---|---|---|
| tt/0.55 V | 3 / 3 | **77.08** / 79.65 / -80.58 | -88.8 | 0.423: 601 / 150 / 19 | 79.1 / 45.8 |
| tt/0.60 V | 3 / 3 | **79.18** / 90.31 / -79.52 | -80.6 | **0.773**: 1073 / 196 / 21 | 79.5 / 50.0 |
| tt/0.80 V | 5 / 5 | **76.04** / 81.84 / -77.37 | -78.6 | 8.504: 9907 / 696 / 27 | 113.2 / 74.1 |
| ss/0.55 V | 6 / 6 | **77.85** / 82.87 / -79.50 | -83.3 | 0.144: 160 / 85 / 16 | 71.6 / 54.7 |
| ss/0.60 V | 6 / 6 | **83.85** / 84.30 / -93.91 | -91.2 | 0.239: 280 / 101 / 18 | 82.8 / 49.0 |
| ss/0.80 V | 7 / 7 | **77.71** / 86.03 / -78.41 | -81.3 | 2.247: 2525 / 260 / 23 | 110.5 / 68.0 |
| ff/0.55 V | 1 / 0 | **77.98** / 84.14 / -79.19 | -88.3 | 1.377: 1755 / 695 / 54 | 72.9 / 48.3 |
| ff/0.60 V | 1 / 1 | **82.07** / 87.46 / -83.55 | -89.9 | **2.399**: 3076 / 865 / 58 | 82.9 / 48.2 |
| ff/0.80 V | 3 / 3 | **79.29** / 82.10 / -82.50 | -84.1 | 23.15: 26635 / 2230 / 73 | 114.5 / 76.8 |

HD2 from the three Hann bins at twice the signal bin. The SNR / THD split of these noiseless 4096-cycle
records is not a measurement of distortion: HD3 (bin 15 of 16) lies at the band edge where the shaped
noise peaks, and only HD2 stands clear of it; the long form reports SNR / THD only where each in-band
harmonic stands 10 dB above the noise in its bins. The power row is held at 0.55, 0.6 and 0.8 V
(`spec/table.toml`; CI measures it at 0.6 V in the 4096-cycle record and at 0.55 and 0.8 V in 256-cycle
records): at 0.8 V the integrator inverters leave weak inversion and draw ~9x their 0.6 V current, so it
fails there (8.5 uW at tt, listed in `spec/gaps.toml`). The lowest supply with SNDR >= 70 dB is 0.55 V at tt, ss and ff.

- Schreier FOM at tt/0.6 V: 79.18 + 10 log10(1 kHz / 0.773 uW) = **170.3 dB** (no thermal noise in
  the transient: issue 18). Lowest SNDR: tt/0.8 V, 76.04 dB; at 0.6 V the worst FOM is ff, 82.07 dB at
  2.399 uW (168.3 dB). With the 0.3 pF booster capacitors (before 2026-12-17) the same records read
  75.23 (tt), 79.50 (ss), 73.55 dB (ff) at 0.6 V and 74.31 / 77.16 / 79.47 dB at 0.8 V.
- Behavioural loop with the netlist's caps and the measured inverter gain (2^16 samples):
  `test_behavioural_agrees` holds the tt/0.6 V record against it (within `behav.MARGIN_DB`).

## The loop fitted to a short record: CI's SNDR away from tt/27 C/0.6 V (issue 56)

A 4096-cycle record takes about 50 minutes of one core (3343-4530 s each for the records below, eight
at once on 8 cores), so CI holds one, at tt/27 C/0.6 V. Elsewhere CI judges the SNDR row from a model
fitted to the condition's 256-cycle transistor record (`calib.py`, `check.fitted_sndr`):

- per cycle, at the end of p1: the input u (the bench's tone, its slope for the sampling instant), the
  bit, x1 and x2 (the record's samples at 7/16 of the period);
- the next cycle's x1 and x2 as polynomials of degree 2 in (u, x1, x2) and the bit, least squares over
  cycles 8..255;
- the comparator: the summer's cap weights, the threshold that best reproduces the record's bits;
- the fitted loop is run 8 times for 16384 cycles (-6 dBFS, coherent, each run its own tone phase), with
  integrator 1's thermal noise as the transistor bench draws it (the noise factor measured at that
  condition);
- the figure is the mean SNDR with the spread of one run; the row judges it as a record's
  (SNDR - 2 spreads).

No figure comes from a fit that does not stand for its record: x1's one-cycle residual above 1 % of its
step, fewer than 95 % of the bits reproduced, or a run that leaves the record's states.

Against noiseless 4096-cycle records at eight conditions (`make dsm-fitted`, at 561b823; the fitted
loop noiseless; tolerance: 2 spreads of a fitted 4096-cycle run, 16 tone phases):

| condition | codes | record (dB) | fitted loop (dB) | difference |
|---|---|---|---|---|
| tt/27C/0.60V | 3/3 | 79.18 | 80.67 | +1.49 |
| ff/27C/0.60V | 1/1 | 82.07 | 80.80 | -1.27 |
| ss/0C/0.60V | 7/7 | 60.28 | 60.72 | +0.44 |
| ff/120C/0.60V | 0/0 | 55.40 | 53.87 | -1.53 |
| tt/27C/0.80V | 5/5 | 76.04 | 76.46 | +0.42 |
| ss/0C/0.80V | 7/7 | 77.56 | 78.17 | +0.61 |
| ff/120C/0.80V | 3/3 | 59.55 | 58.39 | -1.17 |
| ss/27C/0.60V | 6/6 | 83.85 | 78.79 | -5.05 |

Where distortion or overload sets the SNDR, the fitted loop reads within 1.5 dB either way: ss/0 C/0.6 V
(THD -60.3 dBc), ff/120 C (a third of the bits one), tt at 0.8 V.

Where the in-band noise floor sets it, it reads low, by up to 5.05 dB (ss/27 C/0.6 V: SNR 84.3, THD
-93.9 dBc). Its floor stands above the transistor records' (SNR 80-82 against 84-90 dB at 27 C, 0.6 V).
Two things were tried and did not bring the floor down:
- a degree-3 map (ss/0 C/0.6 V read 54.8 dB);
- the integrators' leak fixed from the trim bench's gain (the loop then read 49-61 dB).

`calib.agrees` therefore holds a fitted figure to a record one-sidedly:
- above it, within the spreads;
- below it, within the spreads and `calib.LOW_BIAS_DB` (6 dB).

A fitted figure that passes the row is a pass with the model's error stated here. One that fails may be
up to 6 dB pessimistic: the transistor record (`make check BLOCK=dsm`) decides.

The row as CI judges it (with thermal noise, SNDR +- one run's spread, judged = SNDR - 2 spreads;
`python -m pytest tests/test_dsm_loop.py -rA` at ea55011): tt/27 C/0.6 V 80.29 +- 1.44 dB (judged 77.41;
the 4096-cycle record), and from fitted loops tt/27 C/0.8 V 75.32 +- 0.81 (73.70), ss/0 C/0.8 V
77.15 +- 0.85 (75.45), ff/27 C/0.6 V 77.50 +- 0.48 (76.53), ff/120 C/0.8 V 58.27 +- 0.47 (57.32, below the
row: listed in `spec/gaps.toml`).

Held in CI (`tests/test_dsm_loop.py`; figures from `python -m pytest tests/test_dsm_loop.py` at 5d9598e):
- the fitted loop at tt/27 C/0.6 V, with the record's noise, against the 4096-cycle record (76.81 against
  80.29 dB, tolerance 3.24 dB above, 9.24 dB below);
- at ff/27 C/0.6 V and tt/27 C/0.6 V, the case c-dsm-sndr-corners' figures of another bench (noiseless,
  tone at bin 7 of 4096): 84.11 against the fitted loop's 81.05 +- 2.40 dB, and 85.81 against 80.87 +-
  1.73 dB at the case's tone;
- the planted fault `tests/faults/dsm_vx1_leak` (an "off" L = 0.35 um pMOS from vdda onto vx1: 16 nA at
  ff, 0.86 nA at tt, 27 C: an input offset of about 125 and 7 mV) takes ff/27 C/0.6 V from 77.50 +- 0.48
  to 61.13 +- 0.21 dB, below the row (CI runs the faulted copy at ff only);
- a figure moved just past the limit at one condition fails that condition alone, on either side.

## Thermal noise in the record, and the SNDR's uncertainty (issue 18)

The figures of the table above are of noiseless transients: quantisation noise and distortion only.
Every SNDR the check reports now comes from a record that carries integrator 1's thermal noise, with
the spread of its estimate beside it (`blocks/dsm/noise.py`, `check.noisy_loop`, `behav.ensemble`).

**Where the noise arises, measured** (`check.noise_factor`, 27 C, 0.6 V, trim codes of the check):
per cycle Cs1 is left with two independent charge errors, referred to the input as a voltage variance
F kT/Cs1 (Cs1 = 0.5 pF, kT/Cs1 = (91.0 uV)^2 at 27 C).
- p1, sampling: the branch's own devices (S1I, MPS1A, MNS1B, Cs1A/B copied from the netlist), a
  white 4kT Ron source in series with each switch (Ron measured at the operating point; numpy draws,
  fixed seed, read by ngspice's filesource: ngspice's own trnoise draws from an unseeded generator
  and gave a different number on every run), 800 openings: sampled variance / kT/Cs1 = r1.
  ngspice `.noise` of the same branch reads lower (a1, 0.72-0.80): the kit's holistic channel-noise
  model (tnoimod = 1) gives less than 4kT/Ron at Vds = 0, where kT/C is exact; the bench takes r1.
- p2, integration: `.noise` of integrator 1 in its p2 configuration (DAC switch, vx1 switches, Ci1,
  the trimmed inverter), of the charge left on Cs1 when the vx1 switches open, 1 kHz to 10 GHz: a2.
  Below 1 kHz (flicker, in band as it is) the same analysis gives the `flicker` column.

| corner | trim code | Ron S1I / MPS1A / MNS1B (kOhm) | r1 (p1, transient) | a1 (p1, .noise) | a2 (p2, .noise) | F = r1 + a2 | flicker in band (V^2) |
|---|---|---|---|---|---|---|---|
| tt | 3 | 1.2 / 121.8 / 27.6 | 1.048 | 0.779 | 0.623 | 1.671 | 2.6e-12 |
| ss | 6 | 1.4 / 225.1 / 36.0 | 0.931 | 0.745 | 0.567 | 1.498 | 5.3e-12 |
| ff | 1 | 1.1 / 81.0 / 21.8 | 0.927 | 0.799 | 0.656 | 1.583 | 1.0e-12 |
| sf | 7 | 1.2 / 383.7 / 21.1 | 1.029 | 0.719 | 0.519 | 1.549 | 1.1e-11 |
| fs | 0 | 1.4 / 71.4 / 38.4 | 1.043 | 0.800 | 0.675 | 1.719 | 4.6e-13 |

(`make dsm-long` measured these on its way, build/dsm/cache/noise_*.json; the row `dsm_ktc_branch`
holds r1 within 10 % of kT/C at tt in CI.)  The design assumed 2 x 2kT/C per cycle (F = 4,
`design.DESIGN_NI`, thermal SNR 76.4 dB); the circuit has F = 1.5-1.7 (thermal SNR 80.2 dB at tt).
Flicker is not in the record: in band it is 2-3 % of the white part at tt, 10 % at sf (0.4 dB).
Integrator 2's and the summer's noise are shaped by the loop and not in the record either
(`model.simulate` counts them: about 0.1 dB).

**How the record carries it**: a bench voltage source in series with vin whose value is a new
Gaussian draw each cycle (rms sqrt(F kT/Cs1), fixed seed `noise.SEED`), stepping at 3/4 of the cycle
(mid p2, while vin is disconnected), so Cs1 samples it as it samples the switch noise.  The block
netlist is unchanged.  CI holds that the noise lands on Cs1 (`dsm_noise_on_cs1`: the voltage across
Cs1 late in p1 regressed on the tone and the drawn values, 0.987 of the draws in a 64-cycle record).

**The estimator's spread**: the SNDR of one finite record is one draw.  `behav.ensemble` runs
`behav.SPREAD_COUNT` = 100 behavioural records with the netlist's caps, the trimmed gain and the
measured F (own noise seed and tone phase each), analysed exactly as the transistor record is
(computed at 24dec50 with `behav.ensemble`, the code `python -m blocks.dsm.longform spread` runs; tt,
F = 1.671, gain 30.86 dB):

| record (cycles) | without noise: mean +- spread (dB) | with noise: mean +- spread (dB) |
|---|---|---|
| 2048 | 78.95 +- 4.38 | 76.18 +- 3.89 |
| 4096 | 81.76 +- 2.19 | 77.83 +- 1.61 |
| 16384 | 82.38 +- 1.17 | 78.01 +- 0.73 |

**Measured with noise, 4096 cycles** (`make check BLOCK=dsm` at 2229b46, 27 C, -6 dBFS; SNDR +- 1-sigma
spread, judged = SNDR - 2 spreads, row >= 70 dB; every row of the block passed). The tt/0.6 V record is CI's
of a clean clone of ba20699 (the same cache key; 2086 s of ngspice on one core of this machine):

| condition | trim codes | F | SNDR (dB) | judged (dB) | power (uW) | swing x1 (mV) |
|---|---|---|---|---|---|---|
| tt/0.60 V | 3 / 3 | 1.671 | **80.29 +- 1.60** | 77.08 | 0.7735 | 83.2 |
| tt/0.80 V | 5 / 5 | 1.721 | 78.56 +- 1.66 | 75.24 | | 109.7 |
| ss/0.60 V | 6 / 6 | 1.498 | 82.14 +- 1.90 | 78.34 | 0.2395 | 85.1 |
| ss/0.80 V | 7 / 7 | 1.575 | 80.36 +- 1.84 | 76.67 | | 110.2 |
| ff/0.60 V | 1 / 1 | 1.583 | 78.20 +- 1.59 | 75.03 | 2.399 | 87.8 |
| ff/0.80 V | 3 / 3 | 1.665 | 77.78 +- 1.84 | 74.11 | | 115.3 |

The supply row reads 0.55 V at tt, ss and ff (the 0.55 V records meet 70 dB after two spreads; F 1.536 /
1.536 / 1.714). The noiseless tt/0.6 V record of the table above read 79.18 dB: with and without noise
differ by less than one spread at this length. At tt/0.8 V ngspice stops the 800-opening branch record
(`noise.branch_ktc`) with "Timestep too small" at 122.304 us; the same openings and draws run as two
halves there (r1 = 1.051), and the full record elsewhere (its decks unchanged).

**Long records, 16384 cycles, with noise** (`make dsm-long`, records at 2229b46's code, section 'long' of
`build/dsm/signoff.json` written at d39ea28; 27 C, 0.6 V, -6 dBFS; six records in parallel, about 0.5 s of
one core a cycle with eight runs on the machine):

| corner | SNDR (dB) | judged (dB) | power (uW) | FoM (dB) |
|---|---|---|---|---|
| tt | **77.50 +- 0.73** | 76.04 | 0.7735 | 168.6 |
| ss | 79.13 +- 0.82 | 77.49 | 0.2395 | 175.3 |
| ff | 76.90 +- 0.77 | 75.36 | 2.3995 | 163.1 |
| sf | 74.98 +- 0.84 | 73.30 | 0.2156 | 171.6 |
| fs | **72.83 +- 0.78** | 71.27 | 2.8974 | 158.2 |
| tt, no noise | 79.90 | | 0.7735 | 171.0 |

FoM = SNDR + 10 log10(1 kHz / power) (Schreier). Floor check (`longform.floor`, tt, lower half of the band,
28 bins): the record with noise reads 0.42 dB below the kT/C prediction of a 7.81 dB rise over the same
bench without noise, tolerance 2.29 dB (2 spreads of 40 behavioural pairs): pass. SNR / THD are not
reported: HD3 (and HD2 at tt/ss/ff) do not stand 10 dB above the shaped noise in their bins even at
16384 cycles. fs is the worst corner (distortion-limited without noise too: 73.70 dB at 4096 cycles, 8bd113e).
Flicker is not in the record: at sf it is 0.105 of the white noise in band (`dsm_flicker_share`, listed),
about 0.4 dB.

A row judges SNDR - 2 spreads (`spec.SPREAD_SIGMAS`, `Row.judged`); `make check`, `signoff.json`
and the datasheet print the spread and the judged figure beside every SNDR.  SNR and THD are
reported only where each in-band harmonic stands 10 dB above the mean noise in its bins of 40
behavioural records of the same length (`longform.split`); else the report says which is hidden.

## Supply range 0.55-0.8 V (issue 23)
`make` on a fresh clone failed the SNDR row at tt/0.8 V (69.61 dB, HD2 -72.5 dBc, swings 128.7 /
98.2 mV, 5.70 uW) while CI held the loop rows at 0.6 V only. Two causes, each found with numbers:

1. **Phases overlapped at 0.8 V.** The non-overlap NORs took d1 and p2, but the switches hang on the
   boosters' outputs, whose falling edge is slow. Edge times from a 40-cycle tt record (`diag`-style
   probes of p1, d1h, p2b, p2h, eh, p1b), 0.8 V: p2b fell (vx1 pMOS on) 5.4 ns and the DAC enable eh rose
   0.3 ns before d1h fell (input switch still on: vin tied to the DAC level through Cs1's left plate),
   and p1b fell 2.2 ns before p2h (vdda onto vx1 through the Cs1A rail switch). At 0.6 V the DAC
   still waited for d1h, but p2b led d1h by 4.7 ns and p1b led p2h by 3.1 ns. Integrator-1 update fit
   (`python -m blocks.dsm.diag --vdd 0.55 0.6 0.8`, 512 cycles) at 0.8 V: HD3 -78.9 dBc, x2 DC
   shift -30.8 mV; after the fix (`circuit.NONOVL_FROM`: p2 starts from d1h, p1 from p2h) HD3
   -91.2 dBc, x2 -3.4 mV (a 512-cycle fit resolves harmonics only to about -75 dBc: the HD3 figures
   are indicative, the DC shift is not), and the 4096-cycle tt/0.8 V record reads 74.10 dB (HD2 -74.6).
2. **Integrator 1 did not settle at ss/0.55 V** (seen once the ss/ff 0.55 V records ran): x1 still
   moved 1.8 % of its p2 step in the last 100 ns (0.14 % at ss/0.6 V, < 0.01 % at tt), a time
   constant of ~0.5 us against the hand analysis's 0.39 us (5 tau in the 1.95 us half period), about
3.6 tau in the ~1.8 us left of p2 after the non-overlap; SNDR 65.97 dB, HD2 -66.9 dBc. The
   hand analysis took beta = Ci1/(Ci1+Cs1) = 0.83, but the inverter's own gate capacitance on vx1
   (0.89 pF for one 195 um / L = 1 um inverter at ss/0.55 V; ~1.5 pF with the trim segments) sits
   beside Ci1 = 2.5 pF. Gate C goes with W L, subthreshold gm with W / L: at L = 0.7 um and 1.5x the
   width x1 moves 0.49 % (L = 0.85 um, 1.3x: 1.00 %, ss/0.55 V SNDR 72.25 dB; L = 1 um, 2x: 1.23 %)
   for a DC gain of 30.6-32.8 dB (int_gain row: 30 dB) and 1.5x the integrator current.

Ruled out with numbers: the static gain curve (tt/0.8 V, code 5: 34.9-35.1 dB over x1 = -0.15..+0.10 V
at L = 1 um), the boosted gate levels (p1h/p2h/d1h 1.43-1.55 V at tt/0.8 V; the 4 um input TG with
its nMOS gate at 1.86 VDD is 0.5-1.2 kOhm over the 0.2-0.6 V signal range at 0.8 V against 0.9-7.3 kOhm
over 0.15-0.45 V at 0.6 V, tt DC sweep: 0.6 ns with Cs1), settling at tt (x1 moves < 3e-5 of its step in the last 100 ns of p2 at 0.6
and 0.8 V) and the comparator (its errors are noise-shaped). What remains in the integrator-1
update at 0.8 V is x1 x bit and x1^2 terms (1024-cycle fit: the residual falls from 242 to 162 and
176 uV with either term): the off trim segments' gate-channel capacitance between IN and OUT grows
from 92 fF at x1 = +0.1 V to 326 fF at -0.15 V (AC bench, L = 1 um). Segments switched at their
drain by a transmission gate flatten it to 33-71 fF, but slowed settling at ss/0.55 V (2.8 % at
L = 1 um, 3.7 % at L = 0.7 um) and grew the layout: not adopted.

Before / after at tt/27 C (4096-cycle records; "before" is the circuit of issue 23's run):

| supply | SNDR (dB) before / after | HD2 (dBc) before / after | swing x1 / x2 (mV) before / after | power (uW) before / after |
|---|---|---|---|---|
| 0.55 V | 80.64 / 76.07 | -82.1 / -77.6 | 78.9 / 77.4, 46.8 | 0.310 / 0.421 |
| 0.60 V | 80.54 / 75.23 | about -82 / -77.3 | 86.1, 59.9 / 81.5, 52.5 | 0.548 / 0.771 |
| 0.80 V | 69.61 / 74.31 | -72.5 / -75.2 | 128.7, 98.2 / 108.5, 73.9 | 5.70 / 8.50 |

The 0.55 / 0.6 V figures lost 4.6 / 5.3 dB: the break-before-make alone (still at L = 1 um) read
78.08 / 77.99 dB (HD2 -79.0 / -78.8), the L = 0.7 um integrators (3 dB less DC gain) the rest. The
behavioural loop with the netlist's caps and its kT/C noise reads 75.8 dB at 34.0 dB gain and 76.3 dB
at 30.85 dB (2^16 samples), so its noise floor hides a gain effect, and a 4096-cycle record reads an
ideal loop to about +-2.5 dB (issue 18): the split of the loss is not resolved. Every condition keeps
at least 3.5 dB over the 70 dB row; the lowest DC gain, 30.49 dB at tt/0.55 V, is 0.5 dB over the
int_gain row. (Those gains are the largest slope within 1 mV of the trip in a 0.5 mV DC sweep, the trim
bench of that time. The bench now ties each inverter out-to-in and reads the trip from one operating point
and the gain at the trip from one AC point, which reads 0.2 to 0.55 dB lower: at 27 C the lowest is
30.23 dB at tt/0.55 V, and four 120 C conditions fall under 30 dB, listed in `spec/gaps.toml`.)

Faults and mismatch (figures of the L = 1 um integrators, not re-run since except in CI):
- Ci1 halved: SNDR dropped by 2.9 dB only (the behavioural model predicts 6.3 dB); the check
  fails the fault on swing. The > 3 dB drop is listed in `spec/gaps.toml` (fault_ci1_sndr_drop);
  `make dsm-ci1` measures it.
- Trip trim under mismatch (row `int_trip_mc`, tt_mm, seed 1, 10 samples) and comparator offset
  (tt_mm, seed 1, 10 samples): held in CI (`tests/test_dsm_circuit.py`, `tests/test_dsm_loop.py`).

History of the loop figures (tt / ss / ff SNDR, dB; same bench):
1. plain TGs and a vcm replica: 43.1 / 27.0 / - (TG on-resistance at mid-rail, ~1 tau of input
   settling at ss); clock boosters: 56.7 / 47.5; rail references instead of vcm: 60.7 / 64.5
   (with ngspice's default reltol 1e-3, whose Newton error was an in-band floor at SNR ~61 dB).
2. reltol 2e-4: 76.16 / 80.09 / **12.3 (ff latched)**: pMOS switch leakage into vx2 (above).
3. L = 1 um pMOS on the charge-holding nodes, nMOS-only vx switches: THD -57 dB at every corner
   (56.96 / 57.24 / 62.05).
4. TG with L = 1 um pMOS on the vx nodes, DAC enabled by p2h: 80.54 / 82.57 / 79.40 at 0.6 V.
5. Break before make on the boosted phases, integrators at L = 0.7 um: 75.23 / 79.50 / 73.55.
6. Booster Cb 0.3 -> 0.9 pF (sized for its routed wiring, found on the extracted layout): the table above.

Not done: records at sf / fs and the temperature extremes (the rows' full conditions,
`make dsm-full`); transistor-level peak SNDR (`make dsm-dr`, 5 amplitudes at tt).

# Layout (issue 7)

Files: `layout.py` (generator, `build(out_dir) -> Built`, `post_pex` hook, `search()`), `layout.png`,
tests in `tests/test_dsm_layout.py`. `make drc|lvs|pex BLOCK=dsm`; `python -m blocks.dsm.layout [--png|--search]`.

![layout](layout.png)

## Over 0 to 120 C, the self-biased integrators (issue 44)

The rows are held at 0, 27 and 120 C since issue 44, power over 0.55 to 0.8 V. Power (uW) and largest
integrator swing (mV) of noiseless 256-cycle records at every condition, trim codes from the trim search at
each (`blocks.dsm.check.measure` with the power/int_swing/int_trip/int_gain rows at 5 corners x 0/27/120 C
x 0.55/0.6/0.8 V, n=256, with_noise=False, at 580fe7d):

| corner | 0 C 0.55 V | 0 C 0.60 V | 0 C 0.80 V | 27 C 0.55 V | 27 C 0.60 V | 27 C 0.80 V | 120 C 0.55 V | 120 C 0.60 V | 120 C 0.80 V |
|---|---|---|---|---|---|---|---|---|---|
| tt power | 0.175 | 0.309 | 3.59 | 0.423 | 0.773 | 8.51 | 5.68 | 9.54 | 55.7 |
| ss power | 0.0855 | 0.121 | 0.927 | 0.144 | 0.24 | 2.25 | 2.25 | 3.84 | 25.9 |
| ff power | 0.519 | 0.947 | 12.1 | 1.38 | 2.4 | 23.1 | 13 | 17.9 | 96.7 |
| sf power | 0.0859 | 0.122 | 0.901 | 0.133 | 0.216 | 2.2 | 1.77 | 3.02 | 21.9 |
| fs power | 0.771 | 1.17 | 8.21 | 1.97 | 2.9 | 16.1 | 11.3 | 14.3 | 39.5 |
| tt swing | 67 | 73 | 105 | 67 | 78 | 95 | 77 | 97 | 129 |
| ss swing | 114 | 72 | 101 | 68 | 79 | 100 | 68 | 76 | 93 |
| ff swing | 73 | 71 | 96 | 67 | 78 | 105 | 216 | 240 | 274 |
| sf swing | 106 | 121 | 154 | 102 | 112 | 150 | 62 | 76 | 113 |
| fs swing | 125 | 122 | 105 | 129 | 122 | 101 | 274 | 298 | 399 |

SNDR of noiseless 4096-cycle records at 0 and 120 C (`blocks.dsm.check.measure` with the sndr row at tt/ss/ff
x 0/120 C x 0.6/0.8 V, n=4096, with_noise=False, at 1b2baf7; dB, THD in brackets):

| corner | 0 C 0.6 V | 0 C 0.8 V | 120 C 0.6 V | 120 C 0.8 V |
|---|---|---|---|---|
| tt | 81.91 (-84.2) | 79.84 (-82.9) | 69.77 (-70.2) | 71.25 (-72.9) |
| ss | 60.28 (-60.3) | 77.56 (-81.6) | 80.34 (-82.3) | 76.51 (-78.0) |
| ff | 78.11 (-80.1) | 75.63 (-77.5) | 55.40 (-55.6) | 59.55 (-59.8) |

ss/0C/0.6V distorts (integrator 1 too slow to settle, section 6 of the hand analysis); hot, tt/ff fall with
the trip and the swing (ff/120C/0.6V: 32.5 % ones).

Every condition above 5 uW fails the power row, and ff/fs at 120 C swing past the 150 mV row (integrator 1
at the rail at fs): `spec/gaps.toml` lists each with these figures; `docs/hand_analysis.md` section 6 gives
why and the bias generator (`blocks/bias`) the integrators move onto in issue 45. The trim search reaches
within 25 mV of mid-rail at tt/ss/ff at every temperature and supply (best code per condition; the gain at
ff/120C/0.55V is 29.77 dB, listed).

## How it is built
- **Netlist-driven.** The generator netlists `xschem/dsm.sch` in LVS form (no ad/as/pd/ps) and draws
  every line of it: MOS with `somni.layout.primitives.mos` (own body tap; every pMOS in its own
  n-well, so the vdda, vddd and booster-G bodies stay separate), MiM with `mim_array`, cell-set
  instances as instances of `blocks/cells/layout.draw` cells. Device sizes come from the netlist,
  never retyped.
- **Hierarchy.** `dsm_boost` (one cell, three instances), `dsm_comp`, `dsm_int1inv`, `dsm_int2inv` are
  layout cells of the same names, and so are the cells `somni_inv_x1`, `somni_nand2_x1`,
  `somni_nor2_x1` and `somni_dff_x1`. netgen therefore compares all eight as subcircuits; none is
  a black box or flattened.
- **Folding.** MOS wider than 4 um (L = 0.35) or 5.6 um (L = 0.7 and 1; under licon.12, 5.7 um:
  `sky130A.lydrc` flagged the 8 um integrator fingers) are split into fingers. The finger
  widths add up exactly to the schematic W. `mos()` puts an mcon outside the li1 bar at some
  finger widths (ct.4, e.g. 3.28 / 3.285 / 3.94 um at L = 0.35, found by the first DRC run). The
  folding skips those widths and checks each finger geometrically.
- **MiM.** There is one `mim_array` per (bottom-plate net, unit size), with at most two top nets,
  common-centroid by `common_centroid` and a ring of dummy units whose plates are tied to the
  bottom plate. **Cs1A/Cs1B** share one array: 5 + 5 units of 4.85 um on a 4 x 3 grid with two
  inner dummies, placed by `common_centroid`'s search so that both halves have one centroid, read
  back from the GDS by `somni/layout/centroid.py` (`test_gds_common_centroid`; 0.74 unit pitch apart
  before: point-symmetric pairs cannot split two odd counts). **Ci1** is 25 units of 6.92 um in a 5 x 5 array inside a dummy ring. Cs2A, Cs2B
  and Ci2, the summer halves, Cb and Ch are each their own array with a ring. The bottom plate of
  an array of units from 2.72 um is one met3 strip per row joined by a bridge, so that the
  top-plate tracks do not run over it: the Ci1 array alone keeps 38.45 fF between its plates
  beside 2.5 pF (1.54 %; 63.2 fF on one plate) after the MiM duplicate is removed; with the
  integrator inverter's own IN-OUT wiring (44.7 fF) vx1 - x1 is 85 fF beside Ci1 in the
  modulator (3.40 %; 108.9 fF, 4.36 %, before).
- **Dummies in LVS.** netgen does not drop shorted dummy caps. The LVS reference is therefore the
  xschem netlist plus one shorted `cap_mim_m3_1` line per dummy unit, placed in the subckt that
  owns it (70 in `dsm`, 48 in `dsm_comp`; the boosters' pump capacitors set a level, not a
  ratio, and have no ring: `NO_DUMMY_RING`). `build(dummies=False)` draws no
  dummies and adds no lines.
- **Placement.** Slots (a device with its pin field, an array, a cell, a sub-block) are placed by
  first-fit-decreasing height into rows. Each block has its own row length, chosen by
  `python -m blocks.dsm.layout --search` for the smallest bounding box.
- **Routing.**
  - Above each row is a channel of horizontal met2 tracks, one per net, packed left-edge.
  - Every terminal reaches its net's track by a vertical met3 stub from a via stack:
    - MOS: D from the met2 bus; G, S and B from their met1 bands, extended into a pin field.
    - Cells: a via1 on the pin track where the pad clears the other nets, then a met2 jog to a
      free stub column.
    - MiM: TOP by a via3 on the met4 bus, lifted capm.11 above the array; BOT by the array's own
      via3 pad on the bottom plate (above the array's met4), carried up on met4 to the same height:
      a met3 wire joined to the plate (wider than 3 um) is m3.3ab on `sky130A.lydrc`.
  - A net in more than one channel gets a vertical met3 trunk left or right of the rows.
  - **Matched pairs** (`MATCHED`: s2ra / s2rb, s2la / s2lb, s1ra / s1rb, the A / B halves of the
    mid-rail capacitors): equal summed met2 track length and equal met3 trunk length, the shorter
    net's own guarded lines and trunk running on past its last stub. A static parasitic difference
    on the right plates puts (Cp_A - Cp_B) VDD/2 into the virtual ground each cycle. Extracted
    (pair C without the C between the two): s2ra / s2rb 61.9 / 93.5 fF before, 93.1 / 91.8 fF after
    (79.2 / 79.8 fF on the present floorplan);
    held within the `dsm_match_ff` row, 2 fF (6 mV of x1 at 0.6 V), by `test_pex_matched_plates`.
  - Sub-block ports are trunks run up to the block's top edge, with pins in subckt order.
  - Top ports are met2 pins. Internal top nets carry met2 labels, so the bench probe `x1.p1`
    exists in the extracted netlist.
- **A fix in the shared primitive.** `mim_array` put its dummy tie tabs m4.2 apart. At 6.92 um
  units the plates are wide met4, and Magic flagged met4.5a (0.4 um), 4 errors per array. The
  tabs are now m4.5ab apart. `tests/test_layout_mimcap.py`, `test_layout_grid.py` and
  `test_layout_faults.py` still pass (15 tests, 40 s).

## Floorplan and area (measured from the GDS)
| cell | w x h (um) | area (um2) |
|---|---|---|
| **dsm (whole modulator)** | **201.6 x 293.0** | **59 084 = 0.0591 mm2** |
| dsm_comp (summer, switches, 3 cells) | 87.4 x 94.2 | 8 233 |
| dsm_int1inv (integrator 1 inverter + trim, L = 0.7 um) | 159.3 x 30.0 | 4 785 |
| dsm_boost (x3; Cb 3 x 3 units, no ring) | 47.5 x 43.9 | 2 086 |
| dsm_int2inv | 130.5 x 16.5 | 2 159 |

Row lengths from `python -m blocks.dsm.layout --search` (smallest bounding box), searched again
after the boosters' Cb grew to 9 units and lost their dummy ring (0.0664 mm2 before, 0.0728 mm2 with
the ringed 9-unit Cb on the old row lengths). The modulator takes 39.4 % of the 0.15 mm2 tile budget
(`tests/test_dsm_layout.py` holds it under 0.07 mm2). capm covers
about 8 600 um2; most of the rest is routing: the one-track-per-net channels and the trunks.

## Sensitive nets: guard lines (found on the extracted comparator)
The first extraction gave the comparator alone (`bench.comparator_offset_nominal`, ramp widened
to +-50 mV, 64 steps, 1.6 mV resolution, tt / 27 C / 0.6 V) a nominal offset of **21.1 mV**,
against 0.25 mV on the schematic. With the bench's own +-8 mV ramp it never flipped.

- **Cause:** the summing node y was high-impedance in p1 and took 15.6 fF from p1b on a
  neighbouring channel track. The p1b edge then stepped y by about 0.6 V x 15.6 fF / 0.45 pF, which
  is about 21 mV.
- **First fix:** y on its own line with empty lines beside it, and empty trunk columns beside it.
  The offset fell to 7.0 mV.
- **What remained:** a 10 fF y-f0a coupling with no counterpart on f0b. Removing that one
  capacitor from the netlist gave 0.78 mV.
- **Now:** each sensitive net (`SENSITIVE`: y in dsm_comp, IN in the integrator blocks,
  vx1 / vx2 in the top) has its own channel line between two **vss guard lines**, tied by via2
  to the vss trunk, and empty trunk columns beside it.
- **Result:**
  - Nominal offset **0.78 mV**.
  - y couples 0.84 fF to p1b and 1.34 fF to f0a, and 60.7 fF to vss (the guards). The guards
    attenuate the summer signal at y by about 12 %.
  - Mismatch MC (`bench.comparator_offset`, tt_mm, seed 1, 10 samples), |mean| + 3 sigma:
    3.27 mV extracted and 9.77 mV schematic; the limit is 20 mV.
- **Parasitics at the virtual grounds (C-only extraction):** vx1 has 58 fF in the top (38 fF of
  it to vss) plus 50 fF inside dsm_int1inv. vx2 has 71 fF in the top plus 42 fF inside
  dsm_int2inv, against Ci2 = 0.2 pF and Cs2 = 0.1 pF.

## Extracted distortion: clock coupling into the switched-capacitor plates (`diag.py`)
The 4096-cycle extracted record of the earlier layout read SNDR 66.89 dB (THD -67.15 dB) against
80.54 dB on the schematic. `python -m blocks.dsm.diag [--netlist ...]` runs 512-cycle records
(tt / 27 C / 0.6 V, trim codes from `bench.trim_search` per netlist) with vx1 and vx2 probed and
fits integrator 1's update over one cycle, x1[n+1] - x1[n], on vin, the bit, x1, 1, vin^2 and
vin^3 (`diag.stage1_fit`, tested on synthetic data in `tests/test_dsm_diag.py`). The input enters
integrator 1 unshaped, so the vin^2 / vin^3 terms are input-referred HD2 / HD3 at the record's
-6 dBFS amplitude. Variants of the extracted netlist keep or drop groups of parasitic
capacitors (`diag.filter_caps`); clock nets are `diag.CLOCKS` and the booster internals.

| netlist (512 cycles) | residual (uV rms) | x1 term | HD2 / HD3 (dBc) | x1 / x2 mean (mV) |
|---|---|---|---|---|
| schematic | 108.7 | -0.0040 | -84.4 / -91.8 | +1.8 / -3.4 |
| extracted (old layout) | 387.2 | -0.0149 | -79.4 / -70.9 | -30.3 / +30.9 |
| ... no parasitic C at all | 106.1 | -0.0040 | -88.9 / -92.6 | +2.3 / -2.8 |
| ... without clock-net C | 77.2 | -0.0009 | -89.0 / -91.3 | +19.0 / -22.2 |
| ... clock-net C only | 403.5 | -0.0223 | -80.2 / -62.0 | -55.4 / +54.0 |
| ... non-clock C + clock C onto s1l, s1ra, s1rb, vx1, x1 | 384.8 | -0.0135 | -72.4 / -81.7 | +18.2 / -18.3 |
| ... non-clock C + clock C onto the Cs2 plates, x2, vx2 | 154.8 | -0.0012 | -105.2 / -82.7 | -27.2 / +23.6 |
| ... non-clock C + clock C onto supplies and clocks (edge load) | 76.3 | -0.0009 | -81.5 / -83.5 | +17.8 / -18.4 |

So the merged devices and the junction areas of the extraction change nothing; the loss is clock
charge coupled onto the Cs1 plates and the integrator-1 virtual ground (37.9 fF of clock nets on
s1rb: p1 15.7, p2h 10.1, q 5.6 fF; 28.7 fF on s1l), and the DC shift of the integrators is clock
charge onto the Cs2 plates (Cs2A / Cs2B are 50 fF each; s2rb took 26.6 fF, s2la 16.0 fF). Where: the
channel tracks (one per net, packed left-edge) put clock tracks next to the plate nets.

**Fix (layout.py `SENSITIVE`, committed)**: s1l, s1ra, s1rb, s2la, s2lb, s2ra, s2rb, x1 and x2 join
vx1 / vx2 as guarded nets (own channel line between two vss guard lines). Clock-net C (fF, old ->
new): s1rb 37.9 -> 8.9, s1l 28.7 -> 11.4, x1 17.6 -> 8.3, s2rb 26.6 -> 4.6, s2la 16.0 -> 4.6,
s2ra 21.1 -> 4.8. DRC 0 / 0, LVS clean, 227.2 x 263.1 um = 0.0598 mm2.
A second step, **vss guard columns** beside the sensitive trunks instead of empty columns (the q
trunk gave s1rb 3.3 fF over 65 um of parallel met3 one empty column away, found with a KLayout
net-to-net proximity check of the GDS), took s1rb to 4.4 fF and s1l to 7.2 fF, but measured worse
(below) and is switched off (`GUARD_COLUMNS = False`; the code stays).

| layout, extracted (512 cycles) | residual | x1 term | HD2 / HD3 | x1 / x2 mean |
|---|---|---|---|---|
| guard lines (committed) | 245.5 | -0.0131 | -98.7 / -80.9 | +5.3 / -7.9 |
| ... without the remaining clock C onto s1ra, s1rb, vx1 | 92.2 | -0.0034 | -84.9 / -99.9 | +5.4 / -8.4 |
| guard lines + guard columns | 64.9 | -0.0066 | -102.9 / -73.0 | +39.8 / -41.1 |

(At 512 cycles the fit resolves HD3 only down to about -75 dBc: the residual over sqrt(N/2) against
the linear term.) **4096-cycle extracted records, tt / 27 C / 0.6 V, codes 3 / 2** (the call of
`make dsm-pex`, 2 OpenMP threads, loaded machine):

| layout | SNDR / SNR / THD (dB) | power (uW) | swing (mV) | x1 / x2 mean (mV) | wall (s) |
|---|---|---|---|---|---|
| before (no plate guards) | 66.89 / 79.19 / -67.15 | 0.765 | 120.7 | -30.5 / +36.9 | 3449 |
| **guard lines (committed)** | **77.87 / 83.75 / -79.17** | **0.763** | **92.6** | +5.2 / -6.1 | 4517 |
| guard lines + guard columns | 74.36 / 79.77 / -75.83 | 0.763 | 128.2 | +39.9 / -39.3 | 3814 |

Against the schematic (80.54 dB, 0.548 uW) the extracted layout loses 2.7 dB and takes 39 % more
power (clock wiring on vddd, below).

**Why the guard columns lost 3.5 dB: the integrator DC shift.** With no common-mode node, the Cs2 right
plates sit at vdda (A) and vss (B) in p1 and at vx2 in p2, so any static parasitic on them dumps
(Cp_A - Cp_B) x VDD/2 into integrator 2 every cycle, which the loop cancels by moving x1 by that
charge over Cs2 (0.1 pF). The guards give the right plates 59-67 fF to vss: s2ra 86.0 fF total
against s2rb 75.1 fF, 11 fF x 0.3 V = 3.3 fC, about 33 mV (measured +39.8 mV); with the guard lines
only the two were within 2 fF (+5 mV). x1 + x2 stays near zero (the summer weights them equally).
A 512-cycle record with the missing C added to s2rb and s1rb (`diag.add_caps`) brought x1 to
+12.7 mV. The A / B routes are now length-matched by construction (`MATCHED`, above).

**The present layout (issue 16): booster load, not coupling.** 512-cycle records of the extracted
netlist at tt / 27 C / 0.6 V, codes 3 / 2 (`python -m blocks.dsm.diag --n 512 --codes 3,2 --netlist
...`, variants by `diag.filter_caps`; "load" = clock C to supplies and to other clocks, "coupling" =
clock C onto signal nets, "boosted" = p1h, p2h, d1h and the booster internals):

| extracted netlist (512 cycles) | vin coef. | residual (uV rms) | HD2 / HD3 (dBc) | x1 / x2 mean (mV) |
|---|---|---|---|---|
| as extracted (A / B routes matched) | 0.1639 | 1210.1 | -31.6 / -40.0 | +5.0 / -1.9 |
| no parasitic C | 0.1801 | 79.4 | -77.7 / -89.1 | +3.6 / -4.6 |
| without clock-net C | 0.1844 | 62.0 | -83.7 / -85.4 | +16.4 / -14.3 |
| clock-net C only | 0.1662 | 932.4 | -38.7 / -43.6 | +11.8 / -12.3 |
| non-clock C + clock load | 0.1772 | 853.6 | -36.5 / -52.2 | +8.7 / -6.0 |
| non-clock C + clock coupling | 0.1844 | 55.2 | -77.5 / -83.5 | +28.5 / -30.9 |
| non-clock C + load of the boosted nets only | 0.1774 | 808.7 | -37.5 / -51.2 | +7.7 / -6.6 |
| non-clock C + load of the unboosted clocks only | 0.1843 | 60.8 | -102.0 / -80.9 | +15.0 / -13.1 |
| as extracted, booster Cb x 3 (9 units; diagnosis) | 0.1843 | 50.7 | -96.1 / -83.5 | +27.3 / -25.7 |
| **present layout: Cb 9 units, no ring, rows searched again** | 0.1849 | 51.6 | -99.2 / -86.2 | +29.1 / -26.8 |

The boosters were sized for about 10 um of switch gates (`circuit.CB_UNITS` = 3, 0.3 pF: high level
VDD (1 + Cb / (Cb + Cload))); the routed boosted nets carry 86 (p1h), 158 (p2h) and 107 fF (d1h) of
wiring, p2h 26.7 fF of it to its antiphase p2b. The boosted level drops, the input switches' on
resistance rises and turns signal dependent, and the sampled input loses 4 % of its weight (vin
coefficient 0.184 -> 0.177) with HD2 at -37 dBc. Tripling Cb in the extracted netlist restores the
schematic's stage-1 figures. `circuit.CB_UNITS` is now 9 (0.9 pF, sized for gates plus 200 fF of
wiring): the 4096-cycle extracted record reads 79.22 dB (below).

## Sign-off (`make drc|lvs|pex BLOCK=dsm` at commit e2cbcea, shared machine)
- **DRC:** KLayout `sky130A_mr.drc` with feol, beol, offgrid and floating_met gives 0. Magic
  `drc(full)` gives 0. No rule is waived. Run time 21-26 s, 30 s through make.
- **LVS:** "Circuits match uniquely" for dsm, the four own sub-blocks and the four cells, with 0
  property errors and 0 pin errors. Run time 9-11 s, 14.5 s through make.
- **PEX:** the C-only extraction is **flat with merged parallel fingers** (`PEX_FLAT`,
  `somni.flow.pex(flat=True)`: Magic `flatten`, `extract all`, `ext2spice merge aggressive`):
  173 devices (as in the schematic; the hierarchical extraction had 305 fingers), 1161 caps, none
  negative (the hierarchical one had 58 negative caps to vss, down to -8.5 fF on vdda, from
  Magic's parent/child corrections). The RC extraction stays hierarchical (14 195 C, 20 765 R).
  - The flow hook `post_pex` writes `build/dsm/pex/dsm_pex.spice` (check.py `PEX_NETLIST`) from the
    C-only extraction, the RC one beside it as `dsm_pex_rc.spice`. The top keeps the reference pin
    order; dsm_int1inv, dsm_int2inv and dsm_comp are also extracted alone for the trim and
    comparator benches.
  - 256-cycle tt loop (same bench, codes 3/2, loaded machine): flat + merged 279 s, hierarchical
    578-642 s, schematic 205 s.
- **Extracted power (256 cycles, tt / 27 C / 0.6 V):** 0.750 uW against 0.538 uW on the schematic;
  the excess is on vddd (471 vs 182 nA). 289 nA at 0.6 V and 256 kHz is 1.9 pF switched per cycle,
  and the flat extraction shows it: p2 168 fF, p1b 132, p2h 99, p1 93, p2b 91, p1h 81, d1h 74,
  q 73, qb 64, d1a 55, d1 52 fF, each booster's K 67 fF and INB 49 fF (wiring in the met2
  channels and met3 trunks; the schematic has only gate caps there). The power row (5 uW) still
  passes; shorter clock wiring (clock generator next to the switches) is the fix if needed.
- **Tests** (`tests/test_dsm_layout.py`, 8 tests, 82 s, two processes):
  - DRC is 0 on the three decks: `sky130A_mr.drc`, `sky130A.lydrc` with FEOL (185 before issues 14
    and 16: poly.7 5 in the DFF, m4.5ab 161 and m3.3ab 13 at the MiM plates, licon.12 5 on the
    integrator fingers) and Magic.
  - LVS is clean, with hierarchical subcircuit comparisons (none of the eight subckts flattened).
  - Area is < 0.06 mm2.
  - The C-only bench netlist has the reference pin order for dsm, dsm_int1inv, dsm_int2inv and
    dsm_comp, and node p1 exists; `PEX_OUT` is check.py `PEX_NETLIST`.
  - The planted faults fail (`tests/faults/dsm_layout_*.patch`, each applied to a copy of the tree):
    - Cs1 array plates capm.2a - 5 nm apart: capm.2a on both decks.
    - XMNS1I drawn 20 % wide: property error.
    - A met2 bar between neighbouring tracks (vddd-p1): no match.
    - One x1 stub left out: no match.
  - The jobs run in processes: with threads the cell planner (blocks/cells) produced a clean LVS
    failure on one run.
- **Cell-set changes under the generator.** The DFF in the working tree (the cell-set change
  that landed beside commit 6157f65) routes its cc net on met2 and boxes D in between two tracks.
  The pin planner therefore:
  - treats a cell's own met2 as an obstacle for its pads and jogs (a met2 jog shorted cc to Q
    before this);
  - lands on the pin net's li1 (mcon + pad) where no via fits on the pin track.
  DRC 0/0 and LVS clean hold with that DFF too.

## Open
- Cs1 and Ci1 are not in one common-centroid array: they have different bottom-plate nets and
  unit sizes (50 fF and 100 fF). Nor is the summer, whose caps share the top net, not the bottom.
  `mim_array` makes common-bottom arrays only. A mixed-net common-centroid array would need a new
  primitive.
- No guard rings around the integrators or the comparator. Each device has its own tap.
- **Extracted SNDR at tt: 79.22 dB** (4096 cycles, `make dsm-pex`, 2026-12-17; power 1.067 uW,
  swing 111.6 mV; schematic at tt/0.6 V in the table above). With the 0.3 pF booster capacitors the
  same record read 32.99 dB (boosted nets loaded by their wiring, section "Extracted distortion");
  33.60 dB before the A / B routes were matched, 44.48 dB before issues 14 and 16, 77.87 dB before
  issue 23. The 4096-cycle extracted record (~55 min of one core) does not fit CI: CI runs 256
  extracted cycles (power and swing rows, toggling), `make dsm-pex` the full record. Not run after
  extraction: ss / ff, 0.55 / 0.8 V.
- Extracted power +40 % (vddd, clock wiring, above); a floorplan with the clock generator next to
  the switches would cut it.
