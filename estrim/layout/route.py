"""A small Manhattan router: Metal1 vertical stubs from device terminals, Metal2 horizontal tracks,
Metal3 vertical spines (one per net), vias sized from the kit's rules.

Layer by direction keeps different nets from ever touching: a net's Metal2 track owns its y over its
x extent, and each Metal3 spine owns its x, so crossings of different nets are always on different
layers.  The router refuses (EstrimError) a track that would come closer than the kit's spacing to
another net's track, so a floorplan either routes DRC-clean or fails loudly.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import EstrimError
from .kit import Canvas, rules, snap, PIN_DT, PIN_TEXT_DT

# Sheet current limit used to size supply/output wires (A per µm of width).  It is a conservative
# round figure for the thin metals at 125 °C; the kit's minimum width usually wins at µA currents.
J_MAX = 1.0e-3


def width_for_current(current: float, w_min: float) -> float:
    return max(w_min, snap(current / J_MAX + 0.0049))


@dataclass
class Track:
    net: str
    y: float
    x1: float
    x2: float
    w: float


@dataclass
class Router:
    cv: Canvas
    track_pitch: float = 0.6
    tracks: list = field(default_factory=list)
    spines: dict = field(default_factory=dict)   # net -> x
    widths: dict = field(default_factory=dict)   # net -> wire width (tracks and spines)
    spine_span: dict = field(default_factory=dict)  # net -> (y low, y high) of its drawn spine

    def __post_init__(self):
        r = rules()
        self.m1_w = r["M1_a"]
        self.mn_w = r["Mn_a"]
        self.mn_s = r["Mn_b"]
        self.v_a = r["V1_a"]
        self.v1_enc = max(r["V1_c"], r["V1_c1"])
        self.vn_enc = max(r["Vn_c"], r["Vn_c1"])
        # Wire wide enough that a via sits inside with the end-cap enclosure on every side, so a
        # via can be dropped anywhere along it without extra pads.
        self.wire = snap(self.v_a + 2 * max(self.v1_enc, self.vn_enc) + 0.01)
        if self.track_pitch < self.wire + self.mn_s:
            raise EstrimError("track pitch below kit Metal2 width + space")

    def width(self, net: str) -> float:
        return max(self.wire, self.widths.get(net, 0.0))

    # -- primitives ------------------------------------------------------------------------
    def via1(self, x: float, y: float) -> None:
        h = self.wire / 2
        a = self.v_a / 2
        self.cv.box("Metal1", x - h, y - h, x + h, y + h)
        self.cv.box("Via1", x - a, y - a, x + a, y + a)
        self.cv.box("Metal2", x - h, y - h, x + h, y + h)

    def via2(self, x: float, y: float) -> None:
        h = self.wire / 2
        a = self.v_a / 2
        self.cv.box("Metal2", x - h, y - h, x + h, y + h)
        self.cv.box("Via2", x - a, y - a, x + a, y + a)
        self.cv.box("Metal3", x - h, y - h, x + h, y + h)

    def stub(self, x: float, y1: float, y2: float, w: float | None = None) -> None:
        w = w or self.m1_w
        self.cv.box("Metal1", x - w / 2, y1, x + w / 2, y2)

    # -- tracks ----------------------------------------------------------------------------
    def track(self, net: str, y: float, xs: list[float]) -> Track:
        """A Metal2 track for net at y spanning the given x points (its spine is added at finish)."""
        x1, x2 = min(xs), max(xs)
        w = self.width(net)
        t = Track(net, snap(y), snap(x1), snap(x2), w)
        for o in self.tracks:
            if o.net == net:
                continue
            gap_y = abs(o.y - t.y) - (o.w + t.w) / 2
            overlap_x = min(o.x2, t.x2) - max(o.x1, t.x1) > -(self.mn_s + self.wire)
            if overlap_x and gap_y < self.mn_s:
                raise EstrimError(f"router: track {net}@{t.y} collides with {o.net}@{o.y}")
        self.tracks.append(t)
        return t

    def connect_up(self, net: str, x: float, y_from: float, track: Track, w: float | None = None) -> None:
        """Metal1 stub from a terminal edge to a track, then a via onto it."""
        self.stub(x, min(y_from, track.y), max(y_from, track.y), w)
        self.via1(x, track.y)

    def finish(self, spine_x: dict[str, float], labels: dict[str, str] | None = None) -> None:
        """Draw tracks extended to their net's spine, the spines, and the Via2s that join them."""
        self.spines = dict(spine_x)
        by_net: dict[str, list[Track]] = {}
        for t in self.tracks:
            by_net.setdefault(t.net, []).append(t)
        xs = sorted(self.spines.values())
        for a, b in zip(xs, xs[1:]):
            if b - a < self.wire + self.mn_s:
                raise EstrimError("router: spines closer than Metal3 width + space")
        for net, ts in by_net.items():
            if net not in self.spines:
                raise EstrimError(f"router: net {net} has tracks but no spine")
            sx = self.spines[net]
            for t in ts:
                x1 = min(t.x1, sx) - self.wire / 2
                x2 = max(t.x2, sx) + self.wire / 2
                self.cv.box("Metal2", x1, t.y - t.w / 2, x2, t.y + t.w / 2)
                self.via2(sx, t.y)
            ys = [t.y for t in ts]
            w = self.width(net)
            lo, hi = min(ys) - self.wire / 2, max(ys) + self.wire / 2
            if hi - lo < 2.0:  # give a user something to land on even for a one-track net
                lo, hi = (lo + hi) / 2 - 1.0, (lo + hi) / 2 + 1.0
            self.cv.box("Metal3", sx - w / 2, lo, sx + w / 2, hi)
            self.spine_span[net] = (snap(lo), snap(hi))
            if labels and net in labels:
                self.cv.box("Metal3", sx - w / 2, lo, sx + w / 2, hi, dt=PIN_DT)
                self.cv.text("Metal3", labels[net], sx, (lo + hi) / 2, dt=PIN_TEXT_DT)

    def ring_taps(self, ring_net: str, ring_rect: tuple, ring_w: float) -> int:
        """Via1 wherever a track of the ring's own net crosses the ring's left or right side."""
        x1, y1, x2, y2 = ring_rect
        n = 0
        for t in self.tracks:
            if t.net != ring_net or not (y1 < t.y < y2):
                continue
            sx = self.spines.get(t.net)
            lo = min(t.x1, sx if sx is not None else t.x1)
            hi = max(t.x2, sx if sx is not None else t.x2)
            for xs in (x1, x2):
                if lo <= xs <= hi:
                    self.via1(xs, t.y)
                    n += 1
        return n
