"""Own benches for tests/test_liberty_xcheck.py: Liberty entries of blocks/cells/lib/ simulated again,
outside blocks/cells/characterize.py and blocks/cells/bench.py.

Netlists: xschem's netlist of each committed schematic (blocks/cells/xschem/*.sch, through
blocks.cells.xschem.netlist, which only runs xschem).  Decks: written here, run by somni.sim.run.

Definitions (those of the Liberty header and of blocks/cells/liberty.py's docstring):
  input       an ideal linear ramp; its 20-80 % time is the slew index (0-100 % = slew / 0.6)
  load        an ideal capacitor equal to the load index, nothing else on the output
  delay       input 50 % to output 50 %; transition: output 20-80 %
  pin cap     charge the input's source delivers over a rising input edge (output switching into the
              load) / VDD, at the table's middle slew and load
  leakage     VDD x supply current at the DC operating point of the `when` state (output unloaded)
  internal    energy drawn from VDD over one output transition (the edge and its settling), less the
  energy      settled state's static current over the same time, less C_load VDD^2 on a rising
              output; Liberty's rise_power / fall_power (pJ) of the arc
DFF (pins D CLK RN Q): clock-to-Q 50 % CLK to 50 % Q; setup / hold by D's edge (rise_constraint:
D rises, fall_constraint: D falls) as characterize.dff_setup_hold documents them: a setup offset is
good when Q takes the new value within 1.1x the settled clock-to-Q of that Q edge, a hold offset
when Q never crosses 50 % after the clock edge; clear: RN 50 % falling to Q 50 % falling;
CLK internal energy: the mean of one Q-rise and one Q-fall clock edge's VDD energy less the
static current, less C_load VDD^2 / 2 (the characteriser's e_clk - C V^2 / 2); pin capacitance
(middle slew and load): RN rising out of reset (D = CLK = 0), D rising with CLK = 0, CLK rising with
D = 1 (Q rises); leakage: VDD x supply current at the operating point of a held state.
"""
from __future__ import annotations

import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from somni import BUILD, ROOT
from somni.errors import SimError
from somni.sim import Cond, run

LIB_DIR = ROOT / "blocks" / "cells" / "lib"
CASE = ROOT.parent / "shared" / "cases" / "c-liberty-arcs" / "README.md"
BLOCK = "liberty_xcheck"
LO, HI = 0.2, 0.8          # transition thresholds (fraction of VDD)
NS, PF = 1e-9, 1e-12
STEPS_PER_RAMP = 20       # largest timestep: the shortest input ramp of a deck / this
STEPS_PER_EDGE = 8        # ... and the shortest output transition expected (comb_arcs' edge) / this
MAX_POINTS = 200_000       # accepted timepoints of one transient (count bound; a run at it fails)
# Settling after an input ramp, x the cell's largest delay or transition in the view: a gate's output
# must come within about 1 mV of its rail before an energy window closes (NOR2 X1's rise at 12 ns /
# 40 fF, tt / 25 C / 0.6 V, still lacked 1.8 % of C VDD^2 after 3x, none after 7x); the DFF's phases
# (clock-to-Q, constraints; its energies agree from 3x on).
SETTLE = 8.0
DFF_PHASE = 3.0


# ----------------------------------------------------------------------------- Liberty reading
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, **attrs) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind
                and all(g.attrs.get(k, [None])[0] == v for k, v in attrs.items())]

    def one(self, kind: str, **attrs) -> "Group":
        got = self.sub(kind, **attrs)
        if len(got) != 1:
            raise SimError(f"Liberty: {len(got)} groups {kind} {attrs} in {self.kind} ({' '.join(self.args)})")
        return got[0]

    def cell(self, name: str) -> "Group":
        got = [g for g in self.groups if g.kind == "cell" and g.args == [name]]
        if len(got) != 1:
            raise SimError(f"Liberty: {len(got)} cells '{name}'")
        return got[0]

    def pin(self, name: str) -> "Group":
        got = [g for g in self.groups if g.kind == "pin" and g.args == [name]]
        if len(got) != 1:
            raise SimError(f"Liberty: {len(got)} pins '{name}' in cell {' '.join(self.args)}")
        return got[0]

    def num(self, name: str) -> float:
        return float(self.attrs[name][0])


_TOK = re.compile(r'"[^"]*"|[\w.+\-!&|]+|[{}();:,]')


