"""Deliberate test bug: a block pin's Metal4 stub removed from the top layout, in a GDS copy.

It breaks the connection of one block pin to its net: the top cell's Metal4 stub that lands on the
Metal3 pin `net` of the instance of `block` (the stub over the pin with Via3 cuts between them) is
deleted with every Via3 cut under it, at the pin and at the channel column.  The pin is then open;
LVS must fail.  On the top layout it is the trim DAC's ibias pin.
"""
from __future__ import annotations

from pathlib import Path

from . import _gds


def plant(gds_in: Path | str, gds_out: Path | str, block: str = "estrim_trimdac", net: str = "ibias") -> str:
    """Write the GDS copy with the stub on `block`'s pin `net` removed; returns what changed."""
    ly, top = _gds.read(gds_in)
    insts = [i for i in top.each_inst() if i.cell.name == block]
    if len(insts) != 1:
        raise ValueError(f"{gds_in}: {len(insts)} instances of {block} in {top.name}, one expected")
    inst = insts[0]
    pins = [b.transformed(inst.dcplx_trans) for b in _gds.pin_boxes(ly, inst.cell, net)]
    if not pins:
        raise ValueError(f"{gds_in}: {block} has no Metal3 pin {net}")
    m4, v3 = _gds.layer(ly, "Metal4"), _gds.layer(ly, "Via3")
    cuts = _gds.boxes(top, v3)
    stubs = [s for s in _gds.boxes(top, m4)
             if any(any((s.dbbox() & p).contains(c.dbbox().center()) for c in cuts if not (s.dbbox() & p).empty())
                    for p in pins)]
    if len(stubs) != 1:
        raise ValueError(f"{gds_in}: {len(stubs)} Metal4 stubs land on {block}'s pin {net}, one expected")
    stub = stubs[0].dbbox()
    under = [c for c in cuts if c.dbbox().inside(stub)]
    stubs[0].delete()
    for c in under:
        c.delete()
    _gds.write(ly, gds_out)
    return f"{block} pin {net}: Metal4 stub {stub} and its {len(under)} Via3 cuts removed"
