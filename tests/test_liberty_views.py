"""Every delivered Liberty view, every cell in it, against an independent simulation.

tests/test_liberty_xcheck.py compares each entry type at two views.  This module reaches every view
in blocks/cells/lib/ and every cell in each, at one point a view (the middle of its tables: slew
index_1[1], load index_2[1]):
  - each combinational arc's cell_rise, cell_fall, rise_transition and fall_transition against the
    largest of the own figures over EVERY side state that passes the arc's pin (from the view's
    function; AOI22 and OAI21 have three for some pins).  An arc without `when` must hold the
    slowest of them, so that a timer reading it is never optimistic;
  - the DFF's CLK->Q cell_rise, cell_fall and transitions.
Own decks: tests/liberty_bench.py (comb_arcs, dff_timing), nothing of blocks/cells/characterize.py.
Not compared here (only at the two views of test_liberty_xcheck.py): the other table points, internal
power, pin capacitance, leakage, setup / hold and the clear arc.

The case c-liberty-side-states (shared/cases/) is run too: its own-bench rows are known answers
for the own bench, and each view it names must hold the slowest of its rows at the arc's point.
Planted copies (first line: a deliberate test bug) must fail: one view with cell_rise / cell_fall
exchanged in every cell (that view alone fails), and a view whose AOI22 arc holds its fastest side
state at the compared point.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import liberty_bench as lb
from blocks.cells import characterize
from blocks.cells.liberty import lib_name
from somni import ROOT, gaps
from somni.errors import SimError
from somni.sim import parallel
from test_liberty_xcheck import (CASE_TOL, GAP, TIMING, TIMING_TOL, Cmp, _diag, _lib, _rel, _slowest,
                                 exchanged, planted, problems, side_states)

HEAD_BUG = "/* deliberate test bug (tests/test_liberty_views.py): a cell removed */\n"
CASE = ROOT.parent / "shared" / "cases" / "c-liberty-side-states" / "README.md"
# The grid the views are delivered on and each condition's cells: blocks.cells.characterize.conditions
# (sf / fs hold INV X1, INV X2 and the DFF only).  A condition without a view is listed under GRID_GAP.
GRID_GAP = "liberty_grid"
# Settling after each input ramp, x the cell's largest delay or transition in the view: the output
# ends its transition well inside it (timing only; no energy window here).
SETTLE = 3.0


def views() -> list[str]:
    return sorted(p.name for p in lb.LIB_DIR.glob("somni_cells_*.lib"))


# ----------------------------------------------------------------------------- the case
def case_rows(path: Path = CASE) -> list[tuple[str, tuple, dict]]:
    """(view file, (cell, pin, side, slew ns, load pF), figures ns) of each row of the case's table;
    a row that does not parse is a SimError naming the file and the row."""
    if not path.exists():
        raise SimError(f"{path}: the case c-liberty-side-states is missing")
    out = []
    for line in path.read_text().splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if not line.startswith("|") or c[0] in ("view", "") or set(c[0]) <= set("-"):
            continue
        try:
            if len(c) != 10 or not re.fullmatch(r"somni_cells_\w+\.lib", c[0]):
                raise ValueError("not 10 columns naming a view")
            side = tuple((k, int(v)) for k, v in (x.split("=") for x in c[3].replace("(=)", "").split()))
            figs = dict(zip(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), map(float, c[6:10])))
            out.append((c[0], (c[1], c[2], side, float(c[4]), float(c[5])), figs))
        except ValueError as e:
            raise SimError(f"{path}: table row '{line.strip()[:60]}...' does not parse ({e})") from None
    if not out:
        raise SimError(f"{path}: no table rows")
    return out


# ----------------------------------------------------------------------------- plan and own figures
def plan(name: str, rows: list) -> dict:
    """The points one view is simulated at: every arc's every side state at the middle point, the
    case's rows of this view, the DFF's clock-to-Q at the middle point."""
    lib = lb.parse((lb.LIB_DIR / name).read_text())
    cond = lb.cond_of(lib)
    arcs, pts = {}, []
    for cell in lib.sub("cell"):
        cname = cell.args[0]
        if cname == lb.DFF:
            continue
        ins = [p.args[0] for p in cell.sub("pin") if p.attrs["direction"] == ["input"]]
        y = next(p for p in cell.sub("pin") if p.attrs["direction"] == ["output"])
        i1, i2, _ = lb.table(y.sub("timing")[0].one("cell_rise"))
        settle = SETTLE * _span(y.sub("timing"), float(i1[1]), float(i2[1]))
        for pin in ins:
            arcs[(cname, pin)] = [lb.ArcPoint(cname, pin, side, float(i1[1]), float(i2[1]), settle)
                                  for side in side_states(cell, pin)]
            pts += arcs[(cname, pin)]
    case = []
    for f, (cname, pin, side, s, c), figs in rows:
        if f == name:
            p = lb.ArcPoint(cname, pin, side, s, c, SETTLE * _slowest(lib.cell(cname)))   # any point of the tables
            case.append((p, figs))
            pts.append(p)
    dff = lib.cell(lb.DFF)
    ck = dff.pin("Q").one("timing", related_pin="CLK")
    mid = _diag(ck.one("cell_rise"))[1]
    return {"view": name, "cond": cond, "arcs": arcs, "points": list(dict.fromkeys(pts)), "case": case,
            "mid": mid, "w": lb.DFF_PHASE * _span([ck], *mid), "edge": _fastest_edge(lib, pts, mid)}


def _span(tgs: list, s: float, c: float) -> float:
    """The longest delay plus transition of these timing groups at (s ns, c pF), in s: the time an
    output takes to settle at the compared point (the window of each phase is a multiple of it)."""
    at = lambda tg, e: abs(lb.lookup(tg.one(e), s, c))
    return max(max(at(tg, "cell_rise"), at(tg, "cell_fall")) + max(at(tg, "rise_transition"),
                                                                   at(tg, "fall_transition")) for tg in tgs) * lb.NS


def _fastest_edge(lib: lb.Group, pts: list, mid: tuple) -> float:
    """The shortest output transition the view gives at the compared points (s): the time scale the
    own bench's timestep must resolve (at fast conditions an output edge is several times shorter than
    its input ramp).  A view without these tables gives none (the comparison then fails on them)."""
    got = []
    for q in pts:
        for e in ("rise_transition", "fall_transition"):
            got.append(_lib(lambda: lb.lookup(lib.cell(q.cell).pin("Y").one("timing", related_pin=q.pin).one(e),
                                              q.slew, q.load)))
    for e in ("rise_transition", "fall_transition"):
        got.append(_lib(lambda: lb.lookup(lib.cell(lb.DFF).pin("Q").one("timing", related_pin="CLK").one(e), *mid)))
    got = [x for x in got if x > 0]
    return min(got) * lb.NS if got else None


def _deck(p: dict) -> dict:
    tag = p["view"][len("somni_cells_"):-len(".lib")]
    return lb.comb_arcs(p["cond"], p["points"], f"views_{tag}", dff=(*p["mid"], p["w"]), edge=p["edge"])


def own_figures(names: list[str], rows: list) -> dict:
    """{view: (plan, {"arcs": {point: figures}, "dff": figures})}: one deck a view, on SOMNI_JOBS cores."""
    plans = [plan(v, rows) for v in names]
    got = parallel(_deck, plans)
    return {p["view"]: (p, {"arcs": g, "dff": g["dff"]}) for p, g in zip(plans, got)}


# ----------------------------------------------------------------------------- comparison
def worst(figs: list[dict]) -> dict:
    """The slowest of several side states' figures, entry by entry."""
    return {e: max(f[e] for f in figs) for e in TIMING}


