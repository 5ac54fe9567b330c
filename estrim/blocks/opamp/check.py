"""`estrim spec opamp`: every bench over the corners plus the offset Monte Carlo, held against specs/opamp.toml."""
from __future__ import annotations

import math
import time
import warnings
from collections import defaultdict

import numpy as np

from ... import EstrimError, pdk
from ...spice import montecarlo as mc
from ...spice import soa as soa_mod
from ...spice.run import run_many
from .. import spec
from . import bench, netlist

MC_SEED = 20261216
KIT_RATING = 3.3
# The start-up row: the output must stay within this band (V) of the buffer's operating point
STARTUP_BAND = 10e-3
# The rows each bench gives (a bench that ran no analysis to its end gives none of them)
ROWS = {"closedloop": ("current", "soa"), "rejection": ("cmrr", "psrr_p", "psrr_n"),
        "loopgain": ("dc_gain", "ugb", "phase_margin"), "noise": ("noise",),
        "slew": ("slew_rise", "slew_fall", "settling"), "startup": ("startup",)}


class NotMeasured(EstrimError):
    """A figure a bench's output cannot give (a waveform or sweep that stops short of its window, a
    value the bench did not report): the op-amp's check prints why and its row fails as not
    measured; a caller that needs the figure gets it as an error."""


