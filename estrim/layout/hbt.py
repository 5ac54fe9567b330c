"""Common-centroid arrays of npn13G2 units (SG13_dev PCell, Nx=1 each) with a border of dummies.

Every unit is one instance of one PCell variant in one orientation; a ratio 1:N is N+1 equal units,
so the kit's LVS sees each device as Nx=1 units in parallel (extracted m = unit count).  The array is
square with an odd side, so the centre cell exists and the device with an odd unit count sits in it;
everything else is point-symmetric (estrim.layout.array).  A ring of dummies (all terminals on the
dummy net) surrounds the active cells so that every active unit sees the same neighbours.

Wiring is for diode-connected units (collector = base), the bandgap's case: a Metal1 strap inside the
cell joins the collector bar to the base bar, the base bar goes down to a Metal2 track in the channel
below its row, the emitter (Metal2 in the PCell) goes down on Metal3 to its own track in that channel.
A TEXT label 'hbt:<device>' on each unit lets a checker find the groups in the GDS.
"""
from __future__ import annotations

import math

from .. import EstrimError
from .array import centroid_array
from .kit import Canvas, snap
from .mos import DUMMY
from .route import Router

HBT_TEXT_PREFIX = "hbt:"
PCELL = "npn13G2"
# npn13G2 has one fixed emitter; the kit's LVS extracts it as we x le from the EmWind shape.
WE, LE = 0.07, 0.9
CELL_GAP = 1.0          # between the PCells' own substrate rings (pSD edge to edge)
STRAP_X = 0.75          # collector-base strap centre, right of the emitter's Metal1
BASE_X = -0.6           # base stub, left of the emitter's Metal1


def unit_grid(counts: dict[str, int], border: int = 1) -> list[list[str]]:
    """Patterns (bottom row first): the smallest odd square that holds the units, point-symmetric,
    inside `border` rings of dummies."""
    total = sum(counts.values())
    if total < 1:
        raise EstrimError("an HBT array needs at least one unit")
    n = math.ceil(math.sqrt(total))
    n += 1 - n % 2
    odd = [d for d, k in counts.items() if k % 2]
    if len(odd) > 1 and len(odd) % 2 == 0:
        raise EstrimError(f"HBT devices {odd} with odd unit counts cannot share an odd-side array centre")
    core = centroid_array(counts, n, n)
    side = n + 2 * border
    grid = [[DUMMY] * side for _ in range(border)]
    grid += [[DUMMY] * border + row + [DUMMY] * border for row in core]
    grid += [[DUMMY] * side for _ in range(border)]
    return grid


def geometry(cv: Canvas) -> dict:
    """Terminal shapes of the Nx=1 PCell, read from the PCell itself (checked against the kit's
    fixed emitter, which the CDL writer relies on)."""
    cell = cv.pcell(PCELL, {"Nx": 1})
    m1 = sorted(cv.shapes_of(cell, "Metal1"), key=lambda b: b.bottom)
    m2 = cv.shapes_of(cell, "Metal2")
    if len(m1) != 3 or len(m2) != 1:
        raise EstrimError("unexpected npn13G2 PCell geometry (3 Metal1 and 1 Metal2 shapes expected)")
    base, emit_m1, coll = m1
    bb = cell.dbbox()
    return {"cell": cell, "bbox": bb, "base": base, "emit_m1": emit_m1, "coll": coll, "emit": m2[0]}


def emitter_size(cv: Canvas) -> tuple[float, float]:
    cell = cv.pcell(PCELL, {"Nx": 1})
    ly = cv.ly
    li = ly.find_layer(33, 0)           # EmWind
    if li is None:
        raise EstrimError("npn13G2 PCell has no EmWind shape")
    boxes = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        boxes.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    if len(boxes) != 1:
        raise EstrimError(f"npn13G2 Nx=1 PCell has {len(boxes)} emitters")
    return round(boxes[0].width(), 4), round(boxes[0].height(), 4)


def channel_nets(row: list[str], conn: dict, dummy_net: str) -> list[str]:
    out = []
    for dev in row:
        c, b, e, _s = (dummy_net,) * 4 if dev == DUMMY else conn[dev]
        for n in (b, e):
            if n not in out:
                out.append(n)
    return out


