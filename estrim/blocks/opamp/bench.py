"""The op-amp's benches: render a template for a corner, run it, return its figures."""
from __future__ import annotations

from pathlib import Path

from ... import BUILD
from ...pdk import Corner
from ...spice.netlist import render
from ...spice.run import Job
from . import netlist

HERE = Path(__file__).resolve().parent / "benches"
BENCHES = ("closedloop", "rejection", "loopgain", "noise", "slew", "startup")
# Nodes whose voltages the safe-operating check needs (x1 is the op-amp in every bench)
NODES = ("cm", "inn", "out", "vdd", "vss", "ibias", "x1.n1", "x1.n2", "x1.tail", "x1.nz")
# The slew bench's output must come this close (V) to each level of its 1 V step before the next
# edge, else its slew and settling figures are not measured: an output that clips short of a level
# gives 20-80 % times of a step it did not make
SLEW_REACH = 10e-3


def deck(bench: str, corner: Corner, p: dict | None = None, mismatch: bool = False,
         opamp_text: str | None = None, **extra) -> str:
    """opamp_text replaces the transistor-level op-amp (a behavioural model or an extracted netlist)."""
    p = p or netlist.params()
    return render(HERE / f"{bench}.cir.j2", bench=bench, corner=corner, mismatch=mismatch,
                  opamp=opamp_text or netlist.include_text(p), ibias=p["ibias"], nodes=NODES,
                  slew_reach=SLEW_REACH, **extra)


def job(bench: str, corner: Corner, p: dict | None = None, tag: str = "", **extra) -> Job:
    """The op-amp's check reads a figure a bench did not report, and every figure of a bench whose
    analysis ngspice aborted, as "not measured" at that corner (its rows fail, printed with the
    reason; the other corners' figures still print), so its jobs do not raise on either."""
    sub = f"{tag}/" if tag else ""
    return Job(name=f"opamp {corner.name} {bench}", deck=deck(bench, corner, p, **extra),
               run_dir=BUILD / "opamp" / "runs" / f"{sub}{corner.name}" / bench,
               missing_handled=True, aborts_handled=True)