def _table(path, what: str) -> np.ndarray:
    """A wrdata file as rows of numbers (at least two rows of two columns, every value finite)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")       # numpy warns on an empty file; it is refused below
            d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise NotMeasured(f"{what} {path} cannot be read ({e})") from None
    if d.shape[0] < 2 or d.shape[1] < 2 or not np.isfinite(d).all():
        raise NotMeasured(f"{what} {path} holds {d.shape[0]} rows of {d.shape[1] if d.ndim == 2 else 0} "
                          f"columns{'' if np.isfinite(d).all() else ', not all numbers'}")
    return d


def _noise_at(path, f=1e5):
    """Input noise density at f, interpolated on the sweep; NotMeasured if the sweep does not span f."""
    d = _table(path, "noise sweep")
    if not d[0, 0] <= f <= d[-1, 0]:
        raise NotMeasured(f"the noise sweep spans {d[0, 0]:g} to {d[-1, 0]:g} Hz, not {f:g} Hz ({path})")
    return float(np.interp(np.log(f), np.log(d[:, 0]), d[:, 1]))


def _flicker_corner(path):
    """Frequency where the input noise density is sqrt(2) above its white floor (the 1/f corner)."""
    d = _table(path, "noise sweep")
    floor = float(np.min(d[:, 1][d[:, 0] < 1e6]))
    above = np.where(d[:, 1] > np.sqrt(2) * floor)[0]
    return float(d[above[-1], 0]) if len(above) else float(d[0, 0])


def _last_outside(path, target, band, t_from, t_to):
    """Last time within [t_from, t_to] the waveform is more than band away from target, minus t_from.

    target None means the waveform's own value at t_to (settling to the final value, offset included).
    NotMeasured if the waveform does not cover the window or the target is not a number."""
    d = _table(path, "waveform")
    t, v = d[:, 0], d[:, 1]
    if t[0] > t_from or t[-1] < t_to * (1 - 1e-9):
        raise NotMeasured(f"the waveform runs {t[0]:g} to {t[-1]:g} s, short of the window {t_from:g} to "
                          f"{t_to:g} s ({path})")
    sel = (t >= t_from) & (t <= t_to)
    if target is None:
        target = float(np.interp(t_to, t, v))
    elif not math.isfinite(target):
        raise NotMeasured(f"no level to settle to ({path})")
    out = np.where(np.abs(v[sel] - target) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == sel.sum() - 1:
        return float("inf")  # never settled inside the window
    return float(t[sel][out[-1]] - t_from)


def startup_time(path, v_op: float) -> float:
    """Seconds until the start-up bench's output stays within STARTUP_BAND of the buffer's operating
    point v_op (the noise bench's op: the same buffer at vcm, load, supply and bias)."""
    return _last_outside(path, v_op, STARTUP_BAND, 0, 40e-6)


def _value(r: dict, key: str, b: str) -> float:
    v = r.get(key, [math.nan])[0]
    if not math.isfinite(v):
        raise NotMeasured(f"the {b} bench reported no value for {key} (a meas that found nothing; see its ngspice.log)")
    return v


def read_corner(c, jobs: dict) -> tuple[dict, dict, list[str]]:
    """The figures of one corner's bench jobs ({bench: Job}): ({row key: value}, {detail: value},
    [a line per figure not measured: corner, rows and why]).  A figure not measured is NaN."""
    figs, detail, notes = {}, {}, []

    def missing(keys, why):
        for k in keys:
            figs[k] = math.nan
        notes.append(f"opamp {c.name}: {', '.join(keys)} not measured: {why}")

    def figure(key, fn):
        try:
            figs[key] = fn()
        except NotMeasured as e:
            missing([key], str(e))

    for b in bench.BENCHES:
        j = jobs.get(b)
        if j is None:
            missing(ROWS[b], f"no {b} bench ran")
            continue
        if j.stops:
            missing(ROWS[b], f"ngspice aborted an analysis of the {b} bench ({'; '.join(j.stops)}; {j.run_dir})")
            continue
        r = j.results
        if b == "closedloop":
            # includes the bias current, drawn from the same supply
            figure("current", lambda: -_value(r, "idd", b) * 1e6)

            def worst():
                nodes = {n: _value(r, "node_" + n.replace(".", "_"), b) for n in bench.NODES}
                w, who = soa(nodes)
                detail["soa_device"] = who
                return w
            figure("soa", worst)
            # details, not rows: NaN where the bench reported nothing
            got = {k: r.get(k, [math.nan])[0] for k in ("vout", "swing_lo", "swing_hi", "cl_bw", "cl_overshoot_pct")}
            detail.update(vout=got["vout"], swing_lo=got["swing_lo"], swing_hi=got["swing_hi"],
                          cl_bw_mhz=got["cl_bw"] / 1e6, cl_overshoot_pct=got["cl_overshoot_pct"])
        elif b == "rejection":
            for k in ("cmrr", "psrr_p", "psrr_n"):
                figure(k, lambda k=k: _value(r, k, b))
        elif b == "loopgain":
            figure("dc_gain", lambda: _value(r, "dc_gain", b))
            figure("ugb", lambda: _value(r, "ugb", b) / 1e6)
            figure("phase_margin", lambda: _value(r, "phase_margin", b))
        elif b == "noise":
            figure("noise", lambda: _noise_at(j.run_dir / "noise.txt") * 1e9)
            try:
                detail["flicker_corner_hz"] = _flicker_corner(j.run_dir / "noise.txt")
            except NotMeasured:
                detail["flicker_corner_hz"] = math.nan
        elif b == "slew":
            # the output must have reached both levels of the step (the bench's reach_hi/reach_lo
            # meas), else its 20-80 % times and its settling are of a step it did not make
            unreached = [lvl for k, lvl in (("reach_hi", "high"), ("reach_lo", "low"))
                         if not math.isfinite(r.get(k, [math.nan])[0])]
            if unreached:
                missing(ROWS[b], f"the output never came within {bench.SLEW_REACH * 1e3:g} mV of the step's "
                                 f"{' and '.join(unreached)} level (vcm +- 0.5 V): it clips or is too slow")
                continue
            figure("slew_rise", lambda: _value(r, "slew_rise", b))
            figure("slew_fall", lambda: _value(r, "slew_fall", b))
            figure("settling", lambda: _last_outside(j.run_dir / "slew.txt", None, 1e-3, 0.2e-6, 1.95e-6) * 1e9)
        elif b == "startup":
            def startup():
                nz = jobs.get("noise")
                v_op = nz.results.get("vout_op", [math.nan])[0] if nz is not None and not nz.stops else math.nan
                if not math.isfinite(v_op):
                    raise NotMeasured("no operating point to start up to (the noise bench's op reported no vout_op)")
                detail["vout_op"] = v_op
                return startup_time(j.run_dir / "startup.txt", v_op) * 1e6
            figure("startup", startup)
    return figs, detail, notes


def offset_samples(j, asked: int) -> np.ndarray:
    """The offsets (V) of one Monte Carlo job, exactly `asked` of them, each a number; else NotMeasured
    naming the job, what it got and what was asked."""
    if getattr(j, "stops", None):
        raise NotMeasured(f"{j.name}: ngspice aborted an analysis ({'; '.join(j.stops)})")
    try:
        return mc.checked(j.results.get("offset", []), asked, j.name)
    except EstrimError as e:
        raise NotMeasured(str(e)) from None


def soa(nodes: dict) -> tuple[float, str]:
    """Worst |VDS|,|VGS|,|VGD| over the devices at the operating point, and which."""
    v = {k: nodes[k] for k in nodes}
    v["inp"] = v["cm"]
    # pins keep their names in the bench, internal nodes are x1.<node>
    devs = [(dev, tuple(x if x in v else f"x1.{x}" for x in (d, g, s))) for dev, (d, g, s, _b) in netlist.CONN.items()]
    return soa_mod.worst(devs, v)


def measure(corners, p=None, mc_runs=50, mc_corners=None, tag="", quiet=False, kit_crosscheck=False,
            opamp_text=None, job=None):
    """Run everything; return ({row key: {corner: value}}, extras).

    opamp_text replaces the schematic op-amp (the extracted netlist); its offset Monte Carlo then
    draws from the kit's mismatch libraries, since the wrappers are not in an extracted netlist.
    job: the bench-job factory, bench.job's signature (another block's bias in the benches)."""
    p = p or netlist.params()
    job = job or bench.job
    mc_corners = mc_corners if mc_corners is not None else [c for c in corners if c.name in pdk.SHORT_CORNERS] or corners[:1]
    jobs = [job(b, c, p, tag=tag, opamp_text=opamp_text) for c in corners for b in bench.BENCHES]
    kit = opamp_text is not None
    samples = [] if kit else mc.wrapper_samples(netlist.instances(p), mc_runs, MC_SEED)
    mc_jobs = [job("offset_mc", c, p, tag=tag, kit_mc=kit, mismatch=kit, seed=MC_SEED, n_runs=mc_runs,
                         samples=samples, opamp_text=opamp_text) for c in mc_corners] if mc_runs else []
    kit_jobs = []
    if kit_crosscheck:
        c = pdk.parse_corner("tt_27C_3v3")
        kit_jobs = [job("offset_mc", c, p, tag=tag + "kit", kit_mc=True, mismatch=True, seed=MC_SEED,
                              n_runs=mc_runs, samples=[])]
    t0 = time.time()
    run_many(jobs + mc_jobs + kit_jobs, label="opamp", quiet=quiet)
    wall = time.time() - t0

    m = defaultdict(dict)
    detail = defaultdict(dict)
    notes = []
    by_corner = defaultdict(dict)
    for j in jobs:
        by_corner[j.name.split()[1]][j.name.split()[2]] = j
    for c in corners:
        figs, detail[c.name], why = read_corner(c, by_corner[c.name])
        for k, v in figs.items():
            m[k][c.name] = v
        notes += why
    mc_stats = {}
    for j in mc_jobs:
        cname = j.name.split()[1]
        try:
            v = offset_samples(j, mc_runs)
        except NotMeasured as e:
            # no stats for this corner (offset_mc_mV holds measured corners only); the row fails
            m["offset_3sigma"][f"{cname} MC{mc_runs}"] = math.nan
            notes.append(f"opamp {cname}: offset_3sigma not measured: {e}")
            continue
        st = mc.stats(v * 1e3)
        st["values"] = [float(x) * 1e3 for x in v]
        mc_stats[cname] = st
        m["offset_3sigma"][f"{cname} MC{mc_runs}"] = st["abs_mean_plus_3sigma"]
    for line in notes:
        print(line)
    extras = {"wall_s": wall, "mc_seed": MC_SEED, "mc_runs": mc_runs, "offset_mc_mV": mc_stats,
              "per_corner": dict(detail), "n_corners": len(corners), "not_measured_why": notes}
    if kit_jobs:
        w = mc_stats.get("tt_27C_3v3")
        try:
            st = mc.stats(offset_samples(kit_jobs[0], mc_runs) * 1e3)
            if not w or "sigma" not in w:
                raise NotMeasured("the wrapper Monte Carlo at tt_27C_3v3 gave no sigma")
            extras["kit_mc_crosscheck"] = {"kit": st, "wrapper": w, "ratio": w["sigma"] / st["sigma"]}
        except NotMeasured as e:
            extras["kit_mc_crosscheck_not_measured"] = str(e)
    return dict(m), extras


def run(corners, mc_runs, p=None, tag="", kit_crosscheck=False, out_name="spec.json", quiet=False, job=None):
    measured, extras = measure(corners, p, mc_runs, tag=tag, kit_crosscheck=kit_crosscheck and mc_runs > 0,
                               quiet=quiet, job=job)
    # the area row: the bounding box of the layout the same parameters generate (what the post-layout
    # run extracts), built in a second
    from .layout import build_layout
    from ... import BUILD
    out = None if p is None else BUILD / "opamp" / f"area_{tag or 'params'}" / "estrim_opamp.gds"
    measured["area"] = {"layout": build_layout(p, out=out)["area_um2"] * 1e-6}
    ok, rows = spec.check("opamp", measured, extras, out_name=out_name,
                          title=f"opamp specification: {len(corners)} corners, offset MC {mc_runs} runs (seed {MC_SEED})")
    if "kit_mc_crosscheck_not_measured" in extras:
        print(f"offset sigma cross-check at tt_27C_3v3 not measured: {extras['kit_mc_crosscheck_not_measured']}")
    if "kit_mc_crosscheck" in extras:
        x = extras["kit_mc_crosscheck"]
        print(f"offset sigma at tt_27C_3v3: wrappers {x['wrapper']['sigma']:.3f} mV, kit mismatch library "
              f"{x['kit']['sigma']:.3f} mV, ratio {x['ratio']:.3f}")
    print(f"wall time {extras['wall_s']:.1f} s")
    return ok, rows, extras


def _offset_jobs(corners, mc_runs, p, tag, kit):
    samples = [] if kit else mc.wrapper_samples(netlist.instances(p), mc_runs, MC_SEED)
    return [bench.job("offset_mc", c, p, tag=tag, kit_mc=kit, mismatch=kit, seed=MC_SEED, n_runs=mc_runs,
                      samples=samples) for c in corners]


def _offset_result(jobs, mc_runs: int | None = None) -> dict:
    """The offset row judged on each job's samples; a job with other than mc_runs samples, or one
    without a value, is not measured at its corner (its stats name why).  mc_runs None: the samples
    each job holds are the number asked (for results handed in directly, not run here)."""
    stats = {}
    for j in jobs:
        try:
            asked = mc_runs if mc_runs is not None else len(j.results.get("offset", []))
            stats[j.name.split()[1]] = mc.stats(offset_samples(j, asked) * 1e3)
        except NotMeasured as e:
            stats[j.name.split()[1]] = {"abs_mean_plus_3sigma": math.nan, "not_measured": str(e)}
            print(f"opamp {j.name.split()[1]}: offset_3sigma not measured: {e}")
    row = next(r for r in spec.load("opamp")["rows"] if r["key"] == "offset_3sigma")
    judged = spec.judge(row, {c: s["abs_mean_plus_3sigma"] for c, s in stats.items()})
    return {"row": judged, "stats": stats}


def offset_check(corners, mc_runs, p=None, tag="offset", kit=False) -> dict:
    """Only the offset Monte Carlo, judged against the offset row: {'row': judged row, 'stats': {corner: stats}}."""
    jobs = _offset_jobs(corners, mc_runs, p or netlist.params(), tag, kit)
    run_many(jobs, label="opamp offset", quiet=True)
    return _offset_result(jobs, mc_runs)


def offset_crosscheck(corner, mc_runs, p=None, tag="xcheck") -> tuple[dict, dict]:
    """Wrapper and kit-library Monte Carlo of the offset side by side (two parallel ngspice sessions)."""
    p = p or netlist.params()
    wj = _offset_jobs([corner], mc_runs, p, tag + "_wrap", False)
    kj = _offset_jobs([corner], mc_runs, p, tag + "_kit", True)
    run_many(wj + kj, label="opamp offset cross-check", quiet=True)
    return _offset_result(wj, mc_runs), _offset_result(kj, mc_runs)


def cli(args, corners) -> bool:
    """`estrim spec opamp`: --short is typical plus the two extreme corners, --postlayout the extracted netlist."""
    from ... import pdk
    if corners is None:
        corners = pdk.short_grid() if args.short else pdk.full_grid()
    mc_runs = args.mc if args.mc is not None else (50 if args.short else 200)
    if args.postlayout:
        from . import postlayout
        return postlayout.run(corners, mc_runs)[0]
    return run(corners, mc_runs, kit_crosscheck=not args.short)[0]
