"""The supply current over the fuse read: the subsystem's total current over its read window (POR release to
read_done; average and peak) and the fuse path's current per bit over its sense phase (average and peak).

Each figure is held against an independent measure: the supply-current waveform the same run wrote
(ngspice wrdata), integrated with numpy over a window whose edges numpy finds itself on the written POR
and read_done waveforms.  Planted measuring faults (a copy of the deck with the product's meas line
patched: MIN for MAX, a window edge moved or the edges swapped; the figure doubled in a copy of the
results) must disagree with it.  Every limit has a case just past it (fails) and just inside (passes)
through the checks' own functions and the checker's judge, and a garbled input fails.  The read window's
figures with and without the top bench's simulator aids are held in tests/test_sim_aids.py, on the same
decks as the other power-up figures."""
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from estrim import BUILD, pdk
from estrim.blocks import spec
from estrim.blocks.fuse import bench as fbench
from estrim.blocks.fuse import check as fcheck
from estrim.blocks.top import bench as tbench
from estrim.blocks.top import check as tcheck
from estrim.spice.run import run_many

from conftest import signoff_table

# Relative agreement between a bench's meas figure and numpy's on the same time points: both integrate
# the same piecewise-linear waveform (measured agreement within 0.15 %); 1 % still catches a
# factor of 2, MIN for MAX and a moved window edge (each planted below, each shown to move its figure by
# more than this)
TOL = 0.01
STEP = 0.005                     # just past / just inside a limit: 0.5 % of it
TYP = "tt_27C_3v3"


# --- the independent measure ----------------------------------------------------------------------

def rising(t: np.ndarray, v: np.ndarray, level: float) -> float:
    """The first time v rises through level, linear between the written points (NaN if it never does)."""
    k = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if not k.size:
        return math.nan
    i = k[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def window(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """(average, peak) of i over [t0, t1]: the trapezoid integral over the written points, the window's
    edges interpolated, over the window's length; the largest written point inside the window (the
    interpolated edges are no time point: where a window edge cuts a switching spike, the fuse path's
    read_done edge at the slow ramps, the value interpolated at the edge can exceed every point inside)."""
    if not t1 > t0:
        return math.nan, math.nan
    inside = (t > t0) & (t < t1)
    if not inside.any():
        return math.nan, math.nan
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ii, tt) / (t1 - t0)), float(i[inside].max())


def agree(a: float, b: float, tol: float = TOL) -> bool:
    """a and b within tol of b (a NaN never agrees)."""
    return a == a and b == b and abs(a - b) <= tol * abs(b)


def test_agree_and_window_on_a_waveform_written_for_this_test():
    t = np.linspace(0, 10, 101)
    i = np.where((t >= 2) & (t <= 6), 3.0, 1.0)
    i[40] = 7.0                                      # a spike at t = 4
    v = np.clip(t - 1, 0, 5)                         # rises through 2.5 at t = 3.5
    assert rising(t, v, 2.5) == pytest.approx(3.5) and math.isnan(rising(t, v, 9.0))
    avg, peak = window(t, i, 3.0, 5.0)
    assert peak == 7.0 and avg == pytest.approx(3.0 + 4.0 * 0.1 / 2.0)
    assert window(t, i, 3.0, 3.95) == (pytest.approx(3.0 + 0.05 / 0.95), 3.0)   # an edge on the spike: no point
    assert math.isnan(window(t, i, 5.0, 3.0)[0])
    assert agree(1.0, 1.009) and not agree(1.0, 1.011) and not agree(math.nan, 1.0)


# --- deck patches: each plant is the product's meas line, transformed, under a vector name of its own --

def plant_meas(deck: str, plants: dict, echo_prefix: str = "") -> str:
    """A copy of `deck` with, after each product meas line named in `plants` ({name: [(vector, patch)]}),
    the line patched by `patch` (str -> str) and measured again as `<vector>_<name>`, echoed as
    `@@ <echo_prefix><vector>_<name>`.  Every patch must change its line."""
    out = deck
    for name, patches in plants.items():
        for vec, patch in patches:
            m = re.search(rf"^meas tran {vec} .*$", out, flags=re.M)
            assert m, f"no 'meas tran {vec}' in the deck"
            new = patch(m.group(0)).replace(f"meas tran {vec} ", f"meas tran {vec}_{name} ", 1)
            assert new != m.group(0).replace(f"meas tran {vec} ", f"meas tran {vec}_{name} ", 1), (name, vec)
            out = out.replace(m.group(0), f"{m.group(0)}\n{new}\necho \"@@ {echo_prefix}{vec}_{name} $&{vec}_{name}\"", 1)
    return out


