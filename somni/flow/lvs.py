"""LVS: Magic extraction (ext2spice lvs) compared by netgen with the kit's setup file.

netgen's exit status says nothing about the result; the verdict comes from its report:
pass only on "Circuits match uniquely" with no property errors and no pin-matching failure.

netgen pairs a top cell's pins by name, so on its own it passes a reference whose top .subckt line
lists two ports swapped.  The right port order is the block's interface: the pin order of its xschem
symbol (``<top>.sym`` under blocks/), the order a parent instantiates the block by.  Where the top has
a symbol, LVS also
  * fails a reference whose top .subckt ports are not the interface, in the interface's order, and
  * compares the two circuits inside a one-instance parent that connects the block by position in
    the interface order (the extracted top, whose port order Magic sets, is joined by port name), so
    that netgen's own verdict fails a swap too.
A missing file, a reference without the top subckt or a garbled .subckt line is a failure.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BLOCKS
from .tools import LOAD_TOP, magic, pdk_root, run

EXTRACT = """
""" + LOAD_TOP + """extract path {work}
extract all
ext2spice lvs
ext2spice -o {out}
"""

# a port name as xschem and Magic write them (bus brackets, hierarchy separators allowed)
PORT_NAME = re.compile(r"[\w.\[\]<>:$#/|!-]+")


@dataclass
class LvsResult:
    match: bool                 # "Circuits match uniquely" in the final result
    property_errors: int
    pin_errors: int
    notes: list[str] = field(default_factory=list)
    report: Path | None = None
    extracted: Path | None = None
    seconds: float = 0.0
    interface: str | None = None                            # symbol giving the port order (None: no symbol)
    port_problems: list[str] = field(default_factory=list)  # reference / layout ports against the interface

    @property
    def clean(self) -> bool:
        return (self.match and self.property_errors == 0 and self.pin_errors == 0
                and not self.port_problems)

    @property
    def port_order(self) -> str:
        """'ok', 'wrong' or 'unchecked' (the top has no symbol)."""
        if self.port_problems:
            return "wrong"
        return "unchecked" if self.interface is None else "ok"

    def summary(self) -> dict:
        return {"clean": self.clean, "match": self.match, "property_errors": self.property_errors,
                "pin_errors": self.pin_errors, "port_order": self.port_order, "interface": self.interface,
                "port_problems": self.port_problems, "notes": self.notes,
                "report": str(self.report) if self.report else None,
                "seconds": round(self.seconds, 2)}


def extract(gds: Path, top: str, work: Path) -> Path:
    """Magic LVS extraction of ``top``; returns the SPICE path.  Raises if nothing was read."""
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}.ext.spice"
    if out.exists():
        out.unlink()
    log = magic(EXTRACT.format(gds=gds, top=top, work=work, out=out), work, "extract")
    m = re.search(r"SOMNI_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log)
    if not m or "SOMNI_NOCELL" in log or int(m.group(3)) <= int(m.group(1)) or not out.exists():
        raise RuntimeError(f"magic could not load/extract {top} from {gds}")
    return out


# ----------------------------------------------------------------------------- ports and interface
def subckt_ports(path: Path, name: str) -> list[str]:
    """Ports of ``.subckt name`` in a SPICE file (continuation lines joined, parameters dropped).
    Raises ValueError (one line naming the file and the subckt) when the file cannot be read, the
    subckt is absent or defined twice, or its .subckt line is garbled."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ValueError(f"{path}: cannot read ({e.strerror or e})") from None
    heads = [t for t in (ln.split() for ln in re.sub(r"\n[ \t]*\+", " ", text).splitlines())
             if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == name.lower()]
    if len(heads) != 1:
        raise ValueError(f"{path}: .subckt {name} " + ("not found" if not heads else f"defined {len(heads)} times"))
    ports = []
    for tok in heads[0][2:]:
        if "=" in tok or tok.lower() == "params:":
            break
        if not PORT_NAME.fullmatch(tok):
            raise ValueError(f"{path}: .subckt {name}: garbled port {tok!r}")
        ports.append(tok)
    if not ports:
        raise ValueError(f"{path}: .subckt {name}: no ports")
    dup = sorted({p for p in ports if [q.lower() for q in ports].count(p.lower()) > 1})
    if dup:
        raise ValueError(f"{path}: .subckt {name}: port(s) {' '.join(dup)} listed twice")
    return ports


