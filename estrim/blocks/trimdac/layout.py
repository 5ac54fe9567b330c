"""The trim DAC floorplan, generated from params.json and the connections of trimdac.spice.j2.

Bottom to top: the NMOS group in one p+ substrate ring (the inverters' NMOS row, then the reference
leg dr between dummies), then the PMOS group in one n-well ring: the inverters' PMOS row, the gate
and sign switch row, the unit array (the diode dd and the five binary sources du0..du4, all one
unit size, point-symmetric so every source shares the array's centroid, dummies at the row ends and
in spare cells), and the degeneration resistor rd lying across the top.  rd sits inside the n-well
on purpose: its body terminal is vdd in the schematic, and the kit's LVS takes an rppd's body from
the well under it.  Each net has one Metal3 spine right of the rings; pins are Metal3 text /25.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from ... import BUILD, EstrimError
from ...layout.array import array_shape, centroid_array
from ...layout.kit import snap
from ...layout.mos import (DUMMY, Row, draw_row, measure_rows, open_block, row_extent, row_width,
                           spine_order, stack_rows)
from ...layout.rings import draw_ring, ring_width
from .netlist import PINS, params as load, subckt

TOP = "estrim_trimdac"

N_DUMMIES = 1          # per row end
TRACK_PITCH = 0.6
CH_MARGIN = 0.6        # active edge to first track of its channel
RING_MARGIN = 1.4      # outermost track / row to the ring centre line
GROUP_GAP = 4.0        # NMOS ring to PMOS ring centre lines: n-well and substrate tie spacing
SPINE_PITCH = 0.8
BAR_EVERY = 2          # PMOS rows between n-well tie bars (a unit row is about 11 um tall; latch-up 20 um)
RD_BAND = 2.0          # track band above the array to rd's body

_MOS = re.compile(r"^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+mosmm_([np])\s")
_RES = re.compile(r"^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s")


def connections(p: dict | None = None) -> tuple[dict, dict]:
    """({mos: (d, g, s, b)}, {resistor: (a, b, body)}) read from the rendered template, so the
    layout and the CDL follow the simulated circuit rather than a second copy of it."""
    mos, res = {}, {}
    for line in subckt(p).splitlines():
        m = _MOS.match(line.strip())
        if m:
            mos[m.group(1)] = m.group(2, 3, 4, 5)
            continue
        m = _RES.match(line.strip())
        if m:
            res[m.group(1)] = m.group(2, 3, 4)
    if not mos or "dd" not in mos or "rd" not in res:
        raise EstrimError("trim DAC template: no dd / rd found; the layout cannot follow it")
    return mos, res


def _unit_devices(devs: dict) -> list[str]:
    return ["dd"] + sorted(d for d in devs if re.fullmatch(r"du\d+", d))


def _check(p: dict, conn: dict) -> None:
    devs = p.get("devices", {})
    missing = [d for d in conn if d not in devs]
    if missing:
        raise EstrimError(f"trim DAC params has no size for {', '.join(missing)}")
    for name in conn:
        d = devs[name]
        if d.get("type") not in ("n", "p"):
            raise EstrimError(f"{name}: device type must be 'n' or 'p', not {d.get('type')!r}")
        if d.get("ng", 1) != 1 or int(d["m"]) != d["m"] or int(d["m"]) < 1:
            raise EstrimError(f"{name}: the generator lays out ng=1 units, integer m>=1 (got ng={d.get('ng')} m={d['m']})")
        if not (0 < d["w"] <= 10 and 0 < d["l"] <= 10):
            raise EstrimError(f"{name}: w={d['w']} l={d['l']} um outside the generator's range")
    ref = devs["dd"]
    for name in _unit_devices(devs):
        d = devs[name]
        if (d["type"], d["w"], d["l"]) != (ref["type"], ref["w"], ref["l"]):
            raise EstrimError(f"{name} must share dd's unit size to sit in the matched array "
                              f"(got {d['type']} {d['w']}/{d['l']}, dd {ref['type']} {ref['w']}/{ref['l']})")
    rd = p.get("rd", {})
    if not (rd.get("w", 0) > 0 and rd.get("l", 0) > 0):
        raise EstrimError(f"trim DAC params: rd needs positive w and l (got {rd})")


def _ends(seq: list[str]) -> list[str]:
    return [DUMMY] * N_DUMMIES + seq + [DUMMY] * N_DUMMIES


def plan(p: dict | None = None) -> dict:
    """Rows of the two groups (patterns only; nothing drawn).  The CDL writer reads the dummies here."""
    p = p or load()
    conn, res = connections(p)
    _check(p, conn)
    devs = p["devices"]
    units = _unit_devices(devs)
    u = devs["dd"]
    counts = {d: int(devs[d]["m"]) for d in units}
    # Cell size estimate for the array's aspect: unit active plus gap wide, about 11 um a row.
    n_rows, n_cols = array_shape(sum(counts.values()), u["l"] + 1.5, u["w"] + 8.5)
    grid = centroid_array(counts, n_rows, n_cols)

    def row(kind, w, l, pattern, dummy):
        return Row(kind, w, l, _ends(pattern), conn, dummy)

    # The other devices: one row per size, in template order, each unit of an m > 1 device in turn.
    small: dict = {}
    for name in conn:
        if name in units:
            continue
        d = devs[name]
        small.setdefault((d["type"], d["w"], d["l"]), []).extend([name] * int(d["m"]))
    rails = {"n": "vss", "p": "vdd"}
    nrows, prows = [], []
    for (kind, w, l), pattern in sorted(small.items(), key=lambda kv: (kv[0][0], -len(kv[1]), kv[0][1])):
        (nrows if kind == "n" else prows).append(row(kind, w, l, pattern, rails[kind]))
    arows = [row(u["type"], u["w"], u["l"], g, rails[u["type"]]) for g in grid]
    if u["type"] != "p":
        raise EstrimError("the trim DAC floorplan expects PMOS unit sources (dd type 'p')")
    return {"nmos": nrows, "pmos": prows + arows, "array": arows, "array_shape": (n_rows, n_cols),
            "counts": counts, "conn": conn, "res": res, "groups": {"units": tuple(units)}}


def build_layout(params: dict | None = None, out: Path | str | None = None) -> dict:
    """Generate the trim DAC GDS; returns a summary (path, bounding box, area, rings, rows)."""
    p = params or load()
    pl = plan(p)
    # The rails carry I_ref plus the full-scale current: microamps, so the kit minimum wins; sized
    # from the numbers all the same, so a redesign with more current widens them.
    i_total = p["i_ref"] + p["i_unit"] * sum(n for d, n in pl["counts"].items() if d != "dd")
    cv, rt, out = open_block(TOP, out, BUILD / "trimdac" / f"{TOP}.gds", TRACK_PITCH, i_total, ("vdd", "vss"))
    rows_all = pl["nmos"] + pl["pmos"]
    measure_rows(cv, rows_all)
    width = row_width
    rw = ring_width()
    nw_ = max(width(r) for r in pl["nmos"])
    pw_ = max(width(r) for r in pl["pmos"])
    wide = max(nw_, pw_)
    xc = snap(RING_MARGIN + wide / 2)

    ny_top, nstack, nbars = stack_rows(cv, rt, pl["nmos"], RING_MARGIN, xc, TRACK_PITCH, CH_MARGIN)
    nring = (snap(xc - nw_ / 2 - RING_MARGIN), 0.0, snap(xc + nw_ / 2 + RING_MARGIN), snap(ny_top + RING_MARGIN))
    py0 = snap(nring[3] + GROUP_GAP)
    bars_after = tuple(range(BAR_EVERY - 1, len(pl["pmos"]) - 1, BAR_EVERY))
    py_top, pstack, pbars = stack_rows(cv, rt, pl["pmos"], py0 + RING_MARGIN, xc, TRACK_PITCH, CH_MARGIN,
                                       bars_after=bars_after)
    # rd across the top of the n-well: its two tracks, then its body.
    rd_tracks_y = (snap(py_top + TRACK_PITCH + 0.6), snap(py_top + 2 * TRACK_PITCH + 0.6))
    rd_y = snap(rd_tracks_y[1] + RD_BAND)
    pring_top = snap(rd_y + RING_MARGIN + 0.6)
    pring = (snap(xc - pw_ / 2 - RING_MARGIN), py0, snap(xc + pw_ / 2 + RING_MARGIN), pring_top)

    nets = spine_order(PINS, pl["conn"].values(), pl["res"].values())
    spine_x0 = snap(max(nring[2], pring[2]) + rw / 2 + 1.5)
    spine_x = {n: snap(spine_x0 + i * SPINE_PITCH) for i, n in enumerate(nets)}
    # The wide rails need their own clearance from the neighbouring spine.
    for n in ("vss", "vdd"):
        extra = snap(rt.width(n) - rt.wire)
        if extra > 0:
            i = nets.index(n)
            for m in nets[i:]:
                spine_x[m] = snap(spine_x[m] + extra)

    for row, down, up in nstack + pstack:
        x0 = row_extent(row)[0]
        dtr = {n: rt.track(n, yy, [x0, spine_x[n]]) for n, yy in down.items()}
        utr = {n: rt.track(n, yy, [x0, spine_x[n]]) for n, yy in up.items()}
        draw_row(cv, rt, row, utr, dtr)

    rd = _resistor(cv, rt, p, pl["res"]["rd"], xc, rd_y, rd_tracks_y, spine_x)

    rings = [draw_ring(cv, "p", nring, bars=tuple(nbars)) | {"net": "vss"},
             draw_ring(cv, "n", pring, bars=tuple(pbars)) | {"net": "vdd"}]
    inner = rw / 2 + 0.4
    cv.box("ThickGateOx", nring[0] + inner, nring[1] + inner, nring[2] - inner, nring[3] - inner)
    # Thick oxide over the transistors only, not over rd.
    cv.box("ThickGateOx", pring[0] + inner, pring[1] + inner, pring[2] - inner, snap(py_top + 0.3))
    enc = rw / 2 + 0.6
    cv.box("NWell", pring[0] - enc, pring[1] - enc, pring[2] + enc, pring[3] + enc)

    rt.finish(spine_x, labels={n: n for n in nets})
    for net, rect in (("vss", nring), ("vdd", pring)):
        if rt.ring_taps(net, rect, rw) == 0:
            raise EstrimError(f"guard ring of {net} got no connection from the router")

    opts = db.SaveLayoutOptions()
    opts.gds2_write_timestamps = False   # same layout, same bytes: the DRC result can be reused
    cv.ly.write(str(out), opts)
    bb = cv.top.dbbox()
    return {
        "gds": str(out), "top": TOP,
        "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
        "width_um": bb.width(), "height_um": bb.height(), "area_um2": bb.width() * bb.height(),
        "rings": rings, "rd": rd,
        "array": {"shape": list(pl["array_shape"]), "counts": pl["counts"],
                  "patterns": [r.pattern for r in pl["array"]]},
        "rows": [{"kind": r.kind, "w": r.w, "l": r.l, "pattern": r.pattern, "pitch": r.pitch} for r in rows_all],
    }


def _resistor(cv, rt, p, terms, xc, y, tracks_y, spine_x):
    """rd lying along x centred on xc at height y, each head stubbed down to its own Metal2 track
    in the band below (the band keeps rd's implant clear of the transistors' thick oxide)."""
    rd = p["rd"]
    cell = cv.pcell("rppd", {"w": f"{snap(rd['w']):g}u", "l": f"{snap(rd['l']):g}u"})
    pads = sorted(cv.shapes_of(cell, "Metal1"), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise EstrimError("unexpected rppd PCell geometry")
    # Rotated by 90 degrees: PCell (x, y) -> (-y, x), so the body runs along x.
    body = cv.shapes_of(cell, "GatPoly")
    mid = (min(b.bottom for b in body) + max(b.top for b in body)) / 2
    cx = (pads[0].left + pads[0].right) / 2
    ox, oy = snap(xc + mid), snap(y - cx)
    cv.place(cell, ox, oy, rot=1)
    a, b, _body = terms
    # pads[0] (PCell bottom) lands on the right after rotation.
    heads = {a: snap(ox - pads[1].center().y), b: snap(ox - pads[0].center().y)}
    for (net, hx), ty in zip(sorted(heads.items(), key=lambda kv: kv[1]), tracks_y):
        rt.connect_up(net, hx, y, rt.track(net, ty, [hx, spine_x[net]]), w=rt.m1_w * 2)
    return {"terms": list(terms), "heads_x": heads, "y": y, "w": rd["w"], "l": rd["l"]}


if __name__ == "__main__":
    import json
    print(json.dumps(build_layout(), indent=1, default=str)[:3000])
