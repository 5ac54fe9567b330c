"""A block of kit devices in two guard rings, drawn from a list of parsed devices (layout/spice.py).

Bottom to top: the NMOS rows in a p+ substrate ring with the poly resistors at its top (their
body is the substrate, so they belong there), then the PMOS rows in an n-well ring.  Each MOS
device becomes equal fingers of at most MAX_FINGER_W (the kit's per-finger limit), devices of one
finger size share rows with a dummy at each end, two devices of equal finger count are interleaved
A B B A so a pair shares its centroid.  Rows stand side by side in shelves (packed first fit; the
packing whose block plans lowest is kept) that share one set of Metal2 tracks; source/drain
tracks, and gate tracks of long gates, lie over the shelf's tallest active, the rest below (gates)
or above it.  A short resistor stands at the right end of an NMOS shelf; longer ones fold into an
even number of equal series segments (the kit's LVS adds series segments of one width back into
one device), their length chosen so the resistor lines stack lowest within the block's width.
Tracks run to one Metal3 spine per net (layout/route.py), which may lie over the block; a track's
width follows the router's per-net widths, so a net that carries a programming current gets wide
metal end to end.  Tie bars go in where an active would otherwise be beyond the latch-up distance.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import EstrimError
from .kit import Canvas, rules, snap
from .mos import DUMMY, Row, abba, draw_row, measure, pcell_for, row_width as mos_row_width
from .rings import draw_ring, ring_width
from .route import Router
from .spice import Device

MAX_FINGER_W = 10.0
ROW_MAX_W = 75.0        # split longer rows: keeps blocks near square and rows within tie reach
N_DUMMIES = 1           # per row end
TRACK_GAP = 0.25        # edge to edge between Metal2 tracks (kit: 0.21, 0.24 beside wide metal)
CH_MARGIN = 0.3         # active top to the first source/drain track above it
GATE_CLEAR = 0.9        # last gate track's top edge to the active (gate pad between; 0.8 breaks M1.b)
ROW_GAP = 0.3           # one shelf's top to the next shelf's first track
GATE_OVER_L = 2.0       # gate length from which gate tracks may run over the active
GATE_PAD_ROOM = 0.75    # shelf start to active bottom when no gate track runs below (gate pad)
UNIT_GAP = 0.4          # active to active between units of a row (one pSD box over a PMOS row)
RING_MARGIN = 1.2       # ring centre line to the rows beside it (a PMOS PCell's oxide 0.27 clear of the tie)
RING_MARGIN_Y = 1.0     # ring centre line to the shelves below and above it (Metal2 tracks first)
GROUP_GAP = 1.3         # substrate ring to n-well ring centre lines
NWELL_ENC = 0.4         # n-well beyond the n-well ring's tie
BAR_BELOW = 0.7         # shelf top + ROW_GAP to a tie bar's centre line (ring top: RING_MARGIN_Y)
BAR_MARGIN = 0.5        # kept inside the kit's latch-up distance (LU_a), from tie centre lines
RES_SEG_MAX = 40.0
RES_SEG_MIN = 8.0       # shortest segment tried when folding (heads cost length below it)
RES_HEAD_H = 2.0        # a segment's heads and contacts beyond its body length (estimate for planning)
RES_SEG_PITCH = 1.2     # segment to segment; their salicide blocks are joined (JOINED_RES_LAYERS)
JOINED_RES_LAYERS = ((28, 0), (111, 0), (14, 0))   # SalBlock, EXTBlock, pSD
RES_GAP = 2.0
RES_BAND_GAP = 2.0      # MOS thick oxide to the resistor band
OVER_ACTIVE_MARGIN = 0.3  # track edge inside the active's top and bottom edges
SHELF_GAP = 1.0         # active to active between rows sharing a shelf (gate pads, poly, stubs clear)
TGO_MIN_W = 1.0         # thick-oxide strips narrower than this are not left beside a cut (kit TGO.f 0.86)
VIA_PITCH_EXTRA = 0.29  # via-array spacing (kit V1.b1/Vn.b1)


def fingers(d: Device) -> tuple[int, float]:
    """(count, width) of equal fingers for a device: total W*m over as few fingers as the kit's
    limit allows, never fewer than m or ng, each finger width on the layout grid."""
    total = d.params["w"] * d.params["m"]
    n = max(int(d.params["m"]), int(d.params["ng"]), math.ceil(total / MAX_FINGER_W - 1e-9))
    for k in range(n, n + 64):
        wu = total / k
        if abs(wu / 0.005 - round(wu / 0.005)) < 1e-6 and wu >= 0.3 - 1e-9:
            return k, snap(wu)
    raise EstrimError(f"{d.name}: W={total:g} um cannot be split into grid-sized fingers")


def res_segments(d: Device, seg_max: float = RES_SEG_MAX) -> tuple[int, float]:
    l = d.params["l"]
    if l <= seg_max:
        return 1, l
    k = 2 * math.ceil(l / (2 * seg_max))
    for kk in range(k, k + 40, 2):
        ls = l / kk
        if abs(ls / 0.005 - round(ls / 0.005)) < 1e-6:
            return kk, snap(ls)
    raise EstrimError(f"{d.name}: l={l:g} um cannot be split into grid-sized segments")


@dataclass
class Block:
    name: str
    mos: list
    res: list
    nrows: list = field(default_factory=list)
    prows: list = field(default_factory=list)
    nets: list = field(default_factory=list)      # every net touched, first-seen order
    res_lines: list = field(default_factory=list)
    res_seg_max: float = RES_SEG_MAX
    nshelves: list = field(default_factory=list)  # rows side by side sharing one band of tracks
    pshelves: list = field(default_factory=list)
    width: float = 0.0
    pairs: list = field(default_factory=list)     # (a, b) interleaved A B B A on one centroid

    @property
    def rows(self):
        return self.nrows + self.prows


def plan_block(cv: Canvas, name: str, devices: list[Device], rails=("vss", "vdd"), width: float = 0.0,
               row_max: float = ROW_MAX_W) -> Block:
    """width: shelves and resistor lines may fill this much even where the block's own widest row
    is narrower (blocks stacked in one column of that width lose nothing by it); row_max: rows
    longer than this are split."""
    vss, vdd = rails
    mos = [d for d in devices if d.kind]
    res = [d for d in devices if d.model in ("rppd", "rsil")]
    other = [d for d in devices if d not in mos and d not in res]
    if other:
        raise EstrimError(f"block {name}: the generator does not draw {', '.join(d.model for d in other)}")
    for d in mos:
        want = vss if d.kind == "n" else vdd
        if d.nets[3] != want:
            raise EstrimError(f"{d.name}: body on {d.nets[3]}, the block's {d.kind}MOS ring ties {want}")
    for d in res:
        if d.nets[2] != vss:
            raise EstrimError(f"{d.name}: resistor body on {d.nets[2]}; resistors sit on the substrate ({vss})")
    blk = Block(name, mos, res)
    groups: dict = {}
    for d in mos:
        k, wu = fingers(d)
        groups.setdefault((d.kind, wu, d.params["l"]), []).append((d, k))
    conn = {d.name: d.nets for d in mos}
    for (kind, wu, l), devs in sorted(groups.items(), key=lambda kv: (kv[0][0], -kv[0][1], kv[0][2])):
        pair = len(devs) == 2 and devs[0][1] == devs[1][1] and devs[0][1] >= 2
        if pair:
            seq = abba(devs[0][0].name, devs[1][0].name, devs[0][1])
            blk.pairs.append((devs[0][0].name, devs[1][0].name))
        else:
            seq = [d.name for d, k in devs for _ in range(k)]
        probe = Row(kind, wu, l, [DUMMY], conn, vss, gap=UNIT_GAP)
        measure(cv, probe)
        per = max(2 if pair else 1, int((row_max - probe.aw) / probe.pitch) + 1 - 2 * N_DUMMIES)
        nchunks = math.ceil(len(seq) / per)
        size = math.ceil(len(seq) / nchunks)
        if pair and size % 2:
            # an ABBA sequence cut into even pieces keeps each piece's A and B counts equal, so
            # the pair's centroids still coincide across the rows
            size += 1
        for i in range(0, len(seq), size):
            pat = [DUMMY] * N_DUMMIES + seq[i:i + size] + [DUMMY] * N_DUMMIES
            row = Row(kind, wu, l, pat, conn, vss if kind == "n" else vdd, gap=UNIT_GAP)
            measure(cv, row)
            (blk.nrows if kind == "n" else blk.prows).append(row)
    if not blk.nrows or not blk.prows:
        raise EstrimError(f"block {name}: the two-ring floorplan needs NMOS and PMOS devices")
    for d in mos + res:
        for n in d.nets:
            if n not in blk.nets:
                blk.nets.append(n)
    # Two packings (widest rows first, tallest first); the one whose block stacks lower is kept.
    best = None
    for key in (row_width, lambda r: (r.w, row_width(r))):
        _arrange(cv, blk, res, width, key)
        h = block_height(blk)
        if best is None or h < best[0] - 1e-9:
            best = (h, key)
    _arrange(cv, blk, res, width, best[1])
    block_height(blk)          # places the rows (x) as the draw will
    return blk


def _arrange(cv: Canvas, blk: Block, res: list, width: float, key) -> None:
    widths = [row_width(r) for r in blk.rows]
    fill = max(widths + [width])
    blk.nshelves = _shelves(blk.nrows, fill, key)
    blk.pshelves = _shelves(blk.prows, fill, key)
    widths = [shelf_width(sh) for sh in blk.nshelves + blk.pshelves]
    # A one-segment resistor no taller than a shelf's MOS goes at that shelf's right end (its body
    # on the substrate, so NMOS shelves only); the rest fill lines no wider than the block.
    limit = max(widths + [width])
    rest = []
    for d in res:
        item = _res_item(cv, d)
        for sh in blk.nshelves:
            if (item is not None and item.height <= max(r.w for r in sh if isinstance(r, Row))
                    and shelf_width(sh + [item]) <= limit + 1e-9):
                sh.append(item)
                break
        else:
            rest.append(d)
    # Segment length: the one whose lines stack lowest within the width (long resistors fold
    # into more, shorter segments when the block is wide).
    best = None
    for seg_max in [RES_SEG_MAX - 2.0 * i for i in range(int((RES_SEG_MAX - RES_SEG_MIN) / 2.0) + 1)]:
        lines = _res_lines(rest, limit, seg_max)
        fits = all(res_width(d, seg_max) <= limit + 1e-9 for d in rest)
        h = sum(max(_res_height(d, seg_max) for d in ln) for ln in lines)
        if best is None or (fits and h < best[0] - 1e-9):
            best = (h, seg_max, lines)
    _h, blk.res_seg_max, blk.res_lines = best
    widths = [shelf_width(sh) for sh in blk.nshelves + blk.pshelves]     # with the resistors in them
    blk.width = snap(max(widths + [sum(res_width(d, blk.res_seg_max) + RES_GAP for d in ln) - RES_GAP
                                   for ln in blk.res_lines]))


def block_height(blk: Block, widths: dict | None = None, spine_x: dict | None = None,
                 rails=("vss", "vdd")) -> float:
    """Planned height of the drawn block, ring centre line to ring centre line (no drawing; the
    rows get their x as the draw will place them); widths: per-net track widths as the draw will
    get them; spine_x: the spines' x, when known, lets tracks share levels as in the draw."""
    rt = Router(None, track_pitch=0.6)     # only its wire widths are read: nothing is drawn
    rt.widths = dict(widths or {})
    if spine_x:
        rt.spine_ctx = (spine_x, snap(2 * RING_MARGIN + blk.width), rails)
    xc = snap(RING_MARGIN + blk.width / 2)
    top, _o, _b = _stack(rt, blk.nshelves, RING_MARGIN_Y, xc)
    y = top + RES_BAND_GAP
    for line in blk.res_lines:
        nets = list(dict.fromkeys(n for d in line for n in d.nets[:2]))
        _ys, t = _track_ys(rt, nets, y)
        y = t + 1.2 + max(_res_height(d, blk.res_seg_max) for d in line) + 1.0
    ntop = (y - 1.0 if blk.res_lines else top) + RING_MARGIN_Y
    ptop, _o, _b = _stack(rt, blk.pshelves, ntop + GROUP_GAP + RING_MARGIN_Y, xc)
    return ptop + RING_MARGIN_Y


