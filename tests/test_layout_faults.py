"""Planted layout faults, each caught by the named check; controls pass the same check."""
from __future__ import annotations

import concurrent.futures as cf
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from somni import BUILD, ROOT
from somni.flow.drc import drc, klayout_drc, lydrc_deck, lydrc_drc, magic_drc
from somni.flow.lvs import lvs
from somni.layout.primitives import island_fingers, mim_array, mos
from somni.layout.routing import Box
from somni.layout.rules import GRID_NM, LAYERS, r

OUT = BUILD / "tests" / "layout_faults"


def _layout():
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly


def _li(ly, name):
    return ly.layer(*LAYERS[name])


def _pair_of_nfets(gap_nm: int, tag: str):
    """Two nfets side by side with diffusion spacing gap_nm (difftap.3 in the clean case)."""
    ly = _layout()
    p = mos(ly, "nfet_01v8", 1.0, 0.5, nf=2)
    top = ly.create_cell(f"pair_{tag}")
    dx = p.cell.bbox_per_layer(_li(ly, "diff")).right + gap_nm
    top.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(dx, 0)))
    # merge the implants across the gap (separate implants would need nsdm.1 spacing)
    for imp in ("nsdm", "psdm"):
        b = p.cell.bbox_per_layer(_li(ly, imp))
        top.shapes(_li(ly, imp)).insert(kdb.Box(b.right - 2 * GRID_NM, b.bottom, b.left + dx + 2 * GRID_NM, b.top))
    gds = OUT / f"pair_{tag}.gds"
    ly.write(str(gds))
    return gds, top.name


def _wide_row(island, tag: str):
    """Seven 6 um fingers (L = 0.5 um): in one diffusion 5.75 um long (just past licon.12's 5.7 um);
    cut into islands of island_fingers(0.5) = 6 and 1 fingers in the clean case."""
    ly = _layout()
    p = mos(ly, "nfet_01v8", 6.0, 0.5, nf=7, island=island, name=f"wide_{tag}")
    gds = OUT / f"wide_{tag}.gds"
    ly.write(str(gds))
    return gds, p.name


def _mim_arrays(gap_um: float, tag: str):
    ly = _layout()
    p = mim_array(ly, {"A": 1, "B": 1}, 3.0, 3.0, name=f"mimarr_{tag}", gap=gap_um)
    gds = OUT / f"mimarr_{tag}.gds"
    ly.write(str(gds))
    return gds, p.name


def _drc_job(args):
    gds, top, tag = args
    return tag, drc(gds, top, OUT / f"drc_{tag}", threads=1)


@pytest.fixture(scope="module")
def drc_results():
    OUT.mkdir(parents=True, exist_ok=True)
    step = GRID_NM
    jobs = [(*_pair_of_nfets(r("difftap.3"), "ok"), "space_ok"),
            (*_pair_of_nfets(r("difftap.3") - step, "cut"), "space_cut"),
            (*_mim_arrays(r("capm.2a") / 1000, "ok"), "mim_ok"),
            (*_mim_arrays((r("capm.2a") - step) / 1000, "cut"), "mim_cut"),
            (*_wide_row(island_fingers(0.5), "ok"), "licon12_ok"),
            (*_wide_row(None, "cut"), "licon12_cut")]
    with cf.ThreadPoolExecutor(2) as ex:
        return dict(ex.map(_drc_job, jobs))


def test_spacing_cut_one_grid_step(drc_results):
    ok, cut = drc_results["space_ok"], drc_results["space_cut"]
    assert ok.clean, ok.summary()
    assert not cut.clean
    assert cut.klayout.by_rule.get("difftap.3", 0) > 0, cut.klayout.by_rule
    assert any("diff/tap.3" in k for k in cut.magic.by_rule), cut.magic.by_rule


def test_mim_spacing_cut(drc_results):
    ok, cut = drc_results["mim_ok"], drc_results["mim_cut"]
    assert ok.clean, ok.summary()
    assert not cut.clean
    assert cut.klayout.by_rule.get("capm.2a", 0) > 0, cut.klayout.by_rule
    assert any("capm.2a" in k for k in cut.magic.by_rule), cut.magic.by_rule


def test_wide_fingers_islands(drc_results):
    """licon.12 (sky130A.lydrc, FEOL): a gate's diffusion more than 5.7 um wide both ways.  Wide
    fingers cut into islands by mos(island=) are clean on the three decks; one diffusion 50 nm past
    5.7 um fails."""
    ok, cut = drc_results["licon12_ok"], drc_results["licon12_cut"]
    assert island_fingers(0.5) == 6
    assert ok.clean, ok.summary()
    assert cut.lydrc.by_rule.get("licon.12", 0) > 0, cut.lydrc.by_rule


