"""Benches of the vref block: the same decks run on the xschem netlist (source="schematic") or on the
extracted layout netlist (source="pex").  Ideal sources live here only; the block is a .subckt file.

  codes(cond, blk)          VREF at all 8 trim codes (one deck: op per code, bits altered in place)
  at_code(cond, blk, code)  at one code: op current, AC PSRR, supply sweep, VTP grid, temperature sweep
  mc_codes(cond, blk, ...)  Monte Carlo: VREF at all 8 codes per sample (same instance, bits altered)
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from somni import BUILD
from somni.sim import Cond, mc_values, monte_carlo, run

from . import design as d

BLOCK = "vref"
VDD_SWEEP = (0.1, 1.8, 0.01)
VTP_VDD = (0.55, 1.55)       # the paper's VTP domain: 1 V of supply from the minimum, 0..100 C
VTP_T = (0.0, 100.0)
LS_FIT = (1.0, 1.8)          # straight-line region used to find the minimum supply
VDD_MIN_TOL = 0.01           # minimum supply: VREF within 1 % of the straight line through LS_FIT


@dataclass(frozen=True)
class Block:
    """A netlist file holding .subckt <name> with the block's pins (any order)."""
    path: Path
    name: str
    pins: tuple[str, ...]

    def inst(self, bits: list[str], vdd: str = "vdd", out: str = "vref", iname: str = "Xref") -> str:
        m = {"VDD": vdd, "VREF": out, "VSS": "0", **{f"T{k}": b for k, b in enumerate(bits)}}
        return f"{iname} {' '.join(m[p.upper()] for p in self.pins)} {self.name}"


def from_file(path: Path) -> Block:
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() == d.SUBCKT:
            pins = tuple(x for x in t[2:] if "=" not in x)
            missing = set(d.PINS) - {p.upper() for p in pins}
            if missing:
                raise ValueError(f"{path}: subckt {t[1]} lacks pins {sorted(missing)}")
            return Block(Path(path), t[1], pins)
    raise ValueError(f"{path}: no .subckt {d.SUBCKT}")


def with_dnw(blk: Block, tie: str | None = None, tag: str = "") -> Block:
    """The block plus its deep-n-well junction diodes (design.bench_subckt): Magic does not extract
    the p-well/DNW and DNW/substrate junctions and the LVS reference leaves them out, so every bench
    adds them, with the area/perimeter layout.ml_dnw draws for design.DESIGN."""
    out = blk.path.with_name(blk.path.stem + f"_dnw{tag}.spice")
    out.write_text(d.bench_subckt(str(blk.path), blk.name, "vref_dnw", tie=tie,
                                  inner_pins=[p.upper() for p in blk.pins]) + "\n")
    return Block(out, "vref_dnw", d.PINS)


def schematic_block(dnw: bool = True) -> Block:
    from .schematic import netlist
    blk = from_file(netlist())
    return with_dnw(blk) if dnw else blk


def pex_block(mode: str = "c", dnw: bool = True) -> Block:
    """The extracted netlist written by `python -m somni.flow pex --block vref` (run it if absent),
    plus the DNW junctions.  Default C-only: see README (RC agrees within 0.1 mV per code)."""
    path = BUILD / BLOCK / "layout" / f"pex_{mode}" / f"{d.SUBCKT}.pex_{mode}.spice"
    if not path.exists():
        import subprocess
        import sys
        subprocess.run([sys.executable, "-m", "somni.flow", "pex", "--block", BLOCK, "--mode", mode], check=True)
    blk = from_file(path)
    return with_dnw(blk) if dnw else blk


def _code_ops(vdd: float) -> str:
    lines = []
    for c in range(d.CODES):
        for k, b in enumerate(d.code_bits(c)):
            lines.append(f"alter vt{k} dc={vdd if b else 0}")
        lines += ["op", f"let vc{c} = v(vref)", f"print vc{c}"]
    return "\n".join(lines)


