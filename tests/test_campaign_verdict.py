"""The campaign's own verdict, on fault lists written for this test: a fault is caught only when its planted
copy fails the named check and the unplanted design passes it; anything else (a missed fault, an unplanted
design failing its own check, a check that cannot run, a check with no unplanted run) fails the campaign."""
from estrim import EstrimError
from estrim.signoff import faults


def _ok(v):
    return lambda: (True, v)


def _bad(v):
    return lambda: (False, v)


def _raises():
    raise EstrimError("no R+C extraction: Magic stopped")


def run(rows, tmp_path):
    ok = faults.campaign(rows, out=tmp_path / "faults.json")
    return ok, faults.judge_rows(rows)


def test_caught_fault_passes(tmp_path):
    ok, rows = run([("f", "chk", _ok("clean"), _bad("broken"))], tmp_path)
    assert ok and rows[0]["caught"]


def test_fault_nothing_catches_is_missed(tmp_path, capsys):
    ok, rows = run([("f", "chk", _ok("clean"), _ok("still passes"))], tmp_path)
    assert not ok and rows[0]["caught"] is False
    assert "MISSED" in capsys.readouterr().out


def test_clean_design_failing_its_check_catches_nothing(tmp_path):
    ok, rows = run([("f", "chk", _bad("clean fails"), _bad("broken"))], tmp_path)
    assert not ok and rows[0]["caught"] is False


def test_planted_check_that_cannot_run_is_not_caught(tmp_path):
    ok, rows = run([("f", "chk", _ok("clean"), _raises)], tmp_path)
    assert not ok and rows[0]["planted_fails"] is None and "did not run" in rows[0]["planted"]


def test_unplanted_check_that_cannot_run_is_no_baseline(tmp_path):
    ok, rows = run([("f", "chk", _raises, _bad("broken"))], tmp_path)
    assert not ok and rows[0]["unplanted_passes"] is None


def test_missing_baseline_is_not_a_pass(tmp_path):
    # a row of a check that no row gave an unplanted run for (the old code defaulted it to a pass)
    ok, rows = run([("f", "other", None, _bad("broken"))], tmp_path)
    assert not ok and rows[0]["unplanted"] == "no unplanted run of this check"


def test_shared_baseline_and_one_missed_among_caught(tmp_path):
    rows_in = [("a", "chk", _ok("clean"), _bad("x")), ("b", "chk", None, _bad("y")),
               ("c", "chk", None, _ok("z"))]
    ok, rows = run(rows_in, tmp_path)
    assert not ok and [r["caught"] for r in rows] == [True, True, False]


def test_non_boolean_verdict_is_no_run(tmp_path):
    ok, rows = run([("f", "chk", _ok("clean"), lambda: (float("nan"), "nan"))], tmp_path)
    assert not ok and rows[0]["planted_fails"] is None


def test_empty_campaign_fails(tmp_path):
    assert not faults.campaign([], out=tmp_path / "faults.json")