def _res_lines(res: list, limit: float, seg_max: float) -> list[list]:
    lines, line, lw = [], [], 0.0
    for d in res:
        w = res_width(d, seg_max) + RES_GAP
        if line and lw + w - RES_GAP > limit:
            lines.append(line)
            line, lw = [], 0.0
        line.append(d)
        lw += w
    if line:
        lines.append(line)
    return lines


def _res_height(d: Device, seg_max: float) -> float:
    k, ls = res_segments(d, seg_max)
    return d.params["w"] + RES_HEAD_H if k == 1 else ls + RES_HEAD_H


@dataclass
class ResItem:
    """A one-segment resistor standing in a shelf beside MOS rows.  Its heads sit low (mid-height
    of a body no taller than the shelf's MOS), so they stub up to the source/drain tracks over the
    tallest active, sharing a net's track with the MOS."""
    d: Device
    width: float
    height: float
    x0: float = 0.0
    y0: float = 0.0

    def nets_down(self) -> list:
        return []

    def nets_up(self) -> list:
        return list(dict.fromkeys(self.d.nets[:2]))


def _res_item(cv: Canvas, d: Device) -> ResItem | None:
    if res_segments(d)[0] != 1:
        return None
    bb = cv.pcell(d.model, {"w": f"{snap(d.params['w']):g}u", "l": f"{snap(d.params['l']):g}u"}).dbbox()
    return ResItem(d, res_width(d), snap(bb.width()))


