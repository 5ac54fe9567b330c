"""The top-level power-up bench: render, name and place the jobs."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ... import BUILD
from ...pdk import Corner
from ...spice.netlist import render
from ...spice.run import Job
from ..fuse import netlist as fuse_netlist
from . import netlist

HERE = Path(__file__).resolve().parent / "benches"
# Supply ramp, then POR + read (< 5 us by the fuse spec) + the bandgap's start-up and the op-amp's
# settling: measured at the three short corners, read_done 5.2-6.4 us and, in the samples probed, the
# offset within 1 uV of its final value by 9.2 us (ss_125C_2v7); the window ends at twice that.  The
# offset and the steady current are averages over the last T_AVG, where the unsettled row also checks
# that VREF and the offset have stopped moving.
T_RAMP = 5e-6
T_STOP = 20e-6
T_AVG = 2e-6
T_STEP = 100e-9
# Largest time step: after the read every node is static and the step grows to this (at the default,
# T_STEP, the settled tail took half of the points)
T_MAX = 0.5e-6
# With the op-amp's extracted netlist (Magic R+C) the 0.5 us step left the offset ringing at about
# 50 kHz (0.3 mV pp over 40-60 us at tt, every power-up unsettled); at 0.1 us, or 50 ns, the same
# part settles by 14 us to the same value (1.7091 mV), flat to 0.3 uV: an integration artefact of
# the long step on the extracted RC network, not the circuit.  728 points a power-up at 0.1 us.
T_MAX_EXTRACTED = 0.1e-6
C_LOAD = "5p"
# Accepted time points allowed per power-up: a settled one takes 350-620 (measured at the three
# short corners).  A power-up that does not settle is stopped there, not retried, and fails the
# unsettled row: before 24a640d the bandgap's start-up relaxed at ff_m40C_3v6 (VREF 0.95 -> 0.35 V
# and back, the start-up node swinging 3 V), 6,900 points and 39,000 Newton iterations in a 50 us
# window, and a deck of such samples ran for over 18 minutes.
MAX_POINTS = 1500
# When a transient stops short on a collapsed time step (during the ramp, at the bandgap's pg, ibias,
# vref or HBT q1: 12 of 163 power-ups of a short run at tt and ff), the same part is powered up again
# on a slightly different supply ramp; integrator options did not move the stall, the ramp does.  The
# attempt used is reported.
RETRIES = [T_RAMP, 4e-6, 6e-6, 3e-6]


@dataclass
class Run:
    label: str
    seed: int                      # the kit mismatch draw of this sample (setseed before reset)
    links: list = field(default_factory=list)   # 8 link resistances, Ohm


def bands() -> tuple[float, float]:
    """(intact link at the top of its band, blown link at the bottom of its band), Ohm, from the
    fuse block's own stated bands."""
    p = fuse_netlist.params()
    return float(p["link"]["max_ohm"]), float(p["blown"]["min_ohm"])


def tc_bits(tc_code: int) -> list[int]:
    """Fuse bits 6, 7 (tc0, tc1) for the bandgap's TC code: tc0 = bit 0 of the code."""
    if not 0 <= tc_code < 4:
        raise ValueError(f"TC code {tc_code} outside 0..3")
    return [tc_code & 1, tc_code >> 1 & 1]


def links_for(bits: list[int], tc_code: int = 0) -> list[float]:
    """Link resistances for trim bits t0..t5 (1 = blown) and the bandgap's TC code on links 6, 7;
    code 0 leaves both intact."""
    intact, blown = bands()
    b = list(bits) + [0] * (6 - len(bits)) + tc_bits(tc_code)
    return [blown if x else intact for x in b]


def job(corner: Corner, runs: list[Run], name: str, tag: str = "", dut: str | None = None,
        mismatch: bool = True, wave: bool = False, t_max: float = T_MAX, aids: bool = True) -> Job:
    intact, _ = bands()
    deck = render(HERE / "power_up.cir.j2", bench=name, corner=corner, dut=dut or netlist.text(bench_links=True),
                  runs=runs, links_intact=intact, t_ramp=T_RAMP, t_stop=T_STOP, t_avg=T_AVG, t_step=T_STEP,
                  t_max=t_max, max_points=MAX_POINTS, c_load=C_LOAD, mismatch=mismatch, wave=wave, retries=RETRIES,
                  aids=aids)
    run_dir = BUILD / "top" / "runs" / (f"{tag}/" if tag else "") / corner.name / name
    # Each power-up's transient is capped at MAX_POINTS by the deck itself (stop after, re-armed after
    # each reset) and read as unsettled; a transient that stops on a collapsed step is retried on the
    # next ramp of RETRIES (a fixed list), so the bench handles an aborted analysis itself.
    return Job(f"top {corner.name} {name}", deck, run_dir, aborts_handled=True)


def results(j: Job, n_runs: int, vdd: float) -> list[dict]:
    """Per run: offset (V), steady supply current (A, positive), read_done and POR release times (s),
    the supply current over the read window between them (A, positive: rdavg its average, rdpk its
    peak), the eight bits read at the end (1 above vdd/2, -1 if not reported), the attempt used
    (0 = the first), where its transient ended and its accepted time points."""
    r = j.results
    out = []
    for k in range(n_runs):
        g = lambda key: r.get(f"r{k}_{key}", [float("nan")])[0]
        out.append({"attempt": g("attempt"), "tend": g("tend"), "npts": g("npts"), "vref": g("vref"),
                    "vrefpp": g("vrefpp"), "vospp": g("vospp"), "off": g("off"), "idd": -g("idd"),
                    "tdone": g("tdone"), "tpor": g("tpor"), "rdavg": -g("rdavg"), "rdpk": -g("rdpk"),
                    "bits": [(1 if g(f"b{i}") > vdd / 2 else 0) if g(f"b{i}") == g(f"b{i}") else -1 for i in range(8)]})
    return out
