"""LVS with the kit deck (deep mode) against a CDL; passes only on a full, non-empty match.

The verdict is the kit's whole verdict and more: a run matches only when every one of these holds,
and the result (build/<block>/lvs.json) lists each that does not, by name ("reasons"):
- the kit's process (run_lvs.py under $PYTHON_EXE) exits 0;
- its layout log (<run dir>/<layout file name>.log) exists and says "Congratulations! Netlists match.",
  has no "ERROR :" line and no "... mismatch" line (a log with neither the match nor the "don't match"
  signature is undecided, and fails);
- the cross-reference in the .lvsdb pairs every circuit, net, device and pin as Match, and its log
  (where KLayout writes "Port mismatch 'inn' vs. 'INP'" for swapped pin labels) holds no error or
  warning; the extraction log neither;
- neither netlist is empty, and both have the same number of devices and of nets;
- every `.subckt estrim_<block>` header of the CDL lists the block's declared pins in the declared
  order (specs/<block>.toml `pins`; a block's cell inside another block's CDL is its subsystem
  variant, the pins followed by `trim_pins`).  The deck pairs ports by net, not by position, so a
  swapped header matches there while every instance that connects by position is wired wrong.
"""
from __future__ import annotations

import json
import re
import shutil
import time
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, SPECS, EstrimError
from ..pdk import klayout_path
from ..spice.netlist import subckt_pins
from ._run import gds_top, kit_python, run_kit_script
from .cdl import declared_pins

# The kit deck's two verdict lines in its layout log (sg13g2.lvs, read the same way by run_lvs.py)
LOG_MATCH = "Congratulations! Netlists match."
LOG_NO_MATCH = "ERROR : Netlists don't match"
# A log line that fails the run whatever the verdict line says: an error, or a mismatch report
# ("Port mismatch ..."); the option line IGNORE_TOP_PORTS_MISMATCH is no word "mismatch" on its own.
_LOG_ERROR = re.compile(r"ERROR\s*:|^\s*ERROR\b")
_LOG_MISMATCH = re.compile(r"\bmismatch(es)?\b", re.I)
# A log entry of the .lvsdb (its cross-reference and extraction logs): M([severity] B('message') ...)
_DB_ENTRY = re.compile(r"(?<![A-Za-z0-9_])M\(\s*([EWI])?\s*B\('((?:[^'\\]|\\.)*)'\)")
_DB_ENTRY_START = re.compile(r"(?<![A-Za-z0-9_])M\(")
_SEVERITY = {"E": "error", "W": "warning", "I": "info", None: "no severity"}
LIST_MOST = 40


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
    size = " ".join(f"{k}={d.parameter(k):.9g}" for k in ("W", "L") if k in names)
    return f"{d.expanded_name()} [{cls.name}{' ' + size if size else ''}]"


def _name(x) -> str:
    return x.expanded_name() if x is not None else "-"


def _xref_items(lvs: kdb.LayoutVsSchematic) -> dict[str, list[str]]:
    """What the cross-reference did not pair as a plain Match, by kind (circuits, nets, devices, pins).
    A pair matched with a warning (a device parameter just outside tolerance) is listed too."""
    out = {"circuits": [], "nets": [], "devices": [], "pins": []}
    xref = lvs.xref()
    if xref is None:
        return out
    ok = kdb.NetlistCrossReference.Match
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        cname = (a or b).name if (a or b) else "?"
        if cp.status() != ok or a is None or b is None:
            out["circuits"].append(f"{cname}: circuit {a.name if a else '-'} <> {b.name if b else '-'} ({cp.status()})")
        for np_ in xref.each_net_pair(cp):
            if np_.status() != ok:
                out["nets"].append(f"{cname}: net {_name(np_.first())} <> {_name(np_.second())} ({np_.status()})")
        for dp in xref.each_device_pair(cp):
            if dp.status() != ok:
                out["devices"].append(f"{cname}: device {_device(dp.first())} <> {_device(dp.second())} ({dp.status()})")
        for pp in xref.each_pin_pair(cp):
            if pp.status() != ok:
                out["pins"].append(f"{cname}: pin {_name(pp.first())} <> {_name(pp.second())} ({pp.status()})")
    return out


def db_log_entries(lvsdb_text: str) -> tuple[list[tuple[str, str]], int]:
    """(severity, message) of every log entry in an .lvsdb text (the cross-reference's log holds the
    comparison's own findings, e.g. "Port mismatch 'inn' vs. 'INP'"), and how many entries could not
    be read."""
    found = [(_SEVERITY[m.group(1)], m.group(2).replace("\\'", "'").replace("\\\\", "\\"))
             for m in _DB_ENTRY.finditer(lvsdb_text)]
    return found, len(_DB_ENTRY_START.findall(lvsdb_text)) - len(found)


