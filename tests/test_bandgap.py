"""Bandgap: sizing reproducible, only kit devices, the short specification, the VCE rating
check shown to fail on a planted fault (q2's collectors on vdd), and the TC trim: its code choice and
the trimmed-drift row shown to fail when the trim is not applied (code stuck at 0).  Both faults are
diffs of tests/faults/ applied to a copy of the source tree (estrim.signoff.faults.run_patched)."""
import json

import pytest

from estrim import pdk
from estrim.blocks.bandgap import check, netlist, size
from estrim.signoff import faults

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


VCE_PATCH = "src_bandgap_vce_collector_on_vdd"
STUCK_PATCH = "src_bandgap_code_stuck_0"


def _here_and_in_copy(patch: str, code: str, name: str):
    """(result of code run in this process, result of the same code in a copy with the patch applied),
    both through JSON."""
    ns = {}
    exec(code, ns)
    return json.loads(json.dumps(ns["result"])), faults.run_patched(patch, code, name=name)


def test_vce_patch_moves_only_the_q2_collectors():
    code = ("from estrim.blocks.bandgap import netlist\n"
            "result = [netlist.HBT_CONN, netlist.subckt().splitlines()]\n")
    (conn, good), (conn2, bad) = _here_and_in_copy(VCE_PATCH, code, "test_bandgap_vce_netlist")
    assert conn2 == dict(conn, q2=["vdd"] + conn["q2"][1:]) and conn2["q1"] == conn["q1"]
    q2 = [(g, b) for g, b in zip(good, bad) if g != b]
    assert len(good) == len(bad) and q2 and all(g.startswith("xq2_") for g, _ in q2)
    assert all(b == g.replace(" c2 c2 vss vss ", " vdd c2 vss vss ", 1) for g, b in q2)


def test_vce_fault_fails_the_rating_row():
    # unplanted: the stage's short table (the same drift sweeps at the same sections) holds the row
    row = {r["key"]: r for r in signoff_table("bandgap")["rows"]}["vce"]
    assert row["ok"] and row["value"] < check.VCE_RATING
    code = ("from estrim import pdk\nfrom estrim.blocks.bandgap import check\n"
            "ok, rows, extras = check.run(pdk.short_grid(), 0, tag='fault_vce', out_name='spec_fault_vce.json',\n"
            "                             opamp=False, ratings_only=True, quiet=True)\n"
            "result = [ok, {r['key']: r for r in rows}['vce'],\n"
            "          {q: max(sec[q]['vce'] for sec in extras['detail']['hbt'].values()) for q in ('q1', 'q2')}]\n")
    ok, row, worst = faults.run_patched(VCE_PATCH, code, name="test_bandgap_vce")
    assert not ok and not row["ok"] and row["value"] > check.VCE_RATING
    # the fault is where it was planted: q2, not q1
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


# Sweeps written for this test: every point on the regulated point (OTA inputs together, vref near 1 V),
# vref linear in temperature at a slope per code, a tap step of 20 ppm/C and +45 ppm/C at code 0.  The
# production trim (pick_codes) and the trimmed-drift Monte Carlo (mc_drift) pick a code from them.
TRIM_CODE = """
from types import SimpleNamespace
from estrim.blocks.bandgap import bench, check, netlist


def session(ppm):   # one drift session in the bench's report order: 27 C down to -40 C, 27 C up to 125 C
    temps = list(range(bench.DRIFT_T0, bench.DRIFT_TMIN - 1, -1)) + list(range(bench.DRIFT_T0, bench.DRIFT_TMAX + 1))
    return [1.0 + ppm * 1e-6 * (t - 27.0) for t in temps]


def job(vref):
    return SimpleNamespace(results={"vref": vref, "node_x1_a": [0.6] * len(vref), "node_x1_g": [0.6] * len(vref)})


t0 = netlist.TAP_OF_CODE[0]
slope = {c: 45.0 + 20.0 * (netlist.TAP_OF_CODE[c] - t0) for c in range(netlist.TC_CODES)}
codes, _, step, _ = check.pick_codes({"sec": job(session(slope[0]))}, {c: job(session(s)) for c, s in slope.items()})
md = check.mc_drift({c: job(session(s) * check.MC_DRIFT_RUNS) for c, s in slope.items()}, step)
result = [codes["sec"], sorted({p["code"] for p in md["parts"]}), round(step, 6)]
"""


def test_code_stuck_patch_keeps_code_0_where_the_trim_picks_another():
    (code, mc_codes, step), (code2, mc_codes2, step2) = _here_and_in_copy(STUCK_PATCH, TRIM_CODE, "test_bandgap_stuck_code")
    best = check.choose_code(45.0, 20.0)[0]
    assert step == step2 == pytest.approx(20.0) and best != 0
    assert (code, mc_codes) == (best, [best])           # the tree: the code whose slope is nearest zero
    assert (code2, mc_codes2) == (0, [0])               # the copy: code 0 for the section and every part


def test_trimmed_drift_fails_when_the_trim_is_not_applied():
    from estrim.blocks.bandgap import bench
    kw = dict(opamp=False, ratings_only=True, quiet=True, sections=[bench.Sections(*BAD_SECTION)])
    ok, rows, extras = check.run(pdk.short_grid(), 0, tag="trim_clean", out_name="spec_trim_clean.json", **kw)
    row = {r["key"]: r for r in rows}
    assert row["drift"]["ok"] and row["drift"]["value"] < 30, row["drift"]
    (t,) = extras["detail"]["trim"].values()
    assert t["code"] != 0
    # planted: the same sweeps in a copy of the tree whose trim keeps code 0
    code = ("from estrim import pdk\nfrom estrim.blocks.bandgap import bench, check\n"
            f"kw = dict(opamp=False, ratings_only=True, quiet=True, sections=[bench.Sections(*{BAD_SECTION!r})])\n"
            "ok, rows, extras = check.run(pdk.short_grid(), 0, tag='trim_stuck0', out_name='spec_trim_stuck0.json', **kw)\n"
            "result = [ok, {r['key']: r for r in rows}['drift'], [t['code'] for t in extras['detail']['trim'].values()]]\n")
    ok2, drift2, codes2 = faults.run_patched(STUCK_PATCH, code, name="test_bandgap_stuck")
    assert not ok2 and not drift2["ok"] and drift2["value"] > 30
    assert codes2 == [0]
    # the copy's trimmed drift at code 0 is the tree's drift with the fuses intact, the same sweeps
    assert drift2["value"] == pytest.approx(row["drift_untrimmed"]["value"], rel=1e-3)
