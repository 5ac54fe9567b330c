"""Assembling block macros into one layout: cells read from their own GDS, their pins found from
the labelled Metal3 shapes, and a channel router joining pins of a net through one vertical
Metal3 column per net in a channel between the blocks.

A block pin is a vertical Metal3 spine (the shared router's spine, marked on Metal3/PIN_DT and
named by a Metal3/PIN_TEXT_DT label).  The channel router lands on it with a horizontal Metal4
stub and a Via3 array, and runs the stub to the net's column, where another Via3 array joins it.
Metal4 is free over the blocks except for their own Metal4/Via3 (capacitor via stacks), which are
read as obstacles; stubs of different nets are kept apart by WIDE_SPACE, and a pin with no free
height for its stub is refused (EstrimError) rather than drawn too close.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .. import EstrimError
from .kit import Canvas, LAYERS, PIN_DT, PIN_TEXT_DT, rules, snap

# Metal3/Metal4 space kept between different nets: the kit's wide-metal space (Mn_f, for lines over
# 10 um wide) so that no width of the programming path can need more.
WIDE_SPACE = rules()["Mn_f"]
VIA3 = ("Via3", (49, 0))


def metal_space(w1: float, w2: float) -> float:
    """Least Metal3/Metal4 space between two long parallel lines of these widths."""
    r, w = rules(), max(w1, w2)
    return r["Mn_f"] if w > r["Mn_f_w"] else (r["Mn_e"] if w > r["Mn_e_w"] else r["Mn_b"])


def metal3(cv: Canvas, cell: db.Cell, trans: db.DTrans) -> db.DBox:
    """Bounding box of a placed cell's Metal3 (drawn and pin), in top coordinates."""
    b = db.DBox()
    for dt in (0, PIN_DT):
        r = db.Region(cell.begin_shapes_rec(cv.ly.layer(LAYERS["Metal3"][0], dt)))
        if not r.is_empty():
            b += r.bbox().to_dtype(cv.ly.dbu).transformed(trans)
    if b.empty():
        raise EstrimError(f"{cell.name} has no Metal3: no pin for the channel to reach")
    return b


def load_block(cv: Canvas, gds, name: str) -> db.Cell:
    """Copy the top cell of gds (and its whole tree) into cv's layout as a cell called name.
    Read into a layout of its own first: PCell sub-cells of different blocks share names."""
    src = db.Layout()
    src.read(str(gds))
    tops = src.top_cells()
    if len(tops) != 1:
        raise EstrimError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    if cv.ly.has_cell(name):
        raise EstrimError(f"cell {name} is already in the layout")
    cell = cv.ly.create_cell(name)
    cell.copy_tree(tops[0])
    return cell


def block_pins(cv: Canvas, cell: db.Cell) -> dict[str, list[db.DBox]]:
    """net -> Metal3 pin boxes of the cell (own coordinates): each PIN_DT box holding a label."""
    ly = cv.ly
    texts = [(s.text_string, s.dtext.trans.disp) for s in cell.shapes(cv.li("Metal3", PIN_TEXT_DT)).each()
             if s.is_text()]
    out: dict[str, list[db.DBox]] = {}
    for s in cell.shapes(cv.li("Metal3", PIN_DT)).each():
        b = s.dbbox()
        names = {t for t, p in texts if b.contains(db.DPoint(p.x, p.y))}
        if len(names) > 1:
            raise EstrimError(f"{cell.name}: pin box {b} carries labels {sorted(names)}")
        for n in names:
            out.setdefault(n, []).append(b)
    return out


def obstacles(cv: Canvas, layers=("Metal4", "Via3")) -> db.Region:
    """Everything already drawn on the stub layers (the placed blocks' own), in top coordinates."""
    r = db.Region()
    for name in layers:
        lay = VIA3[1] if name == "Via3" else LAYERS[name]
        r += db.Region(cv.top.begin_shapes_rec(cv.ly.layer(*lay)))
    return r.merged()


@dataclass
class Stub:
    net: str
    y: float
    x1: float
    x2: float
    w: float
    pin_x1: float
    pin_x2: float

    def box(self) -> db.DBox:
        return db.DBox(self.x1, self.y - self.w / 2, self.x2, self.y + self.w / 2)