def parse(text: str) -> Group:
    """The library group of a Liberty text (groups, simple and complex attributes)."""
    toks = _TOK.findall(re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " "))
    pos = 0

    def body(g: Group) -> Group:
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g.attrs[name] = [toks[pos + 1].strip('"')]
                pos += 3 if toks[pos + 2] == ";" else 2
                continue
            if toks[pos] != "(":
                raise SimError(f"Liberty: unexpected '{toks[pos]}' after '{name}'")
            args = []
            pos += 1
            while toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(toks[pos].strip('"'))
                pos += 1
            pos += 1
            if toks[pos] == "{":
                pos += 1
                g.groups.append(body(Group(name, args)))
                pos += 1
            else:
                g.attrs[name] = args
                pos += toks[pos] == ";"
        return g

    if toks[:2] != ["library", "("]:
        raise SimError("Liberty: no library group")
    top = Group("root", [])
    toks.append("}")
    return body(top).groups[0]


def table(g: Group) -> tuple[np.ndarray, np.ndarray, np.ndarray] | float:
    """(index_1, index_2, values) of a table group, or the one value of a scalar table."""
    vals = np.array([float(x) for row in g.attrs["values"] for x in row.split(",")])
    if "index_1" not in g.attrs:
        if vals.size != 1:
            raise SimError(f"Liberty: scalar table {g.kind} with {vals.size} values")
        return float(vals[0])
    i1 = np.array([float(x) for x in g.attrs["index_1"][0].split(",")])
    i2 = np.array([float(x) for x in g.attrs["index_2"][0].split(",")])
    return i1, i2, vals.reshape(len(i1), len(i2))


def lookup(g: Group, slew: float, load: float) -> float:
    """Bilinear interpolation of a table (index units: ns, pF) at (slew, load), inside its index range."""
    i1, i2, v = table(g)
    if not (i1[0] <= slew <= i1[-1] and i2[0] <= load <= i2[-1]):
        raise SimError(f"Liberty: ({slew}, {load}) outside the table of {g.kind}")
    a = min(np.searchsorted(i1, slew, side="right") - 1, len(i1) - 2)
    b = min(np.searchsorted(i2, load, side="right") - 1, len(i2) - 2)
    u = (slew - i1[a]) / (i1[a + 1] - i1[a])
    w = (load - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b] + (1 - u) * w * v[a, b + 1]
                 + u * w * v[a + 1, b + 1])


def cond_of(lib: Group) -> Cond:
    m = re.fullmatch(r"somni_cells_(\w+?)_(m?\d+)C_(\d)p(\d+)V", lib.args[0])
    if not m:
        raise SimError(f"Liberty: library name {lib.args[0]} is not somni_cells_<corner>_<T>C_<V>V")
    return Cond(m.group(1), float(m.group(2).replace("m", "-")), float(f"{m.group(3)}.{m.group(4)}"))


# ----------------------------------------------------------------------------- the case
@dataclass(frozen=True)
class CaseRow:
    cell: str
    pin: str
    side: dict
    file: str
    slew: float            # ns
    load: float            # pF
    figs: dict             # cell_rise, cell_fall, rise_transition, fall_transition (ns)

    @property
    def label(self) -> str:
        side = " ".join(f"{p}={v}" for p, v in self.side.items())
        return f"{self.cell} {self.pin} ({side}) {self.slew:g}ns {self.load:g}pF"


def case_rows(path: Path = CASE) -> tuple[list[CaseRow], dict]:
    """Rows of the case's table and its leakage figures {(cell, when): nW}."""
    if not path.exists():
        raise SimError(f"{path}: the case c-liberty-arcs is missing")
    text = path.read_text()
    rows = []
    for line in text.splitlines():
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) != 9 or not c[0].startswith("somni_"):
            continue
        cell, pin = c[0].split()
        side = {k.strip(): int(v) for k, v in (s.split("=") for s in c[1].split(","))}
        rows.append(CaseRow(cell, pin, side, c[2], float(c[3]), float(c[4]),
                            dict(zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                                     map(float, c[5:9])))))
    leak = {}
    m = re.search(r"Leakage \(own \.op[^)]*\):(.*?)(?:\n\n|\Z)", text, re.S)
    if m:
        for cell, states in re.findall(r"(somni_\w+)\s+((?:[!\w&]+ [\d.]+(?: nW)?,?\s*)+)", m.group(1)):
            for when, val in re.findall(r"([!\w&]+) ([\d.]+)", states):
                leak[(cell, when)] = float(val)
    if not rows or not leak:
        raise SimError(f"{path}: no table rows or no leakage figures")
    return rows, leak