def log_verdict(log: Path) -> tuple[str, list[str]]:
    """The kit's verdict in its layout log: ("match" | "no match" | "undecided" | "both" | "missing"),
    and every line of it that reports an error or a mismatch."""
    if not log.is_file():
        return "missing", []
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if _LOG_ERROR.search(ln) or _LOG_MISMATCH.search(ln)]
    has_match, has_no = LOG_MATCH in text, LOG_NO_MATCH in text
    verdict = "both" if has_match and has_no else "match" if has_match else "no match" if has_no else "undecided"
    return verdict, bad


def _join(text: str) -> str:
    """SPICE continuation lines ('+' at the start) joined to the line they continue."""
    return re.sub(r"\n[ \t]*\+", " ", text)


def port_order(cdl_text: str, topcell: str) -> dict:
    """Every `.subckt estrim_<block>` header of a CDL against the block's declared pins.

    The run's own cell (topcell) must list exactly declared_pins(block); a block's cell inside another
    block's CDL (the top's) is the subsystem's variant, declared_pins(block, trim=True).  Returns
    {"checked": [cell, ...], "problems": [one line each]}; a header of an estrim_ cell with no declared
    pin list is bad input (EstrimError)."""
    text = _join(cdl_text)
    checked, problems = [], []
    heads = re.findall(r"^[ \t]*(\.subckt[ \t]+(\S+).*)$", text, re.M | re.I)
    if topcell.lower().startswith("estrim_") and topcell.lower() not in (n.lower() for _, n in heads):
        problems.append(f"no .subckt {topcell} in the CDL (the layout's top cell)")
    for line, cell in heads:
        if not cell.lower().startswith("estrim_"):
            continue
        if cell.lower() in (c.lower() for c in checked):
            problems.append(f"subcircuit {cell} defined more than once in the CDL")
            continue
        block = cell[len("estrim_"):].lower()
        if not (SPECS / f"{block}.toml").is_file():
            raise EstrimError(f"CDL subcircuit {cell} has no declared pin list: no specs/{block}.toml "
                              f"(name the cell estrim_<block> of a block with a pins list)")
        want = [p.lower() for p in declared_pins(block, trim=cell.lower() != topcell.lower())]
        have = [p.lower() for p in subckt_pins(line, cell)] if len(line.split()) > 2 else []
        checked.append(cell)
        if have != want:
            extra, missing = [p for p in have if p not in want], [p for p in want if p not in have]
            why = ", ".join(w for w in (f"missing {' '.join(missing)}" if missing else "",
                                        f"not declared {' '.join(extra)}" if extra else "") if w) or "order differs"
            problems.append(f"subcircuit {cell} pins ({why}): declared {' '.join(want)}, "
                            f"found {' '.join(have) or '(none)'}")
    return {"checked": checked, "problems": problems}


def _layout_log(run_dir: Path, gds: Path) -> Path:
    # run_lvs.py names it after the layout: os.path.basename(path).split(".")[0] + ".log"
    return run_dir / f"{gds.name.split('.')[0]}.log"


