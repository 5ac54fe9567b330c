"""CDL of the trim DAC for LVS, from the same template and params.json as the simulation netlist.

LVS compares against the kit's plain devices (the mismatch wrappers are for simulation only), and
against every unit the layout draws: the floorplan's dummies (row ends and spare array cells) are
listed too, all terminals on the rail of their row.
"""
from __future__ import annotations

from pathlib import Path

from ... import BUILD, EstrimError
from ...layout.mos import DUMMY
from .layout import TOP, connections, plan
from .netlist import PINS, params as load

MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def _u(v: float) -> str:
    return f"{v:.6g}u"


def cdl_text(p: dict | None = None) -> str:
    p = p or load()
    devs = p["devices"]
    conn, res = connections(p)
    pl = plan(p)          # also validates the sizes
    lines = [f"* {TOP}: written by estrim.blocks.trimdac.cdl from params.json and trimdac.spice.j2",
             f".SUBCKT {TOP} {' '.join(PINS)}"]
    for name, (d, g, s, b) in conn.items():
        dv = devs[name]
        lines.append(f"M{name} {d} {g} {s} {b} {MODEL[dv['type']]} W={_u(dv['w'])} L={_u(dv['l'])} "
                     f"ng={int(dv['ng'])} m={int(dv['m'])}")
    for name, (a, b, body) in res.items():
        if name != "rd":
            raise EstrimError(f"trim DAC template has a resistor {name} the layout does not draw")
        lines.append(f"R{name} {a} {b} {body} rppd w={_u(p['rd']['w'])} l={_u(p['rd']['l'])} m=1")
    k = 0
    for row in pl["nmos"] + pl["pmos"]:
        for slot in row.pattern:
            if slot == DUMMY:
                k += 1
                n = row.dummy_net
                lines.append(f"Mdummy{k} {n} {n} {n} {n} {MODEL[row.kind]} W={_u(row.w)} L={_u(row.l)} ng=1 m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(p: dict | None = None, out: Path | str | None = None) -> Path:
    out = Path(out) if out else BUILD / "trimdac" / f"{TOP}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cdl_text(p))
    return out
