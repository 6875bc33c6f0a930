"""Parasitic extraction with Magic: C-only (ext2spice cthresh 0) and RC (extresist).

The outputs are rewritten into bench-ready subcircuits: the top subckt gets the
reference subckt's name and pin order (so a bench can .include it in place of the
schematic netlist), and Magic's implicit substrate node VSUBS is tied to the global
ground node 0 (the p-substrate is ground on this chip).
"""
from __future__ import annotations

import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .tools import LOAD_TOP, magic

PEX_C = """
""" + LOAD_TOP + """{flatten}extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
{merge}ext2spice -o {out}
"""

# flat=True: the top is flattened in Magic before extraction (one cell: every coupling cap is
# between two real nets, no negative hierarchical corrections) and parallel fingers are merged
# into one device with m (a 195 um integrator device drawn as 8 um fingers is one instance).
FLATTEN = "flatten {top}_flat\nload {top}_flat\nselect top cell\n"
MERGE = "ext2spice merge aggressive\n"

PEX_RC = """
""" + LOAD_TOP + """extract path .
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
"""

SUBSTRATE_NODES = ("VSUBS",)


@dataclass
class PexResult:
    mode: str              # "c" or "rc"
    raw: Path              # Magic's output
    netlist: Path          # bench-ready subckt
    n_caps: int
    n_res: int
    seconds: float

    def summary(self) -> dict:
        return {"mode": self.mode, "netlist": str(self.netlist), "raw": str(self.raw),
                "caps": self.n_caps, "resistors": self.n_res, "seconds": round(self.seconds, 2)}


def _subckt_pins(text: str, name: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)", joined, re.M | re.I)
    if not m:
        raise ValueError(f"subckt {name} not found")
    return [t for t in m.group(1).split() if "=" not in t]


def _body_nets(text: str, top: str) -> set[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    return {t for ln in (m.group(1).splitlines() if m else []) for t in ln.split()[1:] if "=" not in t}


def bench_ready(raw: Path, top: str, ref: Path, ref_top: str, out: Path) -> Path:
    """Rewrite Magic's netlist: top subckt renamed to ref_top, pins in the reference order,
    substrate node tied to 0.  A reference pin that Magic left out of the port list but that
    is a net of the top (a flattened top can lose a port flag) is made a pin."""
    text = raw.read_text()
    text = re.sub(r"\n\+", " ", text)
    ref_pins = _subckt_pins(ref.read_text(), ref_top)
    ext_pins = _subckt_pins(text, top)
    nets = _body_nets(text, top)
    ext_pins += [p for p in ref_pins if p not in ext_pins and p in nets]
    missing = [p for p in ref_pins if p not in ext_pins]
    if missing:
        raise ValueError(f"extracted {top} lacks reference pins {missing}")
    lines = []
    caps: list[list[str]] = []
    in_top = False
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] == top:
            in_top = True
            extra = [p for p in ext_pins if p not in ref_pins]
            ln = f".subckt {ref_top} " + " ".join(ref_pins)
            if extra:
                ln = "* pins not in the reference, kept internal: " + " ".join(extra) + "\n" + ln
        elif t and t[0].lower() == ".ends" and in_top:
            in_top = False
            # Magic writes the parasitic caps in hash order (two extractions of one GDS differ in
            # line order only): sorted and renumbered, the netlist - and the cache key of every
            # record simulated on it - is the same for the same layout
            caps.sort(key=lambda c: (c[1], c[2], c[3]))
            lines += [" ".join([f"C{k}", *c[1:]]) for k, c in enumerate(caps)]
        elif in_top and t:
            t = ["0" if x in SUBSTRATE_NODES else x for x in t]
            if t[0][0] in "Cc" and len(t) == 4:
                caps.append(t)
                continue
            ln = " ".join(t)
        lines.append(ln)
    out.write_text("\n".join(lines) + "\n")
    return out


def pex(gds: Path, top: str, ref: Path, ref_top: str, work: Path, mode: str = "rc", flat: bool = False,
        once: bool = True) -> PexResult:
    """Magic extraction of ``top``.  C mode with ``once``: each MiM counted once (somni.flow.mim:
    Magic's duplicate plate-to-plate capacitor taken off; the removed figures in ``mim_once.json``)."""
    if flat and mode != "c":
        raise ValueError(f"pex {top}: flat extraction is only wired for mode 'c', not '{mode}'")
    from .. import budget
    budget.add("layouts extracted", 1)
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{top}.pex_{mode}.raw.spice"
    if raw.exists():
        raw.unlink()
    t0 = time.time()
    tmpl = PEX_RC if mode == "rc" else PEX_C
    fl = FLATTEN.format(top=top) if flat else ""
    log = magic(tmpl.format(gds=gds, top=top, out=raw.name, flatten=fl, merge=MERGE if flat else ""),
                work, f"pex_{mode}")
    m = re.search(r"SOMNI_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log)
    if not m or "SOMNI_NOCELL" in log or int(m.group(3)) <= int(m.group(1)) or not raw.exists():
        raise RuntimeError(f"magic could not load/extract {top} from {gds}")
    net = bench_ready(raw, f"{top}_flat" if flat else top, ref, ref_top, work / f"{ref_top}.pex_{mode}.spice")
    txt = net.read_text()
    if mode == "c" and once:
        from .mim import remove_duplicates
        txt, rep = remove_duplicates(txt)
        net.write_text(txt)
        (work / "mim_once.json").write_text(json.dumps(
            {f"{a} {b}": {"extracted_fF": c * 1e15, "removed_fF": d * 1e15} for (a, b), (c, d) in rep.items()}, indent=1))
    ncap = len(re.findall(r"^C\S*\s", txt, re.M))
    nres = len(re.findall(r"^R\S*\s", txt, re.M))
    return PexResult(mode, raw, net, ncap, nres, time.time() - t0)
