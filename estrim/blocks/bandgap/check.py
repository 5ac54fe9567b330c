"""`estrim spec bandgap`: drift, line regulation, current, start-up, PSRR, Monte Carlo, bias current
and ratings, held against specs/bandgap.toml; and the op-amp's short table on this generator's bias."""
from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from collections import defaultdict

import numpy as np

from ... import EstrimError, pdk
from ...spice import montecarlo as mc
from ...spice import soa as soa_mod
from ...spice.run import Job, run as run_job, run_many
from .. import spec
from . import bench, netlist

MC_SEED = 20261217
VCE_RATING = 1.6     # npn13G2, kit model vce_max
MOS_RATING = 3.3     # hv MOS
SUPPLIES = (2.7, 3.3, 3.6)  # the order the drift bench reports them in
DRIFT_POINTS = len(bench.DRIFT_TEMPS) + 1   # a session's report: 27..-40 C, then 27..125 C
T_SLOW, T_FAST, T_STOP = 200e-6, 1e-6, 400e-6


def drift_sections(corners, cross: bool) -> list[bench.Sections]:
    mos = sorted({c.mos for c in corners}, key=pdk.MOS_CORNERS.index)
    if cross:
        return [bench.Sections(m, h, r) for m in mos for h in pdk.HBT_CORNERS for r in pdk.RES_CORNERS]
    return [bench.Sections(m) for m in mos]


def _node(nodes: dict, name: str, i: int, code: int = 0) -> float:
    if name == "vss":
        return 0.0
    if name in ("tc0", "tc1"):   # tied to vdd / vss by the bench for the code
        return nodes["node_vdd"][i] if (code >> ("tc0", "tc1").index(name)) & 1 else 0.0
    key = name if name in ("vdd", "vref", "ibias") else f"x1_{name}"
    return nodes[f"node_{key}"][i]


def _worst(values) -> float:
    """The largest of values, NaN if any is NaN: a point not measured is never dropped (max() would
    keep or lose it depending on where it falls)."""
    v = list(values)
    return math.nan if any(x != x for x in v) else max(v)


# --- the regulated point ----------------------------------------------------------------------------
# A bandgap has more than one DC solution; Newton can land on a false one (seen: vref 0.67 V with the
# OTA inputs 33 mV apart after a Monte Carlo reset; q2's VBE 35 mV low with vref 1.19 V from an op at
# -40 C).  On the regulated point the OTA's inputs a and g (the selected R1 tap) sit together, within
# its offset: 0.14 mV worst over the nominal drift grid (45 sections, 3 supplies, 4 codes), a few mV
# with the kit's mismatch.  A solution with them more than DAB_MAX apart, or vref outside VREF_WINDOW,
# is not the circuit's point: it gives no figure (its vref, output and supply current become NaN) and
# counts on the off_branch row.  Its node voltages stay: the device ratings hold every state the sweeps
# solved, regulated or not (a planted fault that stops the regulation must still show its over-stressed
# device).  Both sweeps of a drift session start at 27 C from a reset: their 27 C points must agree
# within T27_TOL (one printed digit of vref), or one of them is off.
DAB_MAX = 5e-3              # V, 5 sigma of the OTA's offset (the Monte Carlo's)
VREF_WINDOW = (0.9, 1.1)    # V, twice the vref_abs row's 5 % around the 1.0 V design value
T27_TOL = 10e-6             # V


def off_points(vref, a, g) -> np.ndarray:
    """Mask of the points off the regulated point (or not solved: NaN)."""
    vref, a, g = (np.asarray(x, float) for x in (vref, a, g))
    with np.errstate(invalid="ignore"):
        ok = (np.abs(a - g) <= DAB_MAX) & (vref >= VREF_WINDOW[0]) & (vref <= VREF_WINDOW[1])
    return ~ok


FIGURES = ("vref", "iout", "idd")   # the reported vectors figures are made of


