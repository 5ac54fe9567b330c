"""CDL of the trim DAC for LVS, from the same template and params.json as the simulation netlist.

LVS compares against the kit's plain devices (the mismatch wrappers are for simulation only), and
against every unit the layout draws: the floorplan's dummies (row ends and spare array cells) are
listed too, all terminals on the rail of their row.
"""
from __future__ import annotations

from pathlib import Path

from ... import EstrimError
from ...signoff.cdl import dummy_lines, mos_lines, u as _u, write
from ...spice.netlist import subckt_pins
from .layout import TOP, connections, plan
from .netlist import PINS, params as load, subckt


def cdl_text(p: dict | None = None) -> str:
    p = p or load()
    devs = p["devices"]
    # The pin order is declared once (specs/trimdac.toml): the simulation subcircuit must agree with it.
    sim = subckt_pins(subckt(p), TOP)
    if sim != list(PINS):
        raise EstrimError(f"{TOP} simulation pins {' '.join(sim)} differ from the order declared in "
                          f"specs/trimdac.toml: {' '.join(PINS)}")
    conn, res = connections(p)
    pl = plan(p)          # also validates the sizes
    lines = [f"* {TOP}: written by estrim.blocks.trimdac.cdl from params.json and trimdac.spice.j2",
             f".SUBCKT {TOP} {' '.join(PINS)}"]
    lines += mos_lines(devs, conn)
    for name, (a, b, body) in res.items():
        if name != "rd":
            raise EstrimError(f"trim DAC template has a resistor {name} the layout does not draw")
        lines.append(f"R{name} {a} {b} {body} rppd w={_u(p['rd']['w'])} l={_u(p['rd']['l'])} m=1")
    lines += dummy_lines(pl)
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(p: dict | None = None, out: Path | str | None = None) -> Path:
    return write(cdl_text(p), "trimdac", TOP, out)
