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
