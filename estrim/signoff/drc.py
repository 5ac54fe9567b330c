"""Full DRC (main + maximal rule sets, no density: that belongs to a finished tile) with the kit deck."""
from __future__ import annotations

import hashlib
import json
import shutil
import time
from pathlib import Path

import klayout.rdb as rdb

from .. import BUILD, EstrimError
from ..pdk import klayout_path
from ._run import gds_top, kit_python, run_kit_script


def _default_parts() -> int:
    # Splitting the deck (--mp) was measured slower for a macro this size on a shared machine:
    # each part re-reads and re-derives the layers.  One part unless asked.
    return 1


def parse_lyrdb(path: Path) -> dict[str, int]:
    """{rule: markers} of a KLayout report database, every marker counted under its rule.  A file
    KLayout cannot read, a report without rule categories (the kit's deck lists every rule it ran, with
    or without markers) or markers outside the rules' categories is one EstrimError line: never a
    zero."""
    path = Path(path)
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise EstrimError(f"DRC report {path} cannot be read ({str(e).splitlines()[0]}): run the DRC again") from None
    counts: dict[str, int] = {}
    leaves = 0

    def walk(cats):
        nonlocal leaves
        for cat in cats:
            subs = list(cat.each_sub_category())
            if subs:
                walk(subs)
                continue
            # Parent categories count their children's items too; leaves only.
            leaves += 1
            if cat.num_items():
                name = cat.path().strip("'\"")
                counts[name] = counts.get(name, 0) + cat.num_items()
    walk(db.each_category())
    if not leaves:
        raise EstrimError(f"DRC report {path} holds no rule category: not a report of the kit's deck; run the DRC again")
    if sum(counts.values()) != db.num_items():
        raise EstrimError(f"DRC report {path}: {db.num_items()} markers, {sum(counts.values())} of them under a rule; "
                          f"run the DRC again")
    return counts


def drc_passed(errors: int, exit_code: int = 0) -> bool:
    """The DRC gate: no marker of any rule of the deck (main + maximal, no density) and a deck that ran
    to its end.  One error (e.g. one Metal1 pair 5 nm under M1.b) fails."""
    return errors == 0 and exit_code == 0


def run_drc(block: str, gds, parts: int | None = None) -> dict:
    """Run the kit's full DRC on gds; parts splits the deck over that many processes.  No time limit:
    the wall time is recorded (time_s), never judged."""
    kit_python()
    gds = Path(gds)
    if not gds.is_file():
        raise EstrimError(f"no layout to check: {gds} (run 'estrim layout {block}')")
    top = gds_top(gds)
    out_dir = BUILD / block
    run_dir = out_dir / "drc_run"
    shutil.rmtree(run_dir, ignore_errors=True)
    t0 = time.time()
    proc = run_kit_script(klayout_path() / "tech" / "drc" / "run_drc.py",
                          [f"--path={gds.resolve()}", f"--run_dir={run_dir}", f"--topcell={top}",
                           "--no_density", f"--mp={parts or _default_parts()}"], run_dir, f"DRC of {block}")
    elapsed = time.time() - t0
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise EstrimError(f"KLayout DRC (run_drc.py, DRC of {block}) wrote no result database (exit {proc.returncode}); "
                          f"see {run_dir / 'run_drc.log'}")
    counts: dict[str, int] = {}
    for f in dbs:
        for k, v in parse_lyrdb(f).items():
            counts[k] = counts.get(k, 0) + v
    result = {
        "block": block, "gds": str(gds), "topcell": top, "deck": "main+maximal, --no_density",
        "errors": sum(counts.values()), "rules": counts, "time_s": round(elapsed, 1),
        "databases": [str(f) for f in dbs], "exit_code": proc.returncode,
    }
    result["passed"] = drc_passed(result["errors"], proc.returncode)
    result["key"] = _key(gds)
    (out_dir / "drc.json").write_text(json.dumps(result, indent=1))
    return result


def _key(gds: Path) -> str:
    """What a DRC result depends on: the GDS bytes and the kit's deck files."""
    h = hashlib.sha256(Path(gds).read_bytes())
    deck = klayout_path() / "tech" / "drc"
    for f in sorted(deck.rglob("*")):
        if f.is_file():
            st = f.stat()
            h.update(f"{f.relative_to(deck)}:{st.st_size}:{st.st_mtime_ns}".encode())
    return h.hexdigest()


def _cached_problem(old) -> str | None:
    """What makes a cached DRC result (build/<block>/drc.json) no result run_drc writes, or None."""
    if not isinstance(old, dict):
        return "not a JSON object"
    need = {"key": str, "gds": str, "errors": int, "rules": dict, "exit_code": int, "passed": bool}
    for k, t in need.items():
        if k not in old:
            return f"no field '{k}'"
        if not isinstance(old[k], t) or (t is int and isinstance(old[k], bool)):
            return f"field '{k}' is {old[k]!r}, not a {t.__name__}"
    if old["errors"] < 0 or any(not isinstance(v, int) or v <= 0 for v in old["rules"].values()):
        return "negative or non-integer marker counts"
    if sum(old["rules"].values()) != old["errors"]:
        return f"{old['errors']} errors but {sum(old['rules'].values())} markers by rule"
    if old["passed"] != drc_passed(old["errors"], old["exit_code"]):
        return f"'passed' {old['passed']} disagrees with {old['errors']} errors and exit code {old['exit_code']}"
    return None


def run_drc_reuse(block: str, gds, **kw) -> dict:
    """run_drc, unless build/<block>/drc.json already holds the result for these very GDS bytes and
    deck (a generator writing without timestamps makes equal layouts byte-equal): a test and the
    fault campaign then share one run of the unplanted layout.  A cached file that is not such a
    result (no JSON, a field missing or of the wrong kind, counts that disagree) is one EstrimError
    line: it is neither read nor silently replaced."""
    gds = Path(gds)
    f = BUILD / block / "drc.json"
    if gds.is_file() and f.is_file():
        try:
            old = json.loads(f.read_text())
        except ValueError as e:
            old, why = None, f"not JSON: {e}"
        else:
            why = _cached_problem(old)
        if why:
            raise EstrimError(f"cached DRC result {f} is garbled ({why}): delete it and run 'estrim drc {block}'")
        if old["key"] == _key(gds) and Path(old["gds"]) == gds:
            return old | {"reused": True}
    return run_drc(block, gds, **kw)
