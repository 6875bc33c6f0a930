"""LVS: Magic extraction (ext2spice lvs) compared by netgen with the kit's setup file.

netgen's exit status says nothing about the result; the verdict comes from its report:
pass only on "Circuits match uniquely" with no property errors and no pin-matching failure.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .tools import LOAD_TOP, magic, pdk_root, run

EXTRACT = """
""" + LOAD_TOP + """extract path {work}
extract all
ext2spice lvs
ext2spice -o {out}
"""


@dataclass
class LvsResult:
    match: bool                 # "Circuits match uniquely" in the final result
    property_errors: int
    pin_errors: int
    notes: list[str] = field(default_factory=list)
    report: Path | None = None
    extracted: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.match and self.property_errors == 0 and self.pin_errors == 0

    def summary(self) -> dict:
        return {"clean": self.clean, "match": self.match, "property_errors": self.property_errors,
                "pin_errors": self.pin_errors, "notes": self.notes,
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
    # each differing property of a matched device is one line " w circuit1: 0.42   circuit2: 0.5"
    prop = len(re.findall(r"^\s*\S+\s+circuit1:\s*\S+\s+circuit2:", text, re.M))
    if prop == 0 and re.search(r"Property errors were found|with property errors", text):
        prop = 1
    pins = text.count("(no matching pin)") + len(re.findall(r"failed pin matching", text))
    if pins == 0 and re.search(r"with port errors", text):
        pins = 1
    if pins:
        notes.append(f"{pins} pin mismatch(es)")
    if prop:
        notes.append(f"{prop} property error(s)")
    return match, prop, pins, notes


def netgen_compare(ext: Path, ext_top: str, ref: Path, ref_top: str, work: Path) -> LvsResult:
    rpt = work / f"{ext_top}.lvs.txt"
    if rpt.exists():
        rpt.unlink()
    setup = pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"
    t0 = time.time()
    run(["netgen", "-batch", "lvs", f"{ext} {ext_top}", f"{ref} {ref_top}", str(setup), str(rpt)],
        work, work / "netgen.log")
    dt = time.time() - t0
    if not rpt.exists():
        return LvsResult(False, 0, 0, ["netgen wrote no report"], None, ext, dt)
    text = rpt.read_text()
    match, prop, pins, notes = parse_report(text)
    return LvsResult(match, prop, pins, notes, rpt, ext, dt)


def lvs(gds: Path, top: str, ref: Path, ref_top: str, work: Path) -> LvsResult:
    from .. import budget
    budget.add("layouts LVS-checked", 1)
    t0 = time.time()
    ext = extract(gds, top, work)
    res = netgen_compare(ext, top, ref, ref_top, work)
    res.seconds = time.time() - t0
    return res
