"""Every gate that decides a simulated figure, held at its edge on synthetic values (no simulation):
a value just past the limit FAILS with a negative margin, one just inside PASSES.

"Just past / just inside" is 0.5 % of the limit, or one count for a count row ('-', 'bits'), or
0.001 for a zero limit.  Every active row of every specs/*.toml goes through spec.judge; the
block-specific gates (SOA, the fuse read pattern, the trimmed residual, the top's unsettled and
readback counts, the bandgap's HBT ratings, the top's current and area conversions) are driven
through the check modules' own functions."""
import math
import os
import tomllib
from types import SimpleNamespace

os.environ["PDK"] = "ihp-sg13g2"

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from estrim import SPECS, EstrimError  # noqa: E402
from estrim.blocks import spec  # noqa: E402
from estrim.blocks.bandgap import check as bg_check  # noqa: E402
from estrim.blocks.bandgap import netlist as bg_netlist  # noqa: E402
from estrim.blocks.fuse import bench as fuse_bench  # noqa: E402
from estrim.blocks.fuse import check as fuse_check  # noqa: E402
from estrim.blocks.fuse import netlist as fuse_netlist  # noqa: E402
from estrim.blocks.opamp import bench as op_bench  # noqa: E402
from estrim.blocks.opamp import check as op_check  # noqa: E402
from estrim.blocks.top import bench as top_bench  # noqa: E402
from estrim.blocks.top import check as top_check  # noqa: E402
from estrim.blocks.trimdac import bench as dac_bench  # noqa: E402
from estrim.blocks.trimdac import check as dac_check  # noqa: E402
from estrim.blocks.trimdac import netlist as dac_netlist  # noqa: E402
from estrim.blocks.trimdac import trim  # noqa: E402
from estrim.spice import montecarlo as mc  # noqa: E402
from estrim.spice import soa as soa_mod  # noqa: E402

STEP = 0.005                 # 0.5 % of the limit
ZERO_STEP = 0.001            # a zero limit that is not a count
COUNT_UNITS = ("-", "bits")
RATING = 3.3                 # hv MOS, V
NAN = float("nan")


# --- helpers ----------------------------------------------------------------------------------------

def _blocks() -> list[str]:
    """Every specs/*.toml that holds a table (specs/open.toml is a list, not a table)."""
    return [p.stem for p in sorted(SPECS.glob("*.toml")) if "row" in tomllib.loads(p.read_text())]


BLOCKS = _blocks()
ROWS = [(b, r) for b in BLOCKS for r in spec.load(b)["rows"] if not r.get("pending")]


def row(block: str, key: str) -> dict:
    return next(r for r in spec.load(block)["rows"] if r["key"] == key)


def is_count(r: dict) -> bool:
    return r["unit"] in COUNT_UNITS


def edges(r: dict) -> tuple[float, float, float, float]:
    """(just past, just inside, expected margin past (< 0), expected margin inside (>= 0))."""
    lim, up = r["limit"], r["sense"] == "max"
    if is_count(r):
        d_past, d_in = 1, 0
    elif lim == 0:
        d_past = d_in = ZERO_STEP
    else:
        d_past = d_in = STEP * abs(lim)
    past = lim + d_past if up else lim - d_past
    inside = lim - d_in if up else lim + d_in
    return past, inside, -d_past, d_in


def better(r: dict, inside: float) -> float:
    """A value comfortably on the good side of `inside` (another corner that is not the worst)."""
    d = abs(r["limit"]) * 0.5 if r["limit"] else 1.0
    return inside - d if r["sense"] == "max" else inside + d


def what(block, r, v) -> str:
    return f"{block}/{r['key']} ({r['sense']} {r['limit']:g} {r['unit']}) at value {v!r}"


def assert_fails(block, r, values, corner=None, gate=""):
    j = spec.judge(r, values)
    tag = f"{gate + ': ' if gate else ''}{what(block, r, values)}"
    assert j["ok"] is False, f"{tag} must FAIL, judged {j}"
    if j["value"] is not None:
        assert j["margin"] < 0, f"{tag}: margin must be negative, got {j['margin']}"
    if corner is not None:
        assert j["corner"] == corner, f"{tag}: worst corner must be {corner!r}, reported {j['corner']!r}"
    return j


