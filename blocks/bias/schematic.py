"""Writes blocks/bias/xschem/bias.sch and bias.sym from design.devices()/caps(), and netlists them.

    python -m blocks.bias.schematic          # rewrite the schematic and symbol
"""
from __future__ import annotations

from pathlib import Path

from somni import BUILD
from blocks.dsm import xsch

from . import design as d

HERE = Path(__file__).resolve().parent
XDIR = HERE / "xschem"
SCH = XDIR / "bias.sch"
NETLIST = BUILD / "bias" / "netlist" / "bias.spice"


def sch(s: d.Sizing = d.DESIGN) -> xsch.Sch:
    out = xsch.Sch("bias: constant-gm bias of the integrators, switched-capacitor resistor (blocks/bias/design.py)")
    for p, kind in d.PINS:
        out.port(p, {"in": "ipin", "out": "opin"}.get(kind, "iopin"))
    for name, model, dn, g, src, b, w, l, m in d.devices(s):
        out.inst(f"sky130_fd_pr/{model}.sym", dict(name=name, L=l, W=w, nf=1, mult=m, model=model, spiceprefix="X"),
                 dict(D=dn, G=g, S=src, B=b))
    for name, top, bot, side in d.caps(s):
        out.inst("sky130_fd_pr/cap_mim_m3_1.sym", dict(name=name, model="cap_mim_m3_1", W=side, L=side, MF=1,
                                                        spiceprefix="X"), dict(c0=top, c1=bot))
    return out


def texts(s: d.Sizing = d.DESIGN) -> dict[str, str]:
    return {"bias.sch": sch(s).text(), "bias.sym": xsch.symbol_text(list(d.PINS), "bias")}


def write() -> None:
    XDIR.mkdir(parents=True, exist_ok=True)
    for f, t in texts().items():
        (XDIR / f).write_text(t)


def netlist(out: Path = NETLIST) -> Path:
    """xschem netlist of the block as .subckt bias (build/bias/netlist/bias.spice)."""
    return xsch.netlist(SCH, out, top_subckt=True)


if __name__ == "__main__":
    write()
    print(netlist().read_text())
