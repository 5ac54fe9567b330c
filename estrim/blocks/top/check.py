"""`estrim spec top`: power-up -> fuse read -> trim -> offset, per Monte Carlo sample, at transistor
level, held against specs/top.toml (build/top/spec.json).

Per sample: power up with every link intact at its process corner's trim condition (27 C, 3.3 V) and
measure the untrimmed offset; the trim algorithm (estrim.blocks.trimdac.trim) picks the code from
that offset and the DAC's measured transfer; the links are set blown/intact for the code and the part
is powered up again at the corner named, where the trimmed offset is read.  Each power-up is one
transient: supply ramp, POR, read, settle."""
from __future__ import annotations

import math
import time
from collections import defaultdict

import numpy as np

from ... import EstrimError, pdk
from ...spice import montecarlo as mc
from ...spice import run as run_mod
from ...spice.run import run_many
from .. import spec
from ..bandgap import check as bg_check
from ..trimdac import bench as dac_bench
from ..trimdac import check as dac_check
from ..trimdac import trim
from . import bench

MC_SEED = 20261218
INTACT = [0] * 6
# The nominal power-up (current, read timing): DAC at full scale, the most current it can draw, and a
# reserved link blown, so the read shows both states on every kind of bit
NOMINAL_BITS = [1, 1, 1, 1, 1, 0, 1, 0]   # bit 6 blown: bandgap TC code 1 (a valid code)
# An offset still moving by more than this (V, peak to peak over the averaging window) is not read:
# a tenth of the trimmed limit's 0.5 mV
VOS_MOVING = 50e-6


def trim_corner(c: pdk.Corner) -> pdk.Corner:
    return pdk.Corner(c.mos, 27.0, 3.3)


def _transfer_job(tc: pdk.Corner, tag: str, opamp_pex: dict | None = None):
    """The DAC's nominal transfer at the trim condition, the trim algorithm's input: the trim DAC's own
    sweep bench with its bias from estrim_bandgap, as in the part (with the bench's ideal 10 uA the
    steps were 8 % small at ff, where the generator gives 11 uA, and every trim overshot by that).
    With opamp_pex the op-amp in the sweep is the extracted one, the design as laid out: the schematic's
    transfer, applied to extracted parts, left a step error of 0.0122 mV a code at tt_27C_3v3 (5 %,
    the trim condition itself; 20 samples) that added to the temperature error at ff_m40C_3v6."""
    from ..bandgap import bench as bg_bench
    from ..bandgap import netlist as bg_netlist
    bg = "\n".join([bg_netlist.include_text(wrappers=False),
                    bg_bench.nodeset(tc.temp, inst="xbg", vref_node="vref_bg")])
    op_text = bench.netlist.opamp_extracted(opamp_pex) if opamp_pex else None
    j = dac_bench.sweep_job(tc, [{}], tag=f"top/{tag}" if tag else "top", opamp_text=op_text,
                            bias="xbg vdd vss vref_bg ibias vss vss estrim_bandgap", bias_cards=bg)
    j.name += " (bandgap bias)"
    return j


def _chunk_size(n_runs: int, workers: int) -> int:
    """Power-ups per deck: about four decks per worker over a phase, so the pool stays balanced while
    each deck still loads the kit's libraries once for several samples."""
    return max(1, math.ceil(n_runs / (4 * workers)))


def _jobs(corner, runs, name, tag, size, dut, t_max=bench.T_MAX):
    """Runs split over decks of at most `size`, consecutive samples together; returns
    [(job, [index of each run in `runs`])]."""
    idx = list(range(len(runs)))
    parts = [idx[i:i + size] for i in range(0, len(idx), size)]
    return [(bench.job(corner, [runs[i] for i in ix], f"{name}_{k}", tag, dut, t_max=t_max), ix)
            for k, ix in enumerate(parts)]


def _largest_first(jobs):
    """The pool takes jobs in order: the decks with the most power-ups first, the short ones fill in."""
    return sorted(jobs, key=lambda j: -j.deck.count("\ntran "))


def _collect(pairs, n, vdd):
    out = [None] * n
    for j, ix in pairs:
        for i, r in zip(ix, bench.results(j, len(ix), vdd)):
            out[i] = r
    return out


def _unsettled(r: dict) -> bool:
    """The power-up did not reach its operating point inside the averaging window: the bandgap's
    output is more than 5 % from 1 V or still moving by more than 10 mV, the offset still moving by
    more than VOS_MOVING, the transient stopped short of the window's end, or the run reported nothing."""
    v, pp = r["vref"], r["vrefpp"]
    vpp = r.get("vospp", math.nan)           # a figure the run did not report is not settled
    whole = r.get("tend", math.nan) >= 0.999 * bench.T_STOP
    return not (whole and v == v and pp == pp and abs(v - 1.0) <= 0.05 and pp <= 0.01 and r["off"] == r["off"]
                and vpp == vpp and vpp <= VOS_MOVING)