def planted_results(results: dict, name: str, vecs: list[str], prefix: str = "") -> dict:
    """A copy of a run's results where each product vector of `vecs` reads its planted twin."""
    out = dict(results)
    for v in vecs:
        out[f"{prefix}{v}"] = results.get(f"{prefix}{v}_{name}", [math.nan])
    return out


# --- the subsystem: total current over the read window --------------------------------------------

WAVE_COLS = {"vdd": 1, "read_done": 3, "idd": 27, "por": 29}    # wrdata: a (time, value) pair per vector


def top_wave(path) -> dict:
    d = np.loadtxt(path, ndmin=2)
    assert d.shape[1] >= 30, f"{path}: {d.shape[1]} columns, the power-up's 15 vectors (30) expected"
    return {"t": d[:, 0], **{k: d[:, c] for k, c in WAVE_COLS.items()}}


def top_numpy(w: dict, vdd: float) -> dict:
    """The read window's edges and figures, and the steady current, from a written power-up (uA, us)."""
    t0, t1 = rising(w["t"], w["por"], vdd / 2), rising(w["t"], w["read_done"], vdd / 2)
    i = -w["idd"] * 1e6
    avg, peak = window(w["t"], i, t0, t1)
    steady, _ = window(w["t"], i, tbench.T_STOP - tbench.T_AVG, tbench.T_STOP)
    return {"tpor_us": t0 * 1e6, "tdone_us": t1 * 1e6, "read_avg_uA": avg, "read_peak_uA": peak, "steady_uA": steady}


def test_top_read_window_against_the_written_waveform():
    """Every corner of the stage's table: the read window's edges, its average and peak current, and the
    steady current, as the bench measured them (ngspice meas), against numpy on the waveform written in
    the same run; the rows' worst values are these figures' worst."""
    t = signoff_table("top")
    cur = t["current"]
    assert cur, "the top table holds no nominal power-up"
    for name, c in cur.items():
        got = top_numpy(top_wave(BUILD / "top" / "runs" / name / "nominal" / "wave0.txt"), pdk.parse_corner(name).vdd)
        assert got["tpor_us"] == pytest.approx(c["tpor_us"], abs=1e-3), (name, got, c)     # 1 ns
        assert got["tdone_us"] == pytest.approx(c["tdone_us"], abs=1e-3), (name, got, c)
        for k in ("read_avg_uA", "read_peak_uA", "steady_uA"):
            assert agree(c[k], got[k]), f"{name} {k}: bench {c[k]}, numpy {got[k]}"
        print(f"{name}: read window {c['tpor_us']:.3f}-{c['tdone_us']:.3f} us, average {c['read_avg_uA']:.1f} "
              f"(numpy {got['read_avg_uA']:.1f}), peak {c['read_peak_uA']:.1f} (numpy {got['read_peak_uA']:.1f}), "
              f"steady {c['steady_uA']:.1f} (numpy {got['steady_uA']:.1f}) uA")
    rows = {r["key"]: r for r in t["rows"]}
    for key, field in (("read_current_avg", "read_avg_uA"), ("read_current_peak", "read_peak_uA"),
                       ("total_current", "steady_uA")):
        worst = max(cur, key=lambda n: cur[n][field])
        assert rows[key]["value"] == pytest.approx(cur[worst][field], rel=1e-9) and rows[key]["corner"] == worst, key


TOP_PLANTS = {
    # the peak of i(vdd), negative into the part, is its MIN: MAX gives the least current drawn
    "minmax": [("rdpk", lambda s: s.replace(" min i(vdd)", " max i(vdd)"))],
    # the window's start at the supply ramp's start, not at POR release
    "from0": [(v, lambda s: s.replace("from=tpor", "from=0")) for v in ("rdavg", "rdpk")],
    # the window's end at the end of the power-up, not at read_done
    "tostop": [(v, lambda s: s.replace("to=tdone", f"to={tbench.T_STOP}")) for v in ("rdavg", "rdpk")],
    # the two edges swapped
    "swapped": [(v, lambda s: s.replace("from=tpor to=tdone", "from=tdone to=tpor")) for v in ("rdavg", "rdpk")],
}