def test_drc_invalid_run_fails():
    """A run that cannot read the layout (wrong top cell) is invalid on the three decks."""
    OUT.mkdir(parents=True, exist_ok=True)
    gds, top = _pair_of_nfets(r("difftap.3"), "inv")
    k = klayout_drc(gds, "no_such_cell", OUT / "drc_inv")
    y = lydrc_drc(gds, "no_such_cell", OUT / "drc_inv")
    m = magic_drc(gds, "no_such_cell", OUT / "drc_inv")
    for d in (k, y, m):
        assert not d.valid and not d.clean, d


def test_lydrc_copy_has_feol_on(tmp_path):
    """The run-time copy of sky130A.lydrc switches FEOL on (the kit file keeps FEOL = false); a deck
    without that line is refused, not run with the group off."""
    import re
    deck = lydrc_deck(tmp_path / "a", threads=1).read_text()
    assert re.search(r"^FEOL\s*=\s*true", deck, re.M) and not re.search(r"^FEOL\s*=\s*false", deck, re.M)
    assert re.search(r"^threads\(1\)", deck, re.M)
    bad = tmp_path / "nokit.lydrc"
    bad.write_text(deck)                       # FEOL already true: no 'false' line to switch
    with pytest.raises(RuntimeError, match="expected one 'FEOL = false' line"):
        lydrc_deck(tmp_path / "b", src=bad)


# ------------------------------------------------------------------- LVS faults
def _nfet(tag: str, w: float = 1.0):
    ly = _layout()
    p = mos(ly, "nfet_01v8", w, 0.5, nf=2, name=f"nf_{tag}")
    return ly, p


def _write(ly, p, tag, spice=None):
    gds = OUT / f"lvs_{tag}.gds"
    ly.write(str(gds))
    ref = OUT / f"lvs_{tag}.spice"
    ref.write_text(spice or p.spice)
    return gds, p.name, ref


def _lvs_cases():
    cases = {}
    ly, p = _nfet("ok")
    cases["ok"] = _write(ly, p, "ok")
    # device mis-sized in layout: drawn W=1.2 um, schematic says 1.0 um
    ly, p = _nfet("size", 1.2)
    ref_spice = p.spice.replace("W=1.2", "W=1")
    cases["size"] = _write(ly, p, "size", ref_spice)
    # two nets shorted: a met1 bar from the gate strap down onto the first source strap
    ly, p = _nfet("short")
    g = p.pins["G"][1]
    s = p.pins["S"][1]
    x0 = s.x0
    p.cell.shapes(_li(ly, "met1")).insert(kdb.Box(x0, s.y0, x0 + r("m1.1") + 2 * GRID_NM, g.y1))
    cases["short"] = _write(ly, p, "short")
    # net opened: the via1 cuts between the drain straps and the met2 drain bus removed
    ly, p = _nfet("open")
    p.cell.shapes(_li(ly, "via")).clear()
    cases["open"] = _write(ly, p, "open")
    # pin label missing: the D text (and its pin shape) removed
    ly, p = _nfet("nopin")
    sh = p.cell.shapes(_li(ly, "met2.pin"))
    sh.clear()
    cases["nopin"] = _write(ly, p, "nopin")
    return cases


@pytest.fixture(scope="module")
def lvs_results():
    OUT.mkdir(parents=True, exist_ok=True)
    cases = _lvs_cases()

    def one(item):
        tag, (gds, top, ref) = item
        return tag, lvs(gds, top, ref, top, OUT / f"lvs_{tag}")

    with cf.ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, cases.items()))


def test_lvs_control_passes(lvs_results):
    assert lvs_results["ok"].clean, lvs_results["ok"].summary()


def test_lvs_missized_device_property_error(lvs_results):
    r_ = lvs_results["size"]
    assert r_.property_errors >= 1 and not r_.clean, r_.summary()


def test_lvs_short(lvs_results):
    r_ = lvs_results["short"]
    assert not r_.match and not r_.clean, r_.summary()


def test_lvs_open(lvs_results):
    r_ = lvs_results["open"]
    assert not r_.clean, r_.summary()
    assert not r_.match or r_.pin_errors > 0


def test_lvs_missing_pin(lvs_results):
    r_ = lvs_results["nopin"]
    assert r_.pin_errors > 0 and not r_.clean, r_.summary()


# ------------------------------------------------------------------- CLI
def test_cli_missing_tool_one_line():
    env = dict(os.environ, PATH="/nonexistent")
    p = subprocess.run([sys.executable, "-m", "somni.flow", "lvs", "--block", "prim"], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    assert p.returncode != 0
    lines = (p.stdout + p.stderr).strip().splitlines()
    assert len(lines) == 1 and "magic" in lines[0] and "Traceback" not in p.stderr, lines


def test_cli_lvs_prim_block():
    import json
    p = subprocess.run([sys.executable, "-m", "somni.flow", "lvs", "--block", "prim"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.startswith("lvs prim: PASS")
    doc = json.loads((BUILD / "prim" / "signoff.json").read_text())
    assert doc["lvs"]["clean"] and doc["lvs"]["property_errors"] == 0