def row_width(row) -> float:
    return row.width if isinstance(row, ResItem) else mos_row_width(row)


def shelf_width(shelf: list) -> float:
    return sum(row_width(r) + (RES_GAP if isinstance(r, ResItem) else SHELF_GAP) for r in shelf[1:]) + row_width(shelf[0])


def _shelves(rows: list, limit: float, key=None) -> list[list]:
    """Rows packed side by side into shelves no wider than limit (first fit, tallest first, so rows
    of like height share a shelf; widest first among equals).  Two
    rows of one PCell variant never share a shelf: the layout check reads units of one variant at
    one height as one row, and a row's dummies must stand at its ends."""
    shelves: list[list] = []
    for row in sorted(rows, key=key or row_width, reverse=True):
        for sh in shelves:
            if (shelf_width(sh) + SHELF_GAP + row_width(row) <= limit + 1e-9
                    and all((r.w, r.l) != (row.w, row.l) for r in sh)):
                sh.append(row)
                break
        else:
            shelves.append([row])
    return shelves


def res_width(d: Device, seg_max: float = RES_SEG_MAX) -> float:
    """Drawn width of a resistor (body along x when one segment, segments side by side else)."""
    k, _ls = res_segments(d, seg_max)
    return d.params["l"] + 1.3 if k == 1 else (k - 1) * RES_SEG_PITCH + d.params["w"] + 0.4


