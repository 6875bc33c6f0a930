"""Extracted MiM capacitance (Magic C extraction simulated in ngspice) against the kit's
cap_mim_m3_1 model, C = ca*(W+dw)*(L+dw), with ca and dw read from the kit: within 5 %.
A double-counted plate overlap would add ~100 % and fail."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import klayout.db as kdb

from somni import BUILD
from somni.flow.pex import pex
from somni.flow.tools import pdk_root
from somni.layout.primitives import mim
from somni.sim import write_spiceinit

OUT = BUILD / "tests" / "layout_mimcap"
SIZES = [(2.0, 2.0), (10.0, 10.0), (5.0, 20.0)]


def kit_mim_coeffs() -> tuple[float, float]:
    """(ca in fF/um2, dw in um) from the kit's nominal capacitor parameters."""
    txt = (pdk_root() / "libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    ca = float(re.search(r"sw_cap_mim_ca\s*=\s*\{?\s*([-\d.]+(?:[eE][-+]?\d+)?)", txt).group(1))
    dw = float(re.search(r"sw_cap_mim_dw\s*=\s*\{?\s*([-\d.]+(?:[eE][-+]?\d+)?)", txt).group(1))
    return ca * 1e15, dw * 1e6


def test_kit_coefficients():
    ca, dw = kit_mim_coeffs()
    assert abs(ca - 2.0) < 1e-9 and abs(dw - 0.15) < 1e-9


def test_extracted_mim_capacitance():
    OUT.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = 0.001
    prims = [mim(ly, w, l) for w, l in SIZES]
    gds = OUT / "mims.gds"
    ly.write(str(gds))
    nets = []
    for p in prims:
        ref = OUT / f"{p.name}.spice"
        ref.write_text(p.spice)
        res = pex(gds, p.name, ref, p.name, OUT / p.name, "c")
        nets.append(res.netlist)
    deck = ["* MiM extracted capacitance", f".lib {pdk_root()}/libs.tech/combined/sky130.lib.spice tt"]
    deck += [f".include {n}" for n in nets]
    for i, p in enumerate(prims):
        deck += [f"V{i} t{i} 0 DC 0 AC 1", f"VB{i} b{i} 0 DC 0", f"X{i} t{i} b{i} {p.name}"]
    deck += [".control", "ac lin 1 1meg 1meg"]
    deck += [f"let c{i} = abs(imag(i(vb{i})))/(2*pi*1e6)" for i in range(len(prims))]
    deck += [f"echo SOMNI_C{i} $&c{i}" for i in range(len(prims))] + [".endc", ".end"]
    (OUT / "bench.spice").write_text("\n".join(deck) + "\n")
    write_spiceinit(OUT)            # the kit's spinit plus one OpenMP thread, as every harness run
    p = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=OUT, capture_output=True, text=True)
    (OUT / "ngspice.log").write_text(p.stdout + p.stderr)
    ca, dw = kit_mim_coeffs()
    for i, (w, l) in enumerate(SIZES):
        m = re.search(rf"SOMNI_C{i} (\S+)", p.stdout)
        assert m, p.stdout[-2000:] + p.stderr[-2000:]
        c_ext = float(m.group(1)) * 1e15
        c_kit = ca * (w + dw) * (l + dw)
        err = c_ext / c_kit - 1
        print(f"MiM {w}x{l}: extracted {c_ext:.2f} fF, kit {c_kit:.2f} fF, {100 * err:+.2f} %")
        assert abs(err) < 0.05, (w, l, c_ext, c_kit)


def test_remove_duplicates_synthetic():
    """somni.flow.mim.remove_duplicates on a made-up netlist: each device's duplicate (per unit, times
    m) leaves the capacitor between its nets, a dummy (both plates one net) takes nothing, a pair
    extracted below its duplicates is an error naming the nets."""
    import pytest
    from somni.flow.mim import parse_caps, remove_duplicates
    dup = lambda w, l: 1e-15 * w * l / 10          # 1 fF per 10 um2 of unit
    text = ("X1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nX2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2\n"
            "X3 b b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nC1 a b 35f\nC2 b 0 7f\n")
    out, rep = remove_duplicates(text, dup)
    caps = parse_caps(out)
    assert abs(caps[("a", "b")] - 5e-15) < 1e-20 and abs(caps[("0", "b")] - 7e-15) < 1e-20
    assert rep[("a", "b")] == pytest.approx((35e-15, 30e-15))
    with pytest.raises(ValueError, match="between a and b: extracted 29.00 fF"):
        remove_duplicates(text.replace("35f", "29f"), dup)
