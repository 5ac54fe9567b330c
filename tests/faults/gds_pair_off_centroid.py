"""Deliberate test bug: two neighbouring units of a matched MOS pair exchanged in a GDS copy.

It breaks the pair's common centroid: in the lowest row holding both devices, the leftmost
neighbouring units of device a and device b trade devices, labels (TEXT 'unit:<device>') and wiring
alike (each terminal wire re-ended on the track the other unit's same terminal used), so each device
keeps its unit count and its connections (LVS still matches) while one unit of a sits one unit pitch
from where it was and one unit of b the other way: both centroids leave the pair's centre.  The
layout check's centroid gate must fail.  On the op-amp (a=m1, b=m2) these are the first two units after the
dummy of the first input-pair row.
"""
from __future__ import annotations

from pathlib import Path

from estrim.layout.mos import UNIT_TEXT_PREFIX

from . import _gds

MOS = ("nmosHV", "pmosHV")
# A MOS unit's gate contact sits below its active (about 0.5 um in these generators), its nearest
# gate track lower still (about 1.3 um): the unit's wires are those with an end within 0.8 um below.
GATE_BELOW_UM = 0.8


def plant(gds_in: Path | str, gds_out: Path | str, a: str = "m1", b: str = "m2") -> str:
    """Write the GDS copy with the first neighbouring a/b units exchanged; returns what changed."""
    ly, top = _gds.read(gds_in)
    units = _gds.units(ly, top, UNIT_TEXT_PREFIX, MOS)
    rows: dict = {}
    for u in units:
        rows.setdefault(u.inst.bbox().bottom, []).append(u)
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda u: u.inst.bbox().left)
        pair = next(((u, v) for u, v in zip(row, row[1:]) if {u.dev, v.dev} == {a, b}), None)
        if pair:
            break
    else:
        raise ValueError(f"no row of {gds_in} holds neighbouring units of {a} and {b}")
    u, v = pair
    where = f"units at x={u.x:.3f} and {v.x:.3f} um of the row at y={u.box.bottom:.3f} um"
    before = (u.dev, v.dev)
    moved = _gds.swap_units(ly, top, u, v, UNIT_TEXT_PREFIX, on="Activ", below=GATE_BELOW_UM, count=3)
    if moved == 0:
        raise ValueError(f"{where}: {a} and {b} land on the same tracks; exchanging them changes nothing")
    _gds.write(ly, gds_out)
    return f"{where}: {before[0]}/{before[1]} -> {u.dev}/{v.dev} ({moved} wires re-ended)"
