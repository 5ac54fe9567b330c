"""Deliberate test bug: two neighbouring channel columns of the top layout bridged on Metal3, in a GDS copy.

It breaks two nets into one: a Metal3 bar 0.5 um tall joins the columns of nets a and b (the top
cell's Metal3 shapes under their labels) half way up the height both columns span.  LVS must fail.
On the top layout the columns are the fuse outputs f0 and f1.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import snap

from . import _gds

BAR_H_UM = 0.5
MIN_SHARED_UM = 1.0


def plant(gds_in: Path | str, gds_out: Path | str, a: str = "f0", b: str = "f1") -> str:
    """Write the GDS copy with the columns of a and b bridged; returns what changed."""
    ly, top = _gds.read(gds_in)
    ca, cb = (_gds.labelled_shape(ly, top, n).dbbox() for n in (a, b))
    lo, hi = max(ca.bottom, cb.bottom), min(ca.top, cb.top)
    if hi - lo < MIN_SHARED_UM:
        raise ValueError(f"{gds_in}: the columns of {a} and {b} share {max(hi - lo, 0):.3f} um of height, "
                         f"not the {MIN_SHARED_UM} um a bridge needs")
    xa, xb = ca.center().x, cb.center().x
    between = [s.dbbox() for s in _gds.boxes(top, _gds.layer(ly, "Metal3"))
               if min(xa, xb) < s.dbbox().center().x < max(xa, xb) and s.dbbox().top > lo and s.dbbox().bottom < hi]
    if between:
        raise ValueError(f"{gds_in}: the columns of {a} and {b} are not neighbours ({between[0]} lies between)")
    ym = snap((lo + hi) / 2)
    top.shapes(_gds.layer(ly, "Metal3")).insert(kdb.DBox(min(xa, xb), ym - BAR_H_UM / 2, max(xa, xb), ym + BAR_H_UM / 2))
    _gds.write(ly, gds_out)
    return f"columns {a} (x={xa:.3f}) and {b} (x={xb:.3f}) bridged on Metal3 at y={ym:.3f} um"
