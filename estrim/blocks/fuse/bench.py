"""The fuse read-pattern bench and the comparator offset Monte Carlo."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import BUILD, EstrimError
from ... import pdk
from ...spice.netlist import render
from ...spice.run import Job
from . import netlist

HERE = Path(__file__).resolve().parent / "benches"
# Supply ramps 0 -> vdd.  The slow one is 20x the fast one and longer than the whole read, so
# the POR trips on the ramp itself and the read runs while the supply is still rising (the case a
# slow supply makes hard); a longer ramp adds nothing the 20 us one does not already exercise.
RAMPS = {"fast": 1e-6, "slow": 20e-6}
PATTERN_SEED = 5
FIXED_PATTERNS = (0x00, 0xFF, 0x55, 0xAA)


def patterns() -> list[int]:
    """0x00 0xFF 0x55 0xAA and two fixed-seed random bytes."""
    rng = np.random.default_rng(PATTERN_SEED)
    return list(FIXED_PATTERNS) + [int(x) for x in rng.integers(0, 256, 2)]


@dataclass(frozen=True)
class FuseCorner:
    """A MOS corner, temperature and supply (pdk.Corner) with an independent RES corner and a ramp."""
    base: pdk.Corner
    res: str
    ramp: str

    @property
    def name(self) -> str:
        return f"{self.base.name}_res{self.res}_{self.ramp}"

    temp = property(lambda self: self.base.temp)
    vdd = property(lambda self: self.base.vdd)
    t_ramp = property(lambda self: RAMPS[self.ramp])

    def lib_lines(self, mismatch: bool = False) -> str:
        m = pdk.models_dir()
        sfx = "_mismatch" if mismatch else ""
        return "\n".join([f".lib {m}/cornerMOShv.lib mos_{self.base.mos}{sfx}",
                          f".lib {m}/cornerHBT.lib hbt_typ", f".lib {m}/cornerRES.lib res_{self.res}{sfx}",
                          f".lib {m}/cornerCAP.lib cap_typ"])


def parse(name: str) -> FuseCorner:
    """<mos>_<temp>C_<v>v<d>_res<typ|bcs|wcs>_<fast|slow>."""
    parts = name.strip().split("_")
    if len(parts) != 5 or not parts[3].startswith("res") or parts[4] not in RAMPS:
        raise EstrimError(f"unknown fuse corner '{name}': write e.g. ss_125C_2v7_reswcs_slow")
    res = parts[3][3:]
    if res not in pdk.RES_CORNERS:
        raise EstrimError(f"unknown RES corner '{res}' in '{name}': one of {'/'.join(pdk.RES_CORNERS)}")
    return FuseCorner(pdk.parse_corner("_".join(parts[:3])), res, parts[4])


def full_grid() -> list[FuseCorner]:
    return [FuseCorner(c, r, rp) for c in pdk.full_grid() for r in pdk.RES_CORNERS for rp in RAMPS]


# Short form: the kit-paired corners (tt/typ 27 C 3.3 V, ss/wcs 125 C 2.7 V, ff/bcs -40 C 3.6 V:
# least and most sense current, resistances at both band edges) on both ramps.
SHORT = tuple(f"{c}_res{pdk.PAIRING[c.split('_')[0]]}_{r}" for c in pdk.SHORT_CORNERS for r in RAMPS)


def short_grid() -> list[FuseCorner]:
    return [parse(n) for n in SHORT]


def link_values(pattern: int, p: dict) -> list[float]:
    """Bit i blown (1) at the bottom of the blown band, intact (0) at the top of the intact band."""
    return [p["blown"]["min_ohm"] if (pattern >> i) & 1 else p["link"]["max_ohm"] for i in range(8)]


# Devices whose voltages are set by the sense currents (bias, legs, comparator input stage): they
# must hold the kit rating at every supply.  The rest switch rail to rail (logic, latches, the
# comparator's second stage, delay legs, POR, the bias switches): one device of each gate carries
# the supply.
SENSE_DEVICES = {"mb", "mf", "mr", "mfc", "mrc", "mt", "m1", "m2", "m3", "m4", "prog"}
BENCH_PORTS = {"vdd": "vdd", "vss": "vss", "fsrc": "fsrc", "read_done": "done",
               **{f"prog{i}": "pg" for i in range(8)}, **{f"fuse{i}": f"f{i}" for i in range(8)}}


def flat_mos(sub: str, top: str = "estrim_fuse8_0", inst: str = "x") -> list[tuple[str, str, tuple[str, str, str]]]:
    """Every MOS of the rendered subcircuits, flattened as the bench instantiates them:
    (hierarchical name, group 'sense'|'logic', (drain, gate, source) as ngspice node names)."""
    cells, cur = {}, None
    for line in sub.splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            cur = cells[w[1]] = {"ports": w[2:], "lines": []}
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(w)
    if top not in cells:
        raise EstrimError(f"fuse bench: subcircuit {top} not in the netlist")
    out = []

    def walk(cell, path, nets):
        def node(n):
            return nets.get(n, f"{path}.{n}")
        for w in cells[cell]["lines"]:
            if w[0][0].lower() != "x":
                continue
            model = next((t for t in w[1:] if "=" not in t and (t.startswith("sg13_hv_") or t in cells)), None)
            if model in cells:
                ports = w[1:1 + len(cells[model]["ports"])]
                walk(model, f"{path}.{w[0]}", dict(zip(cells[model]["ports"], map(node, ports))))
            elif model and model.startswith("sg13_hv_"):
                name = w[0][1:]
                out.append((f"{path}.{w[0]}", "sense" if name in SENSE_DEVICES else "logic",
                            tuple(node(n) for n in w[1:4])))
    walk(top, inst, {p: BENCH_PORTS.get(p, p) for p in cells[top]["ports"]})
    return out


def deck_nodes(sub: str) -> list[str]:
    return sorted({n for _, _, dgs in flat_mos(sub) for n in dgs} - {"vss"})


def pattern_sub(pat: int, p: dict) -> str:
    return netlist.subckt(p, links=link_values(pat, p), tag="_0")


def soa(results: dict, sub: str) -> dict:
    """{group: (worst |V|, 'device VXX at lat|end')} over the two sampled instants; NaN if a node is missing."""
    nodes = deck_nodes(sub)
    worst = {"sense": (0.0, ""), "logic": (0.0, "")}
    for tag, when in (("na", "lat"), ("ne", "end")):
        v = {"vss": 0.0}
        for i, n in enumerate(nodes):
            x = results.get(f"{tag}{i}")
            v[n] = float(x[0]) if x else float("nan")
        for dev, grp, (d, g, s_) in flat_mos(sub):
            for label, val in (("VDS", v[d] - v[s_]), ("VGS", v[g] - v[s_]), ("VGD", v[g] - v[d])):
                if val != val:
                    worst[grp] = (float("nan"), f"{dev} {label} at {when}: not measured")
                elif worst[grp][0] == worst[grp][0] and abs(val) > worst[grp][0]:
                    worst[grp] = (abs(val), f"{dev} {label} at {when}")
    return worst


# Integration settings, tried in turn on a deck whose transient stalls ("timestep too small"): the
# stall was seen at the POR trip on one of the divider's nodes, on one deck in ten or so, and
# moves with any setting; the next setting has always run through.  Every try is a full run
# judged on its own figures; the one used is reported.
NUMERICS = ("reltol=1e-4", "reltol=2e-4", "reltol=1e-4 trtol=1")


def stalled(job) -> bool:
    log = job.run_dir / "ngspice.log"
    return "tdone" not in job.results or (log.is_file() and "Timestep too small" in log.read_text())


def pattern_deck(fc: FuseCorner, pat: int, p: dict | None = None, numerics: str = NUMERICS[0]) -> str:
    """One pattern per deck: a transient that stalls on one pattern cannot take the others with
    it, and the decks run side by side."""
    p = p or netlist.params()
    if not 0 <= pat <= 255:
        raise EstrimError(f"fuse pattern {pat}: must be a byte, 0..255")
    sub = netlist.subckt(p, links=link_values(pat, p), tag="_0")
    t_end = fc.t_ramp + 4e-6
    nodes = deck_nodes(sub)
    return render(HERE / "pattern.cir.j2", fc=fc, pattern=pat, fuse=sub, nodes=nodes,
                  r_intact=p["link"]["max_ohm"], r_blown=p["blown"]["min_ohm"], t_end=t_end,
                  tstep=1e-9, tmax=5e-9, numerics=numerics)


def pattern_job(fc: FuseCorner, pat: int, p: dict | None = None, tag: str = "", attempt: int = 0) -> Job:
    sub = f"{tag}/" if tag else ""
    try_dir = f"_try{attempt}" if attempt else ""
    return Job(name=f"fuse {fc.name} {pat:#04x}", deck=pattern_deck(fc, pat, p, NUMERICS[attempt]),
               run_dir=BUILD / "fuse" / "runs" / f"{sub}{fc.name}" / f"pattern_{pat:02x}{try_dir}",
               aborts_handled=True)   # a stalled transient is re-run with the next NUMERICS (a fixed list)


MC_SEED = 11
MC_RUNS = 50
MC_SWEEP = (0.0, -0.04, -0.0004)   # V on fsrc, past the largest sense differential; meas interpolates the 0.4 mV steps


def mc_deck(fc: FuseCorner, mc: bool, p: dict | None = None, n_runs: int = MC_RUNS) -> str:
    """The blown-state cell (link at the bottom of the blown band): its flip point is the sense
    differential the comparator sees, less its offset."""
    p = p or netlist.params()
    sub = netlist.subckt(p, links=[p["blown"]["min_ohm"]] * 8, tag="_mc")
    return render(HERE / "offset_mc.cir.j2", fc=fc, libs=fc.lib_lines(mismatch=mc), fuse=sub,
                  bitname="fuse_bit_mc_0", r_link=p["blown"]["min_ohm"], mc=mc, seed=MC_SEED,
                  n_runs=n_runs, sweep=MC_SWEEP)


def mc_key(fc: FuseCorner) -> str:
    """The offset depends on MOS corner, temperature, supply and RES corner, not on the ramp."""
    return f"{fc.base.name}_res{fc.res}"


def mc_jobs(fc: FuseCorner, p: dict | None = None, n_runs: int = MC_RUNS, tag: str = "") -> list[Job]:
    sub = f"{tag}/" if tag else ""
    d = BUILD / "fuse" / "runs" / f"{sub}{mc_key(fc)}"
    return [Job(name=f"fuse {mc_key(fc)} nominal", deck=mc_deck(fc, False, p), run_dir=d / "nominal"),
            Job(name=f"fuse {mc_key(fc)} mc", deck=mc_deck(fc, True, p, n_runs), run_dir=d / "mc")]