def run_lvs(block: str, gds, cdl) -> dict:
    """The kit's LVS (deep mode) of gds against cdl, judged as the module says.  No time limit: the
    wall time is recorded (time_s), never judged."""
    out_dir = BUILD / block
    run_dir = out_dir / "lvs_run"
    result_path = out_dir / "lvs.json"
    # An earlier run's verdict never stands for this one, even when this one stops on an error.
    result_path.unlink(missing_ok=True)
    kit_python()
    gds, cdl = Path(gds), Path(cdl)
    for f, what in ((gds, "layout"), (cdl, "netlist")):
        if not f.is_file():
            raise EstrimError(f"no {what} for LVS: {f}")
    top = gds_top(gds)
    ports = port_order(cdl.read_text(errors="replace"), top)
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
    try:
        lvs.read(str(dbs[0]))
    except Exception as e:  # KLayout raises RuntimeError with the reader's message
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        raise EstrimError(f"KLayout LVS (LVS of {block}): {dbs[0]} is not a readable LVS database: {msg}") from None
    layout_nl = _count(lvs.netlist())
    ref_nl = _count(lvs.reference)
    xref = lvs.xref()
    items = _xref_items(lvs)
    entries, unread = db_log_entries(dbs[0].read_text(errors="replace"))
    extraction = [("error" if e.severity == kdb.LogEntryData.Error else
                   "warning" if e.severity == kdb.LogEntryData.Warning else "info", e.message)
                  for e in lvs.each_log_entry()]
    log = _layout_log(run_dir, gds)
    verdict, log_lines = log_verdict(log)

    reasons = []
    if proc.returncode != 0:
        reasons.append(f"the kit's run_lvs.py exited {proc.returncode} (see {run_dir / 'run_lvs.log'})")
    if verdict == "missing":
        reasons.append(f"no layout log {log}: the kit's verdict is unknown")
    elif verdict == "undecided":
        reasons.append(f"undecided: the layout log {log.name} says neither '{LOG_MATCH}' nor '{LOG_NO_MATCH}'")
    elif verdict == "both":
        reasons.append(f"undecided: the layout log {log.name} says both '{LOG_MATCH}' and '{LOG_NO_MATCH}'")
    elif verdict == "no match":
        reasons.append(f"the kit says: {LOG_NO_MATCH}")
    for ln in log_lines:
        if LOG_NO_MATCH not in ln:
            reasons.append(f"layout log: {ln}")
    port_msgs = [f"{sev}: {msg}" for sev, msg in entries if sev != "info"]
    reasons += [f"cross-reference log {m}" for m in port_msgs]
    if unread:
        reasons.append(f"{unread} log entr{'y' if unread == 1 else 'ies'} of {dbs[0].name} could not be read")
    reasons += [f"extraction log {sev}: {msg}" for sev, msg in extraction if sev in ("error", "warning")]
    if xref is None:
        reasons.append("no cross-reference in the .lvsdb: the comparison did not run")
    elif not any(True for _ in xref.each_circuit_pair()):
        reasons.append("the cross-reference pairs no circuit: nothing was compared")
    for kind, lst in items.items():
        if lst:
            reasons.append(f"cross-reference: {len(lst)} {kind[:-1]} pair{'s' if len(lst) > 1 else ''} not a Match")
    empty = layout_nl["devices"] == 0 or ref_nl["devices"] == 0
    for side, nl in (("layout", layout_nl), ("schematic", ref_nl)):
        if nl["devices"] == 0:
            reasons.append(f"the {side} netlist is empty (no devices)")
    if layout_nl["devices"] != ref_nl["devices"]:
        reasons.append(f"device counts differ: layout {layout_nl['devices']}, schematic {ref_nl['devices']}")
    if layout_nl["nets"] != ref_nl["nets"]:
        reasons.append(f"net counts differ: layout {layout_nl['nets']}, schematic {ref_nl['nets']}")
    reasons += [f"port order: {p}" for p in ports["problems"]]

    pins = items["pins"] + [m for sev, m in entries if sev != "info" and _LOG_MISMATCH.search(m)]
    listed = items["circuits"] + items["nets"] + items["devices"] + pins
    warned = [x for x in listed if x.endswith("(MatchWithWarning)")]
    mism = [x for x in listed if x not in warned] + [f"port order: {p}" for p in ports["problems"]]
    match = not reasons
    result = {
        "block": block, "gds": str(gds), "cdl": str(cdl), "topcell": top, "mode": "deep",
        "match": match,
        "reasons": reasons[:LIST_MOST] + ([f"... and {len(reasons) - LIST_MOST} more"] if len(reasons) > LIST_MOST else []),
        "exit_code": proc.returncode, "log": str(log), "log_verdict": verdict, "log_lines": log_lines[:LIST_MOST],
        "xref_log": port_msgs[:LIST_MOST], "port_order": ports,
        "layout": layout_nl, "schematic": ref_nl, "empty_netlist": empty,
        "circuits": items["circuits"][:LIST_MOST], "nets": items["nets"][:LIST_MOST],
        "devices": items["devices"][:LIST_MOST], "pins": pins[:LIST_MOST],
        "mismatches": mism[:LIST_MOST],
        "warnings": warned[:LIST_MOST],
        "errors": len(reasons),
        "rules": sorted({m.rsplit("(", 1)[-1].rstrip(")") for m in items["circuits"] + items["nets"]
                         + items["devices"] + items["pins"]}),
        "time_s": round(elapsed, 1), "lvsdb": str(dbs[0]),
    }
    out_dir.mkdir(parents=True, exist_ok=True)
    result_path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"LVS {block}: {'match' if match else 'FAIL'} in {result['time_s']} s"
          + "".join(f"\n  {r}" for r in reasons[:LIST_MOST]))
    return result
