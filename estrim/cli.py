"""estrim command line: the designer's steps as subcommands."""
from __future__ import annotations

import argparse
import sys

from . import EstrimError



def _corners(args):
    from . import pdk
    if args.corners:
        return [pdk.parse_corner(c) for c in args.corners.split(",")]
    return pdk.short_grid() if args.short else pdk.full_grid()


def _block(name, allowed):
    if name not in allowed:
        raise EstrimError(f"block '{name}' has no such step yet: choose one of {', '.join(allowed)}")
    return name


def cmd_spec(args):
    """Each block's check module owns its CLI entry `cli(args, corners) -> bool`; corners is None unless
    --corners was given, so the block picks its own short/full grid.  A corner subset or --mc 0 is a
    partial run: labelled so, written to spec_partial.json, and exit 1 unless --partial asks for it."""
    import importlib
    from .blocks import spec
    _block(args.block, _blocks_with("check", "cli"))
    if args.mc is not None and args.mc < 0:
        raise EstrimError(f"--mc must be zero or positive, got {args.mc}")
    if args.corners is not None and not args.corners.strip(","):
        raise EstrimError("--corners is empty: name at least one corner, e.g. tt_27C_3v3, or leave it out")
    corners = _corners(args) if args.corners else None
    why = [w for w, on in ((f"corners {args.corners}", bool(args.corners)), ("no Monte Carlo (--mc 0)", args.mc == 0),
                           ("asked with --partial", args.partial and not args.corners and args.mc != 0)) if on]
    spec.FORM["partial"] = ", ".join(why) or None
    start = len(spec.VERDICTS)
    mod = importlib.import_module(f"estrim.blocks.{args.block}.check")
    mod.cli(args, corners)
    verdicts = spec.VERDICTS[start:]
    if spec.FORM["partial"] and not args.partial:
        print(f"partial run ({spec.FORM['partial']}): not a sign-off; pass --partial to ask for one")
    spec.print_open(spec.open_rows())
    return spec.exit_status(verdicts, args.partial)


def cmd_open(args):
    """`estrim open`: print the list of figures not yet met; --check holds it against the sign-off
    tables in build/; --release fails while it holds a row."""
    from .blocks import spec
    rows = spec.open_rows()
    spec.print_open(rows)
    rc = 0
    if args.check:
        seen = spec.measured_open()
        for r in rows:
            print(f"  {r['block']}/{r['key']} as measured: " + ("; ".join(seen.get((r['block'], r['key']), []))
                                                             or "measured in no sign-off table"))
        problems = spec.open_check()
        for p in problems:
            print(f"  OPEN LIST NOT TRUE: {p}")
        print(f"open list check: {'PASS' if not problems else 'FAIL'} ({len(problems)} problem(s))")
        rc = 1 if problems else 0
    if args.release and rows:
        print(f"no release: {len(rows)} figure(s) not yet met")
        rc = 1
    return rc


def _blocks_with(module: str, attr: str | None = None) -> tuple[str, ...]:
    """Blocks whose folder holds `module` (and, if given, defines `attr` in it): a block joins the CLI
    by writing the module, with no edit here."""
    import importlib
    import importlib.util
    from . import ROOT
    out = []
    for d in sorted((ROOT / "estrim" / "blocks").iterdir()):
        if not (d / f"{module}.py").exists():
            continue
        if attr is None or hasattr(importlib.import_module(f"estrim.blocks.{d.name}.{module}"), attr):
            out.append(d.name)
    return tuple(out)


def cmd_layout(args):
    import importlib
    _block(args.block, _blocks_with("layout"))
    layout = importlib.import_module(f"estrim.blocks.{args.block}.layout")
    cdl = importlib.import_module(f"estrim.blocks.{args.block}.cdl")
    info = layout.build_layout()
    print(f"wrote {info['gds']} ({info['area_um2']:.0f} um2)")
    print(f"wrote {cdl.write_cdl()}")
    return 0


def _gds(block):
    from . import BUILD
    return BUILD / block / f"estrim_{block}.gds"


def cmd_drc(args):
    from .signoff.drc import drc_passed, run_drc
    r = run_drc(_block(args.block, _blocks_with("layout")), _gds(args.block))
    print(f"DRC {args.block}: {r['errors']} errors in {r['time_s']} s" + "".join(f"\n  {k}: {v}" for k, v in r["rules"].items()))
    return 0 if drc_passed(r["errors"], r["exit_code"]) else 1


def cmd_lvs(args):
    from .signoff.lvs import run_lvs
    from . import BUILD
    r = run_lvs(_block(args.block, _blocks_with("layout")), _gds(args.block), BUILD / args.block / f"estrim_{args.block}.cdl")
    # run_lvs has printed the verdict and each reason; the counts follow
    print(f"LVS {args.block}: {r['layout']['devices']} devices, {r['layout']['nets']} nets in the layout; "
          f"{r['schematic']['devices']} devices, {r['schematic']['nets']} nets in the CDL")
    return 0 if r["match"] else 1


def cmd_layoutcheck(args):
    from .signoff.layout_check import check_layout
    r = check_layout(_gds(_block(args.block, ('opamp', 'bandgap', 'fuse'))))
    for g in r["groups"]:
        print(f"  group {'/'.join(g['devices'])}: centroid offset {g['centroid_offset_um']:.3f} um, "
              f"{'pass' if g['passed'] else 'FAIL'}")
    for ring in r["rings"]:
        print(f"  ring {ring['kind']}: closed {ring['closed']}, contacts {ring['contacts']}, {'pass' if ring['passed'] else 'FAIL'}")
    print(f"layout check {args.block}: {'PASS' if r['passed'] else 'FAIL ' + '; '.join(r['failures'])}")
    return 0 if r["passed"] else 1


