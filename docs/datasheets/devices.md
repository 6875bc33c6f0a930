# devices: datasheet

Generated from `build/devices/signoff.json` by `python -m somni datasheet --block devices`. Source netlist: schematic.

| parameter | unit | brief | limit | worst | pass | measured |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt threshold, 100 nA*W/L at Vds 0.1 V, W = L = 1 um | V | project row | 0.4 .. 0.52 | 0.4554 | PASS | tt/27C/0.60V: 0.4554 |
| nfet_01v8 threshold, 100 nA*W/L at Vds 0.1 V, W = L = 1 um | V | project row | 0.5 .. 0.62 | 0.5508 | PASS | tt/27C/0.60V: 0.5508 |
| pfet_01v8_lvt threshold, 100 nA*W/L at \|Vds\| 0.1 V, W = L = 1 um | V | project row | 0.3 .. 0.56 | 0.4274 | PASS | tt/27C/0.60V: 0.4274 |
