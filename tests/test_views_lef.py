import os
import re

import pytest

from estrim import EstrimError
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


def test_lef_written_with_home_unset(tmp_path, monkeypatch):
    """Magic crashes (SIGSEGV) with HOME unset; lef.write gives it a HOME of its own."""
    monkeypatch.delenv("HOME", raising=False)
    pins = symbol.subckt_pins(netlist.subckt(), "estrim_opamp")
    layout.build_layout(out=tmp_path / "estrim_opamp.gds")
    out = lef.write("opamp", pins, gds=tmp_path / "estrim_opamp.gds", out=tmp_path / "estrim_opamp.lef")
    assert sorted(lef.pin_names(out.read_text())) == sorted(pins)


def test_pin_comparison_catches_a_missing_pin():
    text = (symbol.VIEWS / "estrim_opamp.lef").read_text()
    planted = re.sub(r"  PIN ibias\n.*?  END ibias\n", "", text, flags=re.S)
    assert sorted(lef.pin_names(planted)) != sorted(symbol.subckt_pins(netlist.subckt(), "estrim_opamp"))


@pytest.mark.parametrize("body, why", [("exit 3", "exited 3"), ("exit 0", "wrote no LEF"),
                                       ('echo "VERSION 5.7 ;" > estrim_opamp.lef', "wrote a LEF with no PIN")])
def test_magic_failure_is_one_line_naming_magic_step_and_log(tmp_path, monkeypatch, body, why):
    """A stand-in magic that fails, writes nothing or writes a LEF without pins: one error line naming
    Magic, the step and its log, no traceback and no LEF view written."""
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + body + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    gds = tmp_path / "estrim_opamp.gds"
    gds.write_bytes(b"")
    with pytest.raises(EstrimError) as e:
        lef.write("opamp", ["inp"], gds=gds, out=tmp_path / "out.lef")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("magic (LEF write of opamp) " + why) and "magic_lef.log" in msg, msg
    assert not (tmp_path / "out.lef").exists()