def _track_ys(rt: Router, nets: list, y: float, spans: dict | None = None) -> tuple[dict, float]:
    """Centres of tracks stacked upward from y (first track's lower edge); returns (ys, top edge).
    With spans (net -> x extent), nets whose extents lie apart share a level."""
    ys = {}
    for level in _levels(rt, nets, spans):
        w = max(rt.width(n) for n in level)
        for n in level:
            ys[n] = snap(y + w / 2)
        y = snap(y + w / 2) + w / 2 + TRACK_GAP
    return ys, y - TRACK_GAP


def _levels(rt: Router, nets: list, spans: dict | None) -> list[list]:
    """Nets grouped into track levels, first fit by left end (as few levels as the extents'
    deepest overlap): two nets share a level only when their x extents (padded by half their
    widths) stand at least a Metal2 space apart.  Levels keep the order of their first net."""
    if not spans:
        return [[n] for n in nets]
    gap = rt.mn_s + 0.01
    levels: list[list] = []
    for n in sorted(nets, key=lambda m: spans[m][0]):
        a1, a2 = spans[n]
        for lv in levels:
            if all(a2 + gap <= spans[m][0] or spans[m][1] + gap <= a1 for m in lv):
                lv.append(n)
                break
        else:
            levels.append([n])
    return sorted(levels, key=lambda lv: min(nets.index(m) for m in lv))


def _over_active(rt: Router, nets: list, y0: float, wmax: float, tops: list, spans: dict | None = None) -> dict:
    """Source/drain tracks laid over the shelf's tallest active (Metal2 above the PCell's Metal1
    strips, a Via1 straight onto the strip of a unit of the net): they cost no height.  A track
    never centres on a row's active top, where a stub up to it would be empty."""
    ys, y = {}, y0 + OVER_ACTIVE_MARGIN
    for level in _levels(rt, nets, spans):
        w = max(rt.width(n) for n in level)
        c = snap(y + w / 2)
        while any(abs(c - (y0 + t)) < 0.05 for t in tops):
            c = snap(c + 0.05)
        if c + w / 2 > y0 + wmax - OVER_ACTIVE_MARGIN:
            break
        for n in level:
            ys[n] = c
        y = c + w / 2 + TRACK_GAP
    return ys


