"""Bandgap: sizing reproducible, only kit devices.  (VCE planted-fault and short-spec tests: not yet, see issue 4.)"""
import json

from estrim.blocks.bandgap import netlist, size


def test_block_holds_only_kit_devices_and_wrappers():
    text = netlist.subckt()
    assert netlist.ideal_elements(text) == []
    planted = text.replace(".ends estrim_bandgap", "ibad vdd vref 1u\n.ends estrim_bandgap")
    assert netlist.ideal_elements(planted) == ["ibad vdd vref 1u"]


def test_params_come_from_the_sizing_script():
    p = json.loads(size.PARAMS.read_text())
    fresh = json.loads(json.dumps(size.size(verbose=False)))
    assert fresh["devices"] == p["devices"] and fresh["resistors"] == p["resistors"]