# A delay is judged against the larger of itself and its output edge's transition: where the input
# ramp is slow beside the cell, the output crosses 50 % close to when the input does and the delay
# is near zero (INV X2 at fs/125C/1.8V: 0.0034 ns in the view, 0.00024 ns own, both ~0.3 % of the
# 1.1 ns ramp), which no relative tolerance of the delay alone can judge.
EDGE_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


def _scale(own: dict, e: str) -> float:
    return max(abs(own[e]), abs(own[EDGE_OF[e]])) if e in EDGE_OF else abs(own[e])


def compare(lib: lb.Group, p: dict, o: dict) -> list[Cmp]:
    """Every compared figure of one view (lib: the view or a planted copy of it)."""
    cond = p["cond"].label
    out = []
    for (cell, pin), pts in p["arcs"].items():
        own = worst([o["arcs"][q] for q in pts])
        s, c = pts[0].slew, pts[0].load
        for e in TIMING:
            x = _lib(lambda: lb.lookup(lib.cell(cell).pin("Y").one("timing", related_pin=pin).one(e), s, c))
            out.append(_rel(f"{cond} {cell} {pin} (worst of {len(pts)} side states) {s:g}ns {c:g}pF {e}",
                            x, own[e], TIMING_TOL, _scale(own, e)))
    ck = lambda: lib.cell(lb.DFF).pin("Q").one("timing", related_pin="CLK")
    s, c = p["mid"]
    for e in TIMING:
        out.append(_rel(f"{cond} {lb.DFF} CLK->Q {s:g}ns {c:g}pF {e}", _lib(lambda: lb.lookup(ck().one(e), s, c)),
                        o["dff"][e], TIMING_TOL, _scale(o["dff"], e)))
    return out


@pytest.fixture(scope="module")
def rows():
    return case_rows()


