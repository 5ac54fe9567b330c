"""Top-level layout: the four blocks placed and routed, kit DRC of the whole, LVS of the whole
subsystem down to every device size, and planted top-level faults (files of tests/faults/ applied to
copies of the generated layout) that LVS, DRC and the area row must catch.

DRC of the whole runs once (about 40 s on the committed blocks) and is reused through
build/top/drc.json by later runs on byte-equal layouts."""
import klayout.db as kdb
import pytest
from faults import _gds, gds_top_m4_space, gds_top_open, gds_top_short, gds_top_spread

from estrim import BUILD, EstrimError
from estrim.blocks.top import layout
from estrim.blocks.top.cdl import cdl_text, write_cdl
from estrim.layout.kit import LAYERS, PIN_TEXT_DT
from estrim.signoff.drc import run_drc_reuse
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    return layout.build_layout(), write_cdl()


def _top_labels(gds):
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.top_cell()
    li = ly.layer(LAYERS["Metal3"][0], PIN_TEXT_DT)
    children = sorted(ly.cell(i.cell_index).name for i in top.each_inst())
    return top.name, children, {s.text_string for s in top.shapes(li).each() if s.is_text()}


def test_layout_places_four_blocks_and_labels_every_pin(built):
    info, _ = built
    assert info["gds"].endswith("build/top/estrim_top.gds")
    name, children, labels = _top_labels(info["gds"])
    assert name == "estrim_top"
    assert children == ["estrim_bandgap", "estrim_fuse", "estrim_opamp", "estrim_trimdac"]
    pins, _ = layout.connections()
    assert set(pins) <= labels
    assert info["area_um2"] == pytest.approx(info["width_um"] * info["height_um"])


def test_cdl_has_every_block_with_devices(built):
    text = cdl_text()
    for cell in ("estrim_bandgap", "estrim_fuse", "estrim_opamp", "estrim_trimdac"):
        body = text.split(f".SUBCKT {cell} ")[1].split(".ENDS")[0]
        assert sum(1 for l in body.splitlines() if l[:1] in "MRQC") > 5, cell
    assert ".SUBCKT estrim_opamp inp inn out vdd vss ibias n1 n2" in text


