"""xschem schematics (.sch) and symbols (.sym) of the cell set, and netlisting through xschem.

The schematics are generated from blocks/cells/topology.py at the widths of sizing.json
(`python -m blocks.cells.xschem` rewrites blocks/cells/xschem/*.sch|.sym) and committed;
the flow netlists them with xschem itself (`netlist()`), never from hand-written SPICE.

Drawing: each device is a kit symbol (sky130_fd_pr/{n,p}fet_01v8_lvt.sym); every terminal
carries a lab_pin naming its net (no wires), ports are ipin/opin/iopin.  The symbol is a box
with inputs on the left, the output on the right and VDD/VSS on top/bottom.
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

from somni import BUILD, xschem
from somni.errors import SimError

from .topology import COMB, DRIVES, LEN, NMOS, PMOS, TOPOS, cell_name, dev_width

HERE = Path(__file__).resolve().parent
SCH_DIR = HERE / "xschem"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


def _dev_attrs(name: str, model: str, w: float, mult: int) -> str:
    return (f"name={name}\nW={w:g}\nL={LEN:g}\nnf=1\nmult={mult}\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={model}\nspiceprefix=X")


def _lab(x: float, y: float, net: str, rot: int = 0, flip: int = 0) -> str:
    return f"C {{lab_pin.sym}} {x:g} {y:g} {rot} {flip} {{name=l_{x:g}_{y:g} sig_type=std_logic lab={net}}}\n"


def sch_text(topo: str, wn: float, wp: float, mult: int = 1, grp_w: tuple[float, float] | None = None) -> str:
    """Schematic text of one cell."""
    t = TOPOS[topo]
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{{cell_name(topo, mult)}: {t.name}, Wn={wn:g} Wp={wp:g} L={LEN:g} m={mult} "
               f"(blocks/cells/xschem.py)}} 0 -160 0 0 0.4 0.4 {{}}\n")
    # ports
    for i, p in enumerate(t.inputs):
        out.append(f"C {{ipin.sym}} -200 {i * 40:g} 0 0 {{name=p{i} lab={p}}}\n")
    out.append(f"C {{opin.sym}} -100 0 0 0 {{name=p{len(t.inputs)} lab={t.output}}}\n")
    out.append("C {iopin.sym} -100 60 0 0 {name=pvdd lab=VDD}\n")
    out.append("C {iopin.sym} -100 100 0 0 {name=pvss lab=VSS}\n")
    for i, dv in enumerate(t.devs):
        x = 100 + 160 * i
        y = 0 if dv.pol == "p" else 160
        w = dev_width(dv, wn, wp, grp_w)
        if dv.pol == "n":
            sym, model, b = "sky130_fd_pr/nfet_01v8_lvt.sym", NMOS, "VSS"
            dpos, spos = (x + 20, y - 30), (x + 20, y + 30)
        else:
            sym, model, b = "sky130_fd_pr/pfet_01v8_lvt.sym", PMOS, "VDD"
            dpos, spos = (x + 20, y + 30), (x + 20, y - 30)
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{_dev_attrs(dv.name, model, w, mult)}}}\n")
        out.append(_lab(*dpos, dv.d, 0, 1))
        out.append(_lab(*spos, dv.s, 0, 1))
        out.append(_lab(x - 20, y, dv.g))
        out.append(_lab(x + 20, y, b, 0, 1))
    return "".join(out)


def sym_text(topo: str, mult: int = 1) -> str:
    t = TOPOS[topo]
    n = len(t.inputs)
    h = max(2, n) * 20 + 20
    out = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
           "V {}\nS {}\nE {}\n"]
    out.append(f"L 4 -40 {-h / 2:g} 40 {-h / 2:g} {{}}\nL 4 -40 {h / 2:g} 40 {h / 2:g} {{}}\n"
               f"L 4 -40 {-h / 2:g} -40 {h / 2:g} {{}}\nL 4 40 {-h / 2:g} 40 {h / 2:g} {{}}\n")
    y0 = -(n - 1) * 10
    for i, p in enumerate(t.inputs):
        y = y0 + 20 * i
        out.append(f"B 5 -62.5 {y - 2.5:g} -57.5 {y + 2.5:g} {{name={p} dir=in}}\n")
        out.append(f"L 4 -60 {y:g} -40 {y:g} {{}}\nT {{{p}}} -35 {y - 5:g} 0 0 0.15 0.15 {{}}\n")
    out.append(f"B 5 57.5 -2.5 62.5 2.5 {{name={t.output} dir=out}}\n")
    out.append(f"L 4 40 0 60 0 {{}}\nT {{{t.output}}} 35 -5 0 1 0.15 0.15 {{}}\n")
    top, bot = -h / 2 - 20, h / 2 + 20
    out.append(f"B 5 -2.5 {top - 2.5:g} 2.5 {top + 2.5:g} {{name=VDD dir=inout}}\n")
    out.append(f"L 4 0 {top:g} 0 {-h / 2:g} {{}}\nT {{VDD}} 5 {-h / 2 + 2:g} 0 0 0.15 0.15 {{}}\n")
    out.append(f"B 5 -2.5 {bot - 2.5:g} 2.5 {bot + 2.5:g} {{name=VSS dir=inout}}\n")
    out.append(f"L 4 0 {h / 2:g} 0 {bot:g} {{}}\nT {{VSS}} 5 {h / 2 - 12:g} 0 0 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -38 {-h / 2 - 14:g} 0 0 0.15 0.15 {{}}\nT {{@name}} 42 {-h / 2 - 14:g} 0 0 0.15 0.15 {{}}\n")
    return "".join(out)


def cell_name_of(topo: str, drive: int) -> str:
    return cell_name(topo, drive)


def all_cells() -> list[tuple[str, int]]:
    return [(t, d) for t in COMB for d in DRIVES] + [("dff", 1)]


def write_cell(topo: str, wn: float, wp: float, mult: int, folder: Path, name: str | None = None,
               out: tuple[float, float] | None = None) -> Path:
    """Write <name>.sch and <name>.sym into folder; returns the .sch path."""
    name = name or cell_name(topo, mult)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sch").write_text(sch_text(topo, wn, wp, mult, out))
    (folder / f"{name}.sym").write_text(sym_text(topo, mult))
    return folder / f"{name}.sch"


def write_all(sizing: dict | None = None, folder: Path = SCH_DIR) -> list[Path]:
    from .sizing import load
    sz = sizing or load()
    out = []
    for topo, drive in all_cells():
        c = sz["cells"][f"{topo}_x{drive}"]
        grp = (c["wn_out"], c["wp_out"]) if "wn_out" in c else None
        out.append(write_cell(topo, c["wn"], c["wp"], drive, folder, out=grp))
    return out


def netlist(sch: Path, out_dir: Path | None = None, lvs: bool = False) -> Path:
    """Netlist one schematic with xschem as a .subckt (top_subckt); returns the SPICE path.
    ERC errors (exit 10) or a missing netlist raise SimError."""
    sch = Path(sch).resolve()
    out_dir = Path(out_dir or BUILD / "cells" / "netlist" / ("lvs" if lvs else "sim"))
    out_dir.mkdir(parents=True, exist_ok=True)
    name = sch.stem
    out = out_dir / f"{name}.spice"
    if out.exists():
        out.unlink()
    tcl = "set top_subckt 1; set spiceprefix 1" + ("; set lvs_netlist 1" if lvs else "")
    proc = xschem.run(sch, out_dir, out.name, out_dir / f"{name}.log", tcl, cwd=sch.parent)
    if proc.returncode != 0 or not out.exists():
        raise SimError(f"{sch}: xschem netlisting failed (exit {proc.returncode}): "
                       f"{(proc.stderr or proc.stdout).strip()[:300]}")
    text = out.read_text()
    # without lvs_netlist xschem comments out the top .subckt/.ends lines ('**.subckt'): enable them
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.MULTILINE)
    out.write_text(text)
    if f".subckt {name}" not in text:
        raise SimError(f"{out}: xschem wrote no '.subckt {name}'")
    return out


def subckt_of(spice: Path) -> str:
    """The .subckt ... .ends block of an xschem netlist (for .include into benches)."""
    text = Path(spice).read_text()
    m = re.search(r"^\.subckt.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise SimError(f"{spice}: no .subckt block")
    return m.group(0)


def netlist_all(lvs: bool = False, folder: Path = SCH_DIR, out_dir: Path | None = None) -> dict[str, Path]:
    return {p.stem: netlist(p, out_dir, lvs) for p in sorted(folder.glob("*.sch"))}


def main(argv=None) -> int:
    paths = write_all()
    for p in paths:
        print(f"wrote {p.relative_to(HERE.parent.parent)} (+ .sym)")
    nets = netlist_all()
    print(f"netlisted {len(nets)} cells with xschem into {next(iter(nets.values())).parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
