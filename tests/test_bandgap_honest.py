"""Bandgap benches without simulator aids (issue 16): no deck the bandgap renders loads its nodes
(rshunt, cshunt) or changes gmin; every deck that runs more than one analysis in one session resets
the circuit before each; the drift sweep agrees with single-temperature operating points on fresh
circuits; a solution off the regulated point is a failure, not a figure.  Each check is shown to
fail on a planted deck or point."""
import math

import numpy as np
import pytest

from estrim import pdk
from estrim.blocks import spec
from estrim.blocks.bandgap import bench, check, size
from estrim.spice.run import run as run_job, run_many

from deckscan import aids, several_analyses, unreset

# --- the two deck checks (tests/deckscan.py) on every deck the bandgap renders ---------------------

def rendered_decks() -> dict:
    """Every kind of deck the bandgap block renders itself: each bench at a short corner's section
    (every TC code for the drift sweep, with and without the kit's mismatch where the bench takes it)
    and the sizing script's kit deck."""
    sec, out = bench.Sections("tt"), {}
    for code in range(4):
        out[f"drift tc{code}"] = bench.deck("drift", sec, 27.0, 3.3, code=code)
        out[f"drift tc{code} crossed"] = bench.deck("drift", bench.Sections("ss", "wcs", "bcs"), 27.0, 2.7, code=code)
    ns = {n: 0.7 for n in bench.NODES if n not in ("vdd", "ibias")}
    out["psrr"] = bench.deck("psrr", sec, 125.0, 3.6, ns=ns)
    out["loop"] = bench.deck("loop", sec, -40.0, 2.7, ns=ns)
    out["psrr generic nodesets"] = bench.deck("psrr", sec, 125.0, 3.6)
    out["mc"] = bench.deck("mc", sec, 27.0, 3.3, mismatch=True, seed=1, n_runs=3, ns=ns)
    out["mc_drift"] = bench.deck("mc_drift", sec, 27.0, 3.3, mismatch=True, seed=1, n_runs=2, code=3)
    out["startup"] = bench.deck("startup", sec, 27.0, 3.3, t_slow=1e-6, t_fast=1e-6, t_stop=2e-6)
    out["op"] = bench.deck("op", sec, -40.0, 3.3)
    for h in pdk.HBT_CORNERS:
        out[f"sizing hbt_{h}"] = size._kit_deck(h)
    assert set(b for b in bench.BENCHES) <= {k.split()[0] for k in out}, "a bench template is not rendered here"
    return out


def test_no_bandgap_deck_carries_a_simulator_aid():
    decks = rendered_decks()
    bad = {k: aids(d) for k, d in decks.items() if aids(d)}
    assert not bad, bad
    # planted: the option the benches used to carry, and a gmin override, each caught
    d = decks["drift tc0"]
    for plant in (".options rshunt=1e10", ".option gmin=1e-10", "option rshunt = 1e12", ".options cshunt=3e-14"):
        planted = d.replace("vss vss 0 dc 0\n", f"vss vss 0 dc 0\n{plant}\n")
        assert aids(planted), plant
    # a comment naming it is no option; stepping counts are no aid
    assert not aids(d.replace("vss vss 0 dc 0\n", "vss vss 0 dc 0\n* .options rshunt=1e10\n.options gminsteps=20\n"))


def test_op_amp_decks_on_the_generator_carry_no_simulator_aid():
    # the op-amp's benches with their bias from this generator (check.bias_job): the cards the
    # bandgap adds, and a rendered deck (one op of the ideal deck and one of this deck run for its nodesets)
    c = pdk.parse_corner("tt_27C_3v3")
    off = []
    j = check.bias_job(off=off)("loopgain", c, tag="test_no_aid")
    assert "estrim_bandgap" in j.deck and not aids(j.deck), aids(j.deck)
    assert off == [], off      # its operating point is on the generator's regulated point


