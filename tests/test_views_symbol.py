from estrim import BUILD
from estrim.blocks.opamp import netlist
from estrim.views import symbol


def test_committed_symbol_is_current_and_pins_match_netlist():
    pins = symbol.subckt_pins(netlist.subckt(), "estrim_opamp")
    assert pins == ["inp", "inn", "out", "vdd", "vss", "ibias"]
    committed = symbol.VIEWS / "estrim_opamp.sym"
    assert committed.read_text() == symbol.opamp_symbol(pins)
    assert symbol.xschem_pins(committed, BUILD / "views" / "sym_ok") == pins


def test_pin_check_catches_a_missing_pin():
    pins = ["inp", "inn", "out", "vdd", "vss"]
    bad = BUILD / "views" / "sym_bad" / "estrim_opamp.sym"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(symbol.opamp_symbol(pins))
    assert symbol.xschem_pins(bad, bad.parent) != symbol.subckt_pins(netlist.subckt(), "estrim_opamp")
