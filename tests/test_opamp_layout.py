"""Op-amp layout: generation, kit DRC and LVS, the layout check, and the two planted layout faults
(tests/faults/gds_pair_off_centroid.py, gds_rz_short.py) applied to copies of the generated layout.

DRC dominates the runtime (about 25-40 s a run); the module runs it twice (signed-off sizing and a
sizing with a 1.5x input pair) and stays under about three minutes.
"""
import json

import klayout.db as kdb
import pytest
from faults import _gds, gds_pair_off_centroid, gds_rz_short

from estrim import BUILD, EstrimError
from estrim.blocks.opamp.cdl import cdl_text, write_cdl
from estrim.blocks.opamp.layout import build_layout
from estrim.blocks.opamp.netlist import params
from estrim.signoff.drc import run_drc
from estrim.signoff.layout_check import check_layout
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    info = build_layout()
    cdl = write_cdl()
    return info, cdl


def test_layout_generates(built):
    info, _ = built
    assert info["gds"].endswith("build/opamp/estrim_opamp.gds")
    assert 0 < info["area_um2"] < 20000
    assert {r["kind"] for r in info["rings"]} == {"p", "n"}


def test_drc_clean(built):
    info, _ = built
    r = run_drc("opamp", info["gds"])
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]
    assert json.loads((BUILD / "opamp" / "drc.json").read_text())["errors"] == 0


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("opamp", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["devices"] > 0 and r["layout"]["devices"] == r["schematic"]["devices"]
    assert json.loads((BUILD / "opamp" / "lvs.json").read_text())["match"]


def test_layout_check_passes(built):
    info, _ = built
    r = check_layout(info["gds"])
    assert r["passed"], r["failures"]
    pair = next(g for g in r["groups"] if g["devices"] == ["m1", "m2"])
    assert pair["centroid_offset_um"] <= 0.005 and pair["unit_counts"] == {"m1": 8, "m2": 8}
    assert all(ring["closed"] and ring["contacts"] > 0 for ring in r["rings"])


# The planted layout faults (pair unit off-centroid, Rz shorted, device mis-sized, net opened) run in
# the fault campaign, `estrim faults` (estrim/signoff/faults.py), which `make test` runs.  Here: each
# planting file changes its copy exactly as its first lines say, and refuses a layout without its target.

M1, V1, M2, TEXT = (8, 0), (19, 0), (10, 0), (63, 0)


def test_pair_off_centroid_copy(built, tmp_path):
    """Two neighbouring m1/m2 units of the first pair row trade labels and wiring: every shape count
    stays, only the two units' labels and their wires' far ends change, LVS still matches (each device
    keeps its units and nets), and the layout check fails on the pair's centroid alone."""
    info, cdl = built
    out = tmp_path / "off" / "estrim_opamp.gds"
    what = gds_pair_off_centroid.plant(info["gds"], out, "m1", "m2")
    assert "m1/m2 -> m2/m1 (4 wires re-ended)" in what, what
    diff = _gds.differences(info["gds"], out)
    assert set(diff) <= {M1, V1, M2, TEXT}, sorted(diff)
    assert all(n == 0 for n, *_ in diff.values())                 # shapes moved, none added or removed
    only_clean, only_copy = diff[TEXT][2], diff[TEXT][3]
    assert [t[0] for t in only_clean] == ["unit:m1", "unit:m2"] and [t[0] for t in only_copy] == ["unit:m1", "unit:m2"]
    assert {t[1:] for t in only_clean} == {t[1:] for t in only_copy}  # the same two places, labels exchanged
    xs = sorted(t[1] for t in only_clean)
    half = (xs[1] - xs[0]) // 2                                   # neighbours: half a unit pitch
    assert {M1, V1} <= set(diff)          # Metal2 pads moved from one track onto another: no new area
    for k in set(diff) - {TEXT}:                                  # wire ends and vias of those two units only
        bb = diff[k][1].bbox()
        assert xs[0] - half < bb.left and bb.right < xs[1] + half, (k, bb, xs)
    r = check_layout(out, out=tmp_path / "off.json")
    assert r["failures"] == ["group m1/m2: centroid 560 nm off (limit 0 nm)"], r["failures"]
    lvs = run_lvs("opamp_fault_off_centroid", out, cdl)
    assert lvs["match"], lvs["reasons"] + lvs["mismatches"]


def test_pair_off_centroid_needs_its_pair(built, tmp_path):
    with pytest.raises(ValueError, match="no row .* holds neighbouring units of m1 and m9"):
        gds_pair_off_centroid.plant(built[0]["gds"], tmp_path / "x.gds", "m1", "m9")
    assert not (tmp_path / "x.gds").exists()


def test_rz_short_copy(built, tmp_path):
    """One Metal1 strap added, from Rz's lower head pad centre to its upper one; nothing else changes."""
    info, _ = built
    out = tmp_path / "rz" / "estrim_opamp.gds"
    gds_rz_short.plant(info["gds"], out)
    diff = _gds.differences(info["gds"], out)
    assert list(diff) == [M1] and diff[M1][0] == 1
    rx, y_rb, y_rt = info["passives"]["rz_xy"]
    strap = kdb.Box(round((rx - 0.15) * 1000), round(y_rb * 1000), round((rx + 0.15) * 1000), round(y_rt * 1000))
    added = diff[M1][1]
    assert added.area() > 0 and (added - kdb.Region(strap)).is_empty()      # nothing drawn beside the strap
    assert (kdb.Region(strap) - _gds.top_shapes(out)[M1][1]).is_empty()     # the whole strap is there


def test_rz_short_needs_a_resistor(built, tmp_path):
    ly, top = _gds.read(built[0]["gds"])
    for inst in [i for i in top.each_inst() if _gds.base_name(i.cell) == "rppd"]:
        inst.delete()
    bare = _gds.write(ly, tmp_path / "no_rz.gds")
    with pytest.raises(ValueError, match="0 rppd instances"):
        gds_rz_short.plant(bare, tmp_path / "x.gds")
    # the campaign's entry to the same file: one EstrimError line naming the fault, nothing written
    from estrim.signoff import faults
    with pytest.raises(EstrimError, match="cannot plant gds_rz_short: .*0 rppd instances") as e:
        faults.plant("gds_rz_short", bare, tmp_path / "x.gds")
    assert "\n" not in str(e.value) and not (tmp_path / "x.gds").exists()
    with pytest.raises(EstrimError, match="planted fault missing: no .*gds_no_such.py"):
        faults.plant("gds_no_such", bare, tmp_path / "x.gds")


def test_wider_pair_is_clean(tmp_path):
    # The layout follows the sizes: a 1.5x input pair (more units, W per finger stays in the model range).
    p = params({"m1": {"m": 12}, "m2": {"m": 12}})
    gds = tmp_path / "wide.gds"
    build_layout(p, out=gds)
    cdl = write_cdl(p, tmp_path / "wide.cdl")
    assert "m=12" in cdl_text(p)
    assert run_lvs("opamp_wide", gds, cdl)["match"]
    assert run_drc("opamp_wide", gds)["errors"] == 0
    lc = check_layout(gds, {k: int(v["m"]) for k, v in p["devices"].items()}, tmp_path / "lc.json")
    assert lc["passed"], lc["failures"]


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="equal sizes"):
        build_layout(params({"m2": {"m": 6}}), out="/tmp/never.gds")