def draw_array(cv: Canvas, rt: Router, grid: list[list[str]], conn: dict, dummy_net: str,
               x0: float, y0: float, track_pitch: float) -> dict:
    """Place the array with its lower-left bbox corner at (x0, y0).  Returns the units, the channel
    tracks per row ({net: y}, to be turned into router tracks by the caller) and the bounding box."""
    for dev in {d for row in grid for d in row} - {DUMMY}:
        if dev not in conn:
            raise EstrimError(f"HBT array names device {dev} that the HBT_CONN table does not have")
        c, b, _e, s = conn[dev]
        if c != b:
            raise EstrimError(f"{dev}: the HBT array wires diode-connected units only (collector {c}, base {b})")
        if s != dummy_net:
            raise EstrimError(f"{dev}: substrate {s} must be the array's substrate net {dummy_net}")
    if emitter_size(cv) != (WE, LE):
        raise EstrimError(f"npn13G2 emitter {emitter_size(cv)} differs from the CDL's {WE} x {LE}")
    g = geometry(cv)
    bb = g["bbox"]
    pitch_x = snap(bb.width() + CELL_GAP)
    n_tr = max(len(channel_nets(r, conn, dummy_net)) for r in grid)
    channel = snap(0.6 + n_tr * track_pitch)
    pitch_y = snap(bb.height() + channel)
    units, channels = [], []
    h = rt.wire / 2
    for r, row in enumerate(grid):
        oy = snap(y0 + channel + r * pitch_y - bb.bottom)
        nets = channel_nets(row, conn, dummy_net)
        ys = {n: snap(oy + bb.bottom - 0.5 - h - j * track_pitch) for j, n in enumerate(nets)}
        xs: dict = {}
        for c, dev in enumerate(row):
            ox = snap(x0 + c * pitch_x - bb.left)
            cv.place(g["cell"], ox, oy)
            cv.text("TEXT", f"{HBT_TEXT_PREFIX}{dev}", ox, oy + bb.top - 0.6, size=0.5)
            _c, b, e, _s = (dummy_net,) * 4 if dev == DUMMY else conn[dev]
            base, coll, em = g["base"], g["coll"], g["emit"]
            # Collector bar to base bar, clear of the emitter's Metal1.
            cv.box("Metal1", ox + STRAP_X - 0.15, oy + base.bottom, ox + STRAP_X + 0.15, oy + coll.top)
            bx = snap(ox + BASE_X)
            rt.stub(bx, ys[b], oy + base.center().y)
            rt.via1(bx, ys[b])
            ex, ey = snap(ox + em.center().x), snap(oy + em.center().y)
            rt.via2(ex, ey)
            cv.box("Metal3", ex - h, ys[e], ex + h, ey)
            rt.via2(ex, ys[e])
            xs.setdefault(b, []).append(bx)
            xs.setdefault(e, []).append(ex)
            units.append({"dev": dev, "x": ox, "y": oy, "row": r, "col": c})
        channels.append({n: (ys[n], xs[n]) for n in nets})
    width = (len(grid[0]) - 1) * pitch_x + bb.width()
    top = snap(y0 + channel + (len(grid) - 1) * pitch_y + bb.height())
    return {"units": units, "channels": channels, "bbox": (x0, y0, snap(x0 + width), top),
            "pitch": (pitch_x, pitch_y)}


def centroids(units: list[dict]) -> dict[str, tuple[float, float]]:
    out: dict = {}
    for u in units:
        if u["dev"] != DUMMY:
            out.setdefault(u["dev"], []).append((u["x"], u["y"]))
    return {d: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for d, v in out.items()}


