"""The planted-fault campaign: each fault on a copy under build/faults/, each must fail its named check,
and the unplanted design must pass the same checks.

Faults of blocks that are not laid out or simulated yet are listed as not run, never as caught.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb
import numpy as np

from .. import BUILD, EstrimError

OUT = BUILD / "faults"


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
    plant("gds_open_net", Path(base["gds"]), gds_open, "ibias")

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

    def read_ok(patch):
        # The netlist half: the six read patterns at the typical corner, on this tree (patch None) or on
        # a copy of it with the deliberate test bug tests/faults/<patch>.patch applied; any wrong bit fails.
        errs = fuse_read_errors("faults/fuse_read_clean") if patch is None else \
            run_patched(patch, _call("fuse_read_errors", f"faults/{patch}"))
        return errs == 0, f"{errs:.0f} wrong bits"

    # The check is named apart from the op-amp's "LVS": the campaign keys unplanted results by check.
    return [
        ("the fuse reference leg opened in the layout (b3_ref)", "LVS (fuse)",
         lambda: lvs_ok(Path(base["gds"]), "clean_lvs"), lambda: lvs_ok(gds_open, "ref_open_lvs")),
        ("the fuse reference leg opened (netlist, every bit)", "fuse read pattern (tt, fast ramp)",
         lambda: read_ok(None), lambda: read_ok("src_fuse_ref_open")),
    ]


def fuse_read_errors(tag: str) -> float:
    """Wrong bits over the fuse's six read patterns at tt_27C_3v3_restyp_fast (no Monte Carlo): the
    campaign's fuse netlist check, run on this tree and, by run_patched, in a patched copy."""
    from ..blocks.fuse import bench, check
    m, _ = check.measure([bench.parse("tt_27C_3v3_restyp_fast")], tag=tag, quiet=True, mc=False)
    return next(iter(m["read_errors"].values()))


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


def bandgap_ratings_row(key: str, name: str, sections: list | None = None) -> tuple[bool, float]:
    """(ok, value) of one row of the bandgap's drift sweeps at the short corners (ratings only: the drift
    and rating rows), tag faults/<name>, table build/bandgap/spec_fault_<name>.json.  sections: (mos, hbt,
    res) triples instead of the corners' sections.  The campaign's bandgap netlist checks, run on this
    tree and, by run_patched, in a patched copy."""
    from .. import pdk
    from ..blocks.bandgap import bench, check
    secs = [bench.Sections(*s) for s in sections] if sections else None
    _, rows, _ = check.run(pdk.short_grid(), 0, tag=f"faults/{name}", quiet=True, out_name=f"spec_fault_{name}.json",
                           opamp=False, ratings_only=True, sections=secs)
    row = next(r for r in rows if r["key"] == key)
    return row["ok"], row["value"]


def _bandgap_vce_fault():
    # The section that needs the trim most (hbt wcs with res bcs: code-0 slope ~ +45 ppm/C)
    trim_section = [("tt", "wcs", "bcs")]

    def row_ok(key, name, patch, sections=None):
        # On this tree (patch None) or on a copy with the deliberate test bug tests/faults/<patch>.patch
        if patch is None:
            return bandgap_ratings_row(key, name, sections)
        ok, value = run_patched(patch, _call("bandgap_ratings_row", key, name, sections))
        return ok, value

    def vce_ok(patch):
        # The drift sweeps at the short corners carry the rating rows; only the VCE row is judged.
        ok, value = row_ok("vce", "vce_clean" if patch is None else patch, patch)
        return ok, f"VCE {value:.2f} V"

    def trim_ok(patch):
        # The crossed section that needs the trim most: trimmed drift row only.
        ok, value = row_ok("drift", "trim_clean" if patch is None else patch, patch, trim_section)
        return ok, f"{value:.1f} ppm/C"

    return [("bandgap q2 collectors on vdd (netlist)", "HBT VCE rating (bandgap)",
             lambda: vce_ok(None), lambda: vce_ok("src_bandgap_vce_collector_on_vdd")),
            ("bandgap TC code stuck at 0 (trim not applied)", "trimmed drift (bandgap)",
             lambda: trim_ok(None), lambda: trim_ok("src_bandgap_code_stuck_0"))]


# --- checks in a patched copy of the source tree --------------------------------------------------------
# A fault in the source (a netlist template, the netlist tables, the trim code) is a unified diff under
# tests/faults/ (one deliberate test bug a file), applied to a copy of the package and its specification
# files under build/faults/tree/<name>/; the check runs there, in a separate process of this interpreter
# that imports the copy's estrim, and hands its result back as JSON.
TREE = OUT / "tree"
TREE_PARTS = ("estrim", "specs")   # what the package reads: its own folder and the specification files


