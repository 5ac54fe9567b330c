"""Layout checks that extraction cannot do, read back from the GDS alone.

- matched groups: devices whose units share a row; their centroids must coincide (exactly, in integer
  database units, when the unit counts allow an exact common centroid, i.e. at most one device with an
  odd count, else within half a unit pitch plus one grid step), units of a group are one PCell variant
  in one orientation, unit counts agree with the sizes, and every row starts and ends with a dummy;
- guard rings: the top cell's own Activ polygons with a hole, fully under Metal1, contacted with no
  gap where one more contact would fit at the kit's spacing, and at least one Via1 to a rail; every MOS
  unit inside a ring of its type and within the latch-up distance (LU_a) of it.
"""
from __future__ import annotations

import json
import math
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, EstrimError
from ..layout.kit import DBU, GRID, LAYERS, rules
from ..layout.mos import DUMMY, UNIT_TEXT_PREFIX
from ._run import read_gds, top_cell

GRID_DBU = int(round(GRID / DBU))       # the layout grid in database units (5)

MOS_CELLS = {"nmosHV": "n", "pmosHV": "p"}


def _units(ly: kdb.Layout, top: kdb.Cell) -> list[dict]:
    act = ly.layer(*LAYERS["Activ"])
    labels = []
    for sh in top.shapes(ly.layer(*LAYERS["TEXT"])).each():
        if sh.is_text() and sh.text_string.startswith(UNIT_TEXT_PREFIX):
            labels.append((sh.text_dpos, sh.text_string[len(UNIT_TEXT_PREFIX):]))
    units = []
    for inst in top.each_inst():
        cell = inst.cell
        base = cell.basic_name() if hasattr(cell, "basic_name") else cell.name
        kind = next((k for name, k in MOS_CELLS.items() if base.startswith(name)), None)
        if kind is None:
            continue
        reg = kdb.Region(cell.begin_shapes_rec(act))
        gate = max(reg.each(), key=lambda p: p.area()).bbox()
        box = gate.to_dtype(ly.dbu).transformed(inst.dcplx_trans)
        ibox = gate.transformed(inst.cplx_trans)        # the same box in integer database units
        names = [n for (pos, n) in labels if box.contains(pos)]
        if len(names) != 1:
            raise EstrimError(f"MOS unit at {box.center()} has {len(names)} unit labels; cannot tell its device")
        units.append({"dev": names[0], "kind": kind, "cell": cell.name, "box": box,
                      "cx": box.center().x, "cy": box.center().y,
                      # twice the centre in database units: an integer whatever the box's width
                      "x2": ibox.left + ibox.right, "y2": ibox.bottom + ibox.top,
                      "orient": (inst.dcplx_trans.angle, inst.dcplx_trans.is_mirror())})
    return units


def _rows(units):
    rows = defaultdict(list)
    for u in units:
        rows[(u["kind"], round(u["box"].bottom, 3), u["cell"])].append(u)
    return [sorted(r, key=lambda u: u["cx"]) for r in rows.values()]


def _groups(rows):
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            a = parent[a]
        return a

    for row in rows:
        devs = [u["dev"] for u in row if u["dev"] != DUMMY]
        for d in devs:
            find(d)
        for d in devs[1:]:
            parent[find(d)] = find(devs[0])
    groups = defaultdict(set)
    for d in list(parent):
        groups[find(d)].add(d)
    return [sorted(g) for g in groups.values()]


def _seg_dist(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    L2 = dx * dx + dy * dy
    t = 0.0 if L2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / L2))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


# ---- the gates, as pure functions (tests/test_gates_layout.py drives each one just past and just
# ---- inside its limit)

def centroid_ok(dx, dy, exact_possible: bool, pitch, grid: int = GRID_DBU) -> bool:
    """The centroid gate on one device: (dx, dy) is its centroid's offset from its group's centroid,
    pitch the unit pitch of the group's rows, grid the layout grid, all in database units (1 nm) and
    exact (int or Fraction).

    Unit positions are read from the GDS as integers in database units, so every centroid is a
    rational number and is computed exactly (fractions.Fraction): an exact common centroid gives an
    offset of exactly 0, and no rounding needs a margin.  The exact branch therefore has tolerance 0:
    a device moved by one grid step (5 nm) is off by 2.5 nm or more, and even one of its n units moved
    by one grid step in a group of N units leaves it 5 nm x (1/n - 1/N) off (0.31 nm for the op-amp's
    8+8 input pair), which a float comparison would need a tolerance below dbu/(n*N) to see; the old
    tolerance of one grid step (5 nm) passed both.
    When no exact common centroid exists (more than one device with an odd unit count) the limit stays
    half a unit pitch plus one grid step, compared squared, exactly."""
    if exact_possible:
        return dx == 0 and dy == 0
    tol = Fraction(pitch) / 2 + grid
    return dx * dx + dy * dy <= tol * tol


