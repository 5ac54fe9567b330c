"""The 8-bit fuse read path floorplan, generated from the rendered subcircuits of fuse.spice.j2.

Every device, size and net is read from `netlist.subckt()` (layout/spice.py), so a circuit change
flows into the layout and the CDL without touching this file.  Each top-level instance (bias,
controller, POR, the eight bits) becomes one two-ring block (layout/block.py) of shelves of rows;
all blocks fill one common width, the one (searched about the widest block's own) whose planned
columns cover the least area.  The blocks stack upward in two columns grouped for equal height.
Metal3 spines run over the blocks: each block's own nets from the left, then the nets blocks share
as continuous spines through the column, the supply rails last.  The right column is the same
drawing mirrored beside it; Metal4 straps over the blocks join each shared net's two spines.  Pins
(Metal3, text /25): vdd, vss, fsrc, read_done on a shared spine, prog<i> and fuse<i> on bit i's own.

Area: AREA_ALLOC_UM2 is the fuse's share of the subsystem's area (its reason is given there).

The programming path (fsrc -> link -> fz -> program switch -> vss) is drawn wide end to end
(PROG_WIDTH) with via arrays where it changes layer.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ... import BUILD, EstrimError
from ...layout.block import NWELL_ENC, RING_MARGIN, ROW_MAX_W, block_height, draw_block, plan_block, row_width, via_fill
from ...layout.kit import Canvas, PIN_DT, PIN_TEXT_DT, snap
from ...layout.rings import ring_width
from ...layout.spice import flatten, parse
from ...signoff.cdl import declared_pins
from .netlist import subckt

TOP = "estrim_fuse"
SUBCKT = "estrim_fuse8"
# Programming current (~22 mA typical, params.json prog.i_mA_typ) flows for the blow pulse only;
# the path is drawn this wide, with via arrays.  The kit publishes no pulsed electromigration
# limit, so this width is a choice, not a checked rating.
PROG_WIDTH = 2.0
SPINE_GAP = 0.5          # Metal3 edge to edge between spine columns (kit M3.b 0.21, 0.24 beside wide)
PAIR_GAP = 0.4           # n-well to n-well between column pairs
STRAP_GAP = 0.5          # Metal4 edge to edge between straps
BLOCK_GAP = 0.05         # n-well edge of one block to the next one's outline (n-well to p+ tie 0.45 um)
FILL_EXTRA = (-8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0, 6.0)   # column widths tried about the widest block's own, um
ORDER = ("bias", "ctl", "por")   # bottom up, then the bits
# Bounding-box allocation of the fuse read path.  The brief caps the whole trim subsystem at
# 0.15 mm2; the op-amp (0.011), trim DAC (0.022) and bandgap (0.037 mm2) take 0.070, leaving
# 0.080 for the fuse and the top-level routing between the blocks.  The fuse is given at most
# 0.05 mm2 (issue 7 area row), so the top-level routing keeps at least 0.03 mm2.
AREA_ALLOC_UM2 = 50000.0


def groups(p: dict | None = None) -> tuple[list[str], dict]:
    """(pins, {instance: devices}); p: params (default params.json)."""
    subs = parse(subckt(p))
    if SUBCKT not in subs:
        raise EstrimError(f"fuse netlist has no {SUBCKT}")
    g = flatten(subs, SUBCKT)
    if g.pop(""):
        raise EstrimError(f"{SUBCKT} holds devices at the top level; the floorplan expects only instances")
    # The pin list and its order are declared once (specs/fuse.toml); the rendered circuit must agree.
    pins = list(declared_pins("fuse"))
    if list(subs[SUBCKT].pins) != pins:
        raise EstrimError(f"{SUBCKT} pins {' '.join(subs[SUBCKT].pins)} differ from the order declared in "
                          f"specs/fuse.toml: {' '.join(pins)}")
    return pins, g


# The devices whose matching sets a bit's read margin, by their name inside the bit: the comparator's
# input and load pairs and the mirrors and cascodes that feed the fuse and reference legs.  Every other
# MOS device (latch, tri-state, POR, controller logic, switches, delay and capacitor devices) only shares
# a row with devices of its finger size.
MATCHED = frozenset({"m1", "m2", "m3", "m4", "mb", "mf", "mr", "mfc", "mrc"})


def unmatched(p: dict | None = None) -> set[str]:
    """The layout's MOS devices outside MATCHED (names are '<instance>_<device>'): the layout check
    leaves them out of their row's centroid and judges no centroid for a group made of them alone."""
    _, g = groups(p)
    return {d.name for devs in g.values() for d in devs if d.kind and d.name.split("_", 1)[-1] not in MATCHED}