def copy_tree(dest: Path) -> Path:
    """A fresh copy of the package and the specification files at dest (no build/, no .venv, no caches);
    what was at dest before is removed first."""
    from .. import ROOT
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    for part in TREE_PARTS:
        src = ROOT / part
        if not src.is_dir():
            raise EstrimError(f"cannot copy the source tree: no folder {src}")
        shutil.copytree(src, dest / part, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return dest


# The program the copy runs (python -c): argv = tree, code, result file.  It refuses to run the code
# unless estrim is imported from the copy, and refuses the result if any estrim module came from elsewhere.
_CHILD = r"""
import json, sys
from pathlib import Path
tree, code, out = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3])


def elsewhere():
    bad = []
    for n, m in list(sys.modules.items()):
        if n != "estrim" and not n.startswith("estrim."):
            continue
        f = getattr(m, "__file__", None)
        where = [f] if f else list(getattr(m, "__path__", []))
        bad += [f"{n} from {w}" for w in where if not Path(w).resolve().is_relative_to(tree)]
    return bad


def plain(x):
    import numpy as np
    if isinstance(x, np.generic):
        return x.item()
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, Path):
        return str(x)
    raise TypeError(f"a {type(x).__name__} is no JSON value")


import estrim
try:
    if elsewhere():
        raise estrim.EstrimError("estrim not imported from the copy: " + "; ".join(elsewhere()[:3]))
    ns = {}
    exec(compile(code, "<check in the copy>", "exec"), ns)
    if "result" not in ns:
        raise estrim.EstrimError("the code run in the copy set no `result`")
    if elsewhere():
        raise estrim.EstrimError("estrim modules imported from outside the copy: " + "; ".join(elsewhere()[:3]))
    try:
        text = json.dumps({"result": ns["result"]}, default=plain)
    except (TypeError, ValueError) as e:
        raise estrim.EstrimError(f"the result is no JSON: {e}") from None
except estrim.EstrimError as e:
    text = json.dumps({"error": str(e)})
out.write_text(text)
"""


def run_in_tree(tree: Path, code: str):
    """Run `code` (Python that sets `result` to a JSON value) in the copy `tree` with this interpreter
    (cwd and PYTHONPATH the copy, PDK=ihp-sg13g2) and return `result`.  Its output goes to
    <tree>/check.log.  An EstrimError there, a crash or a result that is no JSON raises EstrimError."""
    tree = Path(tree).resolve()
    if not (tree / "estrim" / "__init__.py").is_file():
        raise EstrimError(f"no copy of the source tree at {tree} (no estrim/__init__.py)")
    out, log = tree / "result.json", tree / "check.log"
    out.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2",
               PYTHONPATH=os.pathsep.join([str(tree)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]))
    with open(log, "w") as fh:
        proc = subprocess.run([sys.executable, "-c", _CHILD, str(tree), code, str(out)], cwd=tree, env=env,
                              stdin=subprocess.DEVNULL, stdout=fh, stderr=subprocess.STDOUT)
    if proc.returncode != 0 or not out.is_file():
        lines = [x for x in log.read_text(errors="replace").splitlines() if x.strip()]
        raise EstrimError(f"the check in the copy {tree} ended with exit {proc.returncode} and no result: "
                          f"{lines[-1].strip() if lines else 'no output'} (log {log})")
    try:
        data = json.loads(out.read_text())
    except ValueError as e:
        raise EstrimError(f"the result of the check in the copy {tree} is no JSON ({out}): {e}") from None
    if "error" in data:
        raise EstrimError(f"in the copy {tree}: {data['error']}")
    return data["result"]


def run_patched(patch: str, code: str, name: str | None = None):
    """`code` run (run_in_tree) in a fresh copy of the tree, build/faults/tree/<name or patch>/, with the
    deliberate test bug tests/faults/<patch>.patch applied to it (tests/faults/src_patch.py: the diff must
    apply cleanly and change every file it names, else EstrimError).  Returns the code's `result`."""
    tree = copy_tree(TREE / (name or patch))
    planted("src_patch").plant(patch, tree)
    return run_in_tree(tree, code)


def _call(fn: str, *args) -> str:
    """Code for run_in_tree: `result` = this module's fn(*args) in the copy (args: Python literals)."""
    return f"from estrim.signoff.faults import {fn}\nresult = {fn}(*{list(args)!r})\n"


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