def total_current_uA(r: dict) -> float:
    """The total_current row's figure from one power-up's results (bench.results: idd in A, positive)."""
    return r["idd"] * 1e6


def read_window_uA(r: dict) -> tuple[float, float]:
    """(average, peak) supply current over the fuse read window, uA, from one power-up's results
    (bench.results: the window from POR release, tpor, to read_done, tdone; rdavg and rdpk in A,
    positive).  NaN (not measured) when a figure is missing, the window does not run forward, the
    average is not above zero (ngspice's meas over a reversed window reads 0), or the peak lies below
    the average."""
    if not r.get("tdone", math.nan) > r.get("tpor", math.nan):      # also a NaN edge
        return math.nan, math.nan
    avg, peak = r.get("rdavg", math.nan) * 1e6, r.get("rdpk", math.nan) * 1e6
    if not avg > 0:                                                   # also a NaN average
        return math.nan, math.nan
    if not peak >= avg * (1 - 1e-9):                                  # also a NaN peak
        return avg, math.nan
    return avg, peak


def area_row(area_um2: float) -> dict:
    """The area row's measurement from the top layout's bounding box (um2 -> mm2)."""
    return {"layout": area_um2 * 1e-6}


def _retries(corner_name: str, runs, res) -> list[str]:
    """Power-ups run again after their transient stopped short on a collapsed time step (another
    supply ramp), or stopped at the point cap: 'corner: label, attempt k of N, points, end'."""
    out = []
    for run_, r in zip(runs, res):
        capped = r["npts"] == r["npts"] and r["npts"] >= bench.MAX_POINTS
        if (r["attempt"] == r["attempt"] and r["attempt"] > 0) or capped:
            out.append(f"{corner_name}: {run_.label}, attempt {int(r['attempt'])} of {len(bench.RETRIES)}, "
                       f"{int(r['npts'])} points, ended at {r['tend'] * 1e6:.2f} us"
                       + (" (point cap: not settling)" if capped else ""))
    return out


