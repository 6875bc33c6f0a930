# bias: constant-gm bias generator of the integrators

A unit current for the modulator's integrators: a beta-multiplier (MN1 : MN2 = 1 : K) whose resistor is a
switched MiM capacitor CR on the modulator's boosted clock phases. Ideally I = n VT ln K fs CR, so a
weak-inversion copy's gm = I/(n VT) = ln K fs CR would not move with corner or temperature. **It does:**
measured, that gm spans 3.3x over corner x temperature x supply (section 'gm over corner, temperature
and supply' below); no row holds gm, the rows bound the current (bias_iout, 4.8 .. 135 nA).
Why this bias and the bounds its rows hold: `docs/hand_analysis.md`, section 6. Sizing as code:
`design.py`; schematic `xschem/bias.sch` (written by `python -m blocks.bias.schematic`); benches `bench.py`;
rows `check.py`.

## Pins

| pin | dir | what |
|---|---|---|
| ph1, ph2 | in | non-overlapping clock phases at about 2 VDD (the modulator's boosted p1h/p2h) |
| vbp | out | gate of the pMOS mirror (the integrators' pMOS copies) |
| vbn | out | gate of the nMOS diode (the integrators' nMOS copies) |
| iout | out | unit output current (one pMOS mirror copy) |
| vdd, vss | inout | supply |

## Devices

| name | device | W/L (um) | m | role |
|---|---|---|---|---|
| MP1, MP2, MPO | pfet_01v8_lvt | 12 / 4 | 1 | mirror (MP2 diode), unit output |
| MN1 | nfet_01v8_lvt | 4 / 2 | 1 | diode on vbn |
| MN2 | nfet_01v8_lvt | 4 / 2 | 4 | K = 4, source on x |
| MSA, MSB | nfet_01v8 | 1 / 0.5 | 1 | switches of CR (standard threshold: an lvt switch leaks at 120 C) |
| CR, CX, CSU | cap_mim_m3_1 | 1.2 / 2 / 2 pF | | switched resistor, filter on x, start-up (holds vbp low on a supply ramp) |

## Figures

Rows (spec/table.toml, block bias): bias_iout, bias_startup, bias_power at 5 corners x 0/27/120 C x
0.55/0.6/0.8 V, bias_iout_mc at tt_mm (30 fixed-seed samples). All of them run in CI
(`tests/test_bias.py`, one deck per corner) and in `make check BLOCK=bias`.

Measured by `python -m somni check --block bias` (`make check BLOCK=bias`, schematic, at 8b993db; the
datasheet `docs/datasheets/bias.md` prints every row at every condition). Unit output current (nA):

| corner | 0 C 0.55 V | 0 C 0.60 V | 0 C 0.80 V | 27 C 0.55 V | 27 C 0.60 V | 27 C 0.80 V | 120 C 0.55 V | 120 C 0.60 V | 120 C 0.80 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.68 | 9.96 | 10.92 | 11.02 | 11.29 | 12.25 | 16.70 | 16.97 | 17.93 |
| ss | 9.02 | 9.41 | 10.41 | 10.42 | 10.73 | 11.71 | 15.50 | 15.77 | 16.75 |
| ff | 10.26 | 10.52 | 11.46 | 11.64 | 11.90 | 12.85 | 21.78 | 22.02 | 22.92 |
| sf | 8.04 | 9.18 | 10.31 | 10.18 | 10.60 | 11.61 | 15.33 | 15.60 | 16.58 |
| fs | 10.41 | 10.69 | 11.65 | 11.91 | 12.18 | 13.14 | 36.67 | 36.94 | 37.87 |

Start-up at most 62.5 us (ss/0C/0.55V) from the start of a 20 us ramp; own power at most 0.049 uW
(fs/120C/0.8V); Monte Carlo (tt_mm, seed 7, 30 samples) furthest sample 9.21 nA. The spread is the loop's
PTAT slope (absolute temperature alone gives x1.44 from 0 to 120 C; tt/0.6 V reads x1.70), at 0.55 V and 0 C the headroom of MN2 (the mirror's VSG and V(x) take most
of the supply), and hot the pfet_01v8_lvt mirror's current at small VSG (fs/120C). Against the
switched-capacitor law V(x) fs CR the output agrees within 10 % at 27 C (`tests/test_bias.py`).
Mismatch at the cold and hot extremes (30 samples, seed 7, `bench.monte_carlo`, at 8b993db; not a row):
sf_mm/0C/0.55V 6.62 .. 9.30 nA (sigma 0.61), ss_mm/0C/0.55V 7.19 .. 10.65, ff_mm/120C/0.8V 20.65 .. 25.28.

### gm over corner, temperature and supply

gm of a weak-inversion copy, I/(n VT) with one n, relative to tt/27C/0.6V (`design.gm_relative` on the
unit currents of the datasheet `docs/datasheets/bias.md`, make check BLOCK=bias at 8b993db; tests/test_bias.py
holds these figures to it): **0.782 (sf/0C/0.55V) to 2.561 (fs/120C/0.80V), a 3.27x span**; at 27 C
alone 0.902 (sf/27C/0.55V) to 1.164 (fs/27C/0.80V). By corner (lowest .. highest over 0/27/120 C and
0.55/0.6/0.8 V): tt 0.942 .. 1.212, ss 0.878 .. 1.133, ff 0.999 .. 1.550, sf 0.782 .. 1.121,
fs 1.013 .. 2.561. The slope factor n also moves with corner and temperature (not counted here).

A 1 ms supply ramp (`python -m blocks.bias.bench 1e-3` at 8b993db, 5 corners x 0/120 C x 0.55/0.8 V): the
same settled currents, within 5 % at most 19.5 us after the ramp's end.

Sizing, tried in the same bench before this sizing (explorations, not kept): with K = 8, CR = 0.6 pF and
a W/L = 2 mirror the unit read 5.78 nA at sf/0C/0.55V and its Monte Carlo there reached 4.93 nA, at the
lower bound; W/L = 1 left MN2 about 45 mV of drain-source voltage at ss/0C/0.55V; W/L = 8 read 68 nA at
fs/120C (the mirror's current at small VSG), W/L = 4 read 39 nA.

Planted fault `bias_no_startup` (CSU removed): at ss/0C/0.55V the loop stays at zero current and the
bias_startup row reads inf (`tests/test_bias.py::test_fault_no_startup_stuck`).

Not built yet (spec/gaps.toml): layout, extraction, the integrators on this bias (issues 45, 46).
