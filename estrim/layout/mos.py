"""Rows of unit MOS transistors (SG13_dev nmosHV / pmosHV, one finger each, all R0) with the gate
brought out below and source/drain brought out above, ready for the router.

Every unit of a row is an instance of one PCell variant, so equal size and orientation hold by
construction; a TEXT label on each unit names the schematic device it belongs to (or 'dummy') so the
layout check can find the matched groups in the GDS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import EstrimError
from .kit import Canvas, rules, snap
from .route import Router

DUMMY = "dummy"
UNIT_TEXT_PREFIX = "unit:"


@dataclass
class Row:
    kind: str                    # 'n' or 'p'
    w: float
    l: float
    pattern: list[str]           # device name per slot, DUMMY for dummies
    conn: dict                   # device -> (d, g, s, b)
    dummy_net: str
    x0: float = 0.0
    y0: float = 0.0
    gap: float = 0.8
    # filled by build
    pitch: float = 0.0
    aw: float = 0.0
    sd_x: tuple = ()
    gate_x: tuple = ()
    gate_pad_y: float = 0.0
    poly_bottom: float = 0.0
    units: list = field(default_factory=list)

    def nets_up(self) -> list[str]:
        out = []
        for dev in self.pattern:
            d, _g, s, _b = self._conn(dev)
            for n in (s, d):
                if n not in out:
                    out.append(n)
        return out

    def nets_down(self) -> list[str]:
        out = []
        for dev in self.pattern:
            g = self._conn(dev)[1]
            if g not in out:
                out.append(g)
        return out

    def _conn(self, dev):
        if dev == DUMMY:
            return (self.dummy_net,) * 4
        if dev not in self.conn:
            raise EstrimError(f"layout row names device {dev} that the CONN table does not have")
        return self.conn[dev]


def pcell_for(cv: Canvas, kind: str, w: float, l: float):
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    return cv.pcell(name, {"w": f"{snap(w):g}u", "l": f"{snap(l):g}u", "ng": "1"})


def measure(cv: Canvas, row: Row) -> None:
    """Read the unit's geometry from the PCell itself rather than assume it."""
    cell = pcell_for(cv, row.kind, row.w, row.l)
    act = max(cv.shapes_of(cell, "Activ"), key=lambda b: b.area())
    m1 = sorted(cv.shapes_of(cell, "Metal1"), key=lambda b: b.left)
    poly = max(cv.shapes_of(cell, "GatPoly"), key=lambda b: b.area())
    if len(m1) != 2 or abs(act.height() - snap(row.w)) > 1e-6:
        raise EstrimError(f"unexpected {row.kind}MOS PCell geometry for w={row.w} l={row.l}")
    row.aw = act.width()
    row.sd_x = (snap(m1[0].center().x), snap(m1[1].center().x))
    row.gate_x = (poly.left, poly.right)
    row.pitch = snap(row.aw + row.gap)
    row.poly_bottom = poly.bottom


def draw_row(cv: Canvas, rt: Router, row: Row, up_tracks: dict, down_tracks: dict) -> None:
    """Place the units, draw gate contacts, stubs and vias onto the given tracks (net -> Track)."""
    r = rules()
    cell = pcell_for(cv, row.kind, row.w, row.l)
    c = r["Cnt_a"]
    # Gate contact just outside the active: poly pad of the gate's own width extended down, one
    # contact centred, far enough from the active for the contact-to-gate rule.
    cy = -(r["Cnt_e"] + 0.32 + c / 2)        # contact centre relative to active bottom
    pad_lo = snap(cy - c / 2 - r["Cnt_d"] - 0.01)
    m1h = rt.wire / 2
    row.gate_pad_y = snap(cy)
    for i, dev in enumerate(row.pattern):
        x = snap(row.x0 + i * row.pitch)
        y = snap(row.y0)
        cv.place(cell, x, y)
        cv.text("TEXT", f"{UNIT_TEXT_PREFIX}{dev}", x + row.aw / 2, y + row.w / 2, size=0.5)
        d, g, s, _b = row._conn(dev)
        gx1, gx2 = row.gate_x
        gxc = snap(x + (gx1 + gx2) / 2)
        cv.box("GatPoly", x + gx1, y + row.poly_bottom, x + gx2, y + pad_lo)
        if gx2 - gx1 < c + 2 * r["Cnt_d"]:
            raise EstrimError("gate too short for a gate contact")
        cv.box("Cont", gxc - c / 2, y + cy - c / 2, gxc + c / 2, y + cy + c / 2)
        cv.box("Metal1", gxc - m1h, y + cy - m1h, gxc + m1h, y + cy + m1h)
        rt.connect_up(g, gxc, y + cy, down_tracks[g])
        for net, sx in ((s, row.sd_x[0]), (d, row.sd_x[1])):
            rt.connect_up(net, snap(x + sx), y + row.w, up_tracks[net])
        row.units.append({"dev": dev, "x": x, "y": y})