def _order(names) -> list[str]:
    first = [n for n in ORDER if n in names]
    return first + sorted(n for n in names if n not in first)


def plan(cv: Canvas | None = None, p: dict | None = None, columns: int = 2) -> dict:
    """Blocks and their rows (the CDL writer reads the dummies here)."""
    cv = cv or Canvas(TOP)
    pins, g = groups(p)
    # Blocks share a column width: plan once for each block's own width, then again letting
    # every block fill the widest or a little more, or splitting rows to fit a little less,
    # keeping the width whose planned stack of blocks covers the least area.
    names = _order(g)
    w0 = max(plan_block(cv, name, g[name]).width for name in names)
    best = None
    for extra in FILL_EXTRA:
        bl = [plan_block(cv, name, g[name], width=w0 + extra, row_max=min(ROW_MAX_W, w0 + extra))
              for name in names]
        spine_x = _spines(bl)[0]
        h = [block_height(b, _widths(b), spine_x) + 2 * (ring_width() / 2 + NWELL_ENC) for b in bl]
        tall = max(sum(h[i] + BLOCK_GAP for i in col) for col in _split(h, columns)) if columns > 1 else sum(h)
        cost = (max(b.width for b in bl) + 2 * RING_MARGIN) * tall
        if best is None or cost < best[0] - 1e-6:
            best = (cost, bl)
    blocks = best[1]
    return {"pins": pins, "blocks": blocks, "devices": g,
            "nmos": [r for b in blocks for r in b.nrows], "pmos": [r for b in blocks for r in b.prows]}


def _widths(blk) -> dict:
    wide = {}
    for d in blk.res:
        if d.model == "rsil":
            wide.update({n: PROG_WIDTH for n in d.nets[:2]})
            wide["vss"] = PROG_WIDTH
    return wide


def _spines(blocks: list) -> tuple[dict, list, object, float]:
    """(spine x by net, the nets blocks share (rails last), net -> wire width, shared band end)."""
    owners: dict = {}
    for b in blocks:
        for n in b.nets:
            owners.setdefault(n, []).append(b.name)
    shared = [n for n, bs in owners.items() if len(bs) > 1]
    rails = [n for n in ("fsrc", "vss", "vdd") if n in shared]
    shared = [n for n in shared if n not in rails] + rails
    widths = {b.name: _widths(b) for b in blocks}
    wmax = {}
    for w in widths.values():
        for n, v in w.items():
            wmax[n] = max(wmax.get(n, 0.0), v)
    wire = 0.3

    def wof(n):
        return max(wire, wmax.get(n, wire))

    # Spines run over the blocks (Metal3 above the Metal2 tracks): the shared ones side by side
    # from the left, each block's own nets as near the middle of the rows that use them as a free
    # place allows (short tracks, and tracks that end apart share a level in the draw).
    spine_x = {}
    x = snap(RING_MARGIN + SPINE_GAP)
    for n in shared:
        x = snap(x + wof(n) / 2)
        spine_x[n] = x
        x = snap(x + wof(n) / 2 + SPINE_GAP)
    band_end = snap(x - SPINE_GAP)
    for b in blocks:
        _local_spines(b, [n for n in b.nets if n not in shared], spine_x, {n: spine_x[n] for n in shared}, wof)
    return spine_x, shared, wof, band_end