def check_arrays(ly, top, expected: dict | None = None) -> tuple[list[dict], list[str]]:
    """Read the HBT units back from a GDS (PCell instances + 'hbt:' labels): every device's centroid
    on the array's centre (exactly, in database units, or within half a pitch plus one grid step when
    more than one device has an odd unit count), one PCell variant in one orientation, dummies all
    round the outside."""
    from .kit import GRID, LAYERS
    labels = [(sh.text_dpos, sh.text_string[len(HBT_TEXT_PREFIX):])
              for sh in top.shapes(ly.layer(*LAYERS["TEXT"])).each()
              if sh.is_text() and sh.text_string.startswith(HBT_TEXT_PREFIX)]
    units = []
    for inst in top.each_inst():
        cell = inst.cell
        base = cell.basic_name() if hasattr(cell, "basic_name") else cell.name
        if not base.startswith(PCELL):
            continue
        box = cell.dbbox().transformed(inst.dcplx_trans)
        ibox = cell.bbox().transformed(inst.cplx_trans)     # integer database units
        names = [n for pos, n in labels if box.contains(pos)]
        if len(names) != 1:
            raise EstrimError(f"HBT unit at {box.center()} has {len(names)} labels; cannot tell its device")
        units.append({"dev": names[0], "cell": cell.name, "x": box.center().x, "y": box.center().y,
                      "x2": ibox.left + ibox.right, "y2": ibox.bottom + ibox.top,   # twice the centre
                      "orient": (inst.dcplx_trans.angle, inst.dcplx_trans.is_mirror())})
    if not units:
        return [], []
    # Positions as integers (twice the centres in database units): centroids and the array centre are
    # then exact rationals, and the exact branch of the gate needs no rounding margin (centroid_ok).
    from fractions import Fraction
    from ..signoff.layout_check import centroid_ok
    xs = sorted({u["x2"] for u in units})
    ys = sorted({u["y2"] for u in units})
    cx2, cy2 = Fraction(xs[0] + xs[-1], 4), Fraction(ys[0] + ys[-1], 4)     # array centre, database units
    edge = [u for u in units if u["x2"] in (xs[0], xs[-1]) or u["y2"] in (ys[0], ys[-1])]
    active = [u for u in units if u["dev"] != DUMMY]
    cents = centroids(active)
    counts = {d: sum(1 for u in active if u["dev"] == d) for d in cents}
    odd = sum(1 for n in counts.values() if n % 2)
    pitch_dbu = Fraction(min(b - a for a, b in zip(xs, xs[1:])), 2) if len(xs) > 1 else Fraction(0)
    pitch = float(pitch_dbu) * ly.dbu
    tol = 0.0 if odd <= 1 else pitch / 2 + GRID
    offs = []
    for d in cents:
        us = [u for u in active if u["dev"] == d]
        offs.append((Fraction(sum(u["x2"] for u in us), 2 * len(us)) - cx2,
                     Fraction(sum(u["y2"] for u in us), 2 * len(us)) - cy2))
    off = max((math.hypot(*o) for o in offs), default=0.0) * ly.dbu
    cx, cy = float(cx2) * ly.dbu, float(cy2) * ly.dbu
    centroid_pass = all(centroid_ok(dx, dy, odd <= 1, pitch_dbu) for dx, dy in offs)
    entry = {"devices": sorted(cents), "kind": "hbt", "unit_counts": counts,
             "centroids": {d: [round(c[0], 4), round(c[1], 4)] for d, c in cents.items()},
             "array_centre": [round(cx, 4), round(cy, 4)], "centroid_offset_um": round(off, 6),
             "tolerance_um": round(tol, 4), "one_cell_variant": len({u["cell"] for u in units}) == 1,
             "one_orientation": len({u["orient"] for u in units}) == 1,
             "dummy_border": all(u["dev"] == DUMMY for u in edge),
             "counts_match_sizes": expected is None or all(counts[d] == expected.get(d) for d in counts)}
    checks = ((f"centroid {off * 1000:.4g} nm off (limit {tol * 1000:g} nm)", centroid_pass), ("cell", entry["one_cell_variant"]),
              ("orientation", entry["one_orientation"]), ("dummies", entry["dummy_border"]),
              ("counts", entry["counts_match_sizes"]))
    entry["passed"] = all(ok for _k, ok in checks)
    fails = [] if entry["passed"] else [f"HBT array {'/'.join(entry['devices'])}: " +
                                        ", ".join(k for k, ok in checks if not ok)]
    return [entry], fails