def contact_gaps(ring: kdb.Region, contacts: kdb.Region, reach: int) -> kdb.Region:
    """The parts of a ring's Activ farther than `reach` (database units, in x or y) from every contact
    centre: empty for a complete ring."""
    cover = kdb.Region()
    for poly in contacts.each():
        c = poly.bbox().center()
        cover.insert(kdb.Box(c.x - reach, c.y - reach, c.x + reach, c.y + reach))
    return ring - cover


def contact_reach(dbu: float) -> int:
    """Reach for contact_gaps, from the kit rules.  A ring is complete when no stretch of it is left
    where one more contact would fit at the kit's contact spacing: a contact centred at a point needs
    Cnt_a + Cnt_b (0.16 + 0.18 = 0.34 um) from its neighbours' centres along a single row (Cnt_b1
    belongs to arrays of more than four rows and columns).  So every point of the ring must lie less
    than Cnt_a + Cnt_b from a contact centre: neighbours 0.68 um apart fail, 0.675 um pass.  The
    generator's rows (estrim.layout.rings, pitch snap(Cnt_a + Cnt_b1 + 0.02) = 0.38 um) come out at
    0.380-0.405 um; one contact missing leaves 0.76 um or more."""
    r = rules()
    return int(round((r["Cnt_a"] + r["Cnt_b"]) / dbu)) - 1


def farthest_from_ties(box: tuple, edges: list) -> float:
    """Largest distance (um) from any point of an axis-parallel box (x1, y1, x2, y2) to the nearest
    of the tie edges (ax, ay, bx, by).

    Inside a rectangular cell of the ring (left, right, bottom, top edges around the box) the distance
    to the nearest tie is min(x - left, right - x, y - bottom, top - y); its maximum over the box lies
    at x in {x1, x2, (left + right)/2 clamped to the box} and y likewise, so those candidates (added to
    a 5 x 5 grid over the box for cells of other shapes) make the result exact there."""
    x1, y1, x2, y2 = box

    def spans(a, b, lo, hi):
        return min(a, b) <= lo and max(a, b) >= hi

    vert = [e for e in edges if e[0] == e[2]]
    horiz = [e for e in edges if e[1] == e[3]]
    left = max((e[0] for e in vert if e[0] <= x1 and spans(e[1], e[3], y1, y2)), default=None)
    right = min((e[0] for e in vert if e[0] >= x2 and spans(e[1], e[3], y1, y2)), default=None)
    bottom = max((e[1] for e in horiz if e[1] <= y1 and spans(e[0], e[2], x1, x2)), default=None)
    top = min((e[1] for e in horiz if e[1] >= y2 and spans(e[0], e[2], x1, x2)), default=None)
    xs = {x1 + (x2 - x1) * i / 4 for i in range(5)}
    ys = {y1 + (y2 - y1) * j / 4 for j in range(5)}
    if left is not None and right is not None:
        xs.add(min(max((left + right) / 2, x1), x2))
    if bottom is not None and top is not None:
        ys.add(min(max((bottom + top) / 2, y1), y2))
    return max(min(_seg_dist(px, py, *e) for e in edges) for px in xs for py in ys)


# Distances are floats of um coordinates that are integer nm: double rounding is ~1e-14 um; one
# thousandth of the database unit keeps an active exactly at the limit inside and one 1 nm past it out.
LU_EPS_UM = 1e-6


def latchup_ok(distance_um: float, limit_um: float) -> bool:
    return distance_um <= limit_um + LU_EPS_UM


