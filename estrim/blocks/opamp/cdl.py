"""CDL of the op-amp for LVS, from the same CONN table and params.json as the simulation netlist.

LVS compares against the kit's plain devices (the mismatch wrappers are for simulation only), and
against every unit the layout draws: the dummies of the floorplan are listed too, all terminals on
the rail of their row, so the comparison sees exactly the drawn transistor count.
"""
from __future__ import annotations

from pathlib import Path

from ... import EstrimError
from ...signoff.cdl import dummy_lines, mos_lines, u as _u, write
from ...spice.netlist import subckt_pins
from .layout import PINS, TOP, plan
from .netlist import CONN, params as load, subckt


def cdl_text(p: dict | None = None) -> str:
    p = p or load()
    devs = p["devices"]
    # The pin order is declared once (specs/opamp.toml): the simulation subcircuit must agree with it.
    sim = subckt_pins(subckt(p), TOP)
    if sim != list(PINS):
        raise EstrimError(f"{TOP} simulation pins {' '.join(sim)} differ from the order declared in "
                          f"specs/opamp.toml: {' '.join(PINS)}")
    lines = [f"* {TOP}: written by estrim.blocks.opamp.cdl from params.json and the CONN table",
             f".SUBCKT {TOP} {' '.join(PINS)}"]
    lines += mos_lines(devs, CONN)
    pl = plan(p)
    lines += dummy_lines(pl)
    rz, cc = p["passives"]["rz"], p["passives"]["cc"]
    lines.append(f"Rrz n2 nz vss rppd w={_u(rz['w'])} l={_u(rz['l'])} m=1")
    lines.append(f"Ccc nz out cap_cmim w={_u(cc['w'])} l={_u(cc['l'])} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(p: dict | None = None, out: Path | str | None = None) -> Path:
    return write(cdl_text(p), "opamp", TOP, out)