def screen_sweeps(res: dict, n_sessions: int = 1) -> int:
    """Screen the reported points of drift sweeps (n_sessions sessions in report order, each a down and
    an up sweep from 27 C): the FIGURES vectors of a point off the regulated point become NaN in place,
    and both 27 C points of a session whose sweeps disagree there.  Returns how many points were off
    (a 27 C disagreement counts one)."""
    n = len(res["vref"])
    per = DRIFT_POINTS
    if n != n_sessions * per:
        raise EstrimError(f"drift bench reported {n} points, expected {n_sessions * per}")
    bad = off_points(res["vref"], res["node_x1_a"], res["node_x1_g"])
    count = int(bad.sum())
    n_down = bench.DRIFT_T0 - bench.DRIFT_TMIN + 1
    for k in range(n_sessions):
        i0, i1 = k * per, k * per + n_down
        v0, v1 = res["vref"][i0], res["vref"][i1]
        if not bad[i0] and not bad[i1] and not abs(v0 - v1) <= T27_TOL:
            bad[i0] = bad[i1] = True
            count += 1
    for key in FIGURES:
        if key in res:
            res[key] = [math.nan if b else x for x, b in zip(res[key], bad)]
    return count


def screen_op(res: dict, runs: int = 1) -> int:
    """Screen an op's reported vref and OTA imbalance (op_vref/op_dab, or vref/dab in the Monte Carlo)."""
    vref = res.get("op_vref", res.get("vref"))
    dab = res.get("op_dab", res.get("dab"))
    if vref is None or dab is None or len(vref) != runs or len(dab) != runs:
        return runs
    return int(off_points(vref, np.asarray(dab, float), np.zeros(len(dab))).sum())


def ratings(res: dict, hbt_conn=None, code: int = 0) -> dict:
    """Worst VCE/VBC per HBT and worst |VDS|,|VGS|,|VGD| of the MOS over every point of a drift session;
    NaN (and the device named) where a node was not measured at some point."""
    hbt_conn = hbt_conn or netlist.HBT_CONN
    n = len(res["vref"])
    out = {"hbt": {}, "mos": (0.0, "")}
    nd = lambda x, i: _node(res, x, i, code)  # noqa: E731
    for q, (c, b, e, _s) in hbt_conn.items():
        vce = _worst(nd(c, i) - nd(e, i) for i in range(n))
        vbc = _worst(nd(b, i) - nd(c, i) for i in range(n))
        vcb = _worst(nd(c, i) - nd(b, i) for i in range(n))
        out["hbt"][q] = {"vce": vce, "vbc_fwd": vbc, "vcb_rev": vcb}
    devices = [(dev, (d, g, s)) for dev, (d, g, s, _b) in netlist.CONN.items()]
    nodes = {x for _, t in devices for x in t}
    worst = (0.0, "")
    for i in range(n):
        w = soa_mod.worst(devices, {x: nd(x, i) for x in nodes})
        if w[0] != w[0]:
            worst = w
            break
        worst = max(worst, w, key=lambda x: x[0])
    out["mos"] = worst
    return out


def rating_figures(rts: list[dict]) -> tuple[dict, tuple[float, str], dict]:
    """One section's rating rows from the ratings() of its sweeps: (worst per HBT and kind over the
    sweeps, worst MOS (value, 'device VXX'), {row key: figure} for the vce, vbc_fwd and soa rows)."""
    hb = {q: {k: _worst(rt["hbt"][q][k] for rt in rts) for k in rts[0]["hbt"][q]} for q in rts[0]["hbt"]}
    worst_mos = next((rt["mos"] for rt in rts if rt["mos"][0] != rt["mos"][0]), None) or \
        max((rt["mos"] for rt in rts), key=lambda x: x[0])
    return hb, worst_mos, {"vce": _worst(h["vce"] for h in hb.values()),
                           "vbc_fwd": _worst(h["vbc_fwd"] for h in hb.values()), "soa": worst_mos[0]}


# --- TC trim (fuse6/fuse7 at the top level) -------------------------------------------------------
# Production trim: each part's VREF at -40 C and 125 C at 3.3 V with the fuses intact (code 0) gives
# its chord slope (what the box method sees, curvature aside); the slope each other code would give is
# predicted with the slope change per R1 tap, a design constant characterised on the typical section
# (all four codes, same two temperatures); the code whose predicted slope is nearest zero is blown.
TRIM_VDD = 3.3
TRIM_TEMPS = (-40.0, 125.0)
TYPICAL = bench.Sections("tt", "typ", "typ")


def chord_slope(col) -> float:
    """ppm/C between TRIM_TEMPS of a VREF column over bench.DRIFT_TEMPS (at 27 C as the reference)."""
    t = bench.DRIFT_TEMPS
    v0, v1, v27 = col[t.index(TRIM_TEMPS[0])], col[t.index(TRIM_TEMPS[1])], col[t.index(27.0)]
    return float((v1 - v0) / v27 / (TRIM_TEMPS[1] - TRIM_TEMPS[0]) * 1e6)