def _rings(ly, top):
    def reg(name):
        return kdb.Region(top.shapes(ly.layer(*LAYERS[name])))

    act, m1, cont, v1, psd, nw = (reg(n) for n in ("Activ", "Metal1", "Cont", "Via1", "pSD", "NWell"))
    rings = []
    reach = contact_reach(ly.dbu)
    for poly in act.merged().each():
        if poly.holes() == 0:
            continue
        pr = kdb.Region(poly)
        # p+ tie: under pSD outside the n-well; n+ tie: inside the n-well without pSD.
        if (pr - psd).is_empty() and (pr & nw).is_empty():
            kind = "p"
        elif (pr - nw).is_empty() and (pr & psd).is_empty():
            kind = "n"
        else:
            kind = "?"
        hull = kdb.Region(kdb.Polygon(list(poly.each_point_hull())))
        edges = [(e.p1.x * ly.dbu, e.p1.y * ly.dbu, e.p2.x * ly.dbu, e.p2.y * ly.dbu) for e in pr.edges().each()]
        gaps = contact_gaps(pr, cont & pr, reach)
        rings.append({
            "kind": kind, "holes": poly.holes(), "closed": poly.holes() >= 1,
            "metal1_covered": (pr - m1).is_empty(),
            "contacts": (cont & pr).count(),
            "contact_reach_um": round((reach + 1) * ly.dbu, 4),
            "contact_gaps": [[round(g.bbox().center().x * ly.dbu, 4), round(g.bbox().center().y * ly.dbu, 4)]
                             for g in gaps.each()][:10],
            "via1_to_rail": (v1 & pr).count(),
            "bbox": [round(v * ly.dbu, 4) for v in (poly.bbox().left, poly.bbox().bottom, poly.bbox().right, poly.bbox().top)],
            "_hull": hull, "_edges": edges,
        })
    return rings


