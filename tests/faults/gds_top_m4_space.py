"""Deliberate test bug: a Metal4 scrap closer than the kit's Metal4 space to a stub of the top layout, in a GDS copy.

It breaks the kit's Metal4 space rule (M4.b) and nothing else: a 0.5 um Metal4 square, on no net,
is added above the left end of the lowest Metal4 stub of net `net` (the stub over its labelled
Metal3 column with Via3 cuts between them), half the kit's space above it.  DRC must name M4.b.
The square lands where no other Metal4 lies within the space, so only that one gap is short.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import rules, snap

from . import _gds

RULE = "M4.b"
SCRAP_UM = 0.5


def plant(gds_in: Path | str, gds_out: Path | str, net: str = "f6") -> str:
    """Write the GDS copy with the Metal4 scrap added; returns what changed."""
    ly, top = _gds.read(gds_in)
    col = _gds.labelled_shape(ly, top, net).dbbox()
    m4 = _gds.layer(ly, "Metal4")
    cuts = [c.dbbox() for c in _gds.boxes(top, _gds.layer(ly, "Via3"))]
    stubs = [s.dbbox() for s in _gds.boxes(top, m4)
             if not (s.dbbox() & col).empty() and any((s.dbbox() & col).contains(c.center()) for c in cuts)]
    if not stubs:
        raise ValueError(f"{gds_in}: no Metal4 stub lands on the column of {net}")
    st = min(stubs, key=lambda b: (b.bottom, b.left))
    space = rules()["Mn_b"]
    gap = snap(space / 2)
    scrap = kdb.DBox(st.left, st.top + gap, st.left + SCRAP_UM, st.top + gap + SCRAP_UM)
    others = kdb.Region(top.begin_shapes_rec(m4)) - kdb.Region(st.to_itype(ly.dbu))
    near = others.interacting(kdb.Region(scrap.enlarged(kdb.DVector(space, space)).to_itype(ly.dbu)))
    if not near.is_empty():
        raise ValueError(f"{gds_in}: Metal4 at {near.bbox().to_dtype(ly.dbu)} lies within the space of the "
                         f"scrap's place above {net}'s stub")
    top.shapes(m4).insert(scrap)
    _gds.write(ly, gds_out)
    return f"Metal4 scrap {SCRAP_UM} um square {gap} um above {net}'s stub at ({st.left:.3f}, {st.top:.3f}) um"
