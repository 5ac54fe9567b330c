"""Deliberate test bug: the top layout's blocks moved apart in a GDS copy, a floorplan far too loose.

It breaks the area: the block instances are grouped into columns (instances whose outlines overlap in
x), and every gap between neighbouring columns and between neighbouring blocks of one column that
is narrower than `gap` is widened to it, each block moving right and up with the ones it follows.
The top cell's own shapes (channel columns, stubs, labels) stay where they were, so the copy no longer
connects; it is a layout for the area row only, whose bounding box must exceed the limit.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import snap

from . import _gds

GAP_UM = 60.0


def plant(gds_in: Path | str, gds_out: Path | str, gap: float = GAP_UM) -> str:
    """Write the GDS copy with the blocks `gap` apart; returns what changed."""
    ly, top = _gds.read(gds_in)
    insts = list(top.each_inst())
    if len(insts) < 2:
        raise ValueError(f"{gds_in}: {len(insts)} block instances in {top.name}; nothing to move apart")
    boxes = {i: inst.dbbox() for i, inst in enumerate(insts)}
    cols: list[list[int]] = []
    for i in sorted(boxes, key=lambda i: boxes[i].left):
        col = next((c for c in cols if any(boxes[j].right > boxes[i].left for j in c)), None)
        if col is None:
            cols.append([i])
        else:
            col.append(i)
    dx, dy = {}, {}
    shift = 0.0
    for k, col in enumerate(cols):
        if k:
            now = min(boxes[i].left for i in col) - max(boxes[j].right for j in cols[k - 1])
            shift += max(0.0, gap - now)
        up = 0.0
        order = sorted(col, key=lambda i: boxes[i].bottom)
        for n, i in enumerate(order):
            if n:
                now = boxes[i].bottom - boxes[order[n - 1]].top
                up += max(0.0, gap - now)
            dx[i], dy[i] = snap(shift), snap(up)
    if not any(dx.values()) and not any(dy.values()):
        raise ValueError(f"{gds_in}: every block is already {gap} um or more from its neighbours")
    before = top.dbbox()
    for i, inst in enumerate(insts):
        inst.transform(kdb.DTrans(dx[i], dy[i]))
    after = top.dbbox()
    _gds.write(ly, gds_out)
    return (f"{len(insts)} blocks in {len(cols)} columns moved {gap} um apart: bounding box "
            f"{before.width():.2f} x {before.height():.2f} -> {after.width():.2f} x {after.height():.2f} um")