def measure(corners, mc_runs: int, tag: str = "", quiet: bool = False, opamp_pex: dict | None = None,
            current_corners=None):
    """current_corners: where the nominal power-up (steady current, read timing) runs; the
    offset corners if None."""
    if mc_runs < 2:
        raise EstrimError(f"top Monte Carlo needs at least 2 samples, got {mc_runs}")
    t0 = time.time()
    dut = bench.netlist.text(bench_links=True, opamp_pex=opamp_pex)
    samples = [MC_SEED + i for i in range(mc_runs)]
    intact_links = bench.links_for(INTACT)
    workers = run_mod.default_workers()
    tcs = {c.mos: trim_corner(c) for c in corners}
    # The bandgap's TC code per process: the production TC trim applied to the nominal part of each
    # MOS corner (its kit-paired HBT and RES sections); the samples' mismatch is not TC-trimmed one by one
    tc_code = bg_check.tc_codes(list(tcs), tag=f"top/{tag}" if tag else "top", quiet=quiet)
    untrimmed_runs = [bench.Run(f"sample {i} untrimmed", s, intact_links) for i, s in enumerate(samples)]
    # Every corner whose untrimmed offset is needed: each process's trim condition (the trim algorithm's
    # input) and every corner named that is not one
    unt_corners = {tc.name: tc for tc in tcs.values()}
    unt_corners.update({c.name: c for c in corners})
    n1 = mc_runs * len(unt_corners) + len(corners)
    size1 = _chunk_size(n1, workers)

    # Phase 1, nothing in it depends on a trim code: the untrimmed power-ups; the DAC's nominal transfer
    # at each trim condition; a nominal power-up at every corner for the steady current and the read timing
    t_max = bench.T_MAX_EXTRACTED if opamp_pex else bench.T_MAX
    p1 = {name: _jobs(c, untrimmed_runs, "untrimmed", tag, size1, dut, t_max) for name, c in unt_corners.items()}
    sweeps = {m: _transfer_job(tc, tag, opamp_pex) for m, tc in tcs.items()}
    nominal = {c.name: bench.job(c, [bench.Run("nominal", 0, bench.links_for(NOMINAL_BITS))], "nominal", tag, dut,
                                   mismatch=False, wave=True, t_max=t_max) for c in (current_corners or corners)}
    run_many(_largest_first([j for v in p1.values() for j, _ in v] + list(nominal.values())) + list(sweeps.values()),
             label="top", quiet=quiet)

    unsettled = defaultdict(int)
    retried = []
    untrimmed = {}
    for name, c in unt_corners.items():
        res = _collect(p1[name], mc_runs, c.vdd)
        unsettled[name] += sum(_unsettled(r) for r in res)
        retried += _retries(name, untrimmed_runs, res)
        untrimmed[name] = np.array([r["off"] for r in res]) * 1e3
    codes = {}
    for m, tc in tcs.items():
        (v,), _ = dac_check._sweep(sweeps[m], 1)
        transfer = {c: float(v[i] - v[trim.FULL]) for i, (c, _) in enumerate(dac_bench.CODES)}
        offs = untrimmed[tc.name]
        if not np.all(np.isfinite(offs)):
            bad = [i for i, o in enumerate(offs) if not np.isfinite(o)]
            raise EstrimError(f"top: untrimmed power-up at {tc.name} gave no offset for samples {bad} "
                              f"(no attempt reached the end of the window; see build/top/runs)")
        codes[m] = [trim.trim(float(o), transfer) for o in offs]

    # Phase 2: the trimmed power-up of every sample at every corner
    trimmed_runs = {c.name: [bench.Run(f"sample {i} trimmed code {codes[c.mos][i]['code']:+d} TC {tc_code[c.mos]}", s,
                                       bench.links_for(codes[c.mos][i]["bits"], tc_code[c.mos]))
                             for i, s in enumerate(samples)] for c in corners}
    size2 = _chunk_size(mc_runs * len(corners), workers)
    p2 = {c.name: _jobs(c, trimmed_runs[c.name], "trimmed", tag, size2, dut, t_max) for c in corners}
    run_many(_largest_first([j for v in p2.values() for j, _ in v]), label="top", quiet=quiet)

    m = defaultdict(dict)
    before, after, readback, tdone, mc_read = {}, {}, {}, {}, {}
    for c in corners:
        trimmed = _collect(p2[c.name], mc_runs, c.vdd)
        # informational: the read window of every trimmed sample (kit mismatch, its own trim code)
        w = np.array([read_window_uA(r) for r in trimmed])
        mc_read[c.name] = {"avg_max_uA": float(np.max(w[:, 0])), "peak_max_uA": float(np.max(w[:, 1])),
                           "not_measured": int(np.sum(~np.isfinite(w).all(axis=1)))}
        unsettled[c.name] += sum(_unsettled(r) for r in trimmed)
        retried += _retries(c.name, trimmed_runs[c.name], trimmed)
        unt = untrimmed[c.name]
        before[c.name] = unt
        after[c.name] = np.array([r["off"] for r in trimmed]) * 1e3
        want_tc = bench.tc_bits(tc_code[c.mos])
        bad = sum(1 for r, t in zip(trimmed, codes[c.mos]) if r["bits"] != t["bits"] + want_tc)
        readback[c.name] = bad
        tdone[c.name] = max(r["tdone"] for r in trimmed)
        m["offset_untrimmed"][f"{c.name} MC{mc_runs}"] = mc.stats(unt)["abs_mean_plus_3sigma"]
        m["offset_trimmed"][f"{c.name} MC{mc_runs}"] = mc.stats(after[c.name])["abs_mean_plus_3sigma"]
        m["readback"][c.name] = bad
    current = {}
    for name, j in nominal.items():
        (r,) = bench.results(j, 1, pdk.parse_corner(name).vdd)
        avg, peak = read_window_uA(r)
        current[name] = {"steady_uA": total_current_uA(r), "tdone_us": r["tdone"] * 1e6,
                         "tpor_us": r["tpor"] * 1e6, "read_avg_uA": avg, "read_peak_uA": peak,
                         "bits": r["bits"]}
        m["total_current"][name] = total_current_uA(r)
        m["read_current_avg"][name] = avg
        m["read_current_peak"][name] = peak
        m["readback"][name] = m["readback"].get(name, 0) + int(r["bits"] != NOMINAL_BITS)
        unsettled[name] += int(_unsettled(r))
        retried += _retries(name, [bench.Run("nominal", 0)], [r])
    for name, k in unsettled.items():
        m["unsettled"][name] = k
    allcodes = np.array([t["code"] for v in codes.values() for t in v])
    every_job = [j for v in list(p1.values()) + list(p2.values()) for j, _ in v] + list(nominal.values())

    extras = {
        "wall_s": round(time.time() - t0, 1), "mc_seed": MC_SEED, "mc_runs": mc_runs, "n_corners": len(corners),
        "n_current_corners": len(nominal), "decks": len(every_job), "decks_reused": sum(j.reused for j in every_job),
        "trim_conditions": {m: tc.name for m, tc in tcs.items()},
        "tc_codes": tc_code,
        "offset_before_mV": {k: mc.stats(v) for k, v in before.items()},
        "offset_after_mV": {k: mc.stats(v) for k, v in after.items()},
        "histogram_mV": {k: {"before": [round(float(x), 4) for x in before[k]],
                             "after": [round(float(x), 4) for x in after[k]]} for k in before},
        "current": current, "read_done_us_max": {k: v * 1e6 for k, v in tdone.items()},
        "read_window_trimmed_samples": mc_read,
        "codes": {"min": int(allcodes.min()), "max": int(allcodes.max()),
                  "at_full_scale": int(np.sum(np.abs(allcodes) == trim.FULL))},
        "bench": {"t_ramp_us": bench.T_RAMP * 1e6, "t_stop_us": bench.T_STOP * 1e6, "t_max_us": t_max * 1e6,
                  "max_points": bench.MAX_POINTS, "c_load": bench.C_LOAD, "workers": workers,
                  "runs_per_deck": {"untrimmed": size1, "trimmed": size2}},
        "retries": retried,
        # the trim algorithm's inputs and outputs per sample: the untrimmed offset at the trim condition
        # and the code it chose (the residual at a corner = drift from the trim condition + DAC error)
        "trim": {m: {"condition": tc.name, "untrimmed_mV": [round(float(x), 4) for x in untrimmed[tc.name]],
                     "codes": [t["code"] for t in codes[m]]} for m, tc in tcs.items()},
    }
    return dict(m), extras