# ----------------------------------------------------------------------------- netlists
_NETS: dict[str, tuple[str, list[str]]] = {}
_LOCK = threading.Lock()


def subckt(cell: str) -> tuple[str, list[str]]:
    """(.subckt text, port names) of a cell, from xschem's netlist of its committed schematic
    (netlisted once per process; benches run on threads)."""
    from blocks.cells import xschem
    with _LOCK:
        if cell not in _NETS:
            out = xschem.netlist(xschem.SCH_DIR / f"{cell}.sch", BUILD / BLOCK / "netlist")
            text = xschem.subckt_of(out)
            _NETS[cell] = (text, text.splitlines()[0].split()[2:])
        return _NETS[cell]


def _inst(name: str, cell: str, conn: dict[str, str]) -> str:
    return f"X{name} {' '.join(conn[p] for p in subckt(cell)[1])} {cell}"


def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# ----------------------------------------------------------------------------- combinational arcs
@dataclass(frozen=True)
class ArcPoint:
    cell: str
    pin: str
    side: tuple            # ((pin, level), ...) of the other inputs
    slew: float            # ns, 20-80 %
    load: float            # pF
    settle: float          # s after each input ramp (the output settles well inside it)


def comb_arcs(cond: Cond, points: list[ArcPoint], title: str, dff: tuple | None = None,
              edge: float | None = None) -> dict:
    """One transient: each point its own copy of the cell, supply, ramp source and load; the input
    rises (output falls), then falls (output rises).  Figures in ns, pF and pJ, by point.  dff =
    (slew ns, load pF, w s): a DFF copy in the same deck (dff_timing's clock-to-Q copy), its figures
    under the key "dff".  edge: the shortest output transition expected (s); the largest timestep
    is also at most edge / STEPS_PER_RAMP (an output edge much faster than its input ramp)."""
    v, mid = cond.vdd, 0.5 * cond.vdd
    # side inputs at 1 on a source of their own (not the cell's supply)
    net = [subckt(c)[0] for c in sorted({p.cell for p in points} | ({DFF} if dff else set()))]
    net.append(f"Vhi hi 0 {v:g}")
    meas, win = [], {}
    if dff:
        n, m = _clkq_copy("x", *dff, v)
        net += n
        meas += m
    for k, p in enumerate(points):
        r = p.slew * NS / (HI - LO)
        t0, t1 = r, 2 * r + p.settle
        t2 = t1 + r + p.settle
        win[p] = (t0, t1, t2)
        conn = {p.pin: f"a{k}", "Y": f"y{k}", "VDD": f"vd{k}", "VSS": "0"}
        conn.update({q: ("hi" if lv else "0") for q, lv in p.side})
        ramp = _pwl([(0, 0), (t0, 0), (t0 + r, v), (t1, v), (t1 + r, 0)])
        net += [f"Vdd{k} vd{k} 0 {v:g}", f"Vin{k} a{k} 0 {ramp}", _inst(f"c{k}", p.cell, conn),
                f"Cl{k} y{k} 0 {p.load * PF:g}"]
        meas += [f"meas tran df{k} trig v(a{k}) val={mid:g} rise=1 targ v(y{k}) val={mid:g} fall=1",
                 f"meas tran dr{k} trig v(a{k}) val={mid:g} fall=1 targ v(y{k}) val={mid:g} rise=1",
                 f"meas tran tf{k} trig v(y{k}) val={HI * v:g} fall=1 targ v(y{k}) val={LO * v:g} fall=1",
                 f"meas tran tr{k} trig v(y{k}) val={LO * v:g} rise=1 targ v(y{k}) val={HI * v:g} rise=1",
                 f"meas tran qf{k} integ i(Vdd{k}) from={t0:g} to={t1:g}",
                 f"meas tran if{k} find i(Vdd{k}) at={t1:g}",
                 f"meas tran qr{k} integ i(Vdd{k}) from={t1:g} to={t2:g}",
                 f"meas tran ir{k} find i(Vdd{k}) at={t2:g}",
                 f"meas tran qi{k} integ i(Vin{k}) from={t0:g} to={t1:g}"]
    # a little past the last window's end: a `find ... at=` on the very last timepoint can read out of interval
    tstop = 1.01 * max([w[2] for w in win.values()] + ([4 * dff[2]] if dff else []))
    tmax = min([p.slew * NS / (HI - LO) / STEPS_PER_RAMP for p in points]
               + ([dff[0] * NS / (HI - LO) / STEPS_PER_RAMP] if dff else []) + ([edge / STEPS_PER_EDGE] if edge else []))
    res = run(title, "\n".join(net), f"tran {tmax:g} {tstop:g} 0 {tmax:g}\n" + "\n".join(meas), cond,
              block=BLOCK, max_points=MAX_POINTS)
    out = {}
    for k, p in enumerate(points):
        g = lambda n: res.value(f"{n}{k}")
        t0, t1, t2 = win[p]
        # ngspice: the current into a source's + terminal; a supply delivering charge reads negative
        e_fall = (-g("qf") + g("if") * (t1 - t0)) * v
        e_rise = (-g("qr") + g("ir") * (t2 - t1)) * v - p.load * PF * v * v
        out[p] = {"cell_fall": g("df") / NS, "cell_rise": g("dr") / NS, "fall_transition": g("tf") / NS,
                  "rise_transition": g("tr") / NS, "fall_power": e_fall * 1e12, "rise_power": e_rise * 1e12,
                  "capacitance": -g("qi") / v / PF}
    if dff:
        out["dff"] = _clkq_figures(res, "x", dff[1], dff[2], v)
    return out


