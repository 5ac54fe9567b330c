"""`estrim spec fuse [--short]`: the read-pattern bench and the offset Monte Carlo over the corners,
held against specs/fuse.toml."""
from __future__ import annotations

import math
import time
from collections import defaultdict

import numpy as np

from ... import EstrimError
from ...spice import montecarlo as mc_mod
from ...spice.run import run_many
from .. import spec
from . import bench, netlist

SHORT = bench.SHORT


def short_corners() -> list[bench.FuseCorner]:
    return bench.short_grid()


def full_corners() -> list[bench.FuseCorner]:
    return bench.full_grid()


def _bits(r: dict, vdd: float) -> int | None:
    """The byte read, None if any bit was not reported or is NaN (a NaN compares as a 0 otherwise)."""
    try:
        v = [float(r[f"b{i}"][0]) for i in range(8)]
    except (KeyError, IndexError):
        return None
    if any(x != x for x in v):
        return None
    return sum(int(x > vdd / 2) << i for i, x in enumerate(v))


def pattern_errors(got: int | None, pat: int) -> int:
    """Wrong bits of one read (got: the byte _bits read, None if a bit was not reported) against the
    programmed pattern: a read that reported nothing counts all 8 bits wrong."""
    return 8 if got is None else bin(got ^ pat).count("1")


def _first(r: dict, key: str) -> float:
    v = r.get(key)
    return float(v[0]) if v else math.nan


BITS = 8


def read_currents(r: dict) -> tuple[float, float]:
    """(average, peak) supply current per bit over the sense phase, uA, from one pattern deck's results:
    the sense phase runs from POR release (tpor) to read_done (tdone), the sense bias on throughout; the
    whole path's current (POR, controller and bias counted in) over the 8 bits.  Average: the charge
    drawn over the phase (q, the integral of the supply current) over its length; peak: the largest
    accepted time point (ipk).  NaN (not measured) when a figure is missing, the phase does not run
    forward, the charge is not above zero (ngspice's meas over a reversed window reads 0), or the peak
    lies below the average."""
    tp, td, q, pk = _first(r, "tpor"), _first(r, "tdone"), _first(r, "q"), _first(r, "ipk")
    if not td > tp:                                    # also a NaN edge
        return math.nan, math.nan
    avg = abs(q) / (td - tp) / BITS * 1e6
    if not avg > 0:                                    # also a NaN charge
        return math.nan, math.nan
    peak = pk / BITS * 1e6
    if not peak >= avg * (1 - 1e-9):                   # also a NaN peak
        peak = math.nan
    return avg, peak