@pytest.fixture(scope="module")
def own(rows):
    assert {f for f, _, _ in rows} <= set(views()), "a case row names a view that is not delivered"
    return own_figures(views(), rows)


def view(name: str) -> lb.Group:
    return lb.parse((lb.LIB_DIR / name).read_text())


# ----------------------------------------------------------------------------- tests
def test_every_grid_view_is_delivered_with_its_cells():
    """A view for every grid condition (or the condition listed under liberty_grid), holding the
    condition's cells, and no view besides."""
    listed = gaps.load()
    want, bad = set(), []
    for cond, cells in characterize.conditions(full=True):
        f = f"{lib_name(cond)}.lib"
        if gaps.listed(GRID_GAP, cond.label, "schematic", listed) is not None:
            if (lb.LIB_DIR / f).exists():
                bad.append(f"{f}: delivered, but listed under {GRID_GAP}")
            continue
        want.add(f)
        if not (lb.LIB_DIR / f).exists():
            bad.append(f"{f}: missing")
            continue
        got = {c.args[0] for c in view(f).sub("cell")}
        if got != set(cells):
            bad.append(f"{f}: cells {sorted(got ^ set(cells))} differ from the grid's")
    bad += [f"{f}: not a grid condition" for f in set(views()) - want]
    assert len(want) > 90 and not bad, bad


def test_own_bench_gives_the_side_state_case(own, rows):
    """The own bench reproduces every row of c-liberty-side-states within CASE_TOL."""
    bad, n = [], 0
    for name, (p, o) in own.items():
        for pt, figs in p["case"]:
            n += 1
            bad += [f"{name} {pt.cell} {pt.pin} {pt.side}: {e} case {x:g}, own {o['arcs'][pt][e]:.5g}"
                    for e, x in figs.items() if abs(o["arcs"][pt][e] / x - 1) > CASE_TOL]
    assert n == len(rows) and not bad, bad


def test_case_views_hold_the_slowest_side_state(own):
    """At each arc of the case, the view holds the slowest of the case's rows (within TIMING_TOL)."""
    bad, n = [], 0
    for name, (p, o) in own.items():
        arcs = {}
        for pt, figs in p["case"]:
            arcs.setdefault((pt.cell, pt.pin, pt.slew, pt.load), []).append(figs)
        lib = view(name)
        for (cell, pin, s, c), figs in arcs.items():
            tg = lib.cell(cell).pin("Y").one("timing", related_pin=pin)
            for e, x in worst(figs).items():
                n += 1
                got = lb.lookup(tg.one(e), s, c)
                if abs(got / x - 1) > TIMING_TOL:
                    bad.append(f"{name} {cell} {pin} {s:g}ns {c:g}pF {e}: view {got:.5g}, slowest row {x:.5g}")
    assert n and not bad, bad


def test_every_view_agrees_with_own_simulation(own):
    """Every view, every cell, every arc (worst side state) and the DFF's CLK->Q: within TIMING_TOL
    of the own figure, or listed in spec/gaps.toml."""
    cmps = [c for v, (p, o) in own.items() for c in compare(view(v), p, o)]
    print("\n".join(map(str, cmps)))
    got = problems(cmps)
    assert len(cmps) > 1000 and not got, "\n".join(got)


# ----------------------------------------------------------------------------- planted copies
def _new_failures(lib: lb.Group, v: str, own: dict) -> list[str]:
    p, o = own[v]
    base = {c.label for c in compare(view(v), p, o) if not c.ok}
    return [c.label for c in compare(lib, p, o) if not c.ok and c.label not in base]


@pytest.mark.parametrize("which", ["somni_cells_ff_125C_1p80V.lib", "somni_cells_tt_25C_0p60V.lib",
                                   "somni_cells_ss_m40C_0p45V.lib", "somni_cells_fs_125C_1p80V.lib"])
def test_planted_one_view_with_edges_exchanged_fails_alone(own, which):
    """cell_rise / cell_fall exchanged in every cell of one view: that view fails, in every cell whose
    own rise and fall delays differ by more than twice the tolerance at some compared arc, and no
    other view does."""
    lib = planted(f"views_{which[:-4]}_edges", "cell_rise and cell_fall exchanged in every cell",
                  exchanged((lb.LIB_DIR / which).read_text(), "cell_rise", "cell_fall"))
    got = _new_failures(lib, which, own)
    p, o = own[which]
    figs = [(cell, worst([o["arcs"][q] for q in pts])) for (cell, _), pts in p["arcs"].items()]
    figs.append((lb.DFF, o["dff"]))
    apart = {cell for cell, f in figs
             if abs(f["cell_rise"] - f["cell_fall"]) > 2 * TIMING_TOL * max(_scale(f, "cell_rise"), _scale(f, "cell_fall"))}
    assert apart and {c for c in apart if any(f" {c} " in m for m in got)} == apart, (apart, got)
    others = [c for v, (p, o) in own.items() if v != which for c in compare(view(v), p, o) if not c.ok]
    assert not problems(others), problems(others)


