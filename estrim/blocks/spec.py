"""Specification tables (specs/<block>.toml), the list of figures not yet met (specs/open.toml), and
the checker that holds measurements against them.

Every block's check ends here: rows of figure, brief limit, limit in force, worst corner, worst
value, margin, PASS/FAIL, printed as a table and written as JSON under build/<block>/.

- A row this run did not measure FAILS with the value "not measured": it never passes by absence.
- A run that measures only part of the table on purpose (a corner subset, no Monte Carlo, one bench)
  is a partial run: its title says so, it is written to spec_partial.json (never to the sign-off
  tables spec.json / spec_postlayout.json) and it is never a sign-off.
- A failing row listed in specs/open.toml is still measured and printed as FAIL, marked "open"; the
  list stays true: `estrim open --check` fails on a failing row that is not listed and on a listed
  row that now passes or that no sign-off table measured.
"""
from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

from .. import BUILD, SPECS, EstrimError

OPEN = SPECS / "open.toml"
OPEN_FIELDS = ("block", "key", "value", "limit", "corner", "why", "closes")
# The sign-off tables of a block: what `estrim spec <block>` writes (spec.json) and, for a block with
# an extracted run, `estrim spec <block> --postlayout` (spec_postlayout.json).
SIGNOFF = ("spec.json", "spec_postlayout.json")
NOT_MEASURED = "not measured"
# A row of the specification whose bench, table or block is not built yet (not_built = true in its
# specs/<block>.toml row): it is printed in its table, fails, and is listed in specs/open.toml.
NOT_BUILT = "not built"

# What the current command asked for: set by the CLI before the block's check runs.
# partial: None for a sign-off run, else why the run is partial (it then never writes a sign-off table).
FORM: dict = {"partial": None}
# Every table judged in this process, in order: {block, out, ok, failing, open, unlisted, not_measured, partial}
VERDICTS: list[dict] = []


# Every [[row]] of a specification states these; sense is "min" or "max", limit a number, brief a
# number or a text (a limit the brief states in words)
ROW_FIELDS = ("key", "figure", "unit", "sense", "brief", "limit", "reason")


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _toml(path: Path) -> dict:
    """A TOML file's tables, or one EstrimError line naming the file and where it does not parse."""
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise EstrimError(f"{path}: not valid TOML ({e}): fix the file") from None


def load(block: str) -> dict:
    """specs/<block>.toml: {'meta': its top-level fields, 'rows': its [[row]] tables}, each row with
    every ROW_FIELDS field; anything else is one EstrimError line naming the file and what to fix."""
    path = SPECS / f"{block}.toml"
    if not path.is_file():
        raise EstrimError(f"no specification for block '{block}': expected {path}")
    data = _toml(path)
    rows = data.get("row")
    if not isinstance(rows, list) or not rows or not all(isinstance(r, dict) for r in rows):
        raise EstrimError(f"{path}: no [[row]] tables: a specification lists each figure as a [[row]] "
                          f"with {', '.join(ROW_FIELDS)}")
    seen = set()
    for i, r in enumerate(rows):
        name = f"{path}: row {i + 1} ({r.get('key', 'no key')})"
        missing = [f for f in ROW_FIELDS if f not in r or r[f] in ("", None)]
        if missing:
            raise EstrimError(f"{name} lacks {', '.join(missing)}")
        if not isinstance(r["key"], str) or r["key"] in seen:
            raise EstrimError(f"{name}: the key must be a text that no other row of the file has")
        seen.add(r["key"])
        if r["sense"] not in ("min", "max"):
            raise EstrimError(f"{name}: sense must be \"min\" or \"max\", not {r['sense']!r}")
        if not _number(r["limit"]):
            raise EstrimError(f"{name}: limit must be a number, not {r['limit']!r}")
        if not (_number(r["brief"]) or isinstance(r["brief"], str)):
            raise EstrimError(f"{name}: brief must be a number or a text, not {r['brief']!r}")
    return {"meta": {k: v for k, v in data.items() if k != "row"}, "rows": rows}


