"""CDL of the bandgap for LVS, from the same CONN / HBT_CONN / RES_CONN tables and params.json as the
simulation netlist, listing every unit the layout draws (MOS, HBT and resistor dummies on vss / their
well's net).

The HBTs: the layout draws a ratio 1:N as N+1 equal npn13G2 units (Nx=1 each, one emitter of the
kit's fixed we x le) so that they can share a centroid; the kit's LVS extracts parallel units as one
device with Nx=1 and m = units, so that is what is written here: `Q... npn13G2 we= le= Nx=1 m=<nx>`.
The simulation netlist's single `Nx=<nx>` device is the same emitter area: measured (ngspice, hbt_typ,
diode-connected at 5 uA) one Nx=8 device and eight Nx=1 in parallel differ by under 2 uV in VBE at
-40, 27 and 125 C.  The CDL states what the layout really is.
"""
from __future__ import annotations

from pathlib import Path

from ...layout import hbt as hbtlay
from ...layout.mos import DUMMY
from ...signoff.cdl import dummy_lines, mos_lines, u as _u, write
from .layout import TOP, plan
from .netlist import CONN, HBT_CONN, PINS, RES_CONN, params as load


def _q(name: str, terms, m: int) -> str:
    return (f"Q{name} {' '.join(terms)} npn13G2 we={_u(hbtlay.WE)} le={_u(hbtlay.LE)} Nx=1 m={m}")


def cdl_text(p: dict | None = None) -> str:
    p = p or load()
    pl = plan(p)          # also validates the sizes
    lines = [f"* {TOP}: written by estrim.blocks.bandgap.cdl from params.json and the netlist tables",
             f".SUBCKT {TOP} {' '.join(PINS)}"]
    lines += mos_lines(p["devices"], CONN)
    lines += dummy_lines(pl)
    for name, n in pl["hbt_counts"].items():
        lines.append(_q(name, HBT_CONN[name], n))
    n_dummy = sum(row.count(DUMMY) for row in pl["hbt_grid"])
    if n_dummy:
        lines.append(_q("dummy", ("vss",) * 4, n_dummy))
    for name, r in p["resistors"].items():
        a, b = RES_CONN[name]
        ns = int(r["nseg"])
        for i in range(ns):
            na = a if i == 0 else f"{name}_{i}"
            nb = b if i == ns - 1 else f"{name}_{i + 1}"
            lines.append(f"R{name}_{i} {na} {nb} vss rppd w={_u(r['w'])} l={_u(r['l'])} m=1")
    for k, (n, like) in enumerate(s for s in pl["strips"] if s[0] == DUMMY):
        r = p["resistors"][like]
        lines.append(f"Rdummy_r{k} vss vss vss rppd w={_u(r['w'])} l={_u(r['l'])} m=1")
    cc = p["cc"]
    lines.append(f"Ccc ng vss cap_cmim w={_u(cc['w'])} l={_u(cc['l'])} m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(p: dict | None = None, out: Path | str | None = None) -> Path:
    return write(cdl_text(p), "bandgap", TOP, out)
