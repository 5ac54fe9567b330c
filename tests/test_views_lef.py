import re

from estrim.blocks.opamp import layout, netlist
from estrim.views import lef, symbol


def test_lef_pins_match_netlist(tmp_path):
    pins = symbol.subckt_pins(netlist.subckt(), "estrim_opamp")
    info = layout.build_layout(out=tmp_path / "estrim_opamp.gds")
    fresh = lef.write("opamp", pins, gds=tmp_path / "estrim_opamp.gds",
                      out=tmp_path / "estrim_opamp.lef").read_text()
    assert sorted(lef.pin_names(fresh)) == sorted(pins)
    assert "USE POWER" in fresh and "USE GROUND" in fresh and "OBS" in fresh
    size = re.search(r"SIZE (\S+) BY (\S+)", fresh)
    assert abs(float(size.group(1)) - info["width_um"]) < 1.0
    committed = (symbol.VIEWS / "estrim_opamp.lef").read_text()
    assert sorted(lef.pin_names(committed)) == sorted(pins)


def test_pin_comparison_catches_a_missing_pin():
    text = (symbol.VIEWS / "estrim_opamp.lef").read_text()
    planted = re.sub(r"  PIN ibias\n.*?  END ibias\n", "", text, flags=re.S)
    assert sorted(lef.pin_names(planted)) != sorted(symbol.subckt_pins(netlist.subckt(), "estrim_opamp"))
