"""Shared GDS reading and editing for the deliberate test bugs of this folder (the gds_*.py files).

Nothing here plants a fault by itself: these are the look-ups (labelled units, pin boxes, the wires
that leave a unit for its tracks) and edits (a wire's far end moved to another track) that the fault
files use on a COPY of a generated layout.  A look-up that needs exactly one shape raises ValueError
when the copy does not hold it; one that returns a list may return it empty, and the fault files raise
on that, so a fault whose target is missing is never planted as nothing.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import LAYERS, PIN_DT, PIN_TEXT_DT

# The router's vertical wires and the via at their far end, with the two metals of that via:
# Metal1 stubs land on Metal2 tracks through Via1, Metal3 drops (the HBT emitters) through Via2.
WIRES = (("Metal1", "Via1", ("Metal1", "Metal2")), ("Metal3", "Via2", ("Metal2", "Metal3")))
PAD_MAX_UM = 1.0          # a via's landing pads are small squares; tracks and spines are longer


def read(gds) -> tuple[kdb.Layout, kdb.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise ValueError(f"no layout at {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    return ly, tops[0]


def write(ly: kdb.Layout, out) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    ly.write(str(out), opts)
    return out


def layer(ly: kdb.Layout, name: str, dt: int | None = None) -> int:
    num, d = LAYERS[name]
    return ly.layer(num, d if dt is None else dt)


def boxes(cell: kdb.Cell, li: int) -> list[kdb.Shape]:
    """The rectangles of one layer in one cell (boxes, or polygons that are rectangles)."""
    return [s for s in cell.shapes(li).each()
            if s.is_box() or (s.is_polygon() and s.polygon.is_box())]


def texts(cell: kdb.Cell, li: int, string: str | None = None) -> list[kdb.Shape]:
    return [s for s in cell.shapes(li).each() if s.is_text() and (string is None or s.text_string == string)]


def base_name(cell: kdb.Cell) -> str:
    return cell.basic_name() if cell.is_proxy() else cell.name


# ---- labelled units ---------------------------------------------------------------------------------

@dataclass
class Unit:
    inst: kdb.Instance
    label: kdb.Shape          # the TEXT label naming its device
    dev: str
    box: kdb.DBox             # the instance's bounding box, top-cell um

    @property
    def x(self) -> float:
        return self.box.center().x

    @property
    def y(self) -> float:
        return self.box.center().y


def units(ly: kdb.Layout, top: kdb.Cell, prefix: str, cells: tuple[str, ...]) -> list[Unit]:
    """The top cell's instances of the named PCells that hold exactly one TEXT label prefix+device,
    bottom row first, left to right."""
    labels = [s for s in texts(top, layer(ly, "TEXT")) if s.text_string.startswith(prefix)]
    out = []
    for inst in top.each_inst():
        if not base_name(inst.cell).startswith(cells):
            continue
        box = inst.dbbox()
        mine = [s for s in labels if box.contains(s.text_dpos)]
        if len(mine) != 1:
            raise ValueError(f"{inst.cell.name} at {box.center()} holds {len(mine)} '{prefix}' labels")
        out.append(Unit(inst, mine[0], mine[0].text_string[len(prefix):], box))
    if not out:
        raise ValueError(f"no {'/'.join(cells)} unit with a '{prefix}' label in {top.name}")
    return sorted(out, key=lambda u: (round(u.box.bottom, 3), u.box.left))


def relabel(unit: Unit, prefix: str, dev: str) -> None:
    unit.label.text_string = prefix + dev
    unit.dev = dev


# ---- the wires that leave a unit -------------------------------------------------------------------

@dataclass
class Terminal:
    """A vertical wire from a unit to its track: near end on the unit, far end on the via (cut and
    both landing pads) that joins the track.  Coordinates in database units."""
    wire_layer: str
    wire: kdb.Shape
    x: int
    near: int
    far: int
    cut: kdb.Shape
    pads: list            # the via's landing pads (shapes) on its two metals

    def key(self, unit: Unit) -> tuple:
        """The terminal's place on its unit: equal for the same terminal of two units of one cell."""
        return self.wire_layer, self.x - unit.inst.bbox().left


def body(ly: kdb.Layout, unit: Unit, on: str | None = None) -> kdb.DBox:
    """The unit's extent on one layer (e.g. a MOS unit's Activ), or its whole box (on=None)."""
    if on is None:
        return unit.box
    b = unit.inst.cell.dbbox_per_layer(layer(ly, on))
    if b.empty():
        raise ValueError(f"{unit.inst.cell.name} ({unit.dev}) has no {on}")
    return b.transformed(unit.inst.dcplx_trans)


def terminals(ly: kdb.Layout, top: kdb.Cell, unit: Unit, on: str | None = None, below: float = 0.0) -> list[Terminal]:
    """The top-level vertical wires (WIRES) with one end on the unit (its extent on layer `on`, or its
    box, with the lower edge lowered by `below` um to take in a gate contact drawn below a MOS unit) and
    the other end outside it, on a via.  Sorted by wire layer and x."""
    b0 = body(ly, unit, on).to_itype(ly.dbu)
    area = kdb.Box(b0.left, b0.bottom - int(round(below / ly.dbu)), b0.right, b0.top)
    pad_max = int(round(PAD_MAX_UM / ly.dbu))
    out = []
    for wire_layer, via_layer, pad_layers in WIRES:
        vias = boxes(top, layer(ly, via_layer))
        for s in boxes(top, layer(ly, wire_layer)):
            b = s.bbox()
            if b.height() <= b.width() or (b.left + b.right) % 2:
                continue
            x = (b.left + b.right) // 2
            ends = [y for y in (b.bottom, b.top) if area.contains(kdb.Point(x, y))]
            if len(ends) != 1:
                continue
            near = ends[0]
            far = b.top if near == b.bottom else b.bottom
            at = kdb.Point(x, far)
            cuts = [c for c in vias if c.bbox().center() == at]
            if len(cuts) != 1:
                continue
            pads = [p for name in pad_layers for p in boxes(top, layer(ly, name))
                    if p != s and p.bbox().center() == at and p.bbox().width() <= pad_max
                    and p.bbox().height() <= pad_max]
            out.append(Terminal(wire_layer, s, x, near, far, cuts[0], pads))
    return sorted(out, key=lambda t: (t.wire_layer, t.x))