@pytest.mark.parametrize("cell", ["somni_aoi22_x1", "somni_aoi22_x2", "somni_oai21_x1", "somni_oai21_x2"])
def test_planted_fastest_side_state_fails(own, cell):
    """A copy of the typical view whose arc (the first with several side states) holds, at the
    compared point, the fastest side state's own figures (the view before the characteriser took
    the worst): the comparison fails on that arc."""
    v = "somni_cells_tt_25C_0p60V.lib"
    p, o = own[v]
    pin, pts = next((pin, q) for (c, pin), q in p["arcs"].items() if c == cell and len(q) > 1)
    fast = {e: min(o["arcs"][q][e] for q in pts) for e in TIMING}
    slow = worst([o["arcs"][q] for q in pts])
    assert any(slow[e] > (1 + TIMING_TOL) * fast[e] for e in TIMING), (cell, fast, slow)
    text = (lb.LIB_DIR / v).read_text()
    lib = planted(f"views_{cell}_{pin}_fastest", f"{cell} {pin}: the fastest side state at the middle point",
                  at_middle(text, cell, pin, fast))
    got = _new_failures(lib, v, own)
    assert got and all(f" {cell} {pin} " in m for m in got), got


def at_middle(text: str, cell: str, pin: str, figs: dict) -> str:
    """The view with the middle entry (index_1[1], index_2[1]) of one arc's four timing tables set to
    figs (ns)."""
    start = text.index(f"  cell ({cell}) {{")
    a = text.index(f'related_pin : "{pin}";', start)
    b = text.index("\n      }\n", a)
    arc = text[a:b]
    for e, x in figs.items():
        m = re.search(e + r' \(\w+\) \{.*?index_2 \("([^"]*)"\);\s*values \((.*?)\);', arc, re.S)
        n2 = len(m.group(1).split(","))
        nums = re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", m.group(2))
        nums[n2 + 1] = f"{x:.6g}"
        rows_ = [", ".join(nums[i:i + n2]) for i in range(0, len(nums), n2)]
        arc = arc[:m.start(2)] + " " + ", ".join(f'"{r}"' for r in rows_) + " " + arc[m.end(2):]
    return text[:a] + arc + text[b:]


def test_worst_takes_the_largest_in_either_order():
    """worst() on unequal side-state figures, both orders: the larger each entry, never the smaller."""
    a = {"cell_rise": 2.0, "cell_fall": 1.0, "rise_transition": 3.0, "fall_transition": 0.5}
    b = {"cell_rise": 1.0, "cell_fall": 4.0, "rise_transition": 3.5, "fall_transition": 0.25}
    want = {"cell_rise": 2.0, "cell_fall": 4.0, "rise_transition": 3.5, "fall_transition": 0.5}
    assert worst([a, b]) == want and worst([b, a]) == want


def test_a_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(SimError):
        case_rows(tmp_path / "none.md")
    f = tmp_path / "README.md"
    for bad in (("| somni_cells", "| garbled"), ("| 0.01 |", "| 0.01 pF |"), ("| 3 | 0.01 |", "| 3 |")):
        assert bad[0] in CASE.read_text(), bad
        f.write_text(CASE.read_text().replace(bad[0], bad[1], 1))
        with pytest.raises(SimError):
            case_rows(f)
    f.write_text("\n".join(x for x in CASE.read_text().splitlines() if ".lib |" not in x))
    with pytest.raises(SimError):
        case_rows(f)


def test_a_missing_view_or_cell_fails(tmp_path, monkeypatch):
    """A copy of lib/ without one view, and one whose view lacks a cell: the delivery check fails on it."""
    for f in lb.LIB_DIR.glob("*.lib"):
        (tmp_path / f.name).write_text(f.read_text())
    monkeypatch.setattr(lb, "LIB_DIR", tmp_path)
    (tmp_path / "somni_cells_ff_125C_1p80V.lib").unlink()
    with pytest.raises(AssertionError, match="ff_125C_1p80V.lib: missing"):
        test_every_grid_view_is_delivered_with_its_cells()
    text = (ROOT / "blocks" / "cells" / "lib" / "somni_cells_ff_125C_1p80V.lib").read_text()
    start = text.index("  cell (somni_nor2_x2) {")
    end = text.index("\n  cell (", start + 1) + 1
    (tmp_path / "somni_cells_ff_125C_1p80V.lib").write_text(HEAD_BUG + text[:start] + text[end:])
    with pytest.raises(AssertionError, match="somni_nor2_x2"):
        test_every_grid_view_is_delivered_with_its_cells()
