"""The op-amp's benches fail loudly: a waveform or sweep that stops short of its window, a slew step
the output never reaches, too few Monte Carlo samples, an aborted analysis: each gives its rows as
"not measured" at that corner with a printed line saying why, never a number or a crash of the table.
The start-up row is judged against the buffer's own operating point."""
import math
import shutil

import numpy as np
import pytest

from estrim import EstrimError, pdk
from estrim.blocks import spec
from estrim.blocks.opamp import bench, check
from estrim.spice.run import Job, run

TT = pdk.parse_corner("tt_27C_3v3")


def _wave(path, t, v):
    np.savetxt(path, np.column_stack([t, v]))
    return path


# --- the helpers: a waveform or sweep that does not reach its window -----------------------------

def test_last_outside_on_a_waveform_ending_before_the_window(tmp_path):
    t = np.linspace(0, 1.5e-6, 301)
    p = _wave(tmp_path / "short.txt", t, np.ones_like(t))
    with pytest.raises(check.NotMeasured, match="short of the window"):
        check._last_outside(p, None, 1e-3, 0.2e-6, 1.95e-6)
    # just inside: the waveform ends at the window's end
    t = np.linspace(0, 1.95e-6, 391)
    assert check._last_outside(_wave(tmp_path / "whole.txt", t, np.ones_like(t)), None, 1e-3, 0.2e-6, 1.95e-6) == 0.0
    # just past: it ends one point before
    t = np.linspace(0, 1.95e-6, 391)[:-1]
    with pytest.raises(check.NotMeasured):
        check._last_outside(_wave(tmp_path / "one_short.txt", t, np.ones_like(t)), None, 1e-3, 0.2e-6, 1.95e-6)


def test_noise_at_on_a_sweep_ending_below_100k(tmp_path):
    f = np.logspace(1, np.log10(9e4), 80)
    p = _wave(tmp_path / "noise.txt", f, 20e-9 * np.ones_like(f))
    with pytest.raises(check.NotMeasured, match="not 100000 Hz"):
        check._noise_at(p)
    # a NotMeasured is an EstrimError: a strict caller (the trim DAC's table) gets one error line
    assert issubclass(check.NotMeasured, EstrimError)
    f = np.logspace(1, 5, 81)          # just inside: the sweep ends at 100 kHz
    d = 20e-9 * (1 + 1e3 / f)
    assert check._noise_at(_wave(tmp_path / "to100k.txt", f, d)) == pytest.approx(d[-1], rel=1e-9)
    with pytest.raises(check.NotMeasured):
        check._noise_at(_wave(tmp_path / "from200k.txt", f * 2e4, d))   # starts above 100 kHz
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(check.NotMeasured, match="holds 0 rows"):
        check._noise_at(tmp_path / "empty.txt")
    with pytest.raises(check.NotMeasured, match="cannot be read"):
        check._noise_at(tmp_path / "absent.txt")


# --- the start-up row: against the buffer's operating point ---------------------------------------

def _startup_jobs(tmp_path, settles_at, v_op):
    """A start-up waveform written for this test (a ramp to settles_at over 10 us, then flat to
    40 us) and a noise job that reports v_op as the buffer's operating point."""
    d = tmp_path / f"su_{settles_at:.4f}_{v_op}"
    d.mkdir()
    t = np.linspace(0, 40e-6, 4001)
    _wave(d / "startup.txt", t, settles_at * np.minimum(t / 10e-6, 1.0))
    su = Job("opamp tt_27C_3v3 startup", "", d)
    nz = Job("opamp tt_27C_3v3 noise", "", d, results={} if v_op is None else {"vout_op": [v_op]})
    return {"startup": su, "noise": nz}