def check_layout(gds, expected_m: dict | None = None, out: Path | str | None = None,
                 unmatched: set | frozenset = frozenset()) -> dict:
    """Check the GDS; expected_m maps device -> unit count (default: the op-amp's params.json).
    unmatched: devices that only share a row (switches and logic carrying no matched current): left out
    of the row's centroid, and a group of such devices alone has no centroid judged (defaults: the
    bandgap's TC selector and inverters, the fuse's devices other than its interleaved pairs); every
    other check holds."""
    gds = Path(gds)
    ly = read_gds(gds)
    top = top_cell(ly, gds)
    if expected_m is None and top.name == "estrim_opamp":
        from ..blocks.opamp.netlist import params
        expected_m = {k: int(v["m"]) for k, v in params()["devices"].items()}
    if expected_m is None and top.name == "estrim_bandgap":
        from ..blocks.bandgap.netlist import params as bg_params
        bp = bg_params()
        expected_m = {k: int(v["m"]) for k, v in bp["devices"].items()} | {k: int(v["nx"]) for k, v in bp["hbts"].items()}
    if not unmatched and top.name == "estrim_bandgap":
        from ..blocks.bandgap.layout import SWITCHES
        unmatched = SWITCHES
    if not unmatched and top.name == "estrim_fuse":
        from ..blocks.fuse.layout import unmatched as fuse_unmatched
        unmatched = fuse_unmatched()
    units = _units(ly, top)
    if not units:
        raise EstrimError(f"{gds}: no MOS units found")
    rows = _rows(units)
    failures = []
    res_groups = []
    for g in _groups(rows):
        gu = [u for u in units if u["dev"] in g]
        by_dev = {d: [u for u in gu if u["dev"] == d] for d in g}
        cent = {d: (sum(u["cx"] for u in us) / len(us), sum(u["cy"] for u in us) / len(us)) for d, us in by_dev.items()}
        counts = {d: len(us) for d, us in by_dev.items()}
        odd = sum(1 for n in counts.values() if n % 2)
        grow = [r for r in rows if any(u["dev"] in g for u in r)]
        pitch = min((r[1]["cx"] - r[0]["cx"]) for r in grow if len(r) > 1) if grow else 0.0
        tol = 0.0 if odd <= 1 else pitch / 2 + GRID
        mu = [u for u in gu if u["dev"] not in unmatched] or gu
        # Offsets of each (matched) device's centroid from the centroid of the matched units, exactly,
        # in database units (x2, y2 are twice the unit centres).
        pitch_dbu = min((Fraction(r[1]["x2"] - r[0]["x2"], 2) for r in grow if len(r) > 1), default=Fraction(0))
        gx2 = Fraction(sum(u["x2"] for u in mu), 2 * len(mu))
        gy2 = Fraction(sum(u["y2"] for u in mu), 2 * len(mu))
        offs = {d: (Fraction(sum(u["x2"] for u in us), 2 * len(us)) - gx2, Fraction(sum(u["y2"] for u in us), 2 * len(us)) - gy2)
                for d, us in by_dev.items() if d not in unmatched or len(mu) == len(gu)}
        spread = max(math.hypot(*o) for o in offs.values()) * ly.dbu
        # A group of devices that only share rows (no matched device in it) has no centroid to hold.
        judged = any(d not in unmatched for d in g)
        centroid_pass = not judged or all(centroid_ok(dx, dy, odd <= 1, pitch_dbu) for dx, dy in offs.values())
        cells = {u["cell"] for u in gu}
        orients = {u["orient"] for u in gu}
        ends_ok = all(r[0]["dev"] == DUMMY and r[-1]["dev"] == DUMMY for r in grow)
        count_ok = expected_m is None or all(counts[d] == expected_m.get(d) for d in g)
        entry = {
            "devices": g, "unit_counts": counts, "centroids": {d: [round(c[0], 4), round(c[1], 4)] for d, c in cent.items()},
            "centroid_offset_um": round(spread, 6), "tolerance_um": round(tol, 4),
            "centroid_judged": judged, "exact_possible": odd <= 1, "one_cell_variant": len(cells) == 1, "one_orientation": len(orients) == 1,
            "dummies_at_both_ends": ends_ok, "counts_match_sizes": count_ok, "rows": len(grow),
        }
        entry["passed"] = (centroid_pass and len(cells) == 1 and len(orients) == 1 and ends_ok and count_ok)
        if not entry["passed"]:
            failures.append(f"group {'/'.join(g)}: " + ", ".join(
                k for k, ok in ((f"centroid {spread * 1000:.4g} nm off (limit {tol * 1000:g} nm)", centroid_pass), ("cell", len(cells) == 1),
                                ("orientation", len(orients) == 1), ("dummies", ends_ok), ("counts", count_ok)) if not ok))
        res_groups.append(entry)

    # HBT arrays (npn13G2 units labelled 'hbt:<device>'), if the layout has any.
    from ..layout.hbt import check_arrays
    hbt_groups, hbt_failures = check_arrays(ly, top, expected_m)
    res_groups += hbt_groups
    failures += hbt_failures

    lu = rules()["LU_a"]
    rings = _rings(ly, top)
    res_rings = []
    for r in rings:
        faults = [k for k, bad in (("not closed", not r["closed"]), ("not under Metal1", not r["metal1_covered"]),
                                   ("no contacts", r["contacts"] == 0), ("no Via1 to a rail", r["via1_to_rail"] == 0),
                                   ("neither a p+ nor an n+ tie", r["kind"] not in "pn")) if bad]
        if r["contacts"] and r["contact_gaps"]:
            x0, y0 = r["contact_gaps"][0]
            faults.append(f"contact gap at ({x0:.3f},{y0:.3f}): no contact within {r['contact_reach_um']} um "
                          f"(Cnt_a + Cnt_b), one more would fit")
        ok = not faults
        if not ok:
            failures.append(f"{r['kind']} ring at {r['bbox']}: " + ", ".join(faults))
        res_rings.append({k: v for k, v in r.items() if not k.startswith("_")} | {"passed": ok})
    worst_lu, worst_unit = 0.0, None
    for u in units:
        tie = {"n": "p", "p": "n"}[u["kind"]]   # NMOS sits in a substrate (p+) ring, PMOS in an n-well ring
        mine = [r for r in rings if r["kind"] == tie
                and r["_hull"].interacting(kdb.Region(u["box"].to_itype(ly.dbu))).count()
                and (kdb.Region(u["box"].to_itype(ly.dbu)) - r["_hull"]).is_empty()]
        if not mine:
            failures.append(f"{u['dev']} unit at ({u['cx']:.2f},{u['cy']:.2f}) is in no {tie}+ guard ring")
            continue
        b = u["box"]
        d = farthest_from_ties((b.left, b.bottom, b.right, b.top), [e for r in mine for e in r["_edges"]])
        if d > worst_lu:
            worst_lu, worst_unit = d, u
    if not latchup_ok(worst_lu, lu):
        failures.append(f"latch-up (LU.a): an active of {worst_unit['dev']} at ({worst_unit['cx']:.3f},"
                        f"{worst_unit['cy']:.3f}) lies {worst_lu:.3f} µm from its ring, above the limit {lu} µm")

    result = {"gds": str(gds), "top": top.name, "units": len(units), "groups": res_groups, "rings": res_rings,
              "max_distance_to_tie_um": round(worst_lu, 3), "latchup_limit_um": lu,
              "failures": failures, "passed": not failures}
    out = Path(out) if out else BUILD / "opamp" / "layout_check.json" if top.name == "estrim_opamp" else gds.with_suffix(".layout_check.json")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1))
    return result
