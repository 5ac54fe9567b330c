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


# Short form: typical, and the extremes of sense current and resistance placement: slow MOS,
# hot, low supply, high-sheet passives on the slow ramp (least current, read during the ramp);
# fast MOS, cold, high supply, low-sheet passives on the fast ramp (most current); and the
# skewed corners at the opposite temperature/resistance ends.
SHORT = ("tt_27C_3v3_restyp_fast", "ss_125C_2v7_reswcs_slow", "ff_m40C_3v6_resbcs_fast",
         "sf_m40C_2v7_resbcs_slow", "fs_125C_3v6_reswcs_fast")


def short_grid() -> list[FuseCorner]:
    return [parse(n) for n in SHORT]


def link_values(pattern: int, p: dict) -> list[float]:
    """Bit i blown (1) at the bottom of the blown band, intact (0) at the top of the intact band."""
    return [p["blown"]["min_ohm"] if (pattern >> i) & 1 else p["link"]["max_ohm"] for i in range(8)]


def pattern_deck(fc: FuseCorner, pat: int, p: dict | None = None, fault: str | None = None) -> str:
    """One pattern per deck: a transient that stalls on one pattern cannot take the others with
    it, and the decks run side by side."""
    p = p or netlist.params()
    if not 0 <= pat <= 255:
        raise EstrimError(f"fuse pattern {pat}: must be a byte, 0..255")
    sub = netlist.subckt(p, links=link_values(pat, p), fault=fault, tag="_0")
    t_end = fc.t_ramp + 4e-6
    return render(HERE / "pattern.cir.j2", fc=fc, pattern=pat, fuse=sub,
                  r_intact=p["link"]["max_ohm"], r_blown=p["blown"]["min_ohm"], t_end=t_end,
                  tstep=1e-9, tmax=5e-9)


def pattern_job(fc: FuseCorner, pat: int, p: dict | None = None, fault: str | None = None,
                tag: str = "") -> Job:
    sub = f"{tag}/" if tag else ""
    return Job(name=f"fuse {fc.name} {pat:#04x}", deck=pattern_deck(fc, pat, p, fault),
               run_dir=BUILD / "fuse" / "runs" / f"{sub}{fc.name}" / f"pattern_{pat:02x}")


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
