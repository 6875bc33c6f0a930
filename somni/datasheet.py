"""Markdown datasheet of a block, generated from build/<block>/signoff.json (never typed by hand)."""
from __future__ import annotations

import shutil
from pathlib import Path

from . import BLOCKS, BUILD, ROOT
from .signoff import load


def _cell(text: str) -> str:
    return str(text).replace("|", "\\|")


def _fmt(v) -> str:
    if v is None:
        return "n/a"
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def render(block: str) -> str:
    doc = load(block)
    rows = doc.get("rows", [])
    out = [f"# {block}: datasheet", "",
           f"Generated from `build/{block}/signoff.json` by `python -m somni datasheet --block {block}`. "
           f"Source netlist: {doc.get('source', 'n/a')}. {_run(doc, 'rows')}", "",
           "| parameter | unit | brief | limit | worst | pass | measured |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        lim = r["limit"]
        sd = r.get("spread") or {}
        meas = "; ".join(f"{k}: {_fmt(v)}" + (f" +-{sd[k]:.2f} (1 sigma of the estimator; judged "
                                              f"{_fmt(r['judged'][k])}, {r['spread_sigmas']} sigma)" if sd.get(k) is not None else "")
                         for k, v in r["measured"].items())
        if r.get("monte_carlo"):
            meas += f" (Monte Carlo: seed {r['monte_carlo']['seed']}, {r['monte_carlo']['samples']} samples)"
        out.append(f"| {_cell(r['param'])} | {r['unit']} | {_cell(r['brief'] or 'project row')} | {lim} | {_fmt(r['worst'])} | "
                   f"{'PASS' if r['pass'] else 'FAIL'} | {meas} |")
    if doc.get("long"):
        out += long_table(doc["long"], doc)
    for key in ("drc", "lvs", "pex"):
        if key in doc:
            out += ["", f"## {key.upper()}", "", "```", _pretty(doc[key]), "```"]
    plots = sorted((BLOCKS / block).glob("*.png")) + sorted((BUILD / block).glob("plots/*.png"))
    if plots:
        out += ["", "## Plots", ""] + [f"![{p.stem}]({p.name})" for p in plots]
    return "\n".join(out) + "\n"


def long_table(lg: dict, doc: dict | None = None) -> list[str]:
    """The long-record section (a block's long form writes it, e.g. `make dsm-long`): one line per
    record, SNDR with its estimator spread and the judged figure, SNR/THD where told from noise, FoM."""
    out = ["", f"## Long records ({lg['cycles']} cycles)", "", _run(doc, "long"), "",
           "| condition | thermal noise | SNDR (dB) | spread, 1 sigma (dB) | judged (dB) | SNR / THD | power (uW) | FoM (dB) |",
           "|---|---|---|---|---|---|---|---|"]
    for r in lg["records"]:
        out.append(f"| {r['cond']} | {'yes' if r['noise'] else 'no'} | {r['sndr_db']:.2f} | {_fmt(r.get('spread_db'))} | "
                   f"{_fmt(r.get('judged_db'))} | {_cell(r.get('split', 'n/a'))} | {r['power_uw']:.4f} | {r['fom_db']:.1f} |")
    if lg.get("floor"):
        f = lg["floor"]
        out += ["", f"Floor with noise against without (tt, lower half of the band, {f['bins']} bins): "
                    f"{f['stat_db']:+.2f} dB off the kT/C prediction of a {f['predicted_db']:.2f} dB rise, "
                    f"tolerance {f['tol_db']:.2f} dB: {'PASS' if f['pass'] else 'FAIL'}."]
    return out


def _run(doc: dict | None, key: str) -> str:
    """What wrote section ``key`` (signoff.runs), or that it was not recorded."""
    r = ((doc or {}).get("runs") or {}).get(key)
    return f"Run: `{r['command']}` at commit {r['commit']}." if r else "Run: not recorded."


def _pretty(d) -> str:
    import json
    return json.dumps(d, indent=1)


def write(block: str, publish: bool = False) -> Path:
    text = render(block)
    p = BUILD / block / "datasheet.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    plots = sorted((BLOCKS / block).glob("*.png")) + sorted((BUILD / block).glob("plots/*.png"))
    for q in plots:
        shutil.copyfile(q, p.parent / q.name) if q.parent != p.parent else None
    if publish:
        dest = ROOT / "docs" / "datasheets"
        dest.mkdir(parents=True, exist_ok=True)
        (dest / f"{block}.md").write_text(text)
        for q in plots:
            shutil.copyfile(q, dest / q.name)
        return dest / f"{block}.md"
    return p
