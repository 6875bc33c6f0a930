"""DRC on three decks: the kit's KLayout deck sky130A_mr.drc (feol/beol/offgrid/floating_met on),
the kit's other KLayout deck sky130A.lydrc with its FEOL group on (a copy made at run time under the
work folder: the kit ships it with ``FEOL = false``), and Magic ``drc(full)``.  Each alone misses real
violations (``_mr`` has no poly.4-12, licon, difftap.4-11 or lvtn rules; Magic applies poly.7 to
nfet/pfet but not to the lvt devices).  A layout passes only with zero results on all three; a run
that loaded no rules or no layout is a failure, not a pass."""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .tools import LOAD_TOP, magic, pdk_root, run

MIN_KLAYOUT_CATEGORIES = 50   # the _mr deck with all groups on defines ~240 rule categories
# one category from each rule group that must be on: feol, beol, offgrid, floating_met
REQUIRED_CATEGORIES = ("poly.1a", "m1.1", "poly_OFFGRID", "m1.x")
# the lydrc deck: a front-end rule only its FEOL group has, a back-end rule, an off-grid rule
LYDRC_REQUIRED = ("poly.7", "m1.1", "poly_OFFGRID")
LYDRC_FEOL_OFF = re.compile(r"^FEOL\s*=\s*false\b", re.M)
LYDRC_THREADS = re.compile(r"^threads\(\d+\)", re.M)
LYDRC_SOURCE = re.compile(r"^(\s*)source\(\$input\)", re.M)


@dataclass
class DeckResult:
    deck: str
    count: int                    # total violations (-1 if the run was invalid)
    by_rule: dict[str, int] = field(default_factory=dict)
    valid: bool = True            # rules loaded and layout read
    note: str = ""
    seconds: float = 0.0
    markers: list = field(default_factory=list)   # (rule, x_um, y_um) of first points
    by_cell: dict[str, int] = field(default_factory=dict)   # KLayout decks: violations per cell

    @property
    def clean(self) -> bool:
        return self.valid and self.count == 0


@dataclass
class DrcResult:
    klayout: DeckResult           # sky130A_mr.drc, every group
    lydrc: DeckResult             # sky130A.lydrc, FEOL on
    magic: DeckResult             # Magic drc(full)

    @property
    def decks(self) -> tuple[DeckResult, ...]:
        return (self.klayout, self.lydrc, self.magic)

    @property
    def clean(self) -> bool:
        return all(d.clean for d in self.decks)

    def summary(self) -> dict:
        return {"clean": self.clean,
                **{d.deck: {"count": d.count, "valid": d.valid, "by_rule": d.by_rule,
                            "note": d.note, "seconds": round(d.seconds, 2)}
                   for d in self.decks}}

    def line(self) -> str:
        """One verdict fragment: each deck's count (or why its run is invalid)."""
        return " ".join(f"{d.deck}={d.count}" + ("" if d.valid else f" (invalid: {d.note})") for d in self.decks)


def _read_lyrdb(rpt: Path, top: str, deck: str, required: tuple[str, ...], dt: float) -> DeckResult:
    """A KLayout report database as a DeckResult; invalid if the rule groups or the top cell are missing."""
    if not rpt.exists():
        return DeckResult(deck, -1, valid=False, note="no report written", seconds=dt)
    root = ET.parse(rpt).getroot()
    cats = [c.findtext("name") for c in root.iter("category")]
    by: dict[str, int] = {}
    cells: dict[str, int] = {}
    markers = []
    for it in root.iter("item"):
        cat = (it.findtext("category") or "?").strip("'")
        by[cat] = by.get(cat, 0) + 1
        cell = (it.findtext("cell") or "?").strip("'")
        cells[cell] = cells.get(cell, 0) + 1
        v = it.find("values")
        txt = v[0].text if v is not None and len(v) else ""
        m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", txt or "")
        if m and len(markers) < 200:
            markers.append((cat, float(m.group(1)), float(m.group(2))))
    cell_ok = any((c.findtext("name") or "") == top for c in root.iter("cell")) or \
        (root.findtext("top-cell") or "") == top
    res = DeckResult(deck, sum(by.values()), by, seconds=dt, markers=markers, by_cell=cells)
    if len(cats) < MIN_KLAYOUT_CATEGORIES:
        res.valid, res.note = False, f"only {len(cats)} rule categories in report: rule groups not loaded"
    elif any(c not in cats for c in required):
        res.valid, res.note = False, "rule group missing: " + ",".join(c for c in required if c not in cats)
    elif not cell_ok:
        res.valid, res.note = False, f"top cell {top} not in report"
    return res


