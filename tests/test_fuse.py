"""Fuse read path: reproducible bands, kit-only netlist, the planted reference-open fault."""
import json

import pytest

from estrim import EstrimError
from estrim.blocks.fuse import bench, netlist, size


def test_params_are_the_sizing_scripts_output():
    committed = json.loads(size.PARAMS.read_text())
    fresh = size.size(verbose=False)
    assert fresh == committed


def test_bands_leave_margin_on_both_sides():
    p = netlist.params()
    assert p["ref"]["min_ohm"] > p["link"]["max_ohm"]
    assert p["blown"]["min_ohm"] > p["ref"]["max_ohm"]
    assert p["margins"]["worst_pairwise_intact"]["intact_margin_ohm"] > 0
    assert p["margins"]["worst_pairwise_blown"]["blown_margin_ohm"] > 0


def test_block_has_only_kit_devices_and_bench_links_are_flagged():
    assert netlist.ideal_elements(netlist.subckt()) == []
    links = bench.link_values(0x55, netlist.params())
    assert netlist.ideal_elements(netlist.subckt(links=links))  # the bench's band-edge links are ideal R


def test_planted_fault_opens_the_reference_leg():
    good, bad = netlist.subckt(), netlist.subckt(fault="ref_open")
    assert "xref ref vss" in good and "xref ref vss" not in bad and "xref refx vss" in bad


def test_bad_input_is_one_clear_error():
    with pytest.raises(EstrimError):
        bench.parse("tt_27C_3v3_resxxx_fast")
    with pytest.raises(EstrimError):
        netlist.subckt(fault="nonsense")
