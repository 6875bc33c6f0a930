"""CI's time as a figure: .ci/run on a clean clone pinned to 2 cores (row ci_time), recorded in
spec/ci_time.toml by `make ci-time` (python -m somni.citime).

The record holds the command, the commit measured, the cores, the wall time and pytest's closing line; a
test (tests/test_budget.py) holds it against the row and spec/gaps.toml, like any measured figure.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import BUILD, ROOT
from .errors import SpecError
from .spec import read_toml

RECORD = ROOT / "spec" / "ci_time.toml"
CORES = "0,1"
FIELDS = {"commit": str, "command": str, "cores": int, "seconds": (int, float), "exit": int, "summary": str}


def load(path: Path = RECORD) -> dict:
    """The record; a missing file or a missing or mistyped field is a one-line SpecError naming it."""
    doc = read_toml(path, "CI time record")
    for f, t in FIELDS.items():
        if f not in doc:
            raise SpecError(f"{path}: field '{f}' is missing")
        if not isinstance(doc[f], t) or isinstance(doc[f], bool):
            raise SpecError(f"{path}: field '{f}' must be {getattr(t, '__name__', 'a number')}, got {doc[f]!r}")
    return doc


def minutes(rec: dict) -> float:
    """The figure the row judges (pure): NaN unless the run passed (exit 0, a pytest line with passed and
    no failed) on 2 cores, so a failed, cut or wider run is never a pass."""
    ok = (rec["exit"] == 0 and rec["cores"] == 2 and re.search(r"\b\d+ passed\b", rec["summary"])
          and not re.search(r"\b\d+ (failed|error)", rec["summary"]))
    return rec["seconds"] / 60.0 if ok else float("nan")


def sentence(rec: dict, limit_min: float) -> str:
    """The README's words for a record (pure): commit, command, pytest's line, the minutes and whether they
    are within the row's limit.  README.md must hold this sentence for the current record (tests/test_budget.py),
    so a new record cannot leave an older figure standing there."""
    m = minutes(rec)
    verdict = ("no figure: the run did not pass on 2 cores" if m != m else
               f"within the {limit_min:g} min of row ci_time" if m <= limit_min else
               f"over the {limit_min:g} min of row ci_time, listed in spec/gaps.toml")
    return (f"at {rec['commit']}, `{rec['command']}`: \"{rec['summary']}\", {rec['seconds']:.0f} s from start to end, "
            f"{rec['seconds'] / 60:.1f} min on {rec['cores']} cores: {verdict}.")


def measure(cores: str = CORES) -> dict:
    """Clone the committed tree into a temporary folder with ../shared beside it, run .ci/run there with an
    empty HOME on ``cores``, and return the record."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    work = Path(tempfile.mkdtemp(dir=BUILD if BUILD.exists() else None, prefix="ci_time_"))
    subprocess.run(["git", "clone", "-q", str(ROOT), str(work / "main")], check=True)
    (work / "shared").symlink_to((ROOT.parent / "shared").resolve())
    home = tempfile.mkdtemp(prefix="home_")
    cmd = ["taskset", "-c", cores, "bash", ".ci/run"]
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=work / "main", env={**os.environ, "HOME": home}, capture_output=True, text=True)
    secs = time.monotonic() - t0
    (work / "ci.log").write_text(p.stdout + p.stderr)
    lines = [ln.strip("= ") for ln in p.stdout.splitlines() if re.search(r"\b(passed|failed)\b.* in [\d.]+s", ln)]
    shutil.rmtree(home, ignore_errors=True)
    return {"commit": commit, "command": f"HOME=$(mktemp -d) {' '.join(cmd)} (clean clone, ../shared beside it)",
            "cores": len(cores.split(",")), "seconds": round(secs, 1), "exit": p.returncode,
            "summary": lines[-1] if lines else "no pytest summary line"}


def write(rec: dict, path: Path = RECORD) -> None:
    text = "# CI's time on a clean clone (row ci_time), written by make ci-time (python -m somni.citime)\n"
    text += "".join(f"{k} = {rec[k]!r}\n".replace("'", '"') if isinstance(rec[k], str) else f"{k} = {rec[k]}\n"
                    for k in FIELDS)
    path.write_text(text)


if __name__ == "__main__":
    r = measure()
    write(r)
    from .spec import row
    print("README.md, 'CI's time', must now read: " + sentence(r, row("ci_time").limit))
    print(f"ci_time: {r['seconds'] / 60:.1f} min on {r['cores']} cores at {r['commit']}: {r['summary']} "
          f"(exit {r['exit']}); written to {RECORD}")
    sys.exit(0 if r["exit"] == 0 else 1)
