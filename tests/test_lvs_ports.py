"""LVS fails a reference whose top .subckt line has ports out of the block's interface order.

netgen pairs a top cell's pins by name; somni.flow.lvs checks the reference's top ports against the
block's interface (the pin order of its xschem symbol) and compares both circuits inside a parent that
connects them by position.  For dsm and vref (layout and reference built as the flow builds them):
the undamaged reference is clean; the damaged lines of the case c-lvs-port-swap, applied as written,
fail; every pair of adjacent ports swapped fails, on the port-order check and on netgen's own verdict;
a reference whose top .subckt line is missing or garbled fails with a one-line error.
Each damaged copy is a file whose first line says it is a deliberate test bug.
"""
from __future__ import annotations

import concurrent.futures as cf
import re
import shutil
from pathlib import Path

import pytest

import somni
from somni import BUILD
from somni.flow import lvs

OUT = BUILD / "tests" / "lvs_ports"
CASE = somni.ROOT.parent / "shared" / "cases" / "c-lvs-port-swap" / "README.md"
BLOCKS = ("dsm", "vref")


def _job(block: str):
    """Layout and reference as `python -m somni.flow lvs --block <block>` builds them, and the extraction."""
    import importlib
    mod = importlib.import_module(f"blocks.{block}.layout")
    built = mod.build(OUT / block)
    return block, (built, lvs.extract(built.gds, built.top, OUT / block / "lvs"))


@pytest.fixture(scope="module")
def blocks():
    OUT.mkdir(parents=True, exist_ok=True)
    with cf.ProcessPoolExecutor(2) as ex:      # processes: the dsm cell planner is not thread-safe
        out = dict(ex.map(_job, BLOCKS))
    yield out
    shutil.rmtree(OUT, ignore_errors=True)


def case_lines() -> dict[str, tuple[str, str]]:
    """{block: (reference line as written, damaged line)} from the case file's table."""
    assert CASE.exists(), f"{CASE}: case file missing"
    rows = {}
    for ln in CASE.read_text().splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) == 3 and cols[0] in BLOCKS:
            quoted = [re.search(r"`([^`]+)`", c) for c in cols[1:]]
            assert all(quoted), f"{CASE}: row {cols[0]}: no `...` line in a column"
            rows[cols[0]] = (quoted[0].group(1), quoted[1].group(1))
    assert set(rows) == set(BLOCKS), f"{CASE}: table rows {sorted(rows)}, expected {BLOCKS}"
    return rows


def top_line(text: str, top: str) -> str:
    lines = re.findall(rf"^\.subckt\s+{top}\s.*$", text, re.M | re.I)
    assert len(lines) == 1, f"{len(lines)} .subckt {top} lines"
    return lines[0]


def damaged_copy(ref: Path, top: str, line: str | None, tag: str, why: str) -> Path:
    """A copy of the reference with its top .subckt line replaced by ``line`` (None: removed)."""
    text = ref.read_text()
    old = top_line(text, top)
    out = OUT / "damaged" / f"{top}_{tag}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    body = text.replace(old + "\n", "" if line is None else line + "\n", 1)
    out.write_text(f"* deliberate test bug: {why}\n" + body)
    return out


def compare(blocks, block: str, ref: Path, tag: str) -> lvs.LvsResult:
    built, ext = blocks[block]
    return lvs.netgen_compare(ext, built.top, ref, built.ref_subckt, OUT / "runs" / f"{block}_{tag}")


def netgen_fails(res: lvs.LvsResult) -> bool:
    """netgen's own verdict (the positional parent) is not a match."""
    return not res.match or res.pin_errors > 0


@pytest.mark.parametrize("block", BLOCKS)
def test_reference_clean_in_interface_order(blocks, block):
    built, _ = blocks[block]
    res = compare(blocks, block, built.ref_spice, "clean")
    assert res.clean and res.port_order == "ok", res.summary()
    pins, sym = lvs.find_interface(built.ref_subckt)
    assert Path(res.interface) == sym and sym.suffix == ".sym", res.interface
    assert lvs.subckt_ports(built.ref_spice, built.ref_subckt) == pins


def test_one_port_order_per_block(blocks):
    """vref: the xschem netlist of vref.sch, the symbol, design.PORTS and the flow's reference list the
    ports in one order (before, the reference read VDD VREF T0 T1 T2 VSS); dsm: its reference is the
    xschem netlist, in the symbol's order, which is circuit.TOP_PINS."""
    from blocks.dsm import circuit
    from blocks.vref import design as d
    from blocks.vref import schematic
    built, _ = blocks["vref"]
    sch = schematic.pin_order(schematic.netlist(lvs=True, out_dir=OUT / "vref_xschem"))
    assert sch == list(d.PORTS) == lvs.find_interface("vref")[0] == lvs.subckt_ports(built.ref_spice, "vref")
    built, _ = blocks["dsm"]
    assert ([p for p, _ in circuit.TOP_PINS] == lvs.find_interface("dsm")[0]
            == lvs.subckt_ports(built.ref_spice, "dsm"))


