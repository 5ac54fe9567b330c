"""`estrim spec trimdac`: offset vs code, the op-amp's table at the extreme codes, and the trimmed
Monte Carlo, held against specs/trimdac.toml (build/trimdac/spec.json)."""
from __future__ import annotations

import time
from collections import defaultdict

import numpy as np

from ... import EstrimError, pdk
from ...spice import montecarlo as mc
from ...spice import soa as soa_mod
from ...spice.run import run_many
from .. import spec
from ..opamp import check as opamp_check
from ..opamp import netlist as opamp_netlist
from . import bench, netlist, trim

MC_SEED = 20261217
TRIM_CORNER = "tt_27C_3v3"
# Temperature alone at the trim supply and process, for the drift figure
DRIFT_CORNERS = ("tt_m40C_3v3", "tt_125C_3v3")
EXTREME = (-trim.FULL, trim.FULL)


def linearity(v: np.ndarray) -> dict:
    """v: offsets (mV) at codes -31..31.  Steps, DNL and INL in LSB of the endpoint line."""
    lsb = (v[-1] - v[0]) / (len(v) - 1)
    steps = np.diff(v) / lsb
    inl = (v - (v[0] + lsb * np.arange(len(v)))) / lsb
    return {"lsb_mV": float(lsb), "min_step": float(steps.min()), "dnl": float(np.max(np.abs(steps - 1))),
            "inl": float(np.max(np.abs(inl))), "range_mV": float(min(v[-1] - v[len(v) // 2], v[len(v) // 2] - v[0]))}


def _sweep(job, n):
    """([offsets (mV) at every code, one array per sample], the largest DAC current (uA) of sample 0).
    Each of the n samples asked must report one value at every code, else EstrimError."""
    codes = [c for c, _ in bench.CODES]

    def one(key):
        v = job.results.get(key, [])
        if len(v) != 1:
            raise EstrimError(f"{job.name}: {len(v)} values for {key}, expected 1 ({n} sample(s) asked; "
                              f"{job.run_dir})")
        return v[0]
    return [np.array([one(f"s{s}_c{c}") for c in codes]) * 1e3 for s in range(n)], \
        max(one(f"s0_i{c}") for c in codes) * 1e6


def soa(job, p=None) -> tuple[float, str]:
    """Worst |VDS|,|VGS|,|VGD| over the DAC's devices at bench.SOA_CODES of a nominal sweep, and which."""
    worst, who = 0.0, ""
    devices = list(netlist.terminals(p).items())
    for code in bench.SOA_CODES:
        v = {n: job.results[f"soa_c{code}_{n}"][0] for n, _ in netlist.probes(p) if f"soa_c{code}_{n}" in job.results}
        w, dev = soa_mod.worst(devices, v)
        if w != w:
            raise EstrimError(f"{job.name}: {dev} at code {code:+d} ({job.run_dir})")
        if w > worst:
            worst, who = w, f"{dev} at code {code:+d}"
    return worst, who


def measure(corners, mc_runs, mc_sweeps=3, p=None, op=None, tag="", table=True, sweeps=True, drift=True,
            quiet=False):
    """Returns ({row key: {corner: value}}, extras)."""
    if mc_runs < 2:
        raise EstrimError(f"trimdac Monte Carlo needs at least 2 runs, got {mc_runs}")
    op = op or opamp_netlist.params()
    p = p or netlist.params()
    names = [c.name for c in corners]
    tc = pdk.parse_corner(TRIM_CORNER)
    mc_corners = ([tc] if TRIM_CORNER not in names else []) + list(corners) + \
        ([pdk.parse_corner(n) for n in DRIFT_CORNERS if n not in names] if drift else [])
    insts = opamp_netlist.instances(op) + list(netlist.MATCHED)
    samples = mc.wrapper_samples(insts, mc_runs, MC_SEED)
    kw = dict(p=p, op=op, tag=tag)

    # Phase 1: everything that does not need the trim codes
    sweep_jobs = [bench.sweep_job(c, [{}], soa=True, **kw) for c in ([tc] + [c for c in corners if c.name != TRIM_CORNER])]
    if not sweeps:
        sweep_jobs = sweep_jobs[:1]  # the trim corner's nominal transfer is the algorithm's input
    mm_sweep = []
    if sweeps and mc_sweeps:
        mm_sweep = [bench.sweep_job(tc, samples[:mc_sweeps], tag=(tag + "/" if tag else "") + "mm", p=p, op=op)]
    table_jobs = [bench.opamp_job(b, c, code, **kw) for c in corners for code in EXTREME
                  for b in ("loopgain", "noise")] if table else []
    zero = [0] * 6
    # the trim corner's untrimmed offsets are the algorithm's input: measured first
    untr = [bench.mc_job(tc, [(s, [zero]) for s in samples], "mc_untrimmed", MC_SEED, **kw)]
    t0 = time.time()
    run_many(sweep_jobs + mm_sweep + table_jobs + untr, label="trimdac", quiet=quiet)

    m = defaultdict(dict)
    lin, currents, soa_dev = {}, {}, {}
    transfer = None
    for j in sweep_jobs:
        cname = j.name.split()[1]
        (v,), currents[cname] = _sweep(j, 1)
        if sweeps:
            m["soa"][cname], soa_dev[cname] = soa(j, p)
        lin[cname] = linearity(v)
        if cname == TRIM_CORNER:
            transfer = {c: float(v[i] - v[trim.FULL]) for i, (c, _) in enumerate(bench.CODES)}
    for j in mm_sweep:
        vs, _ = _sweep(j, mc_sweeps)
        for s, v in enumerate(vs):
            lin[f"{TRIM_CORNER} MC#{s}"] = linearity(v)
    if sweeps:
        for cname, l in lin.items():
            m["monotonic"][cname] = l["min_step"]
            m["dnl"][cname] = l["dnl"]
            m["inl"][cname] = l["inl"]
            if "MC" not in cname:
                m["range"][cname] = l["range_mV"]
        for cname, i in currents.items():
            m["dac_current"][cname] = i
    for j in table_jobs:
        cname, what = j.name.split()[1], j.name.split()[2]
        b, code = what.split("@")
        label = f"{cname} code{code}"
        if b == "loopgain":
            r = {k: v[0] for k, v in j.results.items()}
            m["dc_gain"][label] = r["dc_gain"]
            m["ugb"][label] = r["ugb"] / 1e6
            m["phase_margin"][label] = r["phase_margin"]
        else:
            try:
                m["noise"][label] = opamp_check._noise_at(j.run_dir / "noise.txt") * 1e9
            except EstrimError as e:
                raise EstrimError(f"{j.name}: {e}") from None

    # Phase 2: trim every run at the trim corner, then measure it everywhere.  Each job must give one
    # offset per sample asked (a lost sample would pair the next sample's draws with this one's trim);
    # sample i's trim goes with sample i's draws
    before = {TRIM_CORNER: mc.checked(untr[0].results.get("offset0", []), mc_runs, untr[0].name) * 1e3}
    trims = [trim.trim(float(before[TRIM_CORNER][i]), transfer) for i in range(mc_runs)]
    tr = [bench.mc_job(c, [(samples[i], [zero, trims[i]["bits"]]) for i in range(mc_runs)], "mc_trimmed", MC_SEED, **kw)
          for c in mc_corners]
    run_many(tr, label="trimdac", quiet=quiet)
    after = {}
    for j in tr:
        cname = j.name.split()[1]
        before[cname] = mc.checked(j.results.get("offset0", []), mc_runs, f"{j.name} (code 0)") * 1e3
        after[cname] = mc.checked(j.results.get("offset1", []), mc_runs, f"{j.name} (trimmed code)") * 1e3
    wall = time.time() - t0

    for c in mc_corners:
        if c.name in names:
            m["offset_untrimmed"][f"{c.name} MC{mc_runs}"] = mc.stats(before[c.name])["abs_mean_plus_3sigma"]
            m["offset_trimmed"][f"{c.name} MC{mc_runs}"] = mc.stats(after[c.name])["abs_mean_plus_3sigma"]
    # Drift per run: endpoint slope -40 -> 125 C at 3.3 V (the trimmed part's box figure)
    slope = np.zeros(1)
    if drift:
        lo, hi = (pdk.parse_corner(n) for n in DRIFT_CORNERS)
        slope = (after[hi.name] - after[lo.name]) / (hi.temp - lo.temp) * 1e3  # uV/C
        m["drift"][f"tt_3v3 -40..125C MC{mc_runs}"] = mc.stats(slope)["abs_mean_plus_3sigma"]
    codes = np.array([t["code"] for t in trims])
    extras = {
        "wall_s": wall, "mc_seed": MC_SEED, "mc_runs": mc_runs, "trim_corner": TRIM_CORNER,
        "linearity": lin, "transfer_mV": transfer,
        "offset_before_mV": {k: mc.stats(v) for k, v in before.items()},
        "offset_after_mV": {k: mc.stats(v) for k, v in after.items()},
        "drift_uV_per_C": mc.stats(slope) if drift else None,
        "soa_V": dict(m.get("soa", {})), "soa_worst_device": soa_dev,
        "codes": {"min": int(codes.min()), "max": int(codes.max()), "at_full_scale": int(np.sum(np.abs(codes) == trim.FULL)),
                  "first": [dict(t) for t in trims[:5]]},
    }
    return dict(m), extras


def run(corners, mc_runs, mc_sweeps=3, p=None, op=None, tag="", out_name="spec.json",
        quiet=False, table=True, sweeps=True, drift=True):
    measured, extras = measure(corners, mc_runs, mc_sweeps, p, op, tag, table, sweeps, drift, quiet)
    left = [w for w, on in (("no op-amp table", not table), ("no code sweeps", not sweeps), ("no drift", not drift)) if on]
    ok, rows = spec.check("trimdac", measured, extras, out_name=out_name, partial=", ".join(left) or None,
                          title=f"trimdac specification: {len(corners)} corners, MC {mc_runs} runs (seed {MC_SEED}), "
                                f"trimmed at {TRIM_CORNER}")
    print("offset 3 sigma (|mean|+3 sigma) before -> after trim, mV:")
    for k in extras["offset_after_mV"]:
        print(f"  {k:14s} {extras['offset_before_mV'][k]['abs_mean_plus_3sigma']:7.3f} -> "
              f"{extras['offset_after_mV'][k]['abs_mean_plus_3sigma']:7.3f}")
    d = extras["drift_uV_per_C"]
    if d:
        print(f"drift -40..125 C: mean {d['mean']:+.2f} uV/C, sigma {d['sigma']:.2f} uV/C")
    print(f"LSB at {TRIM_CORNER} {extras['linearity'][TRIM_CORNER]['lsb_mV']*1e3:.1f} uV; wall {extras['wall_s']:.1f} s")
    return ok, rows, extras


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="estrim spec trimdac")
    ap.add_argument("--short", action="store_true", help="CI form: 3 corners, MC 50, 3 mismatch sweeps")
    ap.add_argument("--mc", type=int, default=None)
    a = ap.parse_args(argv)
    corners = pdk.short_grid()
    mc_runs = a.mc or (50 if a.short else 200)
    ok, _, _ = run(corners, mc_runs, mc_sweeps=3 if a.short else 20)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())


def cli(args, corners) -> bool:
    """`estrim spec trimdac`: the short grid by default (the DAC's figures are set by the op-amp's corners)."""
    from ... import EstrimError, pdk
    if args.postlayout:
        raise EstrimError("no post-layout run for the trim DAC yet: its extraction bench is not written")
    mc_runs = args.mc if args.mc is not None else (50 if args.short else 200)
    return run(corners or pdk.short_grid(), mc_runs, mc_sweeps=3 if args.short else 20)[0]