def move_far_end(t: Terminal, far: int) -> None:
    """Re-end the wire at `far` (database units) and move its via (cut and pads) there: the terminal
    now lands on the track at that height."""
    b = t.wire.bbox()
    t.wire.box = kdb.Box(b.left, min(t.near, far), b.right, max(t.near, far))
    for s in [t.cut] + t.pads:
        s.transform(kdb.Trans(0, far - t.far))
    t.far = far


def matched_terminals(ly, top, a: Unit, b: Unit, on: str | None = None, below: float = 0.0,
                      count: int | None = None) -> list[tuple]:
    """[(terminal of a, the same terminal of b)] for two units of one cell and orientation."""
    ta, tb = terminals(ly, top, a, on, below), terminals(ly, top, b, on, below)
    if count is not None and (len(ta) != count or len(tb) != count):
        raise ValueError(f"units {a.dev} at {a.box.center()} and {b.dev} at {b.box.center()}: "
                         f"{len(ta)} and {len(tb)} terminal wires found, {count} expected each")
    kb = {t.key(b): t for t in tb}
    pairs = [(t, kb.get(t.key(a))) for t in ta]
    if len(kb) != len(tb) or any(p[1] is None for p in pairs) or len(pairs) != len(tb):
        raise ValueError(f"units {a.dev} and {b.dev} do not have the same terminal wires")
    return pairs


def swap_units(ly, top, a: Unit, b: Unit, prefix: str, on: str | None = None, below: float = 0.0,
               count: int | None = None) -> int:
    """Exchange two units' devices: labels swapped and each terminal wire of one re-ended on the track
    the same terminal of the other landed on.  Returns the number of wires re-ended."""
    moved = 0
    for ta, tb in matched_terminals(ly, top, a, b, on, below, count):
        if ta.far != tb.far:
            fa, fb = ta.far, tb.far
            move_far_end(ta, fb)
            move_far_end(tb, fa)
            moved += 2
    da, db_ = a.dev, b.dev
    relabel(a, prefix, db_)
    relabel(b, prefix, da)
    return moved


# ---- pins --------------------------------------------------------------------------------------------

def pin_boxes(ly: kdb.Layout, cell: kdb.Cell, net: str, metal: str = "Metal3") -> list[kdb.DBox]:
    """The metal's pin boxes (datatype PIN_DT) of `cell` holding the pin label `net` (PIN_TEXT_DT)."""
    pts = [s.text_dpos for s in texts(cell, layer(ly, metal, PIN_TEXT_DT), net)]
    return [s.dbbox() for s in boxes(cell, layer(ly, metal, PIN_DT)) if any(s.dbbox().contains(p) for p in pts)]


def labelled_shape(ly: kdb.Layout, cell: kdb.Cell, net: str, metal: str = "Metal3") -> kdb.Shape:
    """The one drawn metal shape (datatype 0) of `cell` under the label `net` (PIN_TEXT_DT)."""
    pts = [s.text_dpos for s in texts(cell, layer(ly, metal, PIN_TEXT_DT), net)]
    if len(pts) != 1:
        raise ValueError(f"{cell.name}: {len(pts)} {metal} labels '{net}', one expected")
    hits = [s for s in boxes(cell, layer(ly, metal)) if s.dbbox().contains(pts[0])]
    if len(hits) != 1:
        raise ValueError(f"{cell.name}: {len(hits)} {metal} shapes under the label '{net}', one expected")
    return hits[0]


# ---- comparing a planted copy with its source (used by the tests of the fault files) -----------------

def top_shapes(gds) -> dict:
    """{(layer, datatype): (number of top-cell shapes, their merged region, sorted texts)} of a GDS."""
    ly, top = read(gds)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        shapes = list(top.shapes(li).each())
        if not shapes:
            continue
        txt = sorted((s.text_string, s.text_pos.x, s.text_pos.y) for s in shapes if s.is_text())
        out[(info.layer, info.datatype)] = (len(shapes), kdb.Region(top.shapes(li)).merged(), txt)
    return out


def differences(gds_a, gds_b) -> dict:
    """{(layer, datatype): (shape count of b minus a, XOR region, texts only in a, texts only in b)} for
    every layer whose top-cell shapes differ."""
    a, b = top_shapes(gds_a), top_shapes(gds_b)
    empty = (0, kdb.Region(), [])
    out = {}
    for k in sorted(set(a) | set(b)):
        na, ra, ta = a.get(k, empty)
        nb, rb, tb = b.get(k, empty)
        x = ra ^ rb
        only_a = sorted(set(ta) - set(tb))
        only_b = sorted(set(tb) - set(ta))
        if na != nb or not x.is_empty() or only_a or only_b:
            out[k] = (nb - na, x, only_a, only_b)
    return out


def instances(gds) -> dict:
    """{cell name: [(x, y, rotation code, mirrored)]} of the top cell's instances (database units)."""
    ly, top = read(gds)
    out: dict = {}
    for i in top.each_inst():
        t = i.trans
        out.setdefault(i.cell.name, []).append((t.disp.x, t.disp.y, t.rot, t.is_mirror()))
    return {k: sorted(v) for k, v in out.items()}