def measure(corners, p=None, tag="", quiet=False, mc=True, mc_runs=bench.MC_RUNS):
    """({row key: {corner: value}}, extras)."""
    if not corners:
        raise EstrimError("fuse check: no corners given")
    p = p or netlist.params()
    pats = bench.patterns()
    # one deck per (corner, pattern): a transient that stalls on one pattern costs that pattern
    # only (its figures stay NaN and fail), and the decks spread over the cores
    jobs = {(fc.name, pat): bench.pattern_job(fc, pat, p, tag=tag) for fc in corners for pat in pats}
    mcj = {}
    if mc:
        for fc in corners:
            if bench.mc_key(fc) not in mcj:
                mcj[bench.mc_key(fc)] = bench.mc_jobs(fc, p, n_runs=mc_runs, tag=tag)
    t0 = time.time()
    # longest first: the slow-ramp decks, then the Monte Carlo, so two cores stay busy to the end
    order = sorted(jobs.values(), key=lambda j: "slow" not in j.name) + [j for v in mcj.values() for j in v]
    run_many(order, label="fuse", quiet=quiet)
    retried = {}
    for attempt in range(1, len(bench.NUMERICS)):
        again = {k: bench.pattern_job(next(fc for fc in corners if fc.name == k[0]), k[1], p, tag=tag,
                                      attempt=attempt) for k, j in jobs.items() if bench.stalled(j)}
        if not again:
            break
        if not quiet:
            print(f"[fuse] {len(again)} deck(s) stalled; rerun with {bench.NUMERICS[attempt]}")
        run_many(list(again.values()), label="fuse retry", quiet=quiet)
        jobs.update(again)
        retried.update({f"{k[0]} {k[1]:#04x}": bench.NUMERICS[attempt] for k in again})
    offsets = {}
    for key, (nom, mcr) in mcj.items():
        v0 = _first(nom.results, "vf")
        # exactly the samples asked, each a flip point: a lost or extra sample is an error
        v = mc_mod.checked(mcr.results.get("vf", []), mc_runs, f"fuse {key} offset Monte Carlo")
        if math.isnan(v0):
            offsets[key] = {"mean_mV": math.nan, "sigma_mV": math.nan, "n": int(v.size)}
        else:
            off = (v - v0) * 1e3
            offsets[key] = {"mean_mV": float(off.mean()), "sigma_mV": float(off.std(ddof=1)), "n": int(v.size),
                            "dc_flip_nominal_mV": -v0 * 1e3}
    m, detail = defaultdict(dict), {}
    subs = {pat: bench.pattern_sub(pat, p) for pat in pats}
    for fc in corners:
        errors, times, currents, peaks, idle, dvs, secs = 0, [], [], [], [], [], 0.0
        reads, soa, per_bit = {}, {"sense": [], "logic": []}, {}
        for pat in pats:
            j = jobs[(fc.name, pat)]
            r, secs = j.results, secs + j.seconds
            got = _bits(r, fc.vdd)
            reads[f"{pat:#04x}"] = None if got is None else f"{got:#04x}"
            errors += pattern_errors(got, pat)
            tp, td = _first(r, "tpor"), _first(r, "tdone")
            times.append((td - tp) * 1e6)
            avg, peak = read_currents(r)
            currents.append(avg)
            peaks.append(peak)
            per_bit[f"{pat:#04x}"] = {"avg": avg, "peak": peak}
            idle.append(abs(_first(r, "iend")) * 1e6)
            dvs += [_first(r, f"dv{i}") for i in range(8)]
            for grp, w in bench.soa(r, subs[pat]).items():
                soa[grp].append(w)
        # a missing figure stays NaN, which the checker fails (max() would drop it silently)
        m["read_errors"][fc.name] = float(errors)
        m["read_time"][fc.name] = math.nan if any(map(math.isnan, times)) else max(times)
        m["read_current"][fc.name] = math.nan if any(map(math.isnan, currents)) else max(currents)
        m["read_current_peak"][fc.name] = math.nan if any(map(math.isnan, peaks)) else max(peaks)
        m["idle_current"][fc.name] = math.nan if any(map(math.isnan, idle)) else max(idle)
        for grp in soa:
            vals = soa[grp]
            w = next((x for x in vals if math.isnan(x[0])), None) or max(vals)
            m[f"soa_{grp}"][fc.name] = w[0]
            soa[grp] = w[1]
        sense = min(dvs) * 1e3 if dvs and not any(map(math.isnan, dvs)) else math.nan
        if mc:
            o = offsets[bench.mc_key(fc)]
            m["decision_margin"][fc.name] = sense - abs(o["mean_mV"]) - 3 * o["sigma_mV"]
        detail[fc.name] = {"reads": reads, "sense_margin_mV": sense, "cpu_seconds": secs,
                           "soa_worst_device": soa, "read_current_per_bit_uA": per_bit}
    extras = {"wall_s": time.time() - t0, "patterns": [f"{x:#04x}" for x in pats],
              "per_corner": detail, "offset_mc": offsets, "mc_seed": bench.MC_SEED,
              "bands": {"intact": p["link"], "blown": p["blown"], "ref": p["ref"]},
              "ramps_s": bench.RAMPS, "rerun_numerics": retried}
    return dict(m), extras


def run(corners, p=None, tag="", out_name="spec.json", quiet=False, mc=True, mc_runs=bench.MC_RUNS):
    """Returns (ok, rows, extras) and writes build/fuse/<out_name>.  Every active row of
    specs/fuse.toml is judged: a row this run did not measure is a FAIL, never a silent pass."""
    measured, extras = measure(corners, p, tag, quiet, mc, mc_runs)
    for r in spec.load("fuse")["rows"]:
        if not r.get("pending"):
            measured.setdefault(r["key"], {})
    ok, rows = spec.check("fuse", measured, extras, out_name=out_name,
                          title=f"fuse specification: {len(corners)} corners")
    return ok, rows, extras


def cli(args, corners) -> bool:
    """`estrim spec fuse [--short] [--mc N] [--corners ...]`: corners are pdk corner names (each taken
    with its paired RES corner on both ramps) or fuse corner names (<corner>_res<r>_<ramp>)."""
    if args.postlayout:
        raise EstrimError("no post-layout run for the fuse read path: its extraction bench is not written")
    if corners:
        fcs = []
        for c in corners:
            name = getattr(c, "name", str(c))
            if "_res" in name:
                fcs.append(bench.parse(name))
            else:
                base = c if hasattr(c, "mos") else bench.pdk.parse_corner(name)
                fcs += [bench.FuseCorner(base, base.passive, r) for r in bench.RAMPS]
    else:
        fcs = short_corners() if args.short else full_corners()
    mc_runs = args.mc if args.mc is not None else (bench.MC_RUNS if args.short else 200)
    print(f"fuse: {len(fcs)} corners x {len(bench.patterns())} patterns, offset Monte Carlo {mc_runs} runs")
    return run(fcs, mc_runs=mc_runs)[0]
