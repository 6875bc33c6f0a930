"""The committed Liberty views (blocks/cells/lib/) against an independent simulation.

Own benches (tests/liberty_bench.py: own decks on xschem's netlists of the committed schematics, run
by somni.sim.run; nothing of blocks/cells/characterize.py or bench.py) simulate, in two views:
  - every row of the case c-liberty-arcs (shared/cases/c-liberty-arcs/README.md), which must give the
    case's known answers (CASE_TOL), and its leakage figures;
  - by a fixed rule, each entry type the view holds: for INV X1, NAND2 X1 and NOR2 X1 (one
    sensitising side state per arc, so an arc without `when` names one bench) every arc at the three
    diagonal points (slew_i, load_i) of its tables: cell_rise / cell_fall, rise_ / fall_transition,
    rise_ / fall_power; every input's capacitance (middle slew and load); every `when` state's
    leakage_power of every combinational cell and each cell_leakage_power (mean of the states); the
    DFF's clock-to-Q and transition tables and CLK internal power at the same three points, its clear
    arc and D / CLK / RN capacitance (middle slew and load), setup and hold for a rising and a
    falling D, and its cell_leakage_power (mean of four held states);
in VIEWS: the typical view and the slowest extreme view, the two views the case's rows name.
Every Liberty figure is held against the own figure within a stated tolerance; a figure outside it
is a failure unless spec/gaps.toml lists it under GAP (condition, cell, point and entry in the
label), and a listed figure that agrees now is a failure too.  Planted faults (copies of the view
whose first line says so: cell_rise / cell_fall exchanged, rise_ / fall_transition exchanged, one
table or value of each entry type doubled) must fail the same comparison.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

import pytest

import liberty_bench as lb
from somni import BUILD, gaps
from somni.errors import SimError
from somni.sim import parallel

GAP = "liberty_xcheck"       # the named entry of spec/gaps.toml that lists known misses, by label
VIEWS = ("somni_cells_tt_25C_0p60V.lib", "somni_cells_ss_m40C_0p45V.lib")
CELLS = ("somni_inv_x1", "somni_nand2_x1", "somni_nor2_x1")
# Tolerances.  Own bench against the case's known answers: two benches of one netlist agree to
# about 1 % (timestep); leakage to 0.5 %.
CASE_TOL = 0.02
# Liberty against own simulation, relative to the own figure: delay and transition (a factor 2 is
# +100 %, a swapped edge 15-60 % on these cells); pin capacitance and leakage.
TIMING_TOL = 0.05
CAP_TOL = 0.15
LEAK_TOL = 0.15
# Internal energy: of the larger of the point's own rise and fall energies (a fall energy can be
# about zero or slightly negative: the characteriser floors it at zero).
POWER_TOL = 0.15
# Setup / hold: of the own settled clock-to-Q of that Q edge.  The characteriser's search resolves
# 1/24 of it (its figure is the first passing offset of its grid, up to that much pessimistic).  The
# own bench tries D edges at the view's figure + STEPS x this fraction of the view's clock-to-Q and
# brackets the boundary between the largest failing and the smallest passing offset: the bracket must
# lie within the tolerance of the view's figure.  (A doubled hold of -0.83 ns at tt / 25 C / 0.6 V,
# 0.46 ns past the own boundary, lies inside it: a figure that small is not resolved.)
CONSTRAINT_TOL = 0.07
STEPS = (-0.9, -0.45, 0.0, 0.45)
# The DFF's held states of its cell_leakage_power (characterize.dff_misc's four): D, CLK, RN, Q.
DFF_STATES = {"q0_c0": (0, 0, 1, 0), "q1_c1": (1, 1, 1, 1), "q1_c0": (1, 0, 1, 1), "q0_c0r": (1, 0, 0, 0)}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _logic(function: str, levels: dict) -> int:
    """A Liberty function (pins, ! & | and parentheses) at the given pin levels."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: str(levels[m.group(0)]), function)
    assert re.fullmatch(r"[01()!&| ]+", expr), function
    return int(eval(expr.replace("!", " 1 - ").replace("&", " and ").replace("|", " or ")))


