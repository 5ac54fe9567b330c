"""Offset: the wrapper/kit Monte Carlo cross-check (the narrowed-input-device fault runs in `estrim faults`)."""
from estrim import pdk
from estrim.blocks.opamp import check, netlist


def test_wrapper_offset_sigma_agrees_with_kit_mismatch_library():
    w, k = check.offset_crosscheck(pdk.parse_corner("tt_27C_3v3"), 300)
    ws, ks = w["stats"]["tt_27C_3v3"]["sigma"], k["stats"]["tt_27C_3v3"]["sigma"]
    assert abs(ws / ks - 1) < 0.15, (ws, ks)
