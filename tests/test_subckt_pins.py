"""One parser of subcircuit pin lists serves the CDL, the top layout and the symbol views."""
import pytest

from estrim import EstrimError
from estrim.spice.netlist import subckt_pins

TEXT = ".SUBCKT estrim_bandgap vdd vss ibias selft=0\n.ends\n.subckt other a b\n.ends\n"


def test_pins_drop_parameters_and_ignore_case():
    assert subckt_pins(TEXT, "estrim_bandgap") == ["vdd", "vss", "ibias"]
    assert subckt_pins(TEXT, "other") == ["a", "b"]


def test_missing_subcircuit_is_an_error():
    with pytest.raises(EstrimError, match="no subcircuit estrim_bandga"):
        subckt_pins(TEXT, "estrim_bandga")