def assert_passes(block, r, values, corner=None, gate=""):
    j = spec.judge(r, values)
    tag = f"{gate + ': ' if gate else ''}{what(block, r, values)}"
    assert j["ok"] is True, f"{tag} must PASS, judged {j}"
    assert j["margin"] >= 0, f"{tag}: margin must be >= 0, got {j['margin']}"
    if corner is not None:
        assert j["corner"] == corner, f"{tag}: worst corner must be {corner!r}, reported {j['corner']!r}"
    return j


def test_every_block_table_is_in_the_parametrisation():
    assert {"opamp", "trimdac", "bandgap", "fuse", "top"} <= set(BLOCKS), BLOCKS
    assert len(ROWS) >= 50, f"only {len(ROWS)} active rows found in {BLOCKS}"


# --- 1. every row of every table through spec.judge ----------------------------------------------

@pytest.mark.parametrize("block,r", ROWS, ids=[f"{b}/{r['key']}" for b, r in ROWS])
def test_row_edges(block, r):
    past, inside, m_past, m_in = edges(r)
    j = assert_fails(block, r, {"c0": past}, "c0")
    assert j["value"] == past, f"{what(block, r, past)}: reported value {j['value']}"
    assert j["margin"] == pytest.approx(m_past, rel=1e-9, abs=1e-12), \
        f"{what(block, r, past)}: margin {j['margin']} expected {m_past}"
    j = assert_passes(block, r, {"c0": inside}, "c0")
    assert j["margin"] == pytest.approx(m_in, rel=1e-9, abs=1e-12), \
        f"{what(block, r, inside)}: margin {j['margin']} expected {m_in}"
    if not is_count(r):
        assert j["margin"] > 0, f"{what(block, r, inside)}: strictly inside must have a positive margin"


@pytest.mark.parametrize("block,r", ROWS, ids=[f"{b}/{r['key']}" for b, r in ROWS])
def test_row_worst_corner_is_picked(block, r):
    """The worst of several corners decides (min for min rows, max for max rows) and is the one
    reported; the worst corner sits between others so that neither the first, the last nor the
    opposite extreme can pass for it."""
    past, inside, m_past, _ = edges(r)
    good = better(r, inside)
    values = {"c_good": good, "c_inside": inside, "c_worst": past, "c_good2": good}
    if not is_count(r):
        # a second corner past the limit, less so: the worst is the extreme, not the first failing
        past_less = past + m_past / 2 if r["sense"] == "max" else past - m_past / 2
        values = {"c_good": good, "c_past_less": past_less, "c_worst": past, "c_inside": inside}
        assert spec.judge(r, {"x": values["c_past_less"]})["ok"] is False
    j = assert_fails(block, r, values, "c_worst", gate="worst of several corners")
    assert j["value"] == past, f"{what(block, r, values)}: reported value {j['value']} is not the worst {past}"
    j = assert_passes(block, r, {"c_good": good, "c_worst": inside, "c_good2": good}, "c_worst",
                      gate="worst of several corners, all inside")
    assert j["value"] == inside


@pytest.mark.parametrize("block,r", ROWS, ids=[f"{b}/{r['key']}" for b, r in ROWS])
def test_row_unmeasured_corner_fails(block, r):
    _, inside, _, _ = edges(r)
    for bad in (NAN, None):
        values = {"c_a": inside, "c_bad": bad, "c_b": inside}
        j = assert_fails(block, r, values, "c_bad", gate=f"{bad} at one corner")
        assert j["value"] is None and j["margin"] is None, f"{what(block, r, values)}: {j}"
    j = spec.judge(r, {})
    assert j["ok"] is False and j["value"] is None, f"{block}/{r['key']}: no corner at all must FAIL, judged {j}"


# --- 2. SOA: estrim.spice.soa.worst and the blocks' own device tables ----------------------------

SOA_ROWS = [("opamp", "soa"), ("fuse", "soa_logic"), ("fuse", "soa_sense"), ("trimdac", "soa"), ("bandgap", "soa")]


def test_soa_rows_hold_the_kit_rating():
    for b, k in SOA_ROWS:
        r = row(b, k)
        assert r["limit"] == RATING and r["sense"] == "max" and r["unit"] == "V", f"{b}/{k}: {r}"


def _stress(label: str, v: float) -> dict:
    """(drain, gate, source) voltages of the stressed device: `label` is v, the other two v/2."""
    return {"VGS": {"d": v / 2, "g": v, "s": 0.0},
            "VDS": {"d": v, "g": v / 2, "s": 0.0},
            "VGD": {"d": 0.0, "g": v, "s": v / 2}}[label]


