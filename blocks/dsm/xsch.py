"""Minimal xschem writer: schematics whose connections are net labels on every pin.

Each instance is placed on a grid and gets a ``lab_pin`` on each of its pins (pin
centres read from the symbol's ``B 5`` boxes), so connectivity is by name and no wire
geometry is needed.  Ports are ipin/opin/iopin.  Symbols of our own subcircuits are
written by :func:`symbol` (pin order = netlist order).  Netlisting: :func:`netlist`.
"""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path

from somni import ROOT, xschem
from somni.corners import pdk_root
from somni.errors import SomniError, require_tool

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
def _sym_dirs(extra=()) -> list[Path]:
    pdk = pdk_root() / "sky130A/libs.tech/xschem"
    xs = require_tool("xschem")
    share = Path(xs).resolve().parent.parent / "share/xschem/xschem_library"
    return [*map(Path, extra), ROOT / "blocks", pdk, share / "devices", share]


def find_sym(ref: str, extra=()) -> Path:
    for d in _sym_dirs(extra):
        p = d / ref
        if p.exists():
            return p
    raise SomniError(f"xschem symbol '{ref}' not found (searched blocks/, the kit's xschem library, xschem devices)")


def sym_pins(path: Path) -> list[tuple[str, float, float]]:
    """(name, x, y) of each pin box of a symbol, in file order."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            name = re.search(r"name=(\S+)", m.group(5)).group(1)
            out.append((name, (x1 + x2) / 2, (y1 + y2) / 2))
    return out


def _attrs(d: dict) -> str:
    parts = []
    for k, v in d.items():
        v = str(v)
        parts.append(f'{k}="{v}"' if (" " in v or "\n" in v) else f"{k}={v}")
    return "\n".join(parts)


class Sch:
    """A schematic under construction.  ``sym_extra``: more symbol search dirs (stand-ins)."""

    def __init__(self, title: str, sym_extra=()):
        self.title = title
        self.lines: list[str] = []
        self.x = 0
        self.y = 0
        self.col = 0
        self.sym_extra = tuple(sym_extra)
        self.names: set[str] = set()

    def _slot(self):
        x, y = self.x, self.y
        self.col += 1
        if self.col % 10 == 0:
            self.x, self.y = 0, self.y + 260
        else:
            self.x += 260
        return x, y

    def inst(self, ref: str, attrs: dict, pins: dict[str, str], text: str = "") -> None:
        """Place symbol ``ref`` with attributes; ``pins`` maps every pin name to a net."""
        name = attrs["name"]
        if name in self.names:
            raise SomniError(f"{self.title}: duplicate instance name {name}")
        self.names.add(name)
        sp = sym_pins(find_sym(ref, self.sym_extra))
        missing = {p for p, _, _ in sp} - set(pins)
        extra = set(pins) - {p for p, _, _ in sp}
        if missing or extra:
            raise SomniError(f"{self.title}: {name} ({ref}) pins missing {sorted(missing)} / unknown {sorted(extra)}")
        x, y = self._slot()
        self.lines.append(f"C {{{ref}}} {x} {y} 0 0 {{{_attrs(attrs)}}}")
        for i, (p, px, py) in enumerate(sp):
            self.lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 "
                              f"{{name=l{len(self.lines)} sig_type=std_logic lab={pins[p]}}}")

    def port(self, net: str, kind: str = "ipin") -> None:
        x, y = self._slot()
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(self.lines)} lab={net}}}")

    def text(self) -> str:
        return HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + \
            f"T {{{self.title}}} 0 -120 0 0 0.6 0.6 {{}}\n" + "\n".join(self.lines) + "\n"

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path


def symbol(path: Path, pins: list[tuple[str, str]], label: str) -> Path:
    """Write a box symbol of a subcircuit; pins = [(name, dir)] with dir in in/out/inout."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(symbol_text(pins, label))
    return path


def symbol_text(pins: list[tuple[str, str]], label: str) -> str:
    n = len(pins)
    h = 20 * max(n, 2)
    lines = [HEADER.rstrip(), "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}", f"B 4 -60 -10 60 {h} {{}}", f"T {{{label}}} -50 -30 0 0 0.25 0.25 {{}}",
             "T {@name} -50 -50 0 0 0.2 0.2 {}"]
    for i, (p, d) in enumerate(pins):
        y = 20 * i
        x = -80 if d == "in" else 80
        lines.append(f"L 4 {x} {y} {-60 if x < 0 else 60} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        lines.append(f"T {{{p}}} {x + (5 if x < 0 else -5)} {y - 8} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def netlist(sch: Path, out: Path, lib_dirs=(), lvs: bool = False, top_subckt: bool = False) -> Path:
    """Netlist ``sch`` with xschem into ``out`` (raises on a missing file, not on ERC warnings)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    tcl = "".join(f"append XSCHEM_LIBRARY_PATH :{Path(d).resolve()}; " for d in (*lib_dirs, ROOT / "blocks"))
    if lvs:
        tcl += "set lvs_netlist 1; "
    if top_subckt:
        tcl += "set top_is_subckt 1; "
    tmp = out.with_name(f".{out.stem}.{os.getpid()}.{threading.get_ident()}.spice")   # atomic: runs share build/
    p = xschem.run(sch, out.parent, tmp.name, tmp.with_suffix(".log"), tcl)
    if not tmp.exists() or p.returncode not in (0, 10):
        raise SomniError(f"xschem netlisting of {sch} failed (exit {p.returncode}): {p.stderr[-400:]}")
    os.replace(tmp, out)
    os.replace(tmp.with_suffix(".log"), out.with_suffix(".log"))
    return out