def open_rows(path: Path | None = None) -> list[dict]:
    """The figures not yet met: [[open]] entries of specs/open.toml, each with every OPEN_FIELDS field."""
    path = path or OPEN
    if not path.is_file():
        raise EstrimError(f"no list of open figures: expected {path} (an empty file if every figure is met)")
    rows = _toml(path).get("open", [])
    if not isinstance(rows, list) or not all(isinstance(r, dict) for r in rows):
        raise EstrimError(f"{path}: 'open' must be [[open]] tables, each with {', '.join(OPEN_FIELDS)}")
    for i, r in enumerate(rows):
        missing = [f for f in OPEN_FIELDS if f not in r or r[f] in ("", None)]
        if missing:
            raise EstrimError(f"{path}: open row {i + 1} ({r.get('block')}/{r.get('key')}) lacks {', '.join(missing)}")
        try:
            spec_rows = {x["key"]: x for x in load(r["block"])["rows"]}
        except EstrimError as e:
            raise EstrimError(f"{path}: open row {i + 1} names block '{r['block']}': {e}") from None
        if r["key"] not in spec_rows:
            raise EstrimError(f"{path}: open row {i + 1}: specs/{r['block']}.toml has no row '{r['key']}'")
        unbuilt = bool(spec_rows[r["key"]].get("not_built"))
        if unbuilt != (r["value"] == NOT_BUILT):
            raise EstrimError(f"{path}: open row {i + 1} ({r['block']}/{r['key']}): value {r['value']!r}, but the "
                              f"row is {'' if unbuilt else 'not '}marked not_built in specs/{r['block']}.toml: "
                              f"a row not built is listed with value \"{NOT_BUILT}\", a built one with its figure")
        bad = [f for f in ("value", "limit") if not _number(r[f]) and not (f == "value" and unbuilt)]
        if bad:
            raise EstrimError(f"{path}: open row {i + 1} ({r['block']}/{r['key']}): {' and '.join(bad)} must be numbers")
    return rows


def _open_keys(block: str) -> set[str]:
    return {r["key"] for r in open_rows() if r["block"] == block}


def _brief_text(row) -> str:
    b = row["brief"]
    if isinstance(b, str):
        return b
    return ("≥ " if row["sense"] == "min" else "≤ ") + f"{b:g}"


def judge(row: dict, values: dict[str, float]) -> dict:
    """values: {corner: measured}.  Picks the worst corner and decides PASS/FAIL.  No value at all, or
    a NaN/None at any corner, fails: a figure not measured never passes (not_measured_at names the
    corners without a value)."""
    values = values or {}
    finite = {c: v for c, v in values.items() if v is not None and not math.isnan(v)}
    lim = row["limit"]
    out = {"key": row["key"], "figure": row["figure"], "unit": row["unit"], "brief_limit": _brief_text(row),
           "limit": lim, "sense": row["sense"], "reason": row["reason"], "n_corners": len(values),
           "corners": sorted(map(str, values))}
    if not values:
        out.update(corner=NOT_MEASURED, value=None, margin=None, ok=False, not_measured=True)
        return out
    if len(finite) < len(values):
        bad = [c for c in values if c not in finite]
        out.update(corner=bad[0], value=None, margin=None, ok=False, not_measured_at=bad)
        return out
    pick = min if row["sense"] == "min" else max
    corner = pick(finite, key=finite.get)
    v = finite[corner]
    margin = v - lim if row["sense"] == "min" else lim - v
    vals = list(finite.values())
    out.update(corner=corner, value=v, margin=margin, ok=bool(margin >= 0),
               min=min(vals), typ=finite.get("tt_27C_3v3", vals[0]), max=max(vals))
    return out


def out_name_for(out_name: str, partial: str | None) -> str:
    """A partial run never writes a sign-off table: spec.json -> spec_partial.json."""
    if partial and out_name in SIGNOFF:
        return out_name.replace(".json", "_partial.json")
    return out_name


