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
rails), T = 300 K and noise_factor = 2. The factor of 2 stands for the inverter and
switch noise on top of kT/C; it is an assumption, not yet taken from simulation.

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
- noise_factor and A(x) are assumed. Fit them to the transistor-level integrator once it
  exists.
- Settling is not modelled: there is no finite-bandwidth term for the inverter.

# Transistor level (issue 6)

Files: `circuit.py` (sizing as code; writes `xschem/*.sch|*.sym`, netlists with xschem),
`xsch.py` (label-per-pin xschem writer), `bench.py` (trim DC, loop transient, comparator
Monte Carlo), `check.py` (`measure()` for the dsm rows), `faults.py` (planted faults),
`behav.py` (behavioural loop on the netlist's caps), `plots.py` (datasheet PNGs).
Tests: `tests/test_dsm_circuit.py` (fast), `tests/test_dsm_loop.py` (transistor records).
Regenerate the schematics with `python -m blocks.dsm.circuit` (a test checks that the
committed files match).

## Circuit (blocks/dsm/xschem/dsm.sch)
- Single-ended CIFF loop of `model.py`. Both SC branches swap plates, so they are
  non-inverting. Cs1 samples vin in p1 and the DAC level (VREFP or VSS) in p2, with its
  right plate going from vcm to vx1. Cs2 samples x1 and then vcm, with its right plate going
  from vcm to vx2. The summer (Cf0/1/2) plates are at vin/x1/x2 in p1 and at vcm in p2.
- Integrators: lvt inverters at L = 1 um. Mid-code widths are Wn = 195 um for integrator 1
  and 32 um for integrator 2, from the settling figure in the hand analysis.
  - The P/N ratio is `circuit.R0 = 0.66`. It comes from the same balance search the cell set
    uses (`blocks/devices/bench`), run with devices >= 10 um wide.
  - The cell set's 0.231 is right at the 0.42 um minimum width. At 195/45 um it puts the
    trip at 279 mV (measured), because the pMOS narrow-width effect vanishes at these widths.
- Trip trim, 3 bits: a base N/P pair plus binary N and P segments switched at their
  sources. Bit k adds P segment k and removes N segment k, so Wp/Wn = R0(1+cs)/(1+(7-c)s)
  with s = 0.69.
  - Measured at tt: 265 to 335 mV over codes 0 to 7, in steps of 8 to 13 mV. The slope is
    about 20.5 mV per e-fold of Wp/Wn.
  - The bits' complements come from INV cells.
- No auto-zero or CLS on the integrators. The inverter offset (its trip error) only shifts
  the integrators' DC operating point: vcm comes from a replica of the inverter, and any
  residual offset at the input of a DSM integrator is a DC input offset, outside the band.
  The trim keeps the trip within 25 mV of mid-rail. The measured DC gain of 34-36 dB at every
  corner gives the behavioural loop 76 dB, so the extra switches and phases of CLS or
  auto-zero would not buy anything the spec needs.
- Comparator (`dsm_comp.sch`): the passive summer drives an INV cell that is auto-zeroed in
  p2, so the cell's trip point and its mismatch are stored on the summer. A second INV cell
  follows, then a DFF cell clocked by p1b, which latches at the end of p1. All three are
  cells.
- Clock: a non-overlapping generator built from cells (INV, NOR2, INV delay chains). The late
  phase d1 drives the input-side switches, so the vcm-side switches open first (bottom-plate
  sampling). Without this, the input TG's channel charge, which is exponential in Vgs in weak
  inversion, gave -42 dB THD. That was measured at ff on a 4096-cycle record, before the fix.
- DAC drivers: NAND2(p2, q) and NAND2(p2, qb) with INV cells enable the VREFP and VSS
  transmission gates.
- vcm: a self-biased replica of integrator 2's inverter (input tied to output) on
  integrator 1's trim code, with a 1 pF MiM decoupling cap.
- Switches are all transmission gates, lvt, L = 0.35 um, sized 4 / 1 / 0.84 / 0.42 um.
  Caps are cap_mim_m3_1 built from 0.1 pF units (6.92 um square), with Cf0 a 20 fF unit.
- Supply pins: vdda (integrators and vcm), vddd (cells), vrefp (DAC level) and vss. Power is
  the sum over the three supplies, and the split by pin is the "power by sub-block" plot.

## Benches and check
See the docstrings of `bench.py` and `check.py`. The bench sources are the supplies, the
clock, the input, and the trim and reset levels. They start from 0 with `uic` and ramp over
one clock period. A plain OP failed ("dynamic gmin stepping failed") with the integrators'
floating virtual grounds. `source="pex"` raises SomniError while no extracted netlist
exists.

Record length comes from `DSM_N` (default 4096). Loop results are cached in
`build/dsm/cache` under a hash of the netlist and the run parameters.

## Results (measured, CI form: 4096-cycle records, -6 dBFS, 27 C, 0.6 V, cell-set netlist)
Wall times were taken with this machine heavily loaded by other jobs (load average 25 to 38 on
8 cores).

| condition | SNDR (dB) | THD (dB) | power (uW) | swing (mV) | trim codes | wall time |
|---|---|---|---|---|---|---|
| tt | 43.1 | -43.1 | 0.56 (vdda 0.46, vddd 0.083, vrefp 0.012) | 83 | 3/3 | 1727 s |
| ss | 27.0 | -27.0 | 0.15 | 108 | 6/6 | 1741 s |
| ff | 42.6 | -42.6 | 1.83 | 91 | 1/1 | 1664 s |

- Bandwidth from the simulated clock is 1000.0 Hz and OSR is 128.0.
- Comparator offset (tt_mm, seed 1, 10 samples) is |mean| + 3 sigma = 3.7 mV.
- Trim at 0.55/0.6/0.8 V and tt/ss/ff: the trimmed trip is within 5 mV of mid-rail and the
  DC gain is 34-36 dB.
- **The transistor-level loop FAILS the 70 dB SNDR row.** It is limited by a third harmonic
  at about -43 dBc (-27 dBc at ss). Noise alone (SNR) is 69 dB at ff.
- The behavioural loop on the same netlist caps and the measured gain (34.1 dB) gives
  76.0 dB (2^16) and 75.6 dB (2^18). That is 33 dB apart, far outside `behav.MARGIN_DB`, and
  `test_behavioural_agrees` fails on it.
- Diagnosis, not yet verified:
  - In the records, the integrators carry little signal (x1 at -72 dB), and x2's HD3 is at
    the same level as the output's.
  - At ss the error is worse and the signal gain rises (+1.4 dB). That points to incomplete
    settling with memory in the comparator path or in vcm, not to the input switch.
  - Suspect 1: the auto-zero of the minimum-size INV cell. 1/gm of about 1-5 MOhm against
    the 0.42 pF summer gives tau comparable to T/2.
  - Suspect 2: the 0.84 um summer TGs.
  - Suspect 3: the vcm replica (1 pF decap, int2-sized gm). It absorbs signal-dependent charge
    from Cf0, Cs2 and the summer every cycle, and Cs1's right plate samples that vcm.
  - The behavioural model shows that 50 mV of comparator hysteresis (memory) costs about 20 dB.
  - Next steps: a wider reset and summer TGs (or reset y to vcm with the INV offset accepted,
    20 mV costs nothing), a quieter vcm (larger decap or a separate replica for the sampling
    reference), then re-run.
- Planted faults, seen through `check.measure()`:
  - pn_skew (nMOS x30 in integrator 1): int_trip is 33 mV at tt (limit 25), so it FAILS.
  - x1_short: the bitstream is stuck and SNDR = -inf, so it FAILS.
  - ci1_half: int_swing is 155 mV (limit 150), so it FAILS. SNDR stayed at 43.2 dB because
    the nominal design is distortion-limited, so "SNDR drops" is not shown at transistor
    level yet, and the test that asserts it fails.