def side_states(cell: lb.Group, pin: str) -> list[tuple]:
    """Every level of the other inputs at which the output follows `pin` (from the view's function)."""
    y = next(p for p in cell.sub("pin") if p.attrs["direction"] == ["output"])
    ins = [p.args[0] for p in cell.sub("pin") if p.attrs["direction"] == ["input"] and p.args[0] != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        lv = dict(zip(ins, bits))
        if _logic(y.attrs["function"][0], {**lv, pin: 0}) != _logic(y.attrs["function"][0], {**lv, pin: 1}):
            out.append(tuple(lv.items()))
    return out


def _slowest(cell: lb.Group) -> float:
    """The cell's largest delay or transition in the view (s): the time scale of its benches."""
    vals = [abs(lb.table(t)[2]).max() for g in cell.sub("pin") for tg in g.sub("timing")
            for t in tg.groups if t.kind in TIMING and "index_1" in t.attrs]
    return max(vals) * lb.NS


def _diag(g: lb.Group) -> list[tuple[float, float]]:
    i1, i2, _ = lb.table(g)
    return [(float(i1[k]), float(i2[k])) for k in range(min(len(i1), len(i2)))]


def plan(view: str, rows: list[lb.CaseRow]) -> dict:
    """What the own benches simulate for one view (the fixed rule of the module docstring)."""
    lib = lb.parse((lb.LIB_DIR / view).read_text())
    cond = lb.cond_of(lib)
    arcs = {}
    for r in rows:
        if r.file == view:
            arcs[("case", r.label)] = lb.ArcPoint(r.cell, r.pin, tuple(r.side.items()), r.slew, r.load,
                                            lb.SETTLE * _slowest(lib.cell(r.cell)))
    for name in CELLS:
        cell = lib.cell(name)
        y = next(p for p in cell.sub("pin") if p.attrs["direction"] == ["output"])
        for tg in y.sub("timing"):
            pin = tg.attrs["related_pin"][0]
            (side,) = side_states(cell, pin)          # one sensitising state: the rule's cells
            for s, c in _diag(tg.one("cell_rise")):
                arcs[(name, pin, s, c)] = lb.ArcPoint(name, pin, side, s, c, lb.SETTLE * _slowest(cell))
    states = []
    for cell in lib.sub("cell"):
        if cell.args[0] == lb.DFF:
            states += [(lb.DFF, k, {"D": d, "CLK": c, "RN": r}, lb.dff_nodes(d, c, r, q))
                       for k, (d, c, r, q) in DFF_STATES.items()]
            continue
        for lp in cell.sub("leakage_power"):
            when = lp.attrs["when"][0]
            states.append((cell.args[0], when, {t.lstrip("!"): int(t[0] != "!") for t in when.split("&")}, {}))
    dff = lib.cell(lb.DFF)
    ck = dff.pin("Q").one("timing", related_pin="CLK")
    diag = _diag(ck.one("cell_rise"))
    mid = diag[len(diag) // 2]
    offsets = {}
    for kind in ("setup", "hold"):
        tg = dff.pin("D").one("timing", timing_type=f"{kind}_rising")
        for e in ("rise", "fall"):
            x, step = lb.table(tg.one(f"{e}_constraint")), CONSTRAINT_TOL * lb.lookup(ck.one(f"cell_{e}"), *mid)
            offsets[(kind, e)] = [x + j * step for j in STEPS]
    return {"view": view, "cond": cond, "arcs": arcs, "states": states, "diag": diag, "mid": mid,
            "offsets": offsets, "w": lb.DFF_PHASE * _slowest(dff)}


JOBS = ("constraints", "timing", "leakage", "arcs")      # longest first


def _job(job: tuple[dict, str]):
    p, kind = job
    cond, tag = p["cond"], p["view"][len("somni_cells_"):-len(".lib")]
    if kind == "arcs":
        return lb.comb_arcs(cond, list(dict.fromkeys(p["arcs"].values())), f"arcs_{tag}")
    if kind == "leakage":
        return lb.leakage(cond, p["states"], f"leakage_{tag}")
    if kind == "timing":
        return lb.dff_timing(cond, p["diag"], p["mid"], p["w"], f"dff_timing_{tag}")
    return lb.dff_constraints(cond, p["mid"], p["offsets"], p["w"], f"dff_constraints_{tag}")


@pytest.fixture(scope="module")
def case():
    return lb.case_rows()


@pytest.fixture(scope="module")
def own(case):
    """{view: (plan, own figures)}: four decks a view (JOBS), run on SOMNI_JOBS cores."""
    rows, _ = case
    assert {r.file for r in rows} <= set(VIEWS), "a case row names a view this check does not simulate"
    plans = [plan(v, rows) for v in VIEWS]
    jobs = [(p, k) for k in JOBS for p in plans]
    got = dict(zip(((p["view"], k) for p, k in jobs), parallel(_job, jobs)))
    return {p["view"]: (p, {k: got[(p["view"], k)] for k in JOBS}) for p in plans}


# ----------------------------------------------------------------------------- comparison
@dataclass
class Cmp:
    """One Liberty figure against its own simulation."""
    label: str              # condition, cell, arc or pin, point, entry
    ok: bool
    text: str               # both figures and the tolerance

    def __str__(self) -> str:
        return f"{'ok  ' if self.ok else 'MISS'} {self.label}: {self.text}"


def _lib(fn) -> float:
    """A figure of the view; NaN (a miss) where the view lacks the entry (e.g. a planted copy)."""
    try:
        return float(fn())
    except (SimError, KeyError, StopIteration):
        return float("nan")


def _rel(label: str, lib: float, own: float, tol: float, scale: float | None = None) -> Cmp:
    scale = abs(own) if scale is None else scale
    ok = abs(lib - own) <= tol * scale
    ratio = f"ratio {lib / own:.4f}" if own else "own 0"
    return Cmp(label, ok, f"Liberty {lib:.6g}, own {own:.6g}, {ratio} (tolerance {tol:g} of {scale:.4g})")


def arc_label(pt: lb.ArcPoint) -> str:
    side = " ".join(f"{k}={v}" for k, v in pt.side)
    return f"{pt.cell} {pt.pin} ({side}) {pt.slew:g}ns {pt.load:g}pF"


def compare(lib: lb.Group, p: dict, o: dict) -> list[Cmp]:
    """Every compared figure of one view (lib: that view or a planted copy of it)."""
    cond = p["cond"].label
    out = {}

    def add(c: Cmp):
        out[c.label] = c

    for key, pt in p["arcs"].items():
        y = lib.cell(pt.cell).pin("Y")
        tg, f = y.one("timing", related_pin=pt.pin), o["arcs"][pt]
        for e in TIMING:
            add(_rel(f"{cond} {arc_label(pt)} {e}", _lib(lambda: lb.lookup(tg.one(e), pt.slew, pt.load)), f[e],
                     TIMING_TOL))
        if key[0] == "case":
            continue
        ip = y.one("internal_power", related_pin=pt.pin)
        scale = max(abs(f["rise_power"]), abs(f["fall_power"]))
        for e in ("rise_power", "fall_power"):
            add(_rel(f"{cond} {arc_label(pt)} {e}", _lib(lambda: lb.lookup(ip.one(e), pt.slew, pt.load)), f[e],
                     POWER_TOL, scale))
        if (pt.slew, pt.load) == _diag(tg.one("cell_rise"))[1]:
            cap = _lib(lambda: lib.cell(pt.cell).pin(pt.pin).num("capacitance"))
            add(_rel(f"{cond} {pt.cell} {pt.pin} capacitance", cap, f["capacitance"], CAP_TOL))
    by_cell = {}
    for (cell, name), x in o["leakage"].items():
        by_cell.setdefault(cell, []).append(x)
        if cell != lb.DFF:
            lp = _lib(lambda: lib.cell(cell).one("leakage_power", when=name).num("value"))
            add(_rel(f"{cond} {cell} leakage_power {name}", lp, x, LEAK_TOL))
    for cell, xs in by_cell.items():
        mean = _lib(lambda: lib.cell(cell).num("cell_leakage_power"))
        add(_rel(f"{cond} {cell} cell_leakage_power", mean, sum(xs) / len(xs), LEAK_TOL))
    dff, t = lib.cell(lb.DFF), o["timing"]
    q = dff.pin("Q")
    ck, ip = q.one("timing", related_pin="CLK"), q.one("internal_power", related_pin="CLK")
    for s, c in p["diag"]:
        for e in TIMING:
            add(_rel(f"{cond} {lb.DFF} CLK->Q {s:g}ns {c:g}pF {e}", _lib(lambda: lb.lookup(ck.one(e), s, c)),
                     t[(s, c)][e], TIMING_TOL))
        for e in ("rise_power", "fall_power"):
            add(_rel(f"{cond} {lb.DFF} CLK {s:g}ns {c:g}pF {e}", _lib(lambda: lb.lookup(ip.one(e), s, c)),
                     t[(s, c)]["power"], POWER_TOL))
    clr = q.one("timing", related_pin="RN")
    for e in ("cell_fall", "fall_transition"):
        add(_rel(f"{cond} {lb.DFF} RN clear {e}", _lib(lambda: lb.table(clr.one(e))), t["clear"][e], TIMING_TOL))
    for pin, x in t["capacitance"].items():
        add(_rel(f"{cond} {lb.DFF} {pin} capacitance", _lib(lambda: dff.pin(pin).num("capacitance")), x, CAP_TOL))
    cons = o["constraints"]
    for (kind, e), offs in p["offsets"].items():
        x = _lib(lambda: lb.table(dff.pin("D").one("timing", timing_type=f"{kind}_rising").one(f"{e}_constraint")))
        good = [cons[(kind, e, off)][0] for off in offs]
        bad = [off for off, g in zip(offs, good) if not g]
        lo = max(bad, default=float("-inf"))
        hi = min((off for off, g in zip(offs, good) if g), default=float("inf"))
        tol = CONSTRAINT_TOL * cons["tcq"][e]
        monotonic = all(off < hi for off in bad)
        ok = monotonic and lo >= x - tol and hi <= x + tol
        add(Cmp(f"{cond} {lb.DFF} D {kind}_rising {e}_constraint", ok,
                f"Liberty {x:.6g}, own boundary in ({lo:.4g}, {hi:.4g}]{'' if monotonic else ' (not monotonic)'} "
                f"(tolerance {tol:.4g} = {CONSTRAINT_TOL:g} x own clock-to-Q {cons['tcq'][e]:.4g})"))
    return list(out.values())


def problems(cmps: list[Cmp]) -> list[str]:
    """Misses not listed in spec/gaps.toml, and listed figures that agree now (somni.gaps.judge_named)."""
    listed = gaps.load()
    return [m for c in cmps for m in gaps.judge_named(GAP, c.label, c.ok, c.text, listed)]


def view(name: str) -> lb.Group:
    return lb.parse((lb.LIB_DIR / name).read_text())


# ----------------------------------------------------------------------------- tests
def test_own_bench_gives_the_case_known_answers(own, case):
    """Each row of the case: the own bench reproduces the case's delays and transitions, and its
    leakage figures (tt / 25 C / 0.6 V), within CASE_TOL."""
    rows, leak = case
    bad = []
    for r in rows:
        f = own[r.file][1]["arcs"][own[r.file][0]["arcs"][("case", r.label)]]
        bad += [f"{r.label} {e}: case {x:g}, own {f[e]:.5g}" for e, x in r.figs.items()
                if abs(f[e] / x - 1) > CASE_TOL]
    typ = own[VIEWS[0]][1]["leakage"]
    bad += [f"{c} leakage {w}: case {x:g}, own {typ[(c, w)]:.5g}" for (c, w), x in leak.items()
            if abs(typ[(c, w)] / x - 1) > CASE_TOL]
    assert not bad, bad


def test_views_agree_with_own_simulation(own):
    """Every compared figure of the two views within its tolerance, or listed in spec/gaps.toml."""
    cmps = [c for v in VIEWS for c in compare(view(v), *own[v])]
    print("\n".join(map(str, cmps)))
    assert len(cmps) > 100
    got = problems(cmps)
    assert not got, "\n".join(got)


# ----------------------------------------------------------------------------- planted faults
HEAD = "/* deliberate test bug (tests/test_liberty_xcheck.py): {} */\n"


def exchanged(text: str, a: str, b: str) -> str:
    return re.sub(rf"\b({a}|{b}) \(", lambda m: f"{b if m.group(1) == a else a} (", text)


def doubled(text: str, cell: str, key: str, nth: int) -> str:
    """The view with the nth `key` (a table's values or a simple attribute) of one cell times 2."""
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    m = list(re.finditer(rf"\b{key}\b\s*([:(])", text[start:end]))[nth]
    i = start + m.end()
    if m.group(1) == ":":
        j = text.index(";", i)
    else:
        i = text.index("values (", i)
        j = text.index(");", i)
    two = re.sub(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", lambda n: f"{2 * float(n.group(0)):.6g}", text[i:j])
    return text[:i] + two + text[j:]


# (cell, key, nth occurrence in the cell's group) per entry type.  Not among them: a listed miss (a
# doubled miss stays a miss: the DFF's leakage, its clear delay, NAND2's B-arc energies), nor a
# combinational fall_power (at most 0.1 fJ beside rise energies of 1-2 fJ here, inside POWER_TOL of
# the larger): the DFF's fall_power stands for it, its clear transition for the clear arc.
DOUBLED = [("somni_nand2_x1", k, n) for k, n in (("cell_rise", 0), ("cell_fall", 0), ("rise_transition", 0),
                                                  ("fall_transition", 0), ("rise_power", 0), ("capacitance", 0),
                                                  ("value", 3), ("cell_leakage_power", 0))]
DOUBLED += [(lb.DFF, k, n) for k, n in (("cell_rise", 0), ("fall_transition", 0), ("rise_power", 0),
                                         ("fall_power", 0), ("fall_transition", 1), ("capacitance", 1),
                                         ("rise_constraint", 0), ("rise_constraint", 1))]


def planted(name: str, what: str, text: str) -> lb.Group:
    f = BUILD / lb.BLOCK / "planted" / f"{name}.lib"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(HEAD.format(what) + text)
    return lb.parse(f.read_text())


def new_failures(lib: lb.Group, v: str, own: dict) -> list[str]:
    """The comparison's failures on a planted copy of view v that the committed view does not have."""
    base = {c.label for c in compare(view(v), *own[v]) if not c.ok}
    head = f"FAIL {GAP} "
    return [m for m in problems(compare(lib, *own[v])) if m.startswith(head)
            and m[len(head):m.index(": ")] not in base]


def test_planted_exchanged_edges_fail(own):
    """cell_rise / cell_fall exchanged, and rise_ / fall_transition exchanged, in each view: both fail."""
    for v in VIEWS:
        text = (lb.LIB_DIR / v).read_text()
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            lib = planted(f"{v[:-4]}_{a}_{b}", f"{a} and {b} exchanged", exchanged(text, a, b))
            got = new_failures(lib, v, own)
            assert any(f" {a}:" in m for m in got) and any(f" {b}:" in m for m in got), (v, a, got)


@pytest.mark.parametrize("cell,key,nth", DOUBLED, ids=[f"{c}-{k}-{n}" for c, k, n in DOUBLED])
def test_planted_doubled_entry_fails(own, cell, key, nth):
    """One table or value of each entry type times 2 (typical view): the comparison fails on it."""
    v = VIEWS[0]
    lib = planted(f"{v[:-4]}_{cell}_{key}_{nth}_x2", f"{cell} {key} #{nth} doubled",
                  doubled((lb.LIB_DIR / v).read_text(), cell, key, nth))
    got = new_failures(lib, v, own)
    assert got and all(cell in m for m in got), got
