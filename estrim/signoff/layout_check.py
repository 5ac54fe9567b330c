"""Layout checks that extraction cannot do, read back from the GDS alone.

- matched groups: devices whose units share a row; their centroids must coincide (within the layout
  grid when the unit counts allow an exact common centroid, i.e. at most one device with an odd count,
  else within half a unit pitch), units of a group are one PCell variant in one orientation, unit
  counts agree with the sizes, and every row starts and ends with a dummy;
- guard rings: the top cell's own Activ polygons with a hole, fully under Metal1, with contacts and
  at least one Via1 to a rail; every MOS unit inside a ring of its type and within the latch-up
  distance of it.
"""
from __future__ import annotations

import json
import math
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from .. import BUILD, EstrimError
from ..layout.kit import GRID, LAYERS, rules
from ..layout.mos import DUMMY, UNIT_TEXT_PREFIX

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
        names = [n for (pos, n) in labels if box.contains(pos)]
        if len(names) != 1:
            raise EstrimError(f"MOS unit at {box.center()} has {len(names)} unit labels; cannot tell its device")
        units.append({"dev": names[0], "kind": kind, "cell": cell.name, "box": box,
                      "cx": box.center().x, "cy": box.center().y,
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


def _rings(ly, top):
    def reg(name):
        return kdb.Region(top.shapes(ly.layer(*LAYERS[name])))

    act, m1, cont, v1, psd, nw = (reg(n) for n in ("Activ", "Metal1", "Cont", "Via1", "pSD", "NWell"))
    rings = []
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
        rings.append({
            "kind": kind, "holes": poly.holes(), "closed": poly.holes() >= 1,
            "metal1_covered": (pr - m1).is_empty(),
            "contacts": (cont & pr).count(),
            "via1_to_rail": (v1 & pr).count(),
            "bbox": [v * ly.dbu for v in (poly.bbox().left, poly.bbox().bottom, poly.bbox().right, poly.bbox().top)],
            "_hull": hull, "_edges": edges,
        })
    return rings


def check_layout(gds, expected_m: dict | None = None, out: Path | str | None = None,
                 unmatched: set | frozenset = frozenset()) -> dict:
    """Check the GDS; expected_m maps device -> unit count (default: the op-amp's params.json).
    unmatched: devices that only share a row (switches carrying no matched current): left out of the
    row's centroid (default for the bandgap: its TC selector and inverters); every other check holds."""
    gds = Path(gds)
    if not gds.is_file():
        raise EstrimError(f"no layout to check: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise EstrimError(f"{gds} must have one top cell")
    top = tops[0]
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
        tol = GRID if odd <= 1 else pitch / 2 + GRID
        mu = [u for u in gu if u["dev"] not in unmatched] or gu
        gx = sum(u["cx"] for u in mu) / len(mu)
        gy = sum(u["cy"] for u in mu) / len(mu)
        # Distance of each (matched) device's centroid from the centroid of the matched units.
        spread = max(math.hypot(c[0] - gx, c[1] - gy) for d, c in cent.items() if d not in unmatched or len(mu) == len(gu))
        cells = {u["cell"] for u in gu}
        orients = {u["orient"] for u in gu}
        ends_ok = all(r[0]["dev"] == DUMMY and r[-1]["dev"] == DUMMY for r in grow)
        count_ok = expected_m is None or all(counts[d] == expected_m.get(d) for d in g)
        entry = {
            "devices": g, "unit_counts": counts, "centroids": {d: [round(c[0], 4), round(c[1], 4)] for d, c in cent.items()},
            "centroid_offset_um": round(spread, 4), "tolerance_um": round(tol, 4),
            "exact_possible": odd <= 1, "one_cell_variant": len(cells) == 1, "one_orientation": len(orients) == 1,
            "dummies_at_both_ends": ends_ok, "counts_match_sizes": count_ok, "rows": len(grow),
        }
        entry["passed"] = (spread <= tol + 1e-9 and len(cells) == 1 and len(orients) == 1 and ends_ok and count_ok)
        if not entry["passed"]:
            failures.append(f"group {'/'.join(g)}: " + ", ".join(
                k for k, ok in (("centroid", spread <= tol + 1e-9), ("cell", len(cells) == 1),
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
        ok = r["closed"] and r["metal1_covered"] and r["contacts"] > 0 and r["via1_to_rail"] > 0 and r["kind"] in "pn"
        if not ok:
            failures.append(f"{r['kind']} ring at {r['bbox']}: not closed, covered, contacted and tied")
        res_rings.append({k: v for k, v in r.items() if not k.startswith("_")} | {"passed": ok})
    worst_lu = 0.0
    for u in units:
        tie = {"n": "p", "p": "n"}[u["kind"]]   # NMOS sits in a substrate (p+) ring, PMOS in an n-well ring
        mine = [r for r in rings if r["kind"] == tie
                and r["_hull"].interacting(kdb.Region(u["box"].to_itype(ly.dbu))).count()
                and (kdb.Region(u["box"].to_itype(ly.dbu)) - r["_hull"]).is_empty()]
        if not mine:
            failures.append(f"{u['dev']} unit at ({u['cx']:.2f},{u['cy']:.2f}) is in no {tie}+ guard ring")
            continue
        b = u["box"]
        pts = [(b.left + (b.width()) * i / 4, b.bottom + b.height() * j / 4) for i in range(5) for j in range(5)]
        d = max(min(_seg_dist(px, py, *e) for r in mine for e in r["_edges"]) for px, py in pts)
        worst_lu = max(worst_lu, d)
    if worst_lu > lu:
        failures.append(f"an active lies {worst_lu:.1f} µm from its ring, above the latch-up limit {lu} µm")

    result = {"gds": str(gds), "top": top.name, "units": len(units), "groups": res_groups, "rings": res_rings,
              "max_distance_to_tie_um": round(worst_lu, 2), "latchup_limit_um": lu,
              "failures": failures, "passed": not failures}
    out = Path(out) if out else BUILD / "opamp" / "layout_check.json" if top.name == "estrim_opamp" else gds.with_suffix(".layout_check.json")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=1))
    return result