def _place_shelf(rt: Router, shelf: list, y: float, xc: float) -> tuple[list, float]:
    """The rows of a shelf share their active bottom and one set of tracks (a net used by two of
    them gets one track), so a net's track y is unique within the shelf and a track crossing a
    neighbour row meets only other nets' Metal1 stubs.  Returns (entries, top)."""
    x = snap(xc - shelf_width(shelf) / 2)
    down, up = [], []
    for i, row in enumerate(shelf):
        if i:
            x = snap(x + (RES_GAP if isinstance(row, ResItem) else SHELF_GAP))
        row.x0 = x
        x = snap(x + row_width(row))
        down += [n for n in reversed(row.nets_down()) if n not in down]
        up += [n for n in row.nets_up() if n not in up]
    mos = [r for r in shelf if isinstance(r, Row)]
    wmax = max(r.w for r in mos)
    spans = _spans(rt, shelf, down + up)
    # Gate tracks too go over the active when every gate is long enough for a Metal1 stub to run
    # up the channel between the source/drain strips; what does not fit goes below / above.
    # (per gate net: every row it gates has such a gate).
    short = {n for r in mos if r.l < GATE_OVER_L for n in r.nets_down()}
    gates_over = [n for n in down if n not in short]
    over = gates_over + [n for n in up if n not in gates_over]
    rel = _over_active(rt, over, 0.0, wmax, [r.w for r in mos], spans)
    below = [n for n in down if not (n in gates_over and n in rel)]
    ys_down, top = _track_ys(rt, below, y, spans)
    y0 = snap(top + GATE_CLEAR) if below else snap(y + GATE_PAD_ROOM)
    over_ys = {n: snap(y0 + v) for n, v in rel.items()}
    ys_down.update({n: v for n, v in over_ys.items() if n in gates_over})
    ys_up = {n: v for n, v in over_ys.items() if n in up}
    rest = [n for n in up if n not in ys_up]
    above, top = _track_ys(rt, rest, y0 + wmax + CH_MARGIN - rt.wire / 2, spans)
    ys_up.update(above)
    if not rest:
        top = y0 + wmax + CH_MARGIN
    out = []
    for row in shelf:
        row.y0 = y0
        out.append((row, {n: ys_down[n] for n in row.nets_down()}, {n: ys_up[n] for n in row.nets_up()}))
    return out, top


def _spans(rt: Router, shelf: list, nets: list) -> dict | None:
    """x extent of each net's track in the shelf, once the draw has told the router where the
    spines are (rt.spine_ctx = (spine x by net, ring side x, rail nets)); None while planning,
    which then stacks every net on its own level (never lower than the draw)."""
    ctx = getattr(rt, "spine_ctx", None)
    if not ctx:
        return None
    spine_x, x_side, rails = ctx
    out = {}
    for n in nets:
        xs = [spine_x[n]] + ([x_side] if n in rails else [])
        for r in shelf:
            if n in r.nets_down() or n in r.nets_up():
                xs += [r.x0, r.x0 + row_width(r)]
        pad = rt.width(n) / 2
        out[n] = (min(xs) - pad, max(xs) + pad)
    return out


def _stack(rt: Router, shelves: list, y: float, xc: float) -> tuple[float, list, list]:
    """Shelves bottom-up from y (RING_MARGIN_Y above the ring's centre line), centred on xc.  A tie
    bar goes in below a shelf wherever, without it, some point of an active (of that shelf or one
    below it since the last tie) would lie farther than the latch-up distance less BAR_MARGIN from
    both the tie below and the next tie above (a bar right after the shelf, or the ring's top)."""
    lu = rules()["LU_a"] - BAR_MARGIN
    out, bars, tie, acts = [], [], y - RING_MARGIN_Y, []
    for i, shelf in enumerate(shelves):
        last = i == len(shelves) - 1
        entries, top = _place_shelf(rt, shelf, y, xc)
        room = RING_MARGIN_Y if last else ROW_GAP + BAR_BELOW
        if i and _farthest(acts + _actives(shelf), tie, top + room) > lu:
            # a bar sits like the ring's sides: as far from the shelves as the ring's top and bottom
            bar = snap(y + BAR_BELOW)
            bars.append(bar)
            y = snap(bar + RING_MARGIN_Y)
            tie, acts = bar, []
            entries, top = _place_shelf(rt, shelf, y, xc)
        acts += _actives(shelf)
        if _farthest(acts, tie, top + room) > lu:
            raise EstrimError("a shelf alone spans more than twice the latch-up distance")
        out += entries
        y = top + ROW_GAP
    return y - ROW_GAP, out, bars