def test_every_multi_analysis_bandgap_deck_resets_before_each():
    decks = rendered_decks()
    bad = {k: unreset(d) for k, d in decks.items() if unreset(d)}
    assert not bad, bad
    # the sessions that do run several analyses are seen as such (the check is not vacuous)
    multi = {k for k, d in decks.items() if several_analyses(d)}
    assert {"drift tc0", "psrr", "loop", "mc", "mc_drift", "sizing hbt_typ"} <= multi, multi
    assert not several_analyses(decks["op"]) and not several_analyses(decks["startup"])
    # planted: the drift deck as it was (no reset before its second sweep), and the Monte Carlo's
    # loop without its reset
    old = decks["drift tc0"].replace("reset\ndc temp 27 125 1", "dc temp 27 125 1")
    assert unreset(old) == ["dc temp 27 125 1"]
    assert unreset(decks["mc"].replace("  reset\n", "")) == ["op"]
    # one analysis, once: nothing to reset
    assert unreset(decks["op"]) == [] and unreset(decks["startup"]) == []


# --- the drift sweep against single-temperature operating points ----------------------------------

# VREF of the sweep against an op on a fresh circuit at the same temperature: the two solve the same
# equations and, at the benches' reltol 1e-4, agree to the printed digit (measured at tt code 0 and 3,
# ss code 2, ff code 0: 0 to 1 uV; at the default reltol 1e-3 the sweep's ends lagged by 40-50 uV).  20 uV
# is two printed digits above 1 V; the option the benches used to carry moved VREF by 1.1-1.75 mV
# (4 ppm/C over 165 C is 0.66 mV end to end).  The chord slope -40..125 C from the three ops and from
# the sweep: 2 x 20 uV / 165 C, 0.25 ppm/C.
CROSS_TOL_V = 20e-6
CROSS_TOL_PPM = 0.25
CROSS_TEMPS = (-40.0, 27.0, 125.0)


def _cross(sec, code, tag, plant=""):
    """(sweep's VREF at CROSS_TEMPS, the three ops' VREF): the drift deck (optionally with a planted
    line) and three op decks of their own, .temp set, on a fresh circuit each."""
    sweep = bench.job("drift", sec, 27.0, 3.3, code=code, tag=tag)
    if plant:
        sweep.deck = sweep.deck.replace("vss vss 0 dc 0\n", f"vss vss 0 dc 0\n{plant}\n")
    ops = [bench.job("op", sec, t, 3.3, code=code, tag=tag) for t in CROSS_TEMPS]
    run_many([sweep] + ops, label="bandgap cross-check", quiet=True)
    col = bench.drift_grid(sweep.results["vref"], 1)[:, 0]
    at = np.array([col[bench.DRIFT_TEMPS.index(t)] for t in CROSS_TEMPS])
    op = np.array([j.results["op_vref"][0] for j in ops])
    for j in ops:
        assert check.screen_op(j.results) == 0, (j.name, j.results)
    return at, op


def _slope(v):
    return (v[2] - v[0]) / v[1] / (CROSS_TEMPS[2] - CROSS_TEMPS[0]) * 1e6


@pytest.mark.parametrize("mos,code", [("tt", 0), ("tt", 3), ("ss", 2), ("ff", 0)])
def test_drift_sweep_agrees_with_single_temperature_ops(mos, code):
    at, op = _cross(bench.Sections(mos), code, f"cross_{mos}_{code}")
    assert np.all(np.abs(at - op) < CROSS_TOL_V), (at, op)
    assert abs(_slope(at) - _slope(op)) < CROSS_TOL_PPM, (_slope(at), _slope(op))


def test_cross_check_fails_on_a_sweep_with_rshunt():
    # planted: the sweep with the option the benches used to carry; the ops stay clean
    at, op = _cross(bench.Sections("tt"), 0, "cross_planted_rshunt", plant=".options rshunt=1e10")
    assert np.max(np.abs(at - op)) > CROSS_TOL_V, (at, op)
    assert abs(_slope(at) - _slope(op)) > CROSS_TOL_PPM, (_slope(at), _slope(op))


