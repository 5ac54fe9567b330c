"""LVS with the kit deck (deep mode) against a CDL; passes only on a full, non-empty match."""
from __future__ import annotations

import json
import shutil
import time
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, EstrimError
from ..pdk import klayout_path
from ._run import gds_top, kit_python, run_kit_script


def _count(netlist) -> dict:
    if netlist is None:
        return {"circuits": 0, "devices": 0, "nets": 0}
    devices = nets = 0
    for c in netlist.each_circuit():
        devices += sum(1 for _ in c.each_device())
        nets += sum(1 for _ in c.each_net())
    return {"circuits": sum(1 for _ in netlist.each_circuit()), "devices": devices, "nets": nets}


def _device(d) -> str:
    """Name, class and W/L (um) of one side of a device pair, so a size mismatch reads as one."""
    if d is None:
        return "-"
    cls = d.device_class()
    names = {p.name for p in cls.parameter_definitions()}
    size = " ".join(f"{k}={d.parameter(k):.6g}" for k in ("W", "L") if k in names)
    return f"{d.expanded_name()} [{cls.name}{' ' + size if size else ''}]"


def _mismatches(lvs: kdb.LayoutVsSchematic, limit: int = 40) -> list[str]:
    """Human-readable list of what did not match (nets, devices, pins, circuits)."""
    out = []
    xref = lvs.xref()
    if xref is None:
        return ["no cross-reference: comparison did not run"]
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name if (a or b) else "?"
        if cp.status() not in ok:
            out.append(f"{cname}: circuit ({cp.status()})")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                out.append(f"{cname}: net {np_.first().expanded_name() if np_.first() else '-'} <> "
                           f"{np_.second().expanded_name() if np_.second() else '-'} ({np_.status()})")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok:
                out.append(f"{cname}: device {_device(dp.first())} <> {_device(dp.second())} ({dp.status()})")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok:
                out.append(f"{cname}: pin {pp.first().expanded_name() if pp.first() else '-'} <> "
                           f"{pp.second().expanded_name() if pp.second() else '-'} ({pp.status()})")
    return out[:limit]


def _warnings(lvs: kdb.LayoutVsSchematic) -> list[str]:
    out = []
    xref = lvs.xref()
    if xref is None:
        return out
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() == kdb.NetlistCrossReference.MatchWithWarning:
                out.append(f"device {dp.first().expanded_name()} matched with a parameter warning")
        for np_ in xref.each_net_pair(cp):
            if np_.status() == kdb.NetlistCrossReference.MatchWithWarning:
                out.append(f"net {np_.first().expanded_name() if np_.first() else '-'} matched with a warning")
    return out


def run_lvs(block: str, gds, cdl) -> dict:
    """The kit's LVS (deep mode) of gds against cdl.  No time limit: the wall time is recorded (time_s),
    never judged."""
    kit_python()
    gds, cdl = Path(gds), Path(cdl)
    for f, what in ((gds, "layout"), (cdl, "netlist")):
        if not f.is_file():
            raise EstrimError(f"no {what} for LVS: {f}")
    top = gds_top(gds)
    out_dir = BUILD / block
    run_dir = out_dir / "lvs_run"
    shutil.rmtree(run_dir, ignore_errors=True)
    t0 = time.time()
    proc = run_kit_script(klayout_path() / "tech" / "lvs" / "run_lvs.py",
                          [f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}", f"--run_dir={run_dir}",
                           "--run_mode=deep", f"--topcell={top}"], run_dir, f"LVS of {block}")
    elapsed = time.time() - t0
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise EstrimError(f"KLayout LVS (run_lvs.py, LVS of {block}) wrote no .lvsdb (exit {proc.returncode}); "
                          f"see {run_dir / 'run_lvs.log'}")
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(dbs[0]))
    layout_nl = _count(lvs.netlist())
    ref_nl = _count(lvs.reference)
    xref = lvs.xref()
    mism = _mismatches(lvs)
    warns = _warnings(lvs)
    # Every circuit pair must exist on both sides; a missing side means the match is not full.
    circuits_paired = True
    if xref is not None:
        for cp in xref.each_circuit_pair():
            if cp.first() is None or cp.second() is None:
                circuits_paired = False
    empty = layout_nl["devices"] == 0 or ref_nl["devices"] == 0
    match = (xref is not None and not mism and not warns and circuits_paired and not empty
             and layout_nl["devices"] == ref_nl["devices"] and layout_nl["nets"] == ref_nl["nets"])
    result = {
        "block": block, "gds": str(gds), "cdl": str(cdl), "topcell": top, "mode": "deep",
        "match": bool(match), "layout": layout_nl, "schematic": ref_nl, "empty_netlist": empty,
        "mismatches": mism, "warnings": warns, "errors": len(mism) + len(warns) + (1 if empty else 0),
        "rules": sorted({m.split("(")[-1].rstrip(")") for m in mism}),
        "time_s": round(elapsed, 1), "lvsdb": str(dbs[0]), "exit_code": proc.returncode,
    }
    (out_dir / "lvs.json").write_text(json.dumps(result, indent=1))
    return result
