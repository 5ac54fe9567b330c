"""Guard rings drawn from layers: a contacted Activ ring (p+ in pSD on substrate, or n+ inside the
n-well) with a Metal1 ring over it, optionally with horizontal bars that split it into cells so that
every active stays within the latch-up distance of a tie.

The rings carry no tap-device marker on purpose: the kit's LVS then treats them as plain substrate /
well ties rather than extra ptap1/ntap1 devices the schematic would have to list.
"""
from __future__ import annotations

import klayout.db as db

from .. import EstrimError
from .kit import Canvas, rules, snap


def ring_width() -> float:
    r = rules()
    # Contact plus Activ enclosure on both sides, rounded up to leave the Metal1 end-cap margin.
    return snap(max(r["Cnt_a"] + 2 * r["Cnt_c"] + 0.14, r["M1_a"]))


def draw_ring(cv: Canvas, kind: str, rect: tuple, bars: tuple = ()) -> dict:
    """rect = (x1, y1, x2, y2) of the ring's centre line; bars = y of extra horizontal bars.

    kind 'p' draws a substrate tie ring (pSD), 'n' an n-well tie ring (caller draws the n-well).
    Returns the geometry for the router and the checker.
    """
    if kind not in ("p", "n"):
        raise EstrimError(f"guard ring kind must be 'p' or 'n', not {kind!r}")
    r = rules()
    w = ring_width()
    h = w / 2
    x1, y1, x2, y2 = (snap(v) for v in rect)
    if x2 - x1 < 4 * w or y2 - y1 < 4 * w:
        raise EstrimError("guard ring too small for its own width")
    sides = [(x1 - h, y1 - h, x2 + h, y1 + h), (x1 - h, y2 - h, x2 + h, y2 + h),
             (x1 - h, y1 - h, x1 + h, y2 + h), (x2 - h, y1 - h, x2 + h, y2 + h)]
    for yb in bars:
        sides.append((x1 - h, yb - h, x2 + h, yb + h))
    reg = db.Region()
    for s in sides:
        reg.insert(db.DBox(*[snap(v) for v in s]).to_itype(cv.ly.dbu))
    reg.merge()
    cv.region("Activ", reg)
    cv.region("Metal1", reg)
    if kind == "p":
        enc = max(r["pSD_c1"], 0.1)
        cv.region("pSD", reg.sized(int(round(enc / cv.ly.dbu))))
    # Contacts along every side on a pitch that keeps kit contact spacing; corners and bar joints
    # are filled once by walking the merged centre lines.
    c = r["Cnt_a"]
    pitch = snap(c + r["Cnt_b1"] + 0.02)
    placed = set()

    def cont(x, y):
        x, y = snap(x), snap(y)
        key = (x, y)
        for (px, py) in placed:
            if abs(px - key[0]) < pitch - 1e-6 and abs(py - key[1]) < pitch - 1e-6:
                return
        placed.add(key)
        cv.box("Cont", x - c / 2, y - c / 2, x + c / 2, y + c / 2)

    def along(xa, ya, xb, yb):
        n = int((abs(xb - xa) + abs(yb - ya)) / pitch)
        for i in range(n + 1):
            t = i / n if n else 0
            cont(xa + (xb - xa) * t, ya + (yb - ya) * t)

    along(x1, y1, x2, y1)
    along(x1, y2, x2, y2)
    for yb in bars:
        along(x1, yb, x2, yb)
    # The vertical sides are walked joint to joint: a bar's end contact is then one of the side's own
    # contacts.  Walked corner to corner, the side's contacts next to a joint fell within a pitch of the
    # bar's end contact and were dropped, leaving a gap of up to two pitches where one more contact
    # fits at the kit's spacing (0.715-0.75 um seen in the bandgap and fuse rings); the layout check's
    # completeness rule (estrim.signoff.layout_check.contact_gaps) refuses such a gap.
    joints = [snap(y1)] + sorted(snap(yb) for yb in bars if y1 < yb < y2) + [snap(y2)]
    for xs in (x1, x2):
        for ya, yb in zip(joints, joints[1:]):
            along(xs, ya, xs, yb)
    return {"kind": kind, "rect": (x1, y1, x2, y2), "width": w, "contacts": len(placed)}
