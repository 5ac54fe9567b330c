import os
import re

import pytest

from estrim import BUILD, EstrimError
from estrim.blocks.opamp import netlist
from estrim.views import symbol

PINS = ["inp", "inn", "out", "vdd", "vss", "ibias"]


def test_committed_symbol_is_current_and_pins_match_netlist():
    pins = symbol.subckt_pins(netlist.subckt(), "estrim_opamp")
    assert pins == PINS
    committed = symbol.VIEWS / "estrim_opamp.sym"
    assert committed.read_text() == symbol.opamp_symbol(pins)
    assert symbol.xschem_pins(committed, BUILD / "views" / "sym_ok") == pins


def test_pin_check_catches_a_missing_pin():
    """The planted symbol lacks ibias: xschem must have run and netlisted it, and the pin list read back
    from that netlist must be the op-amp's without exactly ibias (not an empty or cut-off list)."""
    work = BUILD / "views" / "sym_bad"
    bad = work / "estrim_opamp.sym"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(symbol.opamp_symbol([p for p in PINS if p != "ibias"]))
    got = symbol.xschem_pins(bad, work)
    spice = (work / "probe.spice").read_text()
    assert re.search(r"^\.subckt estrim_opamp inp inn out vdd vss\s*$", spice, re.M), spice
    assert re.search(r"^x1 (\S+ ){5}estrim_opamp\s*$", spice, re.M), spice
    assert got == [p for p in PINS if p != "ibias"]
    assert set(PINS) - set(got) == {"ibias"} and got != PINS


@pytest.mark.parametrize("home", ["unset", "empty"])
def test_xschem_runs_whatever_home(monkeypatch, tmp_path, home):
    """xschem crashes with HOME unset and may exit 1 where HOME has no .xschem: xschem_pins gives it its own."""
    if home == "unset":
        monkeypatch.delenv("HOME", raising=False)
    else:
        (tmp_path / "home").mkdir()
        monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert symbol.xschem_pins(symbol.VIEWS / "estrim_opamp.sym", tmp_path / "w") == PINS
    if home == "empty":
        assert not (tmp_path / "home" / ".xschem").exists()   # the caller's HOME is left alone


def _fake_xschem(tmp_path, monkeypatch, body):
    d = tmp_path / "bin"
    d.mkdir()
    f = d / "xschem"
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("body, why", [
    ("exit 1", "exited 1 and wrote no netlist"),
    ("exit 0", "exited 0 and wrote no netlist"),
    ('printf "x1 net1 net2 estrim_opamp\\n.subckt estrim_opamp inp inn out vdd vss ibias\\n.ends\\n.end\\n"'
     ' > "$(pwd)/probe.spice"', "netlisted x1 with 2 nets but .subckt estrim_opamp with 6 pins"),
    ('printf "x1 estrim_opamp\\n" > "$(pwd)/probe.spice"', "without the instance x1"),
])
def test_xschem_failure_is_an_error_not_a_pin_list(tmp_path, monkeypatch, body, why):
    """A stand-in xschem that fails, writes nothing or writes a cut-off netlist: one error line naming
    xschem, the step and the log, never an empty or short list."""
    _fake_xschem(tmp_path, monkeypatch, body)
    with pytest.raises(EstrimError) as e:
        symbol.xschem_pins(symbol.VIEWS / "estrim_opamp.sym", tmp_path / "w")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("xschem (symbol pin check of estrim_opamp.sym)") and why in msg, msg
    assert str(tmp_path / "w") in msg


def test_xschem_missing_from_path_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EstrimError, match="xschem not found on PATH"):
        symbol.xschem_pins(symbol.VIEWS / "estrim_opamp.sym", tmp_path / "w")
