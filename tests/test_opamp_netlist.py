import json
import re

from estrim.blocks.opamp import netlist, size


def test_params_come_from_the_sizing_script():
    """The committed params.json is exactly what size.py computes now: nothing typed by hand."""
    fresh = json.loads(json.dumps(size.size(verbose=False)))
    assert fresh == json.loads(size.PARAMS.read_text())


def test_block_holds_only_kit_devices_and_wrappers():
    text = netlist.subckt()
    assert text.count("\nx") == 10
    assert netlist.ideal_elements(text) == []
    # the check catches a planted ideal element
    planted = text.replace(".ends estrim_opamp", "e1 out 0 n2 0 1000\n.ends estrim_opamp")
    assert netlist.ideal_elements(planted) == ["e1 out 0 n2 0 1000"]


def test_every_mos_has_named_mismatch_parameters():
    text = netlist.include_text()
    for inst in netlist.instances():
        assert re.search(rf"^x{inst} .*vtmm={{{inst}vt}} u0mm={{{inst}u0}}", text, re.M)
        assert f".param {inst}vt=0" in text and f".param {inst}u0=0" in text


def test_wrappers_call_kit_nominal_models():
    text = netlist.include_text()
    assert "sg13_hv_nmos w={w*(1+dbr)}" in text and "sg13_hv_pmos w={w*(1+dbr)}" in text
    assert "vmm g gi dc" in text
