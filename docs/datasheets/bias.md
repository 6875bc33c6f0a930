# bias: datasheet

Generated from `build/bias/signoff.json` by `python -m somni datasheet --block bias`. Source netlist: schematic. Run: `python -m somni check --block bias` at commit 3e64172.

| parameter | unit | brief | limit | worst | pass | measured |
|---|---|---|---|---|---|---|
| Unit output current (pin iout at VDD/2), settled after a supply ramp | nA | project row | 4.8 .. 135 | 5.783 | PASS | tt/0C/0.55V: 7.48; tt/0C/0.60V: 7.631; tt/0C/0.80V: 8.146; tt/27C/0.55V: 8.428; tt/27C/0.60V: 8.572; tt/27C/0.80V: 9.089; tt/120C/0.55V: 12.72; tt/120C/0.60V: 12.86; tt/120C/0.80V: 13.4; ss/0C/0.55V: 7.018; ss/0C/0.60V: 7.307; ss/0C/0.80V: 7.862; ss/27C/0.55V: 8.075; ss/27C/0.60V: 8.255; ss/27C/0.80V: 8.788; ss/120C/0.55V: 12.03; ss/120C/0.60V: 12.18; ss/120C/0.80V: 12.72; ff/0C/0.55V: 7.807; ff/0C/0.60V: 7.952; ff/0C/0.80V: 8.451; ff/27C/0.55V: 8.78; ff/27C/0.60V: 8.924; ff/27C/0.80V: 9.424; ff/120C/0.55V: 15.61; ff/120C/0.60V: 15.75; ff/120C/0.80V: 16.27; sf/0C/0.55V: 5.783; sf/0C/0.60V: 7.054; sf/0C/0.80V: 7.783; sf/27C/0.55V: 7.77; sf/27C/0.60V: 8.142; sf/27C/0.80V: 8.707; sf/120C/0.55V: 11.91; sf/120C/0.60V: 12.06; sf/120C/0.80V: 12.6; fs/0C/0.55V: 7.92; fs/0C/0.60V: 8.068; fs/0C/0.80V: 8.578; fs/27C/0.55V: 8.963; fs/27C/0.60V: 9.109; fs/27C/0.80V: 9.616; fs/120C/0.55V: 24.88; fs/120C/0.60V: 25.04; fs/120C/0.80V: 25.58 |
| Start-up: time from the start of a 20 us supply ramp until the output current stays within 5 % of its settled value (inf: stuck below bias_iout) | us | project row | <= 100 | 70.31 | PASS | tt/0C/0.55V: 58.59; tt/0C/0.60V: 54.69; tt/0C/0.80V: 42.97; tt/27C/0.55V: 50.78; tt/27C/0.60V: 46.88; tt/27C/0.80V: 42.97; tt/120C/0.55V: 39.06; tt/120C/0.60V: 39.06; tt/120C/0.80V: 35.16; ss/0C/0.55V: 70.31; ss/0C/0.60V: 62.5; ss/0C/0.80V: 46.88; ss/27C/0.55V: 58.59; ss/27C/0.60V: 54.69; ss/27C/0.80V: 42.97; ss/120C/0.55V: 42.97; ss/120C/0.60V: 39.06; ss/120C/0.80V: 39.06; ff/0C/0.55V: 50.78; ff/0C/0.60V: 46.88; ff/0C/0.80V: 42.97; ff/27C/0.55V: 46.88; ff/27C/0.60V: 42.97; ff/27C/0.80V: 42.97; ff/120C/0.55V: 35.16; ff/120C/0.60V: 35.16; ff/120C/0.80V: 35.16; sf/0C/0.55V: 62.5; sf/0C/0.60V: 70.31; sf/0C/0.80V: 46.88; sf/27C/0.55V: 66.41; sf/27C/0.60V: 58.59; sf/27C/0.80V: 42.97; sf/120C/0.55V: 42.97; sf/120C/0.60V: 42.97; sf/120C/0.80V: 39.06; fs/0C/0.55V: 50.78; fs/0C/0.60V: 46.88; fs/0C/0.80V: 42.97; fs/27C/0.55V: 46.88; fs/27C/0.60V: 46.88; fs/27C/0.80V: 42.97; fs/120C/0.55V: 27.34; fs/120C/0.60V: 27.34; fs/120C/0.80V: 39.06 |
| Bias generator's own power (VDD x supply current, the output current left out) | uW | project row | <= 0.1 | 0.03299 | PASS | tt/0C/0.55V: 0.008249; tt/0C/0.60V: 0.009185; tt/0C/0.80V: 0.01307; tt/27C/0.55V: 0.009278; tt/27C/0.60V: 0.0103; tt/27C/0.80V: 0.01455; tt/120C/0.55V: 0.01378; tt/120C/0.60V: 0.0152; tt/120C/0.80V: 0.02108; ss/0C/0.55V: 0.007772; ss/0C/0.60V: 0.008835; ss/0C/0.80V: 0.01267; ss/27C/0.55V: 0.008928; ss/27C/0.60V: 0.009959; ss/27C/0.80V: 0.01413; ss/120C/0.55V: 0.0132; ss/120C/0.60V: 0.01458; ss/120C/0.80V: 0.02026; ff/0C/0.55V: 0.008569; ff/0C/0.60V: 0.009523; ff/0C/0.80V: 0.01349; ff/27C/0.55V: 0.009611; ff/27C/0.60V: 0.01066; ff/27C/0.80V: 0.01499; ff/120C/0.55V: 0.01589; ff/120C/0.60V: 0.01749; ff/120C/0.80V: 0.02412; sf/0C/0.55V: 0.006465; sf/0C/0.60V: 0.008602; sf/0C/0.80V: 0.01264; sf/27C/0.55V: 0.008663; sf/27C/0.60V: 0.009901; sf/27C/0.80V: 0.0141; sf/120C/0.55V: 0.01318; sf/120C/0.60V: 0.01455; sf/120C/0.80V: 0.02022; fs/0C/0.55V: 0.008592; fs/0C/0.60V: 0.009561; fs/0C/0.80V: 0.01356; fs/27C/0.55V: 0.009686; fs/27C/0.60V: 0.01075; fs/27C/0.80V: 0.01513; fs/120C/0.55V: 0.02191; fs/120C/0.60V: 0.0241; fs/120C/0.80V: 0.03299 |
| Unit output current over a fixed-seed mismatch Monte Carlo (30 samples): the sample furthest from the middle of bias_iout's range | nA | project row | 4.8 .. 135 | 7.044 | PASS | tt_mm/27C/0.60V: 7.044 (Monte Carlo: seed 7, 30 samples) |
