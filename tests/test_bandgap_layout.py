"""Bandgap layout: generation from params.json and the netlist tables, kit DRC and LVS (HBT units with
Nx and m compared), common centroid of the MOS groups and of the npn13G2 array, planted faults (the
files tests/faults/gds_hbt_*.py on copies of the generated layout).

DRC runs once on the signed-off sizing (about 25 s); the planted faults are checked here by the
cheap checks that must catch them (layout check, LVS) and again in the fault campaign.
"""
import json

import pytest
from faults import _gds, gds_hbt_off_centroid, gds_hbt_unit_missing

from estrim import BUILD, EstrimError
from estrim.blocks.bandgap.cdl import cdl_text, write_cdl
from estrim.blocks.bandgap.layout import AREA_ALLOC_UM2, build_layout, plan
from estrim.blocks.bandgap.netlist import HBT_CONN, RES_CONN, params
from estrim.layout.mos import DUMMY
from estrim.signoff.drc import run_drc
from estrim.signoff.layout_check import check_layout
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    return build_layout(), write_cdl()


def test_layout_generates(built):
    info, _ = built
    p = params()
    assert info["gds"].endswith("build/bandgap/estrim_bandgap.gds")
    assert 0 < info["area_um2"] < 80000
    assert [r["net"] for r in info["rings"] if r["kind"] == "n"] == ["tail", "vdd"]
    assert sum(1 for r in info["rings"] if r["kind"] == "p") == 3
    # HBT array: every unit of q1/q2 present, a dummy border, q1 in the centre, centroids coincide.
    grid = info["hbt"]["grid"]
    flat = [d for row in grid for d in row]
    for q, spec in p["hbts"].items():
        assert flat.count(q) == spec["nx"]
    assert all(d == DUMMY for d in grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid])
    c = len(grid) // 2
    odd = [q for q, spec in p["hbts"].items() if spec["nx"] % 2]
    assert grid[c][c] == (odd[0] if odd else DUMMY)
    cents = list(info["hbt"]["centroids"].values())
    assert all(abs(a - b) < 1e-6 for pt in cents for a, b in zip(pt, cents[0]))
    # Every resistor segment drawn, dummy strips at both ends.
    order = info["resistors"]["order"]
    for name, r in p["resistors"].items():
        assert sum(1 for s in order if s.startswith(name + ":")) == r["nseg"]
    assert order[0].startswith(DUMMY) and order[-1].startswith(DUMMY)


def test_area_within_allocation(built, tmp_path):
    info, _ = built
    assert info["width_um"] * info["height_um"] <= AREA_ALLOC_UM2
    # The check can fail: a 1:24 HBT ratio in a 15 x 15 array with a longer r3 does not fit.
    big = build_layout(params({"q2": {"nx": 168}, "r3": {"nseg": 30}}), out=tmp_path / "huge.gds")
    assert big["width_um"] * big["height_um"] > AREA_ALLOC_UM2