def check(block: str, measured: dict[str, dict[str, float]], extra: dict | None = None,
          out_name: str = "spec.json", title: str = "", partial: str | None = None) -> tuple[bool, list[dict]]:
    """measured: {row key: {corner: value}}.  Every active row is judged; one without measurements
    FAILS as not measured.  partial: why this run measures only part of the table (else FORM's)."""
    partial = partial or FORM.get("partial")
    spec = load(block)
    listed = _open_keys(block)
    rows = []
    for r in spec["rows"]:
        if r.get("pending"):
            rows.append({"key": r["key"], "figure": r["figure"], "unit": r["unit"], "brief_limit": _brief_text(r),
                         "limit": r["limit"], "corner": None, "value": None, "margin": None, "ok": None,
                         "pending": True, "reason": r["reason"]})
            continue
        if r.get("not_built"):
            # not built yet: fails, carried only by the list (never skipped, never measured by absence)
            rows.append({"key": r["key"], "figure": r["figure"], "unit": r["unit"], "brief_limit": _brief_text(r),
                         "limit": r["limit"], "sense": r["sense"], "corner": NOT_BUILT, "value": None,
                         "margin": None, "ok": False, "not_built": True, "open": r["key"] in listed,
                         "reason": r["reason"], "n_corners": 0, "corners": []})
            continue
        row = judge(r, measured.get(r["key"]))
        if r.get("info"):
            # informational: reported against the limit, never part of the table's verdict
            row["info"] = True
        elif not row["ok"] and r["key"] in listed and not row.get("not_measured") and not row.get("not_measured_at"):
            # a listed row still has to be measured (at every corner): only a measured failure is
            # carried by the list
            row["open"] = True
        rows.append(row)
    judged = [r for r in rows if not r.get("pending") and not r.get("info")]
    failing = [r["key"] for r in judged if not r["ok"]]
    not_measured = [r["key"] for r in judged if r.get("not_measured")]
    ok = not failing
    verdict = {"block": block, "out": out_name_for(out_name, partial), "ok": ok, "failing": failing,
               "open": [r["key"] for r in judged if r.get("open")],
               "unlisted": [r["key"] for r in judged if not r["ok"] and not r.get("open")],
               "not_measured": not_measured, "partial": partial,
               "not_measured_at": {r["key"]: r["not_measured_at"] for r in judged if r.get("not_measured_at")},
               "measured_ok": all(r["ok"] for r in judged if not r.get("not_measured"))}
    VERDICTS.append(verdict)
    title = title or f"{block} specification"
    if partial:
        title = f"PARTIAL RUN ({partial}), not a sign-off: {title}"
    print_table(rows, title)
    print(verdict_line(verdict))
    out = {"block": block, "ok": ok, "partial": partial, "open": verdict["open"], "unlisted": verdict["unlisted"],
           "not_measured": not_measured, "rows": [dict(r, **{"pass": r["ok"]}) for r in rows]}
    if extra:
        out.update(extra)
    out["provenance"] = __import__("estrim.provenance", fromlist=["tree_digest"]).tree_digest()  # the tree that made it
    d = BUILD / block
    d.mkdir(parents=True, exist_ok=True)
    (d / verdict["out"]).write_text(json.dumps(out, indent=1, default=float) + "\n")
    return ok, rows


def verdict_line(v: dict) -> str:
    if v["ok"]:
        return f"{v['block']}: PASS, every row measured and within its limit"
    parts = []
    at = v.get("not_measured_at", {})
    failing = [k for k in v["unlisted"] if k not in v["not_measured"] and k not in at]
    if failing:
        parts.append(f"failing: {', '.join(failing)}")
    missing = list(v["not_measured"]) + [f"{k} at {', '.join(c)}" for k, c in at.items()]
    if missing:
        parts.append(f"not measured: {', '.join(missing)}")
    if v["open"]:
        parts.append(f"failing and listed in specs/open.toml: {', '.join(v['open'])}")
    return f"{v['block']}: FAIL ({'; '.join(parts)})"


def exit_status(verdicts: list[dict], partial_asked: bool) -> int:
    """The CLI's exit status over the tables one command judged: 0 when each passes, or fails only on
    rows listed in specs/open.toml (the list carries them; `estrim open` keeps it true), or, for a
    partial run the caller asked for (--partial), when every row it measured passes; else 1."""
    if not verdicts:
        return 1
    for v in verdicts:
        if v["partial"]:
            if not partial_asked or not v["measured_ok"]:
                return 1
            continue
        if v["unlisted"]:
            return 1
    return 0