DEVICES = [("mok1", ("ok_d", "ok_g", "ok_s")), ("mbad", ("d", "g", "s")), ("mok2", ("ok_g", "ok_d", "vss"))]


def _volts(label, v, mirror):
    out = {"vss": 0.0, "ok_d": 2.0, "ok_g": 1.5, "ok_s": 1.0, **_stress(label, v)}
    # mirror: every node taken from a 3.6 V rail downwards (a PMOS-like device), same magnitudes
    return {n: 3.6 - x for n, x in out.items()} if mirror else out


@pytest.mark.parametrize("mirror", [False, True], ids=["nmos", "pmos"])
@pytest.mark.parametrize("label", ["VGS", "VDS", "VGD"])
def test_soa_worst_edges(label, mirror):
    for v, fails in ((RATING * (1 + STEP), True), (RATING * (1 - STEP), False)):
        w, who = soa_mod.worst(DEVICES, _volts(label, v, mirror))
        assert w == pytest.approx(v, rel=1e-12), f"soa.worst |{label}| {v} V: got {w} ({who})"
        assert who == f"mbad {label}", f"soa.worst |{label}| {v} V: device named {who!r}, expected 'mbad {label}'"
        for b, k in SOA_ROWS:
            if fails:
                assert_fails(b, row(b, k), {"c": w}, "c", gate=f"SOA |{label}| {v:.4f} V")
            else:
                assert_passes(b, row(b, k), {"c": w}, "c", gate=f"SOA |{label}| {v:.4f} V")


def test_soa_worst_missing_or_nan_node_fails():
    v = RATING * (1 - STEP)
    vol = _volts("VGS", v, False)
    del vol["g"]
    w, who = soa_mod.worst(DEVICES, vol)
    assert w != w and "mbad" in who, f"missing node g: soa.worst gave {w} ({who}), expected NaN naming mbad"
    for b, k in SOA_ROWS:
        assert_fails(b, row(b, k), {"c_ok": v, "c_missing": w}, "c_missing", gate="SOA with a missing node")
    vol = dict(_volts("VGS", v, False), s=NAN)
    w, who = soa_mod.worst(DEVICES, vol)
    assert w != w and "mbad" in who, f"NaN node s: soa.worst gave {w} ({who}), expected NaN naming mbad"


def test_opamp_soa_real_device_table():
    """op-amp check.soa on the closed-loop bench's nodes: the input pair's gates."""
    r = row("opamp", "soa")
    for node, dev in (("inn", "m1"), ("cm", "m2")):
        for v, fails in ((RATING * (1 + STEP), True), (RATING * (1 - STEP), False)):
            nodes = {n: 0.0 for n in op_bench.NODES}
            nodes[node] = v
            w, who = op_check.soa(nodes)
            assert w == pytest.approx(v) and who == f"{dev} VGS", f"opamp soa, {node} at {v} V: {w} {who!r}"
            (assert_fails if fails else assert_passes)("opamp", r, {"c": w}, "c", gate=f"opamp soa {who}")
    nodes = {n: 0.0 for n in op_bench.NODES if n != "x1.tail"}
    w, who = op_check.soa(nodes)
    assert w != w and "not measured" in who, f"opamp soa without x1.tail: {w} {who!r}"
    assert_fails("opamp", r, {"c": w}, gate="opamp soa, node missing")


def _dac_job(overrides: dict, drop: str | None = None):
    res = {}
    for code in dac_bench.SOA_CODES:
        for n, _ in dac_netlist.probes():
            if drop == n:
                continue
            res[f"soa_c{code}_{n}"] = [overrides.get((code, n), 0.0)]
    return SimpleNamespace(results=res, name="trimdac synthetic sweep", run_dir="(synthetic)")


def test_trimdac_soa_real_device_table():
    """trim DAC check.soa over its codes: dd's source node sd is on dd alone."""
    r = row("trimdac", "soa")
    assert dac_netlist.terminals()["dd"][2] == "sd"
    for v, fails in ((RATING * (1 + STEP), True), (RATING * (1 - STEP), False)):
        w, who = dac_check.soa(_dac_job({(trim.FULL, "sd"): v}))
        assert w == pytest.approx(v) and who == f"dd VDS at code +{trim.FULL}", f"trimdac soa, sd {v} V: {w} {who!r}"
        (assert_fails if fails else assert_passes)("trimdac", r, {"c": w}, "c", gate=f"trimdac soa {who}")
    # a node the sweep did not report stops the check (EstrimError), it never passes
    with pytest.raises(EstrimError, match="not measured"):
        dac_check.soa(_dac_job({}, drop="sd"))


