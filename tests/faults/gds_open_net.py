"""Deliberate test bug: one net opened in a GDS copy.

It breaks the named net's connection at its pin: every top-level metal shape (drawing and pin
datatypes) under the net's pin label is deleted, so the pin no longer reaches the wiring of the
block.  LVS must fail on that net.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import LAYERS, PIN_TEXT_DT


def plant(gds_in: Path, gds_out: Path, net: str) -> int:
    """Write the GDS copy with net opened: the top-level metal shapes under its pin label deleted.  Returns
    the number of shapes removed."""
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.top_cell()
    removed = 0
    metals = {v[0]: k for k, v in LAYERS.items() if k.startswith("Metal")}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_TEXT_DT or info.layer not in metals:
            continue
        for sh in top.shapes(li).each():
            if not sh.is_text() or sh.text.string != net:
                continue
            pt = sh.text.trans.disp
            for dt in (0, 2):
                lay = ly.find_layer(info.layer, dt)
                if lay is None:
                    continue
                hits = [s for s in top.shapes(lay).each() if s.is_box() or s.is_polygon() or s.is_path()]
                hits = [s for s in hits if s.polygon.inside(kdb.Point(pt.x, pt.y)) or
                        s.polygon.bbox().contains(kdb.Point(pt.x, pt.y))]
                for s in hits:
                    top.shapes(lay).erase(s)
                    removed += 1
    if not removed:
        raise ValueError(f"no metal under the label '{net}' in {gds_in}: cannot plant an open")
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_out))
    return removed
