import subprocess
import sys

import pytest

from estrim import EstrimError, pdk


def test_corner_names_round_trip():
    for c in pdk.full_grid():
        assert pdk.parse_corner(c.name) == c
    assert len(pdk.full_grid()) == 45


def test_corner_maps_all_four_libraries_coherently():
    c = pdk.parse_corner("ss_125C_2v7")
    libs = c.lib_lines()
    assert "mos_ss" in libs and "hbt_wcs" in libs and "res_wcs" in libs and "cap_wcs" in libs
    assert "mos_ff_mismatch" in pdk.parse_corner("ff_m40C_3v6").lib_lines(mismatch=True)
    assert "res_typ" in pdk.parse_corner("sf_27C_3v3").lib_lines()


@pytest.mark.parametrize("bad", ["xx_27C_3v3", "tt_30C_3v3", "tt_27C_5v0", "tt27"])
def test_unknown_corner_is_an_error(bad):
    with pytest.raises(EstrimError):
        pdk.parse_corner(bad)


def test_pdk_forced_whatever_the_shell_says(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    assert pdk.sim_env()["PDK"] == "ihp-sg13g2"


def _cli(args, env=None):
    return subprocess.run([sys.executable, "-m", "estrim.cli", *args], capture_output=True, text=True, env=env)


def test_cli_bad_input_gives_one_line():
    import os
    for args, env in ((["spec", "opamp", "--corners", "zz_27C_3v3"], None),
                      (["spec", "opamp", "--short"], dict(os.environ, PDK_ROOT="/nonexistent")),
                      (["spec", "opamp", "--short"], dict(os.environ, PATH="/nonexistent")),
                      (["spec", "opamp", "--short", "--mc", "-3"], None)):
        r = _cli(args, env)
        assert r.returncode == 2, r.stderr
        lines = r.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("estrim: error:"), r.stderr