def cmd_pex(args):
    """`estrim pex <block>`: Magic R+C extraction of build/<block>/estrim_<block>.gds into build/<block>/pex/
    (that folder only is cleared), the devices held against the block's CDL."""
    import importlib
    from .signoff import pex
    blocks = _blocks_with("layout")
    if args.block not in blocks:
        raise EstrimError(f"block '{args.block}' has no layout to extract: choose one of {', '.join(blocks)}")
    expected = None
    try:
        cdl = importlib.import_module(f"estrim.blocks.{args.block}.cdl")
    except ModuleNotFoundError:
        cdl = None
    gds = _gds(args.block)
    if cdl is not None and gds.is_file() and pex.hbt_reason(gds) is None:
        expected = pex.device_counts(cdl.cdl_text())
    info = pex.extract(args.block, gds, f"estrim_{args.block}", expected=expected)
    print(f"extracted {args.block} (R+C): {info['devices']} devices, {info['resistors']} R, {info['capacitors']} C, "
          f"{info['body_caps_moved']} resistor-body capacitors onto the resistor ends; {info['time_s']} s wall "
          f"-> {info['netlist']}")
    return 0


def cmd_faults(args):
    from .signoff import faults
    return 0 if faults.campaign() else 1


def cmd_size(args):
    import importlib
    importlib.import_module(f"estrim.blocks.{args.block}.size").main()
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
    from .views import lef, symbol, veriloga
    from .blocks.opamp import netlist
    import shutil
    print(f"wrote {symbol.write_opamp()}")
    print(f"wrote {lef.write('opamp', symbol.subckt_pins(netlist.subckt(), 'estrim_opamp'))}")
    from .blocks.top import netlist as top_netlist
    print(f"wrote {symbol.write_top()}")
    print(f"wrote {lef.write('top', symbol.subckt_pins(top_netlist.text(), 'estrim_top'))}")
    from .views.layout_png import write_png
    from . import ROOT
    print(f"wrote {write_png(_gds('opamp'), ROOT / 'docs' / 'opamp_layout.png')}")
    res = veriloga.build()
    shutil.copyfile(res["va"], symbol.VIEWS / "estrim_opamp.va")
    print(f"wrote {symbol.VIEWS / 'estrim_opamp.va'}")
    return 0 if res["ok"] else 1


def cmd_datasheet(args):
    from .views import datasheet
    datasheet.generate()
    return 0


class _Parser(argparse.ArgumentParser):
    """argparse that reports bad input as one line (`estrim: error: ...`), not usage plus error."""

    def error(self, message):
        self.exit(2, f"estrim: error: {message} (see '{self.prog} -h')\n")


def _count(text: str) -> int:
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number of runs, got '{text}'") from None
    if n < 0:
        raise argparse.ArgumentTypeError(f"must be zero or positive, got {n}")
    return n


def main(argv=None):
    ap = _Parser(prog="estrim", description="design, verify and hand over the estrim op-amp subsystem")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    s = sub.add_parser("spec", help="hold a block's figures against its specification table")
    s.add_argument("block")
    s.add_argument("--short", action="store_true", help="typical and the two extreme corners, 50-run Monte Carlo")
    s.add_argument("--corners", help="comma-separated corner names, e.g. tt_27C_3v3,ss_125C_2v7")
    s.add_argument("--mc", type=_count, help="Monte Carlo runs for the offset")
    s.add_argument("--postlayout", action="store_true", help="lay out, extract R+C and run the table on the extracted netlist")
    s.add_argument("--partial", action="store_true",
                   help="ask for a partial run (corner subset, --mc 0): rows it does not measure are listed as not "
                        "measured, it exits 0 if the rows it measured pass, and it is never a sign-off")
    s.set_defaults(fn=cmd_spec)
    s = sub.add_parser("open", help="the list of figures not yet met (specs/open.toml)")
    s.add_argument("--check", action="store_true", help="hold the list against the sign-off tables in build/")
    s.add_argument("--release", action="store_true", help="fail while the list holds a row (no release)")
    s.set_defaults(fn=cmd_open)
    s = sub.add_parser("size", help="hand analysis: write the block's params.json")
    s.add_argument("block", choices=["opamp", "trimdac", "bandgap", "fuse"])
    s.set_defaults(fn=cmd_size)
    sub.add_parser("pelgrom", help="fit Pelgrom coefficients to the kit's mismatch models").set_defaults(fn=cmd_pelgrom)
    sub.add_parser("gmid", help="rebuild the gm/ID look-up tables").set_defaults(fn=cmd_gmid)
    for name, fn, hlp in (("layout", cmd_layout, "generate the GDS (build/<block>/) and its CDL"),
                          ("drc", cmd_drc, "the kit's full DRC deck, no density"),
                          ("lvs", cmd_lvs, "the kit's LVS deck, deep mode, against the CDL"),
                          ("layoutcheck", cmd_layoutcheck, "centroid symmetry, dummies, guard rings"),
                          ("pex", cmd_pex, "Magic R+C extraction")):
        s = sub.add_parser(name, help=hlp)
        s.add_argument("block")
        s.set_defaults(fn=fn)
    sub.add_parser("faults", help="the planted-fault campaign").set_defaults(fn=cmd_faults)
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
    except OSError as e:            # a tool or file the step needs is missing or unreadable
        print(f"estrim: error: {e.strerror or e}" + (f": {e.filename}" if e.filename else ""), file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
