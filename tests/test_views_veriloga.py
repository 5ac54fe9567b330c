"""The Verilog-A model, filled from a fresh typical measurement, matches the transistor level."""
import pytest

from estrim import BUILD, pdk
from estrim.blocks import spec
from estrim.blocks.opamp import check
from estrim.views import veriloga as va


@pytest.fixture(scope="module")
def figures():
    m, ex = check.measure([pdk.parse_corner("tt_27C_3v3")], mc_runs=20, tag="va_ref", quiet=True)
    spec.check("opamp", m, ex, out_name="va_ref.json", partial="typical only: the Verilog-A model's reference")
    return va.figures_from_spec(BUILD / "opamp" / "va_ref.json")


def test_model_matches_transistor_level(figures):
    res = va.build(figures, out_dir=BUILD / "opamp" / "va_test")
    assert res["ok"], res["rows"]
    assert "module estrim_opamp_va" in open(res["va"]).read()


def test_comparison_catches_a_wrong_model(figures):
    params = va.model_params(figures)
    params["a0"] /= 4  # 12 dB low: the gain row must fail
    osdi = va.compile_osdi(va.write(params, BUILD / "opamp" / "va_fault", "planted fault"))
    rows = {r["figure"]: r for r in va.compare(figures, va.simulate_model(osdi, tag="va_fault"))}
    assert not rows["dc_gain"]["ok"]
