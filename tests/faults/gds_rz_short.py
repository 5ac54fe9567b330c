"""Deliberate test bug: a Metal1 strap over a resistor's body joining its two heads, in a GDS copy.

It breaks the resistor: its two terminal nets become one.  On the op-amp the only rppd is the
compensation zero resistor Rz, so n2 and nz are shorted: LVS must fail on the merged nets, and the
R+C extraction of the copy (two ports on one net) must measure a phase margin below the limit.
The strap is 0.3 um wide, from one head pad's centre to the other's.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from . import _gds

STRAP_W_UM = 0.3


def plant(gds_in: Path | str, gds_out: Path | str, cell: str = "rppd") -> str:
    """Write the GDS copy with the one `cell` resistor of the top cell shorted; returns what changed."""
    ly, top = _gds.read(gds_in)
    res = [i for i in top.each_inst() if _gds.base_name(i.cell).startswith(cell)]
    if len(res) != 1:
        raise ValueError(f"{gds_in}: {len(res)} {cell} instances in {top.name}, one expected")
    inst = res[0]
    m1 = _gds.layer(ly, "Metal1")
    pads = sorted((s.dbbox().transformed(inst.dcplx_trans) for s in _gds.boxes(inst.cell, m1)),
                  key=lambda b: (b.center().y, b.center().x))
    if len(pads) != 2:
        raise ValueError(f"{cell} at {inst.dbbox().center()} has {len(pads)} Metal1 head pads, two expected")
    lo, hi = pads[0].center(), pads[1].center()
    if abs(lo.x - hi.x) > ly.dbu / 2:
        raise ValueError(f"{cell} at {inst.dbbox().center()}: heads not one above the other; no straight strap")
    top.shapes(m1).insert(kdb.DBox(lo.x - STRAP_W_UM / 2, lo.y, lo.x + STRAP_W_UM / 2, hi.y))
    _gds.write(ly, gds_out)
    return f"{cell} at x={lo.x:.3f} um: Metal1 strap y={lo.y:.3f}..{hi.y:.3f} um joins its heads"
