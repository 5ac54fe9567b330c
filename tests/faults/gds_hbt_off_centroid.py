"""Deliberate test bug: the HBT array's centre unit exchanged with its right-hand neighbour in a GDS copy.

It breaks the array's common centroid: the two npn13G2 units trade devices, labels ('hbt:<device>')
and base and emitter wiring alike, so every device keeps its unit count and connections (LVS still
matches) while the centroid of each device that moved (a dummy has none) leaves the array's centre.
The layout check's HBT centroid gate must fail.  On the bandgap the centre cell is a dummy and its neighbour a q2 unit.
"""
from __future__ import annotations

from pathlib import Path

from estrim.layout.hbt import HBT_TEXT_PREFIX, PCELL

from . import _gds


def plant(gds_in: Path | str, gds_out: Path | str) -> str:
    """Write the GDS copy with the centre HBT unit and its right neighbour exchanged; returns what changed."""
    ly, top = _gds.read(gds_in)
    units = _gds.units(ly, top, HBT_TEXT_PREFIX, (PCELL,))
    xs = sorted({u.inst.bbox().left for u in units})
    ys = sorted({u.inst.bbox().bottom for u in units})
    if len(xs) % 2 == 0 or len(ys) % 2 == 0:
        raise ValueError(f"{gds_in}: HBT array of {len(xs)} x {len(ys)} units has no centre unit")
    cx, cy = xs[len(xs) // 2], ys[len(ys) // 2]
    at = {(u.inst.bbox().left, u.inst.bbox().bottom): u for u in units}
    centre, right = at.get((cx, cy)), at.get((xs[len(xs) // 2 + 1], cy))
    if centre is None or right is None:
        raise ValueError(f"{gds_in}: no unit at the HBT array's centre or right of it")
    if centre.dev == right.dev:
        raise ValueError(f"{gds_in}: the HBT centre unit and its right neighbour are both {centre.dev}")
    before = (centre.dev, right.dev)
    moved = _gds.swap_units(ly, top, centre, right, HBT_TEXT_PREFIX, count=2)
    _gds.write(ly, gds_out)
    return (f"HBT centre unit at ({centre.x:.3f}, {centre.y:.3f}) um and its right neighbour: "
            f"{before[0]}/{before[1]} -> {centre.dev}/{right.dev} ({moved} wires re-ended)")
