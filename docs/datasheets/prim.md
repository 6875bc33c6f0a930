# prim: datasheet

Generated from `build/prim/signoff.json` by `python -m somni datasheet --block prim`. Source netlist: n/a.

| parameter | unit | brief | limit | worst | pass | measured |
|---|---|---|---|---|---|---|

## DRC

```
{
 "clean": true,
 "klayout": {
  "count": 0,
  "valid": true,
  "by_rule": {},
  "note": "",
  "seconds": 4.46
 },
 "magic": {
  "count": 0,
  "valid": true,
  "by_rule": {},
  "note": "",
  "seconds": 1.28
 },
 "gds": "/work/main/build/prim/layout/prim_top.gds",
 "top": "prim_top",
 "build_seconds": 0.05
}
```

## LVS

```
{
 "clean": true,
 "match": true,
 "property_errors": 0,
 "pin_errors": 0,
 "notes": [],
 "report": "/work/main/build/prim/layout/lvs/prim_top.lvs.txt",
 "seconds": 0.73,
 "top": "prim_top",
 "reference": "/work/main/build/prim/layout/prim_top.ref.spice",
 "ref_subckt": "prim_top"
}
```

## PEX

```
{
 "netlist": "/work/main/build/prim/layout/pex_rc/prim_top.pex_rc.spice",
 "c": {
  "mode": "c",
  "netlist": "/work/main/build/prim/layout/pex_c/prim_top.pex_c.spice",
  "raw": "/work/main/build/prim/layout/pex_c/prim_top.pex_c.raw.spice",
  "caps": 94,
  "resistors": 0,
  "seconds": 0.62
 },
 "rc": {
  "mode": "rc",
  "netlist": "/work/main/build/prim/layout/pex_rc/prim_top.pex_rc.spice",
  "raw": "/work/main/build/prim/layout/pex_rc/prim_top.pex_rc.raw.spice",
  "caps": 1644,
  "resistors": 2604,
  "seconds": 0.71
 }
}
```
