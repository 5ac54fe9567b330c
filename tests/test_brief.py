"""The specification table of the subsystem request and specs/*.toml, compared (never retyped).

The request ("Fuse-trimmed op-amp subsystem on IHP SG13G2: request and specification", its
Specification table; ../shared/reference/subsystem-request.md) is parsed: its figure column and limit
column, each limit split into its parts (sense, value, unit, qualifier) or a text part.  Every spec row
whose brief is not "none" names the specification's row it comes from (brief_row) and its brief value,
sense and unit equal one part of that row; every part of every specification row is held by a row
checked against it at the specification's figure.  A limit never changes: a limit in force equals the
specification's figure, or it is an allocation, a block's share of a subsystem total held in
specs/top.toml, and then only stricter than the total, and the shares of one total sum to no more than
it.  Each comparison is shown to catch a planted fault.
"""
from __future__ import annotations

import copy
import math
import re
import tomllib

import pytest

from estrim import ROOT, SPECS

BRIEF = ROOT.parent / "shared" / "reference" / "subsystem-request.md"
TOP = "top"                    # the block whose rows hold the subsystem totals
SENSE = {"≥": "min", ">=": "min", "≤": "max", "<=": "max"}


# ---------------------------------------------------------------------------------------------
# Parsing the brief


def norm_unit(u: str) -> str:
    """One spelling of a unit: µ/μ -> u, ² -> 2, √Hz -> rtHz, °C -> C, ° -> deg, no spaces."""
    u = u.strip().replace("µ", "u").replace("μ", "u").replace("²", "2").replace("√Hz", "rtHz")
    u = u.replace("sqrt(Hz)", "rtHz").replace("°C", "C").replace("°", "deg")
    return re.sub(r"\s+", "", u)


_NUM = r"([-+]?\d+(?:\.\d+)?)"
_BOUND = re.compile(rf"^(≥|≤|>=|<=)\s*{_NUM}\s*(\S+)(?:\s+(.*))?$")
_WITHIN = re.compile(rf"^within\s+{_NUM}\s*(\S+)(?:\s+(.*))?$")


def parse_part(text: str) -> dict:
    """'≥ 70 dB' -> min 70 dB; 'within 5 µs of POR' -> max 5 us (of POR); anything else a text part."""
    t = text.strip()
    m = _BOUND.match(t)
    if m:
        sense, value, unit, qual = m.groups()
        return {"kind": "bound", "sense": SENSE[sense], "value": float(value), "unit": norm_unit(unit),
                "qualifier": (qual or "").strip(), "text": t}
    m = _WITHIN.match(t)
    if m:
        value, unit, qual = m.groups()
        return {"kind": "bound", "sense": "max", "value": float(value), "unit": norm_unit(unit),
                "qualifier": (qual or "").strip(), "text": t}
    return {"kind": "text", "text": t}


