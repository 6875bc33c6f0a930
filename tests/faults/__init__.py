"""The planted faults: a fixed list, run on every design by CI (FAULTS).

Each fault is one file in this folder whose first line begins "DELIBERATE TEST BUG (<name>)": a patch
of the code (``<name>.patch``, applied by ``git apply`` to a copy of the tree under build/) or an edit
of a copied netlist (``<name>.py`` with ``apply(src, out) -> out``).  Nothing here is a switch in the
product: the product is never patched, and the copy goes through the product's own gate.  FAULTS says,
per fault, the brief's words it stands for (empty for the project's own), what it is applied to, the
gate that must catch it and the test that runs that gate.
"""
from __future__ import annotations

import importlib
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from somni import BUILD, ROOT

HERE = Path(__file__).parent
HEADER = "DELIBERATE TEST BUG"
TREE = ("somni", "blocks", "spec")      # what a patched copy holds: the product's code, netlists and table


@dataclass(frozen=True)
class Fault:
    name: str
    brief: str          # the brief's words for this fault ("" for the project's own)
    target: str         # "code" (a .patch) or "netlist" (a .py edit of a copied netlist)
    gate: str           # the gate that must catch it
    test: str           # tests/<file>.py::<test> that applies it and runs the gate


FAULTS = (
    Fault("dsm_ci1_half", "the integrator feedback capacitor halved, which drops SNDR", "netlist",
          "int_swing row at tt/27C/0.80V (the SNDR drop itself: spec/gaps.toml fault_ci1_sndr_drop)",
          "tests/test_dsm_loop.py::test_fault_ci1_halved_fails_check"),
    Fault("dsm_x1_short", "an integrator output shorted to virtual ground", "netlist",
          "sndr row at tt/27C/0.60V (bitstream stuck: -inf dB)", "tests/test_dsm_loop.py::test_fault_x1_shorted"),
    Fault("dsm_vx1_leak", "", "netlist",
          "sndr row at ff/27C/0.60V alone among the conditions CI holds it at (the loop fitted to a 256-cycle record)",
          "tests/test_dsm_loop.py::test_fault_vx1_leak_fails_sndr_at_ff_alone"),
    Fault("dsm_pn_skew", "one inverter P/N ratio skewed past the trim range", "netlist",
          "int_trip row, worst of tt/ss/ff at 0.6 V (no trim code reaches mid-rail)",
          "tests/test_dsm_circuit.py::test_fault_pn_skew_fails_trip"),
    Fault("dsm_nonovl_unboosted", "", "netlist",
          "break before make of the switch phases (diag.phase_overlaps)",
          "tests/test_dsm_clock.py::test_fault_unboosted_nonoverlap_overlaps"),
    Fault("dsm_layout_mim_space", "a cut MiM spacing", "code",
          "DRC capm.2a on sky130A_mr.drc and on Magic", "tests/test_dsm_layout.py::test_fault_mim_spacing_cut_fails_drc"),
    Fault("dsm_layout_mos_size", "a key device mis-sized", "code",
          "LVS property error", "tests/test_dsm_layout.py::test_fault_missized_device_property_error"),
    Fault("dsm_layout_short", "a net shorted or opened in the layout", "code",
          "LVS: no match", "tests/test_dsm_layout.py::test_fault_short_fails_lvs"),
    Fault("dsm_layout_open", "a net shorted or opened in the layout", "code",
          "LVS: no match", "tests/test_dsm_layout.py::test_fault_open_fails_lvs"),
    Fault("vref_mh_half", "the high-threshold reference device mis-sized, which breaks TC", "netlist",
          "tc_trim row at tt/27C/0.60V", "tests/test_vref_fault.py::test_mh_half_width_fails_check"),
    Fault("bias_no_startup", "", "netlist",
          "bias_startup row at ss/0C/0.55V (settled below bias_iout: stuck, inf)",
          "tests/test_bias.py::test_fault_no_startup_stuck"),
    Fault("cells_inv_skew", "", "netlist",
          "cells_rf_tt row (equal rise and fall)", "tests/test_cells_fault.py::test_skewed_inverter_caught"),
    Fault("cells_poly7_short", "", "code",
          "DRC poly.7 on sky130A.lydrc with FEOL (and on Magic without lvtn)",
          "tests/test_cells_layout.py::test_planted_poly7_fails_drc"),
)
BY_NAME = {f.name: f for f in FAULTS}


def file_of(name: str) -> Path:
    f = BY_NAME[name]
    return HERE / f"{name}.{'patch' if f.target == 'code' else 'py'}"


def netlist_edit(name: str):
    """The module of a netlist fault (its ``apply(src, out)`` writes the faulted copy)."""
    assert BY_NAME[name].target == "netlist", name
    return importlib.import_module(f"tests.faults.{name}")


def faulted_netlist(name: str, src: Path) -> Path:
    """The netlist fault ``name`` applied to a copy of ``src``: build/faults/<name>.spice."""
    return netlist_edit(name).apply(Path(src), BUILD / "faults" / f"{name}.spice")


def copy_tree(dst: Path) -> Path:
    """A fresh copy of the product (somni/, blocks/, spec/) at ``dst``, without caches."""
    dst = Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for d in TREE:
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__", "*.pyc", "*.png"))
    return dst


def apply_patch(name: str, tree: Path, check_only: bool = False) -> None:
    """``git apply`` the fault's patch to the copy ``tree`` (never to the product).  The copy is cut off
    from any enclosing repository (GIT_CEILING_DIRECTORIES), so the paths resolve inside it."""
    tree = Path(tree).resolve()
    assert ROOT.resolve() not in (tree, *tree.parents) or (BUILD.resolve() in tree.parents), tree
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.parent))
    args = ["git", "apply", *(["--check"] if check_only else []), str(file_of(name))]
    p = subprocess.run(args, cwd=tree, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{file_of(name).name}: does not apply to the present code: {p.stderr.strip()}")


def patched_tree(name: str, dst: Path) -> Path:
    """A copy of the tree with the fault's patch applied."""
    tree = copy_tree(dst)
    apply_patch(name, tree)
    return tree


def run_in(tree: Path, code: str, build: Path) -> str:
    """Run Python ``code`` on the copy ``tree`` (its own somni/blocks, build folder ``build``); its stdout.
    A failure is an error naming the copy, never a pass."""
    env = dict(os.environ, PYTHONPATH=str(tree), SOMNI_BUILD=str(build))
    p = subprocess.run([sys.executable, "-c", code], cwd=tree, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{tree}: {p.stderr.strip().splitlines()[-1] if p.stderr.strip() else 'exit ' + str(p.returncode)}")
    return p.stdout


def planted(stdout: str) -> list[str]:
    """The 'planted: ...' lines a patched generator prints (a patch that planted nothing is no test)."""
    return re.findall(r"^planted: (.+)$", stdout, re.M)


# ------------------------------------------------------------------ netlist helpers (shared by the edits)
def joined(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", ln, re.I)), None)
    if start is None:
        raise RuntimeError(f"no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def write(out: Path, text: str) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
