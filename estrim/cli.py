"""estrim command line: the designer's steps as subcommands."""
from __future__ import annotations

import argparse
import sys

from . import EstrimError

BLOCKS_WITH_SPEC = ("opamp",)


def _corners(args):
    from . import pdk
    if args.corners:
        return [pdk.parse_corner(c) for c in args.corners.split(",")]
    return pdk.short_grid() if args.short else pdk.full_grid()


def cmd_spec(args):
    if args.block not in BLOCKS_WITH_SPEC:
        raise EstrimError(f"no specification bench for block '{args.block}' yet: choose one of {', '.join(BLOCKS_WITH_SPEC)}")
    from .blocks.opamp import check
    mc_runs = args.mc if args.mc is not None else (50 if args.short else 200)
    if mc_runs < 0:
        raise EstrimError(f"--mc must be zero or positive, got {mc_runs}")
    ok, _, _ = check.run(_corners(args), mc_runs, kit_crosscheck=not args.short)
    return 0 if ok else 1


def cmd_size(args):
    from .blocks.opamp import size
    size.main()
    return 0


def cmd_pelgrom(args):
    from .spice import pelgrom
    pelgrom.main()
    return 0


def cmd_gmid(args):
    from .spice import gmid
    gmid.load(force=True)
    return 0


def cmd_views(args):
    from .views import symbol, veriloga
    import shutil
    print(f"wrote {symbol.write_opamp()}")
    res = veriloga.build()
    shutil.copyfile(res["va"], symbol.VIEWS / "estrim_opamp.va")
    print(f"wrote {symbol.VIEWS / 'estrim_opamp.va'}")
    return 0 if res["ok"] else 1


def cmd_datasheet(args):
    from .views import datasheet
    datasheet.generate()
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="estrim", description="design, verify and hand over the estrim op-amp subsystem")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("spec", help="hold a block's figures against its specification table")
    s.add_argument("block")
    s.add_argument("--short", action="store_true", help="typical and the two extreme corners, 50-run Monte Carlo")
    s.add_argument("--corners", help="comma-separated corner names, e.g. tt_27C_3v3,ss_125C_2v7")
    s.add_argument("--mc", type=int, help="Monte Carlo runs for the offset")
    s.set_defaults(fn=cmd_spec)
    s = sub.add_parser("size", help="gm/ID hand analysis: write the op-amp's params.json")
    s.add_argument("block", choices=["opamp"])
    s.set_defaults(fn=cmd_size)
    sub.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models").set_defaults(fn=cmd_pelgrom)
    sub.add_parser("gmid", help="rebuild the gm/ID look-up tables").set_defaults(fn=cmd_gmid)
    sub.add_parser("views", help="symbol and Verilog-A model (from the last spec run)").set_defaults(fn=cmd_views)
    sub.add_parser("datasheet", help="docs/datasheet.md from the last run's JSON").set_defaults(fn=cmd_datasheet)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except EstrimError as e:
        print(f"estrim: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
