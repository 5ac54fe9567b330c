"""Fuse read path layout: generated from the rendered subcircuits, kit DRC and LVS, sizes followed,
the opened reference leg (tests/faults/gds_ref_open.py on a copy) caught by LVS.

DRC runs once (about 30 s); the fault campaign reuses nothing of it but runs its own LVS pair.
"""
import copy
import json

import pytest
from faults import _gds, gds_ref_open

from estrim import BUILD, EstrimError
from estrim.blocks.fuse.cdl import cdl_text, write_cdl
from estrim.blocks.fuse.layout import AREA_ALLOC_UM2, MATCHED, build_layout, groups, unmatched
from estrim.blocks.fuse.netlist import params
from estrim.layout.block import fingers, res_segments
from estrim.layout.kit import rules
from estrim.layout.mos import DUMMY, UNIT_TEXT_PREFIX
from estrim.layout.spice import parse
from estrim.signoff.drc import run_drc_reuse
from estrim.signoff.layout_check import check_layout
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    return build_layout(), write_cdl()


def test_layout_generates(built):
    info, cdl = built
    assert info["gds"].endswith("build/fuse/estrim_fuse.gds")
    assert 0 < info["area_um2"] < 600000
    names = [b["name"] for b in info["blocks"]]
    assert [f"b{i}" for i in range(8)] == sorted(n for n in names if n.startswith("b") and n[1:].isdigit())
    assert all(r["pattern"][0] == DUMMY and r["pattern"][-1] == DUMMY for r in info["rows"])
    # Every parsed device is in the CDL, and every unit drawn is accounted for by the devices' fingers.
    pins, g = groups()
    text = cdl.read_text()
    devs = [d for ds in g.values() for d in ds]
    for d in devs:
        assert f"\n{'M' if d.kind else 'R'}{d.name} " in text
    drawn = sum(1 for r in info["rows"] for s in r["pattern"] if s != DUMMY)
    assert drawn == sum(fingers(d)[0] for d in devs if d.kind)
    assert text.splitlines()[1].split()[2:] == pins


def test_area_within_allocation(built, tmp_path):
    # The bounding box fits the fuse's share of the subsystem area; the same check refuses a
    # layout whose comparator input pair is twice as large.
    info, _ = built
    assert info["area_um2"] <= AREA_ALLOC_UM2, (info["width_um"], info["height_um"])
    p = copy.deepcopy(params())
    p["devices"]["cmp_in"]["m"] *= 2
    big = build_layout(out=tmp_path / "big.gds", p=p)
    assert big["area_um2"] > AREA_ALLOC_UM2, big["area_um2"]


def test_finger_and_segment_split():
    from estrim.layout.spice import Device
    k, w = fingers(Device("x", "sg13_hv_nmos", ("d", "g", "s", "b"), {"w": 40.0, "l": 0.45, "ng": 4, "m": 1}))
    assert (k, w) == (4, 10.0)
    k, w = fingers(Device("x", "sg13_hv_pmos", ("d", "g", "s", "b"), {"w": 20.0, "l": 4.0, "ng": 1, "m": 2}))
    assert (k, w) == (4, 10.0)
    k, ls = res_segments(Device("r", "rppd", ("a", "b", "vss"), {"w": 0.5, "l": 340.0, "ng": 1, "m": 1}))
    assert k % 2 == 0 and abs(k * ls - 340.0) < 1e-9 and ls <= 40