@pytest.fixture(scope="module")
def fuse_sub():
    return fuse_bench.pattern_sub(0x55, fuse_netlist.params())


def _fuse_results(sub, at: dict, when: str = "ne", drop: str | None = None) -> dict:
    nodes = fuse_bench.deck_nodes(sub)
    res = {}
    for i, n in enumerate(nodes):
        for tag in ("na", "ne"):
            if drop == n and tag == when:
                continue
            res[f"{tag}{i}"] = [at.get(n, 0.0) if tag == when else 0.0]
    return res


def test_fuse_soa_real_device_table(fuse_sub):
    """fuse bench.soa, the function behind soa_sense/soa_logic: x.xpor.xf is on the POR's xs0 alone
    (logic); x.xb0.fzc is the fuse leg's node between xmf and xmfc (sense)."""
    cases = (("x.xpor.xf", "logic", "x.xpor.xs0 VDS", "ne", "end"),
             ("x.xb0.fzc", "sense", "x.xb0.xmf VDS", "na", "lat"))
    for node, grp, dev, tag, when in cases:
        other = "sense" if grp == "logic" else "logic"
        for v, fails in ((RATING * (1 + STEP), True), (RATING * (1 - STEP), False)):
            w = fuse_bench.soa(_fuse_results(fuse_sub, {node: v}, tag), fuse_sub)
            val, who = w[grp]
            assert val == pytest.approx(v) and who == f"{dev} at {when}", f"fuse soa_{grp}, {node} {v} V: {w}"
            assert w[other][0] == 0.0, f"fuse soa_{other} must not see {node}: {w}"
            (assert_fails if fails else assert_passes)("fuse", row("fuse", f"soa_{grp}"), {"c": val}, "c",
                                                       gate=f"fuse soa_{grp} {who}")
        w = fuse_bench.soa(_fuse_results(fuse_sub, {}, tag, drop=node), fuse_sub)
        assert w[grp][0] != w[grp][0], f"fuse soa_{grp} with {node} missing at {when}: {w}"
        assert_fails("fuse", row("fuse", f"soa_{grp}"), {"c": w[grp][0]}, gate=f"fuse soa_{grp}, {node} missing")


# --- 3. fuse read pattern: one wrong bit --------------------------------------------------------

def _bit_volts(pat: int, vdd: float, wrong: int | None = None) -> dict:
    """b0..b7 just on the right side of vdd/2 (0.5 % of vdd/2), bit `wrong` just on the wrong side."""
    hi, lo = vdd / 2 * (1 + STEP), vdd / 2 * (1 - STEP)
    out = {}
    for i in range(8):
        one = bool(pat >> i & 1) != (i == wrong)
        out[f"b{i}"] = [hi if one else lo]
    return out


@pytest.mark.parametrize("vdd", [2.7, 3.3, 3.6])
def test_fuse_read_errors_one_wrong_bit(vdd):
    r = row("fuse", "read_errors")
    pats = fuse_bench.patterns()
    for pat in pats:
        got = fuse_check._bits(_bit_volts(pat, vdd), vdd)
        assert got == pat and fuse_check.pattern_errors(got, pat) == 0, f"pattern {pat:#04x} at {vdd} V read {got}"
        for i in range(8):
            got = fuse_check._bits(_bit_volts(pat, vdd, wrong=i), vdd)
            n = fuse_check.pattern_errors(got, pat)
            assert n == 1, f"pattern {pat:#04x}, bit {i} wrong at {vdd} V: {n} errors counted, expected 1"
            # per corner, the errors of every pattern add up (check.measure)
            errors = n + sum(fuse_check.pattern_errors(fuse_check._bits(_bit_volts(p, vdd), vdd), p)
                             for p in pats if p != pat)
            assert_fails("fuse", r, {"good": 0.0, "one_bit": float(errors)}, "one_bit",
                         gate=f"read_errors, pattern {pat:#04x} bit {i} at {vdd} V")
    assert_passes("fuse", r, {"a": 0.0, "b": 0.0}, gate=f"read_errors, all right at {vdd} V")