def _actives(shelf: list) -> list:
    return [(r.y0, r.y0 + r.w) for r in shelf if isinstance(r, Row)]


def _farthest(acts: list, lo: float, hi: float) -> float:
    """Largest distance from the nearer of two tie lines lo < hi over the active spans acts."""
    mid = (lo + hi) / 2
    return max((min(y - lo, hi - y) for y in (min(max(mid, a), b) for a, b in acts)), default=0.0)


def via_fill(cv: Canvas, cut: str, lo: str, hi: str, box: tuple, enc: float = 0.06) -> int:
    """An array of cuts filling box (x1, y1, x2, y2) with both metals drawn over it, centred on
    the box."""
    r = rules()
    a = r["V1_a"]
    pitch = a + VIA_PITCH_EXTRA
    x1, y1, x2, y2 = box
    nx = max(1, int((x2 - x1 - 2 * enc - a) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 2 * enc - a) / pitch) + 1)
    # Odd counts put one cut on the centre, where the router already dropped its single via.
    nx -= 1 - nx % 2
    ny -= 1 - ny % 2
    ox = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    oy = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for layer in (lo, hi):
        cv.box(layer, x1, y1, x2, y2)
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(ox + i * pitch), snap(oy + j * pitch)
            cv.box(cut, cx - a / 2, cy - a / 2, cx + a / 2, cy + a / 2)
    return nx * ny


