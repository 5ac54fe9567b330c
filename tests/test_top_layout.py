"""Top-level layout: the four blocks placed and routed, kit DRC of the whole, LVS of the whole
subsystem down to every device size, and planted top-level faults that LVS must catch.

DRC of the whole runs once (about 40 s on the committed blocks) and is reused through
build/top/drc.json by later runs on byte-equal layouts."""
import klayout.db as kdb
import pytest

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


@pytest.mark.parametrize("fault", ["short_f0_f1", "open_ibias"])
def test_planted_fault_fails_lvs(built, fault, tmp_path):
    _, cdl = built
    info = layout.build_layout(out=tmp_path / "estrim_top.gds", fault=fault)
    r = run_lvs(f"top/fault_{fault}", info["gds"], cdl)
    assert not r["match"]
    assert r["mismatches"]


def test_planted_space_fails_drc(tmp_path):
    info = layout.build_layout(out=tmp_path / "estrim_top.gds", fault="m4_space")
    assert info["planted"]["rule"] == "M4.b"
    r = run_drc_reuse("top/fault_m4_space", info["gds"])
    assert r["errors"] > 0
    assert "M4.b" in r["rules"], r["rules"]


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="unknown layout fault"):
        layout.build_layout(fault="nonsense", out="/tmp/never.gds")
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


def test_area_check_catches_a_loose_floorplan(tmp_path):
    info = layout.build_layout(out=tmp_path / "estrim_top.gds", fault="spread")
    assert info["area_um2"] > _area_limit_um2()


def test_floorplan_choice():
    # heights of the committed blocks: the op-amp goes under the fuse when that column is lower
    h = {"bandgap": 261.6, "trimdac": 173.7, "opamp": 98.9}
    assert layout.floorplan(416.9, h) == "under"
    assert layout.floorplan(600.0, h) == "stack"
    assert layout.floorplan(480.0, h) == "stack"     # 538 stacked against 581 under