# ----------------------------------------------------------------------------- leakage (DC operating point)
def dff_nodes(d: int, clk: int, rn: int, q: int) -> dict[str, int]:
    """Levels of the DFF's storage nodes in a held state (its schematic: master ma/mb/mf, slave
    sa/Q/sf; mb = NAND(ma, RN), sf = NAND(Q, RN)): the operating point's starting guess."""
    ma = d if clk == 0 else q
    mb = 1 - (ma & rn)
    return {"ma": ma, "mb": mb, "mf": 1 - mb, "sa": 1 - q, "Q": q, "sf": 1 - (q & rn)}


def leakage(cond: Cond, states: list[tuple[str, str, dict, dict]], title: str) -> dict[tuple[str, str], float]:
    """{(cell, name): nW} for states (cell, name, input levels, storage-node guess), each a copy of the
    cell on its own supply, inputs on ideal sources, output unloaded."""
    v = cond.vdd
    net = [subckt(c)[0] for c in sorted({s[0] for s in states})] + [f"Vhi hi 0 {v:g}"]
    ctl = ["op"]
    for k, (cell, _, lv, guess) in enumerate(states):
        conn = {p: ("hi" if b else "0") for p, b in lv.items()}
        out = "Q" if "Q" in subckt(cell)[1] else "Y"
        conn.update({out: f"y{k}", "VDD": f"vd{k}", "VSS": "0"})
        net += [f"Vdd{k} vd{k} 0 {v:g}", _inst(f"l{k}", cell, conn)]
        net += [f".nodeset v({f'y{k}' if n == out else f'xl{k}.{n.lower()}'})={b * v:g}" for n, b in guess.items()]
        ctl += [f"let lk{k} = -i(Vdd{k}) * {v:g} * 1e9", f"print lk{k}"]
    res = run(title, "\n".join(net), "\n".join(ctl), cond, block=BLOCK)
    return {(cell, name): res.value(f"lk{k}") for k, (cell, name, _, _) in enumerate(states)}


# ----------------------------------------------------------------------------- DFF
DFF = "somni_dff_x1"


def _dff(k: int, d: str, ck: str, rn: str, q: str, vd: str) -> str:
    return _inst(f"f{k}", DFF, {"D": d, "CLK": ck, "RN": rn, "Q": q, "VDD": vd, "VSS": "0"})


def _edges(levels: list[tuple[float, int]], v: float, r: float) -> str:
    """PWL of a logic wave: (time a ramp starts, new level); ramps of r (0-100 %)."""
    pts, cur = [(0.0, levels[0][1] * v)], levels[0][1]
    for t, lv in levels[1:]:
        pts += [(t, cur * v), (t + r, lv * v)]
        cur = lv
    return _pwl(pts)


