"""Each MiM capacitor counted once in a C extraction.

Magic extracts a cap_mim_m3_1 device from capm over met3 and, on top of it, a parasitic capacitor
between the two plates: its overlap and fringe rules for met4 over met3 see the top plate's met4
above the bottom plate's met3 and ignore the capm plate between them, which carries the top
plate's potential and shields the two (the device model already holds the plate-to-plate
capacitance).  Measured on the modulator's Ci1 array before this correction: 229.05 fF between
vx1 and x1 beside 25 devices of 47.9 um2 (2.39 pF): +9.6 %.

The duplicate of one unit is measured, not modelled: Magic's C extraction of a lone
``primitives.mim(w, l)`` (the same top-plate ladder ``mim_array`` draws) gives the capacitance
between its plates that Magic adds beside its one device.  :func:`remove_duplicates` subtracts
that figure, per device, from the extracted capacitor between the device's two nets.  What stays
between the plates of an array is real wiring coupling (the array's met4 tracks and stubs over the
bottom plate between the units).
"""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

from .. import BUILD
from ..sim import spice_number

CACHE = BUILD / "flow" / "mim_duplicate.json"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def _geometry_key() -> str:
    """The unit geometry comes from the primitive generator: a change of it re-measures."""
    src = (Path(__file__).resolve().parents[1] / "layout" / "primitives.py").read_bytes()
    return hashlib.sha1(src).hexdigest()[:12]


def unit_duplicate(w: float, l: float, work: Path | None = None) -> float:
    """Magic's plate-to-plate capacitance (F) beside the device of a lone w x l um MiM unit."""
    key = f"{_geometry_key()} {w:g} {l:g}"
    db = json.loads(CACHE.read_text()) if CACHE.exists() else {}
    if key in db:
        return db[key]
    import klayout.db as kdb
    from ..layout.primitives import mim
    from .pex import pex
    work = work or BUILD / "flow" / "mim_unit" / f"w{w:g}_l{l:g}"
    work.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    p = mim(ly, w, l, name="mimunit")
    gds = work / "mimunit.gds"
    ly.write(str(gds))
    ref = work / "mimunit.ref.spice"
    ref.write_text(p.spice)
    res = pex(gds, p.name, ref, p.name, work, "c", once=False)
    caps = parse_caps(res.netlist.read_text())
    c = sum(v for (a, b), v in caps.items() if {a, b} == {"TOP", "BOT"})
    if c <= 0:
        raise RuntimeError(f"{res.netlist}: no capacitance between TOP and BOT of a lone {w} x {l} um MiM")
    db = json.loads(CACHE.read_text()) if CACHE.exists() else {}
    db[key] = c
    CACHE.parent.mkdir(parents=True, exist_ok=True)
    CACHE.write_text(json.dumps(db, indent=1))
    return c


def parse_caps(text: str) -> dict[tuple[str, str], float]:
    """Two-terminal capacitors of a netlist, summed per unordered net pair (F)."""
    out: dict[tuple[str, str], float] = {}
    for ln in text.splitlines():
        t = ln.split()
        if len(t) == 4 and t[0][0] in "Cc":
            k = tuple(sorted(t[1:3]))
            out[k] = out.get(k, 0.0) + spice_number(t[3])
    return out


def mim_devices(text: str) -> list[tuple[str, str, float, float, int]]:
    """(net a, net b, w, l, m) of every cap_mim_m3_1 instance with two different nets."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx" and MIM_MODEL in t:
            i = t.index(MIM_MODEL)
            a, b = t[1], t[2]
            kv = dict(x.lower().split("=", 1) for x in t[i + 1:] if "=" in x)
            m = int(float(kv.get("m", 1))) * int(float(kv.get("mult", 1)))
            if a != b and i == 3:
                out.append((a, b, float(kv["w"]), float(kv["l"]), m))
    return out


def remove_duplicates(text: str, dup=unit_duplicate) -> tuple[str, dict]:
    """The netlist with each MiM device's duplicate (``dup(w, l)`` per unit) taken off the extracted
    capacitor between its nets; returns (text, {net pair: (extracted F, removed F)}).  A pair whose
    extracted capacitance is smaller than its duplicates is an error (the extraction is not the one
    the unit figure was measured on)."""
    need: dict[tuple[str, str], float] = {}
    for a, b, w, l, m in mim_devices(text):
        k = tuple(sorted((a, b)))
        need[k] = need.get(k, 0.0) + m * dup(w, l)
    have = parse_caps(text)
    report = {}
    for k, d in need.items():
        c = have.get(k, 0.0)
        if c < d * 0.999:
            raise ValueError(f"MiM between {k[0]} and {k[1]}: extracted {c * 1e15:.2f} fF, less than its "
                             f"devices' duplicate {d * 1e15:.2f} fF")
        report[k] = (c, d)
    left = {k: v[1] for k, v in report.items()}
    lines = []
    for ln in text.splitlines():
        t = ln.split()
        if len(t) == 4 and t[0][0] in "Cc":
            k = tuple(sorted(t[1:3]))
            if k in left:
                v = spice_number(t[3])
                cut = min(v, left[k])
                left[k] -= cut
                if v - cut <= 0:
                    continue
                ln = f"{t[0]} {t[1]} {t[2]} {(v - cut) * 1e15:.6g}f"
        lines.append(ln)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), report