def tap_step(slopes_by_code: dict) -> float:
    """ppm/C of chord slope per R1 tap index: least-squares line through the typical section's codes."""
    x = np.array([netlist.TAP_OF_CODE[c] for c in slopes_by_code], float)
    y = np.array(list(slopes_by_code.values()))
    return float(np.polyfit(x, y, 1)[0])


def choose_code(s0: float, step: float) -> tuple[int | None, dict]:
    """The code whose predicted chord slope (from code 0's measured slope s0) is nearest zero; None
    when s0 or step was not measured (NaN: a sweep off the regulated point)."""
    t0 = netlist.TAP_OF_CODE[0]
    pred = {c: s0 + step * (netlist.TAP_OF_CODE[c] - t0) for c in range(netlist.TC_CODES)}
    if any(x != x for x in pred.values()):
        return None, pred
    return min(pred, key=lambda c: abs(pred[c])), pred


def pick_codes(code0_jobs: dict, char_jobs: dict) -> tuple[dict, dict, float, dict]:
    """The production TC trim from finished drift sweeps at TRIM_VDD: code0_jobs {section name: its
    code-0 sweep}, char_jobs {code: the typical section's sweep at that code}.  Returns ({section: code},
    {section: slope, code, tap, predicted}, the tap step, {code: the typical section's slope}).
    A section whose slope or the step was not measured gets code None."""
    char = {c: chord_slope(bench.drift_grid(char_jobs[c].results["vref"], 1)[:, 0]) for c in sorted(char_jobs)}
    step = tap_step(char)
    codes, trim = {}, {}
    for name, j in code0_jobs.items():
        s0 = chord_slope(bench.drift_grid(j.results["vref"], 1)[:, 0])
        code, pred = choose_code(s0, step)
        codes[name] = code
        trim[name] = {"slope0_ppm": s0, "code": code, "tap": None if code is None else netlist.TAP_OF_CODE[code],
                      "predicted": pred}
    return codes, trim, step, char


def tc_codes(mos_corners, tag: str = "", quiet: bool = False) -> dict:
    """{MOS corner: TC code} the production trim picks for the kit-paired section of each MOS corner
    (nominal part, no mismatch): the code the subsystem's links 6 and 7 are set to there."""
    secs = {m: bench.Sections(m) for m in mos_corners}
    code0 = {s.name: bench.job("drift", s, 27.0, TRIM_VDD, tag=tag) for s in secs.values()}
    char = {c: bench.job("drift", TYPICAL, 27.0, TRIM_VDD, code=c, tag=tag)
            for c in range(netlist.TC_CODES) if c or TYPICAL.name not in code0}
    run_many(list(code0.values()) + list(char.values()), label="bandgap TC trim", quiet=quiet)
    off = {j.name: screen_sweeps(j.results) for j in list(code0.values()) + list(char.values())}
    if any(off.values()):
        raise EstrimError("TC trim: sweeps off the bandgap's regulated point, no code from them: "
                          + ", ".join(f"{n} ({k} points)" for n, k in off.items() if k))
    char.setdefault(0, code0.get(TYPICAL.name))
    codes = pick_codes(code0, char)[0]
    return {m: codes[s.name] for m, s in secs.items()}


MC_DRIFT_RUNS = 20   # parts in the trimmed-drift Monte Carlo (typical, 3.3 V, seeds MC_SEED + k)


def mc_drift(jobs: dict, step: float) -> dict:
    """Per Monte Carlo part (decks of the four codes, same seeds): its code-0 chord slope, the code the
    trim picks, its untrimmed (code 0) and trimmed box drift at 3.3 V."""
    n = MC_DRIFT_RUNS
    sweeps, off = {}, {}
    for c, j in jobs.items():
        off[c] = screen_sweeps(j.results, n)   # NaN at every point off the regulated point
        v = np.array(j.results["vref"], float)
        sweeps[c] = [bench.drift_grid(v[k * DRIFT_POINTS:(k + 1) * DRIFT_POINTS], 1)[:, 0] for k in range(n)]
    box = lambda col: float((col.max() - col.min()) / col.mean() / 165.0 * 1e6)  # noqa: E731
    parts = []
    for k in range(n):
        s0 = chord_slope(sweeps[0][k])
        code = choose_code(s0, step)[0]
        parts.append({"slope0_ppm": s0, "code": code, "untrimmed_ppm": box(sweeps[0][k]),
                      "trimmed_ppm": math.nan if code is None else box(sweeps[code][k])})
    return {"runs": n, "seed": MC_SEED, "parts": parts, "off_branch": off}