def _heights(p: dict | None, columns: int) -> list[float]:
    """Block heights from a throwaway one-column draw (the draw fills the rows, so plan afresh)."""
    cv = Canvas(TOP)
    pl = plan(cv, p, columns)
    out, y = [], 0.0
    spine_x = _spines(pl["blocks"])[0]
    for b in pl["blocks"]:
        info = draw_block(cv, b, y, spine_x, _widths(b))
        out.append(info["top"] - y)
        y = snap(info["top"] + BLOCK_GAP + 10.0)
    return out


def _split(h: list[float], n: int) -> list[list[int]]:
    """Blocks (indices, each column in the given order) into n columns whose tallest is shortest:
    every split tried for two columns, longest-first onto the shortest column beyond."""
    idx = range(len(h))
    gap = BLOCK_GAP
    if n == 2 and len(h) <= 16:
        best = None
        for mask in range(1 << (len(h) - 1)):      # block 0 stays in column 0 (mirror symmetry)
            a = [i for i in idx if not (mask >> i) & 1]
            b = [i for i in idx if (mask >> i) & 1]
            tall = max(sum(h[i] + gap for i in a), sum(h[i] + gap for i in b))
            if best is None or tall < best[0] - 1e-9:
                best = (tall, [a, b])
        return [g for g in best[1] if g]
    cols: list[list[int]] = [[] for _ in range(n)]
    for i in sorted(idx, key=lambda i: -h[i]):
        min(cols, key=lambda c: sum(h[j] for j in c)).append(i)
    return [sorted(c) for c in cols if c]


def _local_spines(b, nets: list, spine_x: dict, taken: dict, wof) -> None:
    """Place b's own nets' spines (into spine_x) at the free x nearest the middle of the rows and
    resistors using each; taken: spines already placed in the column (net -> x)."""
    items = [r for sh in b.nshelves + b.pshelves for r in sh]
    used = dict(taken)
    lo, hi = RING_MARGIN, RING_MARGIN + b.width
    for n in nets:
        mids = [r.x0 + row_width(r) / 2 for r in items if n in r.nets_down() or n in r.nets_up()]
        want = sum(mids) / len(mids) if mids else lo
        w = wof(n)
        best = None
        for k in range(int((hi - lo) / 0.05) + 1):
            for x in (want + k * 0.05, want - k * 0.05):
                x = snap(x)
                if not lo + w / 2 <= x <= hi - w / 2:
                    continue
                if all(abs(x - ox) >= (w + wof(m)) / 2 + SPINE_GAP for m, ox in used.items()):
                    best = x
                    break
            if best is not None:
                break
        if best is None:
            raise EstrimError(f"block {b.name}: no room for the spine of {n}")
        spine_x[n] = used[n] = best


