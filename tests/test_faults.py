"""The planted faults (tests/faults): a fixed list, each a file whose first line says it is a deliberate
test bug, each patch applying to a copy of the present code, each caught by a named test; the product
holds no fault switch."""
from __future__ import annotations

import re

import pytest

from somni import ROOT
from tests import faults
from tests.test_brief import brief_text, test_exists


def test_every_file_is_a_listed_fault_and_back():
    files = {p.stem for p in faults.HERE.iterdir() if p.suffix in (".patch", ".py")} - {"__init__", "__main__"}
    assert files == set(faults.BY_NAME), (sorted(files - set(faults.BY_NAME)), sorted(set(faults.BY_NAME) - files))
    assert len(faults.BY_NAME) == len(faults.FAULTS)
    for f in faults.FAULTS:
        assert faults.file_of(f.name).exists(), f.name


@pytest.mark.parametrize("name", sorted(faults.BY_NAME))
def test_first_line_says_deliberate_test_bug(name):
    first = faults.file_of(name).read_text().lstrip('"').splitlines()[0]
    assert first.startswith(f"{faults.HEADER} ({name}): "), first


@pytest.mark.parametrize("name", sorted(f.name for f in faults.FAULTS if f.target == "code"))
def test_patch_applies_to_a_copy_of_the_present_code(name, tmp_path):
    """A patch that no longer applies is a failure here, never a fault that silently stops being planted."""
    tree = faults.copy_tree(tmp_path / "tree")
    faults.apply_patch(name, tree, check_only=True)


def test_patch_that_does_not_apply_fails(tmp_path):
    tree = faults.copy_tree(tmp_path / "tree")
    target = tree / "blocks" / "dsm" / "layout.py"
    text = target.read_text()
    assert text.count("    devs = block_devices(ctx.subs, name)\n") == 1
    target.write_text(text.replace("    devs = block_devices(ctx.subs, name)\n", "    devs = list(block_devices(ctx.subs, name))\n"))
    with pytest.raises(RuntimeError, match="dsm_layout_mos_size.patch: does not apply to the present code"):
        faults.apply_patch("dsm_layout_mos_size", tree, check_only=True)


def test_patch_is_never_applied_to_the_product(tmp_path):
    with pytest.raises(AssertionError):
        faults.apply_patch("dsm_layout_open", ROOT, check_only=True)


def test_each_fault_names_a_test_and_the_brief():
    text = " ".join(brief_text().split())
    for f in faults.FAULTS:
        assert test_exists(f.test), (f.name, f.test)
        assert f.target in ("code", "netlist"), f.name
        assert not f.brief or f.brief in text, (f.name, f.brief)
        src = (ROOT / f.test.split("::")[0]).read_text()
        assert f'"{f.name}"' in src, f"{f.test} does not apply {f.name}"


def test_product_holds_no_fault_switch():
    """No parameter named fault, no branch on a fault's name, no fault module in somni/ or blocks/."""
    pat = re.compile(r'def [a-z_]+\(.*\bfault\b|\bfault *(==|!=) *"|\bplanted\.txt\b')
    bad = [f"{p.relative_to(ROOT)}:{i}" for d in ("somni", "blocks") for p in sorted((ROOT / d).rglob("*.py"))
           for i, ln in enumerate(p.read_text().splitlines(), 1) if pat.search(ln)]
    assert not bad, bad
    assert not list((ROOT / "blocks").rglob("faults.py")), "a fault module in the product"
