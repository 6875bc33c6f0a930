"""Command-line front end: python -m somni {spec,gaps,check,signoff,datasheet}.

Errors from bad input, missing tools or failed simulations print one line and exit 2.
"""
from __future__ import annotations

import argparse
import sys

from . import check as chk
from . import datasheet, gaps, sim, spec
from .errors import SomniError


def cmd_spec(args) -> int:
    rows = spec.load(args.table)
    print(f"{'id':<18} {'block':<8} {'limit':<16} {'unit':<7} brief figure")
    for r in rows:
        held = f"  [held by {', '.join(r.held_by)}]" if r.held_by else ""
        print(f"{r.id:<18} {r.block:<8} {r.limit_text():<16} {r.unit:<7} {r.brief or '(project row)'}{held}")
    print("A brief row holds the brief's figure (or a tighter one); a figure not met yet is in spec/gaps.toml.")
    return 0


def cmd_gaps(args) -> int:
    print(gaps.render(gaps.load(table=args.table), table=args.table))
    return 0


def _run(blocks, rows_by_block, args, typical_only: bool) -> int:
    failed, pendings, measured_rows = [], [], []
    listed = gaps.load(table=args.table)

    def gap_of(r):
        return next((g for c in r.conds(args.full) if (g := gaps.listed(r.id, c.label, args.source, listed))), None)

    def gap_note(r) -> str:
        g = gap_of(r)
        return f"listed in spec/gaps.toml ({g.owner()})" if g else "NOT listed in spec/gaps.toml"

    for block in blocks:
        held = [r for r in rows_by_block[block] if r.held_by]
        rows = [r for r in rows_by_block[block] if not r.held_by]
        for r in held:        # measured and judged by the suite's tests (layout geometry, extraction)
            print(f"HELD     {block}.{r.id:<18} limit {r.limit_text()} {r.unit}: by {', '.join(r.held_by)} (make test)")
        if not rows:
            continue
        if not chk.has_bench(block):          # not measured: PENDING if listed in spec/gaps.toml, else a FAIL
            print(f"== {block} ==")
            for r in rows:
                pending = gap_of(r) is not None
                print(f"{'PENDING' if pending else 'FAIL'}  {r.id:<18} {r.param} [{r.unit}]  limit {r.limit_text()}: "
                      f"not measured, no bench (blocks/{block}/check.py); {gap_note(r)}")
                if not pending:
                    failed.append(f"{block}.{r.id}")
                else:
                    pendings.append(f"{block}.{r.id}")
            continue
        where = "at typical (tt; 27 C where the row holds it)" if typical_only else ("over the full corner set" if args.full else
                                                                 "at its corners")
        print(f"== {block}: measuring {len(rows)} row(s) {where} on the {args.source} netlist "
              f"(progress on stderr) ==", flush=True)
        results = chk.measure_block(block, rows, args.source, args.full, typical_only)
        measured_rows += results
        chk.record(block, results, args.source)
        datasheet.write(block, publish=getattr(args, "publish", False))
        print(chk.report(block, results))
        for x in results:
            if not x.ok:
                print(f"      {x.row.id}: {gap_note(x.row)}")
        failed += [f"{block}.{x.row.id}" for x in results if not x.ok]
        failed += chk.layout_verdict(block)
    print()
    if failed:
        print(chk.verdict(failed, measured_rows, listed), flush=True)
        return 1
    measured = [b for b in blocks if chk.has_bench(b)]
    print(f"PASS: {len(measured)} block(s) measured" + (f"; PENDING (no bench yet, listed in spec/gaps.toml): "
                                                           f"{', '.join(pendings)}" if pendings else ""))
    return 0


def cmd_check(args, typical_only: bool = False) -> int:
    rows = spec.load(args.table)
    by = spec.by_block(rows)
    if args.block:
        if args.block not in by:
            raise SomniError(f"{args.table}: no rows for block '{args.block}' (blocks: {', '.join(by)})")
        blocks = [args.block]
    else:
        blocks = list(by)
    return _run(blocks, by, args, typical_only)


def cmd_signoff(args) -> int:
    cmd_spec(args)
    print()
    rc = cmd_check(args, typical_only=True)
    print()
    cmd_gaps(args)
    return rc


def cmd_datasheet(args) -> int:
    print(datasheet.write(args.block, publish=args.publish))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m somni")
    ap.add_argument("--table", default=str(spec.TABLE), help="specification table (TOML)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("spec", help="print the specification table, brief figure beside limit")
    sub.add_parser("gaps", help="print spec/gaps.toml, the one list of figures not yet met")
    for name in ("check", "signoff"):
        p = sub.add_parser(name, help="measure rows against the table" if name == "check" else
                           "sign-off at typical of every block with a bench")
        p.add_argument("--block", default="")
        p.add_argument("--source", default="schematic", help="schematic | pex")
        p.add_argument("--full", action="store_true", help="use each row's full corner set")
        p.add_argument("--publish", action="store_true", help="also write docs/datasheets/<block>.md")
    p = sub.add_parser("datasheet", help="render a block's datasheet from its signoff.json")
    p.add_argument("--block", required=True)
    p.add_argument("--publish", action="store_true")
    args = ap.parse_args(argv)
    from pathlib import Path
    args.table = Path(args.table)
    sim.PROGRESS = args.cmd in ("check", "signoff")
    try:
        return {"spec": cmd_spec, "gaps": cmd_gaps, "check": cmd_check, "signoff": cmd_signoff,
                "datasheet": cmd_datasheet}[args.cmd](args)
    except SomniError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