@pytest.mark.parametrize("block", BLOCKS)
def test_case_damaged_line_fails(blocks, block):
    """The case's damaged line, as written, in place of the reference's top .subckt line fails, on the
    port order and on netgen's verdict of the parents; so does the case's swap (the two ports in which
    the damaged line differs from the line as written) applied to the reference as the flow writes it."""
    built, ext = blocks[block]
    written, bad = case_lines()[block]
    a, b = written.split()[2:], bad.split()[2:]
    diff = [k for k, (x, y) in enumerate(zip(a, b)) if x != y]
    assert sorted(a) == sorted(b) and len(diff) == 2, (written, bad)
    copy = damaged_copy(built.ref_spice, built.ref_subckt, bad, "case", f"case c-lvs-port-swap: {bad}")
    res = compare(blocks, block, copy, "case")
    assert not res.clean and res.port_order == "wrong" and netgen_fails(res), res.summary()
    pins = lvs.find_interface(built.ref_subckt)[0]
    alone = lvs.compare_in_parent(ext, built.top, copy, built.ref_subckt, pins, OUT / "runs" / f"{block}_case_parent")
    assert not alone.clean and netgen_fails(alone), alone.summary()
    ports = lvs.subckt_ports(built.ref_spice, built.ref_subckt)
    i, j = (ports.index(a[k]) for k in diff)
    ports[i], ports[j] = ports[j], ports[i]
    line = f".subckt {built.ref_subckt} {' '.join(ports)}"
    copy = damaged_copy(built.ref_spice, built.ref_subckt, line, "case_swap", f"{a[diff[0]]} <-> {a[diff[1]]}")
    res = compare(blocks, block, copy, "case_swap")
    assert not res.clean and res.port_order == "wrong" and netgen_fails(res), res.summary()


def test_case_reference_lines(blocks):
    """dsm's line as written is the flow's reference line (clean); vref's (the flow's former order,
    VREF second) is not the interface's order and now fails."""
    rows = case_lines()
    built, _ = blocks["dsm"]
    assert top_line(built.ref_spice.read_text(), "dsm").split() == rows["dsm"][0].split()
    built, _ = blocks["vref"]
    assert top_line(built.ref_spice.read_text(), "vref").split() != rows["vref"][0].split()
    copy = damaged_copy(built.ref_spice, "vref", rows["vref"][0], "former", "vref's former port order")
    res = compare(blocks, "vref", copy, "former")
    assert not res.clean and res.port_order == "wrong" and netgen_fails(res), res.summary()


@pytest.mark.parametrize("block", BLOCKS)
def test_every_adjacent_swap_fails(blocks, block):
    built, _ = blocks[block]
    ports = lvs.subckt_ports(built.ref_spice, built.ref_subckt)

    def one(k):
        sw = list(ports)
        sw[k], sw[k + 1] = sw[k + 1], sw[k]
        line = f".subckt {built.ref_subckt} {' '.join(sw)}"
        copy = damaged_copy(built.ref_spice, built.ref_subckt, line, f"adj{k}", f"{sw[k + 1]} <-> {sw[k]}")
        return k, compare(blocks, block, copy, f"adj{k}")

    with cf.ThreadPoolExecutor(2) as ex:
        res = dict(ex.map(one, range(len(ports) - 1)))
    assert len(res) == len(ports) - 1 >= 5
    passed = {ports[k]: r.summary() for k, r in res.items() if r.clean or r.port_order != "wrong"}
    assert not passed, passed
    netgen_passed = {ports[k]: r.notes for k, r in res.items() if not netgen_fails(r)}
    assert not netgen_passed, netgen_passed


GARBLED = {  # tag: top .subckt line (None: removed)
    "missing": None,
    "no_ports": ".subckt vref",
    "bad_token": ".subckt vref VDD T0 (T1 T2 VSS VREF",
    "twice": ".subckt vref VDD T0 T1 T2 VSS VSS",
    "keyword": ".subkt vref VDD T0 T1 T2 VSS VREF",
    "short": ".subckt vref VDD T0 T1 T2 VSS",
}


@pytest.mark.parametrize("tag", sorted(GARBLED))
def test_missing_or_garbled_top_line_fails_one_line(blocks, tag):
    built, _ = blocks["vref"]
    copy = damaged_copy(built.ref_spice, "vref", GARBLED[tag], f"garbled_{tag}", f"top .subckt line {tag}")
    res = compare(blocks, "vref", copy, f"garbled_{tag}")
    assert not res.clean, res.summary()
    assert res.notes and "\n" not in res.notes[0] and str(copy) in res.notes[0], res.notes


def test_missing_reference_file_fails_one_line(blocks):
    gone = OUT / "damaged" / "no_such_reference.spice"
    res = compare(blocks, "vref", gone, "no_file")
    assert not res.clean and len(res.notes) == 1 and str(gone) in res.notes[0], res.notes
