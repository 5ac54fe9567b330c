"""Deliberate test bug: one Metal3 spine slid sideways towards its left neighbour in a GDS copy.

It breaks the kit's Metal3 space rule (M3.b) and nothing else: the spine of `net` (the Metal3 pin box
under its label) moves left, with every top-cell shape lying wholly on its column (Metal3 drawn, pin
box and label, the Via2s and their Metal2 pads), until its gap to the next spine on the left is half
the kit's space.  The net stays connected, since its Metal2 tracks run under the moved vias; DRC must
name M3.b.  On the trim DAC the spine is t1, its left neighbour t0.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import PIN_DT, PIN_TEXT_DT, rules, snap

from . import _gds

RULE = "M3.b"
LAYERS = (("Metal2", 0), ("Via2", 0), ("Metal3", 0), ("Metal3", PIN_DT), ("Metal3", PIN_TEXT_DT))


def plant(gds_in: Path | str, gds_out: Path | str, net: str = "t1") -> str:
    """Write the GDS copy with the spine of `net` moved; returns what changed."""
    ly, top = _gds.read(gds_in)
    mine = _gds.pin_boxes(ly, top, net)
    if len(mine) != 1:
        raise ValueError(f"{gds_in}: {len(mine)} Metal3 pin boxes labelled {net}, one expected")
    col = mine[0]
    names = {s.text_string for s in _gds.texts(top, _gds.layer(ly, "Metal3", PIN_TEXT_DT))} - {net}
    left = [(b.right, n) for n in sorted(names) for b in _gds.pin_boxes(ly, top, n)
            if b.right <= col.left and b.top > col.bottom and b.bottom < col.top]
    if not left:
        raise ValueError(f"{gds_in}: no spine left of {net} beside it")
    right_edge, other = max(left)
    gap = col.left - right_edge
    space = rules()["Mn_b"]
    dx = -snap(gap - space / 2)
    if dx >= 0:
        raise ValueError(f"{net} is {gap:.3f} um from {other}: already within half the Metal3 space")
    moved = 0
    for name, dt in LAYERS:
        li = _gds.layer(ly, name, dt)
        for s in list(top.shapes(li).each()):
            b = s.dbbox()
            if col.contains(b.p1) and col.contains(b.p2):
                s.transform(kdb.DTrans(dx, 0.0))
                moved += 1
    _gds.write(ly, gds_out)
    return (f"{net} spine moved {-dx:.3f} um left ({moved} shapes): Metal3 gap to {other} "
            f"{snap(gap + dx):.3f} um, the kit's space {space} um")
