"""Deliberate test bug: one fuse bit's reference resistor left unconnected on its sense side, in a GDS copy.

It breaks the bit's reference leg: the rppd inside the guard rings of bit `bit` (the rings around its
MOS units, labelled 'unit:b<bit>_...') keeps its vss head, but the Metal1 stub from its other head
to its track is removed with the Via1 and the Via1's Metal1 pad (the Metal2 pad stays, it lies on
the track).  The head is then open, the layout twin of the netlist's opened reference leg; LVS must
fail on the bit's reference net.  Which head is on vss is read from the copy's connectivity
(KLayout's netlist extraction over Metal1..Metal4 and the Metal3 pin labels).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import PIN_TEXT_DT
from estrim.layout.mos import UNIT_TEXT_PREFIX

from . import _gds

METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def _connectivity(ly: kdb.Layout, top: kdb.Cell):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(_gds.layer(ly, n), n) for n in METALS}
    for n in METALS:
        l2n.connect(lay[n])
    for a, b in zip(METALS, METALS[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["Metal3"], l2n.make_text_layer(_gds.layer(ly, "Metal3", PIN_TEXT_DT), "labels"))
    l2n.extract_netlist()
    return l2n, lay["Metal1"]


def plant(gds_in: Path | str, gds_out: Path | str, bit: int = 3, rail: str = "vss") -> str:
    """Write the GDS copy with bit `bit`'s reference rppd opened on its side off `rail`; returns what changed."""
    ly, top = _gds.read(gds_in)
    mine = [u for u in _gds.units(ly, top, UNIT_TEXT_PREFIX, ("nmosHV", "pmosHV")) if u.dev.startswith(f"b{bit}_")]
    if not mine:
        raise ValueError(f"{gds_in}: no MOS unit labelled {UNIT_TEXT_PREFIX}b{bit}_*")
    act = kdb.Region(top.shapes(_gds.layer(ly, "Activ"))).merged()
    hulls = [kdb.Polygon(list(p.each_point_hull())) for p in act.each() if p.holes()]
    rings = [h for h in hulls if any(h.inside(u.inst.bbox().center()) for u in mine)]
    res = [i for i in top.each_inst() if _gds.base_name(i.cell).startswith("rppd")
           and any(h.inside(i.bbox().center()) for h in rings)]
    if len(res) != 1:
        raise ValueError(f"{gds_in}: {len(res)} rppd inside the rings of bit {bit}, one reference leg expected")
    inst = res[0]
    l2n, m1 = _connectivity(ly, top)
    heads = [s.bbox().transformed(inst.cplx_trans) for s in _gds.boxes(inst.cell, _gds.layer(ly, "Metal1"))]
    def name(h):
        net = l2n.probe_net(m1, h.center())
        return net.name if net is not None else None
    on_rail = [h for h in heads if name(h) == rail]
    sense = [h for h in heads if h not in on_rail]
    if len(heads) != 2 or len(on_rail) != 1 or len(sense) != 1:
        raise ValueError(f"bit {bit}'s rppd at {inst.dbbox().center()}: {len(heads)} heads, {len(on_rail)} on {rail}; "
                         f"one head on {rail} and one off it expected")
    unit = _gds.Unit(inst, None, f"b{bit} reference", inst.dbbox())
    wires = [t for t in _gds.terminals(ly, top, unit) if sense[0].contains(kdb.Point(t.x, t.near))]
    if len(wires) != 1:
        raise ValueError(f"bit {bit}'s rppd: {len(wires)} stubs from its sense head to a track, one expected")
    t = wires[0]
    m2 = _gds.layer(ly, "Metal2")
    removed = [t.wire, t.cut] + [p for p in t.pads if p.layer != m2]
    for s in removed:
        s.delete()
    _gds.write(ly, gds_out)
    c = sense[0].center()
    return (f"bit {bit} rppd head at ({c.x * ly.dbu:.3f}, {c.y * ly.dbu:.3f}) um left open "
            f"({len(removed)} shapes removed: its stub, Via1 and Metal1 pad)")