def print_table(rows: list[dict], title: str):
    print(f"\n{title}")
    hdr = f"{'figure':44s} {'brief':>8s} {'limit':>8s} {'unit':8s} {'worst corner':22s} {'value':>12s} {'margin':>9s} result"
    print(hdr)
    print("-" * len(hdr))
    for r in rows:
        if r.get("pending"):
            print(f"{r['figure'][:44]:44s} {r['brief_limit']:>8s} {r['limit']:>8g} {r['unit']:8s} {'':22s} {'':>12s} {'':>9s} pending")
            continue
        v = NOT_BUILT if r.get("not_built") else NOT_MEASURED if r.get("not_measured") else \
            "n/a" if r["value"] is None else f"{r['value']:.4g}"
        m = "n/a" if r["margin"] is None else f"{r['margin']:+.3g}"
        res = "PASS" if r["ok"] else "FAIL"
        if r.get("info"):
            res = f"info ({res.lower()})"
        elif r.get("open"):
            res = "NOT BUILT (open)" if r.get("not_built") else "FAIL (open)"
        elif r.get("not_built"):
            res = "NOT BUILT"
        corner = "" if r.get("not_measured") or r.get("not_built") else str(r["corner"])
        where = f"{corner[:22]:22s} {v:>12s}"
        if r.get("not_measured_at"):
            where = f"{NOT_MEASURED + ' at ' + ', '.join(r['not_measured_at']):35s}"
        print(f"{r['figure'][:44]:44s} {r['brief_limit']:>8s} {r['limit']:>8g} {r['unit']:8s} {where} {m:>9s} {res}")


# --- the list of figures not yet met, held true --------------------------------------------------
# The sign-off tables each block must have in build/ for the list to be checked (the short forms in
# `make test`, the full ones in `make`): its own table, and the op-amp's extracted table.
REQUIRED = {"opamp": SIGNOFF, "trimdac": ("spec.json",), "bandgap": ("spec.json",), "fuse": ("spec.json",),
            "top": ("spec.json",)}


def print_open(rows: list[dict]):
    print(f"\nopen figures: {len(rows)}  (specs/open.toml: figures not yet met; no release while it holds a row)")
    if not rows:
        return
    import textwrap
    print(f"  {'block':8s} {'row':16s} {'value':>9s} {'limit':>8s} {'corner':32s} closes")
    for r in rows:
        v = r["value"] if isinstance(r["value"], str) else f"{r['value']:g}"
        print(f"  {r['block']:8s} {r['key']:16s} {v:>9s} {r['limit']:>8g} {r['corner'][:32]:32s} {r['closes']}")
        print(textwrap.fill(r["why"], 110, initial_indent="      why: ", subsequent_indent="           "))


def read_table(path: Path, block: str, name: str) -> dict:
    """A sign-off table that `check` wrote, or one EstrimError line naming the file and how to rewrite it."""
    again = f"run `estrim spec {block}{' --postlayout' if 'postlayout' in name else ''} --short` to write it again"
    try:
        t = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise EstrimError(f"{path}: not a JSON table ({e.msg} at line {e.lineno}): {again}") from None
    except UnicodeDecodeError:
        raise EstrimError(f"{path}: not a text file: {again}") from None
    rows = t.get("rows") if isinstance(t, dict) else None
    if not isinstance(rows, list) or not rows or not all(isinstance(r, dict) for r in rows):
        raise EstrimError(f"{path}: no rows (not a table `estrim spec` wrote): {again}")
    for i, r in enumerate(rows):
        v = r.get("value")
        bad = [] if isinstance(r.get("key"), str) else ["key"]
        if not r.get("pending"):
            bad += [f for f, typ in (("unit", str), ("pass", bool)) if not isinstance(r.get(f), typ)]
            if not _number(r.get("limit")):
                bad.append("limit")
            # a value is None (not measured) or a number; inf is a measured "never settled"
            if not (v is None or (isinstance(v, (int, float)) and not isinstance(v, bool) and not math.isnan(v))):
                bad.append("value")
            if "corner" not in r:
                bad.append("corner")
        if bad:
            raise EstrimError(f"{path}: row {i + 1} ({r.get('key', 'no key')}) has no valid {', '.join(bad)}: {again}")
    return t