def row_extent(row: Row) -> tuple[float, float]:
    return row.x0, row.x0 + (len(row.pattern) - 1) * row.pitch + row.aw


def symmetric_row(counts: dict[str, int]) -> list[str]:
    """A 1-D arrangement mirrored about its centre: odd units in the middle, then pairs outward,
    devices taken in turn so that no device crowds one region."""
    center = [d for d, n in counts.items() if n % 2]
    left, right = [], []
    pairs = {d: n // 2 for d, n in counts.items()}
    order = sorted(pairs, key=lambda d: pairs[d])
    while any(pairs.values()):
        for d in order:
            if pairs[d]:
                left.append(d)
                right.append(d)
                pairs[d] -= 1
    return list(reversed(left)) + center + right


def abba(a: str, b: str, k: int) -> list[str]:
    """k units each of a and b in the sequence A B B A A B B A ... (centroids coincide for even k)."""
    seq = []
    i = 0
    while len(seq) < 2 * k:
        seq.extend([a, b] if i % 2 == 0 else [b, a])
        i += 1
    return seq[: 2 * k]


def stack_rows(cv: Canvas, rt: Router, rows: list[Row], y: float, xc: float, track_pitch: float,
               ch_margin: float, bars_after: tuple = ()) -> tuple[float, list, list]:
    """Place rows bottom-up from y, centred on xc: gate tracks below each row, source/drain tracks
    above it.  After each row index in bars_after a band is left for a guard-ring tie bar, so tall
    stacks keep every active within the latch-up distance of a tie.
    Returns (top y, [(row, {net: y of gate track}, {net: y of s/d track})], bar ys)."""
    out = []
    bars = []
    for i, row in enumerate(rows):
        measure(cv, row)
        width = (len(row.pattern) - 1) * row.pitch + row.aw
        row.x0 = snap(xc - width / 2)
        down = list(reversed(row.nets_down()))
        up = row.nets_up()
        ys_down = [y + j * track_pitch for j in range(len(down))]
        row.y0 = snap(ys_down[-1] + rt.wire / 2 + 0.75 + 0.45)
        ys_up = [row.y0 + row.w + ch_margin + j * track_pitch for j in range(len(up))]
        out.append((row, dict(zip(down, ys_down)), dict(zip(up, ys_up))))
        y = ys_up[-1] + track_pitch + 0.6
        if i in bars_after and i < len(rows) - 1:
            y += 1.0
            bars.append(snap(y))
            y += 1.6
    return y - track_pitch - 0.6, out, bars


def open_block(top: str, out, default, track_pitch: float, i_total: float, rails) -> tuple:
    """The canvas, its router with the rails sized for i_total (A), and the GDS path (out or default,
    its folder made): the start every row-placed block's generator shares."""
    from pathlib import Path
    from .route import width_for_current
    path = Path(out) if out else Path(default)
    path.parent.mkdir(parents=True, exist_ok=True)
    cv = Canvas(top)
    rt = Router(cv, track_pitch=track_pitch)
    rt.widths = {n: width_for_current(i_total, rt.wire) for n in rails}
    return cv, rt, path


def measure_rows(cv: Canvas, rows: list[Row]) -> float:
    """Measure every row (their pitch and active width); returns the widest row's width."""
    for r in rows:
        measure(cv, r)
    return max(row_width(r) for r in rows)


def row_width(r: Row) -> float:
    return (len(r.pattern) - 1) * r.pitch + r.aw


def spine_order(pins, *terminal_lists) -> list[str]:
    """Spine column order: pins first as the subcircuit lists them, then internal nets in the order
    the devices name them; vdd last, at the outside of the spine column, where the wide rail meets no
    other spine."""
    out = list(pins)
    for terms in terminal_lists:
        for t in terms:
            for n in t:
                if n not in out:
                    out.append(n)
    out.remove("vdd")
    return out + ["vdd"]
