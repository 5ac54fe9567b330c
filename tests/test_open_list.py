"""The honest gates of the checker: a row not measured fails, a partial run is never a sign-off, and
specs/open.toml stays true (a failing row not listed, a listed row measured nowhere, a listed row
that now passes: each fails the check), on synthetic tables and on the stages' own tables."""
import json
import subprocess
import sys

import pytest

from estrim import BUILD, EstrimError
from estrim.blocks import spec

from conftest import signoff_table


def _measured(block, value_of=lambda r: r["limit"]):
    """Every active row of a block measured exactly at its limit (a pass)."""
    return {r["key"]: {"tt_27C_3v3": value_of(r)} for r in spec.load(block)["rows"] if not r.get("pending")}


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "BUILD", tmp_path)
    return tmp_path


def test_unmeasured_row_fails_as_not_measured(build):
    m = _measured("opamp")
    ok, rows = spec.check("opamp", m)
    assert ok
    del m["area"]
    ok, rows = spec.check("opamp", m)
    row = next(r for r in rows if r["key"] == "area")
    assert not ok and not row["ok"] and row["not_measured"] and row["value"] is None
    t = json.loads((build / "opamp" / "spec.json").read_text())
    assert t["not_measured"] == ["area"] and not t["ok"]
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 1
    # listed or not, a row that was not measured is not carried by the open list
    listed = [{"block": "opamp", "key": "area"}]
    assert any("not measured" in p for p in spec.open_check(build, {"opamp": ("spec.json",)}, listed))


def test_partial_run_is_labelled_written_apart_and_exits_1_unless_asked(build, capsys):
    m = _measured("opamp")
    del m["offset_3sigma"]
    spec.check("opamp", m, partial="no Monte Carlo (--mc 0)")
    out = capsys.readouterr().out
    assert "PARTIAL RUN (no Monte Carlo (--mc 0)), not a sign-off" in out
    assert (build / "opamp" / "spec_partial.json").is_file() and not (build / "opamp" / "spec.json").exists()
    v = spec.VERDICTS[-1:]
    assert spec.exit_status(v, partial_asked=False) == 1
    assert spec.exit_status(v, partial_asked=True) == 0
    # a measured row that fails still fails a partial run asked for
    m["dc_gain"] = {"tt_27C_3v3": 69.0}
    spec.check("opamp", m, partial="corners tt_27C_3v3")
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=True) == 1
    # a partial table is never a sign-off table
    (build / "opamp" / "spec.json").write_text((build / "opamp" / "spec_partial.json").read_text())
    assert any("partial run" in p for p in spec.signoff_tables(build, {"opamp": ("spec.json",)})[1])


def test_open_rows_fail_in_the_table_and_the_exit_depends_on_the_list(build, monkeypatch):
    m = _measured("trimdac")
    m["soa"] = {"ff_m40C_3v6": 3.6}
    unbuilt = {o["key"] for o in _unbuilt("trimdac")}
    monkeypatch.setattr(spec, "_open_keys", lambda block: {"soa"} | unbuilt if block == "trimdac" else set())
    ok, rows = spec.check("trimdac", m)
    row = next(r for r in rows if r["key"] == "soa")
    assert not ok and not row["ok"] and row["open"]            # printed as FAIL (open), never skipped
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 0
    monkeypatch.setattr(spec, "_open_keys", lambda block: unbuilt)  # soa taken off the list
    spec.check("trimdac", m)
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 1


def _tables(build, soa):
    for block in ("trimdac", "fuse"):
        m = _measured(block)
        if block == "trimdac":
            m["soa"] = {"ff_m40C_3v6": soa}
        spec.check(block, m)
    return {"trimdac": ("spec.json",), "fuse": ("spec.json",)}


def _unbuilt(*blocks):
    """The rows of these blocks marked not_built, as the list holds them."""
    return [{"block": b, "key": r["key"], "value": spec.NOT_BUILT} for b in blocks
            for r in spec.load(b)["rows"] if r.get("not_built")]


def test_open_check_synthetic(build):
    listed = [{"block": "trimdac", "key": "soa"}] + _unbuilt("trimdac", "fuse")
    req = _tables(build, 3.6)
    assert spec.open_check(build, req, listed) == []
    # a new failing row that is not listed
    assert any("fails" in p and "not on specs/open.toml" in p for p in spec.open_check(build, req, _unbuilt("trimdac", "fuse")))
    # a listed row that now passes
    _tables(build, 3.2)
    assert any("now passes" in p for p in spec.open_check(build, req, listed))
    # a listed row measured nowhere (its table absent) fails; so does a required table missing
    (build / "trimdac" / "spec.json").unlink()
    probs = spec.open_check(build, {"fuse": ("spec.json",)}, listed)
    assert any("measured in no sign-off table" in p for p in probs)
    assert any("no sign-off table" in p for p in spec.open_check(build, req, listed))


def test_not_built_rows_fail_in_their_table_and_must_be_listed(build, capsys):
    unbuilt = _unbuilt("trimdac", "fuse")
    assert unbuilt, "no not_built row: this test needs one"
    m = _measured("trimdac")
    ok, rows = spec.check("trimdac", m)
    row = next(r for r in rows if r["key"] == unbuilt[0]["key"])
    assert not ok and row["not_built"] and not row["ok"] and row["value"] is None
    assert "NOT BUILT" in capsys.readouterr().out
    req = _tables(build, 3.2)
    assert spec.open_check(build, req, unbuilt) == []
    # one taken off the list: named
    probs = spec.open_check(build, req, unbuilt[1:])
    assert any(p.startswith(f"trimdac/{unbuilt[0]['key']} ") and "not built and not on" in p for p in probs), probs
    # listed as not built while no table holds it as not built (built since, or its table absent)
    planted = unbuilt + [{"block": "trimdac", "key": "dc_gain_range", "value": spec.NOT_BUILT}]
    keys = [r["key"] for r in spec.load("trimdac")["rows"] if not r.get("not_built")]
    planted[-1]["key"] = keys[0]
    assert any("held as not built in no sign-off table" in p for p in spec.open_check(build, req, planted))


