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


def deck(bench: str, corner: Corner, p: dict | None = None, mismatch: bool = False,
         opamp_text: str | None = None, **extra) -> str:
    """opamp_text replaces the transistor-level op-amp (a behavioural model or an extracted netlist)."""
    p = p or netlist.params()
    return render(HERE / f"{bench}.cir.j2", bench=bench, corner=corner, mismatch=mismatch,
                  opamp=opamp_text or netlist.include_text(p), ibias=p["ibias"], nodes=NODES, **extra)


def job(bench: str, corner: Corner, p: dict | None = None, tag: str = "", **extra) -> Job:
    sub = f"{tag}/" if tag else ""
    return Job(name=f"opamp {corner.name} {bench}", deck=deck(bench, corner, p, **extra),
               run_dir=BUILD / "opamp" / "runs" / f"{sub}{corner.name}" / bench)