def signoff_tables(build: Path | None = None, required: dict | None = None) -> tuple[dict, list[str]]:
    """{(block, table name): its JSON} of every sign-off table in build/, and a problem line for each
    required one that is missing or partial."""
    build = build or BUILD
    required = REQUIRED if required is None else required
    tables, problems = {}, []
    # the blocks: every spec file that holds a table of rows (not open.toml, not corners.toml)
    blocks = sorted(set(required) | {p.stem for p in SPECS.glob("*.toml") if "[[row]]" in p.read_text()})
    for block in blocks:
        for name in SIGNOFF:
            path = build / block / name
            if not path.is_file():
                if name in required.get(block, ()):
                    problems.append(f"{block}: no sign-off table {path.relative_to(build.parent)} "
                                    f"(run `estrim spec {block}{' --postlayout' if 'postlayout' in name else ''} --short`)")
                continue
            t = read_table(path, block, name)
            if t.get("partial"):
                problems.append(f"{block}: {name} is a partial run ({t['partial']}): not a sign-off table")
            tables[(block, name)] = t
    return tables, problems


def open_check(build: Path | None = None, required: dict | None = None, listed: list[dict] | None = None) -> list[str]:
    """The list stays true: a problem line for every failing (or unmeasured) row of a sign-off table
    that specs/open.toml does not list, every listed row that no sign-off table measured (it fails: it
    never passes by absence), and every listed row that now passes everywhere it was measured."""
    listed = open_rows() if listed is None else listed
    tables, problems = signoff_tables(build, required)
    keys = {(o["block"], o["key"]) for o in listed}
    for (block, name), t in sorted(tables.items()):
        for r in t["rows"]:
            if r.get("pending") or r.get("info") or r["pass"]:
                continue
            if r.get("not_built"):
                if (block, r["key"]) not in keys:
                    problems.append(f"{block}/{r['key']} ({name}): not built and not on specs/open.toml")
            elif r.get("not_measured"):
                problems.append(f"{block}/{r['key']} ({name}): not measured")
            elif r.get("not_measured_at"):
                problems.append(f"{block}/{r['key']} ({name}): not measured at {', '.join(map(str, r['not_measured_at']))}")
            elif (block, r["key"]) not in keys:
                v = "n/a" if r["value"] is None else f"{r['value']:.4g}"
                problems.append(f"{block}/{r['key']} ({name}): fails ({v} {r['unit']} at {r['corner']}, limit "
                                f"{r['limit']:g}) and is not on specs/open.toml")
    for o in listed:
        rows = [(name, r) for (b, name), t in tables.items() if b == o["block"] for r in t["rows"]
                if r["key"] == o["key"] and not r.get("pending")]
        if o.get("value") == NOT_BUILT:
            if not any(r.get("not_built") for _, r in rows):
                problems.append(f"{o['block']}/{o['key']} (open, not built): held as not built in no sign-off table")
            continue
        hits = [(name, r) for name, r in rows if not r.get("not_measured") and not r.get("not_built")]
        if not hits:
            problems.append(f"{o['block']}/{o['key']} (open): measured in no sign-off table")
        elif all(r["pass"] for _, r in hits):
            # A failure listed at a corner that these tables did not measure (the full grid's, read by a
            # short table) stands until a table measures that corner; one measured there and passing is off.
            at = [n for n, r in hits if o.get("corner") in r.get("corners", [])] if o.get("corner") else hits
            if at or not any("corners" in r for _, r in hits):
                problems.append(f"{o['block']}/{o['key']} (open): now passes in "
                                + ", ".join(f"{n} ({r['value']:.4g} {r['unit']} at {r['corner']})" for n, r in hits)
                                + ": take it off specs/open.toml")
    return problems


def measured_open(build: Path | None = None) -> dict:
    """{(block, key): 'value unit at corner (table)'} of each listed row as the sign-off tables hold it."""
    tables, _ = signoff_tables(build, {})
    out = {}
    for o in open_rows():
        for (b, name), t in tables.items():
            for r in t["rows"] if b == o["block"] else ():
                if r["key"] == o["key"] and r.get("value") is not None:
                    out.setdefault((b, o["key"]), []).append(f"{r['value']:.4g} {r['unit']} at {r['corner']} ({name})")
    return out
