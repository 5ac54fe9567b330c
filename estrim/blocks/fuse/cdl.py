"""Flat CDL of the fuse read path for LVS, from the same rendered subcircuits as the simulation.

The layout is flat (one top cell), so the CDL is too: each instance's internal nets are named
<instance>_<net> (layout/spice.py), top-level nets keep their names.  Every dummy the floorplan
draws is listed with all terminals on its row's rail.
"""
from __future__ import annotations

from pathlib import Path

from ...signoff.cdl import MODEL, dummy_lines, u as _u, write
from .layout import TOP, plan



def cdl_text(p: dict | None = None) -> str:
    pl = plan(p=p)
    lines = [f"* {TOP}: written by estrim.blocks.fuse.cdl from the rendered fuse.spice.j2",
             f".SUBCKT {TOP} {' '.join(pl['pins'])}"]
    for name in sorted(pl["devices"]):
        for d in pl["devices"][name]:
            p = d.params
            if d.kind:
                dd, g, s, b = d.nets
                lines.append(f"M{d.name} {dd} {g} {s} {b} {d.model} W={_u(p['w'])} L={_u(p['l'])} "
                             f"ng={int(p['ng'])} m={int(p['m'])}")
            else:
                a, b, body = d.nets
                lines.append(f"R{d.name} {a} {b} {body} {d.model} w={_u(p['w'])} l={_u(p['l'])} m={int(p['m'])}")
    lines += dummy_lines(pl)
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(out: Path | str | None = None, p: dict | None = None) -> Path:
    return write(cdl_text(p), "fuse", TOP, out)