def build_layout(out: Path | str | None = None, p: dict | None = None, columns: int = 2) -> dict:
    out = Path(out) if out else BUILD / "fuse" / f"{TOP}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    cv = Canvas(TOP)
    pl = plan(cv, p, columns)
    blocks = pl["blocks"]
    pins = pl["pins"]
    spine_x, shared, wof, band_end = _spines(blocks)
    widths = {b.name: _widths(b) for b in blocks}
    rw = ring_width()
    col_right = max(band_end, max(2 * RING_MARGIN + b.width for b in blocks) + rw / 2 + NWELL_ENC)
    # Columns come in pairs: the right one of a pair is the same drawing mirrored beside the left
    # (their rings face each other); pairs repeat to the right.  Metal4 straps over all columns
    # join each shared net's spines.
    axis2 = snap(2 * col_right + PAIR_GAP)
    pair_w = snap(axis2 + 2 * (ring_width() / 2 + NWELL_ENC) + PAIR_GAP)

    def col_x(c: int, x: float) -> float:
        return snap(c // 2 * pair_w + (axis2 - x if c % 2 else x))

    if columns < 1 or (columns > 1 and columns % 2):
        raise EstrimError(f"fuse layout columns must be 1 or even, not {columns}")
    column_blocks = _split(_heights(p, columns), columns) if columns > 1 else [list(range(len(blocks)))]
    infos = []
    enc = rw / 2 + NWELL_ENC
    main = cv.top
    for c, group in enumerate(column_blocks):
        part = [blocks[i] for i in group]
        cv.top = cv.ly.create_cell(f"{TOP}_col{c}")
        y = 0.0
        for b in part:
            labels = {n: n for n in b.nets if n in pins and n not in shared}
            info = draw_block(cv, b, snap(y + enc), spine_x, widths[b.name], labels=labels)
            infos.append(info | {"column": c})
            y = snap(info["top"] + BLOCK_GAP)
        col, cv.top = cv.top, main
        t = db.DTrans(db.DTrans.M90, col_x(c, 0.0), 0.0) if c % 2 else db.DTrans(col_x(c, 0.0), 0.0)
        main.insert(db.DCellInstArray(col.cell_index(), t)).flatten(1)
        cv.ly.delete_cell(col.cell_index())

    # Shared spines run continuously from the lowest to the highest block that uses the net in
    # each column, and on up to the net's strap when more than one column uses it.
    cols = {}
    for n in shared:
        for c in range(len(column_blocks)):
            spans = [i["router"].spine_span[n] for i in infos if i["column"] == c and n in i["router"].spine_span]
            if spans:
                cols.setdefault(n, {})[c] = (min(s[0] for s in spans), max(s[1] for s in spans))
    # The straps run over the blocks (nothing else there is Metal4), from the bottom up.
    y_strap = snap(min(i["y0"] for i in infos) + STRAP_GAP)
    for n in shared:
        w = wof(n)
        xs = {c: col_x(c, spine_x[n]) for c in cols[n]}
        many = len(cols[n]) > 1
        if many:
            y_strap = snap(y_strap + w / 2)
        for c, (lo, hi) in cols[n].items():
            if many:
                lo, hi = min(lo, snap(y_strap - w / 2)), max(hi, snap(y_strap + w / 2))
            cv.box("Metal3", xs[c] - w / 2, lo, xs[c] + w / 2, hi)
        if many:
            cv.box("Metal4", min(xs.values()) - w / 2, y_strap - w / 2, max(xs.values()) + w / 2, y_strap + w / 2)
            for c in xs:
                via_fill(cv, "Via3", "Metal3", "Metal4", (xs[c] - w / 2, y_strap - w / 2, xs[c] + w / 2, y_strap + w / 2))
            y_strap = snap(y_strap + w / 2 + STRAP_GAP)
        if n in pins:
            c = min(cols[n])
            lo, hi = cols[n][c]
            cv.box("Metal3", xs[c] - w / 2, lo, xs[c] + w / 2, hi, dt=PIN_DT)
            cv.text("Metal3", n, xs[c], (lo + hi) / 2, dt=PIN_TEXT_DT)
    missing = [p for p in pins if p not in spine_x]
    if missing:
        raise EstrimError(f"pins {missing} reach no device in the layout")

    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    cv.ly.write(str(out), opts)
    bb = cv.top.dbbox()
    return {"gds": str(out), "top": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": bb.width(), "height_um": bb.height(), "area_um2": bb.width() * bb.height(),
            "blocks": [{"name": i["name"], "column": i["column"], "y0": i["y0"], "top": i["top"],
                        "res": [{k: v for k, v in r.items() if k != "heads"} for r in i["res"]]} for i in infos],
            "rows": [{"kind": r.kind, "w": r.w, "l": r.l, "pattern": r.pattern} for r in pl["nmos"] + pl["pmos"]]}


if __name__ == "__main__":
    import json
    print(json.dumps(build_layout(), indent=1, default=str)[:3000])
