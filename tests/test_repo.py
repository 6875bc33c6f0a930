"""Rules of the tree: nothing skipped, threaded or timed; every test input committed."""
from __future__ import annotations

import re
import subprocess

from somni import ROOT

# The words the tree must not hold, each written in two halves so that this file does not hold them.
_WORDS = [("mark\\.(sk", "ip|xf" + "ail)"), ("sk", "ipif"), ("run", "slow"), ("pytest\\.sk", "ip"),
          ("pytest\\.xf", "ail"), ("importor", "skip"), ("num_thr", "eads=[2-9]"), ("DSM_THR", "EADS"),
          ("time", "out=")]
FORBIDDEN = re.compile("|".join(a + b for a, b in _WORDS))


def test_nothing_skipped_threaded_or_timed():
    """No skip/xfail, no second ngspice thread, no wall-clock bound anywhere in the code or tests."""
    bad = []
    for folder in ("somni", "blocks", "tests"):
        for f in sorted((ROOT / folder).rglob("*.py")):
            for i, line in enumerate(f.read_text().splitlines(), 1):
                if FORBIDDEN.search(line):
                    bad.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    for f in ("Makefile", ".ci/run", "pytest.ini"):
        for i, line in enumerate((ROOT / f).read_text().splitlines(), 1):
            if FORBIDDEN.search(line):
                bad.append(f"{f}:{i}: {line.strip()}")
    assert not bad, bad


def _git(*args: str) -> list[str]:
    out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, f"git {' '.join(args)}: {out.stderr.strip()}"
    return [l for l in out.stdout.splitlines() if l.strip()]


def test_fixtures_and_cases_are_committed():
    """Every file under tests/cases/ and tests/fixtures/ is tracked, even where .gitignore hides its
    extension (.spef, .def, .log: git add -f)."""
    dirs = [d for d in ("tests/cases", "tests/fixtures") if (ROOT / d).is_dir()]
    assert dirs, "tests/cases is missing"
    untracked = _git("ls-files", "--others", "--exclude-standard", "--", *dirs)
    ignored = _git("ls-files", "--others", "--ignored", "--exclude-standard", "--", *dirs)
    assert not untracked, f"untracked test inputs (git add them): {untracked}"
    assert not ignored, f"test inputs hidden by .gitignore (git add -f them): {ignored}"


def test_gitignore_hides_generated_output():
    pats = (ROOT / ".gitignore").read_text().split()
    for p in ("build/", "*.gds", "*.raw", "*.spef", "*.def", "*.log"):
        assert p in pats, p