def klayout_drc(gds: Path, top: str, work: Path, threads: int = 2) -> DeckResult:
    work.mkdir(parents=True, exist_ok=True)
    deck = pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"
    rpt = work / "klayout_drc.lyrdb"
    if rpt.exists():
        rpt.unlink()
    t0 = time.time()
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={rpt}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
         "-rd", "floating_met=1", "-rd", f"thr={threads}"], work, work / "klayout_drc.log")
    return _read_lyrdb(rpt, top, "klayout", REQUIRED_CATEGORIES, time.time() - t0)


def lydrc_deck(work: Path, threads: int = 2, src: Path | None = None) -> Path:
    """A copy of the kit's sky130A.lydrc with its FEOL group on, ``threads`` threads, and its layout
    read from the top cell given as ``-rd top_cell=`` (the kit's deck takes the layout's only top cell
    and stops on a file with several), in ``work``.  The kit file is never changed; a deck without
    exactly one ``FEOL = false`` line or one ``source($input)`` line is an error."""
    src = src or pdk_root() / "libs.tech/klayout/drc/sky130A.lydrc"
    text = src.read_text()
    text, n = LYDRC_FEOL_OFF.subn("FEOL    = true", text)
    if n != 1:
        raise RuntimeError(f"{src}: expected one 'FEOL = false' line to switch on, found {n}")
    text, n = LYDRC_SOURCE.subn(r"\1source($input, $top_cell)", text)
    if n != 1:
        raise RuntimeError(f"{src}: expected one 'source($input)' line, found {n}")
    text = LYDRC_THREADS.sub(f"threads({threads})", text)
    work.mkdir(parents=True, exist_ok=True)
    out = work / "sky130A_feol.lydrc"
    out.write_text(text)
    return out


def lydrc_drc(gds: Path, top: str, work: Path, threads: int = 2) -> DeckResult:
    """sky130A.lydrc with FEOL on, on cell ``top`` of ``gds``; a report without that cell is an invalid run."""
    deck = lydrc_deck(work, threads)
    rpt = work / "lydrc_feol.lyrdb"
    if rpt.exists():
        rpt.unlink()
    t0 = time.time()
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={rpt}"],
        work, work / "lydrc_feol.log")
    return _read_lyrdb(rpt, top, "lydrc_feol", LYDRC_REQUIRED, time.time() - t0)


MAGIC_DRC = """
drc off
""" + LOAD_TOP + """drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set n [drc list count total]
puts "SOMNI_COUNT $n"
foreach {{msg boxes}} [drc listall why] {{
    set b [lindex $boxes 0]
    puts "SOMNI_WHY [llength $boxes] $b $msg"
}}
"""


def magic_drc(gds: Path, top: str, work: Path) -> DeckResult:
    t0 = time.time()
    out = magic(MAGIC_DRC.format(gds=gds, top=top), work, "magic_drc")
    dt = time.time() - t0
    m = re.search(r"SOMNI_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out)
    if not m or "SOMNI_NOCELL" in out:
        return DeckResult("magic", -1, valid=False, note="cell not loaded", seconds=dt)
    x0, y0, x1, y1 = map(int, m.groups())
    if x1 <= x0 or y1 <= y0:
        return DeckResult("magic", -1, valid=False, note=f"cell {top} empty/not loaded", seconds=dt)
    mc = re.search(r"SOMNI_COUNT\s*(\S*)", out)
    if not mc:
        return DeckResult("magic", -1, valid=False, note="no DRC count", seconds=dt)
    by: dict[str, int] = {}
    markers = []
    for line in out.splitlines():
        w = re.match(r"SOMNI_WHY (\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)", line)
        if w:
            n, bx0, by0 = int(w.group(1)), int(w.group(2)), int(w.group(3))
            msg = w.group(6).strip()
            by[msg] = by.get(msg, 0) + n
            # magic internal units with the kit rc: 5 nm ("coordinates in 5 nm units")
            markers.append((msg, bx0 * 0.005, by0 * 0.005))
    cnt = sum(by.values())
    return DeckResult("magic", cnt, by, seconds=dt, markers=markers)


def drc(gds: Path, top: str, work: Path, threads: int = 2) -> DrcResult:
    from .. import budget
    budget.add("layouts DRC-checked", 1)
    return DrcResult(klayout_drc(gds, top, work, threads), lydrc_drc(gds, top, work, threads),
                     magic_drc(gds, top, work))
