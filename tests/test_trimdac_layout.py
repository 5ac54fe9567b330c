"""Trim DAC layout: generation from params.json, kit DRC and LVS, sizes followed, the planted spacing cut
(tests/faults/gds_spacing_cut.py on a copy).

DRC dominates (about 80 s for this array); it runs once here, on the signed-off sizing, and the fault
campaign (`estrim faults`, after pytest in `make test`) reuses that result for the unplanted layout and
runs DRC only on the planted one.
"""
import json

import klayout.db as kdb
import pytest
from faults import _gds, gds_spacing_cut

from estrim import BUILD, EstrimError
from estrim.blocks.trimdac.cdl import cdl_text, write_cdl
from estrim.blocks.trimdac.layout import build_layout, plan
from estrim.blocks.trimdac.netlist import params
from estrim.layout.kit import LAYERS, rules
from estrim.layout.mos import DUMMY
from estrim.signoff.drc import run_drc
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    return build_layout(), write_cdl()


def test_layout_generates(built):
    info, _ = built
    p = params()
    assert info["gds"].endswith("build/trimdac/estrim_trimdac.gds")
    assert 0 < info["area_um2"] < 40000
    assert {r["kind"] for r in info["rings"]} == {"p", "n"}
    # The array holds every unit of dd and du0..du4, point-symmetric, dummies at both row ends.
    pats = info["array"]["patterns"]
    flat = [d for row in pats for d in row[1:-1]]
    for dev, n in info["array"]["counts"].items():
        assert flat.count(dev) == p["devices"][dev]["m"]
    assert all(row[0] == DUMMY and row[-1] == DUMMY for row in pats)
    core = [row[1:-1] for row in pats]
    for dev in ("du1", "du2", "du3", "du4"):
        cells = [(r, c) for r, row in enumerate(core) for c, d in enumerate(row) if d == dev]
        mirrored = {(len(core) - 1 - r, len(core[0]) - 1 - c) for r, c in cells}
        assert mirrored == set(cells), dev


def test_drc_clean(built):
    info, _ = built
    r = run_drc("trimdac", info["gds"])
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]
    assert json.loads((BUILD / "trimdac" / "drc.json").read_text())["errors"] == 0


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("trimdac", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["devices"] > 0 and r["layout"]["devices"] == r["schematic"]["devices"]


def test_layout_follows_sizes(tmp_path):
    # Wider units and one more diode unit: array, CDL and layout change together and still match.
    units = {d: {"w": 3.0} for d in ("dd", "du0", "du1", "du2", "du3", "du4")}
    units["dd"]["m"] = 121
    p = params(units)
    gds = tmp_path / "wide.gds"
    info = build_layout(p, out=gds)
    assert sum(info["array"]["counts"].values()) == 152
    text = cdl_text(p)
    assert "W=3u L=5u ng=1 m=121" in text
    cdl = tmp_path / "wide.cdl"
    cdl.write_text(text)
    assert run_lvs("trimdac_wide", gds, cdl)["match"]


def _m3_spaces(gds, space):
    ly = kdb.Layout()
    ly.read(str(gds))
    m3 = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS["Metal3"])))
    return m3.merged().space_check(int(round(space / ly.dbu)))


def test_spacing_cut_is_planted(built, tmp_path):
    """The planted copy (tests/faults/gds_spacing_cut.py) breaks the Metal3 space between the t1 spine
    and its left neighbour t0 and changes nothing else: the same shapes, t1's column moved sideways
    (DRC of the copy runs in the campaign)."""
    info, _ = built
    out = tmp_path / "cut" / "estrim_trimdac.gds"
    what = gds_spacing_cut.plant(info["gds"], out, "t1")
    assert gds_spacing_cut.RULE == "M3.b"
    space = rules()["Mn_b"]
    assert "Metal3 gap to t0 0.105 um" in what and 0.105 < space, what
    short = _m3_spaces(out, space)
    assert short.count() > 0 and _m3_spaces(info["gds"], space).count() == 0
    diff = _gds.differences(info["gds"], out)
    assert all(n == 0 for n, *_ in diff.values())                  # moved, none added or removed
    assert set(diff) <= {(10, 0), (29, 0), (30, 0), (30, 2), (30, 25)}, sorted(diff)
    (label_from,), (label_to,) = diff[(30, 25)][2], diff[(30, 25)][3]
    assert label_from[0] == label_to[0] == "t1" and label_from[1] - label_to[1] == 395 and label_from[2] == label_to[2]
    t1 = _gds.pin_boxes(*_gds.read(info["gds"]), "t1")[0]
    for k in set(diff) - {(30, 25)}:                                # all within t1's column and its new place
        bb = diff[k][1].bbox().to_dtype(0.001)
        assert t1.left - 0.395 - 1e-6 <= bb.left and bb.right <= t1.right + 1e-6, (k, bb, t1)


def test_spacing_cut_needs_its_spine(built, tmp_path):
    with pytest.raises(ValueError, match="0 Metal3 pin boxes labelled t9"):
        gds_spacing_cut.plant(built[0]["gds"], tmp_path / "x.gds", "t9")
    assert not (tmp_path / "x.gds").exists()


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="unit size"):
        plan(params({"du3": {"w": 2.0}}))
    with pytest.raises(EstrimError, match="integer m"):
        plan(params({"dg0": {"m": 0}}))