# --- the regulated point ---------------------------------------------------------------------------

def _row(key):
    return next(r for r in spec.load("bandgap")["rows"] if r["key"] == key)


def test_false_point_is_a_failure_not_a_figure():
    # a real sweep (tt, 3.3 V, code 0) with one point replaced by the false solution once seen after a
    # reset (vref 0.67 V, a - g 33 mV), and another copy with its up sweep started elsewhere at 27 C
    j = bench.job("drift", bench.Sections("tt"), 27.0, 3.3, tag="false_point")
    run_job(j)
    clean = {k: list(v) for k, v in j.results.items()}
    res = {k: list(v) for k, v in clean.items()}
    assert check.screen_sweeps(res) == 0 and res == clean
    col = bench.drift_grid(res["vref"], 1)[:, 0]
    drift = (col.max() - col.min()) / col.mean() / 165.0 * 1e6
    assert math.isfinite(drift)

    i = 20                                    # 7 C in the down sweep
    res["vref"][i] = 0.67
    res["node_x1_a"][i] = res["node_x1_g"][i] + 0.033
    assert check.screen_sweeps(res) == 1
    assert all(math.isnan(res[k][i]) for k in check.FIGURES)    # every figure of that point gone
    assert res["node_x1_g"][i] == clean["node_x1_g"][i]          # its nodes stay for the device ratings
    col = bench.drift_grid(res["vref"], 1)[:, 0]
    assert math.isnan((col.max() - col.min()) / col.mean())
    assert not spec.judge(_row("off_branch"), {"tt drift": 1.0})["ok"]
    assert not spec.judge(_row("drift"), {"tt 3.3V": float("nan")})["ok"]
    assert spec.judge(_row("off_branch"), {"tt drift": 0.0})["ok"]

    # the OTA inputs alone (vref still in its window): a - g 6 mV is off, 4 mV is not
    for dab, off in ((6e-3, 1), (4e-3, 0)):
        r = {k: list(v) for k, v in clean.items()}
        r["node_x1_a"][i] = r["node_x1_g"][i] + dab
        assert check.screen_sweeps(r) == off, dab
    # vref alone outside its window
    r = {k: list(v) for k, v in clean.items()}
    r["vref"][i] = 1.19
    assert check.screen_sweeps(r) == 1

    # the two sweeps of a session started on different points at 27 C: both 27 C points dropped
    r = {k: list(v) for k, v in clean.items()}
    n_down = bench.DRIFT_T0 - bench.DRIFT_TMIN + 1
    r["vref"][n_down] += 50e-6
    assert check.screen_sweeps(r) == 1 and math.isnan(r["vref"][0]) and math.isnan(r["vref"][n_down])

    # an op (PSRR, loop, Monte Carlo run) off the point
    assert check.screen_op({"op_vref": [1.004], "op_dab": [1e-5]}) == 0
    assert check.screen_op({"op_vref": [0.67], "op_dab": [0.033]}) == 1
    assert check.screen_op({"vref": [1.0, 1.0, 0.67], "dab": [0.0, 0.001, 0.033]}, 3) == 1
    assert check.screen_op({"vref": [1.0], "dab": [float("nan")]}) == 1
    assert check.screen_op({}) == 1              # nothing reported: not on the point


def test_tc_codes_refuse_a_sweep_off_the_point(monkeypatch):
    # planted: every sweep the TC trim reads comes back with one point off the regulated point
    real = check.screen_sweeps

    def planted(res, n_sessions=1):
        res["vref"][5] = 0.67
        return real(res, n_sessions)
    monkeypatch.setattr(check, "screen_sweeps", planted)
    from estrim import EstrimError
    with pytest.raises(EstrimError, match="off the bandgap's regulated point"):
        check.tc_codes(["tt"], tag="test_tc_off", quiet=True)
