"""The datasheet is generated from signoff.json: it names the run that wrote each section and prints
the long records with their spread and judged figure (synthetic documents, no simulation)."""
from somni import datasheet, signoff

DOC = {"block": "x", "source": "schematic", "rows": [],
       "long": {"cycles": 16384, "records": [
           {"cond": "tt/27C/0.60V", "noise": True, "sndr_db": 78.5, "spread_db": 0.7, "judged_db": 77.1,
            "split": "SNR 80.0 dB / THD -83.0 dB", "power_uw": 0.7735, "fom_db": 169.6},
           {"cond": "tt/27C/0.60V", "noise": False, "sndr_db": 82.0, "power_uw": 0.7735, "fom_db": 173.1}],
           "floor": {"stat_db": 0.3, "tol_db": 0.9, "predicted_db": 3.8, "bins": 32, "pass": True}},
       "runs": {"rows": {"command": "python -m somni check --block x", "commit": "abc1234"}}}


def test_datasheet_names_each_sections_run(monkeypatch):
    monkeypatch.setattr(datasheet, "load", lambda block: DOC)
    text = datasheet.render("x")
    assert "Run: `python -m somni check --block x` at commit abc1234." in text
    assert "Run: not recorded." in text.split("## Long records")[1]       # the long section's run is absent


def test_long_table_prints_spread_and_judged():
    lines = datasheet.long_table(DOC["long"], DOC)
    noisy = next(l for l in lines if l.startswith("| tt/27C/0.60V | yes"))
    assert "| 78.50 | 0.7 | 77.1 |" in noisy and "169.6" in noisy
    quiet = next(l for l in lines if l.startswith("| tt/27C/0.60V | no"))
    assert "| 82.00 | n/a | n/a |" in quiet
    assert any("+0.30 dB off the kT/C prediction of a 3.80 dB rise" in l and "PASS" in l for l in lines)


def test_run_id_names_command_and_commit():
    r = signoff.run_id()
    assert r["command"].startswith("python") and r["commit"]


def test_command_names_the_module_not_the_path():
    from somni import ROOT
    assert signoff.command([str(ROOT / "somni" / "__main__.py"), "check", "--block", "dsm"]) == \
        "python -m somni check --block dsm"
    assert signoff.command([str(ROOT / "blocks" / "dsm" / "longform.py"), "long"]) == "python -m blocks.dsm.longform long"
    assert signoff.command(["/elsewhere/tool.py", "x"]) == "python /elsewhere/tool.py x"
