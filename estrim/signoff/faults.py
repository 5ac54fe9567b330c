"""The planted-fault campaign: each fault on a copy under build/faults/, each must fail its named check,
and the unplanted design must pass the same checks.

Faults of blocks that are not laid out or simulated yet are listed as not run, never as caught.
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import klayout.db as kdb
import numpy as np

from .. import BUILD, EstrimError
from ..layout.kit import LAYERS, PIN_TEXT_DT

OUT = BUILD / "faults"


def open_net(gds_in: Path, gds_out: Path, net: str) -> int:
    """Open a net in a layout: delete the top-level metal shapes under its pin label. Returns shapes removed."""
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.top_cell()
    removed = 0
    metals = {v[0]: k for k, v in LAYERS.items() if k.startswith("Metal")}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_TEXT_DT or info.layer not in metals:
            continue
        for sh in top.shapes(li).each():
            if not sh.is_text() or sh.text.string != net:
                continue
            pt = sh.text.trans.disp
            for dt in (0, 2):
                lay = ly.find_layer(info.layer, dt)
                if lay is None:
                    continue
                hits = [s for s in top.shapes(lay).each() if s.is_box() or s.is_polygon() or s.is_path()]
                hits = [s for s in hits if s.polygon.inside(kdb.Point(pt.x, pt.y)) or
                        s.polygon.bbox().contains(kdb.Point(pt.x, pt.y))]
                for s in hits:
                    top.shapes(lay).erase(s)
                    removed += 1
    if not removed:
        raise EstrimError(f"no metal under the label '{net}' in {gds_in}: cannot plant an open")
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_out))
    return removed


def planted(kind: str):
    """The planting module tests/faults/<kind>.py (a deliberate test bug that transforms a copy), loaded
    with its folder as a package from its path: tests/ is no installed package."""
    import importlib
    import importlib.util
    import sys

    from .. import ROOT

    folder = ROOT / "tests" / "faults"
    name = "_estrim_planted_faults"
    if name not in sys.modules:
        init = folder / "__init__.py"
        if not init.is_file():
            raise EstrimError(f"planted faults missing: no {init}")
        spec = importlib.util.spec_from_file_location(name, init, submodule_search_locations=[str(folder)])
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    if not (folder / f"{kind}.py").is_file():
        raise EstrimError(f"planted fault missing: no {folder / (kind + '.py')}")
    return importlib.import_module(f"{name}.{kind}")


def plant(kind: str, *args, **kw) -> str:
    """Apply tests/faults/<kind>.py to a copy (its plant(...) with these arguments); returns what it
    changed.  A target it does not find in the copy is an error of the campaign, never a fault
    planted as nothing."""
    try:
        return planted(kind).plant(*args, **kw)
    except ValueError as e:
        raise EstrimError(f"cannot plant {kind}: {e}") from None


def _opamp_faults():
    from .. import pdk
    from ..blocks.opamp import check, layout, netlist, postlayout
    from ..blocks.opamp.cdl import write_cdl
    from . import pex
    from .layout_check import check_layout
    from .lvs import run_lvs

    typ = [pdk.parse_corner("tt_27C_3v3")]
    d = OUT / "opamp"
    d.mkdir(parents=True, exist_ok=True)
    base = layout.build_layout(out=d / "clean" / "estrim_opamp.gds")
    cdl = write_cdl(out=d / "clean" / "estrim_opamp.cdl")

    def pm_ok(gds, name):
        # The phase margin at tt measured on the layout's R+C extraction (its devices held against the
        # CDL's), judged against the limit in force of specs/opamp.toml.  An extraction or a measurement
        # that fails is no result: it raises, so it is never read as the check failing on the planted layout.
        from ..blocks import spec
        from ..blocks.opamp.cdl import cdl_text
        try:
            info = pex.extract(f"faults/opamp/{name}", gds, "estrim_opamp", expected=pex.device_counts(cdl_text()))
            m, _ = check.measure(typ, mc_runs=0, tag=f"faults_{name}", quiet=True,
                                 opamp_text=postlayout.include_text(info))
        except EstrimError as e:
            raise EstrimError(f"post-layout phase margin of {gds} not measured, the check did not run: {e}") from None
        pm = m.get("phase_margin", {}).get("tt_27C_3v3")
        if not isinstance(pm, (int, float)) or pm != pm:
            raise EstrimError(f"post-layout phase margin of {gds} not measured (got {pm!r}), the check did not run")
        limit = next(r["limit"] for r in spec.load("opamp")["rows"] if r["key"] == "phase_margin")
        return pm >= limit, pm

    def offset_ok(p, tag):
        r = check.offset_check(typ, 50, p=p, tag=tag)["row"]
        return r["ok"], r["value"]

    def lvs_ok(gds, tag):
        r = run_lvs(f"faults/opamp/{tag}", gds, cdl)
        return r["match"], f"{len(r['mismatches'])} mismatches"

    def sym_ok(gds, tag):
        r = check_layout(gds, out=d / tag / "layout_check.json")
        return r["passed"], "; ".join(r["failures"])[:80] or "passed"

    p0 = netlist.params()
    narrow = netlist.params({"m2": {"w": round(p0["devices"]["m2"]["w"] * 0.8, 3)}})
    # Rz shorted and a pair unit off-centroid: transformations of copies of the unplanted layout.
    gds_rz = d / "rz_short" / "estrim_opamp.gds"
    plant("gds_rz_short", base["gds"], gds_rz)
    gds_off = d / "off_centroid" / "estrim_opamp.gds"
    plant("gds_pair_off_centroid", base["gds"], gds_off, "m1", "m2")
    gds_miss = d / "missized" / "estrim_opamp.gds"
    layout.build_layout(netlist.params({"m6": {"w": round(p0["devices"]["m6"]["w"] * 0.8 / 0.005) * 0.005}}),
                        out=gds_miss)
    gds_open = d / "open_ibias" / "estrim_opamp.gds"
    open_net(Path(base["gds"]), gds_open, "ibias")

    # (fault, check, unplanted result fn, planted result fn)
    return [
        ("one input device (m2) 20 % narrower", "offset (MC 50, tt)",
         lambda: offset_ok(p0, "faults_offset_clean"), lambda: offset_ok(narrow, "faults_offset_narrow")),
        ("Rz shorted in the layout", "post-layout (R+C) phase margin",
         lambda: pm_ok(Path(base["gds"]), "clean_pex"), lambda: pm_ok(gds_rz, "rz_short_pex")),
        ("Rz shorted in the layout (n2-nz net short)", "LVS",
         lambda: lvs_ok(Path(base["gds"]), "clean_lvs"), lambda: lvs_ok(gds_rz, "rz_short_lvs")),
        ("a pair unit moved off-centroid", "symmetry (layout check)",
         lambda: sym_ok(Path(base["gds"]), "clean_sym"), lambda: sym_ok(gds_off, "off_centroid")),
        ("key device (m6, output stage) 20 % narrower in the layout", "LVS",
         None, lambda: lvs_ok(gds_miss, "missized_lvs")),
        ("ibias net opened in the layout", "LVS",
         None, lambda: lvs_ok(gds_open, "open_lvs")),
    ]


def _trimdac_faults():
    from ..blocks.trimdac import layout
    from .drc import run_drc, run_drc_reuse

    # The unplanted layout at its usual place: its DRC result is the one tests/test_trimdac_layout.py
    # left in build/trimdac/drc.json when the bytes are unchanged (reused, not rerun).
    base = layout.build_layout()
    gds_cut = OUT / "trimdac" / "spacing_cut" / f"{layout.TOP}.gds"
    what = plant("gds_spacing_cut", base["gds"], gds_cut, "t1")
    rule = planted("gds_spacing_cut").RULE

    def drc_ok(r):
        # Caught only if DRC fails naming the rule the fault breaks.
        return r["errors"] == 0 or rule not in r["rules"], (
            f"{r['errors']} errors" + (f" ({', '.join(f'{k}: {v}' for k, v in r['rules'].items())})" if r["rules"] else ""))

    return [
        (f"a spacing cut in the trim DAC: {what}", f"DRC names {rule}",
         lambda: drc_ok(run_drc_reuse("trimdac", base["gds"])),
         lambda: drc_ok(run_drc("faults/trimdac/spacing_cut", gds_cut))),
    ]


def _fuse_faults():
    from ..blocks.fuse import layout
    from ..blocks.fuse.cdl import write_cdl
    from .lvs import run_lvs

    # The LVS half of the opened reference leg: a copy of the layout with one bit's rppd head unconnected.
    d = OUT / "fuse"
    base = layout.build_layout(out=d / "clean" / f"{layout.TOP}.gds")
    cdl = write_cdl(out=d / "clean" / f"{layout.TOP}.cdl")
    gds_open = d / "ref_open" / f"{layout.TOP}.gds"
    plant("gds_ref_open", base["gds"], gds_open, bit=3)

    def lvs_ok(gds, tag):
        r = run_lvs(f"faults/fuse/{tag}", gds, cdl)
        return r["match"], f"{len(r['mismatches'])} mismatches"

    def read_ok(fault):
        # The netlist half: the six read patterns at the typical corner; any wrong bit fails.
        from ..blocks.fuse import bench, check
        m, _ = check.measure([bench.parse("tt_27C_3v3_restyp_fast")], fault=fault, tag=f"faults/{fault}",
                             quiet=True, mc=False)
        errs = next(iter(m["read_errors"].values()))
        return errs == 0, f"{errs:.0f} wrong bits"

    # The check is named apart from the op-amp's "LVS": the campaign keys unplanted results by check.
    return [
        ("the fuse reference leg opened in the layout (b3_ref)", "LVS (fuse)",
         lambda: lvs_ok(Path(base["gds"]), "clean_lvs"), lambda: lvs_ok(gds_open, "ref_open_lvs")),
        ("the fuse reference leg opened (netlist, every bit)", "fuse read pattern (tt, fast ramp)",
         lambda: read_ok(None), lambda: read_ok("ref_open")),
    ]


def _bandgap_faults():
    from ..blocks.bandgap import layout
    from ..blocks.bandgap.cdl import write_cdl
    from .layout_check import check_layout
    from .lvs import run_lvs

    d = OUT / "bandgap"
    base = layout.build_layout(out=d / "clean" / f"{layout.TOP}.gds")
    cdl = write_cdl(out=d / "clean" / f"{layout.TOP}.cdl")
    gds_off = d / "hbt_off_centroid" / f"{layout.TOP}.gds"
    plant("gds_hbt_off_centroid", base["gds"], gds_off)
    gds_miss = d / "hbt_unit_missing" / f"{layout.TOP}.gds"
    plant("gds_hbt_unit_missing", base["gds"], gds_miss)

    def sym_ok(gds, tag):
        r = check_layout(gds, out=d / tag / "layout_check.json")
        return r["passed"], "; ".join(r["failures"])[:80] or "passed"

    def lvs_ok(gds, tag):
        r = run_lvs(f"faults/bandgap/{tag}", gds, cdl)
        return r["match"], f"{len(r['mismatches'])} mismatches"

    return [
        ("bandgap HBT centre unit swapped with its neighbour", "HBT symmetry (layout check)",
         lambda: sym_ok(Path(base["gds"]), "clean_sym"), lambda: sym_ok(gds_off, "hbt_off_centroid")),
        ("bandgap HBT array one q2 unit short", "LVS (bandgap)",
         lambda: lvs_ok(Path(base["gds"]), "clean_lvs"), lambda: lvs_ok(gds_miss, "hbt_unit_missing")),
    ]


def _bandgap_vce_fault():
    from .. import pdk
    from ..blocks.bandgap import check

    def vce_ok(fault):
        # The drift sweeps at the short corners carry the rating rows; only the VCE row is judged.
        _, rows, _ = check.run(pdk.short_grid(), 0, tag=f"faults/vce_{fault or 'clean'}", quiet=True,
                               out_name=f"spec_fault_{fault or 'clean'}.json", fault=fault, opamp=False,
                               ratings_only=True)
        row = next(r for r in rows if r["key"] == "vce")
        return row["ok"], f"VCE {row['value']:.2f} V"

    def trim_ok(fault):
        # The crossed section that needs the trim most (code-0 slope ~ +45 ppm/C): trimmed drift row only.
        from ..blocks.bandgap import bench
        _, rows, _ = check.run(pdk.short_grid(), 0, tag=f"faults/trim_{fault or 'clean'}", quiet=True,
                               out_name=f"spec_fault_trim_{fault or 'clean'}.json", opamp=False,
                               ratings_only=True, sections=[bench.Sections("tt", "wcs", "bcs")], trim_fault=fault)
        row = next(r for r in rows if r["key"] == "drift")
        return row["ok"], f"{row['value']:.1f} ppm/C"

    return [("bandgap q2 collectors on vdd (netlist)", "HBT VCE rating (bandgap)",
             lambda: vce_ok(None), lambda: vce_ok("vce_collector_on_vdd")),
            ("bandgap TC code stuck at 0 (trim not applied)", "trimmed drift (bandgap)",
             lambda: trim_ok(None), lambda: trim_ok("code_stuck_0"))]


NOT_YET = [
]


def _outcome(fn) -> tuple[bool | None, str]:
    """(passes, what it measured) of one check; (None, why) when the check could not run.  A check that
    cannot run neither passes nor fails: an unplanted design it cannot judge is no baseline, a planted one
    it cannot judge is not caught."""
    try:
        ok, val = fn()
    except EstrimError as e:
        return None, f"check did not run: {e}"
    if not isinstance(ok, (bool, np.bool_)):
        return None, f"check gave no verdict ({ok!r})"
    return bool(ok), str(val)


def judge_rows(faults: list) -> list[dict]:
    """Run each (fault, check, unplanted fn or None, planted fn) and decide whether it was caught: the
    planted copy fails the named check AND the unplanted design passes that same check.  Rows that share a
    check name share one unplanted run (the first row of a check must carry its unplanted fn); a check with
    no unplanted run, or whose unplanted run fails or cannot run, catches nothing."""
    rows, baseline = [], {}
    for fault, chk, clean_fn, planted_fn in faults:
        if clean_fn is not None and chk not in baseline:
            baseline[chk] = _outcome(clean_fn)
        clean_ok, clean_val = baseline.get(chk, (None, "no unplanted run of this check"))
        planted_ok, planted_val = _outcome(planted_fn)
        caught = clean_ok is True and planted_ok is False
        rows.append({"fault": fault, "check": chk, "unplanted_passes": clean_ok, "unplanted": clean_val,
                     "planted_fails": None if planted_ok is None else not planted_ok, "planted": planted_val,
                     "caught": caught})
    return rows


def _word(ok, yes, no):
    return "no run" if ok is None else yes if ok else no


def campaign(faults: list | None = None, out: Path | None = None) -> bool:
    """The campaign over `faults` (default: every block's list); True only when every fault was caught."""
    t0 = time.time()
    if faults is None:
        faults = (_opamp_faults() + _trimdac_faults() + _fuse_faults() + _bandgap_faults()
                  + _bandgap_vce_fault() + _lvs_faults())
    rows = judge_rows(faults)
    for fault, chk, why in NOT_YET:
        rows.append({"fault": fault, "check": chk, "caught": None, "note": why})
    print(f"\n{'fault':44s} {'check that must fail':28s} {'unplanted':>10s} {'planted':>10s} result")
    for r in rows:
        if r["caught"] is None:
            print(f"{r['fault'][:44]:44s} {r['check'][:28]:28s} {'':>10s} {'':>10s} NOT RUN ({r['note']})")
            continue
        up = _word(r["unplanted_passes"], "pass", "FAIL")
        pl = _word(r["planted_fails"], "fails", "passes")
        print(f"{r['fault'][:44]:44s} {r['check'][:28]:28s} {up:>10s} {pl:>10s} {'CAUGHT' if r['caught'] else 'MISSED'}")
        if not r["caught"]:
            print(f"    unplanted: {r['unplanted'][:150]}\n    planted:   {r['planted'][:150]}")
    ok = bool(rows) and all(r["caught"] for r in rows if r["caught"] is not None)
    out = out or OUT / "faults.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"ok": ok, "rows": rows, "time_s": round(time.time() - t0, 1)},
                              indent=1, default=str) + "\n")
    print(f"fault campaign {'passed' if ok else 'FAILED'} in {time.time() - t0:.0f} s")
    return ok