def test_drc_clean(built):
    info, _ = built
    r = run_drc_reuse("fuse", info["gds"])
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]
    assert json.loads((BUILD / "fuse" / "drc.json").read_text())["errors"] == 0


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("fuse", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["devices"] > 0 and r["layout"]["devices"] == r["schematic"]["devices"]


@pytest.fixture(scope="module")
def layout_check(built):
    info, _ = built
    return check_layout(info["gds"], out=BUILD / "fuse" / "layout_check.json")


def test_layout_check_passes(layout_check):
    # The whole verdict of the layout check: every group, ring and latch-up distance, no failure left out.
    assert layout_check["failures"] == [] and layout_check["passed"], layout_check["failures"]


def test_ties_and_pairs(layout_check):
    # Every active within the kit's latch-up distance of a tie of its ring; the bit's comparator
    # pairs (m1/m2, m3/m4) interleaved on one centroid with dummies at the row ends.
    r = layout_check
    assert r["max_distance_to_tie_um"] <= r["latchup_limit_um"]
    assert r["rings"] and all(g["passed"] for g in r["rings"])
    for i in range(8):
        for pair in (["m1", "m2"], ["m3", "m4"]):
            g = [g for g in r["groups"] if g["devices"] == [f"b{i}_{d}" for d in pair]]
            assert len(g) == 1 and g[0]["passed"] and g[0]["centroid_offset_um"] <= 0.005, (i, pair)


def test_only_logic_groups_go_unjudged(layout_check):
    # A centroid is judged for every group holding a device of MATCHED (the comparator pairs, the mirrors
    # and cascodes of the fuse and reference legs); a group of logic alone (latch, POR, controller) has none.
    names = {d.name for devs in groups()[1].values() for d in devs if d.kind}
    assert {n for n in names if n.split("_", 1)[1] in MATCHED} == names - unmatched()
    judged = [g for g in layout_check["groups"] if "centroid_judged" in g]
    assert judged and all(g["centroid_judged"] == any(d not in unmatched() for d in g["devices"]) for g in judged)
    for i in range(8):
        g = next(g for g in judged if g["devices"] == [f"b{i}_mf", f"b{i}_mr"])
        assert g["centroid_judged"] and g["passed"]


def _moved(built, tmp_path, dev, steps, name):
    from test_gates_layout import _labelled, _move, _read, _write
    ly, top = _read(built[0]["gds"])
    units = _labelled(ly, top, UNIT_TEXT_PREFIX, dev)
    assert units, dev
    _move(units[0], dx=5 * steps)
    return check_layout(_write(ly, tmp_path / f"{name}.gds"), out=tmp_path / f"{name}.json")


def test_comparator_pair_unit_one_grid_step_off_fails(built, tmp_path):
    r = _moved(built, tmp_path, "b2_m1", 1, "m1")
    assert not r["passed"] and [f for f in r["failures"] if f.startswith("group b2_m1/b2_m2")], r["failures"]
    assert len(r["failures"]) == 1, r["failures"]


def test_sense_mirror_past_its_pitch_limit_fails(built, tmp_path, layout_check):
    # mf/mr (one unit each) sit 1540 nm from their centroid, limit 1545 nm: mf moved two grid steps
    # away from mr is past the limit, one step toward it inside.
    g = next(g for g in layout_check["groups"] if g["devices"] == ["b5_mf", "b5_mr"])
    cx = g["centroids"]
    away = 1 if cx["b5_mf"][0] > cx["b5_mr"][0] else -1
    r = _moved(built, tmp_path, "b5_mf", 2 * away, "mf")
    assert not r["passed"] and [f for f in r["failures"] if f.startswith("group b5_mf/b5_mr")], r["failures"]
    r = _moved(built, tmp_path, "b5_mf", -away, "mf_in")
    assert r["passed"], r["failures"]


def test_logic_unit_moved_keeps_no_centroid_but_other_checks(built, tmp_path):
    r = _moved(built, tmp_path, "b2_k1p", 1, "k1p")
    g = next(g for g in r["groups"] if "b2_k1p" in g["devices"])
    assert not g["centroid_judged"] and g["passed"] and r["passed"], r["failures"]


def test_ref_open_fails_lvs(built, tmp_path):
    """The planted copy (tests/faults/gds_ref_open.py) loses exactly its bit-3 reference head's stub, Via1
    and the Via1's Metal1 pad, and LVS fails on the bit's reference resistor and net."""
    info, cdl = built
    out = tmp_path / "estrim_fuse.gds"
    what = gds_ref_open.plant(info["gds"], out, bit=3)
    assert what.startswith("bit 3 rppd head at") and "3 shapes removed" in what, what
    diff = _gds.differences(info["gds"], out)
    assert {k: v[0] for k, v in diff.items()} == {(8, 0): -2, (19, 0): -1}
    m1, v1 = diff[(8, 0)][1], diff[(19, 0)][1]
    assert v1.count() == 1 and (v1 - m1).is_empty()            # the cut lies under the removed Metal1
    # one column: the stub (twice the kit's Metal1 width, as the generator draws resistor heads) and its pad
    assert m1.bbox().width() == round(2 * rules()["M1_a"] * 1000)
    r = run_lvs("fuse_ref_open", out, cdl)
    assert not r["match"]
    assert any("B3_REF" in m.upper() for m in r["mismatches"]), r["mismatches"]


def test_ref_open_needs_its_bit(built, tmp_path):
    with pytest.raises(ValueError, match="no MOS unit labelled unit:b9_"):
        gds_ref_open.plant(built[0]["gds"], tmp_path / "x.gds", bit=9)
    with pytest.raises(ValueError, match="0 on vdd"):        # a head on the named rail must exist
        gds_ref_open.plant(built[0]["gds"], tmp_path / "x.gds", bit=3, rail="vdd")
    assert not (tmp_path / "x.gds").exists()


def test_layout_follows_sizes(built, tmp_path):
    # A wider sense mirror: the old CDL no longer matches (W is compared), the regenerated pair does.
    _, cdl = built
    p = copy.deepcopy(params())
    p["devices"]["mir"]["w"] = p["devices"]["mir"]["w"] + 1.0
    info = build_layout(out=tmp_path / "wide.gds", p=p)
    assert not run_lvs("fuse_wide_old", info["gds"], cdl)["match"]
    new = tmp_path / "wide.cdl"
    new.write_text(cdl_text(p))
    assert f"W={p['devices']['mir']['w']:g}u" in new.read_text()
    assert run_lvs("fuse_wide", info["gds"], new)["match"]


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="columns must be 1 or even"):
        build_layout(columns=3, out="/tmp/never.gds")
    with pytest.raises(EstrimError, match="reads only X lines"):
        parse(".subckt a x y\nr1 x y 1k\n.ends\n")
    with pytest.raises(EstrimError, match="no kit device"):
        parse(".subckt a x y\nx1 x y mystery w=1u\n.ends\n")
