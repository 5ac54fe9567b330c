"""The spec tables fail loudly: a missing or garbled specs/<block>.toml or specs/open.toml, a table
without rows and a garbled build/<block>/spec.json each give one EstrimError line naming the file and
what to fix; a figure not measured at one corner prints as "not measured at <corner>" and fails.
Every garbled file is a copy written for the test in a temporary folder."""
import json
import math
import shutil

import pytest

from estrim import SPECS, EstrimError
from estrim.blocks import spec
from estrim.cli import main


@pytest.fixture
def specs(tmp_path, monkeypatch):
    """A copy of specs/ that the checker reads instead of the real one."""
    d = tmp_path / "specs"
    shutil.copytree(SPECS, d)
    monkeypatch.setattr(spec, "SPECS", d)
    monkeypatch.setattr(spec, "OPEN", d / "open.toml")
    return d


@pytest.fixture
def build(tmp_path, monkeypatch):
    d = tmp_path / "build"
    monkeypatch.setattr(spec, "BUILD", d)
    return d


def _one_line(e, *words):
    msg = str(e.value)
    assert "\n" not in msg, msg
    for w in words:
        assert w in msg, (w, msg)


def test_the_copy_reads_as_the_real_one(specs):
    assert spec.load("opamp")["rows"] and spec.open_rows()


def _garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("plant, words", [
    (lambda p: p.unlink(), ["no specification for block 'opamp'", "opamp.toml"]),
    (lambda p: p.write_text(p.read_text() + "\n[[row]\nkey = 1\n"), ["opamp.toml: not valid TOML", "fix the file"]),
    (lambda p: p.write_text('block = "opamp"\n'), ["opamp.toml: no [[row]] tables"]),
    (lambda p: _garble(p, 'limit = 70\n', ''), ["opamp.toml: row 1 (dc_gain) lacks limit"]),
    (lambda p: _garble(p, 'limit = 70\n', 'limit = "70"\n'), ["row 1 (dc_gain): limit must be a number"]),
    (lambda p: _garble(p, 'sense = "min"\n', 'sense = "least"\n'), ["row 1 (dc_gain): sense must be"]),
    (lambda p: _garble(p, 'key = "ugb"\n', 'key = "dc_gain"\n'), ["row 2 (dc_gain): the key must be"]),
])
def test_a_garbled_spec_file_is_one_error_line(specs, plant, words):
    plant(specs / "opamp.toml")
    with pytest.raises(EstrimError) as e:
        spec.load("opamp")
    _one_line(e, *words)


@pytest.mark.parametrize("plant, words", [
    (lambda p: p.unlink(), ["no list of open figures", "open.toml"]),
    (lambda p: p.write_text(p.read_text() + "\n[[open]\n"), ["open.toml: not valid TOML"]),
    (lambda p: p.write_text("open = 3\n"), ["open.toml: 'open' must be [[open]] tables"]),
    (lambda p: _garble(p, "value = 3.802", 'value = "high"'), ["open row 1 (fuse/soa_logic): value must be numbers"]),
    (lambda p: _garble(p, 'block = "fuse"', 'block = "fusee"'), ["open row 1 names block 'fusee'", "fusee.toml"]),
])
def test_a_garbled_open_list_is_one_error_line(specs, plant, words):
    plant(specs / "open.toml")
    with pytest.raises(EstrimError) as e:
        spec.open_rows()
    _one_line(e, *words)


