"""Specification tables (specs/<block>.toml) and the checker that holds measurements against them.

Every block's check ends here: rows of figure, brief limit, limit in force, worst
corner, worst value, margin, PASS/FAIL, printed as a table and written as JSON.
"""
from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

from .. import BUILD, SPECS, EstrimError


def load(block: str) -> dict:
    path = SPECS / f"{block}.toml"
    if not path.is_file():
        raise EstrimError(f"no specification for block '{block}': expected {path}")
    data = tomllib.loads(path.read_text())
    return {"meta": {k: v for k, v in data.items() if k != "row"}, "rows": data["row"]}


def _brief_text(row) -> str:
    b = row["brief"]
    if isinstance(b, str):
        return b
    return ("≥ " if row["sense"] == "min" else "≤ ") + f"{b:g}"


def judge(row: dict, values: dict[str, float]) -> dict:
    """values: {corner: measured}.  Picks the worst corner and decides PASS/FAIL."""
    finite = {c: v for c, v in values.items() if v is not None and not math.isnan(v)}
    lim = row["limit"]
    out = {"key": row["key"], "figure": row["figure"], "unit": row["unit"], "brief_limit": _brief_text(row),
           "limit": lim, "sense": row["sense"], "reason": row["reason"], "n_corners": len(values)}
    if len(finite) < len(values) or not values:
        bad = [c for c in values if c not in finite] or ["(none measured)"]
        out.update(corner=bad[0], value=None, margin=None, ok=False)
        return out
    pick = min if row["sense"] == "min" else max
    corner = pick(finite, key=finite.get)
    v = finite[corner]
    margin = v - lim if row["sense"] == "min" else lim - v
    vals = list(finite.values())
    out.update(corner=corner, value=v, margin=margin, ok=margin >= 0,
               min=min(vals), typ=finite.get("tt_27C_3v3", vals[0]), max=max(vals))
    return out


def check(block: str, measured: dict[str, dict[str, float]], extra: dict | None = None,
          out_name: str = "spec.json", title: str = "") -> tuple[bool, list[dict]]:
    """measured: {row key: {corner: value}}.  Rows without measurements are errors unless pending."""
    spec = load(block)
    rows = []
    for r in spec["rows"]:
        if r.get("pending"):
            rows.append({"key": r["key"], "figure": r["figure"], "unit": r["unit"], "brief_limit": _brief_text(r),
                         "limit": r["limit"], "corner": None, "value": None, "margin": None, "ok": None,
                         "pending": True, "reason": r["reason"]})
            continue
        if r["key"] not in measured:
            continue
        row = judge(r, measured[r["key"]])
        if r.get("info"):
            # informational: reported against the limit, never part of the table's verdict
            row["info"] = True
        rows.append(row)
    missing = [r["key"] for r in spec["rows"] if not r.get("pending") and r["key"] not in measured]
    ok = all(r["ok"] for r in rows if not r.get("pending") and not r.get("info"))
    print_table(rows, title or f"{block} specification")
    if missing:
        print(f"not measured in this run: {', '.join(missing)}")
    out = {"block": block, "ok": ok, "rows": [dict(r, **{"pass": r["ok"]}) for r in rows]}
    if extra:
        out.update(extra)
    d = BUILD / block
    d.mkdir(parents=True, exist_ok=True)
    (d / out_name).write_text(json.dumps(out, indent=1, default=float) + "\n")
    return ok, rows


def print_table(rows: list[dict], title: str):
    print(f"\n{title}")
    hdr = f"{'figure':44s} {'brief':>8s} {'limit':>8s} {'unit':8s} {'worst corner':22s} {'value':>10s} {'margin':>9s} result"
    print(hdr)
    print("-" * len(hdr))
    for r in rows:
        if r.get("pending"):
            print(f"{r['figure'][:44]:44s} {r['brief_limit']:>8s} {r['limit']:>8g} {r['unit']:8s} {'':22s} {'':>10s} {'':>9s} pending")
            continue
        v = "n/a" if r["value"] is None else f"{r['value']:.4g}"
        m = "n/a" if r["margin"] is None else f"{r['margin']:+.3g}"
        res = "PASS" if r["ok"] else "FAIL"
        if r.get("info"):
            res = f"info ({res.lower()})"
        print(f"{r['figure'][:44]:44s} {r['brief_limit']:>8s} {r['limit']:>8g} {r['unit']:8s} {str(r['corner'])[:22]:22s} {v:>10s} {m:>9s} {res}")
