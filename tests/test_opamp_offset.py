"""Offset: the wrapper/kit Monte Carlo cross-check (the narrowed-input-device fault runs in `estrim faults`)."""
from estrim import pdk
from estrim.blocks.opamp import check, netlist


def test_wrapper_offset_sigma_agrees_with_kit_mismatch_library():
    corners = [pdk.parse_corner("tt_27C_3v3")]
    w = check.offset_check(corners, 300, tag="xcheck_wrap")["stats"]["tt_27C_3v3"]["sigma"]
    k = check.offset_check(corners, 300, tag="xcheck_kit", kit=True)["stats"]["tt_27C_3v3"]["sigma"]
    assert abs(w / k - 1) < 0.15, (w, k)
