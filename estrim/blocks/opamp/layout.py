"""The op-amp floorplan, generated from params.json.

Bottom to top: the NMOS group in one p+ substrate ring (bias/tail/sink mirror row, then the input
pair as two cross-coupled ABBA rows), then the PMOS group in one n-well ring (the m3/m4 load as an
ABBA row, then the m6 row).  Every row has dummies at both ends.  Each net has one Metal3 spine in a
column right of the groups; the passives sit right of the spines with their connections in the band
below the NMOS ring, where no transistor track runs.
"""
from __future__ import annotations

from pathlib import Path

from ... import BUILD, EstrimError
from ...layout.kit import snap
from ...layout.mos import (DUMMY, Row, abba, draw_row, measure_rows, open_block, row_extent, stack_rows,
                           symmetric_row)
from ...layout.rings import draw_ring, ring_width
from ...signoff.cdl import declared_pins
from .netlist import CONN, params as load

TOP = "estrim_opamp"
PINS = declared_pins("opamp")      # specs/opamp.toml, the one declaration of the order
INTERNAL = ("n1", "n2", "tail", "nz")
# Spine order, left to right: the differential nets sit side by side so their tracks have equal length.
SPINE_ORDER = ("vss", "ibias", "tail", "inn", "inp", "n1", "n2", "out", "nz", "vdd")

N_DUMMIES = 1          # per row end
TRACK_PITCH = 0.6
CH_MARGIN = 0.6        # active edge to first track of its channel
RING_MARGIN = 1.4      # outermost track / row to the ring centre line
GROUP_GAP = 4.0        # NMOS ring to PMOS ring centre lines: n-well and substrate tie spacing
SPINE_PITCH = 0.8


def _check(p: dict) -> None:
    devs = p.get("devices", {})
    missing = [d for d in CONN if d not in devs]
    if missing:
        raise EstrimError(f"params has no size for {', '.join(missing)}")
    for a, b in (("m1", "m2"), ("m3", "m4")):
        if (devs[a]["w"], devs[a]["l"], devs[a]["m"]) != (devs[b]["w"], devs[b]["l"], devs[b]["m"]):
            raise EstrimError(f"{a} and {b} must have equal sizes to be laid out as a matched pair")
    for name in ("m5", "m7"):
        if (devs[name]["w"], devs[name]["l"]) != (devs["m8"]["w"], devs["m8"]["l"]):
            raise EstrimError(f"{name} must share the unit size of m8 to be a mirror of it")
    for name, d in devs.items():
        if d.get("ng", 1) != 1 or int(d["m"]) < 1:
            raise EstrimError(f"{name}: the generator lays out ng=1 units, m>=1 (got ng={d.get('ng')} m={d['m']})")


def _ends(seq: list[str]) -> list[str]:
    return [DUMMY] * N_DUMMIES + seq + [DUMMY] * N_DUMMIES