def _clkq_copy(i, s: float, c: float, w: float, v: float) -> tuple[list[str], list[str]]:
    """(netlist lines, measures) of DFF copy i at (slew ns, load pF), phases of w seconds: RN rises at
    w/4, D at w/2, CLK rises at w (Q rises), D and CLK fall at 2w, CLK rises at 3w (Q falls)."""
    half = 0.5 * v
    r = s * NS / (HI - LO)
    net = [f"Vdd{i} vd{i} 0 {v:g}", f"Vrn{i} rn{i} 0 {_edges([(0, 0), (0.25 * w, 1)], v, r)}",
           f"Vd{i} d{i} 0 {_edges([(0, 0), (0.5 * w, 1), (2 * w, 0)], v, r)}",
           f"Vck{i} ck{i} 0 {_edges([(0, 0), (w, 1), (2 * w, 0), (3 * w, 1)], v, r)}",
           _dff(i, f"d{i}", f"ck{i}", f"rn{i}", f"q{i}", f"vd{i}"), f"Cl{i} q{i} 0 {c * PF:g}"]
    meas = [f"meas tran cqr{i} trig v(ck{i}) val={half:g} rise=1 targ v(q{i}) val={half:g} rise=1",
            f"meas tran cqf{i} trig v(ck{i}) val={half:g} rise=2 targ v(q{i}) val={half:g} fall=1",
            f"meas tran tr{i} trig v(q{i}) val={LO * v:g} rise=1 targ v(q{i}) val={HI * v:g} rise=1",
            f"meas tran tf{i} trig v(q{i}) val={HI * v:g} fall=1 targ v(q{i}) val={LO * v:g} fall=1",
            f"meas tran qa{i} integ i(Vdd{i}) from={w:g} to={2 * w:g}",
            f"meas tran ia{i} find i(Vdd{i}) at={2 * w:g}",
            f"meas tran qb{i} integ i(Vdd{i}) from={3 * w:g} to={4 * w:g}",
            f"meas tran ib{i} find i(Vdd{i}) at={4 * w:g}"]
    return net, meas


def _clkq_figures(res, i, c: float, w: float, v: float) -> dict:
    g = lambda n: res.value(f"{n}{i}")
    e = 0.5 * ((-g("qa") + g("ia") * w) + (-g("qb") + g("ib") * w)) * v
    return {"cell_rise": g("cqr") / NS, "cell_fall": g("cqf") / NS, "rise_transition": g("tr") / NS,
            "fall_transition": g("tf") / NS, "power": (e - 0.5 * c * PF * v * v) * 1e12}


def dff_timing(cond: Cond, diag: list[tuple[float, float]], mid: tuple[float, float], w: float,
               title: str) -> dict:
    """Clock-to-Q (rise, fall), Q transitions and CLK internal energy at each (slew ns, load pF) of
    `diag`; clear and pin capacitances at `mid`; phases of w seconds, ramps of the point's slew.
    Copy i of diag: RN rises at w/4, D at w/2, CLK rises at w (Q rises), D and CLK fall at 2w, CLK
    rises at 3w (Q falls).  Copy m (mid): RN rises at w/4 (RN's charge until w), D rises at w
    (D's charge until 2w), CLK rises at 2w (Q rises; CLK's charge until 2.5w) and falls at 2.5w, RN
    falls at 3w (clear: Q falls)."""
    v, half = cond.vdd, 0.5 * cond.vdd
    net, meas = [subckt(DFF)[0]], []
    for i, (s, c) in enumerate(diag):
        n, m = _clkq_copy(i, s, c, w, v)
        net += n
        meas += m
    s, c = mid
    r = s * NS / (HI - LO)
    net += [f"Vddm vdm 0 {v:g}", f"Vrnm rnm 0 {_edges([(0, 0), (0.25 * w, 1), (3 * w, 0)], v, r)}",
            f"Vdm dm 0 {_edges([(0, 0), (w, 1)], v, r)}",
            f"Vckm ckm 0 {_edges([(0, 0), (2 * w, 1), (2.5 * w, 0)], v, r)}",
            _dff(99, "dm", "ckm", "rnm", "qm", "vdm"), f"Clm qm 0 {c * PF:g}"]
    meas += [f"meas tran clr trig v(rnm) val={half:g} fall=1 targ v(qm) val={half:g} fall=1",
             f"meas tran clrtf trig v(qm) val={HI * v:g} fall=1 targ v(qm) val={LO * v:g} fall=1",
             f"meas tran cinrn integ i(Vrnm) from={0.25 * w:g} to={w:g}",
             f"meas tran cind integ i(Vdm) from={w:g} to={2 * w:g}",
             f"meas tran cinck integ i(Vckm) from={2 * w:g} to={2.5 * w:g}"]
    tmax = min(s for s, _ in diag) * NS / (HI - LO) / STEPS_PER_RAMP
    res = run(title, "\n".join(net), f"tran {tmax:g} {4 * w:g} 0 {tmax:g}\n" + "\n".join(meas), cond,
              block=BLOCK, max_points=MAX_POINTS)
    out = {(s, c): _clkq_figures(res, i, c, w, v) for i, (s, c) in enumerate(diag)}
    out["clear"] = {"cell_fall": res.value("clr") / NS, "fall_transition": res.value("clrtf") / NS}
    out["capacitance"] = {p: -res.value(f"cin{n}") / v / PF for p, n in (("RN", "rn"), ("D", "d"), ("CLK", "ck"))}
    return out


