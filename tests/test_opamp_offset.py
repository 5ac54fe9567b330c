"""Offset: the planted fault (one input device 20 % narrower) and the wrapper/kit Monte Carlo cross-check."""
from estrim import pdk
from estrim.blocks.opamp import check, netlist


def test_offset_check_passes_unplanted_and_fails_narrow_input_device():
    corners = [pdk.parse_corner("tt_27C_3v3")]
    good = check.offset_check(corners, 50, tag="fault_none")
    assert good["row"]["ok"], good["row"]
    p = netlist.params()
    planted = netlist.params({"m2": {"w": round(p["devices"]["m2"]["w"] * 0.8, 3)}})
    bad = check.offset_check(corners, 50, p=planted, tag="fault_m2_narrow")
    assert not bad["row"]["ok"], bad["row"]
    assert abs(bad["stats"]["tt_27C_3v3"]["mean"]) > 3  # mV: a systematic shift, not noise


def test_wrapper_offset_sigma_agrees_with_kit_mismatch_library():
    corners = [pdk.parse_corner("tt_27C_3v3")]
    w = check.offset_check(corners, 300, tag="xcheck_wrap")["stats"]["tt_27C_3v3"]["sigma"]
    k = check.offset_check(corners, 300, tag="xcheck_kit", kit=True)["stats"]["tt_27C_3v3"]["sigma"]
    assert abs(w / k - 1) < 0.15, (w, k)
