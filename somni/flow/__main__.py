"""python -m somni.flow drc|lvs|pex --block NAME

Imports blocks.NAME.layout, calls build(build/NAME/layout/), runs the step, prints one
verdict line, records the result in build/NAME/signoff.json and exits non-zero on failure.
LVS also holds the reference's top .subckt ports to the block's interface (the pin order of the
symbol named after the top, under blocks/): port_order=ok|wrong|unchecked (no such symbol).
"""
from __future__ import annotations

import argparse
import importlib
import sys
import time

from .. import BUILD, ROOT
from ..signoff import update_section
from .tools import ToolMissing, need


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m somni.flow")
    ap.add_argument("step", choices=["drc", "lvs", "pex"])
    ap.add_argument("--block", required=True)
    ap.add_argument("--mode", choices=["c", "rc", "both"], default="both", help="pex only")
    ap.add_argument("--threads", type=int, default=2, help="KLayout DRC threads")
    a = ap.parse_args(argv)
    tools = {"drc": ["klayout", "magic"], "lvs": ["magic", "netgen"], "pex": ["magic"]}[a.step]
    try:
        for t in tools:
            need(t)
    except ToolMissing as e:
        print(f"{a.step} {a.block}: ERROR {e}")
        return 2
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        mod = importlib.import_module(f"blocks.{a.block}.layout")
    except ModuleNotFoundError as e:
        print(f"{a.step} {a.block}: ERROR no layout for block ({e})")
        return 2
    work = BUILD / a.block / "layout"
    t0 = time.time()
    built = mod.build(work)
    tb = time.time() - t0
    try:
        if a.step == "drc":
            from .drc import drc
            res = drc(built.gds, built.top, work / "drc", a.threads)
            s = res.summary()
            s.update(gds=str(built.gds), top=built.top, build_seconds=round(tb, 2))
            update_section(a.block, "drc", s)
            ok = res.clean
            print(f"drc {a.block}: {'PASS' if ok else 'FAIL'} {res.line()}"
                  f" [{sum(d.seconds for d in res.decks):.1f}s]")
        elif a.step == "lvs":
            from .lvs import lvs
            res = lvs(built.gds, built.top, built.ref_spice, built.ref_subckt, work / "lvs")
            s = res.summary()
            s.update(top=built.top, reference=str(built.ref_spice), ref_subckt=built.ref_subckt)
            update_section(a.block, "lvs", s)
            ok = res.clean
            print(f"lvs {a.block}: {'PASS' if ok else 'FAIL'} match={res.match} "
                  f"property_errors={res.property_errors} pin_errors={res.pin_errors} port_order={res.port_order}"
                  f"{' ' + '; '.join(res.notes) if res.notes else ''} [{res.seconds:.1f}s]")
        else:
            from .pex import pex
            modes = ["c", "rc"] if a.mode == "both" else [a.mode]
            out = {}
            for m in modes:
                flat = m == "c" and getattr(mod, "PEX_FLAT", False)     # block opts in to a flat C extraction
                r = pex(built.gds, built.top, built.ref_spice, built.ref_subckt, work / f"pex_{m}", m, flat=flat)
                out[m] = r.summary()
            s = {"netlist": out[modes[-1]]["netlist"], **out}
            post = getattr(mod, "post_pex", None)     # block hook: bench netlist from the extraction
            if post is not None:
                s["bench_netlist"] = str(post(built, {m: v["netlist"] for m, v in out.items()}, work))
            update_section(a.block, "pex", s)
            ok = all(v["caps"] > 0 for v in out.values())
            print(f"pex {a.block}: {'PASS' if ok else 'FAIL'} "
                  + " ".join(f"{m}: {v['netlist']} ({v['caps']} C, {v['resistors']} R)" for m, v in out.items()))
    except ToolMissing as e:
        print(f"{a.step} {a.block}: ERROR {e}")
        return 2
    except RuntimeError as e:
        print(f"{a.step} {a.block}: FAIL {e}")
        update_section(a.block, a.step, {"clean": False, "error": str(e)})
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
