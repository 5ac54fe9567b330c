"""Bandgap: sizing reproducible, only kit devices, the short specification, the VCE rating
check shown to fail on a planted fault (q2's collectors on vdd), and the TC trim: its code choice and
the trimmed-drift row shown to fail when the trim is not applied (code stuck at 0)."""
import json

import pytest

from estrim import EstrimError, pdk
from estrim.blocks.bandgap import check, netlist, size

from conftest import signoff_table


def test_block_holds_only_kit_devices_and_wrappers():
    text = netlist.subckt()
    assert netlist.ideal_elements(text) == []
    planted = text.replace(".ends estrim_bandgap", "ibad vdd vref 1u\n.ends estrim_bandgap")
    assert netlist.ideal_elements(planted) == ["ibad vdd vref 1u"]


def test_params_come_from_the_sizing_script():
    p = json.loads(size.PARAMS.read_text())
    fresh = json.loads(json.dumps(size.size(verbose=False)))
    assert fresh["devices"] == p["devices"] and fresh["resistors"] == p["resistors"]
    assert fresh["hbts"] == p["hbts"] and fresh["hbts"]["q2"]["nx"] == 8 * fresh["hbts"]["q1"]["nx"]  # 1:8


def test_unknown_fault_is_one_clear_error():
    with pytest.raises(EstrimError):
        check.run(pdk.short_grid(), 0, fault="no_such_fault", opamp=False)


def test_short_table_measures_every_row_and_the_ratings_hold_per_device():
    t = signoff_table("bandgap")
    rows = {r["key"]: r for r in t["rows"]}
    assert not t["not_measured"]
    assert {"drift", "drift_untrimmed", "mc_drift", "vce", "soa", "startup", "mc_vref", "loop_pm", "opamp_table"} <= set(rows)
    # the drift with the fuses intact is judged like every row (no informational rows left)
    assert not any(r.get("info") for r in t["rows"])
    assert rows["drift_untrimmed"]["pass"] == (rows["drift_untrimmed"]["value"] <= rows["drift_untrimmed"]["limit"])
    assert set(t["detail"]["trim"]) == set(t["drift_sections"])
    assert t["opamp_on_bias"]["ok"] == (rows["opamp_table"]["value"] == 1.0)
    # the row's worst is the worst of every HBT at every drift point
    worst = max(q["vce"] for sec in t["detail"]["hbt"].values() for q in sec.values())
    assert worst == pytest.approx(rows["vce"]["value"])


def test_vce_fault_fails_the_rating_row():
    # unplanted: the stage's short table (the same drift sweeps at the same sections) holds the row
    row = {r["key"]: r for r in signoff_table("bandgap")["rows"]}["vce"]
    assert row["ok"] and row["value"] < check.VCE_RATING
    kw = dict(opamp=False, ratings_only=True, quiet=True)
    ok, rows, extras = check.run(pdk.short_grid(), 0, tag="fault_vce", out_name="spec_fault_vce.json",
                                 fault="vce_collector_on_vdd", **kw)
    row = {r["key"]: r for r in rows}["vce"]
    assert not ok and not row["ok"] and row["value"] > check.VCE_RATING
    # the fault is where it was planted: q2, not q1
    worst = {q: max(sec[q]["vce"] for sec in extras["detail"]["hbt"].values()) for q in ("q1", "q2")}
    assert worst["q2"] > 3.0 and worst["q1"] < 1.0


def _opamp_startup_on_bias(corner: str, tag: str) -> float:
    """The op-amp's start-up bench (10 us supply ramp) with its bias from the generator: time until its
    output stays within 10 mV of the buffer's operating point (the noise bench's op of the same buffer
    on the same bias), as the op-amp table's start-up row measures it (limit 20 us)."""
    from estrim.blocks.opamp import check as ocheck
    from estrim.spice.run import run_many
    c = pdk.parse_corner(corner)
    su, nz = (check.bias_job()(b, c, tag=tag) for b in ("startup", "noise"))
    run_many([su, nz], quiet=True)
    return ocheck.startup_time(su.run_dir / "startup.txt", nz.results["vout_op"][0]) * 1e6


def test_startup_injector_into_ng_is_what_makes_the_opamp_start_in_time(monkeypatch):
    # cold slow corner, the worst before the injector went into ng (32.7 us); planted: the injector's
    # source back on vss, so ng must climb to mnn's threshold on the OTA's small start-up input alone
    assert _opamp_startup_on_bias("ss_m40C_3v6", "su_clean") < 20.0
    monkeypatch.setitem(netlist.CONN, "mnsu", ("pg", "sj", "vss", "vss"))
    assert _opamp_startup_on_bias("ss_m40C_3v6", "su_fault_injector_vss") > 20.0


def test_tc_code_choice_and_pins():
    assert netlist.PINS[-2:] == ("tc0", "tc1")
    assert netlist.tc_nodes(0) == "vss vss" and netlist.tc_nodes(3, "vz") == "vz vz" and netlist.tc_nodes(2) == "vss vdd"
    # taps per code: a permutation of the four R1 taps, code 0 (fuses intact) on t2
    assert sorted(netlist.TAP_OF_CODE) == [0, 1, 2, 3] and netlist.TAP_OF_CODE[0] == 2
    # step +20 ppm/C per tap: a part at -30 ppm/C with code 0 wants +1.5 taps -> tap 3 or 4; tap 3 = code 1
    code, pred = check.choose_code(-30.0, 20.0)
    assert code == 1 and abs(pred[1] - (-10.0)) < 1e-9
    assert check.choose_code(+25.0, 20.0)[0] == 3     # tap 1: +5
    assert check.choose_code(+45.0, 20.0)[0] == 2     # tap 0: +5
    assert check.choose_code(+3.0, 20.0)[0] == 0
    slopes = {0: 9.5, 1: 30.0, 2: -31.0, 3: -11.0}
    assert abs(check.tap_step(slopes) - 20.35) < 0.1
    with pytest.raises(ValueError):
        netlist.tc_nodes(4)


# the crossed section whose code-0 slope is the largest (hbt_wcs with res_bcs: +45 ppm/C untrimmed)
BAD_SECTION = ("tt", "wcs", "bcs")


def test_trimmed_drift_fails_when_the_trim_is_not_applied():
    from estrim.blocks.bandgap import bench
    kw = dict(opamp=False, ratings_only=True, quiet=True, sections=[bench.Sections(*BAD_SECTION)])
    ok, rows, extras = check.run(pdk.short_grid(), 0, tag="trim_clean", out_name="spec_trim_clean.json", **kw)
    row = {r["key"]: r for r in rows}
    assert row["drift"]["ok"] and row["drift"]["value"] < 30, row["drift"]
    assert row["drift_untrimmed"]["value"] > 30          # the section needs the trim
    (t,) = extras["detail"]["trim"].values()
    assert t["code"] != 0
    ok2, rows2, extras2 = check.run(pdk.short_grid(), 0, tag="trim_stuck0", out_name="spec_trim_stuck0.json",
                                    trim_fault="code_stuck_0", **kw)
    row2 = {r["key"]: r for r in rows2}
    assert not ok2 and not row2["drift"]["ok"] and row2["drift"]["value"] > 30
    (t2,) = extras2["detail"]["trim"].values()
    assert t2["code"] == 0
    with pytest.raises(EstrimError):
        check.run(pdk.short_grid(), 0, trim_fault="no_such", **kw)