def dff_constraints(cond: Cond, mid: tuple[float, float], offsets: dict[tuple[str, str], list[float]],
                    w: float, title: str) -> dict:
    """Setup / hold at the middle slew and load.  Every copy: RN rises at w/4; CLK rises at w/2 (a first
    edge: Q = D's starting level), falls at w, rises again at 2w (the edge under test, 50 % at tck).
    D starts at 0 (rise: the 'rise' constraints) or 1 ('fall'); its edge is at tck - offset (setup) or
    tck + offset (hold), 50 % to 50 %; two reference copies move D at 1.5w (settled clock-to-Q).
    offsets: {(kind, edge): [offset ns, ...]}.  Returns {"tcq": {edge: ns}, (kind, edge, offset):
    (good, figure)}: setup figure = Q at tck + 1.1 x settled clock-to-Q (V), hold figure = Q's furthest
    excursion after tck toward the new level (V)."""
    v, half = cond.vdd, 0.5 * cond.vdd
    s, c = mid
    r = s * NS / (HI - LO)
    tck = 2 * w + 0.5 * r
    copies = [("ref", e, None) for e in ("rise", "fall")]
    copies += [(k, e, o) for (k, e), offs in offsets.items() for o in offs]
    net = [subckt(DFF)[0], f"Vdd vdd 0 {v:g}", f"Vrn rn 0 {_edges([(0, 0), (0.25 * w, 1)], v, r)}",
           f"Vck ck 0 {_edges([(0, 0), (0.5 * w, 1), (w, 0), (2 * w, 1)], v, r)}"]
    for k, (kind, e, off) in enumerate(copies):
        t50 = 1.5 * w if kind == "ref" else tck - off * NS if kind == "setup" else tck + off * NS
        start = 0 if e == "rise" else 1
        net += [f"Vd{k} d{k} 0 {_edges([(0, start), (t50 - 0.5 * r, 1 - start)], v, r)}",
                _dff(k, f"d{k}", "ck", "rn", f"q{k}", "vdd"), f"Cl{k} q{k} 0 {c * PF:g}"]
    tmax = r / STEPS_PER_RAMP
    ctl = f"tran {tmax:g} {3 * w:g} 0 {tmax:g}\nwrdata cons.txt " + " ".join(f"v(q{k})" for k in range(len(copies)))
    tab = run(title, "\n".join(net), ctl, cond, block=BLOCK, max_points=MAX_POINTS).table("cons.txt")
    t = tab["time"]
    after = t >= tck
    out = {"tcq": {}}
    for k, (kind, e, off) in enumerate(copies):
        q = tab[f"v(q{k})"]
        if q[t < 0.5 * w][-1] > half or (q[t < 1.5 * w][-1] > half) != (e == "fall"):
            raise SimError(f"{title}: copy {k} ({kind} {e}) holds the wrong Q before the edge under test")
        if kind == "ref":
            sgn = 1 if e == "rise" else -1
            x = np.nonzero(after & (sgn * (q - half) > 0))[0]
            if not len(x):
                raise SimError(f"{title}: reference copy ({e}) never switches")
            a, b = x[0] - 1, x[0]
            tx = t[a] + (half - q[a]) * (t[b] - t[a]) / (q[b] - q[a])
            out["tcq"][e] = float(tx - tck) / NS
    for k, (kind, e, off) in enumerate(copies):
        if kind == "ref":
            continue
        q = tab[f"v(q{k})"]
        if kind == "setup":
            fig = float(np.interp(tck + 1.1 * out["tcq"][e] * NS, t, q))
            good = fig > half if e == "rise" else fig < half
        else:
            fig = float(q[after].max() if e == "rise" else q[after].min())
            good = fig < half if e == "rise" else fig > half
        out[(kind, e, off)] = (bool(good), fig)
    return out
