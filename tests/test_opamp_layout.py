"""Op-amp layout: generation, kit DRC and LVS, the layout check, and two planted faults.

DRC dominates the runtime (about 25-40 s a run); the module runs it twice (signed-off sizing and a
sizing with a 1.5x input pair) and stays under about three minutes.
"""
import json

import pytest

from estrim import BUILD, EstrimError
from estrim.blocks.opamp.cdl import cdl_text, write_cdl
from estrim.blocks.opamp.layout import build_layout
from estrim.blocks.opamp.netlist import params
from estrim.signoff.drc import run_drc
from estrim.signoff.layout_check import check_layout
from estrim.signoff.lvs import run_lvs


@pytest.fixture(scope="module")
def built():
    info = build_layout()
    cdl = write_cdl()
    return info, cdl


def test_layout_generates(built):
    info, _ = built
    assert info["gds"].endswith("build/opamp/estrim_opamp.gds")
    assert 0 < info["area_um2"] < 20000
    assert {r["kind"] for r in info["rings"]} == {"p", "n"}


def test_drc_clean(built):
    info, _ = built
    r = run_drc("opamp", info["gds"])
    assert r["errors"] == 0, r["rules"]
    assert r["passed"]
    assert json.loads((BUILD / "opamp" / "drc.json").read_text())["errors"] == 0


def test_lvs_match(built):
    info, cdl = built
    r = run_lvs("opamp", info["gds"], cdl)
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"]["devices"] > 0 and r["layout"]["devices"] == r["schematic"]["devices"]
    assert json.loads((BUILD / "opamp" / "lvs.json").read_text())["match"]


def test_layout_check_passes(built):
    info, _ = built
    r = check_layout(info["gds"])
    assert r["passed"], r["failures"]
    pair = next(g for g in r["groups"] if g["devices"] == ["m1", "m2"])
    assert pair["centroid_offset_um"] <= 0.005 and pair["unit_counts"] == {"m1": 8, "m2": 8}
    assert all(ring["closed"] and ring["contacts"] > 0 for ring in r["rings"])


# The planted layout faults (pair unit off-centroid, Rz shorted, device mis-sized, net opened) run in
# the fault campaign, `estrim faults` (estrim/signoff/faults.py), which `make test` runs.


def test_wider_pair_is_clean(tmp_path):
    # The layout follows the sizes: a 1.5x input pair (more units, W per finger stays in the model range).
    p = params({"m1": {"m": 12}, "m2": {"m": 12}})
    gds = tmp_path / "wide.gds"
    build_layout(p, out=gds)
    cdl = write_cdl(p, tmp_path / "wide.cdl")
    assert "m=12" in cdl_text(p)
    assert run_lvs("opamp_wide", gds, cdl)["match"]
    assert run_drc("opamp_wide", gds)["errors"] == 0
    lc = check_layout(gds, {k: int(v["m"]) for k, v in p["devices"].items()}, tmp_path / "lc.json")
    assert lc["passed"], lc["failures"]


def test_bad_input_one_clear_error():
    with pytest.raises(EstrimError, match="equal sizes"):
        build_layout(params({"m2": {"m": 6}}), out="/tmp/never.gds")
    with pytest.raises(EstrimError, match="unknown layout fault"):
        build_layout(fault="nonsense", out="/tmp/never.gds")