def plan(p: dict | None = None) -> dict:
    """Rows of the two groups (patterns only; nothing drawn).  The CDL writer reads the dummies here."""
    p = p or load()
    _check(p)
    d = p["devices"]
    k = int(d["m1"]["m"])
    if k % 2:
        raise EstrimError(f"m1/m2 need an even m for the two cross-coupled rows (m={k})")
    pair0 = abba("m1", "m2", k // 2)
    pair1 = [{"m1": "m2", "m2": "m1"}[x] for x in pair0]
    mirror = symmetric_row({"m8": int(d["m8"]["m"]), "m5": int(d["m5"]["m"]), "m7": int(d["m7"]["m"])})
    load_row = abba("m3", "m4", int(d["m3"]["m"]))
    m6_row = ["m6"] * int(d["m6"]["m"])

    def row(kind, dev, pattern, dummy):
        return Row(kind, d[dev]["w"], d[dev]["l"], _ends(pattern), CONN, dummy)

    return {
        "nmos": [row("n", "m8", mirror, "vss"), row("n", "m1", pair0, "vss"), row("n", "m1", pair1, "vss")],
        "pmos": [row("p", "m3", load_row, "vdd"), row("p", "m6", m6_row, "vdd")],
        "groups": {"pair": ("m1", "m2"), "load": ("m3", "m4"), "mirror": ("m8", "m5", "m7"), "m6": ("m6",)},
    }


def _stack(cv, rt, rows, y, xc):
    """Place rows bottom-up from y, centred on xc; returns (top y, row-track info, bar ys)."""
    # A tie bar between the mirror row and the pair keeps every active within the latch-up
    # distance of the ring however tall the pair rows get.
    return stack_rows(cv, rt, rows, y, xc, TRACK_PITCH, CH_MARGIN, bars_after=(0,) if len(rows) > 2 else ())


def build_layout(params: dict | None = None, out: Path | str | None = None) -> dict:
    """Generate the op-amp GDS; returns a summary (path, bounding box, area, rings, rows)."""
    p = params or load()
    pl = plan(p)
    # Supply and output carry the second-stage current (k_sink x ibias) plus the first stage.
    i_total = p["ibias"] * (1 + int(p["devices"]["m5"]["m"]) + int(p["devices"]["m7"]["m"]))
    cv, rt, out = open_block(TOP, out, BUILD / "opamp" / f"{TOP}.gds", TRACK_PITCH, i_total, ("vdd", "vss", "out"))
    # Rows first (measured), to know the widest row for centring and ring size.
    widest = measure_rows(cv, pl["nmos"] + pl["pmos"])
    xc = snap(RING_MARGIN + widest / 2)
    rw = ring_width()

    rings = []
    y = 0.0
    ny_top, nrows, nbars = _stack(cv, rt, pl["nmos"], y + RING_MARGIN, xc)
    nring = (0.0, 0.0, snap(xc + widest / 2 + RING_MARGIN), snap(ny_top + RING_MARGIN))
    py0 = nring[3] + GROUP_GAP
    py_top, prows, _ = _stack(cv, rt, pl["pmos"], py0 + RING_MARGIN, xc)
    pring = (0.0, snap(py0), nring[2], snap(py_top + RING_MARGIN))

    spine_x0 = snap(nring[2] + rw / 2 + 1.5)
    spine_x = {n: snap(spine_x0 + i * SPINE_PITCH) for i, n in enumerate(SPINE_ORDER)}

    for row, down, up in nrows + prows:
        xs_row = row_extent(row)
        dtr = {n: rt.track(n, yy, [xs_row[0], spine_x[n]]) for n, yy in down.items()}
        utr = {n: rt.track(n, yy, [xs_row[0], spine_x[n]]) for n, yy in up.items()}
        draw_row(cv, rt, row, utr, dtr)

    rings.append(draw_ring(cv, "p", nring, bars=tuple(nbars)) | {"net": "vss"})
    rings.append(draw_ring(cv, "n", pring) | {"net": "vdd"})
    # One thick-oxide region per group (regions closer than TGO space would merge anyway) and one
    # n-well over the whole PMOS group including its tie ring.
    for rect in (nring, pring):
        inner = rw / 2 + 0.4
        cv.box("ThickGateOx", rect[0] + inner, rect[1] + inner, rect[2] - inner, rect[3] - inner)
    enc = rw / 2 + 0.6
    cv.box("NWell", pring[0] - enc, pring[1] - enc, pring[2] + enc, pring[3] + enc)

    # Passives, right of the spine column, wired in the band below the NMOS ring.
    pas = _passives(cv, rt, p, spine_x[SPINE_ORDER[-1]] + 2.5, nring[1] - rw / 2)

    rt.finish(spine_x, labels={n: n for n in PINS + INTERNAL})
    for net, rect in (("vss", nring), ("vdd", pring)):
        if rt.ring_taps(net, rect, rw) == 0:
            raise EstrimError(f"guard ring of {net} got no connection from the router")

    cv.ly.write(str(out))
    bb = cv.top.dbbox()
    return {
        "gds": str(out),
        "top": TOP,
        "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
        "width_um": bb.width(),
        "height_um": bb.height(),
        "area_um2": bb.width() * bb.height(),
        "rings": rings,
        "passives": pas,
        "rows": [{"kind": r.kind, "pattern": r.pattern, "pitch": r.pitch} for r in pl["nmos"] + pl["pmos"]],
    }


def _passives(cv, rt, p, x0, y_top):
    """Rz (rppd, vertical) then Cc (cmim); their tracks run below y_top."""
    rz = p["passives"]["rz"]
    cc = p["passives"]["cc"]
    rcell = cv.pcell("rppd", {"w": f"{snap(rz['w']):g}u", "l": f"{snap(rz['l']):g}u"})
    pads = sorted(cv.shapes_of(rcell, "Metal1"), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise EstrimError("unexpected rppd PCell geometry")
    pad_h = pads[1].center().y - pads[0].center().y
    y_rt = snap(y_top - 2.5)                  # top pad centre (nz)
    ry = snap(y_rt - pads[1].center().y)
    cv.place(rcell, x0 - pads[0].left, ry)
    rx = snap(x0 - pads[0].left + pads[0].center().x)
    y_rb = snap(ry + pads[0].center().y)      # bottom pad centre (n2)
    for net, yy in (("nz", y_rt), ("n2", y_rb)):
        rt.via1(rx, yy)
        rt.track(net, yy, [rx])

    ccell = cv.pcell("cmim", {"w": f"{snap(cc['w']):g}u", "l": f"{snap(cc['l']):g}u"})
    m5 = max(cv.shapes_of(ccell, "Metal5"), key=lambda b: b.area())
    cx = snap(rx + rz["w"] / 2 + 3.0 - m5.left)
    cy = snap(y_top + 1.0 - m5.bottom)
    cv.place(ccell, cx, cy)
    # Bottom plate (Metal5) is minus = out, top plate (TopMetal1) is plus = nz, as in the template.
    vs5 = cv.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5"})
    vst = cv.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1"})
    y_out = snap(y_rt - 1.5)
    y_nz = snap(y_rt - 3.5)
    x_out = snap(cx + m5.left + 1.5)
    x_nz = snap(cx + m5.left + 5.5)
    cv.box("Metal5", x_out - 0.5, y_out - 0.5, x_out + 0.5, cy + m5.bottom + 0.5)
    cv.place(vs5, x_out, y_out)
    rt.track("out", y_out, [x_out])
    cv.box("TopMetal1", x_nz - 0.82, y_nz - 0.82, x_nz + 0.82, cy + 1.0)
    cv.place(vst, x_nz, y_nz)
    rt.track("nz", y_nz, [x_nz])
    return {"rz_xy": [rx, y_rb, y_rt], "cc_origin": [cx, cy], "rz_pad_pitch": pad_h}


if __name__ == "__main__":
    import json
    print(json.dumps(build_layout(), indent=1, default=str)[:2000])