def test_top_planted_read_window_faults_disagree_with_the_waveform():
    """One nominal power-up at typical, its deck copied with each planted meas line beside the product's:
    the product's figures agree with numpy on the run's own waveform (and with the stage's table), each
    planted one does not, and a figure doubled in a copy of the results does not."""
    c = pdk.parse_corner(TYP)
    j = tbench.job(c, [tbench.Run("nominal", 0, tbench.links_for(tcheck.NOMINAL_BITS))], "planted_read_window",
                   tag="t_supply", mismatch=False, wave=True)
    j.deck = plant_meas(j.deck, TOP_PLANTS, echo_prefix="r0_")
    run_many([j], label="top planted", quiet=True)
    ref = top_numpy(top_wave(j.run_dir / "wave0.txt"), c.vdd)
    (r,) = tbench.results(j, 1, c.vdd)
    avg, peak = tcheck.read_window_uA(r)
    assert agree(avg, ref["read_avg_uA"]) and agree(peak, ref["read_peak_uA"]), (avg, peak, ref)
    # the stage's deck but for the planted lines: the same transient, the same figures
    stage = signoff_table("top")["current"][TYP]
    assert avg == pytest.approx(stage["read_avg_uA"], rel=1e-6) and peak == pytest.approx(stage["read_peak_uA"], rel=1e-6)
    caught = {}
    for name, patches in TOP_PLANTS.items():
        res = planted_results(j.results, name, [v for v, _ in patches], prefix="r0_")
        (p,) = tbench.results(SimpleNamespace(results=res), 1, c.vdd)
        raw = {"read_avg_uA": p["rdavg"] * 1e6, "read_peak_uA": p["rdpk"] * 1e6}     # before the check's guard
        caught[name] = [k for k, v in raw.items() if not agree(v, ref[k])]
        # what the check makes of it disagrees too (a figure, or NaN: not measured)
        checked = dict(zip(("read_avg_uA", "read_peak_uA"), tcheck.read_window_uA(p)))
        assert all(not agree(checked[k], ref[k]) for k in caught[name]), (name, checked, ref)
        print(f"planted {name}: average {raw['read_avg_uA']:.1f}, peak {raw['read_peak_uA']:.1f} uA "
              f"(numpy {ref['read_avg_uA']:.1f}, {ref['read_peak_uA']:.1f}): disagrees on {caught[name]}")
    assert "read_peak_uA" in caught["minmax"], caught
    for name in ("from0", "tostop", "swapped"):
        assert caught[name], (name, caught)
    assert not agree(2 * avg, ref["read_avg_uA"]) and not agree(2 * peak, ref["read_peak_uA"])


def _top_results(tpor=2e-6, tdone=6e-6, rdavg=None, rdpk=None, drop: str | None = None) -> SimpleNamespace:
    """One power-up's results as the deck reports them (r0_<key>; currents as ngspice's i(vdd), negative)."""
    res = {"r0_tpor": [tpor], "r0_tdone": [tdone], "r0_rdavg": [-rdavg], "r0_rdpk": [-rdpk]}
    if drop:
        res.pop(f"r0_{drop}")
    return SimpleNamespace(results=res)


def _judged_past_inside_and_garbled(row, figure, corners, garbled, rel):
    """One row of a current limit through the checker's judge: figure(uA) just past the limit fails and
    just inside passes (the figure equal to what was put in, the worst corner the one it was put at);
    each garbled figure is NaN and fails as not measured.  corners: (a passing corner, the judged one)."""
    lim = row["limit"]
    easy, hard = corners
    for ua, ok in ((lim * (1 + STEP), False), (lim * (1 - STEP), True)):
        fig = figure(ua)
        assert fig == pytest.approx(ua, rel=rel)
        j = spec.judge(row, {easy: lim / 5, hard: fig})
        assert j["ok"] is ok and j["corner"] == hard, (ua, j)
    for g in garbled:
        assert math.isnan(g)
        j = spec.judge(row, {easy: lim / 5, hard: g})
        assert j["ok"] is False and j["value"] is None, j


