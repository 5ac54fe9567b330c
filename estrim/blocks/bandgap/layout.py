"""The bandgap floorplan, generated from params.json and the CONN / HBT_CONN / RES_CONN tables.

Bottom to top: the NMOS group in a p+ substrate ring; one n-well ring per PMOS bulk net (the OTA
pair sits in its own well tied to its tail, the rest in the vdd well); then a tier with the HBT
array (npn13G2 units, point-symmetric, a border of dummies, in a p+ ring) on the left and the
resistor bank (rppd segments side by side, every chain symmetric about the bank's centre, dummy
strips at both ends, series joints on Metal2 jumpers, in a p+ ring) on the right.  The array's
channel tracks cross the bank between its two head bands, the bank being shifted vertically to
allow it; an array taller than the bank's strips gets the bank stacked on top of it instead.  The
compensation cap (Metal5/TopMetal1) sits over the HBT array, its leads brought up above the tier.
In each MOS group, devices of one unit size share rows: a matched pair as two cross-coupled ABBA
rows, a large mirror as an exact-centroid array of rows, the rest as one mirrored row; dummies at
every row end.  Each net has one Metal3 spine right of everything.
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from ... import BUILD, EstrimError
from ...layout import hbt as hbtlay
from ...layout.array import centroid_array
from ...layout.kit import Canvas, snap
from ...layout.mos import (DUMMY, Row, abba, draw_row, measure_rows, open_block, row_extent, row_width,
                           spine_order, stack_rows, symmetric_row)
from ...layout.rings import draw_ring, ring_width
from ...layout.route import Router
from .netlist import CONN, HBT_CONN, PINS, RES_CONN, params as load

TOP = "estrim_bandgap"
# Matched pairs laid out as cross-coupled ABBA rows.
PAIRS = (("mp1", "mp2"),)

N_DUMMIES = 1
TRACK_PITCH = 0.52     # kit Metal2 width 0.3 (via inside) + space 0.21; DRC-clean (0.6 before the TC trim row)
CH_MARGIN = 0.6
RING_MARGIN = 1.4
GROUP_GAP = 5.0        # ring centre lines of neighbouring groups: two n-wells of different nets
SPINE_PITCH = 0.55     # Metal3 0.2 + 0.21 space + Via2 pad; DRC-clean (was 0.8 before the TC trim's nets)
ROW_MAX = 12           # units of one size above which a mirror becomes a 2-D array
# The TC selector and its inverters (no matching, no DC current in the pass devices): one row
# whatever their count (as a 2-D array their many nets needed a routing channel per row)
SWITCHES = {n for n in CONN if n.startswith("mt")}
STRIP_GAP = 0.6        # between rppd PCell outlines (SalBlock/pSD edges)
BAND_GAP = 1.0         # strip head to the first jumper level
# Area allocation of the bandgap's bounding box: the subsystem must fit 0.15 mm2 (brief); the fuse
# block takes 0.048, the trim DAC 0.022, the op-amp 0.011 mm2 and top-level routing about 0.015,
# which leaves ~0.054 mm2.  The bandgap is held to 0.047 mm2 to keep a margin for the top level (0.045
# before the TC trim: its selector/inverter row and nets made the block 45269 um2, 167.7 x 270.0 um, with
# the track pitch 0.6 -> 0.52 and the spine pitch 0.8 -> 0.55 winning back most of it).  The top's own
# area row is the limit.
AREA_ALLOC_UM2 = 47000.0
BANK_GAP = 1.0         # HBT ring to resistor ring, both vss p+ rings


def _check(p: dict) -> None:
    devs, hbts, res = p.get("devices", {}), p.get("hbts", {}), p.get("resistors", {})
    for table, have, what in ((CONN, devs, "MOS"), (HBT_CONN, hbts, "HBT"), (RES_CONN, res, "resistor")):
        missing = [d for d in table if d not in have]
        if missing:
            raise EstrimError(f"bandgap params has no {what} size for {', '.join(missing)}")
    for name in CONN:
        d = devs[name]
        if d.get("type") not in ("n", "p"):
            raise EstrimError(f"{name}: device type must be 'n' or 'p', not {d.get('type')!r}")
        if d.get("ng", 1) != 1 or int(d["m"]) != d["m"] or int(d["m"]) < 1:
            raise EstrimError(f"{name}: the generator lays out ng=1 units, integer m>=1 (got ng={d.get('ng')} m={d['m']})")
        if not (0.3 <= d["w"] <= 10 and 0 < d["l"] <= 10):
            raise EstrimError(f"{name}: w={d['w']} l={d['l']} um outside the generator's range")
        if d["type"] == "n" and CONN[name][3] != "vss":
            raise EstrimError(f"{name}: NMOS bulk must be vss (one substrate), not {CONN[name][3]}")
    for a, b in PAIRS:
        if (devs[a]["w"], devs[a]["l"], devs[a]["m"]) != (devs[b]["w"], devs[b]["l"], devs[b]["m"]):
            raise EstrimError(f"{a} and {b} must have equal sizes to be laid out as a matched pair")
    for name, q in hbts.items():
        if int(q.get("nx", 0)) != q.get("nx") or int(q["nx"]) < 1:
            raise EstrimError(f"{name}: nx must be an integer >= 1 (got {q.get('nx')})")
    for name, r in res.items():
        if not (r.get("w", 0) > 0 and r.get("l", 0) > 0 and int(r.get("nseg", 0)) >= 1):
            raise EstrimError(f"{name}: resistor needs positive w, l and nseg (got {r})")


def _ends(seq: list[str]) -> list[str]:
    return [DUMMY] * N_DUMMIES + seq + [DUMMY] * N_DUMMIES


def _array_rows(counts: dict[str, int]) -> list[list[str]]:
    """A mirror as an array of rows whose every device has its centroid on the array's centre.

    With several odd unit counts a point-symmetric array cannot centre them all (only one cell is
    the centre); an exact centroid needs only that each device's unit coordinates sum to zero, e.g.
    three units at (a, +1), (b, -1), (-a-b, 0).  A small search finds such an assignment; the
    point-symmetric array is the fallback."""
    total = sum(counts.values())
    best = None
    for r in (3, 5, 7):
        c = math.ceil(total / r)
        cost = (abs(c * 7.0 - r * 16.0), r * c - total)   # squareness (cell ~7 x 16 um), spare cells
        if best is None or cost < best[0]:
            best = (cost, (r, c))
    rows, cols = best[1]
    grid = _exact_centroid(counts, rows, cols)
    if grid is None and rows == 3:
        grid = _triple_centroid(counts, cols)
    if grid is not None:
        return grid
    odd = sum(1 for n in counts.values() if n % 2)
    cols += (cols % 2) != (odd % 2)
    return centroid_array(counts, rows, cols)


def _triple_centroid(counts: dict[str, int], cols: int):
    """Three rows, exact common centroid for any number of odd unit counts: odd device i takes the
    triple (a_i, +1), (a_i, -1), (-2 a_i, 0) with distinct a_i symmetric about 0 (its x sum is zero);
    the used cells are then point-symmetric, so the rest pairs up as (x, y) / (-x, -y) and is dealt
    out pair by pair, nearest the centre first, to the device with the most units still to place.
    None if the columns are too few or the parities do not fit."""
    odd = sorted((d for d, n in counts.items() if n % 2), key=lambda d: (-counts[d], d))
    k, half = len(odd), (cols - 1) // 2
    total = sum(counts.values())
    if cols % 2 == 0 or total > 3 * cols or (total % 2) != (k % 2):
        return None
    avals = ([0] if k % 2 else []) + [s * v for v in range(1, k // 2 + 1) for s in (1, -1)]
    if avals and 2 * max(abs(a) for a in avals) > half:
        return None
    cell: dict = {}
    for d, a in zip(odd, avals):
        cell[(a, 1)] = cell[(a, -1)] = cell[(-2 * a, 0)] = d
    need = {d: n - (3 if d in odd else 0) for d, n in counts.items()}
    pairs = sorted({tuple(sorted([(x, y), (-x, -y)])) for x in range(-half, half + 1) for y in (-1, 0, 1)
                    if (x, y) != (0, 0)}, key=lambda pr: (abs(pr[0][0]), abs(pr[0][1]), pr))
    for pa, pb in pairs:
        if pa in cell or pb in cell:
            continue
        d = max(sorted(need), key=lambda d: need[d])
        if need[d] < 2:
            break
        cell[pa] = cell[pb] = d
        need[d] -= 2
    if any(need.values()):
        return None
    return [[cell.get((x, y), DUMMY) for x in range(-half, half + 1)] for y in (-1, 0, 1)]


def _exact_centroid(counts: dict[str, int], rows: int, cols: int, tries: int = 12):
    """Cells per device, each device's coordinates summing to zero; spare cells become dummies.
    Devices with the most units first; among the zero-sum choices those whose spread (mean squared
    distance from the centre) is closest to that of all cells, so every device sees the gradients'
    curvature alike.  None if the search finds nothing."""
    from itertools import combinations
    cells = [(2 * r - (rows - 1), 2 * c - (cols - 1)) for r in range(rows) for c in range(cols)]
    if sum(counts.values()) > len(cells) or (rows * cols) % 2 == 0 and sum(counts.values()) % 2:
        return None
    spread0 = sum(y * y + x * x for y, x in cells) / len(cells)
    order = sorted(counts, key=lambda d: (-counts[d], d))
    budget = [400]      # search nodes: a failed search falls back rather than hang

    def solve(i, free):
        if i == len(order):
            return {}
        m = counts[order[i]]
        budget[0] -= 1
        if m > 8 or budget[0] < 0:
            return None
        cands = [cb for cb in combinations(sorted(free), m)
                 if sum(y for y, _ in cb) == 0 and sum(x for _, x in cb) == 0]
        cands.sort(key=lambda cb: (abs(sum(y * y + x * x for y, x in cb) / m - spread0),
                                   -len({y for y, _ in cb}), cb))
        for cb in cands[:tries]:
            rest = solve(i + 1, free - set(cb))
            if rest is not None:
                return {order[i]: cb, **rest}
        return None

    sol = solve(0, frozenset(cells))
    if sol is None:
        return None
    grid = [[DUMMY] * cols for _ in range(rows)]
    for d, cb in sol.items():
        for y, x in cb:
            grid[(y + rows - 1) // 2][(x + cols - 1) // 2] = d
    return grid


def _group_rows(devs: dict, names: list[str], kind: str, dummy: str) -> list[Row]:
    """Rows of one well: one size class after another, in CONN order."""
    classes: dict = {}
    for n in names:
        d = devs[n]
        classes.setdefault((d["w"], d["l"]), []).append(n)
    rows = []
    for (w, l), members in classes.items():
        counts = {n: int(devs[n]["m"]) for n in members}
        pair = next((pr for pr in PAIRS if set(pr) == set(members)), None)
        if pair and counts[pair[0]] % 2 == 0:
            row0 = abba(pair[0], pair[1], counts[pair[0]] // 2)
            row1 = [{pair[0]: pair[1], pair[1]: pair[0]}[x] for x in row0]
            pats = [row0, row1]
        elif pair:
            pats = [abba(pair[0], pair[1], counts[pair[0]])]
        elif sum(counts.values()) > ROW_MAX and not all(n in SWITCHES or counts[n] == 1 for n in members):
            pats = _array_rows(counts)
        else:
            pats = [symmetric_row(counts)]
        rows += [Row(kind, w, l, _ends(pt), CONN, dummy) for pt in pats]
    return rows


def hbt_counts(p: dict) -> dict[str, int]:
    return {n: int(q["nx"]) for n, q in p["hbts"].items()}


def plan(p: dict | None = None) -> dict:
    """Rows, HBT grid and resistor strip order (nothing drawn).  The CDL writer reads the dummies here."""
    p = p or load()
    _check(p)
    devs = p["devices"]
    nmos = _group_rows(devs, [n for n in CONN if devs[n]["type"] == "n"], "n", "vss")
    wells: dict = {}
    for n in CONN:
        if devs[n]["type"] == "p":
            wells.setdefault(CONN[n][3], []).append(n)
    # Wells other than vdd first (nearer the NMOS), the vdd well last, next to the HBT array.
    order = sorted(wells, key=lambda b: b == "vdd")
    pgroups = [(b, _group_rows(devs, wells[b], "p", b)) for b in order]
    counts = hbt_counts(p)
    grid = hbtlay.unit_grid(counts)
    return {"nmos": nmos, "pwells": pgroups, "pmos": [r for _b, rs in pgroups for r in rs],
            "hbt_grid": grid, "hbt_counts": counts, "strips": strip_order(p)}


def strip_order(p: dict) -> list[tuple[str, int]]:
    """Resistor segments left to right: each chain mirrored about the bank's centre (symmetric_row),
    a dummy strip at both ends.  Items are (resistor, segment index) or (DUMMY, neighbour's index)."""
    res = p["resistors"]
    names = symmetric_row({n: int(r["nseg"]) for n, r in res.items()})
    seen: dict = {}
    out = []
    for n in names:
        out.append((n, seen.get(n, 0)))
        seen[n] = seen.get(n, 0) + 1
    return [(DUMMY, out[0][0])] + out + [(DUMMY, out[-1][0])]


def build_layout(params: dict | None = None, out: Path | str | None = None) -> dict:
    """Generate the bandgap GDS; returns a summary (path, bounding box, area, rings, rows, arrays)."""
    p = params or load()
    pl = plan(p)
    # Supplies carry every mirror leg: the sum of the PMOS units' share of the branch current
    # (tens of uA): the kit minimum width wins, sized from the numbers all the same.
    i_total = p["choices"]["i_branch"] * sum(int(d["m"]) for d in p["devices"].values() if d["type"] == "p") / 3
    cv, rt, out = open_block(TOP, out, BUILD / "bandgap" / f"{TOP}.gds", TRACK_PITCH, i_total, ("vdd", "vss"))
    rw = ring_width()

    all_rows = pl["nmos"] + pl["pmos"]
    wide = measure_rows(cv, all_rows)
    width = row_width
    xc = snap(RING_MARGIN + wide / 2)

    groups = []   # (kind, net, rect, bars, stacked rows)
    ny_top, nstack, nbars = stack_rows(cv, rt, pl["nmos"], RING_MARGIN, xc, TRACK_PITCH, CH_MARGIN,
                                       bars_after=tuple(range(len(pl["nmos"]) - 1)))
    nw_ = max(width(r) for r in pl["nmos"])
    groups.append(("p", "vss", (snap(xc - nw_ / 2 - RING_MARGIN), 0.0, snap(xc + nw_ / 2 + RING_MARGIN),
                                snap(ny_top + RING_MARGIN)), nbars, nstack))
    y = groups[-1][2][3]
    for bulk, rows in pl["pwells"]:
        y0 = snap(y + GROUP_GAP)
        top, stack, bars = stack_rows(cv, rt, rows, y0 + RING_MARGIN, xc, TRACK_PITCH, CH_MARGIN,
                                      bars_after=tuple(range(len(rows) - 1)))
        pw = max(width(r) for r in rows)
        groups.append(("n", bulk, (snap(xc - pw / 2 - RING_MARGIN), y0, snap(xc + pw / 2 + RING_MARGIN),
                                   snap(top + RING_MARGIN)), bars, stack))
        y = groups[-1][2][3]

    # Upper tier above the last well: the HBT array (left) and the resistor bank (right, next to
    # the spines).  The array's channel tracks run right across the bank's strips, so the bank is
    # shifted vertically until they all pass between its head bands.
    nets = spine_order(PINS, CONN.values(), HBT_CONN.values(), RES_CONN.values())
    ty0 = snap(y + GROUP_GAP)
    frame = _bank_frame(cv, p, pl["strips"], nets)
    # A dry run of the array on a scratch canvas gives its channel heights above its origin.
    scratch = Canvas(TOP + "_scratch")
    ch0 = [yy for ch in hbtlay.draw_array(scratch, Router(scratch, track_pitch=TRACK_PITCH), pl["hbt_grid"],
                                          HBT_CONN, "vss", 0.0, 0.0, TRACK_PITCH)["channels"]
           for yy, _xs in ch.values()]
    beside = max(ch0) - min(ch0) <= frame["safe_lo"] - frame["safe_hi"]
    if beside:
        # Lowest placement of both with every channel between the bank's head bands.
        y_top = snap(max(ty0 + frame["height"], ty0 + RING_MARGIN + max(ch0) + frame["safe_hi"]))
        hy = snap(max(ty0 + RING_MARGIN, y_top - frame["safe_hi"] - max(ch0)))
    else:
        # An array taller than the bank's strips: the bank goes on top of it instead.
        hy = snap(ty0 + RING_MARGIN)
    arr = hbtlay.draw_array(cv, rt, pl["hbt_grid"], HBT_CONN, "vss", RING_MARGIN, hy, TRACK_PITCH)
    ab = arr["bbox"]
    hring = (0.0, snap(ab[1] - RING_MARGIN), snap(ab[2] + RING_MARGIN), snap(ab[3] + RING_MARGIN))
    if beside:
        bank_x0 = snap(hring[2] + BANK_GAP)
    else:
        bank_x0, y_top = 0.0, snap(hring[3] + BANK_GAP + frame["height"])
    right = max([gr[2][2] for gr in groups] + [hring[2], bank_x0 + frame["width"]])
    spine_x0 = snap(right + rw / 2 + 1.5)
    spine_x = {n: snap(spine_x0 + i * SPINE_PITCH) for i, n in enumerate(nets)}

    for _k, _n, _rect, _bars, stack in groups:
        for row, down, up in stack:
            x0 = row_extent(row)[0]
            dtr = {n: rt.track(n, yy, [x0, spine_x[n]]) for n, yy in down.items()}
            utr = {n: rt.track(n, yy, [x0, spine_x[n]]) for n, yy in up.items()}
            draw_row(cv, rt, row, utr, dtr)
    for ch in arr["channels"]:
        for n, (yy, xs) in ch.items():
            rt.track(n, yy, xs + [spine_x[n]])

    bank = _resistors(cv, rt, p, pl["strips"], bank_x0, y_top, spine_x)
    # The cap over the HBT array: Metal5/TopMetal1 plates above the array's Metal1-3 wiring (the
    # kit has no rule against devices under MIM; the vss bottom plate shields them from ng).
    tier_top = max(hring[3], bank["ring"][3])
    cap = _cap(cv, rt, p, hring[0] + 0.6, tier_top, spine_x)

    rings = []
    for kind, net, rect, bars, _stack in groups:
        rings.append(draw_ring(cv, kind, rect, bars=tuple(bars)) | {"net": net})
        inner = rw / 2 + 0.4
        cv.box("ThickGateOx", rect[0] + inner, rect[1] + inner, rect[2] - inner, rect[3] - inner)
        if kind == "n":
            enc = rw / 2 + 0.6
            cv.box("NWell", rect[0] - enc, rect[1] - enc, rect[2] + enc, rect[3] + enc)
    rings.append(draw_ring(cv, "p", hring) | {"net": "vss"})
    rings.append(draw_ring(cv, "p", bank["ring"]) | {"net": "vss"})

    rt.finish(spine_x, labels={n: n for n in nets})
    for r in rings:
        if rt.ring_taps(r["net"], r["rect"], rw) == 0:
            raise EstrimError(f"guard ring of {r['net']} at {r['rect']} got no connection from the router")

    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False   # same layout, same bytes: the DRC result can be reused
    cv.ly.write(str(out), opts)
    bb = cv.top.dbbox()
    cents = hbtlay.centroids(arr["units"])
    return {
        "gds": str(out), "top": TOP,
        "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
        "width_um": bb.width(), "height_um": bb.height(), "area_um2": bb.width() * bb.height(),
        "rings": rings,
        "hbt": {"grid": pl["hbt_grid"], "counts": pl["hbt_counts"], "centroids": cents,
                "pitch": arr["pitch"]},
        "resistors": {"order": [f"{n}:{i}" for n, i in pl["strips"]], "ring": bank["ring"]},
        "cap": cap,
        "rows": [{"kind": r.kind, "w": r.w, "l": r.l, "pattern": r.pattern, "pitch": r.pitch} for r in all_rows],
    }


def _interval_levels(spans: list[tuple[float, float]]) -> list[int]:
    """Greedy colouring: a level per span such that spans on one level do not overlap."""
    order = sorted(range(len(spans)), key=lambda i: spans[i][0])
    ends: list[float] = []
    lev = [0] * len(spans)
    for i in order:
        a, b = spans[i]
        for k, e in enumerate(ends):
            if e < a:
                ends[k] = b
                lev[i] = k
                break
        else:
            lev[i] = len(ends)
            ends.append(b)
    return lev


def _bank_cells(cv, p, strips):
    """rppd PCells per resistor, their pads, the strip pitch, the tallest outline, the ring width."""
    res = p["resistors"]
    cells, pads = {}, {}
    for name, r in res.items():
        c = cv.pcell("rppd", {"w": f"{snap(r['w']):g}u", "l": f"{snap(r['l']):g}u"})
        pd = sorted(cv.shapes_of(c, "Metal1"), key=lambda b: b.bottom)
        if len(pd) != 2:
            raise EstrimError("unexpected rppd PCell geometry")
        cells[name], pads[name] = c, pd
    wmax = max(cells[n].dbbox().width() for n in res)
    pitch = snap(wmax + STRIP_GAP)
    lmax = max(cells[n].dbbox().height() for n in res)
    width = snap(2 * RING_MARGIN + 0.5 + (len(strips) - 1) * pitch + wmax + 0.5)
    return cells, pads, pitch, lmax, width


def _bank_bands(heads: dict, ext) -> dict:
    """Per head side, the jumper/track level of each net: joints (two heads of one chain) packed by
    interval colouring, then one level per outer net."""
    bands = {}
    for side in ("bot", "top"):
        joints: dict = {}
        outer: dict = {}
        for (k, s), net in heads.items():
            if s != side:
                continue
            (outer if net in ext else joints).setdefault(net, []).append(k)
        jn = sorted(joints)
        lev = _interval_levels([(min(joints[n]), max(joints[n])) for n in jn])
        nj = max(lev) + 1 if lev else 0
        levels = {n: lev[i] for i, n in enumerate(jn)}
        for j, n in enumerate(sorted(outer)):
            levels[n] = nj + j
        bands[side] = (levels, joints, outer)
    return bands


def _bank_heads(p, strips) -> dict:
    """(strip index, 'bot'|'top') -> net (a joint gets a private name, never a spine).  Segment i of
    a chain runs up for even i, down for odd i."""
    res = p["resistors"]
    heads = {}
    pos = {(n, i): k for k, (n, i) in enumerate(strips) if n != DUMMY}
    for name, r in res.items():
        a, b = RES_CONN[name]
        ns = int(r["nseg"])
        for i in range(ns):
            k = pos[(name, i)]
            start, end = ("bot", "top") if i % 2 == 0 else ("top", "bot")
            heads[(k, start)] = a if i == 0 else f"{name}_j{i}"
            heads[(k, end)] = b if i == ns - 1 else f"{name}_j{i + 1}"
    for k, (n, _i) in enumerate(strips):
        if n == DUMMY:
            heads[(k, "bot")] = heads[(k, "top")] = "vss"
    return heads


def _bank_frame(cv, p, strips, nets, y_top: float = 0.0) -> dict:
    """The bank's vertical budget for a ring whose top centre line is at y_top, top down: ring, top
    band, strips (bottoms aligned), bottom band, ring.  safe_lo / safe_hi: how far below y_top a
    foreign Metal2 track may lie at most / at least (between the two head bands)."""
    res = p["resistors"]
    cells, pads, pitch, lmax, width = _bank_cells(cv, p, strips)
    bands = _bank_bands(_bank_heads(p, strips), set(nets))
    n_bot, n_top = len(bands["bot"][0]), len(bands["top"][0])
    h = Router(cv).wire / 2
    y_top_band0 = snap(y_top - RING_MARGIN - (n_top - 1) * TRACK_PITCH)
    strip_top = snap(y_top_band0 - BAND_GAP - h)
    y_bot0 = snap(strip_top - lmax)        # PCell origin y (bbox bottom is below it)
    ybot_first = snap(y_bot0 + min(pads[n][0].bottom for n in res) - BAND_GAP - h)
    ring_bottom = snap(ybot_first - (n_bot - 1) * TRACK_PITCH - RING_MARGIN)
    top_first = snap(strip_top + BAND_GAP + h)
    return {"cells": cells, "pads": pads, "pitch": pitch, "width": width, "bands": bands,
            "strip_top": strip_top, "y_bot0": y_bot0, "ybot_first": ybot_first, "ring_bottom": ring_bottom,
            "height": snap(y_top - ring_bottom),
            "safe_lo": snap(y_top - ybot_first - TRACK_PITCH), "safe_hi": snap(y_top - top_first + TRACK_PITCH)}


def _resistors(cv, rt, p, strips, x0, y_top, spine_x):
    """The rppd bank whose ring's top centre line is at y_top; joints at the end where a segment
    finishes, on Metal2 jumpers; outer nets on tracks to their spines."""
    f = _bank_frame(cv, p, strips, list(spine_x), y_top)
    cells, pads, pitch, bands = f["cells"], f["pads"], f["pitch"], f["bands"]
    h = rt.wire / 2
    strip_top, y_bot0, ybot_first = f["strip_top"], f["y_bot0"], f["ybot_first"]
    xs0 = snap(x0 + RING_MARGIN + 0.5)
    xk = {}
    head_y = {}
    for k, (n, i) in enumerate(strips):
        name = n if n != DUMMY else i
        c = cells[name]
        ox = snap(xs0 + k * pitch - c.dbbox().left)
        cv.place(c, ox, y_bot0)
        cv.text("TEXT", f"res:{n}", ox + pads[name][0].center().x, y_bot0 + 2.0, size=0.5)
        xk[k] = snap(ox + pads[name][0].center().x)
        head_y[(k, "bot")] = snap(y_bot0 + pads[name][0].center().y)
        head_y[(k, "top")] = snap(y_bot0 + pads[name][1].center().y)

    def level_y(side, lv):
        if side == "top":
            return snap(strip_top + BAND_GAP + h + lv * TRACK_PITCH)
        return snap(ybot_first - lv * TRACK_PITCH)

    for side in ("bot", "top"):
        levels, joints, outer = bands[side]
        for net, ks in list(joints.items()) + list(outer.items()):
            yy = level_y(side, levels[net])
            for k in ks:
                rt.stub(xk[k], min(head_y[(k, side)], yy), max(head_y[(k, side)], yy), w=rt.m1_w * 2)
                rt.via1(xk[k], yy)
            if net in joints:
                if len(ks) != 2:
                    raise EstrimError(f"resistor joint {net} has {len(ks)} heads")
                cv.box("Metal2", xk[min(ks)] - h, yy - h, xk[max(ks)] + h, yy + h)
            else:
                rt.track(net, yy, [xk[k] for k in ks] + [spine_x[net]])
    ring = (snap(x0), f["ring_bottom"], snap(x0 + f["width"]), snap(y_top))
    return {"ring": ring, "pitch": pitch}


def _cap(cv, rt, p, x0, y_top, spine_x):
    """cmim whose Metal5 (bottom plate) top-left corner is at (x0, y_top - 0.5), its minus plate
    (Metal5) and plus plate (TopMetal1) brought up to two tracks above y_top."""
    cc = p["cc"]
    a, b = "ng", "vss"   # plus (top plate), minus (bottom plate), as in the template
    ccell = cv.pcell("cmim", {"w": f"{snap(cc['w']):g}u", "l": f"{snap(cc['l']):g}u"})
    m5 = max(cv.shapes_of(ccell, "Metal5"), key=lambda bx: bx.area())
    tm = max(cv.shapes_of(ccell, "TopMetal1"), key=lambda bx: bx.area())
    y_b = snap(y_top + 2.0)
    y_a = snap(y_b + 2.0)
    cx = snap(x0 - m5.left)
    cy = snap(y_top - 0.5 - m5.top)
    cv.place(ccell, cx, cy)
    vs5 = cv.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"})
    vst = cv.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"})
    xb = snap(cx + m5.left + 1.5)
    xa = snap(cx + m5.left + 5.5)
    cv.box("Metal5", xb - 0.5, cy + m5.top - 0.5, xb + 0.5, y_b + 0.5)
    cv.place(vs5, xb, y_b)
    rt.track(b, y_b, [xb, spine_x[b]])
    cv.box("TopMetal1", xa - 0.82, cy + tm.top - 1.0, xa + 0.82, y_a + 0.82)
    cv.place(vst, xa, y_a)
    rt.track(a, y_a, [xa, spine_x[a]])
    return {"origin": [cx, cy], "w": cc["w"], "l": cc["l"]}


if __name__ == "__main__":
    import json
    print(json.dumps(build_layout(), indent=1, default=str)[:3000])