@dataclass
class Channel:
    """Vertical Metal3 columns (net -> x, width) and the Metal4 stubs that reach them."""
    cv: Canvas
    columns: dict
    obstacles: db.Region = field(default_factory=db.Region)
    stubs: list = field(default_factory=list)
    step: float = 0.25

    def __post_init__(self):
        r = rules()
        self.via = r["Vn_a"]
        self.via_space = r["Vn_b1"]       # array spacing, whatever the array size
        self.enc = max(r["Vn_c"], r["Vn_c1"]) + 0.005

    @staticmethod
    def layout_pitch(widths: list[float]) -> list[float]:
        """Column centre offsets for columns of these widths, each pair at the kit's Metal3 space for
        its widths: Mn_b, Mn_e once either is wider than Mn_e_w (long parallel runs assumed),
        Mn_f once either is wider than Mn_f_w."""
        xs, x = [], 0.0
        for i, w in enumerate(widths):
            if i:
                x += widths[i - 1] / 2 + metal_space(widths[i - 1], w) + w / 2
            xs.append(snap(x))
        return xs

    def vias(self, rect: db.DBox) -> int:
        """A Via3 array filling rect with the end-cap enclosure on every side."""
        pitch = self.via + self.via_space
        nx = int((rect.width() - 2 * self.enc + self.via_space) / pitch + 1e-9)
        ny = int((rect.height() - 2 * self.enc + self.via_space) / pitch + 1e-9)
        if nx < 1 or ny < 1:
            raise EstrimError(f"no room for a Via3 in {rect}")
        x0 = rect.center().x - ((nx - 1) * pitch) / 2
        y0 = rect.center().y - ((ny - 1) * pitch) / 2
        a = self.via / 2
        li = self.cv.ly.layer(*VIA3[1])
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.cv.top.shapes(li).insert(db.DBox(cx - a, cy - a, cx + a, cy + a))
        return nx * ny

    def _free(self, st: Stub) -> bool:
        b = st.box()
        for o in self.stubs:
            if o.net != st.net and b.enlarged(db.DVector(WIDE_SPACE - 0.001, WIDE_SPACE - 0.001)).overlaps(o.box()):
                return False
        grow = int(round((WIDE_SPACE) / self.cv.ly.dbu))
        probe = db.Region(b.to_itype(self.cv.ly.dbu)).sized(grow)
        return probe.interacting(self.obstacles).is_empty()

    def land(self, net: str, pin: db.DBox) -> Stub:
        """A Metal4 stub from a vertical Metal3 pin (top coordinates) to the net's column."""
        if net not in self.columns:
            raise EstrimError(f"channel has no column for net {net}")
        cx, cw = self.columns[net]
        w = cw
        lo, hi = pin.bottom + w / 2, pin.top - w / 2
        if hi < lo:
            w = snap(pin.height())     # a short pin: the stub as tall as the pin itself
            lo = hi = pin.center().y
        if w < self.via + 2 * self.enc:
            raise EstrimError(f"pin of {net} at {pin} too short for a Via3")
        x1 = min(pin.left, cx - cw / 2)
        x2 = max(pin.right, cx + cw / 2)
        yc = pin.center().y
        n = int((hi - lo) / 2 / self.step) + 1
        for k in range(n + 1):
            for y in ((yc + k * self.step, yc - k * self.step) if k else (yc,)):
                y = snap(y)
                if not lo - 1e-6 <= y <= hi + 1e-6:
                    continue
                st = Stub(net, y, snap(x1), snap(x2), w, pin.left, pin.right)
                if self._free(st):
                    self.stubs.append(st)
                    return st
        raise EstrimError(f"channel: no free height on the pin of {net} at {pin} for its Metal4 stub")

    def draw(self, pins_at: float | None = None, pin_nets=(), labels=()) -> dict:
        """Draw stubs, Via3 arrays and columns.  Columns of pin_nets run down to y = pins_at and carry
        the pin (PIN_DT box and label) at their foot; nets in labels get a label only."""
        spans: dict[str, list[float]] = {}
        for st in self.stubs:
            self.cv.box("Metal4", st.x1, st.y - st.w / 2, st.x2, st.y + st.w / 2)
            cx, cw = self.columns[st.net]
            self.vias(db.DBox(cx - cw / 2, st.y - st.w / 2, cx + cw / 2, st.y + st.w / 2))
            self.vias(db.DBox(st.pin_x1, st.y - st.w / 2, st.pin_x2, st.y + st.w / 2))
            spans.setdefault(st.net, []).extend([st.y - st.w / 2, st.y + st.w / 2])
        drawn = {}
        for net, (cx, cw) in self.columns.items():
            ys = spans.get(net, [])
            if net in pin_nets and pins_at is not None:
                ys = ys + [pins_at]
            if not ys:
                continue
            lo, hi = min(ys), max(ys)
            if hi - lo < 2.0:
                hi = lo + 2.0
            self.cv.box("Metal3", cx - cw / 2, lo, cx + cw / 2, hi)
            drawn[net] = (lo, hi)
            if net in pin_nets and pins_at is not None:
                self.cv.box("Metal3", cx - cw / 2, lo, cx + cw / 2, lo + 2.0, dt=PIN_DT)
                self.cv.text("Metal3", net, cx, lo + 1.0, dt=PIN_TEXT_DT)
            elif net in labels:
                self.cv.text("Metal3", net, cx, (lo + hi) / 2, dt=PIN_TEXT_DT)
        return drawn
