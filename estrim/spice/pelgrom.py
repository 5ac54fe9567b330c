"""Fit the pair Pelgrom coefficients of the kit's HV MOS to its own Monte Carlo.

For each polarity one ngspice session holds an identical device pair per geometry
(own drain source per device, |VDS| = 1.65 V, source and bulk at ground, 27 °C) under
``.lib cornerMOShv.lib mos_tt_mismatch``.  A ``while`` loop does, on every run, ``reset``
(which redraws the kit's ``agauss`` instance parameters), a two-point ``dc`` of the
shared gate, ``let`` of the drain currents and ``destroy all``; ``setseed`` is given once.

Extraction: each device is described by the two knobs of the mosmm wrappers, a gate
offset dVT and a current-factor scale (1 + db), such that ID(V) = (1 + db)*IDnom(V - dVT)
at both |VGS| = 0.8 V (moderate inversion, gm/ID near 10) and 1.3 V (strong inversion,
gm/ID ~ 3).  IDnom(V) is the nominal (mos_tt) device swept on a 2 mV grid in a companion
deck.  The ratio ID(1.3)/ID(0.8) fixes dVT (it rises monotonically with dVT, inverted by
interpolation of log IDnom), then ID(0.8) fixes db.  No square law is assumed: a gate
offset is recovered as itself (the square-law sqrt(ID) intercept was tried and recovers
only 0.85 of a gate offset on the nmos).
Pair differences dVT_a - dVT_b and dbeta/beta = (1 + db_a)/(1 + db_b) - 1 give per geometry
sigma(dVT) and sigma(dbeta/beta); the pair coefficient A fits sigma = A/sqrt(W*L) by least
squares through the origin in relative terms (each point weighted by 1/sigma, so the
large devices count as much as the small ones).  The residual is the rms relative
deviation of the measured sigmas from the fit; Monte-Carlo noise alone gives about
100/sqrt(2*runs) %.  The kit's dW, dL = 3 nm terms do not follow the area law, so the
beta fit carries a real residual.

The coefficients written to pelgrom.json are PAIR coefficients; mosmm.spice.j2 gives one
device 1/sqrt(2) of them.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from .. import BUILD, EstrimError
from .. import pdk
from .netlist import PELGROM
from .run import Job, run_many

# W/L in um: L >= 0.45 (n) / 0.40 (p), W <= 10 per finger; areas 0.5 to 100 um^2.
GEOMS = ((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (10.0, 1.0), (5.0, 5.0), (10.0, 10.0))
VGS = (0.8, 1.3)      # |VGS|: moderate and strong inversion, both saturated at |VDS| = 1.65 V
STEP = 0.002          # nominal sweep step, V
SPAN = 0.15           # the nominal sweep reaches this far beyond VGS: covers > 10 sigma of the smallest device
VDS = 1.65
POLS = {"nmos": ("sg13_hv_nmos", 1.0), "pmos": ("sg13_hv_pmos", -1.0)}
# Plausible pair A_VT band around the kit-notes figures (10.0 n, 6.8 p mV*um).
AVT_BAND = {"nmos": (8.5, 11.5), "pmos": (5.8, 7.8)}


def deck(pol: str, n_runs: int, seed: int, geoms=GEOMS) -> str:
    """The Monte-Carlo deck (n_runs > 0: a pair per geometry) or, with n_runs = 0, the
    nominal deck (one device per geometry, swept on the STEP grid, written by wrdata)."""
    dev, sgn = POLS[pol]
    mc = n_runs > 0
    sides = "ab" if mc else "a"
    lines = [f"* pelgrom {pol}: " + (f"{n_runs} runs of the kit mismatch Monte Carlo, seed {seed}"
                                     if mc else "nominal sweep"),
             f".lib {pdk.models_dir()}/cornerMOShv.lib mos_tt" + ("_mismatch" if mc else ""),
             ".option temp=27",
             # One thread: ngspice's OpenMP threads spin against each other when run_many
             # puts several decks on few cores (two decks on 2 cores ran 3x slower).
             ".options num_threads=1",
             f"vg g 0 dc {sgn * VGS[0]}"]
    for k, (w, l) in enumerate(geoms):
        for side in sides:
            lines += [f"vd{k}{side} d{k}{side} 0 dc {sgn * VDS}",
                      f"x{k}{side} d{k}{side} g 0 0 {dev} w={w}u l={l}u ng=1 m=1"]
    if not mc:
        lo, hi = VGS[0] - SPAN, VGS[1] + SPAN
        cur = " ".join(f"abs(vd{k}a#branch)" for k in range(len(geoms)))
        return "\n".join(lines + [".control", f"dc vg {sgn * lo} {sgn * hi} {sgn * STEP}",
                                   f"wrdata nominal.txt {cur}", 'echo "@@ done 1"',
                                   ".endc", ".end", ""])
    # echo does not take $&v[i], so each point gets its own scalar first.
    report = []
    for k in range(len(geoms)):
        for side in sides:
            v = f"vd{k}{side}#branch"
            report += [f"  let i0 = abs({v}[0])", f"  let i1 = abs({v}[1])",
                       f'  echo "@@ i{k}{side}0 $&i0"', f'  echo "@@ i{k}{side}1 $&i1"']
    lines += [".control",
              f"setseed {seed}",
              "let run = 0",
              f"while run < {n_runs}",
              "  reset",   # every run, the first included: redraws the agauss parameters
              f"  dc vg {sgn * VGS[0]} {sgn * VGS[1]} {sgn * (VGS[1] - VGS[0])}",
              *report,
              "  destroy all",
              "  let run = run + 1",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_nominal(run_dir) -> tuple[np.ndarray, np.ndarray]:
    """|VGS| grid and nominal |ID| per geometry (columns) from the nominal deck's wrdata."""
    d = np.loadtxt(run_dir / "nominal.txt", ndmin=2)
    return np.abs(d[:, 0]), d[:, 1::2]


