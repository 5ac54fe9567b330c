"""Bandgap: sizing reproducible, only kit devices, the short specification, and the VCE rating
check shown to fail on a planted fault (q2's collectors on vdd)."""
import json

import pytest

from estrim import BUILD, EstrimError, pdk
from estrim.blocks.bandgap import check, netlist, size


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


def test_short_spec_passes():
    ok, rows, extras = check.run(pdk.short_grid(), 50, quiet=True)
    assert ok, [(r["key"], r["corner"], r["value"]) for r in rows if not r["ok"]]
    saved = json.loads((BUILD / "bandgap" / "spec.json").read_text())
    assert saved["ok"]
    keys = {r["key"] for r in rows}
    assert {"drift", "vce", "soa", "startup", "mc_vref", "loop_pm", "opamp_table"} <= keys
    assert extras["opamp_on_bias"]["ok"]
    # every HBT below its rating at every drift point (the row's worst is over all of them)
    for sec in extras["detail"]["hbt"].values():
        assert all(q["vce"] < check.VCE_RATING for q in sec.values())


def test_vce_fault_fails_the_rating_row():
    kw = dict(opamp=False, ratings_only=True, quiet=True)
    _, clean, _ = check.run(pdk.short_grid(), 0, tag="fault_vce_clean", out_name="spec_vce_clean.json", **kw)
    ok, rows, extras = check.run(pdk.short_grid(), 0, tag="fault_vce", out_name="spec_fault_vce.json",
                                 fault="vce_collector_on_vdd", **kw)
    row = {r["key"]: r for r in clean}["vce"]
    assert row["ok"] and row["value"] < check.VCE_RATING
    row = {r["key"]: r for r in rows}["vce"]
    assert not ok and not row["ok"] and row["value"] > check.VCE_RATING
    # the fault is where it was planted: q2, not q1
    worst = {q: max(sec[q]["vce"] for sec in extras["detail"]["hbt"].values()) for q in ("q1", "q2")}
    assert worst["q2"] > 3.0 and worst["q1"] < 1.0