def test_drc_clean(built):
    info, _ = built
    r = run_drc("bandgap", info["gds"])
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]
    assert json.loads((BUILD / "bandgap" / "drc.json").read_text())["errors"] == 0


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("bandgap", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["devices"] > 0 and r["layout"]["devices"] == r["schematic"]["devices"]
    text = cdl.read_text()
    nx = params()["hbts"]
    assert f"Qq2 {' '.join(HBT_CONN['q2'])} npn13G2 we=0.07u le=0.9u Nx=1 m={nx['q2']['nx']}" in text


def test_layout_check_passes(built):
    info, _ = built
    r = check_layout(info["gds"], out=BUILD / "bandgap" / "layout_check.json")
    assert r["passed"], r["failures"]
    hbt = [g for g in r["groups"] if g.get("kind") == "hbt"]
    assert len(hbt) == 1 and hbt[0]["centroid_offset_um"] == 0.0
    mos = [g for g in r["groups"] if g.get("kind") != "hbt"]
    assert {"mp1", "mp2"} in [set(g["devices"]) for g in mos]


def _hbt_labels(gds):
    ly, top = _gds.read(gds)
    return {(u.inst.bbox().left, u.inst.bbox().bottom): u.dev for u in _gds.units(ly, top, "hbt:", ("npn13G2",))}


def test_hbt_off_centroid_fails_symmetry(built, tmp_path):
    """The planted copy (tests/faults/gds_hbt_off_centroid.py): the centre unit and its right neighbour
    trade labels and wiring, no shape is added or removed, LVS still matches, and the HBT centroid
    gate fails."""
    info, cdl = built
    out = tmp_path / "off.gds"
    gds_hbt_off_centroid.plant(info["gds"], out)
    before, after = _hbt_labels(info["gds"]), _hbt_labels(out)
    changed = sorted(k for k in before if before[k] != after[k])
    grid = info["hbt"]["grid"]
    c = len(grid) // 2
    assert len(changed) == 2 and changed[0][1] == changed[1][1]          # two neighbours of one row
    assert [after[k] for k in changed] == [grid[c][c + 1], grid[c][c]] != [grid[c][c], grid[c][c + 1]]
    assert all(n == 0 for n, *_ in _gds.differences(info["gds"], out).values())
    r = check_layout(out, out=tmp_path / "off.json")
    assert not r["passed"]
    assert [f for f in r["failures"] if not f.startswith("HBT array")] == []
    assert any(f.startswith("HBT array") and "centroid" in f for f in r["failures"])
    lvs = run_lvs("bandgap_off_centroid", out, cdl)
    assert lvs["match"], lvs["reasons"] + lvs["mismatches"]


def test_hbt_unit_missing_fails_lvs(built, tmp_path):
    """The planted copy (tests/faults/gds_hbt_unit_missing.py): one q2 unit labelled and wired as a
    dummy, no shape added or removed; LVS fails on the q2 count."""
    info, cdl = built
    out = tmp_path / "miss.gds"
    gds_hbt_unit_missing.plant(info["gds"], out)
    before, after = _hbt_labels(info["gds"]), _hbt_labels(out)
    changed = [k for k in before if before[k] != after[k]]
    assert [(before[k], after[k]) for k in changed] == [("q2", DUMMY)]
    assert sum(1 for d in after.values() if d == "q2") == params()["hbts"]["q2"]["nx"] - 1
    assert all(n == 0 for n, *_ in _gds.differences(info["gds"], out).values())
    r = run_lvs("bandgap_missing", out, cdl)
    assert not r["match"]
    assert r["mismatches"]


def test_hbt_faults_need_an_hbt_array(tmp_path):
    # the op-amp's layout holds no npn13G2 unit: nothing to plant, so nothing is written
    from estrim.blocks.opamp.layout import build_layout as opamp_layout
    gds = opamp_layout(out=tmp_path / "opamp.gds")["gds"]
    for mod in (gds_hbt_off_centroid, gds_hbt_unit_missing):
        with pytest.raises(ValueError, match="no npn13G2 unit"):
            mod.plant(gds, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def test_layout_follows_sizes(tmp_path):
    # A larger ratio and a longer r3 chain: array, bank, CDL and layout change together and still match.
    # The array is then taller than the bank's strips, so the bank is stacked on top of it.
    p = params({"q2": {"nx": 120}, "r3": {"nseg": 10}})
    info = build_layout(p, out=tmp_path / "big.gds")
    assert len(info["hbt"]["grid"]) == 15            # 128 units: a 13x13 core in a dummy border
    hbt_ring = info["rings"][-2]["rect"]
    assert info["resistors"]["ring"][1] > hbt_ring[3]
    assert sum(1 for s in info["resistors"]["order"] if s.startswith("r3:")) == 10
    text = cdl_text(p)
    assert "npn13G2 we=0.07u le=0.9u Nx=1 m=120" in text and "Rr3_9 r3_9 vss vss rppd" in text
    cdl = tmp_path / "big.cdl"
    cdl.write_text(text)
    assert run_lvs("bandgap_big", info["gds"], cdl)["match"]


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="matched pair"):
        plan(params({"mp2": {"w": 5.0}}))
    with pytest.raises(EstrimError, match="integer m"):
        plan(params({"mnk": {"m": 0}}))
    with pytest.raises(EstrimError, match="nx must be an integer"):
        plan(params({"q2": {"nx": 2.5}}))
    assert set(RES_CONN) == set(params()["resistors"])
