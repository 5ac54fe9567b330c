"""Deliberate test bug: one unit of the larger HBT device drawn as a dummy in a GDS copy.

It breaks the device's unit count: in the lowest row of the npn13G2 array that holds the device with
the most units, its leftmost unit gets the label 'hbt:dummy', and each of its base and emitter wires
that lands elsewhere than the same wire of a dummy of that row is re-ended on the dummy's track (the
dummy net), as the generator draws a dummy.  The device then has one unit (Nx=1) fewer than the
CDL's m; LVS must fail.  On the bandgap it is a q2 unit (its emitter already lands on the dummy net, vss;
its base, on c2, is re-ended).
"""
from __future__ import annotations

from collections import Counter
from pathlib import Path

from estrim.layout.hbt import HBT_TEXT_PREFIX, PCELL
from estrim.layout.mos import DUMMY

from . import _gds


def plant(gds_in: Path | str, gds_out: Path | str) -> str:
    """Write the GDS copy with one unit of the largest HBT device made a dummy; returns what changed."""
    ly, top = _gds.read(gds_in)
    units = _gds.units(ly, top, HBT_TEXT_PREFIX, (PCELL,))
    counts = Counter(u.dev for u in units if u.dev != DUMMY)
    if not counts:
        raise ValueError(f"{gds_in}: the HBT array holds dummies only")
    big = max(sorted(counts), key=counts.get)
    target = next(u for u in units if u.dev == big)          # lowest row, leftmost (units() order)
    y = target.inst.bbox().bottom
    dummy = next((u for u in units if u.dev == DUMMY and u.inst.bbox().bottom == y), None)
    if dummy is None:
        raise ValueError(f"{gds_in}: no dummy in the HBT row at y={target.box.bottom:.3f} um to copy the wiring of")
    moved = 0
    for t, d in _gds.matched_terminals(ly, top, target, dummy, count=2):
        if t.far != d.far:
            _gds.move_far_end(t, d.far)
            moved += 1
    _gds.relabel(target, HBT_TEXT_PREFIX, DUMMY)
    _gds.write(ly, gds_out)
    return (f"{big} unit at ({target.x:.3f}, {target.y:.3f}) um drawn as a dummy ({moved} wires re-ended): "
            f"{big} {counts[big]} -> {counts[big] - 1} units")