def run(corners, mc_runs, tag="", out_name="spec.json", quiet=False, opamp_pex=None,
        area_um2: float | None = None, current_corners=None):
    """area_um2: the top layout's bounding box (the area row), when the layout was built."""
    measured, extras = measure(corners, mc_runs, tag, quiet, opamp_pex, current_corners)
    if area_um2 is not None:
        measured["area"] = area_row(area_um2)
    what = "op-amp extracted (Magic R+C)" if opamp_pex else "schematic"
    ok, rows = spec.check("top", measured, extras, out_name=out_name,
                          title=f"top specification: {len(corners)} corners, MC {mc_runs} samples (seed {MC_SEED}), "
                                f"current at {len(current_corners or corners)} corners, "
                                f"power-up -> read -> trim -> offset, transistor level, {what}")
    print("offset |mean|+3 sigma before -> after trim, mV:")
    for k in extras["offset_after_mV"]:
        b, a = extras["offset_before_mV"][k], extras["offset_after_mV"][k]
        print(f"  {k:14s} {b['abs_mean_plus_3sigma']:7.3f} -> {a['abs_mean_plus_3sigma']:7.3f}  "
              f"(sigma {b['sigma']:.3f} -> {a['sigma']:.3f})")
    for k, v in extras["current"].items():
        print(f"  {k:14s} steady {v['steady_uA']:6.1f} uA, read window {v['tpor_us']:.2f}-{v['tdone_us']:.2f} us "
              f"(POR release to read_done): average {v['read_avg_uA']:6.1f} uA, peak {v['read_peak_uA']:6.1f} uA")
    for k, v in extras["read_window_trimmed_samples"].items():
        print(f"  {k:14s} trimmed samples' read window: average up to {v['avg_max_uA']:6.1f} uA, "
              f"peak up to {v['peak_max_uA']:6.1f} uA" + (f", {v['not_measured']} not measured" if v["not_measured"] else ""))
    print(f"power-ups run again after a collapsed time step, or stopped at the point cap: {len(extras['retries'])}")
    for line in extras["retries"]:
        print(f"  {line}")
    print(f"wall time {extras['wall_s']:.0f} s")
    return ok, rows, extras


def cli(args, corners) -> bool:
    """`estrim spec top`: --short is typical and the two extreme corners with 20 samples; the full run
    the same three corners with 200 samples (the offset rows) and the nominal current at every corner."""
    from . import layout as top_layout
    # the full run (no corners named): offsets at the short corners, the current at every corner
    current_corners = None if (corners or args.short) else pdk.full_grid()
    corners = corners or pdk.short_grid()
    mc_runs = args.mc if args.mc is not None else (20 if args.short else 200)
    area = top_layout.build_layout()["area_um2"]
    if args.postlayout:
        from ..opamp import layout, postlayout
        info = postlayout.extract(layout.build_layout()["gds"])
        return run(corners, mc_runs, tag="postlayout", out_name="spec_postlayout.json", opamp_pex=info,
                   area_um2=area)[0]
    return run(corners, mc_runs, area_um2=area, current_corners=current_corners)[0]
