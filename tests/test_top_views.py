import re

from estrim import BUILD
from estrim.blocks.top import layout, netlist
from estrim.views import lef, symbol


def _pins():
    return symbol.subckt_pins(netlist.text(), "estrim_top")


def test_symbol_is_current_and_pins_match_netlist():
    pins = _pins()
    assert pins[:5] == ["vdd", "vss", "inp", "inn", "out"] and "read_done" in pins
    committed = symbol.VIEWS / "estrim_top.sym"
    assert committed.read_text() == symbol.box_symbol(pins, symbol.TOP_SIDES)
    assert symbol.xschem_pins(committed, BUILD / "views" / "top_sym_ok") == pins


def test_symbol_check_catches_a_missing_pin():
    """xschem netlisted the planted symbol, and what it read lacks exactly prog3."""
    work = BUILD / "views" / "top_sym_bad"
    bad = work / "estrim_top.sym"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(symbol.box_symbol([p for p in _pins() if p != "prog3"], symbol.TOP_SIDES))
    got = symbol.xschem_pins(bad, work)
    assert re.search(r"^\.subckt estrim_top ", (work / "probe.spice").read_text(), re.M)
    assert got == [p for p in _pins() if p != "prog3"]
    assert set(_pins()) - set(got) == {"prog3"}


def test_lef_pins_match_netlist(tmp_path):
    pins = _pins()
    info = layout.build_layout(out=tmp_path / "estrim_top.gds")
    fresh = lef.write("top", pins, gds=tmp_path / "estrim_top.gds", out=tmp_path / "estrim_top.lef").read_text()
    assert sorted(lef.pin_names(fresh)) == sorted(pins)
    assert "USE POWER" in fresh and "USE GROUND" in fresh and "OBS" in fresh
    size = re.search(r"SIZE (\S+) BY (\S+)", fresh)
    assert abs(float(size.group(1)) - info["width_um"]) < 1.0
    assert abs(float(size.group(2)) - info["height_um"]) < 1.0
    committed = (symbol.VIEWS / "estrim_top.lef").read_text()
    assert sorted(lef.pin_names(committed)) == sorted(pins)


def test_lef_pin_comparison_catches_a_missing_pin():
    text = (symbol.VIEWS / "estrim_top.lef").read_text()
    planted = re.sub(r"  PIN read_done\n.*?  END read_done\n", "", text, flags=re.S)
    assert planted != text
    assert sorted(lef.pin_names(planted)) != sorted(_pins())
