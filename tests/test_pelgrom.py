"""Pelgrom fit: a quick fit lands near the kit figures, the area-law check can fail,
and the mosmm wrappers apply the fitted coefficients as they promise."""
import math

import numpy as np
import pytest

from estrim import EstrimError
from estrim.spice import pelgrom
from estrim.spice.netlist import mos_wrappers
from estrim.spice.netlist import pelgrom as pelgrom_json
from estrim.spice.run import Job, run

AREAS = [0.5, 2, 8, 10, 25, 100]


def test_quick_fit_near_kit_figures(tmp_path):
    res = pelgrom.fit(n_runs=120, quiet=True, write=False, work=tmp_path)
    for pol in ("nmos", "pmos"):
        lo, hi = pelgrom.AVT_BAND[pol]
        assert lo < res[pol]["avt_mVum"] < hi, res[pol]
        assert 0.4 < res[pol]["abeta_pctum"] < 1.6, res[pol]
        # 120 runs: ~6.5 % noise per sigma; the VT area law holds to well within 20 %
        assert res[pol]["residual_pct"]["avt"] < 20, res[pol]


def test_area_law_fit_recovers_a_planted_coefficient():
    a, r = pelgrom.fit_area_law(AREAS, [7.0 / math.sqrt(x) for x in AREAS])
    assert a == pytest.approx(7.0, rel=1e-9) and r < 1e-6


def test_area_law_fit_detects_a_wrong_law():
    # sigma ~ 1/area (not 1/sqrt(area)): the fit must say so with a large residual
    a, r = pelgrom.fit_area_law(AREAS, [7.0 / x for x in AREAS])
    assert r > 50
    # and a planted twice-too-large coefficient falls outside the plausibility band
    a, _ = pelgrom.fit_area_law(AREAS, [20.0 / math.sqrt(x) for x in AREAS])
    lo, hi = pelgrom.AVT_BAND["nmos"]
    assert not lo < a < hi


def test_bad_input_is_one_clear_error():
    with pytest.raises(EstrimError):
        pelgrom.fit(n_runs=2, quiet=True, write=False)
    with pytest.raises(EstrimError):
        pelgrom.fit_area_law([1, 2], [1.0, -1.0])


def test_wrappers_shift_vt_and_beta_as_promised(tmp_path):
    """vtmm=1 must move one device's VT by A_VT/sqrt(2)/sqrt(WL), u0mm=1 its beta by A_beta/..."""
    # W = 10 um: the wrapper scales beta through W, which is a clean current factor only on
    # wide devices (at W = 0.5-2 um narrow-width effects make it 5-10 % off; VT is exact).
    w, l = 10.0, 1.0
    coeffs = pelgrom_json()
    lo, hi = pelgrom.VGS[0] - pelgrom.SPAN, pelgrom.VGS[1] + pelgrom.SPAN
    for pol, sub in (("nmos", "mosmm_n"), ("pmos", "mosmm_p")):
        dev, sgn = pelgrom.POLS[pol]
        lines = [f".lib {pelgrom.pdk.models_dir()}/cornerMOShv.lib mos_tt", mos_wrappers(coeffs),
                 f"vg g 0 dc {sgn * lo}"]
        for k, inst in enumerate([f"{dev} w={w}u l={l}u", f"{sub} w={w}u l={l}u vtmm=1",
                                  f"{sub} w={w}u l={l}u u0mm=1"]):
            lines += [f"vd{k} d{k} 0 dc {sgn * pelgrom.VDS}", f"x{k} d{k} g 0 0 {inst}"]
        cur = " ".join(f"abs(vd{k}#branch)" for k in range(3))
        lines += [".control", f"dc vg {sgn * lo} {sgn * hi} {sgn * pelgrom.STEP}",
                  f"wrdata nominal.txt {cur}", 'echo "@@ done 1"', ".endc", ".end", ""]
        job = run(Job(f"wrapper {pol}", "\n".join(lines), tmp_path / pol))
        v, i = pelgrom.read_nominal(job.run_dir)
        at = [int(np.argmin(abs(v - x))) for x in pelgrom.VGS]
        dvt, _ = pelgrom.extract([i[at[0], 1]], [i[at[1], 1]], v, i[:, 0])
        _, db = pelgrom.extract([i[at[0], 2]], [i[at[1], 2]], v, i[:, 0])
        per_dev = math.sqrt(2) * math.sqrt(w * l)
        assert dvt[0] * 1e3 == pytest.approx(coeffs[pol]["avt_mVum"] / per_dev, rel=0.03)
        assert db[0] * 100 == pytest.approx(coeffs[pol]["abeta_pctum"] / per_dev, rel=0.03)
