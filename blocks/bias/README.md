# bias: constant-gm bias generator of the integrators

A unit current for the modulator's integrators whose copies give a weak-inversion device the same gm at
every corner and temperature: a beta-multiplier (MN1 : MN2 = 1 : K) whose resistor is a switched MiM
capacitor CR on the modulator's boosted clock phases, so I = n VT ln K fs CR and gm = I/(n VT) = ln K fs CR.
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
| MP1, MP2, MPO | pfet_01v8_lvt | 8 / 4 | 1 | mirror (MP2 diode), unit output |
| MN1 | nfet_01v8_lvt | 4 / 2 | 1 | diode on vbn |
| MN2 | nfet_01v8_lvt | 4 / 2 | 8 | K = 8, source on x |
| MSA, MSB | nfet_01v8 | 1 / 0.5 | 1 | switches of CR (standard threshold: an lvt switch leaks at 120 C) |
| CR, CX, CSU | cap_mim_m3_1 | 0.6 / 2 / 2 pF | | switched resistor, filter on x, start-up (holds vbp low on a supply ramp) |

## Figures

Rows (spec/table.toml, block bias): bias_iout, bias_startup, bias_power at 5 corners x 0/27/120 C x
0.55/0.6/0.8 V, bias_iout_mc at tt_mm (30 fixed-seed samples). All of them run in CI
(`tests/test_bias.py`, one deck per corner) and in `make check BLOCK=bias`.

Measured by `python -m somni check --block bias` (`make check BLOCK=bias`, schematic, at 3e64172; the
datasheet `docs/datasheets/bias.md` prints every condition): unit current 5.78 nA (sf/0C/0.55V) to 25.6 nA (fs/120C/0.8V), 8.57 nA at tt/27C/0.6V;
start-up at most 70.3 us (ss/0C/0.55V) from the start of a 20 us ramp; own power at most 0.033 uW;
Monte Carlo (tt_mm, seed 7, 30 samples) worst 7.04 nA. The 4x spread is the loop's PTAT slope (0 to 120 C:
x1.44) and, hot, the pfet_01v8_lvt mirror's current at small VSG.

A 1 ms supply ramp (`python -m blocks.bias.bench 1e-3` at 5180eb4; 5 corners x 0/120 C x 0.55/0.8 V): the
same settled currents, within 5 % at most 23.4 us after the ramp's end (ss/0C and sf/0C/0.8V).

Mirror width, tried in the same bench (explorations before this block's first commit): W/L = 1 left MN2
about 45 mV of drain-source voltage at ss/0C/0.55V (vbp 0.091 V); W/L = 8 read 68 nA at fs/120C/0.55V
(the pMOS mirror's current at small VSG), W/L = 4 read 39 nA there, W/L = 2 reads 25.6 nA.

Planted fault `bias_no_startup` (CSU removed): at ss/0C/0.55V the loop stays at zero current and the
bias_startup row reads inf (`tests/test_bias.py::test_fault_no_startup_stuck`).

Not built yet (spec/gaps.toml): layout, extraction, the integrators on this bias (issues 45, 46).