def test_fuse_read_errors_missing_bit_counts_eight():
    r = row("fuse", "read_errors")
    for pat in fuse_bench.patterns():
        for i in range(8):
            for missing in ("absent", "empty"):
                v = _bit_volts(pat, 3.3)
                if missing == "absent":
                    del v[f"b{i}"]
                else:
                    v[f"b{i}"] = []
                got = fuse_check._bits(v, 3.3)
                n = fuse_check.pattern_errors(got, pat)
                assert got is None and n == 8, f"pattern {pat:#04x}, b{i} {missing}: read {got}, {n} errors"
                assert_fails("fuse", r, {"c": float(n)}, "c", gate=f"read_errors, b{i} {missing}")


def test_fuse_read_nan_bit_is_not_a_zero():
    """A bit whose voltage came back NaN is not read as 0 (NaN > vdd/2 is False): the read is lost and
    counts 8 wrong bits, even for a pattern whose bit would have been 0."""
    r = row("fuse", "read_errors")
    for i in range(8):
        v = _bit_volts(0x00, 3.3)
        v[f"b{i}"] = [float("nan")]
        got = fuse_check._bits(v, 3.3)
        assert got is None and fuse_check.pattern_errors(got, 0x00) == 8, f"b{i} NaN read as {got}"
        assert_fails("fuse", r, {"c": 8.0}, "c", gate=f"read_errors, b{i} NaN")


# --- 4. trimmed residual and the untrimmed offset: |mean| + 3 sigma -----------------------------