def _lvs_faults():
    """LVS faults on every block: copies of its clean layout and CDL under build/faults/lvs/<block>/,
    each planted by a deliberate-test-bug file of tests/faults/ (one file per kind), each must fail
    LVS while the clean pair matches.  One fixed list, the same on every run."""
    import importlib

    from .lvs import run_lvs

    width, length = planted("cdl_width"), planted("cdl_length")
    header, labels = planted("cdl_header_swap"), planted("gds_label_swap")
    # (block, the header pair and every label pair swapped)
    plan = {"opamp": [("inp", "inn"), ("vdd", "vss")], "trimdac": [("n1", "n2"), ("vdd", "vss")],
            "fuse": [("vdd", "vss")], "bandgap": [("vref", "ibias"), ("vdd", "vss")],
            "top": [("inp", "inn"), ("vdd", "vss")]}

    def lvs_ok(tag, gds, cdl):
        r = run_lvs(f"faults/lvs/{tag}", gds, cdl)
        return r["match"], f"LVS {r['time_s']} s: " + ("; ".join(r["reasons"][:3]) or "match")

    rows = []
    for block, pairs in plan.items():
        lay = importlib.import_module(f"estrim.blocks.{block}.layout")
        cdl_mod = importlib.import_module(f"estrim.blocks.{block}.cdl")
        d = OUT / "lvs" / block
        gds = Path(lay.build_layout(out=d / "clean" / f"{lay.TOP}.gds")["gds"])
        cdl = cdl_mod.write_cdl(out=d / "clean" / f"{lay.TOP}.cdl")
        chk = f"LVS ({block})"
        clean = (lambda b=block, g=gds, c=cdl: lvs_ok(f"{b}/clean", g, c))
        copies = []   # (fault, tag, gds, cdl)
        for mod, what in ((width, "W"), (length, "L")):
            out = d / f"cdl_{what}" / cdl.name
            desc = mod.plant(cdl, out)
            copies.append((f"{block} CDL {what} x (1 + 1.5e-6): {desc}", f"cdl_{what}", gds, out))
        a, b = pairs[0]
        out = d / f"header_{a}_{b}" / cdl.name
        desc = header.plant(cdl, out, lay.TOP, a, b)
        copies.append((f"{block} CDL header {a}/{b} swapped ({desc})", f"header_{a}_{b}", gds, out))
        for a, b in pairs:
            out = d / f"labels_{a}_{b}" / gds.name
            desc = labels.plant(gds, out, a, b)
            copies.append((f"{block} GDS labels {a}/{b} swapped ({desc})", f"labels_{a}_{b}", out, cdl))
        if block == "top":
            out = d / "opamp_header_inp_inn" / cdl.name
            desc = header.plant(cdl, out, "estrim_opamp", "inp", "inn")
            copies.append((f"top CDL op-amp header inp/inn swapped ({desc})", "opamp_header_inp_inn", gds, out))
        for fault, tag, g, c in copies:
            rows.append((fault, chk, clean, lambda b=block, t=tag, g=g, c=c: lvs_ok(f"{b}/{t}", g, c)))
    return rows