def _settle(path, col, final, band, t_from):
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 2 * col + 1]
    out = np.where(np.abs(v - final) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(t) - 1:
        return float("inf")
    return max(0.0, float(t[out[-1] + 1] - t_from))


def measure(corners, p=None, mc_runs=50, tag="", quiet=False, cross=None, ratings_only=False, sections=None):
    """ratings_only: the drift sweeps alone (they carry the drift and VCE/VBC/MOS rating rows); the
    table then lists the other rows as not measured.  sections: the drift sections instead of the
    corners' (planted-fault tests)."""
    p = p or netlist.params()
    cross = len(corners) > len(pdk.SHORT_CORNERS) if cross is None else cross
    secs = list(sections) if sections else drift_sections(corners, cross)
    kw = dict(p=p, tag=tag)
    ns = len(SUPPLIES)
    t0 = time.time()
    # 1. untrimmed (fuses intact, code 0): one deck per section and supply (its nodesets follow vdd),
    # each a `dc temp` sweep; and the typical section's other codes at the trim supply (the tap step)
    raw_jobs = [bench.job("drift", s, 27.0, v, **kw) for s in secs for v in SUPPLIES]
    typ_i = next((i for i, s in enumerate(secs) if s.name == TYPICAL.name), None)
    char_jobs = {c: bench.job("drift", TYPICAL, 27.0, TRIM_VDD, code=c, **kw)
                 for c in range(netlist.TC_CODES) if c or typ_i is None}
    run_many(raw_jobs + list(char_jobs.values()), label="bandgap", quiet=quiet)
    # every sweep screened once, as it finishes: points off the regulated point become NaN
    off = {}

    def screened(jobs):
        for j in jobs:
            if j.name not in off:
                off[j.name] = screen_sweeps(j.results)
        return jobs
    screened(raw_jobs + list(char_jobs.values()))
    vi = SUPPLIES.index(TRIM_VDD)
    if typ_i is not None:
        char_jobs[0] = raw_jobs[typ_i * ns + vi]
    codes, trim, step, char = pick_codes({s.name: raw_jobs[si * ns + vi] for si, s in enumerate(secs)}, char_jobs)
    # 2. trimmed: the same decks at each section's code (code 0 reuses step 1), and the other benches
    # at their kit-paired section's code
    # a section whose code could not be picked (its code-0 sweep or the step not measured) keeps code 0
    # for the other benches; its trimmed drift is not measured (NaN below)
    codes_run = {n: 0 if c is None else c for n, c in codes.items()}
    drift_jobs = [raw_jobs[si * ns + k] if codes_run[s.name] == 0 else
                  bench.job("drift", s, 27.0, v, code=codes_run[s.name], **kw)
                  for si, s in enumerate(secs) for k, v in enumerate(SUPPLIES)]
    new_drift = [j for j in drift_jobs if j not in raw_jobs]

    def code_of(c):
        return codes_run.get(bench.Sections(c.mos).name, 0)
    su_jobs = [bench.job("startup", bench.Sections(c.mos), c.temp, c.vdd, t_slow=T_SLOW, t_fast=T_FAST,
                         t_stop=T_STOP, code=code_of(c), **kw) for c in corners] if not ratings_only else []
    run_many(new_drift + su_jobs, label="bandgap", quiet=quiet)
    screened(new_drift)

    # The small-signal and Monte Carlo decks start their operating point from the drift sweep's
    # solution at their own section, temperature and supply: from generic nodesets the op went to
    # NaN at some 125 C corners (72 HBTs), whatever gmin or stepping options were tried.
    def start(sec, temp, vdd):
        name = sec.name
        j = drift_jobs[[x.name for x in secs].index(name) * len(SUPPLIES) + SUPPLIES.index(vdd)]
        ti = bench.DRIFT_TEMPS.index(float(temp))
        ns_ = {n: float(bench.drift_grid(j.results["node_" + n.replace(".", "_") if n != "vref" else "vref"], 1)[ti, 0])
               for n in bench.NODES if n not in ("vdd", "ibias")}
        # a sweep point off the regulated point (NaN) gives no nodesets: the generic ones then
        return None if any(v != v for v in ns_.values()) else ns_

    def sj(b, c, **x):
        sec = bench.Sections(c.mos)
        return bench.job(b, sec, c.temp, c.vdd, ns=start(sec, c.temp, c.vdd), code=code_of(c), **x, **kw)
    psrr_jobs = [sj("psrr", c) for c in corners] if not ratings_only else []
    loop_jobs = [sj("loop", c) for c in corners] if not ratings_only else []
    typ = pdk.parse_corner("tt_27C_3v3")
    mc_jobs = [sj("mc", typ, mismatch=True, seed=MC_SEED, n_runs=mc_runs)] if mc_runs and not ratings_only else []
    mcd_jobs = {c: bench.job("mc_drift", TYPICAL, 27.0, TRIM_VDD, code=c, mismatch=True, seed=MC_SEED,
                             n_runs=MC_DRIFT_RUNS, **kw) for c in range(netlist.TC_CODES)} \
        if mc_runs and not ratings_only else {}
    run_many(psrr_jobs + loop_jobs + mc_jobs + list(mcd_jobs.values()), label="bandgap", quiet=quiet)
    wall = time.time() - t0

    m = defaultdict(dict)
    detail = {"drift": {}, "hbt": {}, "mos_soa": {}, "trim": trim, "tap_step_ppm": step, "typical_slopes": char}
    for si, s in enumerate(secs):
        raw = np.hstack([bench.drift_grid(j.results["vref"], 1) for j in raw_jobs[si * ns:(si + 1) * ns]])
        for k, v in enumerate(SUPPLIES):
            col = raw[:, k]
            m["drift_untrimmed"][f"{s.name} {v:g}V"] = float((col.max() - col.min()) / col.mean() / 165.0 * 1e6)
        js = drift_jobs[si * ns:(si + 1) * ns]
        vref = np.hstack([bench.drift_grid(j.results["vref"], 1) for j in js])
        # i(vbl): the current the generator drives into the stand-in diode (into vbl's + terminal)
        iout = np.hstack([bench.drift_grid(j.results["iout"], 1) for j in js])
        idd = -np.hstack([bench.drift_grid(j.results["idd"], 1) for j in js])
        for k, v in enumerate(SUPPLIES):
            name = f"{s.name} {v:g}V"
            col = vref[:, k]
            m["drift"][name] = float((col.max() - col.min()) / col.mean() / 165.0 * 1e6) \
                if codes[s.name] is not None else math.nan
            m["ibias_min"][name] = float(iout[:, k].min() * 1e6)
            m["ibias_max"][name] = float(iout[:, k].max() * 1e6)
            ic = iout[:, k]
            m["ibias_tc"][name] = float((ic.max() - ic.min()) / ic.mean() / 165.0 * 1e6)
            # the generator's own current: what the supply gives minus what it delivers to the op-amp
            m["current"][name] = float((idd[:, k] - iout[:, k]).max() * 1e6)
            m["vref_abs"][name] = float(np.abs(col - 1.0).max() / 1.0 * 100)
            detail["drift"][name] = {"vref_min": float(col.min()), "vref_max": float(col.max()),
                                     "t_min": bench.DRIFT_TEMPS[int(col.argmin())] if col.min() == col.min() else None,
                                     "t_max": bench.DRIFT_TEMPS[int(col.argmax())] if col.max() == col.max() else None,
                                     "code": codes[s.name],
                                     "untrimmed_ppm": m["drift_untrimmed"][name]}
        m["line_reg"][s.name] = float(np.abs(vref[:, 2] - vref[:, 0]).max() / 0.9 * 1e3)  # worst temperature
        m["off_branch"][f"{s.name} drift sweeps"] = float(sum(off[n] for n in dict.fromkeys(
            j.name for j in raw_jobs[si * ns:(si + 1) * ns] + js)))
        # ratings over the trimmed and the untrimmed sweeps
        rts = [ratings(j.results, code=codes_run[s.name]) for j in js] + \
              [ratings(j.results, code=0) for j in raw_jobs[si * ns:(si + 1) * ns]]
        hb, worst_mos, figs = rating_figures(rts)
        for k, v in figs.items():
            m[k][s.name] = v
        detail["hbt"][s.name] = hb
        detail["mos_soa"][s.name] = worst_mos[1]
    step_only = [j.name for j in char_jobs.values() if j.name not in {x.name for x in raw_jobs}]
    if step_only:
        m["off_branch"][f"{TYPICAL.name} {TRIM_VDD:g}V tap-step sweeps"] = float(sum(off[n] for n in step_only))
    for c, j in zip(corners, psrr_jobs):
        k = screen_op(j.results)
        m["off_branch"][f"{c.name} psrr op"] = float(k)
        m["psrr"][c.name] = math.nan if k else j.results["psrr"][0]
    for c, j in zip(corners, loop_jobs):
        k = screen_op(j.results)
        m["off_branch"][f"{c.name} loop op"] = float(k)
        m["loop_pm"][c.name] = math.nan if k else j.results["pm"][0]
    for c, j in zip(corners, su_jobs):
        path = j.run_dir / "startup.txt"
        d = np.atleast_2d(np.loadtxt(path))
        if d[-1, 0] < 0.999 * T_STOP:  # the transient aborted: not measured, so the row fails
            for case in ("slow", "fast", "zero-state"):
                m["startup"][f"{c.name} {case}"] = float("nan")
            continue
        for col, case, t_from in ((0, "slow", T_SLOW), (1, "fast", T_FAST), (2, "zero-state", 0.0)):
            final = float(d[-1, 2 * col + 1])
            # a start into a wrong state (diodes off: vref ~ 0.25 V) settles too, but not near 1 V
            t = _settle(path, col, final, 0.01 * final, t_from) if abs(final - 1.0) < 0.05 else float("inf")
            m["startup"][f"{c.name} {case}"] = t * 1e6
    mc_stats = {}
    if mc_jobs:
        r = mc_jobs[0].results
        v = np.array(r["vref"])
        # a run off the regulated point (OTA inputs apart by more than 5 sigma of the OTA offset, or
        # vref outside the window: a false Newton point): no figure from the whole Monte Carlo
        bad = screen_op(r, mc_runs)
        m["off_branch"][f"{typ.name} MC{mc_runs}"] = float(bad)
        if bad:
            v = v * np.nan
        st = mc.stats(v * 1e3)
        sti = mc.stats(np.array(r["iout"]) * 1e6 * (np.nan if bad else 1.0))
        mc_stats = {"vref_mV": st, "ibias_uA": sti, "runs_off_the_regulated_point": bad}
        m["mc_vref"][f"{typ.name} MC{mc_runs}"] = 3 * st["sigma"] / st["mean"] * 100
        m["mc_ibias"][f"{typ.name} MC{mc_runs}"] = 3 * sti["sigma"] / sti["mean"] * 100
    if mcd_jobs:
        md = mc_drift(mcd_jobs, step)
        mc_stats["trimmed_drift"] = md
        m["mc_drift"][f"{TYPICAL.name} 3.3V MC{md['runs']}"] = _worst(pp["trimmed_ppm"] for pp in md["parts"])
        m["off_branch"][f"{TYPICAL.name} 3.3V MC{md['runs']} drift sweeps"] = float(sum(md["off_branch"].values()))
    extras = {"wall_s": wall, "mc_seed": MC_SEED, "mc_runs": mc_runs, "mc": mc_stats, "detail": detail,
              "drift_sections": [s.name for s in secs], "n_corners": len(corners)}
    return dict(m), extras


def print_ratings(extras):
    print("\nHBT ratings (npn13G2 VCE <= 1.6 V), worst over every drift point:")
    per = defaultdict(lambda: {"vce": -9, "vbc_fwd": -9, "vcb_rev": -9})
    for sec, d in extras["detail"]["hbt"].items():
        for q, v in d.items():
            for k in v:
                per[q][k] = max(per[q][k], v[k])
    for q, v in per.items():
        print(f"  {q}: VCE {v['vce']:.3f} V, VBC (forward) {v['vbc_fwd']:.3f} V, VCB (reverse) {v['vcb_rev']:.3f} V")


def run(corners, mc_runs, p=None, tag="", out_name="spec.json", quiet=False, cross=None,
        opamp=True, ratings_only=False, sections=None):
    """The bandgap table; with opamp=True also the op-amp's table on this generator's bias (in extras)."""
    # The op-amp's table on this bias runs beside the bandgap's own benches: its offset Monte Carlo
    # at 125 C (one deck, ~65 s) is the long pole.  Only the op-amp prints to stdout meanwhile.
    with ThreadPoolExecutor(max_workers=1) as ex:
        fut = ex.submit(opamp_on_bias, corners, p, quiet=quiet) if opamp else None
        measured, extras = measure(corners, p, mc_runs, tag=tag, quiet=quiet, cross=cross,
                                   ratings_only=ratings_only, sections=sections)
        res_o = fut.result() if fut else None
    if res_o:
        ok_o, rows_o, ex_o = res_o
        extras["opamp_on_bias"] = {"ok": ok_o, "rows": rows_o, "wall_s": ex_o["wall_s"],
                                   "generator_off_branch": ex_o["generator_off_branch"]}
        measured["opamp_table"] = {"opamp short table on real bias": 1.0 if ok_o else 0.0}
        measured.setdefault("off_branch", {})["opamp benches on this bias: generator op"] = \
            float(len(ex_o["generator_off_branch"]))
    ok, rows = spec.check("bandgap", measured, extras, out_name=out_name,
                          partial="drift sweeps and ratings only" if ratings_only else None,
                          title=f"bandgap specification: {len(corners)} corners, drift on "
                                f"{len(extras['drift_sections'])} MOS x HBT x RES sections x 3 supplies, "
                                f"MC {mc_runs} runs (seed {MC_SEED})")
    print_ratings(extras)
    d = extras["detail"]
    print(f"TC trim: slope step {d['tap_step_ppm']:+.2f} ppm/C per R1 tap (typical, chord "
          f"{TRIM_TEMPS[0]:g}..{TRIM_TEMPS[1]:g} C at {TRIM_VDD:g} V; by code "
          + ", ".join(f"{c}: {v:+.1f}" for c, v in d["typical_slopes"].items()) + ")")
    for sec, t in d["trim"].items():
        if t["code"] is None:
            print(f"  {sec}: code-0 slope {t['slope0_ppm']:+.1f} ppm/C -> no code (a sweep off the regulated point)")
            continue
        print(f"  {sec}: code-0 slope {t['slope0_ppm']:+.1f} ppm/C -> code {t['code']} (tap {t['tap']}, "
              f"predicted {t['predicted'][t['code']]:+.1f})")
    if extras["mc"].get("trimmed_drift"):
        md = extras["mc"]["trimmed_drift"]
        tr = np.array([pp["trimmed_ppm"] for pp in md["parts"]])
        un = np.array([pp["untrimmed_ppm"] for pp in md["parts"]])
        print(f"trimmed drift MC ({md['runs']} parts, typical, 3.3 V): untrimmed mean {un.mean():.1f} max "
              f"{un.max():.1f}, trimmed mean {tr.mean():.1f} max {tr.max():.1f} ppm/C; codes "
              + str(np.bincount([pp["code"] for pp in md["parts"] if pp["code"] is not None],
                                minlength=netlist.TC_CODES).tolist()))
    if extras["mc"].get("vref_mV"):
        s = extras["mc"]["vref_mV"]
        print(f"vref MC: mean {s['mean']:.2f} mV, sigma {s['sigma']:.2f} mV; ibias sigma "
              f"{extras['mc']['ibias_uA']['sigma']:.3f} uA")
    print(f"wall time {extras['wall_s']:.1f} s")
    return ok, rows, extras


def _op_solution(deck: str, run_dir, name: str) -> dict:
    """One op of deck (its text up to .control): {node: voltage} of every node ngspice prints."""
    head = deck.split("\n.control", 1)[0]
    pre = Job(name + " (op for nodesets)", head + "\n.control\nop\nprint all\necho \"@@ done 1\"\n.endc\n.end\n", run_dir)
    run_job(pre)
    vals = {}
    for line in (pre.run_dir / "ngspice.log").read_text().splitlines():
        k, eq, v = line.partition(" = ")
        k = k.strip()
        if not eq or "#" in k or "(" in k or k.startswith("@"):  # device-internal nodes: not nodeset-able
            continue
        try:
            vals[k] = float(v)
        except ValueError:
            continue
    return vals


def _nodesets(vals: dict, skip=()) -> str:
    """.nodeset lines for every node of an op solution but those in skip."""
    items = [(k, v) for k, v in vals.items() if k not in skip]
    return "\n".join(".nodeset " + " ".join(f"v({k})={v:.6g}" for k, v in items[i:i + 8]) for i in range(0, len(items), 8))


def _op_nodesets(deck: str, run_dir, name: str, skip=()) -> str:
    """One op of deck (its text up to .control) and every node of it as .nodeset lines."""
    return _nodesets(_op_solution(deck, run_dir, name), skip)


def bias_job(p=None, off: list | None = None):
    """A job factory with the op-amp bench.job's signature whose decks take the op-amp's bias from
    estrim_bandgap instead of the ideal source: the generator's output drives the op-amp's ibias pin
    (the start-up bench's ramped source becomes a generator on the ramped supply).
    off: a list the factory appends (bench, corner, vref_bg, a - g) to for every deck whose operating
    point has the generator off its regulated point (screen_op's test)."""
    from ..opamp import bench as obench
    bg = netlist.include_text(p, wrappers=False)
    # No simulator aid: the generator's nodes get nodesets (below), nothing that loads them
    cards = bg

    def job(b, corner, pp=None, tag="", **extra):
        tag = f"bandgap_bias/{tag}" if tag else "bandgap_bias"
        if b == "startup":
            # the start-up bench's op-amp takes ib_r; its header's ib then feeds nothing, and a
            # generator on a floating output only makes the operating point harder to find.  The
            # ramped generator starts from zero supply, an easy operating point: no nodesets.
            return obench.job(b, corner, pp, tag=tag, bias="* (ideal bias source dropped: nothing uses it)",
                              bias_ramped="xbgr vdd_r vss vref_bgr ib_r vss vss estrim_bandgap", bias_cards=cards,
                              **extra)
        ideal = obench.job(b, corner, pp, tag=tag, **extra)
        # the generator gets its nodesets (the op-amp's offset Monte Carlo ran for minutes without
        # them), and the op-amp's own nodes the solution of the same bench on the ideal source (one
        # op of the ideal deck): with the generator every op went through failed gmin and source
        # stepping, and at ff_m40C_3v6 the rejection bench once landed on a false point with the output
        # at 17 mV (differential gain 35 dB at 1 kHz instead of 86 dB, PSRR- 35 dB), after a change in
        # the generator's start-up (injector into ng, off once running).
        ns = "\n".join([bench.nodeset(corner.temp, "xbg", "vref_bg"), f".nodeset v(ibias)={bench.VLOAD}",
                        _op_nodesets(ideal.deck, ideal.run_dir.parent / (ideal.run_dir.name + "_ideal_op"),
                                     ideal.name, skip=("ibias",))])
        real = dict(bias="xbg vdd vss vref_bg ibias vss vss estrim_bandgap", **extra)
        j = obench.job(b, corner, pp, tag=tag, bias_cards=cards + "\n" + ns, **real)
        # One op of this deck (the operating point its first analysis starts from, same nodesets):
        # the generator must be on its regulated point there
        sol = _op_solution(j.deck, j.run_dir.parent / (j.run_dir.name + "_op"), j.name)
        vref, dab = sol.get("vref_bg", math.nan), sol.get("xbg.a", math.nan) - sol.get("xbg.g", math.nan)
        if screen_op({"op_vref": [vref], "op_dab": [dab]}) and off is not None:
            off.append((b, corner.name, vref, dab))
        if b == "offset_mc":
            # The offset Monte Carlo resets the circuit before each run; from junction guesses every
            # op then went through gmin stepping (1.8 s a run with the generator's 72 HBTs).  Every
            # node of the nominal deck's op as a nodeset: 4 s for 50 runs, offsets within 50 uV.
            j = obench.job(b, corner, pp, tag=tag, bias_cards=cards + "\n" + ns + "\n" + _nodesets(sol), **real)
        return j

    return job


def opamp_on_bias(corners, p=None, mc_runs=50, quiet=False):
    """The op-amp's table on this generator's bias: (ok, rows, extras) of the op-amp check, extras
    with 'generator_off_branch', the decks whose operating point had the generator off its point."""
    from ..opamp import check as ocheck
    off = []
    ok, rows, extras = ocheck.run(corners, mc_runs, tag="real_bias", out_name="spec_bandgap_bias.json", quiet=quiet,
                                  job=bias_job(p, off))
    extras["generator_off_branch"] = off
    return ok, rows, extras


def cli(args, corners) -> bool:
    """`estrim spec bandgap`: --short holds the kit-paired sections at the three short corners;
    the full run crosses every MOS x HBT x RES section at 2.7/3.3/3.6 V and runs every corner."""
    if args.postlayout:
        raise EstrimError("no post-layout run for the bandgap yet: its extraction bench is not written")
    mc_runs = args.mc if args.mc is not None else (50 if args.short else 200)
    if corners is None:
        corners = pdk.short_grid() if args.short else pdk.full_grid()
    return run(corners, mc_runs, cross=not args.short)[0]