def draw_block(cv: Canvas, blk: Block, y0: float, spine_x: dict, widths: dict, labels: dict | None = None,
               rails=("vss", "vdd")) -> dict:
    """Draw blk with its substrate ring's lower centre line at y0, ring left edge at x = 0."""
    vss, vdd = rails
    rt = Router(cv, track_pitch=0.6)
    rt.widths = dict(widths)
    rw = ring_width()
    xc = snap(RING_MARGIN + blk.width / 2)
    if any(shelf_width(sh) > blk.width + 1e-6 for sh in blk.nshelves + blk.pshelves):
        raise EstrimError(f"block {blk.name}: a shelf is wider than the block (planning error)")
    rt.spine_ctx = (spine_x, snap(2 * RING_MARGIN + blk.width), rails)
    ny_top, nstack, nbars = _stack(rt, blk.nshelves, y0 + RING_MARGIN_Y, xc)
    n_mos_top = ny_top
    res_info = []
    y = ny_top + RES_BAND_GAP
    for line in blk.res_lines:
        rnets = []
        for d in line:
            for n in d.nets[:2]:
                if n not in rnets:
                    rnets.append(n)
        rys, top = _track_ys(rt, rnets, y)
        band_y = snap(top + 1.2)
        x = snap(xc - blk.width / 2)
        band_top = band_y
        for d in line:
            info = _resistor(cv, d, x, band_y, blk.res_seg_max)
            _res_heads(cv, rt, info, rys, spine_x)
            x = snap(info["right"] + RES_GAP)
            band_top = max(band_top, info["top"])
            res_info.append(info)
        ny_top = band_top
        y = band_top + 1.0
    nring = (0.0, y0, snap(2 * RING_MARGIN + blk.width), snap(ny_top + RING_MARGIN_Y))
    py0 = snap(nring[3] + GROUP_GAP)
    py_top, pstack, pbars = _stack(rt, blk.pshelves, py0 + RING_MARGIN_Y, xc)
    pring = (0.0, py0, nring[2], snap(py_top + RING_MARGIN_Y))

    # Rail tracks reach the ring's right side (the router drops a Via1 there): the spines may sit
    # over the block, inside the ring.
    x_side = nring[2]

    def xs(n, row):
        return [row.x0, row.x0 + row_width(row), spine_x[n]] + ([x_side] if n in rails else [])

    notches = []
    for row, down, up in nstack + pstack:
        if isinstance(row, ResItem):
            info = _resistor(cv, row.d, row.x0, row.y0)
            _res_heads(cv, rt, info, up, spine_x)
            res_info.append(info)
            notches.append((snap(row.x0 - RES_GAP / 2), snap(row.y0 - RES_GAP / 2), nring[2],
                            snap(info["top"] + RES_GAP / 2)))
            continue
        dtr = {n: rt.track(n, yy, xs(n, row)) for n, yy in down.items()}
        utr = {n: rt.track(n, yy, xs(n, row)) for n, yy in up.items()}
        draw_row(cv, rt, row, utr, dtr)
        _widen_stubs(cv, rt, row, utr)
        _join_implant(cv, row)
    rings = [draw_ring(cv, "p", nring, bars=tuple(nbars)) | {"net": vss},
             draw_ring(cv, "n", pring, bars=tuple(pbars)) | {"net": vdd}]
    inner = rw / 2 + 0.4
    # Thick oxide over the NMOS, cut back around the resistors in the shelves (poly resistors
    # stay out of it); the cuts reach the box's right side, so they leave no narrow gap.
    tb = (nring[0] + inner, nring[1] + inner, nring[2] - inner, snap(n_mos_top + 0.3))
    tgo = db.Region(db.DBox(*tb).to_itype(cv.ly.dbu))
    for x1, y1, x2, y2 in notches:
        # a cut within a thick-oxide width of the box's edge takes the strip beyond it too
        y1 = y1 if y1 - tb[1] >= TGO_MIN_W else tb[1] - 0.1
        y2 = y2 if tb[3] - y2 >= TGO_MIN_W else tb[3] + 0.1
        tgo -= db.Region(db.DBox(x1, y1, x2, y2).to_itype(cv.ly.dbu))
    cv.region("ThickGateOx", tgo)
    cv.box("ThickGateOx", pring[0] + inner, pring[1] + inner, pring[2] - inner, pring[3] - inner)
    enc = rw / 2 + NWELL_ENC
    cv.box("NWell", pring[0] - enc, pring[1] - enc, pring[2] + enc, pring[3] + enc)
    mine = {n: spine_x[n] for n in blk.nets}
    rt.finish(mine, labels=labels)
    _wide_crossings(cv, rt)
    for net, rect in ((vss, nring), (vdd, pring)):
        if rt.ring_taps(net, rect, rw) == 0:
            raise EstrimError(f"block {blk.name}: guard ring of {net} got no connection from the router")
    top = snap(pring[3] + enc)
    return {"name": blk.name, "y0": snap(y0 - enc), "top": top, "rings": rings, "router": rt,
            "res": res_info, "nring": nring, "pring": pring}


def _join_implant(cv: Canvas, row: Row) -> None:
    """One p+ implant box over a PMOS row: units closer than UNIT_GAP leaves the PCells' own
    pSD boxes nearer than the kit's pSD spacing."""
    if row.kind != "p":
        return
    boxes = cv.shapes_of(pcell_for(cv, "p", row.w, row.l), "pSD")
    if not boxes:
        return
    lo = min(b.left for b in boxes)
    hi = max(b.right for b in boxes)
    y1 = min(b.bottom for b in boxes)
    y2 = max(b.top for b in boxes)
    last = row.x0 + (len(row.pattern) - 1) * row.pitch
    cv.box("pSD", row.x0 + lo, row.y0 + y1, last + hi, row.y0 + y2)


def _res_heads(cv: Canvas, rt: Router, info: dict, ys: dict, spine_x: dict) -> None:
    """Stub each resistor head down to its net's track (a track below the resistor)."""
    for net, hx, hy in info["heads"]:
        tr = rt.track(net, ys[net], [hx, spine_x[net]])
        rt.connect_up(net, hx, hy, tr, w=rt.m1_w * 2)
        if tr.w > rt.wire:
            # A programming current leaves the head: the stub as wide as the head, a via column.
            hw = info["head_w"]
            cv.box("Metal1", hx - hw / 2, tr.y, hx + hw / 2, hy)
            via_fill(cv, "Via1", "Metal1", "Metal2", (hx - hw / 2, tr.y - tr.w / 2, hx + hw / 2, tr.y + tr.w / 2))