@pytest.mark.parametrize("key", ["read_current_avg", "read_current_peak"])
def test_top_read_window_limits_through_the_checker(key):
    """Just past 450 uA fails, just inside passes, through bench.results, check.read_window_uA and the
    checker's judge; a garbled input (a figure or an edge missing, the edges reversed, a peak below the
    average) fails as not measured."""
    row = next(r for r in spec.load("top")["rows"] if r["key"] == key)
    assert row["limit"] == 450 and row["unit"] == "uA" and row["sense"] == "max" and row["brief_row"] == "Total current"
    pick = 0 if key == "read_current_avg" else 1

    def figure(ua, **kw):
        a, p = (ua * 1e-6, ua * 1.2e-6) if pick == 0 else (ua * 0.5e-6, ua * 1e-6)
        (r,) = tbench.results(_top_results(rdavg=a, rdpk=p, **kw), 1, 3.3)
        return tcheck.read_window_uA(r)[pick]
    garbled = [figure(100.0, drop=k) for k in ("tpor", "tdone", "rdavg" if pick == 0 else "rdpk")]
    garbled.append(figure(100.0, tpor=6e-6, tdone=2e-6))
    garbled.append(figure(0.0))                      # what meas reads over a reversed window: never a pass
    if pick == 1:
        (r,) = tbench.results(_top_results(rdavg=100e-6, rdpk=90e-6), 1, 3.3)
        garbled.append(tcheck.read_window_uA(r)[1])
    _judged_past_inside_and_garbled(row, figure, ("tt_27C_3v3", "ff_m40C_3v6"), garbled, 1e-12)


# --- the fuse path: current per bit over the sense phase ------------------------------------------

FUSE_PLANTS = {
    "minmax": [("ipk", lambda s: s.replace(" max i(vm)", " min i(vm)"))],
    "from0": [(v, lambda s: s.replace("from=tpor", "from=0")) for v in ("q", "ipk")],
    "toend": [(v, lambda s: s.replace("to=tdone", "to=tend")) for v in ("q", "ipk")],
    "swapped": [(v, lambda s: s.replace("from=tpor to=tdone", "from=tdone to=tpor")) for v in ("q", "ipk")],
}
FUSE_WAVE = "wrdata wave.txt i(vm) v(x.por) v(done)\n"


def fuse_deck(j, fc) -> str:
    """The pattern deck with its supply current and the window's two signals written, and the plants;
    tend (the plants' window end) is the transient's last point."""
    deck = plant_meas(j.deck, FUSE_PLANTS)
    deck = deck.replace("meas tran q integ", "let tend = time[length(time) - 1]\nmeas tran q integ", 1)
    return deck.replace("\n.endc", "\n" + FUSE_WAVE + ".endc", 1)


def fuse_numpy(path, vdd: float) -> tuple[float, float]:
    """(average, peak) per bit over POR release to read_done, uA, from the written waveform."""
    d = np.loadtxt(path, ndmin=2)
    t, i, por, done = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    avg, peak = window(t, i * 1e6, rising(t, por, vdd / 2), rising(t, done, vdd / 2))
    return avg / fcheck.BITS, peak / fcheck.BITS