def symbol_pins(sym: Path) -> list[str]:
    """Pin names of an xschem symbol in file order (pin boxes on layer 5): the order xschem lists an
    instance's nets in, and the order of the .subckt line it writes for the schematic."""
    try:
        text = Path(sym).read_text()
    except OSError as e:
        raise ValueError(f"{sym}: cannot read ({e.strerror or e})") from None
    pins = []
    for attrs in re.findall(r"^B 5 (?:\S+ ){4}\{([^}]*)\}", text, re.M):
        m = re.search(r"(?:^|\s)name=(\S+)", attrs)
        if not m:
            raise ValueError(f"{sym}: pin box without name= ({attrs.strip()!r})")
        pins.append(m.group(1))
    if not pins:
        raise ValueError(f"{sym}: no pins (no 'B 5' box)")
    return pins


def find_interface(top: str) -> tuple[list[str], Path] | None:
    """(pins, symbol) of the block interface named ``top``: blocks/*/<top>.sym or blocks/*/xschem/<top>.sym.
    None when no symbol has that name; ValueError when more than one has."""
    syms = sorted(set(BLOCKS.glob(f"*/{top}.sym")) | set(BLOCKS.glob(f"*/xschem/{top}.sym")))
    if len(syms) > 1:
        raise ValueError(f"{top}: more than one symbol: {' '.join(str(s) for s in syms)}")
    return (symbol_pins(syms[0]), syms[0]) if syms else None


def order_problem(ports: list[str], pins: list[str], what: str) -> str:
    """'' when ports are pins in the same order (names compared without case), else one line."""
    a, b = [p.lower() for p in ports], [p.lower() for p in pins]
    if a == b:
        return ""
    if sorted(a) != sorted(b):
        extra = [p for p in ports if p.lower() not in b]
        lack = [p for p in pins if p.lower() not in a]
        return f"{what}: ports not the interface's (extra: {' '.join(extra) or '-'}; missing: {' '.join(lack) or '-'})"
    k = next(i for i, (x, y) in enumerate(zip(a, b)) if x != y)
    return (f"{what}: port order {' '.join(ports)} is not the interface's {' '.join(pins)} "
            f"(position {k + 1}: {ports[k]} for {pins[k]})")


def port_problems(ref: Path, ref_top: str, ref_ports: list[str], ext_top: str, ext_ports: list[str],
                  pins: list[str]) -> list[str]:
    """The reference's top ports must be the interface in its order; the extracted top must have every
    interface port (its order is Magic's and is not checked)."""
    out = [order_problem(ref_ports, pins, f"{ref} .subckt {ref_top}")]
    have = {p.lower() for p in ext_ports}
    lack = [p for p in pins if p.lower() not in have]
    if lack:
        out.append(f"extracted {ext_top}: no port(s) {' '.join(lack)} of the interface")
    return [p for p in out if p]


def parent_netlist(netlist: Path, cell: str, parent: str, pins: list[str], conns: list[str]) -> str:
    """SPICE text: ``netlist`` included, and subckt ``parent`` (ports = interface pins) holding one
    instance of ``cell`` whose nets are ``conns``, by position."""
    return (f"* {parent}: one {cell} connected by position in its interface order\n"
            f".include {Path(netlist).resolve()}\n"
            f".subckt {parent} {' '.join(pins)}\nX0 {' '.join(conns)} {cell}\n.ends\n")


def write_parents(ext: Path, ext_top: str, ext_ports: list[str], ref: Path, ref_top: str,
                  pins: list[str], work: Path) -> tuple[Path, Path, str]:
    """The extracted and reference tops each wrapped in a parent: the reference's instance connects
    the interface nets by position to its .subckt line as written; the extracted instance connects
    each of its ports (Magic's order) to the interface net of the same name."""
    parent = f"{ref_top}_in_parent"
    by_name = {p.lower(): p for p in pins}
    e = work / f"{ext_top}.ext.parent.spice"
    e.write_text(parent_netlist(ext, ext_top, parent, pins, [by_name.get(p.lower(), p) for p in ext_ports]))
    r = work / f"{ref_top}.ref.parent.spice"
    r.write_text(parent_netlist(ref, ref_top, parent, pins, pins))
    return e, r, parent