def samples_with(target: float, mean: float, n: int = 20) -> np.ndarray:
    """n samples (n even) whose |mean| + 3 sigma (ddof 1) is `target`: half at mean + a, half at mean - a."""
    a = (target - abs(mean)) / 3 * math.sqrt((n - 1) / n)
    return np.array([mean + a] * (n // 2) + [mean - a] * (n // 2))


OFFSET_ROWS = [("top", "offset_trimmed"), ("trimdac", "offset_trimmed"), ("top", "offset_untrimmed"),
               ("trimdac", "offset_untrimmed"), ("opamp", "offset_3sigma"), ("trimdac", "drift")]


def test_offset_rows_limits():
    lims = {(b, k): row(b, k)["limit"] for b, k in OFFSET_ROWS}
    assert lims[("top", "offset_trimmed")] == 0.5 and lims[("trimdac", "offset_trimmed")] == 0.5, lims
    assert lims[("top", "offset_untrimmed")] == 6 and lims[("trimdac", "offset_untrimmed")] == 6, lims


@pytest.mark.parametrize("mean_frac", [0.0, 0.2, -0.2])
@pytest.mark.parametrize("block,key", OFFSET_ROWS, ids=[f"{b}/{k}" for b, k in OFFSET_ROWS])
def test_offset_statistic_edges(block, key, mean_frac):
    r = row(block, key)
    lim = r["limit"]
    for frac, fails in ((1 + STEP, True), (1 - STEP, False)):
        target = lim * frac
        s = samples_with(target, mean_frac * lim)
        st = mc.stats(s)
        assert st["abs_mean_plus_3sigma"] == pytest.approx(target, rel=1e-12), f"samples built for {target}: {st}"
        # as the checks key it: '<corner> MC<n>', the worst corner among better ones
        good = mc.stats(samples_with(lim * 0.5, 0.0))["abs_mean_plus_3sigma"]
        values = {"tt_27C_3v3 MC20": good, "ss_125C_2v7 MC20": st["abs_mean_plus_3sigma"], "ff_m40C_3v6 MC20": good}
        gate = f"{block}/{key} |mean|+3sigma {target:.6g} (mean {mean_frac * lim:+g})"
        (assert_fails if fails else assert_passes)(block, r, values, "ss_125C_2v7 MC20", gate=gate)


def test_offset_statistic_nan_sample_fails():
    s = samples_with(0.4, 0.0)
    s[3] = NAN
    st = mc.stats(s)["abs_mean_plus_3sigma"]
    for b, k in OFFSET_ROWS:
        assert_fails(b, row(b, k), {"c": st}, gate=f"{b}/{k}: one NaN sample")


def test_opamp_offset_result_edges():
    """The op-amp's own path (check._offset_result): offsets in V per job -> mV -> stats -> judge."""
    lim = row("opamp", "offset_3sigma")["limit"]
    for frac, ok in ((1 + STEP, False), (1 - STEP, True)):
        jobs = [SimpleNamespace(name="opamp tt_27C_3v3 offset_mc", results={"offset": list(samples_with(lim * 0.5, 0.1) * 1e-3)}),
                SimpleNamespace(name="opamp ss_125C_2v7 offset_mc",
                                results={"offset": list(samples_with(lim * frac, -0.3) * 1e-3)})]
        j = op_check._offset_result(jobs)["row"]
        assert j["ok"] is ok and j["corner"] == "ss_125C_2v7", f"opamp offset_3sigma at {lim * frac} mV: {j}"
        assert (j["margin"] < 0) is (not ok), f"opamp offset_3sigma at {lim * frac} mV: margin {j['margin']}"


# --- 5. the top's unsettled and readback counts ---------------------------------------------------

def settled() -> dict:
    return {"vref": 1.0, "vrefpp": 1e-3, "vospp": 1e-6, "off": 0.2e-3, "tend": top_bench.T_STOP}


UNSETTLED_EDGES = [
    # (what, field, just past, just inside)
    ("VREF 5 % high", "vref", 1 + 0.05 * (1 + STEP), 1 + 0.05 * (1 - STEP)),
    ("VREF 5 % low", "vref", 1 - 0.05 * (1 + STEP), 1 - 0.05 * (1 - STEP)),
    ("VREF moving 10 mV", "vrefpp", 0.01 * (1 + STEP), 0.01 * (1 - STEP)),
    ("offset moving VOS_MOVING", "vospp", top_check.VOS_MOVING * (1 + STEP), top_check.VOS_MOVING * (1 - STEP)),
    ("transient stopped short", "tend", top_bench.T_STOP * (1 - STEP), top_bench.T_STOP),
]


@pytest.mark.parametrize("name,field,past,inside", UNSETTLED_EDGES, ids=[e[0] for e in UNSETTLED_EDGES])
def test_top_unsettled_edges(name, field, past, inside):
    assert not top_check._unsettled(settled()), "the settled reference result must be settled"
    assert top_check._unsettled(dict(settled(), **{field: past})), f"unsettled, {name}: {field}={past} must count"
    assert not top_check._unsettled(dict(settled(), **{field: inside})), \
        f"unsettled, {name}: {field}={inside} must not count"
    r = row("top", "unsettled")
    # the count per corner (check.measure: sum over the power-ups)
    n = sum(top_check._unsettled(x) for x in (settled(), dict(settled(), **{field: past}), settled()))
    assert n == 1
    assert_fails("top", r, {"tt_27C_3v3": 0, "ss_125C_2v7": n}, "ss_125C_2v7", gate=f"unsettled count, {name}")
    n = sum(top_check._unsettled(x) for x in (settled(), dict(settled(), **{field: inside})))
    assert_passes("top", r, {"tt_27C_3v3": 0, "ss_125C_2v7": n}, gate=f"unsettled count, {name} inside")


@pytest.mark.parametrize("field", ["vref", "vrefpp", "vospp", "off", "tend"])
def test_top_unsettled_nan(field):
    assert top_check._unsettled(dict(settled(), **{field: NAN})), f"unsettled: {field} NaN must count"


def _top_job(runs: list[dict], vdd: float):
    """A synthetic power-up deck's results as the bench reports them (r<k>_<key>; idd as ngspice's
    i(vdd), negative; bits as voltages)."""
    res = {}
    for k, x in enumerate(runs):
        for key, v in x.items():
            if key == "bits":
                for i, b in enumerate(v):
                    if b is not None:
                        res[f"r{k}_b{i}"] = [vdd / 2 * (1 + STEP) if b else vdd / 2 * (1 - STEP)]
            elif key == "idd":
                res[f"r{k}_{key}"] = [-v]
            else:
                res[f"r{k}_{key}"] = [v]
    return SimpleNamespace(results=res)


def _top_run(bits, **kw) -> dict:
    return {"attempt": 0, "npts": 400, "tdone": 6e-6, "idd": 300e-6, **settled(), "bits": bits, **kw}


def test_top_results_missing_figures_are_unsettled():
    """bench.results fills a figure the deck did not report with NaN: that power-up counts unsettled."""
    vdd = 3.3
    want = trim.code_to_bits(5) + top_bench.tc_bits(1)
    for field in ("vref", "vrefpp", "vospp", "off", "tend"):
        x = _top_run(want)
        del x[field]
        (r,) = top_bench.results(_top_job([x], vdd), 1, vdd)
        assert top_check._unsettled(r), f"unsettled: {field} not reported must count, {r}"
    (r,) = top_bench.results(_top_job([_top_run(want)], vdd), 1, vdd)
    assert not top_check._unsettled(r) and r["bits"] == want, r


def test_top_readback_count():
    """The readback row: a sample whose read bits differ from the programmed trim + TC code counts
    (check.measure: r['bits'] != t['bits'] + want_tc); one bit just on the wrong side of vdd/2 or a
    bit not reported (-1) is a wrong read."""
    r = row("top", "readback")
    for vdd in (2.7, 3.6):
        code, tc = -13, 2
        want = trim.code_to_bits(code) + top_bench.tc_bits(tc)
        for i in range(8):
            flipped = list(want)
            flipped[i] ^= 1
            missing = list(want)
            missing[i] = None
            res = top_bench.results(_top_job([_top_run(want), _top_run(flipped), _top_run(want), _top_run(missing)],
                                             vdd), 4, vdd)
            bad = sum(1 for x in res if x["bits"] != trim.code_to_bits(code) + top_bench.tc_bits(tc))
            assert bad == 2, f"readback at {vdd} V, bit {i} flipped in one sample and missing in another: {bad}"
            assert res[3]["bits"][i] == -1
            assert_fails("top", r, {"ss_125C_2v7": 0, "ff_m40C_3v6": bad}, "ff_m40C_3v6",
                         gate=f"readback, bit {i} wrong at {vdd} V")
            assert_fails("top", r, {"c": 1}, "c", gate="readback count 1")
        res = top_bench.results(_top_job([_top_run(want)] * 3, vdd), 3, vdd)
        bad = sum(1 for x in res if x["bits"] != want)
        assert bad == 0
        assert_passes("top", r, {"ss_125C_2v7": 0, "ff_m40C_3v6": bad}, gate=f"readback all right at {vdd} V")
    # the nominal power-up's own readback term (NOMINAL_BITS)
    (x,) = top_bench.results(_top_job([_top_run(top_check.NOMINAL_BITS)], 3.3), 1, 3.3)
    assert int(x["bits"] != top_check.NOMINAL_BITS) == 0


# --- 6. bandgap HBT VCE, forward VBC and MOS SOA through check.ratings ----------------------------

def _bg_nodes(points: int, at: dict, point: int = 1) -> dict:
    """A drift session's node dict as bandgap._node reads it: node_vdd / node_vref / node_ibias for the
    pins, node_x1_<name> for the internal nodes, 'vref' for the point count; every node 0 V except
    those in `at`, set at one point."""
    names = {n for t in bg_netlist.CONN.values() for n in t[:3]} | \
        {n for t in bg_netlist.HBT_CONN.values() for n in t[:3]} | {"a", "c2", "vdd", "vref", "ibias"}
    names -= {"vss", "tc0", "tc1"}
    res = {"vref": [1.0] * points}
    for n in names:
        key = n if n in ("vdd", "vref", "ibias") else f"x1_{n}"
        col = [0.0] * points
        if n in at:
            col[point] = at[n]
        res[f"node_{key}"] = col
    return res


def test_bandgap_node_names_are_the_ones_ratings_reads():
    res = _bg_nodes(3, {"a": 0.7, "vdd": 3.3})
    assert bg_check._node(res, "a", 1) == 0.7 and bg_check._node(res, "vdd", 1) == 3.3
    assert bg_check._node(res, "vss", 1) == 0.0
    assert bg_check._node(res, "tc0", 1, code=1) == 3.3 and bg_check._node(res, "tc1", 1, code=1) == 0.0


def test_bandgap_vce_edges():
    r = row("bandgap", "vce")
    assert r["limit"] == bg_check.VCE_RATING == 1.6
    for v, fails in ((1.6 * (1 + STEP), True), (1.6 * (1 - STEP), False)):
        # q1 is diode-connected on node a: VCE = V(a); q2 sits lower
        rts = [bg_check.ratings(_bg_nodes(3, {"a": v, "c2": 0.6}), code=0),
               bg_check.ratings(_bg_nodes(3, {"a": 0.7, "c2": 0.6}), code=0)]
        assert rts[0]["hbt"]["q1"]["vce"] == pytest.approx(v) and rts[0]["hbt"]["q2"]["vce"] == pytest.approx(0.6)
        hb, _, figs = bg_check.rating_figures(rts)
        assert figs["vce"] == pytest.approx(v) and hb["q1"]["vce"] == pytest.approx(v), f"vce at {v} V: {figs} {hb}"
        (assert_fails if fails else assert_passes)("bandgap", r, {"tt": 1.0, "ff": figs["vce"]}, "ff",
                                                   gate=f"bandgap vce, q1 at {v:.4f} V")


def test_bandgap_vbc_fwd_edges():
    r = row("bandgap", "vbc_fwd")
    assert r["limit"] == 0.3
    # q2's base moved to node a (its collector stays on c2): VBC = V(a) - V(c2)
    conn = dict(bg_netlist.HBT_CONN, q2=("c2", "a") + bg_netlist.HBT_CONN["q2"][2:])
    for v, fails in ((0.3 * (1 + STEP), True), (0.3 * (1 - STEP), False)):
        rts = [bg_check.ratings(_bg_nodes(4, {"a": 0.7 + v, "c2": 0.7}, point=2), hbt_conn=conn)]
        hb, _, figs = bg_check.rating_figures(rts)
        assert hb["q2"]["vbc_fwd"] == pytest.approx(v) and hb["q1"]["vbc_fwd"] == 0.0, f"vbc_fwd at {v} V: {hb}"
        assert figs["vbc_fwd"] == pytest.approx(v)
        (assert_fails if fails else assert_passes)("bandgap", r, {"tt": 0.0, "ss": figs["vbc_fwd"]}, "ss",
                                                   gate=f"bandgap vbc_fwd, q2 at {v:.4f} V")


def test_bandgap_mos_soa_edges():
    """The MOS rating over the drift points: t1 is on the TC selector's mts3 alone (its drain)."""
    r = row("bandgap", "soa")
    assert bg_netlist.CONN["mts3"][0] == "t1"
    for v, fails in ((RATING * (1 + STEP), True), (RATING * (1 - STEP), False)):
        rts = [bg_check.ratings(_bg_nodes(3, {"t1": v}), code=0), bg_check.ratings(_bg_nodes(3, {}), code=0)]
        _, worst, figs = bg_check.rating_figures(rts)
        assert worst == (pytest.approx(v), "mts3 VDS") and figs["soa"] == pytest.approx(v), f"bandgap soa at {v}: {worst}"
        (assert_fails if fails else assert_passes)("bandgap", r, {"tt": 1.0, "ff": figs["soa"]}, "ff",
                                                   gate=f"bandgap soa, mts3 at {v:.4f} V")


def test_bandgap_ratings_nan_node_fails_every_rating_row():
    """A node not measured at one drift point makes the ratings NaN (and names the device), wherever
    the point falls, so the rows fail instead of passing on the points that were measured."""
    for point in (0, 1, 2):
        res = _bg_nodes(3, {"t1": 1.0, "a": 0.7, "c2": 0.6})
        res["node_x1_t1"][point] = float("nan")
        res["node_x1_a"][point] = float("nan")
        rt = bg_check.ratings(res, code=0)
        assert math.isnan(rt["mos"][0]) and "not measured" in rt["mos"][1], rt["mos"]
        assert math.isnan(rt["hbt"]["q1"]["vce"]), rt["hbt"]["q1"]
        _, worst, figs = bg_check.rating_figures([bg_check.ratings(_bg_nodes(3, {}), code=0), rt])
        for key in ("vce", "soa"):
            assert math.isnan(figs[key]), (point, key, figs)
            assert not spec.judge(row("bandgap", key), {"tt": 0.5, "x": figs[key]})["ok"]


# --- 7. the top's total current and area, through its unit conversions -------------------------

def test_top_total_current_edges():
    r = row("top", "total_current")
    assert r["limit"] == 450 and r["unit"] == "uA"
    for ua, fails in ((450 * (1 + STEP), True), (450 * (1 - STEP), False)):
        (x,) = top_bench.results(_top_job([_top_run([0] * 8, idd=ua * 1e-6)], 3.3), 1, 3.3)
        fig = top_check.total_current_uA(x)
        assert fig == pytest.approx(ua, rel=1e-12), f"total_current: {ua} uA drawn reads {fig}"
        (assert_fails if fails else assert_passes)("top", r, {"tt_27C_3v3": 300.0, "ff_m40C_3v6": fig}, "ff_m40C_3v6",
                                                   gate=f"total_current {ua:.2f} uA")


def test_top_area_edges():
    r = row("top", "area")
    assert r["limit"] == 0.15 and r["unit"] == "mm2"
    for um2, fails in ((0.15e6 * (1 + STEP), True), (0.15e6 * (1 - STEP), False)):
        meas = top_check.area_row(um2)
        assert meas["layout"] == pytest.approx(um2 * 1e-6, rel=1e-12), f"area: {um2} um2 -> {meas}"
        (assert_fails if fails else assert_passes)("top", r, meas, "layout", gate=f"area {um2:.0f} um2")
