from estrim.blocks import spec


def _row(key):
    return next(r for r in spec.load("opamp")["rows"] if r["key"] == key)


def test_every_brief_row_is_present():
    keys = {r["key"] for r in spec.load("opamp")["rows"]}
    for k in ("dc_gain", "ugb", "phase_margin", "cmrr", "psrr_p", "psrr_n", "noise", "slew_rise",
              "offset_3sigma", "offset_trimmed", "bandgap_drift", "fuse_read", "total_current", "current", "area", "total_area"):
        assert k in keys
    for r in spec.load("opamp")["rows"]:
        assert "brief" in r and "limit" in r and r["reason"]


def test_judge_picks_worst_corner_and_fails_below_limit():
    r = spec.judge(_row("dc_gain"), {"a": 80.0, "b": 69.0, "c": 90.0})
    assert r["corner"] == "b" and not r["ok"] and r["margin"] == -1.0
    r = spec.judge(_row("noise"), {"a": 20.0, "b": 41.0})
    assert r["corner"] == "b" and not r["ok"]
    assert spec.judge(_row("noise"), {"a": 20.0})["ok"]


def test_unmeasured_value_fails():
    assert not spec.judge(_row("ugb"), {"a": float("nan")})["ok"]
    assert not spec.judge(_row("ugb"), {})["ok"]