# ----------------------------------------------------------------------------- netgen
def parse_report(text: str) -> tuple[bool, int, int, list[str]]:
    """(match, property_errors, pin_errors, notes) from a netgen LVS report."""
    finals = re.findall(r"Final result:\s*(.*)", text)
    final = finals[-1].strip() if finals else ""
    match = final.startswith("Circuits match uniquely")
    notes = []
    if not finals:
        notes.append("no final result in report")
    elif not match:
        notes.append("final result: " + final)
        if "Netlists do not match" in text and not final.startswith("Netlists do not match"):
            notes.append("netlists do not match")
    # each differing property of a matched device is one line " w circuit1: 0.42   circuit2: 0.5"
    prop = len(re.findall(r"^\s*\S+\s+circuit1:\s*\S+\s+circuit2:", text, re.M))
    if prop == 0 and re.search(r"Property errors were found|with property errors", text):
        prop = 1
    # a pin-table row "VSS   |VDD **Mismatch**" (a swapped port); not the device / net count rows
    swapped = re.findall(r"^[^\s|(]+\s*\|[^\s|(]+ \*\*Mismatch\*\*\s*$", text, re.M)
    pins = (text.count("(no matching pin)") + len(swapped)
            + len(re.findall(r"failed pin matching", text)))
    if pins == 0 and re.search(r"with port errors", text):
        pins = 1
    if pins:
        notes.append(f"{pins} pin mismatch(es)")
    if prop:
        notes.append(f"{prop} property error(s)")
    return match, prop, pins, notes


def run_netgen(circuit1: str, circuit2: str, work: Path, name: str) -> LvsResult:
    """netgen lvs of two "file cell" arguments with the kit setup; the verdict from its report."""
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / f"{name}.lvs.txt"
    if rpt.exists():
        rpt.unlink()
    setup = pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"
    t0 = time.time()
    run(["netgen", "-batch", "lvs", circuit1, circuit2, str(setup), str(rpt)], work, work / "netgen.log")
    dt = time.time() - t0
    if not rpt.exists():
        return LvsResult(False, 0, 0, ["netgen wrote no report"], None, None, dt)
    match, prop, pins, notes = parse_report(rpt.read_text())
    return LvsResult(match, prop, pins, notes, rpt, None, dt)


def compare_in_parent(ext: Path, ext_top: str, ref: Path, ref_top: str, pins: list[str],
                      work: Path) -> LvsResult:
    """netgen on the two tops wrapped in parents that connect them by position in the interface order
    ``pins`` (write_parents).  netgen's verdict only: the port lists are checked by netgen_compare."""
    work.mkdir(parents=True, exist_ok=True)
    e, r, parent = write_parents(ext, ext_top, subckt_ports(ext, ext_top), ref, ref_top, pins, work)
    res = run_netgen(f"{e} {parent}", f"{r} {parent}", work, ext_top)
    res.extracted = ext
    return res


def netgen_compare(ext: Path, ext_top: str, ref: Path, ref_top: str, work: Path,
                   interface: tuple[list[str], Path | str] | None = None) -> LvsResult:
    """LVS verdict of an extracted netlist against a reference.  ``interface`` (pins, source) is the
    block's port order; by default the symbol named ``ref_top`` under blocks/ (find_interface).  With an
    interface: the reference's ports must be it, in order, and netgen compares the tops inside parents
    that connect them by position (compare_in_parent).  Without one (no symbol): netgen on the tops
    as they are, the port order reported as unchecked."""
    t0 = time.time()
    try:
        ref_ports = subckt_ports(ref, ref_top)
        ext_ports = subckt_ports(ext, ext_top)
        iface = interface if interface is not None else find_interface(ref_top)
    except ValueError as e:
        return LvsResult(False, 0, 0, [str(e)], None, ext, time.time() - t0)
    if iface is None:
        res = run_netgen(f"{ext} {ext_top}", f"{ref} {ref_top}", work, ext_top)
        res.notes.append(f"port order unchecked: no symbol {ref_top}.sym under {BLOCKS}")
    else:
        pins, source = list(iface[0]), str(iface[1])
        problems = port_problems(ref, ref_top, ref_ports, ext_top, ext_ports, pins)
        if len(ref_ports) == len(pins):
            res = compare_in_parent(ext, ext_top, ref, ref_top, pins, work)
        else:           # no positional parent for a port list of another length
            res = LvsResult(False, 0, 0, [], None, ext)
        res.interface, res.port_problems = source, problems
        res.notes = problems + res.notes
    res.extracted, res.seconds = ext, time.time() - t0
    return res


def lvs(gds: Path, top: str, ref: Path, ref_top: str, work: Path,
        interface: tuple[list[str], Path | str] | None = None) -> LvsResult:
    from .. import budget
    budget.add("layouts LVS-checked", 1)
    t0 = time.time()
    ext = extract(gds, top, work)
    res = netgen_compare(ext, top, ref, ref_top, work, interface)
    res.seconds = time.time() - t0
    return res