def test_a_listed_failure_stands_while_its_corner_is_not_measured(build):
    # the full grid's failure at a corner the short tables do not run: it stands while they pass the row
    # elsewhere; a table that measured that corner and passes takes it off
    unbuilt = _unbuilt("trimdac", "fuse")
    req = _tables(build, 3.2)                                 # soa passes, measured at ff_m40C_3v6 only
    far = {"block": "trimdac", "key": "soa", "corner": "sf_125C_2v7"}
    assert spec.open_check(build, req, unbuilt + [far]) == []
    near = dict(far, corner="ff_m40C_3v6")
    assert any("now passes" in p for p in spec.open_check(build, req, unbuilt + [near]))


def test_not_built_value_matches_the_row_mark(tmp_path):
    row = next(r for r in spec.load("trimdac")["rows"] if r.get("not_built"))
    bad = tmp_path / "open.toml"
    base = f'[[open]]\nblock = "trimdac"\nkey = "{row["key"]}"\nlimit = 0\ncorner = "none"\nwhy = "y"\ncloses = "z"\n'
    bad.write_text(base + 'value = "not built"\n')
    assert spec.open_rows(bad)[0]["value"] == "not built"
    bad.write_text(base + "value = 3\n")
    with pytest.raises(EstrimError, match="marked not_built"):
        spec.open_rows(bad)
    bad.write_text(base.replace(row["key"], "soa") + 'value = "not built"\n')
    with pytest.raises(EstrimError, match="not marked not_built"):
        spec.open_rows(bad)


def test_open_list_is_well_formed_and_names_real_rows(tmp_path):
    rows = spec.open_rows()
    assert {(r["block"], r["key"]) for r in rows} >= {("fuse", "soa_logic"), ("trimdac", "soa")}
    bad = tmp_path / "open.toml"
    bad.write_text('[[open]]\nblock = "trimdac"\nkey = "soa"\nvalue = 3.6\nlimit = 3.3\ncorner = "x"\nwhy = "y"\n')
    with pytest.raises(EstrimError, match="lacks closes"):
        spec.open_rows(bad)
    bad.write_text('[[open]]\nblock = "trimdac"\nkey = "nokey"\nvalue = 3.6\nlimit = 3.3\ncorner = "x"\nwhy = "y"\ncloses = "z"\n')
    with pytest.raises(EstrimError, match="has no row 'nokey'"):
        spec.open_rows(bad)


def test_open_list_holds_on_the_stages_tables_and_fails_when_planted():
    """The stages' own sign-off tables against the committed list: true as committed; a listed row taken
    off the list, and a passing row put on it, each make it false."""
    for block, post in (("opamp", False), ("opamp", True), ("trimdac", False), ("bandgap", False),
                        ("fuse", False), ("top", False)):
        signoff_table(block, post)
    listed = spec.open_rows()
    assert spec.open_check(listed=listed) == []
    tables, _ = spec.signoff_tables()
    for i, o in enumerate(listed):
        probs = spec.open_check(listed=listed[:i] + listed[i + 1:])
        rows = [r for (b, _n), t in tables.items() if b == o["block"] for r in t["rows"] if r["key"] == o["key"]]
        if rows and all(r["pass"] for r in rows):
            # a failure the full grid found at a corner the short tables do not run: it stands, unseen here
            assert o["value"] != spec.NOT_BUILT and not any(o["corner"] in r["corners"] for r in rows), o
            continue
        assert any(p.startswith(f"{o['block']}/{o['key']} ") and "not on specs/open.toml" in p for p in probs), probs
    planted = listed + [{"block": "opamp", "key": "dc_gain"}]
    assert any(p.startswith("opamp/dc_gain (open): now passes") for p in spec.open_check(listed=planted))


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "estrim.cli", *args], capture_output=True, text=True)


def test_quick_run_is_partial_and_exits_1_unless_asked():
    """The issue's own case: one corner, no Monte Carlo, printed PASS and exited 0 with the offset and
    area rows never measured.  Now: labelled partial, written to spec_partial.json, exit 1; asked for
    with --partial, exit 0 (the rows it measured pass)."""
    signoff = BUILD / "opamp" / "spec.json"
    before = signoff.read_bytes() if signoff.is_file() else None
    r = _cli("spec", "opamp", "--short", "--corners", "tt_27C_3v3", "--mc", "0")
    assert r.returncode == 1, r.stdout[-2000:]
    assert "PARTIAL RUN (corners tt_27C_3v3, no Monte Carlo (--mc 0)), not a sign-off" in r.stdout
    assert "not measured: offset_3sigma" in r.stdout
    t = json.loads((BUILD / "opamp" / "spec_partial.json").read_text())
    assert t["partial"] and t["not_measured"] == ["offset_3sigma"]
    assert (signoff.read_bytes() if signoff.is_file() else None) == before   # the sign-off table untouched
    r = _cli("spec", "opamp", "--corners", "tt_27C_3v3", "--mc", "0", "--partial")
    assert r.returncode == 0, r.stdout[-2000:]
    r = _cli("spec", "opamp", "--corners", "", "--mc", "0")
    assert r.returncode == 2 and r.stderr.strip().startswith("estrim: error: --corners is empty")