def extract(i0, i1, v, inom):
    """Gate offset dVT (V) and current-factor scale db per device: ID = (1+db)*IDnom(V-dVT)
    at VGS[0] and VGS[1] (see module doc).  v, inom: the nominal sweep of this geometry."""
    i0, i1 = np.asarray(i0, float), np.asarray(i1, float)
    li = np.log(inom)
    d = np.arange(-SPAN, SPAN + STEP / 2, STEP / 4)
    ratio = np.interp(VGS[1] - d, v, li) - np.interp(VGS[0] - d, v, li)   # rises with d
    lr = np.log(i1 / i0)
    if np.any(lr < ratio[0]) or np.any(lr > ratio[-1]):
        raise EstrimError(f"a device's VT moved more than {SPAN * 1e3:.0f} mV from nominal: "
                          "mismatch out of range, check the model library")
    dvt = np.interp(lr, ratio, d)
    return dvt, i0 / np.exp(np.interp(VGS[0] - dvt, v, li)) - 1


def fit_area_law(areas, sigmas) -> tuple[float, float]:
    """A and rms relative residual (%) of sigma = A/sqrt(area), relative least squares through 0."""
    x = 1 / np.sqrt(np.asarray(areas, float))
    s = np.asarray(sigmas, float)
    if x.size < 2 or x.size != s.size or not np.all(s > 0) or not np.all(np.isfinite(x)):
        raise EstrimError(f"area-law fit needs >= 2 matching positive sigmas and areas, got {list(s)} / {list(areas)}")
    a = np.sum(x / s) / np.sum(x ** 2 / s ** 2)
    return float(a), float(100 * np.sqrt(np.mean((s / (a * x) - 1) ** 2)))


