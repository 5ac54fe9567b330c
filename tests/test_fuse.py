"""Fuse read path: reproducible bands, kit-only netlist, the planted reference-open fault (a diff,
tests/faults/src_fuse_ref_open.patch, applied to a copy of the source tree)."""
import json

import pytest

from estrim import EstrimError
from estrim.blocks.fuse import bench, netlist, size

from conftest import signoff_table


def test_params_are_the_sizing_scripts_output():
    committed = json.loads(size.PARAMS.read_text())
    fresh = size.size(verbose=False)
    assert fresh == committed


def test_bands_leave_margin_on_both_sides():
    p = netlist.params()
    assert p["ref"]["min_ohm"] > p["link"]["max_ohm"]
    assert p["blown"]["min_ohm"] > p["ref"]["max_ohm"]
    assert p["margins"]["worst_pairwise_intact"]["intact_margin_ohm"] > 0
    assert p["margins"]["worst_pairwise_blown"]["blown_margin_ohm"] > 0


def test_block_has_only_kit_devices_and_bench_links_are_flagged():
    assert netlist.ideal_elements(netlist.subckt()) == []
    links = bench.link_values(0x55, netlist.params())
    assert netlist.ideal_elements(netlist.subckt(links=links))  # the bench's band-edge links are ideal R


PATCH = "src_fuse_ref_open"
# the read bench's subcircuits (one bit cell per bit), rendered in whichever tree runs this
BENCH_SUB = ("from estrim.blocks.fuse import bench, netlist\n"
             "result = bench.pattern_sub(0x55, netlist.params())\n")


def test_planted_fault_opens_the_reference_leg():
    from estrim.signoff import faults
    good = bench.pattern_sub(0x55, netlist.params())
    bad = faults.run_patched(PATCH, BENCH_SUB, name="test_fuse_ref_open_netlist")
    # every bit's reference resistor moved off ref onto a node of its own; nothing else changed
    assert good.count("xref ref vss vss rppd") == 8 and "refx" not in good
    assert bad.count("xref refx vss vss rppd") == 8 and "xref ref " not in bad
    assert bad.count(" refx ") == 8
    assert [l for l in bad.splitlines() if "refx" not in l and not l.startswith("*")] == \
        [l for l in good.splitlines() if "xref ref " not in l and not l.startswith("*")]


def test_bad_input_is_one_clear_error():
    with pytest.raises(EstrimError):
        bench.parse("tt_27C_3v3_resxxx_fast")


def test_every_active_row_is_judged_and_an_unmeasured_row_fails(monkeypatch):
    from estrim.blocks import spec
    from estrim.blocks.fuse import check
    keys = [r["key"] for r in spec.load("fuse")["rows"] if not r.get("pending")]
    full = {k: {"c": 0.0} for k in keys}
    full["read_current"] = {"c": 10.0}
    full["decision_margin"] = {"c": 1.0}
    monkeypatch.setattr(check, "measure", lambda *a, **k: ({k2: dict(v) for k2, v in full.items()}, {}))
    ok, rows, _ = check.run([bench.parse("tt_27C_3v3_restyp_fast")], out_name="spec_rowtest.json", quiet=True)
    unbuilt = sorted(r["key"] for r in spec.load("fuse")["rows"] if r.get("not_built"))
    # every measured row passes; only the rows not built yet fail (they are on specs/open.toml)
    assert sorted(r["key"] for r in rows) == sorted(keys)
    assert sorted(r["key"] for r in rows if not r["ok"]) == unbuilt and ok == (not unbuilt)
    partial = {k: v for k, v in full.items() if k != "decision_margin"}
    monkeypatch.setattr(check, "measure", lambda *a, **k: (dict(partial), {}))
    ok, rows, _ = check.run([bench.parse("tt_27C_3v3_restyp_fast")], out_name="spec_rowtest.json", quiet=True)
    assert not ok
    assert [r["ok"] for r in rows if r["key"] == "decision_margin"] == [False]
    assert sorted(r["key"] for r in rows if not r["ok"]) == sorted(unbuilt + ["decision_margin"])


def test_short_list_holds_the_extreme_corners_and_both_ramps():
    from estrim.blocks.fuse import check
    names = [c.name for c in check.short_corners()]
    assert "ss_125C_2v7_reswcs_slow" in names and "ff_m40C_3v6_resbcs_fast" in names
    assert {c.ramp for c in check.short_corners()} == {"fast", "slow"}
    assert len(check.full_corners()) == 5 * 3 * 3 * 3 * 2


def test_reference_leg_opened_fails_the_read_pattern_and_unplanted_passes():
    from estrim.signoff import faults
    fc = bench.parse("tt_27C_3v3_restyp_fast")
    # unplanted: the stage's short table read every pattern right at this very corner
    good = signoff_table("fuse")["per_corner"][fc.name]["reads"]
    assert good and all(v == f"{int(k, 16):#04x}" for k, v in good.items()), good
    # planted: the same read patterns in a copy of the tree with the reference leg opened
    bad = faults.run_patched(PATCH, "from estrim.blocks.fuse import bench, check\n"
                             f"m, _ = check.measure([bench.parse({fc.name!r})], tag='test_ref_open', quiet=True, mc=False)\n"
                             "result = m['read_errors']\n", name="test_fuse_ref_open_read")
    assert bad[fc.name] > 0


def test_short_table_measures_every_row_and_reads_every_pattern_right():
    # The stage's table (estrim spec fuse --short): every row measured at every corner, and each
    # pattern read back as written at every corner (the read_errors row counts them; this names them).
    from estrim.blocks import spec
    t = signoff_table("fuse")
    by = {r["key"]: r for r in t["rows"]}
    assert not t["not_measured"] and sorted(by) == sorted(r["key"] for r in spec.load("fuse")["rows"])
    assert len(t["per_corner"]) == len(bench.short_grid())
    assert all(v == f"{int(k, 16):#04x}" for d in t["per_corner"].values() for k, v in d["reads"].items())