def test_fuse_per_bit_current_against_the_written_waveform():
    """Every corner of the stage's table, on the patterns behind its average and peak rows: the per-bit
    figures as the check forms them (the product's meas lines, run again on a copy of the deck that also
    writes the waveform) equal the table's and agree with numpy; every plant disagrees."""
    t = signoff_table("fuse")
    jobs = {}
    for name, d in t["per_corner"].items():
        per = d["read_current_per_bit_uA"]
        fc = fbench.parse(name)
        for field in ("avg", "peak"):
            pat = max(per, key=lambda k: per[k][field])
            numerics = t.get("rerun_numerics", {}).get(f"{name} {pat}", fbench.NUMERICS[0])
            j = fbench.pattern_job(fc, int(pat, 16), tag="t_supply", attempt=fbench.NUMERICS.index(numerics))
            j.deck = fuse_deck(j, fc)
            jobs[(name, pat)] = (fc, j)
    run_many([j for _, j in jobs.values()], label="fuse supply current", quiet=True)
    rows = {r["key"]: r for r in t["rows"]}
    seen, end_caught = {"avg": {}, "peak": {}}, []
    for (name, pat), (fc, j) in jobs.items():
        avg, peak = fcheck.read_currents(j.results)
        table = t["per_corner"][name]["read_current_per_bit_uA"][pat]
        assert avg == pytest.approx(table["avg"], rel=1e-6) and peak == pytest.approx(table["peak"], rel=1e-6), \
            (name, pat, avg, peak, table)
        ref = fuse_numpy(j.run_dir / "wave.txt", fc.vdd)
        assert agree(avg, ref[0]) and agree(peak, ref[1]), (name, pat, (avg, peak), ref)
        seen["avg"][name] = max(seen["avg"].get(name, 0.0), avg)
        seen["peak"][name] = max(seen["peak"].get(name, 0.0), peak)
        print(f"{name} {pat}: per bit average {avg:.2f} (numpy {ref[0]:.2f}), peak {peak:.2f} (numpy {ref[1]:.2f}) uA")
        caught = {}
        for plant, patches in FUSE_PLANTS.items():
            got = fcheck.read_currents(planted_results(j.results, plant, [v for v, _ in patches]))
            raw = (abs(j.results.get(f"q_{plant}", [math.nan])[0]) / (j.results["tdone"][0] - j.results["tpor"][0])
                   / fcheck.BITS * 1e6, j.results.get(f"ipk_{plant}", [math.nan])[0] / fcheck.BITS * 1e6)
            caught[plant] = [k for k, v, g, x in zip(("avg", "peak"), raw, got, ref)
                             if not agree(v, x) and not agree(g, x)]
        # MIN for MAX moves the peak, the edges swapped both figures, the start moved to the ramp's start the
        # charge drawn before POR release (the average), at every deck
        assert "peak" in caught["minmax"], (name, pat, caught)
        for plant in ("from0", "swapped"):
            assert caught[plant], (name, pat, plant, caught)
        # the end moved past read_done adds the idle current (next to no charge) and read_done's own edge:
        # it moves the peak where that edge's spike is the largest (below), elsewhere no figure
        if caught["toend"]:
            end_caught.append(f"{name} {pat}")
        assert not agree(2 * avg, ref[0]) and not agree(2 * peak, ref[1])
    print(f"the window's end moved to the end of the run: caught at {', '.join(end_caught)}")
    assert end_caught
    for key, field in (("read_current", "avg"), ("read_current_peak", "peak")):
        assert rows[key]["value"] == pytest.approx(max(seen[field].values()), rel=1e-6), key


def _fuse_results(avg_ua, peak_ua, tpor=1e-6, tdone=3e-6, drop: str | None = None) -> dict:
    """One pattern deck's results as it reports them: q the charge over the phase (C), ipk the peak (A)."""
    r = {"tpor": [tpor], "tdone": [tdone], "q": [avg_ua * 1e-6 * fcheck.BITS * (tdone - tpor)],
         "ipk": [peak_ua * 1e-6 * fcheck.BITS]}
    if drop:
        r.pop(drop)
    return r


@pytest.mark.parametrize("key", ["read_current", "read_current_peak"])
def test_fuse_per_bit_limits_through_the_checker(key):
    """Just past 50 uA a bit fails, just inside passes, through check.read_currents and the checker's
    judge; a garbled input (a figure or an edge missing, the phase reversed, a peak below the average)
    fails as not measured."""
    row = next(r for r in spec.load("fuse")["rows"] if r["key"] == key)
    assert row["limit"] == 50 and row["unit"] == "uA" and row["sense"] == "max" and row["brief_row"] == "Fuse read"
    pick = 0 if key == "read_current" else 1

    def figure(ua, **kw):
        a, p = (ua, ua * 1.5) if pick == 0 else (ua * 0.5, ua)
        return fcheck.read_currents(_fuse_results(a, p, **kw))[pick]
    garbled = [figure(10.0, drop=k) for k in ("tpor", "tdone", "q" if pick == 0 else "ipk")]
    garbled.append(figure(10.0, tpor=3e-6, tdone=1e-6))
    garbled.append(figure(0.0))                      # what meas reads over a reversed window: never a pass
    if pick == 1:
        garbled.append(fcheck.read_currents(_fuse_results(10.0, 9.0))[1])
    _judged_past_inside_and_garbled(row, figure, ("tt_27C_3v3_restyp_fast", "ff_m40C_3v6_resbcs_fast"), garbled, 1e-9)
