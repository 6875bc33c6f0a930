"""Common centroid read from the drawn GDS, not from the generator's placement map.

Every cell that draws capm units directly (a ``mim_array``) is read on its own: each capm box is a
unit, each unit belongs to the met4 polygon drawn on it (its top plate, joined to its group's
tracks and bus), and a met4 polygon belongs to the group whose pin text (met4 pin purpose) lies on
it.  Units whose met4 carries no pin (dummies, tied to the bottom plate) are no group.  The spread
is the largest distance between two groups' centroids, in unit pitches (the smallest centre
distance between units in x).

Devices wired in parallel (the reference's replicas) cannot be told apart by their nets: their
generator puts a text "<array>:<group>" on the marker layer (rules.LAYERS["marker"], which Magic
and the DRC decks ignore) at each unit's centre, and :func:`check_markers` reads those.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb

from .rules import LAYERS


def within(s: float) -> bool:
    """A spread (unit pitches) within the centroid_spread row of spec/table.toml."""
    from ..spec import row
    return row("centroid_spread").passes(s)


def _layer(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*LAYERS[name])


def cell_groups(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, list[tuple[float, float]]]:
    """{group: [unit centre (um)]} of the capm units drawn in ``cell`` itself."""
    caps = [s.bbox() for s in cell.shapes(_layer(ly, "capm")).each() if s.is_box() or s.is_polygon()]
    m4 = kdb.Region(cell.shapes(_layer(ly, "met4"))).merged()
    texts = [(s.text.string, kdb.Point(s.text.x, s.text.y))
             for s in cell.shapes(_layer(ly, "met4.pin")).each() if s.is_text()]
    polys = list(m4.each())
    label = {}
    for k, p in enumerate(polys):
        for name, pt in texts:
            if p.inside(pt):
                label[k] = name
    out: dict[str, list[tuple[float, float]]] = {}
    for b in caps:
        inner = kdb.Region(b)
        hit = [k for k, p in enumerate(polys) if not (kdb.Region(p) & inner).is_empty()]
        groups = {label[k] for k in hit if k in label}
        if len(groups) > 1:
            raise ValueError(f"{cell.name}: a unit at {b.center()} touches groups {sorted(groups)}")
        if groups:
            c = b.center()
            out.setdefault(groups.pop(), []).append((c.x * ly.dbu, c.y * ly.dbu))
    return out


def spread(groups: dict[str, list[tuple[float, float]]]) -> tuple[float, float]:
    """(largest centroid distance between two groups in unit pitches, the unit pitch in um)."""
    pts = sorted({p for v in groups.values() for p in v})
    xs = sorted({round(x, 4) for x, _ in pts})
    pitch = min((b - a for a, b in zip(xs, xs[1:])), default=0.0)
    cs = [(sum(x for x, _ in v) / len(v), sum(y for _, y in v) / len(v)) for v in groups.values()]
    d = max((math.dist(a, b) for a in cs for b in cs), default=0.0)
    return (d / pitch if pitch else 0.0), pitch


def check_gds(gds: Path) -> dict[str, dict]:
    """Every cell of the GDS with capm units of two or more groups: its groups' unit counts, the
    spread in unit pitches and whether it is within the centroid_spread row."""
    ly = kdb.Layout()
    ly.read(str(gds))
    out = {}
    for cell in ly.each_cell():
        if cell.shapes(_layer(ly, "capm")).is_empty():
            continue
        groups = cell_groups(ly, cell)
        if len(groups) < 2:
            continue
        s, pitch = spread(groups)
        out[cell.name] = {"units": {g: len(v) for g, v in groups.items()}, "spread": s, "pitch_um": pitch,
                          "ok": within(s)}
    return out


def marker_groups(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, dict[str, list[tuple[float, float]]]]:
    """{array: {group: [unit centre (um)]}} from the marker texts "<array>:<group>" under ``cell``
    (through the hierarchy)."""
    out: dict = {}
    it = cell.begin_shapes_rec(_layer(ly, "marker"))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            arr, sep, grp = sh.text.string.partition(":")
            if not sep:
                raise ValueError(f"{cell.name}: marker text {sh.text.string!r} is not <array>:<group>")
            p = it.trans() * kdb.Point(sh.text.x, sh.text.y)
            out.setdefault(arr, {}).setdefault(grp, []).append((p.x * ly.dbu, p.y * ly.dbu))
        it.next()
    return out


def check_markers(gds: Path, top: str) -> dict[str, dict]:
    """Per marked array of ``top``: its groups' unit counts, the spread in unit pitches and whether
    it is within the centroid_spread row."""
    ly = kdb.Layout()
    ly.read(str(gds))
    out = {}
    for arr, groups in marker_groups(ly, ly.cell(top)).items():
        s, pitch = spread(groups)
        out[arr] = {"units": {g: len(v) for g, v in groups.items()}, "spread": s, "pitch_um": pitch,
                    "ok": within(s)}
    return out