def test_drc_clean(built):
    info, _ = built
    r = run_drc_reuse("top", info["gds"])
    print(f"top DRC: {r['errors']} errors in {r['time_s']} s{' (reused)' if r.get('reused') else ''}")
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("top", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["circuits"] == 5
    # every block's header in the top's CDL was held to its declared pin order
    assert r["port_order"] == {"checked": ["estrim_bandgap", "estrim_fuse", "estrim_opamp", "estrim_trimdac",
                                           "estrim_top"], "problems": []}
    assert r["layout"]["devices"] == r["schematic"]["devices"] > 100


# The planted top-level faults: files of tests/faults/ applied to copies of the generated layout.
M3, M4, V3 = (30, 0), (50, 0), (49, 0)


def test_short_f0_f1_fails_lvs(built, tmp_path):
    """One Metal3 bar added between the f0 and f1 columns, nothing else; LVS sees f0 and f1 as one net."""
    info, cdl = built
    out = tmp_path / "short" / "estrim_top.gds"
    gds_top_short.plant(info["gds"], out, "f0", "f1")
    diff = _gds.differences(info["gds"], out)
    assert list(diff) == [M3] and diff[M3][0] == 1
    (xa, _), (xb, _) = info["columns"]["f0"], info["columns"]["f1"]
    bar = diff[M3][1].bbox().to_dtype(0.001)
    assert xa - 1e-6 < bar.left and bar.right < xb + 1e-6 and abs(bar.height() - 0.5) < 1e-6
    r = run_lvs("top/fault_short_f0_f1", out, cdl)
    assert not r["match"]
    assert any("F0" in m.upper() for m in r["mismatches"]) and any("F1" in m.upper() for m in r["mismatches"])


def test_open_ibias_fails_lvs(built, tmp_path):
    """The trim DAC's ibias stub removed with its Via3 cuts, nothing else; LVS fails on the trim DAC's
    ibias pin."""
    info, cdl = built
    out = tmp_path / "open" / "estrim_top.gds"
    gds_top_open.plant(info["gds"], out, "estrim_trimdac", "ibias")
    diff = _gds.differences(info["gds"], out)
    assert set(diff) == {M4, V3} and diff[M4][0] == -1 and diff[V3][0] < 0
    assert (diff[V3][1] - diff[M4][1]).is_empty()               # the cuts were under the removed stub
    x_ibias = info["columns"]["ibias"][0]
    assert abs(diff[M4][1].bbox().left / 1000 - (x_ibias - info["columns"]["ibias"][1] / 2)) < 1e-6
    r = run_lvs("top/fault_open_ibias", out, cdl)
    assert not r["match"]
    assert any("IBIAS" in m.upper() for m in r["mismatches"]), r["mismatches"]


def test_planted_space_fails_drc(built, tmp_path):
    """One 0.5 um Metal4 square added half the kit's space above a stub of f6; DRC names M4.b."""
    info, _ = built
    out = tmp_path / "m4" / "estrim_top.gds"
    gds_top_m4_space.plant(info["gds"], out, "f6")
    assert gds_top_m4_space.RULE == "M4.b"
    diff = _gds.differences(info["gds"], out)
    assert list(diff) == [M4] and diff[M4][0] == 1 and diff[M4][1].area() == 500 * 500
    r = run_drc_reuse("top/fault_m4_space", out)
    assert r["errors"] > 0
    assert "M4.b" in r["rules"], r["rules"]


def test_top_faults_need_their_targets(built, tmp_path):
    gds = built[0]["gds"]
    with pytest.raises(ValueError, match="0 Metal3 labels 'f9'"):
        gds_top_short.plant(gds, tmp_path / "x.gds", "f0", "f9")
    with pytest.raises(ValueError, match="not neighbours"):
        gds_top_short.plant(gds, tmp_path / "x.gds", "f0", "f2")
    with pytest.raises(ValueError, match="has no Metal3 pin nope"):
        gds_top_open.plant(gds, tmp_path / "x.gds", "estrim_trimdac", "nope")
    with pytest.raises(ValueError, match="0 Metal3 labels 'nope'"):
        gds_top_m4_space.plant(gds, tmp_path / "x.gds", "nope")
    spread = gds_top_spread.plant(gds, tmp_path / "spread.gds")
    with pytest.raises(ValueError, match="already 60.0 um or more"):
        gds_top_spread.plant(tmp_path / "spread.gds", tmp_path / "x.gds")
    assert "moved 60.0 um apart" in spread
    assert not (tmp_path / "x.gds").exists()


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="unknown floorplan"):
        layout.build_layout(plan="diagonal", out="/tmp/never.gds")
    bad = ".subckt estrim_top vdd vss\nR1 vdd vss 1k\n.ends\n"
    with pytest.raises(EstrimError, match="places only the four blocks"):
        layout.connections(bad)


def _area_limit_um2():
    import tomllib
    from estrim import ROOT
    rows = tomllib.loads((ROOT / "specs" / "top.toml").read_text())["row"]
    return next(r["limit"] for r in rows if r["key"] == "area") * 1e6


def test_area_within_the_brief_row(built):
    info, _ = built
    print(f"top: {info['width_um']:.1f} x {info['height_um']:.1f} um = {info['area_um2']:.0f} um2 ({info['floorplan']})")
    assert info["area_um2"] <= _area_limit_um2()


def test_area_check_catches_a_loose_floorplan(built, tmp_path):
    """The planted copy (tests/faults/gds_top_spread.py): the blocks 60 um apart, the top cell's own
    shapes unchanged; its bounding box is past the area row's limit."""
    info, _ = built
    out = tmp_path / "spread" / "estrim_top.gds"
    gds_top_spread.plant(info["gds"], out)
    assert _gds.differences(info["gds"], out) == {}
    before, after = _gds.instances(info["gds"]), _gds.instances(out)
    assert set(before) == set(after) and before != after
    ly, top = _gds.read(out)
    bb = top.dbbox()
    assert bb.width() * bb.height() > _area_limit_um2() >= info["area_um2"]


def test_floorplan_choice():
    # heights of the committed blocks: the op-amp goes under the fuse when that column is lower
    h = {"bandgap": 261.6, "trimdac": 173.7, "opamp": 98.9}
    assert layout.floorplan(416.9, h) == "under"
    assert layout.floorplan(600.0, h) == "stack"
    assert layout.floorplan(480.0, h) == "stack"     # 538 stacked against 581 under