def _widen_stubs(cv: Canvas, rt: Router, row: Row, tracks: dict) -> None:
    """Source/drain stubs of wide nets widened as far as the neighbouring stubs allow, with a via
    array where they land on their track: one minimum via would choke a programming current."""
    sd = row.sd_x
    d_min = min(sd[1] - sd[0], row.pitch - (sd[1] - sd[0]))
    cap = snap(d_min - rules()["M1_e"] - 0.01)
    for u in row.units:
        d, _g, s, _b = row._conn(u["dev"])
        for net, sx in ((s, sd[0]), (d, sd[1])):
            w = min(rt.width(net), cap)
            if rt.width(net) <= rt.wire or w <= rt.wire:
                continue
            t = tracks[net]
            x = snap(u["x"] + sx)
            cv.box("Metal1", x - w / 2, u["y"] + row.w - 0.3, x + w / 2, t.y + t.w / 2)
            via_fill(cv, "Via1", "Metal1", "Metal2", (x - w / 2, t.y - t.w / 2, x + w / 2, t.y + t.w / 2))


def _wide_crossings(cv: Canvas, rt: Router) -> None:
    for t in rt.tracks:
        if t.w <= rt.wire:
            continue
        sx, w = rt.spines[t.net], rt.width(t.net)
        via_fill(cv, "Via2", "Metal2", "Metal3", (sx - w / 2, t.y - t.w / 2, sx + w / 2, t.y + t.w / 2))


def _resistor(cv: Canvas, d: Device, x_left: float, yb: float, seg_max: float = RES_SEG_MAX) -> dict:
    """Draw resistor d with its bounding box's lower left at (x_left, yb).  Returns the heads
    [(net, x, y)] to stub down from, and the right and top edges."""
    w, l = d.params["w"], d.params["l"]
    k, ls = res_segments(d, seg_max)
    cell = cv.pcell(d.model, {"w": f"{snap(w):g}u", "l": f"{snap(ls):g}u"})
    bb = cell.dbbox()
    pads = sorted(cv.shapes_of(cell, "Metal1"), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise EstrimError(f"unexpected {d.model} PCell geometry")
    a, b = d.nets[:2]
    if k == 1:
        # Rotated by 90 degrees, (x, y) -> (-y, x): the body lies along x, both heads at one height.
        ox, oy = snap(x_left + bb.top), snap(yb - bb.left)
        cv.place(cell, ox, oy, rot=1)
        hy = snap(oy + pads[0].center().x)
        heads = [(a, snap(ox - pads[0].center().y), hy), (b, snap(ox - pads[1].center().y), hy)]
        return {"name": d.name, "segments": 1, "heads": heads, "head_w": snap(pads[0].height()), "right": snap(ox - bb.bottom),
                "top": snap(oy + bb.right)}
    # Series segments side by side, joined alternately at the top and the bottom; k is even, so
    # both terminals are bottom heads of the outer segments.
    oy = snap(yb - bb.bottom)
    ox0 = snap(x_left - bb.left)
    for i in range(k):
        cv.place(cell, ox0 + i * RES_SEG_PITCH, oy)
    # Segments closer than the kit's salicide-block spacing share one block (and one implant and
    # extraction-block box) over the whole fold, as one folded resistor would.
    for gds in JOINED_RES_LAYERS:
        li = cv.ly.find_layer(*gds)
        lb = cell.dbbox_per_layer(li) if li is not None else db.DBox()
        if not lb.empty():
            cv.top.shapes(cv.ly.layer(*gds)).insert(db.DBox(ox0 + lb.left, oy + lb.bottom,
                                                           ox0 + (k - 1) * RES_SEG_PITCH + lb.right, oy + lb.top))
    for i in range(k - 1):
        pad = pads[1] if i % 2 == 0 else pads[0]
        cv.box("Metal1", ox0 + i * RES_SEG_PITCH + pad.left, oy + pad.bottom,
               ox0 + (i + 1) * RES_SEG_PITCH + pad.right, oy + pad.top)
    hy = snap(oy + pads[0].center().y)
    cx = pads[0].center().x
    heads = [(a, snap(ox0 + cx), hy), (b, snap(ox0 + (k - 1) * RES_SEG_PITCH + cx), hy)]
    return {"name": d.name, "segments": k, "heads": heads, "head_w": snap(pads[0].width()),
            "right": snap(ox0 + (k - 1) * RES_SEG_PITCH + bb.right), "top": snap(oy + bb.top)}
