"""Trim DAC: the short specification, the trim algorithm, and its planted fault (wrong sign coding: a
diff, tests/faults/src_trim_sign_swapped.patch, applied to a copy of the source tree)."""
import json

import pytest

from estrim import EstrimError, pdk
from estrim.blocks import spec
from estrim.blocks.trimdac import check, netlist, trim
from estrim.signoff import faults

from conftest import signoff_table


def test_code_bits_round_trip_and_coding():
    for k in range(-31, 32):
        assert trim.bits_to_code(trim.code_to_bits(k)) == k
    assert trim.code_to_bits(0) == [0] * 6          # all fuses intact: no trim current
    assert trim.code_to_bits(-1) == [1, 0, 0, 0, 0, 1]
    assert trim.pattern(trim.code_to_bits(5)) == "000101"


def test_best_code_minimises_residual():
    assert trim.best_code(1.0, 0.25) == -4
    assert trim.best_code(-0.6, 0.25) in (2, 3) and abs(-0.6 + 0.25 * trim.best_code(-0.6, 0.25)) <= 0.125
    assert trim.best_code(50.0, 0.25) == -31         # saturates at full scale
    table = {k: 0.3 * k for k in range(-31, 32)}
    assert trim.best_code(0.9, table) == -3


@pytest.mark.parametrize("bad", [float("nan"), None])
def test_bad_offset_is_one_clear_error(bad):
    with pytest.raises(EstrimError):
        trim.best_code(bad, 0.25)
    with pytest.raises(EstrimError):
        trim.code_to_bits(32)


def test_dac_is_kit_devices_only():
    assert netlist.ideal_elements(netlist.subckt()) == []


def test_opamp_rows_match_opamp_spec():
    own = {r["key"]: r["limit"] for r in spec.load("trimdac")["rows"]}
    op = {r["key"]: r["limit"] for r in spec.load("opamp")["rows"]}
    for k in ("dc_gain", "ugb", "phase_margin", "noise", "soa"):
        assert own[k] == op[k]
    assert own["offset_untrimmed"] == op["offset_3sigma"] and own["offset_trimmed"] == op["offset_trimmed"]


def test_short_table_measures_every_row_and_the_trim_works():
    """The stage's table (estrim spec trimdac --short): every row measured, the SOA row read at every
    corner with the device named, and the trim really did something at the trim corner."""
    t = signoff_table("trimdac")
    by = {r["key"]: r for r in t["rows"]}
    assert not t["not_measured"] and sorted(by) == sorted(r["key"] for r in spec.load("trimdac")["rows"])
    assert set(t["soa_V"]) == set(t["soa_worst_device"]) and len(t["soa_V"]) >= 3
    assert by["soa"]["value"] == pytest.approx(max(t["soa_V"].values()))
    assert all(w.split()[0] in netlist.terminals() for w in t["soa_worst_device"].values()), t["soa_worst_device"]
    st = t["offset_before_mV"][check.TRIM_CORNER]["sigma"] / t["offset_after_mV"][check.TRIM_CORNER]["sigma"]
    assert st > 5


PATCH = "src_trim_sign_swapped"


def test_sign_patch_programs_the_opposite_code_and_leaves_the_coding_alone():
    code = ("from estrim.blocks.trimdac import trim\n"
            "result = [[trim.trim(v, 0.25) for v in (1.0, -2.0, 0.05)], [trim.code_to_bits(k) for k in range(-31, 32)]]\n")
    ns = {}
    exec(code, ns)
    (good, coding), (bad, coding2) = json.loads(json.dumps(ns["result"])), faults.run_patched(PATCH, code, name="test_trim_sign")
    assert coding2 == coding                                  # the benches' code -> bits is the tree's
    assert [t["code"] for t in bad] == [t["code"] for t in good] == [-4, 8, 0]
    assert [trim.bits_to_code(t["bits"]) for t in good] == [-4, 8, 0]
    assert [trim.bits_to_code(t["bits"]) for t in bad] == [4, -8, 0]   # programmed with the sign inverted
    assert [t["pattern"] for t in bad] == ["000100", "101000", "000000"]


def test_wrong_sign_coding_fails_trimmed_offset():
    # planted: the trimmed Monte Carlo at the trim corner in a copy of the tree whose programmer inverts the sign
    code = ("from estrim import pdk\nfrom estrim.blocks.trimdac import check\n"
            "ok, rows, extras = check.run([pdk.parse_corner(check.TRIM_CORNER)], 50, mc_sweeps=0, table=False,\n"
            "                             sweeps=False, drift=False, tag='fault_sign', out_name='spec_fault_sign.json',\n"
            "                             quiet=True)\n"
            "result = [ok, next(r for r in rows if r['key'] == 'offset_trimmed'),\n"
            "          extras['offset_before_mV'][check.TRIM_CORNER]['sigma']]\n")
    ok, row, sigma_before = faults.run_patched(PATCH, code, name="test_trimdac_sign")
    assert not ok and not row["ok"], row
    assert row["value"] > 2 * sigma_before  # the offset doubled
