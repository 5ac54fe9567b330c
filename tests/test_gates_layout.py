"""Layout-side gates, each driven just past its limit (must FAIL, for the named reason) and just inside
it (must pass): centroid symmetry (MOS rows and the HBT array), guard-ring completeness and closure,
end dummies, latch-up distance (LU_a), the kit DRC (M1.b) and the kit LVS (W, nets).

Layouts are built once per module under tmp_path; the kit's DRC and LVS runs (five small cells) start
in background threads when the module starts and are collected by their tests, so the whole module
takes about 20 s on two cores.  Kit runs write under build/gates/ only.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction

import klayout.db as kdb
import pytest

from estrim.spice.run import default_workers
from estrim import BUILD
from estrim.layout.hbt import HBT_TEXT_PREFIX
from estrim.layout.kit import DBU, GRID, LAYERS, PIN_TEXT_DT, Canvas, rules, snap
from estrim.layout.mos import DUMMY, UNIT_TEXT_PREFIX, Row, measure, pcell_for
from estrim.layout.rings import draw_ring, ring_width
from estrim.signoff.drc import drc_passed, run_drc
from estrim.signoff.layout_check import (GRID_DBU, centroid_ok, check_layout, contact_gaps, contact_reach,
                                         farthest_from_ties, latchup_ok)
from estrim.signoff.lvs import run_lvs

STEP = int(round(GRID / DBU))          # one layout grid step in database units (5 nm)
LU = rules()["LU_a"]                   # 20 um


# ---------------------------------------------------------------------------------------------------
# GDS surgery helpers (klayout.db on a copy of a generated layout)

def _read(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.top_cells()[0]


def _labelled(ly, top, prefix, dev):
    """Unit instances (MOS PCells for 'unit:', npn13G2 for 'hbt:') whose bounding box holds the TEXT
    label prefix+dev."""
    cells = ("npn13G2",) if prefix == HBT_TEXT_PREFIX else ("nmosHV", "pmosHV")
    pts = [sh.text_pos for sh in top.shapes(ly.layer(*LAYERS["TEXT"])).each()
           if sh.is_text() and sh.text_string == prefix + dev]
    return [inst for inst in top.each_inst() if inst.cell.name.startswith(cells)
            and any(inst.bbox().contains(p) for p in pts)]


def _move(inst, dx=STEP, dy=0):
    inst.transform(kdb.Trans(dx, dy))


def _rings(ly, top):
    act = kdb.Region(top.shapes(ly.layer(*LAYERS["Activ"])))
    return [p for p in act.merged().each() if p.holes()]


def _ring_kind(ly, top, poly):
    psd = kdb.Region(top.shapes(ly.layer(*LAYERS["pSD"])))
    return "p" if (kdb.Region(poly) - psd).is_empty() else "n"


def _cut(ly, top, box, layers=("Activ", "Metal1", "Cont")):
    for name in layers:
        li = ly.layer(*LAYERS[name])
        reg = kdb.Region(top.shapes(li))
        keep = reg - kdb.Region(box)
        top.shapes(li).clear()
        top.shapes(li).insert(keep)


def _write(ly, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


# ---------------------------------------------------------------------------------------------------
# Kit runs (DRC, LVS) in the background while the layout checks run

def _m1_pair(space_nm: int):
    """Two 1 x 1 um Metal1 squares space_nm apart: nothing else for the deck to flag."""
    name = f"drc_m1_{space_nm}"
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(name)
    li = ly.layer(*LAYERS["Metal1"])
    top.shapes(li).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(li).insert(kdb.Box(1000 + space_nm, 0, 2000 + space_nm, 1000))
    return name, _write(ly, BUILD / "gates" / name / f"{name}.gds")


LVS_W, LVS_L = 2.0, 1.0


def _lvs_cell(case: str, w: float, short: bool = False):
    """One nmosHV unit (kit PCell, gate contact drawn as estrim.layout.mos draws it) in a substrate
    ring, nets labelled on Metal1/25; the CDL always says W=2u L=1u."""
    cv = Canvas("gates_lvs")
    row = Row("n", w, LVS_L, ["m1"], {"m1": ("d", "g", "s", "vss")}, "vss")
    measure(cv, row)
    cv.place(pcell_for(cv, "n", w, LVS_L), 0, 0)
    r = rules()
    c = r["Cnt_a"]
    cy = -(r["Cnt_e"] + 0.32 + c / 2)
    pad_lo = snap(cy - c / 2 - r["Cnt_d"] - 0.01)
    gx1, gx2 = row.gate_x
    gxc = snap((gx1 + gx2) / 2)
    cv.box("GatPoly", gx1, row.poly_bottom, gx2, pad_lo)
    cv.box("Cont", gxc - c / 2, cy - c / 2, gxc + c / 2, cy + c / 2)
    cv.box("Metal1", gxc - 0.17, cy - 0.17, gxc + 0.17, cy + 0.17)
    cv.text("Metal1", "g", gxc, cy, dt=PIN_TEXT_DT)
    cv.text("Metal1", "s", row.sd_x[0], w / 2, dt=PIN_TEXT_DT)
    cv.text("Metal1", "d", row.sd_x[1], w / 2, dt=PIN_TEXT_DT)
    if short:   # a Metal1 bar across the gate joins source and drain
        cv.box("Metal1", row.sd_x[0], w / 2 - 0.1, row.sd_x[1], w / 2 + 0.1)
    rect = (-1.6, snap(cy - 1.4), snap(row.aw + 1.6), snap(w + 1.4))
    draw_ring(cv, "p", rect)
    cv.text("Metal1", "vss", rect[0], (rect[1] + rect[3]) / 2, dt=PIN_TEXT_DT)
    gds = BUILD / "gates" / f"lvs_{case}" / "gates_lvs.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    cv.write(gds)
    cdl = gds.with_suffix(".cdl")
    cdl.write_text(".SUBCKT gates_lvs d g s vss\n"
                   f"Mm1 d g s vss sg13_hv_nmos W={LVS_W:g}u L={LVS_L:g}u ng=1 m=1\n.ENDS\n")
    return gds, cdl


@pytest.fixture(scope="module", autouse=True)
def kit_runs():
    m1b = int(round(rules()["M1_b"] / DBU))                      # 180 nm
    drc_cases = {"past": _m1_pair(m1b - STEP), "inside": _m1_pair(m1b)}
    lvs_cases = {"exact": _lvs_cell("exact", LVS_W), "wide": _lvs_cell("wide", LVS_W + GRID),
                 "short": _lvs_cell("short", LVS_W, short=True)}
    ex = ThreadPoolExecutor(max_workers=min(5, default_workers()))   # the CPUs this run may use
    futs = {("drc", k): ex.submit(run_drc, f"gates/{name}", gds) for k, (name, gds) in drc_cases.items()}
    futs |= {("lvs", k): ex.submit(run_lvs, f"gates/lvs_{k}", gds, cdl) for k, (gds, cdl) in lvs_cases.items()}
    yield futs
    ex.shutdown(wait=True)


# ---------------------------------------------------------------------------------------------------
# Layouts built once for the module

@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    from estrim.blocks.opamp.layout import build_layout
    d = tmp_path_factory.mktemp("gates_opamp")
    gds = build_layout(out=d / "estrim_opamp.gds")["gds"]
    return d, gds


@pytest.fixture(scope="module")
def bandgap(tmp_path_factory):
    from estrim.blocks.bandgap.layout import build_layout
    d = tmp_path_factory.mktemp("gates_bandgap")
    gds = build_layout(out=d / "estrim_bandgap.gds")["gds"]
    return d, gds


@pytest.fixture(scope="module")
def opamp_check(opamp):
    d, gds = opamp
    return check_layout(gds, out=d / "clean.json")


def _check(ly, path, **kw):
    gds = _write(ly, path)
    return check_layout(gds, out=path.with_suffix(".json"), **kw)


def _group(r, devs):
    return next(g for g in r["groups"] if g["devices"] == sorted(devs))


# ---------------------------------------------------------------------------------------------------
# 1. Centroid symmetry

def test_centroid_rule_exact_and_pitch_branch():
    # Exact branch (an exact common centroid exists): tolerance 0 in exact arithmetic.
    assert centroid_ok(0, 0, True, 3480)
    assert centroid_ok(Fraction(0), Fraction(0), True, 3480)
    assert not centroid_ok(Fraction(5, 16), 0, True, 3480)        # one of 8+8 units moved 5 nm
    assert not centroid_ok(0, Fraction(-5, 16), True, 3480)
    assert not centroid_ok(Fraction(5, 2), 0, True, 3480)         # a device moved 5 nm
    # Pitch branch: half a unit pitch plus one grid step (3480 nm pitch: 1745 nm), compared exactly.
    assert centroid_ok(1740 + STEP, 0, False, 3480)                # just inside: at the limit
    assert not centroid_ok(1740 + STEP + 1, 0, False, 3480)        # one database unit past
    assert centroid_ok(1047, 1396, False, 3480)                    # 3-4-5: 1745 nm exactly, diagonal
    assert not centroid_ok(1047, 1397, False, 3480)
    assert GRID_DBU == STEP == 5


def test_real_centroids_exact(opamp_check, bandgap):
    # Measured: every exact-possible group of both blocks has offset exactly 0 (integer arithmetic);
    # the op-amp's m5/m7/m8 (odd counts 3 and 1) sits 1740 nm off, 5 nm inside its 1745 nm limit.
    r = opamp_check
    assert r["passed"], r["failures"]
    for devs in (["m1", "m2"], ["m3", "m4"], ["m6"]):
        g = _group(r, devs)
        assert g["exact_possible"] and g["centroid_offset_um"] == 0.0 and g["tolerance_um"] == 0.0
    g = _group(r, ["m5", "m7", "m8"])
    assert not g["exact_possible"] and (g["centroid_offset_um"], g["tolerance_um"]) == (1.74, 1.745)
    d, gds = bandgap
    rb = check_layout(gds, out=d / "clean.json")
    assert rb["passed"], rb["failures"]
    assert all(g["centroid_offset_um"] == 0.0 for g in rb["groups"] if g.get("exact_possible", True))


def test_pair_unit_moved_one_grid_step_fails(opamp, tmp_path):
    _d, gds = opamp
    ly, top = _read(gds)
    m1 = _labelled(ly, top, UNIT_TEXT_PREFIX, "m1")
    assert len(m1) == 8
    _move(m1[0])                                    # one unit of m1, +5 nm in x
    r = _check(ly, tmp_path / "one_unit.gds")
    assert not r["passed"]
    # m1's centroid moves 5/8 nm, the group's 5/16 nm: 0.3125 nm off (the old 5 nm tolerance passed it).
    assert "group m1/m2: centroid 0.3125 nm off (limit 0 nm)" in r["failures"], r["failures"]
    assert len(r["failures"]) == 1


def test_pair_device_moved_one_grid_step_fails(opamp, tmp_path):
    _d, gds = opamp
    ly, top = _read(gds)
    for inst in _labelled(ly, top, UNIT_TEXT_PREFIX, "m2"):
        _move(inst)                                 # every unit of m2, +5 nm in x (a y move would
                                                    # put them in a row of their own)
    r = _check(ly, tmp_path / "device.gds")
    assert r["failures"] == ["group m1/m2: centroid 2.5 nm off (limit 0 nm)"], r["failures"]
    assert _group(r, ["m1", "m2"])["centroid_offset_um"] == 0.0025


def test_pitch_branch_real_layout(opamp, tmp_path):
    # m8 (one unit) sits 1740 nm left of its group's centroid, limit 1745 nm.  Moved one grid step
    # further left: 1740 + 5 - 5/14 = 1744.64 nm, inside; two steps: 1749.29 nm, past.
    _d, gds = opamp
    for steps, ok in ((1, True), (2, False)):
        ly, top = _read(gds)
        (m8,) = _labelled(ly, top, UNIT_TEXT_PREFIX, "m8")
        _move(m8, -steps * STEP)
        r = _check(ly, tmp_path / f"m8_{steps}.gds")
        g = _group(r, ["m5", "m7", "m8"])
        assert g["passed"] is ok and g["tolerance_um"] == 1.745
        assert math.isclose(g["centroid_offset_um"], (1740 + steps * STEP * (1 - 1 / 14)) / 1000, abs_tol=1e-6)
        if ok:
            assert r["passed"], r["failures"]
        else:
            assert r["failures"] == ["group m5/m7/m8: centroid 1749 nm off (limit 1745 nm)"], r["failures"]


def test_hbt_unit_moved_one_grid_step_fails(bandgap, tmp_path):
    _d, gds = bandgap
    ly, top = _read(gds)
    q1 = _labelled(ly, top, HBT_TEXT_PREFIX, "q1")
    assert len(q1) == 8
    _move(q1[0])
    r = _check(ly, tmp_path / "hbt.gds")
    # q1's centroid moves 5/8 nm off the array centre.
    assert r["failures"] == ["HBT array q1/q2: centroid 0.625 nm off (limit 0 nm)"], r["failures"]


# ---------------------------------------------------------------------------------------------------
# 2. Guard rings: every contact present, closed

def test_contact_gap_rule():
    # A straight ring side (0.44 um wide) with two contacts: a gap fails when one more contact would
    # fit at the kit spacing, i.e. at centres 2 (Cnt_a + Cnt_b) = 0.68 um apart; 0.675 um passes.
    r = rules()
    reach = contact_reach(DBU)
    assert reach == int(round((r["Cnt_a"] + r["Cnt_b"]) / DBU)) - 1 == 339
    h = int(round(ring_width() / 2 / DBU))
    c = int(round(r["Cnt_a"] / 2 / DBU))
    for spacing, ok in ((680, False), (675, True)):
        ring = kdb.Region(kdb.Box(-h, -h, spacing + h, h))
        cont = kdb.Region([kdb.Box(-c, -c, c, c), kdb.Box(spacing - c, -c, spacing + c, c)])
        assert contact_gaps(ring, cont, reach).is_empty() is ok, spacing


def test_real_rings_complete(opamp_check):
    assert opamp_check["rings"] and all(g["passed"] and not g["contact_gaps"] for g in opamp_check["rings"])


def _ring_contacts(ly, top, kind):
    poly = next(p for p in _rings(ly, top) if _ring_kind(ly, top, p) == kind)
    cont = kdb.Region(top.shapes(ly.layer(*LAYERS["Cont"]))) & kdb.Region(poly)
    return poly, sorted((c.bbox() for c in cont.each()), key=lambda b: (b.bottom, b.left))


def test_one_ring_contact_missing_fails(opamp, tmp_path):
    _d, gds = opamp
    ly, top = _read(gds)
    poly, conts = _ring_contacts(ly, top, "p")
    bottom = [b for b in conts if b.bottom == conts[0].bottom]
    victim = bottom[len(bottom) // 2]                 # mid bottom side
    li = ly.layer(*LAYERS["Cont"])
    hit = [s for s in top.shapes(li).each() if s.bbox() == victim]
    assert len(hit) == 1
    top.shapes(li).erase(hit[0])
    r = _check(ly, tmp_path / "cont.gds")
    assert len(r["failures"]) == 1 and r["failures"][0].startswith("p ring at ")
    assert "contact gap at " in r["failures"][0] and "one more would fit" in r["failures"][0]
    x, y = next(g for g in r["rings"] if not g["passed"])["contact_gaps"][0]
    assert abs(x - victim.center().x * DBU) < 0.05 and abs(y - victim.center().y * DBU) < 0.25


def test_ring_cut_across_fails(opamp, tmp_path):
    # Activ, Metal1 and contacts cut across the p ring's bottom side: the ring opens, the NMOS units
    # of its bottom cell are in no ring any more.
    _d, gds = opamp
    ly, top = _read(gds)
    poly, _ = _ring_contacts(ly, top, "p")
    bb = poly.bbox()
    xm = (bb.left + bb.right) // 2
    w = int(round(ring_width() / DBU))
    _cut(ly, top, kdb.Box(xm - 500, bb.bottom - 10, xm + 500, bb.bottom + w + 10))
    r = _check(ly, tmp_path / "cut.gds")
    assert not r["passed"]
    lost = [f for f in r["failures"] if f.endswith("is in no p+ guard ring")]
    assert lost, r["failures"]
    # Besides the lost units, at most the ring's own complaint about its uncontacted cut ends.
    assert all(f in lost or (f.startswith("p ring at ") and "contact gap at " in f) for f in r["failures"])
    # Metal1 alone cut: the ring is no longer under Metal1.
    ly, top = _read(gds)
    _cut(ly, top, kdb.Box(xm - 500, bb.bottom - 10, xm + 500, bb.bottom + w + 10), layers=("Metal1",))
    r = _check(ly, tmp_path / "cut_m1.gds")
    assert len(r["failures"]) == 1 and r["failures"][0].startswith("p ring at ")
    assert r["failures"][0].endswith("not under Metal1"), r["failures"]


# ---------------------------------------------------------------------------------------------------
# 3. End dummies

def test_end_dummy_missing_fails(opamp, tmp_path):
    _d, gds = opamp
    ly, top = _read(gds)
    m1 = _labelled(ly, top, UNIT_TEXT_PREFIX, "m1")
    y = m1[0].bbox().center().y
    row = sorted((i for i in top.each_inst() if i.bbox().center().y == y and i.cell.name.startswith("nmosHV")),
                 key=lambda i: i.bbox().left)
    assert row[0] in _labelled(ly, top, UNIT_TEXT_PREFIX, DUMMY)
    row[0].delete()                                 # the row's left-hand end dummy
    r = _check(ly, tmp_path / "dummy.gds")
    assert r["failures"] == ["group m1/m2: dummies"], r["failures"]


# ---------------------------------------------------------------------------------------------------
# 4. Latch-up distance

def test_latchup_distance_function():
    # A square cell whose inner edges are `half` from the centre; the box spans the centre, so its
    # farthest point is the centre itself, at exactly `half` from the ring.
    for half, ok in ((LU + GRID, False), (LU - GRID, True), (LU, True)):
        edges = [(-half, -half, half, -half), (half, -half, half, half), (half, half, -half, half), (-half, half, -half, -half)]
        d = farthest_from_ties((-1.3, -0.7, 2.1, 0.9), edges)
        assert math.isclose(d, half, abs_tol=1e-9)
        assert latchup_ok(d, LU) is ok
    assert not latchup_ok(LU + DBU, LU)             # one database unit past
    edges = [(-20, -20, 20, -20), (20, -20, 20, 20), (20, 20, -20, 20), (-20, 20, -20, -20)]
    # A box off the centre: its corner nearest the centre decides.
    assert math.isclose(farthest_from_ties((0.37, 0.91, 5.0, 3.0), edges), 20 - 0.91)
    # A box across the centre line x = 0 that no point of a 5 x 5 grid over it meets (x = -3, -1.95,
    # -0.9, 0.15, 1.2): the cell's mid line is a candidate, so the result is exact (20, not 19.85).
    assert math.isclose(farthest_from_ties((-3.0, -2.0, 1.2, 2.0), edges), 20.0)


def _lu_layout(path, half_hole: float):
    """A row dummy / unit 'lu' / dummy of nmosHV units in a substrate ring drawn by draw_ring, the
    ring's inner edges half_hole from the centre of the middle unit's active (its farthest point)."""
    cv = Canvas("gates_lu")
    cell = pcell_for(cv, "n", 2.0, 1.0)
    act = max(cv.shapes_of(cell, "Activ"), key=lambda b: b.area())
    pitch = snap(act.width() + 0.8)
    x0, y0 = snap(-act.center().x), snap(-act.center().y)
    for k, dev in ((-1, DUMMY), (0, "lu"), (1, DUMMY)):
        cv.place(cell, x0 + k * pitch, y0)
        cv.text("TEXT", f"{UNIT_TEXT_PREFIX}{dev}", x0 + k * pitch + act.center().x, y0 + act.center().y)
    c = snap(half_hole + ring_width() / 2)          # ring centre line
    ring = draw_ring(cv, "p", (-c, -c, c, c))
    v = rules()["V1_a"] / 2
    cv.box("Via1", -c - v, -v, -c + v, v)
    cv.box("Metal2", -c - 0.2, -0.2, -c + 0.2, 0.2)
    cv.write(path)
    return ring


def test_latchup_planted_layout(tmp_path):
    for half, ok in ((LU + GRID, False), (LU - GRID, True)):
        gds = tmp_path / f"lu_{half:.3f}.gds"
        _lu_layout(gds, half)
        r = check_layout(gds, {"lu": 1}, tmp_path / f"lu_{half:.3f}.json")
        assert math.isclose(r["max_distance_to_tie_um"], half, abs_tol=1e-9)
        assert r["latchup_limit_um"] == LU
        if ok:
            assert r["passed"], r["failures"]
        else:
            assert len(r["failures"]) == 1, r["failures"]
            f = r["failures"][0]
            assert f.startswith("latch-up (LU.a): an active of lu at ") and "lies 20.005 µm from its ring" in f


def test_real_latchup_within_limit(opamp_check, bandgap):
    # Measured worst distances (op-amp, bandgap) are reported with the result; both inside LU_a.
    assert 0 < opamp_check["max_distance_to_tie_um"] <= LU
    d, gds = bandgap
    rb = check_layout(gds, out=d / "lu.json")
    assert 0 < rb["max_distance_to_tie_um"] <= LU


# ---------------------------------------------------------------------------------------------------
# 5. DRC

def test_drc_gate_function():
    assert drc_passed(0, 0)
    assert not drc_passed(1, 0)
    assert not drc_passed(0, 1)                     # a deck that did not finish is no pass


def test_drc_m1_space_one_grid_step_under_fails(kit_runs):
    past = kit_runs[("drc", "past")].result()
    assert (past["errors"], past["rules"]) == (1, {"M1.b": 1})
    assert not past["passed"] and not drc_passed(past["errors"], past["exit_code"])
    assert past["gds"].endswith("build/gates/drc_m1_175/drc_m1_175.gds")
    inside = kit_runs[("drc", "inside")].result()
    assert (inside["errors"], inside["rules"]) == (0, {})
    assert inside["passed"] and drc_passed(inside["errors"], inside["exit_code"])


# ---------------------------------------------------------------------------------------------------
# 6. LVS

def test_lvs_exact_matches(kit_runs):
    r = kit_runs[("lvs", "exact")].result()
    assert r["match"], r["reasons"] + r["mismatches"] + r["warnings"]
    assert r["layout"] == r["schematic"] == {"circuits": 1, "devices": 1, "nets": 4}


def test_lvs_one_grid_step_wider_mismatches(kit_runs):
    r = kit_runs[("lvs", "wide")].result()
    assert not r["match"]
    # Same topology, the device alone differs: W 2.005 in the layout against 2 in the CDL.
    assert r["layout"] == r["schematic"]
    assert "gates_lvs: device $1 [sg13_hv_nmos W=2.005 L=1] <> - (Mismatch)" in r["mismatches"], r["mismatches"]
    assert "gates_lvs: device - <> M1 [sg13_hv_nmos W=2 L=1] (Mismatch)" in r["mismatches"], r["mismatches"]


def test_lvs_shorted_net_mismatches(kit_runs):
    r = kit_runs[("lvs", "short")].result()
    assert not r["match"]
    # Source and drain shorted: one layout net carries both labels, three nets against four.
    assert r["layout"]["nets"] == 3 and r["schematic"]["nets"] == 4
    assert "gates_lvs: net d,s <> - (Mismatch)" in r["mismatches"], r["mismatches"]