def test_startup_is_judged_against_the_operating_point(tmp_path):
    mid = TT.vdd / 2
    # settles 20 mV from vdd/2, on the operating point: within the band from the ramp's end
    figs, detail, notes = check.read_corner(TT, _startup_jobs(tmp_path, mid + 0.020, mid + 0.020))
    assert 9.9 < figs["startup"] < 10.1 and detail["vout_op"] == mid + 0.020
    assert not any(n.startswith("opamp tt_27C_3v3: startup") for n in notes)
    # settles on vdd/2, 20 mV off the operating point: never within the band
    figs, _, _ = check.read_corner(TT, _startup_jobs(tmp_path, mid, mid + 0.020))
    assert figs["startup"] == math.inf
    # no operating point reported: not measured, said why
    figs, _, notes = check.read_corner(TT, _startup_jobs(tmp_path, mid, None))
    assert math.isnan(figs["startup"])
    assert any(n.startswith("opamp tt_27C_3v3: startup not measured: no operating point") for n in notes)


@pytest.mark.parametrize("off, ok", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_startup_band_just_inside_and_just_past(tmp_path, off, ok):
    mid = TT.vdd / 2
    figs, _, _ = check.read_corner(TT, _startup_jobs(tmp_path, mid + off, mid))
    assert (figs["startup"] < 20) == ok and (figs["startup"] == math.inf) == (not ok)
    assert check.STARTUP_BAND == 10e-3


# --- the slew bench: a step the output never reaches ----------------------------------------------

def _behavioural(hi_clip=None, lo_clip=None):
    """An op-amp written for this test: a follower of its + input whose output cannot go above
    hi_clip or below lo_clip (V)."""
    e = "v(inp)"
    if hi_clip is not None:
        e = f"min({e}, {hi_clip})"
    if lo_clip is not None:
        e = f"max({e}, {lo_clip})"
    return "\n".join([".subckt estrim_opamp inp inn out vdd vss ibias",
                      "* written for this test: a clipping follower, not the design",
                      f"bf o 0 v = {e}", "ro o out 100", "rb ibias 0 100k", ".ends estrim_opamp"])


@pytest.mark.parametrize("side, by, reached", [("hi", 0.009, True), ("hi", 0.011, False),
                                               ("lo", 0.009, True), ("lo", 0.011, False)])
def test_slew_reach_just_inside_and_just_past(tmp_path, side, by, reached):
    mid = TT.vdd / 2
    clip = dict(hi_clip=round(mid + 0.5 - by, 6)) if side == "hi" else dict(lo_clip=round(mid - 0.5 + by, 6))
    j = bench.job("slew", TT, tag=f"planted_reach_{side}_{by}", opamp_text=_behavioural(**clip))
    j.run_dir = tmp_path / "slew"
    run(j)
    figs, _, notes = check.read_corner(TT, {"slew": j})
    assert bench.SLEW_REACH == 10e-3
    for k in ("slew_rise", "slew_fall", "settling"):
        assert math.isfinite(figs[k]) == reached, (k, figs[k])
    level = "high" if side == "hi" else "low"
    assert any(f"never came within 10 mV of the step's {level} level" in n for n in notes) == (not reached)


def _planted_benches(tmp_path, monkeypatch):
    """A copy of the op-amp's bench templates whose slew step is +-1.6 V around vdd/2: more than the
    output can swing at 3.3 V."""
    d = tmp_path / "benches"
    shutil.copytree(bench.HERE, d)
    s = (d / "slew.cir.j2").read_text()
    big = s.replace("vcm-0.5", "vcm-1.6").replace("vcm+0.5", "vcm+1.6")
    big = big.replace("corner.vdd / 2 - 0.5", "corner.vdd / 2 - 1.6").replace("corner.vdd / 2 + 0.5", "corner.vdd / 2 + 1.6")
    assert big.count("1.6") == 4
    (d / "slew.cir.j2").write_text("* PLANTED TEST BUG (a copy for one test): the slew step is +-1.6 V, more than the\n"
                                   "* output swings at 3.3 V, so the output clips short of both levels\n" + big)
    monkeypatch.setattr(bench, "HERE", d)


def test_slew_on_a_step_the_output_never_reaches_is_not_measured(tmp_path, monkeypatch, capsys):
    _planted_benches(tmp_path, monkeypatch)
    m, extras = check.measure([TT], mc_runs=0, tag="planted_slew_clips", quiet=True)
    for k in ("slew_rise", "slew_fall", "settling"):
        assert math.isnan(m[k]["tt_27C_3v3"]), k
    # the other rows of the same corner are measured
    for k in ("dc_gain", "ugb", "phase_margin", "cmrr", "noise", "current", "soa", "startup"):
        assert math.isfinite(m[k]["tt_27C_3v3"]), k
    out = capsys.readouterr().out
    line = ("opamp tt_27C_3v3: slew_rise, slew_fall, settling not measured: the output never came within "
            "10 mV of the step's high and low level")
    assert line in out and any(line in n for n in extras["not_measured_why"])
    # the table says which corner was not measured, in the row and in the verdict
    monkeypatch.setattr(spec, "BUILD", tmp_path / "build")
    m["area"] = {"layout": 0.01}
    ok, rows = spec.check("opamp", m, extras, partial="one corner, no Monte Carlo (test)")
    out = capsys.readouterr().out
    assert not ok and "not measured at tt_27C_3v3" in out
    assert "not measured: offset_3sigma, slew_rise at tt_27C_3v3, slew_fall at tt_27C_3v3, settling at tt_27C_3v3" in out
    assert {r["key"] for r in rows if r.get("not_measured_at")} == {"slew_rise", "slew_fall", "settling"}


# --- the offset Monte Carlo: fewer samples than asked ---------------------------------------------

def test_offset_mc_with_fewer_samples_than_asked_is_not_measured(capsys):
    def planted(b, c, p=None, tag="", **extra):
        j = bench.job(b, c, p, tag=tag, **extra)
        if b == "offset_mc":
            # planted on a copy of the deck: its last sample's echo is gone (a lost sample)
            lines = j.deck.splitlines()
            last = max(i for i, l in enumerate(lines) if l.startswith('echo "@@ offset'))
            j.deck = "\n".join(lines[:last] + lines[last + 1:]) + "\n"
        return j
    m, extras = check.measure([TT], mc_runs=4, tag="planted_mc_short", quiet=True, job=planted)
    assert math.isnan(m["offset_3sigma"]["tt_27C_3v3 MC4"])
    assert math.isfinite(m["dc_gain"]["tt_27C_3v3"])
    out = capsys.readouterr().out
    assert ("opamp tt_27C_3v3: offset_3sigma not measured: opamp tt_27C_3v3 offset_mc: got 3 Monte Carlo "
            "samples, asked for 4") in out
    assert "tt_27C_3v3" not in extras["offset_mc_mV"]            # stats of measured corners only
    assert any("got 3 Monte Carlo samples" in n for n in extras["not_measured_why"])


def test_offset_samples_exact_count_passes():
    j = Job("opamp tt_27C_3v3 offset_mc", "", None, results={"offset": [1e-3, -1e-3, 2e-3]})
    assert list(check.offset_samples(j, 3)) == [1e-3, -1e-3, 2e-3]
    with pytest.raises(check.NotMeasured, match="got 3 Monte Carlo samples, asked for 4"):
        check.offset_samples(j, 4)


# --- an aborted analysis at one corner ------------------------------------------------------------

def test_an_aborted_bench_gives_its_rows_not_measured(tmp_path):
    lg = Job("opamp tt_27C_3v3 loopgain", "", tmp_path, results={"dc_gain": [90.0], "ugb": [2e7], "phase_margin": [80.0]},
             stops=["transient time step below its minimum"])
    figs, _, notes = check.read_corner(TT, {"loopgain": lg})
    assert all(math.isnan(figs[k]) for k in ("dc_gain", "ugb", "phase_margin"))
    assert any(n.startswith("opamp tt_27C_3v3: dc_gain, ugb, phase_margin not measured: ngspice aborted") for n in notes)


def test_op_amp_jobs_read_missing_figures_others_stay_strict():
    j = bench.job("loopgain", TT)
    assert j.missing_handled and j.aborts_handled
    assert not Job("x", "", None).missing_handled
