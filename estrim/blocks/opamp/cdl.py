"""CDL of the op-amp for LVS, from the same CONN table and params.json as the simulation netlist.

LVS compares against the kit's plain devices (the mismatch wrappers are for simulation only), and
against every unit the layout draws: the dummies of the floorplan are listed too, all terminals on
the rail of their row, so the comparison sees exactly the drawn transistor count.
"""
from __future__ import annotations

from pathlib import Path

from ... import BUILD, EstrimError
from ...layout.mos import DUMMY
from .layout import PINS, TOP, plan
from .netlist import CONN, params as load

MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def _u(v: float) -> str:
    return f"{v:.6g}u"


def cdl_text(p: dict | None = None) -> str:
    p = p or load()
    devs = p["devices"]
    lines = [f"* {TOP}: written by estrim.blocks.opamp.cdl from params.json and the CONN table",
             f".SUBCKT {TOP} {' '.join(PINS)}"]
    for name, (d, g, s, b) in CONN.items():
        dv = devs[name]
        if dv["type"] not in MODEL:
            raise EstrimError(f"{name}: device type must be 'n' or 'p', not {dv['type']!r}")
        lines.append(f"M{name} {d} {g} {s} {b} {MODEL[dv['type']]} W={_u(dv['w'])} L={_u(dv['l'])} "
                     f"ng={int(dv['ng'])} m={int(dv['m'])}")
    pl = plan(p)
    k = 0
    for row in pl["nmos"] + pl["pmos"]:
        for slot in row.pattern:
            if slot == DUMMY:
                k += 1
                n = row.dummy_net
                lines.append(f"Mdummy{k} {n} {n} {n} {n} {MODEL[row.kind]} W={_u(row.w)} L={_u(row.l)} ng=1 m=1")
    rz, cc = p["passives"]["rz"], p["passives"]["cc"]
    lines.append(f"Rrz n2 nz vss rppd w={_u(rz['w'])} l={_u(rz['l'])} m=1")
    lines.append(f"Ccc nz out cap_cmim w={_u(cc['w'])} l={_u(cc['l'])} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(p: dict | None = None, out: Path | str | None = None) -> Path:
    out = Path(out) if out else BUILD / "opamp" / f"{TOP}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cdl_text(p))
    return out
