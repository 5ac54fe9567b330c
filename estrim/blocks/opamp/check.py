"""`estrim spec opamp`: every bench over the corners plus the offset Monte Carlo, held against specs/opamp.toml."""
from __future__ import annotations

import time
from collections import defaultdict

import numpy as np

from ... import pdk
from ...spice import montecarlo as mc
from ...spice import soa as soa_mod
from ...spice.run import run_many
from .. import spec
from . import bench, netlist

MC_SEED = 20261216
KIT_RATING = 3.3


def _noise_at(path, f=1e5):
    d = np.loadtxt(path)
    return float(np.interp(np.log(f), np.log(d[:, 0]), d[:, 1]))


def _flicker_corner(path):
    """Frequency where the input noise density is sqrt(2) above its white floor (the 1/f corner)."""
    d = np.loadtxt(path)
    floor = float(np.min(d[:, 1][d[:, 0] < 1e6]))
    above = np.where(d[:, 1] > np.sqrt(2) * floor)[0]
    return float(d[above[-1], 0]) if len(above) else float(d[0, 0])


def _last_outside(path, target, band, t_from, t_to):
    """Last time within [t_from, t_to] the waveform is more than band away from target, minus t_from.

    target None means the waveform's own value at t_to (settling to the final value, offset included)."""
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    sel = (t >= t_from) & (t <= t_to)
    if target is None:
        target = float(np.interp(t_to, t, v))
    out = np.where(np.abs(v[sel] - target) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == sel.sum() - 1:
        return float("inf")  # never settled inside the window
    return float(t[sel][out[-1]] - t_from)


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
    for j in jobs:
        cname, b = j.name.split()[1], j.name.split()[2]
        r = {k: v[0] for k, v in j.results.items()}
        c = pdk.parse_corner(cname)
        if b == "closedloop":
            m["current"][cname] = -r["idd"] * 1e6  # includes the bias current, drawn from the same supply
            nodes = {k[5:].replace("x1_", "x1."): v for k, v in r.items() if k.startswith("node_")}
            worst, who = soa(nodes)
            m["soa"][cname] = worst
            detail[cname].update(soa_device=who, vout=r["vout"], swing_lo=r["swing_lo"], swing_hi=r["swing_hi"],
                                 cl_bw_mhz=r["cl_bw"] / 1e6, cl_overshoot_pct=r["cl_overshoot_pct"])
        elif b == "rejection":
            for k in ("cmrr", "psrr_p", "psrr_n"):
                m[k][cname] = r[k]
        elif b == "loopgain":
            m["dc_gain"][cname] = r["dc_gain"]
            m["ugb"][cname] = r["ugb"] / 1e6
            m["phase_margin"][cname] = r["phase_margin"]
        elif b == "noise":
            m["noise"][cname] = _noise_at(j.run_dir / "noise.txt") * 1e9
            detail[cname]["flicker_corner_hz"] = _flicker_corner(j.run_dir / "noise.txt")
        elif b == "slew":
            m["slew_rise"][cname] = r["slew_rise"]
            m["slew_fall"][cname] = r["slew_fall"]
            m["settling"][cname] = _last_outside(j.run_dir / "slew.txt", None, 1e-3, 0.2e-6, 1.95e-6) * 1e9
        elif b == "startup":
            m["startup"][cname] = _last_outside(j.run_dir / "startup.txt", c.vdd / 2, 10e-3, 0, 40e-6) * 1e6
    mc_stats = {}
    for j in mc_jobs:
        cname = j.name.split()[1]
        st = mc.stats(np.array(j.results["offset"]) * 1e3)
        st["values"] = [float(x) * 1e3 for x in j.results["offset"]]
        mc_stats[cname] = st
        m["offset_3sigma"][f"{cname} MC{mc_runs}"] = st["abs_mean_plus_3sigma"]
    extras = {"wall_s": wall, "mc_seed": MC_SEED, "mc_runs": mc_runs, "offset_mc_mV": mc_stats,
              "per_corner": detail, "n_corners": len(corners)}
    if kit_jobs:
        st = mc.stats(np.array(kit_jobs[0].results["offset"]) * 1e3)
        w = mc_stats.get("tt_27C_3v3")
        extras["kit_mc_crosscheck"] = {"kit": st, "wrapper": w,
                                       "ratio": (w["sigma"] / st["sigma"]) if w else None}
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


def _offset_result(jobs) -> dict:
    stats = {j.name.split()[1]: mc.stats(np.array(j.results["offset"]) * 1e3) for j in jobs}
    row = next(r for r in spec.load("opamp")["rows"] if r["key"] == "offset_3sigma")
    judged = spec.judge(row, {c: s["abs_mean_plus_3sigma"] for c, s in stats.items()})
    return {"row": judged, "stats": stats}


def offset_check(corners, mc_runs, p=None, tag="offset", kit=False) -> dict:
    """Only the offset Monte Carlo, judged against the offset row: {'row': judged row, 'stats': {corner: stats}}."""
    jobs = _offset_jobs(corners, mc_runs, p or netlist.params(), tag, kit)
    run_many(jobs, label="opamp offset", quiet=True)
    return _offset_result(jobs)


def offset_crosscheck(corner, mc_runs, p=None, tag="xcheck") -> tuple[dict, dict]:
    """Wrapper and kit-library Monte Carlo of the offset side by side (two parallel ngspice sessions)."""
    p = p or netlist.params()
    wj = _offset_jobs([corner], mc_runs, p, tag + "_wrap", False)
    kj = _offset_jobs([corner], mc_runs, p, tag + "_kit", True)
    run_many(wj + kj, label="opamp offset cross-check", quiet=True)
    return _offset_result(wj), _offset_result(kj)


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
