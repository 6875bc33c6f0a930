# bias: datasheet

Generated from `build/bias/signoff.json` by `python -m somni datasheet --block bias`. Source netlist: schematic. Run: `python -m somni check --block bias` at commit 8b993db.

| parameter | unit | brief | limit | worst | pass | measured |
|---|---|---|---|---|---|---|
| Unit output current (pin iout at VDD/2), settled after a supply ramp | nA | project row | 4.8 .. 135 | 8.039 | PASS | tt/0C/0.55V: 9.683; tt/0C/0.60V: 9.965; tt/0C/0.80V: 10.92; tt/27C/0.55V: 11.02; tt/27C/0.60V: 11.29; tt/27C/0.80V: 12.25; tt/120C/0.55V: 16.7; tt/120C/0.60V: 16.97; tt/120C/0.80V: 17.93; ss/0C/0.55V: 9.021; ss/0C/0.60V: 9.407; ss/0C/0.80V: 10.41; ss/27C/0.55V: 10.42; ss/27C/0.60V: 10.73; ss/27C/0.80V: 11.71; ss/120C/0.55V: 15.5; ss/120C/0.60V: 15.77; ss/120C/0.80V: 16.75; ff/0C/0.55V: 10.26; ff/0C/0.60V: 10.52; ff/0C/0.80V: 11.46; ff/27C/0.55V: 11.64; ff/27C/0.60V: 11.9; ff/27C/0.80V: 12.85; ff/120C/0.55V: 21.78; ff/120C/0.60V: 22.02; ff/120C/0.80V: 22.92; sf/0C/0.55V: 8.039; sf/0C/0.60V: 9.182; sf/0C/0.80V: 10.31; sf/27C/0.55V: 10.18; sf/27C/0.60V: 10.6; sf/27C/0.80V: 11.61; sf/120C/0.55V: 15.33; sf/120C/0.60V: 15.6; sf/120C/0.80V: 16.58; fs/0C/0.55V: 10.41; fs/0C/0.60V: 10.69; fs/0C/0.80V: 11.65; fs/27C/0.55V: 11.91; fs/27C/0.60V: 12.18; fs/27C/0.80V: 13.14; fs/120C/0.55V: 36.67; fs/120C/0.60V: 36.94; fs/120C/0.80V: 37.87 |
| Start-up: time from the start of a 20 us supply ramp until the output current stays within 5 % of its settled value (inf: stuck below bias_iout) | us | project row | <= 100 | 62.5 | PASS | tt/0C/0.55V: 58.59; tt/0C/0.60V: 54.69; tt/0C/0.80V: 46.88; tt/27C/0.55V: 50.78; tt/27C/0.60V: 50.78; tt/27C/0.80V: 42.97; tt/120C/0.55V: 39.06; tt/120C/0.60V: 39.06; tt/120C/0.80V: 39.06; ss/0C/0.55V: 62.5; ss/0C/0.60V: 58.59; ss/0C/0.80V: 50.78; ss/27C/0.55V: 54.69; ss/27C/0.60V: 54.69; ss/27C/0.80V: 46.88; ss/120C/0.55V: 42.97; ss/120C/0.60V: 42.97; ss/120C/0.80V: 39.06; ff/0C/0.55V: 54.69; ff/0C/0.60V: 50.78; ff/0C/0.80V: 46.88; ff/27C/0.55V: 46.88; ff/27C/0.60V: 46.88; ff/27C/0.80V: 42.97; ff/120C/0.55V: 31.25; ff/120C/0.60V: 31.25; ff/120C/0.80V: 31.25; sf/0C/0.55V: 35.16; sf/0C/0.60V: 58.59; sf/0C/0.80V: 50.78; sf/27C/0.55V: 58.59; sf/27C/0.60V: 54.69; sf/27C/0.80V: 46.88; sf/120C/0.55V: 42.97; sf/120C/0.60V: 42.97; sf/120C/0.80V: 39.06; fs/0C/0.55V: 54.69; fs/0C/0.60V: 50.78; fs/0C/0.80V: 46.88; fs/27C/0.55V: 46.88; fs/27C/0.60V: 46.88; fs/27C/0.80V: 42.97; fs/120C/0.55V: 27.34; fs/120C/0.60V: 27.34; fs/120C/0.80V: 27.34 |
| Bias generator's own power (VDD x supply current, the output current left out) | uW | project row | <= 0.1 | 0.04853 | PASS | tt/0C/0.55V: 0.01066; tt/0C/0.60V: 0.01198; tt/0C/0.80V: 0.0175; tt/27C/0.55V: 0.01211; tt/27C/0.60V: 0.01354; tt/27C/0.80V: 0.01957; tt/120C/0.55V: 0.01803; tt/120C/0.60V: 0.01998; tt/120C/0.80V: 0.02814; ss/0C/0.55V: 0.009975; ss/0C/0.60V: 0.01136; ss/0C/0.80V: 0.01677; ss/27C/0.55V: 0.01151; ss/27C/0.60V: 0.01293; ss/27C/0.80V: 0.01881; ss/120C/0.55V: 0.01698; ss/120C/0.60V: 0.01884; ss/120C/0.80V: 0.02665; ff/0C/0.55V: 0.01124; ff/0C/0.60V: 0.01258; ff/0C/0.80V: 0.01827; ff/27C/0.55V: 0.01272; ff/27C/0.60V: 0.01419; ff/27C/0.80V: 0.02041; ff/120C/0.55V: 0.02194; ff/120C/0.60V: 0.02422; ff/120C/0.80V: 0.03369; sf/0C/0.55V: 0.008975; sf/0C/0.60V: 0.01118; sf/0C/0.80V: 0.01673; sf/27C/0.55V: 0.01133; sf/27C/0.60V: 0.01288; sf/27C/0.80V: 0.01879; sf/120C/0.55V: 0.01693; sf/120C/0.60V: 0.01878; sf/120C/0.80V: 0.02657; fs/0C/0.55V: 0.01127; fs/0C/0.60V: 0.01264; fs/0C/0.80V: 0.0184; fs/27C/0.55V: 0.01284; fs/27C/0.60V: 0.01435; fs/27C/0.80V: 0.02064; fs/120C/0.55V: 0.032; fs/120C/0.60V: 0.03526; fs/120C/0.80V: 0.04853 |
| Unit output current over a fixed-seed mismatch Monte Carlo (30 samples): the sample furthest from the middle of bias_iout's range | nA | project row | 4.8 .. 135 | 9.212 | PASS | tt_mm/27C/0.60V: 9.212 (Monte Carlo: seed 7, 30 samples) |