def _code_net(blk: Block, vdd: float) -> str:
    bits = [f"t{k}" for k in range(d.BITS)]
    return (f"Vdd vdd 0 {vdd}\n" + "".join(f"Vt{k} t{k} 0 0\n" for k in range(d.BITS)) + blk.inst(bits))


def codes(cond: Cond, blk: Block, tag: str = "") -> np.ndarray:
    res = run(f"vref_codes{tag}", _code_net(blk, cond.vdd), _code_ops(cond.vdd), cond, block=BLOCK,
              includes=[blk.path])
    return np.array([res.value(f"vc{c}") for c in range(d.CODES)])


def mc_codes(cond: Cond, blk: Block, seed: int, count: int) -> np.ndarray:
    """(count, 8) array: VREF per Monte Carlo sample and trim code."""
    res = monte_carlo("vref_mc_codes", _code_net(blk, cond.vdd), _code_ops(cond.vdd), cond, seed=seed,
                      count=count, block=BLOCK, includes=[blk.path])
    return np.stack([mc_values(res, f"vc{c}") for c in range(d.CODES)], axis=1)


def at_code(cond: Cond, blk: Block, code: int, tag: str = "") -> dict:
    """Everything measured at one trim code: bits are VCVS copies of VDD (the trim register runs
    from the same supply), so they follow supply sweeps and carry the AC supply signal too."""
    bits = d.code_bits(code)
    net = (f"Vdd vdd 0 dc {cond.vdd} ac 1\n"
           + "".join(f"Et{k} t{k} 0 vdd 0 {b}\n" for k, b in enumerate(bits))
           + blk.inst([f"t{k}" for k in range(d.BITS)]))
    lo, hi, st = VDD_SWEEP
    ctl = "\n".join([
        "op", "let iref = -i(Vdd)", "print iref", "let vop = v(vref)", "print vop",
        "ac dec 20 1 1e6", "meas ac psrr20 find vdb(vref) at=20", "meas ac psrr10k find vdb(vref) at=10e3",
        f"dc Vdd {lo} {hi} {st}", "wrdata s.txt v(vref)",
        f"dc Vdd {VTP_VDD[0]} {VTP_VDD[1]} 0.05 temp {VTP_T[0]} {VTP_T[1]} 10", "wrdata g.txt v(vref)",
        f"dc temp {d.T_RANGE[0]} {d.T_RANGE[1]} {d.T_STEP}", "wrdata t.txt v(vref)",
    ])
    res = run(f"vref_at_code{tag}", net, ctl, cond, block=BLOCK, includes=[blk.path])
    s, g, t = res.table("s.txt"), res.table("g.txt"), res.table("t.txt")
    vs, vv = s["v-sweep"], s["v(vref)"]
    sel = (vs >= d.VDD_LS[0] - 1e-9) & (vs <= d.VDD_LS[1] + 1e-9)
    ls = d.line_sens_pct(vs[sel], vv[sel])
    fit = (vs >= LS_FIT[0] - 1e-9)
    a, b = np.polyfit(vs[fit], vv[fit], 1)
    ok = np.abs(vv - (a * vs + b)) <= VDD_MIN_TOL * (a * vs + b)
    # lowest supply from which VREF stays within the band all the way up
    bad = np.where(~ok)[0]
    vdd_min = float(vs[bad[-1] + 1]) if len(bad) else float(vs[0])
    gv = g["v(vref)"]
    tv = t["v(vref)"]
    tt = t["temp-sweep"]
    return {"code": code, "iref": res.value("iref"), "vref": res.value("vop"),
            "psrr20": res.value("psrr20"), "psrr10k": res.value("psrr10k"), "ls": ls, "vdd_min": vdd_min,
            "vtp": float(100 * (gv.max() - gv.min()) / gv.mean()), "tc": d.box_tc_ppm(tt, tv),
            "t": tt, "v_t": tv, "vdd": vs, "v_vdd": vv}