def parse_limit(text: str) -> list[dict]:
    """A limit cell split at ', ' and ' and ' into its parts."""
    return [parse_part(p) for p in re.split(r",\s+|\s+and\s+", text.strip()) if p.strip()]


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def parse_brief(text: str) -> dict[str, list[dict]]:
    """{figure: [parts]} from the markdown table whose header has a Figure and a Limit column."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.lstrip().startswith("|"):
            head = [c.lower() for c in _cells(line)]
            if "figure" in head and "limit" in head:
                break
    else:
        raise AssertionError("the brief has no table with a 'Figure' and a 'Limit' column")
    fi, li = head.index("figure"), head.index("limit")
    rows = {}
    for line in lines[i + 1:]:
        if not line.lstrip().startswith("|"):
            break
        cells = _cells(line)
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue                                  # the separator row
        fig, lim = cells[fi], cells[li]
        assert fig not in rows, f"the brief's table names '{fig}' twice"
        rows[fig] = parse_limit(lim)
    assert rows, "the brief's specification table has no rows"
    return rows


@pytest.fixture(scope="module")
def brief() -> dict[str, list[dict]]:
    if not BRIEF.is_file():
        pytest.fail(f"the subsystem request is not at {BRIEF}: the specification table is read from it "
                    f"(shared/reference/subsystem-request.md beside the repository)", pytrace=False)
    return parse_brief(BRIEF.read_text(encoding="utf-8"))


def load_specs() -> dict[str, list[dict]]:
    """{block: rows} of every specs/*.toml that holds [[row]] tables."""
    out = {}
    for p in sorted(SPECS.glob("*.toml")):
        data = tomllib.loads(p.read_text(encoding="utf-8"))
        if data.get("row"):
            out[p.stem] = data["row"]
    return out


@pytest.fixture
def specs() -> dict[str, list[dict]]:
    return load_specs()


# ---------------------------------------------------------------------------------------------
# The comparisons: each returns a list of problems (empty when the tables agree)


def _numeric(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _is_none(row) -> bool:
    return row.get("brief") == "none"


def part_of(row: dict, parts: list[dict]) -> dict | None:
    """The part of a brief row this spec row's brief value, sense and unit equal (None if none does)."""
    b = row.get("brief")
    for p in parts:
        if p["kind"] == "text":
            if isinstance(b, str) and b.strip() == p["text"]:
                return p
        elif _numeric(b) and math.isclose(float(b), p["value"], rel_tol=1e-9, abs_tol=0.0) \
                and row.get("sense") == p["sense"] and norm_unit(str(row.get("unit", ""))) == p["unit"]:
            return p
    return None


def brief_mismatches(specs: dict, brief: dict) -> list[str]:
    """Rule 1: each row with a brief names its brief row, and equals one part of it; a 'none' row's
    derived_from (if given) names a brief row."""
    out = []
    for block, rows in specs.items():
        for r in rows:
            where = f"{block}/{r.get('key')}"
            if _is_none(r):
                d = r.get("derived_from")
                if d is not None and d not in brief:
                    out.append(f"{where}: derived_from '{d}' is no figure of the brief")
                continue
            name = r.get("brief_row")
            if not name:
                out.append(f"{where}: brief {r.get('brief')!r} but no brief_row naming the brief's figure")
                continue
            if name not in brief:
                out.append(f"{where}: brief_row '{name}' is no figure of the brief ({', '.join(brief)})")
                continue
            if part_of(r, brief[name]) is None:
                got = f"{r.get('sense')} {r.get('brief')!r} {r.get('unit')}"
                want = "; ".join(p["text"] for p in brief[name])
                out.append(f"{where}: brief {got} is no part of the brief's '{name}': {want}")
    return out


def unheld(specs: dict, brief: dict) -> list[str]:
    """Every part of every brief row is held by a row checked against it: not an allocation, not
    informational, not a pending pointer, with its limit at the brief's figure."""
    out = []
    for name, parts in brief.items():
        for p in parts:
            holders = [f"{b}/{r['key']}" for b, rows in specs.items() for r in rows
                       if r.get("brief_row") == name and part_of(r, [p]) is not None
                       and not r.get("allocation") and not r.get("info") and not r.get("pending")
                       and (p["kind"] == "text" or math.isclose(float(r["limit"]), p["value"], rel_tol=1e-9))]
            if not holders:
                out.append(f"brief row '{name}', part '{p['text']}': held by no spec row")
    return out


def _stricter(sense: str, limit: float, figure: float) -> bool:
    """A limit that asks at least as much as the figure: no more for a maximum, no less for a minimum."""
    return limit <= figure if sense == "max" else limit >= figure


def limit_violations(specs: dict) -> list[str]:
    """A limit never changes: a limit in force equals the specification's figure, or the row is an
    allocation (a share of a subsystem total) and its limit is stricter than the figure; a 'none' row
    (an addition) has a reason, and so does every allocation."""
    out = []
    for block, rows in specs.items():
        for r in rows:
            where = f"{block}/{r.get('key')}"
            reason = str(r.get("reason", "")).strip()
            if _is_none(r):
                if not reason:
                    out.append(f"{where}: an addition (brief 'none') without a reason")
                continue
            b, lim = r.get("brief"), r.get("limit")
            if not _numeric(b) or not _numeric(lim):
                continue
            if lim == b:
                continue
            if not r.get("allocation"):
                out.append(f"{where}: limit {lim:g} is not the specification's {b:g} and the row is no "
                           f"allocation: a limit never changes")
                continue
            if not _stricter(r.get("sense"), float(lim), float(b)):
                out.append(f"{where}: allocation limit {lim:g} is looser than the specification's {b:g} "
                           f"({r.get('sense')}): a share of a total is only stricter")
            if not reason:
                out.append(f"{where}: allocation {lim:g} of the specification's {b:g} without a reason")
    return out


def allocation_problems(specs: dict, brief: dict) -> list[str]:
    """Rule 2 for allocations: the total named is a row of specs/top.toml holding the brief's figure
    exactly (brief == limit, equal to a part of its brief row), and the shares sum to no more than it."""
    out = []
    top = {r["key"]: r for r in specs.get(TOP, [])}
    shares: dict[str, list[tuple[str, float]]] = {}
    for block, rows in specs.items():
        for r in rows:
            a = r.get("allocation")
            if a:
                shares.setdefault(a, []).append((f"{block}/{r['key']}", r))
    for total_key, members in sorted(shares.items()):
        t = top.get(total_key)
        if t is None:
            out.append(f"allocation '{total_key}' ({', '.join(m for m, _ in members)}): no row '{total_key}' "
                       f"in specs/{TOP}.toml")
            continue
        part = part_of(t, brief.get(t.get("brief_row"), []))
        if part is None or part["kind"] != "bound":
            out.append(f"{TOP}/{total_key}: does not hold a figure of the brief (brief_row "
                       f"{t.get('brief_row')!r}, brief {t.get('brief')!r})")
            continue
        if not math.isclose(float(t["limit"]), part["value"], rel_tol=1e-9):
            out.append(f"{TOP}/{total_key}: limit {t['limit']} is not the brief's {part['value']:g} ({part['text']})")
        if t.get("allocation") or t.get("pending") or t.get("info"):
            out.append(f"{TOP}/{total_key}: a subsystem total must be a checked row of its own")
        total = float(t["limit"])
        for where, r in members:
            if r.get("sense") != t.get("sense") or norm_unit(r.get("unit", "")) != norm_unit(t.get("unit", "")):
                out.append(f"{where}: allocation of '{total_key}' in {r.get('sense')} {r.get('unit')}, "
                           f"the total is {t.get('sense')} {t.get('unit')}")
            if r.get("brief_row") != t.get("brief_row") or not _numeric(r.get("brief")) \
                    or not math.isclose(float(r["brief"]), float(t["brief"]), rel_tol=1e-9):
                out.append(f"{where}: allocation of '{total_key}' names brief {r.get('brief')!r} "
                           f"({r.get('brief_row')!r}), the total holds {t.get('brief')!r} ({t.get('brief_row')!r})")
        s = sum(float(r["limit"]) for _, r in members)
        if s > total * (1 + 1e-9):
            split = " + ".join(f"{w} {float(r['limit']):g}" for w, r in members)
            out.append(f"allocations of '{total_key}' sum to {s:g} {t['unit']} ({split}), above the total {total:g}")
    return out


def allocation_sums(specs: dict) -> dict[str, tuple[float, float, list[str]]]:
    """{total key: (sum of shares, total, [share rows])}, for the report."""
    top = {r["key"]: r for r in specs.get(TOP, [])}
    out = {}
    for block, rows in specs.items():
        for r in rows:
            a = r.get("allocation")
            if a:
                s, t, who = out.get(a, (0.0, float(top[a]["limit"]) if a in top else math.nan, []))
                out[a] = (s + float(r["limit"]), t, who + [f"{block}/{r['key']} {r['limit']:g}"])
    return out


# ---------------------------------------------------------------------------------------------
# The parser


def test_parser_splits_limits_into_parts():
    assert [(p["sense"], p["value"], p["unit"]) for p in parse_limit("≥ 70 dB and ≥ 60 dB")] == \
        [("min", 70.0, "dB"), ("min", 60.0, "dB")]
    p = parse_limit("within 5 µs of POR")[0]
    assert (p["sense"], p["value"], p["unit"], p["qualifier"]) == ("max", 5.0, "us", "of POR")
    p = parse_limit("≤ 50 µA per bit")[0]
    assert (p["sense"], p["value"], p["unit"], p["qualifier"]) == ("max", 50.0, "uA", "per bit")
    assert parse_limit("correct at every corner") == [{"kind": "text", "text": "correct at every corner"}]
    assert [p["kind"] for p in parse_limit("correct at every corner, within 5 µs of POR, ≤ 50 µA per bit")] == \
        ["text", "bound", "bound"]
    assert parse_limit("≥ 60°")[0]["unit"] == "deg"
    assert norm_unit("ppm/°C") == "ppm/C" and norm_unit("nV/√Hz") == "nV/rtHz" and norm_unit("mm²") == "mm2"
    assert norm_unit("V/µs") == "V/us"


def test_parser_reads_the_table_by_its_header():
    text = "intro\n\n| Limit | Figure |\n|---|---|\n| ≤ 1 mV | A |\n| ≥ 2 dB and ≥ 3 dB | B |\n\nafter\n| x |\n"
    rows = parse_brief(text)
    assert list(rows) == ["A", "B"] and len(rows["B"]) == 2 and rows["A"][0]["sense"] == "max"
    with pytest.raises(AssertionError):
        parse_brief("no table here\n")


def test_brief_table_is_read(brief):
    # every cell parses, and every part that is not text carries a sense, a value and a unit
    assert len(brief) >= 10
    for name, parts in brief.items():
        assert parts, name
        for p in parts:
            assert p["kind"] == "text" or (p["sense"] in ("min", "max") and p["unit"]), (name, p)


# ---------------------------------------------------------------------------------------------
# The tables as they are


def test_every_spec_row_names_a_part_of_its_brief_row(specs, brief):
    assert not brief_mismatches(specs, brief), "\n".join(brief_mismatches(specs, brief))


def test_every_brief_row_is_held(specs, brief):
    assert not unheld(specs, brief), "\n".join(unheld(specs, brief))


def test_limits_in_force_against_the_brief(specs):
    assert not limit_violations(specs), "\n".join(limit_violations(specs))


def test_allocations_sum_within_their_totals(specs, brief):
    assert not allocation_problems(specs, brief), "\n".join(allocation_problems(specs, brief))
    sums = allocation_sums(specs)
    assert sums, "no allocation rows: the blocks' shares of the subsystem totals are not marked"
    for key, (s, total, who) in sums.items():
        print(f"allocation {key}: {' + '.join(who)} = {s:g} of {total:g}")


# ---------------------------------------------------------------------------------------------
# Planted faults: each comparison reports a perturbed copy


def _find(specs, block, pred):
    return next(r for r in specs[block] if pred(r))


def _numeric_row(specs, allocation=False):
    return next((b, r) for b, rows in specs.items() for r in rows if _numeric(r.get("brief"))
                and bool(r.get("allocation")) == allocation and r.get("brief_row"))


def test_fault_brief_value_off_by_one_percent(specs, brief):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s)
    r["brief"] = r["brief"] * 1.01
    assert any(f"{b}/{r['key']}" in x for x in brief_mismatches(s, brief))


def test_fault_sense_swapped(specs, brief):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s)
    r["sense"] = {"min": "max", "max": "min"}[r["sense"]]
    assert any(f"{b}/{r['key']}" in x for x in brief_mismatches(s, brief))


def test_fault_unit_changed(specs, brief):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s)
    r["unit"] = "k" + r["unit"]
    assert any(f"{b}/{r['key']}" in x for x in brief_mismatches(s, brief))


def test_fault_text_part_changed(specs, brief):
    s = copy.deepcopy(specs)
    hits = [(b, r) for b, rows in s.items() for r in rows if isinstance(r.get("brief"), str) and not _is_none(r)]
    assert hits, "no spec row holds a text part of the brief"
    b, r = hits[0]
    r["brief"] = r["brief"] + " but one"
    assert any(f"{b}/{r['key']}" in x for x in brief_mismatches(s, brief))


def test_fault_brief_row_missing_or_unknown(specs, brief):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s)
    r.pop("brief_row")
    assert any(f"{b}/{r['key']}" in x and "no brief_row" in x for x in brief_mismatches(s, brief))
    r["brief_row"] = "A figure the brief never names"
    assert any(f"{b}/{r['key']}" in x and "no figure of the brief" in x for x in brief_mismatches(s, brief))


def test_fault_brief_row_dropped(specs, brief):
    name = next(iter(brief))
    s = {b: [r for r in rows if r.get("brief_row") != name] for b, rows in specs.items()}
    assert any(f"'{name}'" in x for x in unheld(s, brief))
    # a row of the brief that no spec row names at all
    b2 = dict(brief, **{"A figure added to the brief": parse_limit("≤ 1 mV")})
    assert any("A figure added to the brief" in x for x in unheld(specs, b2))


def _row_of_sense(s, sense, allocation=False):
    return next((b, r) for b, rows in s.items() for r in rows if _numeric(r.get("brief"))
                and r.get("sense") == sense and bool(r.get("allocation")) == allocation and r.get("brief_row"))


@pytest.mark.parametrize("sense", ["max", "min"])
def test_fault_limit_just_past_or_inside_the_figure(specs, sense):
    # Any limit off the figure fails unless it is an allocation, whichever side and however little; the
    # old rule let a limit with a reason sit anywhere between 0.5x and 2x of the figure.
    for factor in (1 + 1e-6, 1 - 1e-6, 1.99, 0.51):
        s = copy.deepcopy(specs)
        b, r = _row_of_sense(s, sense)
        r["limit"] = r["brief"] * factor
        assert any(f"{b}/{r['key']}" in x and "never changes" in x for x in limit_violations(s)), factor
    s = copy.deepcopy(specs)
    b, r = _row_of_sense(s, sense)
    r["limit"] = r["brief"]                         # at the figure: passes
    assert not any(f"{b}/{r['key']}" in x for x in limit_violations(s))


def test_fault_allocation_looser_than_the_figure(specs):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s, allocation=True)
    assert r["sense"] == "max" and r["limit"] < r["brief"]
    r["limit"] = r["brief"] * (1 + 1e-6)            # just past the total: fails
    assert any(f"{b}/{r['key']}" in x and "looser" in x for x in limit_violations(s))
    r["limit"] = r["brief"]                         # at it: passes this rule
    assert not any(f"{b}/{r['key']}" in x for x in limit_violations(s))
    r["limit"] = r["brief"] * (1 - 1e-6)            # just inside: passes
    assert not any(f"{b}/{r['key']}" in x for x in limit_violations(s))
    r["reason"] = ""                                # ... but never without a reason
    assert any(f"{b}/{r['key']}" in x and "without a reason" in x for x in limit_violations(s))


def test_stricter_on_both_senses():
    assert _stricter("max", 1.0, 2.0) and not _stricter("max", 2.0, 1.0)
    assert _stricter("min", 2.0, 1.0) and not _stricter("min", 1.0, 2.0)


def test_fault_allocation_mark_removed(specs):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s, allocation=True)
    assert not any(f"{b}/{r['key']}" in x for x in limit_violations(s))
    r.pop("allocation")
    assert any(f"{b}/{r['key']}" in x and "no allocation" in x for x in limit_violations(s))


def test_fault_addition_without_reason(specs):
    s = copy.deepcopy(specs)
    b, r = next((b, r) for b, rows in s.items() for r in rows if _is_none(r))
    r["reason"] = "  "
    assert any(f"{b}/{r['key']}" in x for x in limit_violations(s))


def test_fault_allocations_exceed_total(specs, brief):
    s = copy.deepcopy(specs)
    total_key = next(iter(allocation_sums(s)))
    members = [r for rows in s.values() for r in rows if r.get("allocation") == total_key]
    top = _find(s, TOP, lambda r: r["key"] == total_key)
    spare = float(top["limit"]) - sum(float(r["limit"]) for r in members)
    members[0]["limit"] = members[0]["limit"] + spare + 0.01 * float(top["limit"])
    assert any(f"allocations of '{total_key}'" in x and "above the total" in x
               for x in allocation_problems(s, brief))


def test_fault_total_not_the_brief_figure(specs, brief):
    for change in ("limit", "brief"):
        s = copy.deepcopy(specs)
        total_key = next(iter(allocation_sums(s)))
        top = _find(s, TOP, lambda r: r["key"] == total_key)
        top[change] = top[change] * 1.01
        assert any(f"{TOP}/{total_key}" in x for x in allocation_problems(s, brief)), change


def test_fault_allocation_of_an_unknown_total(specs, brief):
    s = copy.deepcopy(specs)
    b, r = _numeric_row(s, allocation=True)
    r["allocation"] = "no_such_total"
    assert any("'no_such_total'" in x for x in allocation_problems(s, brief))


def test_fault_derived_from_unknown(specs, brief):
    s = copy.deepcopy(specs)
    b, r = next((b, r) for b, rows in s.items() for r in rows if _is_none(r))
    r["derived_from"] = "A figure the brief never names"
    assert any(f"{b}/{r['key']}" in x for x in brief_mismatches(s, brief))