def fit(n_runs: int = 800, quiet: bool = False, seed: int = 1, geoms=GEOMS, write: bool = True,
        work=None) -> dict:
    """Run the Monte Carlo (decks in work, default build/pelgrom), fit A_VT and A_beta per
    polarity, print the table (unless quiet) and write pelgrom.json (if write)."""
    if not isinstance(n_runs, int) or n_runs < 10:
        raise EstrimError(f"n_runs must be an integer >= 10 (a sigma needs samples), got {n_runs!r}")
    for w, l in geoms:
        if not (0.3 <= w <= 10 and 0.45 <= l <= 10):
            raise EstrimError(f"geometry W={w} L={l} um outside the kit's range (W 0.3-10, L 0.45-10 um)")
    t0 = time.time()
    root = Path(work) if work else BUILD / "pelgrom"
    jobs = [Job(f"{pol} {kind}", deck(pol, n, seed + i, geoms), root / f"{pol}_{kind}")
            for i, pol in enumerate(POLS) for kind, n in (("mc", n_runs), ("nominal", 0))]
    run_many(jobs, label="pelgrom", quiet=quiet)
    out = {"source": (f"fitted by estrim.spice.pelgrom to the kit's mos_tt_mismatch Monte Carlo: "
                      f"{n_runs} runs per geometry, setseed {seed} (n) / {seed + 1} (p), 27 C, "
                      f"|VDS| {VDS} V, gate offset and current-factor scale against the nominal device "
                      f"at |VGS| {VGS[0]}/{VGS[1]} V; pair coefficients (one device carries 1/sqrt(2))")}
    for i, pol in enumerate(POLS):
        job, nom = jobs[2 * i], jobs[2 * i + 1]
        v, inom = read_nominal(nom.run_dir)
        r = job.results
        rows = []
        for k, (w, l) in enumerate(geoms):
            try:
                da, ba = extract(r[f"i{k}a0"], r[f"i{k}a1"], v, inom[:, k])
                db, bb = extract(r[f"i{k}b0"], r[f"i{k}b1"], v, inom[:, k])
            except KeyError as e:
                raise EstrimError(f"ngspice run {job.name} reported no {e} (see {job.run_dir}/ngspice.log)")
            if len(da) != n_runs or len(db) != n_runs:
                raise EstrimError(f"{job.name}: {min(len(da), len(db))} of {n_runs} runs reported "
                                  f"(see {job.run_dir}/ngspice.log)")
            rows.append({"w_um": w, "l_um": l,
                         "sigma_dvt_mV": float(1e3 * np.std(da - db, ddof=1)),
                         "sigma_dbeta_pct": float(100 * np.std((1 + ba) / (1 + bb) - 1, ddof=1))})
        areas = [g["w_um"] * g["l_um"] for g in rows]
        avt, rvt = fit_area_law(areas, [g["sigma_dvt_mV"] for g in rows])
        ab, rb = fit_area_law(areas, [g["sigma_dbeta_pct"] for g in rows])
        out[pol] = {"avt_mVum": round(avt, 3), "abeta_pctum": round(ab, 4),
                    "residual_pct": {"avt": round(rvt, 1), "abeta": round(rb, 1)},
                    "geometries": [{k: round(v, 4) for k, v in g.items()} for g in rows]}
    out["seconds"] = round(time.time() - t0, 1)
    if not quiet:
        print(table(out, n_runs))
    if write:
        PELGROM.write_text(json.dumps(out, indent=1) + "\n")
    return out


def table(res: dict, n_runs: int) -> str:
    lines = [f"{'pol':5} {'W um':>5} {'L um':>5} {'sdVT mV':>8} {'fit':>7} {'sdb/b %':>8} {'fit':>7}"]
    for pol in POLS:
        p = res[pol]
        for g in p["geometries"]:
            sq = math.sqrt(g["w_um"] * g["l_um"])
            lines.append(f"{pol:5} {g['w_um']:5.1f} {g['l_um']:5.2f} {g['sigma_dvt_mV']:8.3f} "
                         f"{p['avt_mVum'] / sq:7.3f} {g['sigma_dbeta_pct']:8.4f} {p['abeta_pctum'] / sq:7.4f}")
        lines.append(f"{pol}: A_VT {p['avt_mVum']:.2f} mV*um (residual {p['residual_pct']['avt']:.1f} %), "
                     f"A_beta {p['abeta_pctum']:.3f} %*um (residual {p['residual_pct']['abeta']:.1f} %)")
    lines.append(f"{n_runs} runs per geometry; Monte-Carlo noise alone ~{100 / math.sqrt(2 * n_runs):.1f} % "
                 f"per sigma; {res['seconds']} s")
    return "\n".join(lines)


def main(argv=None) -> int:
    """Command line; EstrimError propagates (the caller prints it as one line)."""
    if argv is None:
        argv = sys.argv[1:]
        if argv[:1] == ["pelgrom"]:     # called as 'estrim pelgrom', which passes no argv
            argv = argv[1:]
    ap = argparse.ArgumentParser(prog="python -m estrim.spice.pelgrom", description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=800, help="Monte-Carlo runs per geometry")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--quiet", action="store_true")
    a = ap.parse_args(argv)
    fit(a.runs, a.quiet, a.seed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EstrimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
