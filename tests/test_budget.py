"""The run's transistor-level budget is counted, never timed (somni/budget.py)."""
import json

from somni import budget


def test_totals_sum_by_kind():
    lines = [json.dumps({"kind": "modulator cycles", "n": 4128}), "", json.dumps({"kind": "Monte Carlo samples", "n": 30}),
             json.dumps({"kind": "modulator cycles", "n": 544})]
    assert budget.totals(lines) == {"modulator cycles": 4672, "Monte Carlo samples": 30}


def test_add_and_since(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "path", lambda: tmp_path / "budget.jsonl")
    budget.add("ngspice runs", 2)
    mark = budget.mark()
    budget.add("ngspice runs", 3)
    budget.add("layouts DRC-checked")
    assert budget.since(mark) == {"ngspice runs": 3, "layouts DRC-checked": 1}
    assert budget.since(0) == {"ngspice runs": 5, "layouts DRC-checked": 1}