def test_a_garbled_spec_file_stops_the_cli_with_one_line(specs, capsys):
    (specs / "open.toml").write_text("[[open]\n")
    assert main(["open"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("estrim: error: ") and "open.toml: not valid TOML" in err and "\n" not in err


def _passing_tables(build):
    """Every required sign-off table written by the checker, every row at its limit (a pass)."""
    for block, names in spec.REQUIRED.items():
        m = {r["key"]: {"tt_27C_3v3": r["limit"]} for r in spec.load(block)["rows"] if not r.get("pending")}
        for name in names:
            spec.check(block, m, out_name=name)
    return {b: n for b, n in spec.REQUIRED.items()}


def _edit_table(path, fn):
    t = json.loads(path.read_text())
    fn(t)
    path.write_text(json.dumps(t))


@pytest.mark.parametrize("plant, words", [
    (lambda p: p.write_text(p.read_text()[:200]), ["opamp/spec.json: not a JSON table", "estrim spec opamp --short"]),
    (lambda p: p.write_bytes(b"\xff\xfe\x00garbage"), ["opamp/spec.json: not a text file"]),
    (lambda p: p.write_text("[]"), ["opamp/spec.json: no rows"]),
    (lambda p: _edit_table(p, lambda t: t.update(rows=[])), ["opamp/spec.json: no rows"]),
    (lambda p: _edit_table(p, lambda t: t["rows"][0].pop("pass")), ["row 1 (dc_gain) has no valid pass"]),
    (lambda p: _edit_table(p, lambda t: t["rows"][0].update(value="88")), ["row 1 (dc_gain) has no valid value"]),
    (lambda p: _edit_table(p, lambda t: t["rows"][0].pop("key")), ["row 1 (no key) has no valid key"]),
    (lambda p: _edit_table(p, lambda t: t["rows"][-1].pop("key")), ["has no valid key"]),     # a pending row
])
def test_a_garbled_signoff_table_is_one_error_line(specs, build, capsys, plant, words):
    req = _passing_tables(build)
    listed = spec.open_rows()
    spec.signoff_tables(build, req)                        # reads as written
    plant(build / "opamp" / "spec.json")
    for call in (lambda: spec.signoff_tables(build, req), lambda: spec.open_check(build, req, listed),
                 lambda: spec.measured_open(build)):
        with pytest.raises(EstrimError) as e:
            call()
        _one_line(e, *words)
    # the CLI's open check prints it as one line and exits 2
    capsys.readouterr()
    assert main(["open", "--check"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("estrim: error: ") and words[0] in err and "\n" not in err


def test_a_row_that_never_settled_reads_back(build):
    """inf (a settling that never came inside its band) is a measured failure, not a garbled value."""
    m = {r["key"]: {"tt_27C_3v3": r["limit"]} for r in spec.load("opamp")["rows"] if not r.get("pending")}
    m["settling"] = {"tt_27C_3v3": math.inf}
    spec.check("opamp", m)
    t = spec.read_table(build / "opamp" / "spec.json", "opamp", "spec.json")
    assert next(r for r in t["rows"] if r["key"] == "settling")["value"] == math.inf


def _measured(block="opamp"):
    return {r["key"]: {"tt_27C_3v3": r["limit"], "ss_125C_2v7": r["limit"]}
            for r in spec.load(block)["rows"] if not r.get("pending")}


@pytest.mark.parametrize("missing", [math.nan, None])
def test_a_corner_not_measured_prints_and_fails_naming_it(build, capsys, missing):
    m = _measured()
    m["slew_rise"]["ss_125C_2v7"] = missing
    ok, rows = spec.check("opamp", m)
    out = capsys.readouterr().out
    row = next(r for r in rows if r["key"] == "slew_rise")
    assert not ok and not row["ok"] and row["not_measured_at"] == ["ss_125C_2v7"] and row["value"] is None
    line = next(l for l in out.splitlines() if l.startswith("Slew rate, rising"))
    assert "not measured at ss_125C_2v7" in line and line.endswith("FAIL")
    assert "opamp: FAIL (not measured: slew_rise at ss_125C_2v7)" in out
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 1
    t = json.loads((build / "opamp" / "spec.json").read_text())
    assert not t["ok"] and next(r for r in t["rows"] if r["key"] == "slew_rise")["not_measured_at"] == ["ss_125C_2v7"]


def test_a_listed_row_not_measured_at_a_corner_is_not_carried_by_the_list(specs, build, capsys):
    m = _measured("trimdac")
    m["soa"] = {"ff_m40C_3v6": 3.6, "tt_27C_3v3": math.nan}      # soa is on specs/open.toml
    ok, rows = spec.check("trimdac", m)
    row = next(r for r in rows if r["key"] == "soa")
    assert not row.get("open") and spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 1
    probs = spec.open_check(build, {"trimdac": ("spec.json",)},
                            [o for o in spec.open_rows() if o["block"] == "trimdac"])
    assert "trimdac/soa (spec.json): not measured at tt_27C_3v3" in probs
    # measured at every corner, the list carries it again
    m["soa"]["tt_27C_3v3"] = 3.4
    spec.check("trimdac", m)
    assert spec.exit_status(spec.VERDICTS[-1:], partial_asked=False) == 0
