"""Extraction you can trust (issue 16): the op-amp's extracted netlist is R+C and holds what the layout
holds, nothing more; a failed Magic step is an error naming it; one extraction folder per block; a
block Magic cannot extract (npn13G2) is refused.

The op-amp's netlist is the one the `make test` stage `estrim spec opamp --short --postlayout --mc 20`
extracted and simulated (read through its table).  Every check is also shown to fail on a planted fault.
"""
from __future__ import annotations

import hashlib
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from conftest import signoff_table
from estrim import BUILD, EstrimError
from estrim.cli import main
from estrim.signoff import pex

CASES = Path(__file__).parent / "cases"
OPAMP_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def _counts(text: str) -> Counter:
    """Elements of a netlist by their first letter (R, C, X, ...), comments and continuations aside."""
    return Counter(l[0].upper() for l in text.splitlines() if l.strip() and l[0] not in "*.+ \t")


def _x_models(text: str) -> Counter:
    return Counter([t for t in l.split()[1:] if "=" not in t][-1] for l in text.splitlines() if l[:1] in ("X", "x"))


@pytest.fixture(scope="module")
def opamp_pex() -> dict:
    """The op-amp extraction of the post-layout stage (build/opamp/pex/)."""
    table = signoff_table("opamp", postlayout=True)
    info = table["pex"]
    assert Path(info["netlist"]).is_file(), f"the post-layout stage's netlist {info['netlist']} is gone"
    return info


@pytest.fixture(scope="module")
def opamp_cdl_counts() -> Counter:
    from estrim.blocks.opamp.cdl import cdl_text
    c = pex.device_counts(cdl_text())
    assert sum(c.values()) > 0
    return c


# --- the op-amp as extracted and simulated -----------------------------------------------------------

def test_opamp_extraction_is_rc_with_only_the_layouts_devices(opamp_pex, opamp_cdl_counts):
    text = Path(opamp_pex["netlist"]).read_text()
    n = _counts(text)
    assert opamp_pex["mode"] == "RC" and n["R"] > 100 and n["C"] > 100, n
    assert set(n) == {"R", "C", "X"}, f"elements other than R, C and kit devices: {n}"
    models = _x_models(text)
    assert set(models) <= OPAMP_DEVICES, models
    assert models == opamp_cdl_counts, f"extracted {dict(models)} against the CDL's {dict(opamp_cdl_counts)}"
    assert "Rfloat" not in text and "FLOATING" not in text
    assert pex.check_netlist(text, opamp_pex["subckt"], opamp_cdl_counts) == []


def test_opamp_table_solved_on_the_netlist_as_extracted(opamp_pex):
    """The post-layout table measured every row on the netlist with nothing added: its operating point
    solves without any tie."""
    from estrim.blocks.opamp import postlayout
    table = signoff_table("opamp", postlayout=True)
    measured = [r for r in table["rows"] if not r.get("pending")]
    assert measured and all(r["value"] is not None for r in measured), [r["key"] for r in measured if r["value"] is None]
    assert not _bench_additions(postlayout.include_text(opamp_pex), opamp_pex)


def _bench_additions(bench_text: str, info: dict) -> list[str]:
    """Lines the bench's op-amp text holds beyond the extracted netlist, its wrapper and parameters."""
    extracted = Path(info["netlist"]).read_text()
    assert extracted in bench_text
    rest = bench_text.replace(extracted, "", 1).splitlines()
    allowed = (".subckt estrim_opamp ", f"xpex {' '.join(info['ports'])} {info['subckt']}", ".ends", ".param")
    return [l for l in rest if l.strip() and not l.startswith("*") and not l.lower().startswith(allowed)]


def test_fault_tie_added_to_the_bench_text_is_seen(opamp_pex):
    from estrim.blocks.opamp import postlayout
    text = postlayout.include_text(opamp_pex).replace(".ends estrim_opamp", "Rfloat0 xpex.a vss 1e12\n.ends estrim_opamp")
    assert _bench_additions(text, opamp_pex) == ["Rfloat0 xpex.a vss 1e12"]


def test_resistor_body_capacitance_is_on_the_resistor_ends(opamp_pex):
    """Magic's raw netlist leaves the rppd body floating (the checker rejects it: the planted fault the
    layout itself supplies); the netlist used has the body's capacitance, every femtofarad of it, on the
    resistor's two ends and the body node nowhere."""
    run_dir = Path(opamp_pex["netlist"]).parent
    raw = (run_dir / "estrim_opamp_magic.spice").read_text()
    used = Path(opamp_pex["netlist"]).read_text()
    bodies = pex.resistor_bodies((run_dir / "estrim_opamp_flat.res.ext").read_text())
    assert len(bodies) == 1, bodies                       # the op-amp's one rppd (Rz)
    body, ends = next(iter(bodies.items()))
    assert re.search(rf"\s{re.escape(body)}\s", raw) and body not in used
    assert any(e in used for e in ends)
    total = lambda t: sum(pex._value(l.split()[3]) for l in t.splitlines() if l.startswith("C"))
    assert total(used) == pytest.approx(total(raw), rel=1e-6)
    problems = pex.check_netlist(raw, opamp_pex["subckt"])
    assert any("floating" in p for p in problems) and any(body in p for p in problems), problems


def test_fault_tie_in_the_extracted_netlist_is_rejected(opamp_pex, opamp_cdl_counts):
    """The old work-around, a 1 TOhm resistor from the floating body to vss, is rejected."""
    run_dir = Path(opamp_pex["netlist"]).parent
    raw = (run_dir / "estrim_opamp_magic.spice").read_text()
    body = next(iter(pex.resistor_bodies((run_dir / "estrim_opamp_flat.res.ext").read_text())))
    tied = raw.replace("\n.ends", f"\nRfloat0 {body} vss 1e12\n.ends", 1)
    problems = pex.check_netlist(tied, opamp_pex["subckt"], opamp_cdl_counts)
    assert any("Rfloat0" in p and "two nets" in p for p in problems), problems


# --- the checker on a small netlist written for these tests (tests/cases/pex_small.*) ---------------

@pytest.fixture(scope="module")
def small():
    raw = (CASES / "pex_small.spice").read_text()
    bodies = pex.resistor_bodies((CASES / "pex_small_records.txt").read_text())
    resolved, moved = pex.resolve_resistor_bodies(raw, bodies)
    return raw, resolved, moved, pex.device_counts((CASES / "pex_small.cdl").read_text())


def test_small_case_passes_once_the_body_is_resolved(small):
    raw, resolved, moved, cdl = small
    assert cdl == Counter({"sg13_hv_nmos": 1, "sg13_hv_pmos": 1, "rppd": 1, "cap_cmim": 1})
    assert moved == 3
    assert pex.check_netlist(resolved, "small_flat", cdl) == []
    # each body capacitor became two of half its value, one on each end of the rppd (nz.t0, n2.t3)
    assert "C4_1 nz.t0 vss 2e-15" in resolved and "C4_2 n2.t3 vss 2e-15" in resolved
    assert not [l for l in resolved.splitlines() if "a_100_200#" in l and not l.startswith("*")]


def _plant(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("fault, edit, expect", [
    ("body left floating", None, "floating"),
    ("Rfloat tie to vss", lambda t: _plant(t, "\n.ends", "\nRfloat0 nz.t0 vss 1e12\n.ends"), "two nets"),
    ("capacitance only", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("R")), "not an R+C"),
    ("resistance only", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("C")), "not an R+C"),
    ("ideal source", lambda t: _plant(t, "\n.ends", "\nV1 n2 vss 1.2\n.ends"), "element V"),
    ("VCVS", lambda t: _plant(t, "\n.ends", "\nE1 out vss n2 vss 1e3\n.ends"), "element E"),
    ("ideal switch subcircuit", lambda t: _plant(t, "\n.ends", "\nX9 n2 out ideal_switch\n.ends"), "not a kit device"),
    ("a device missing", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("X1 ")), "against the CDL"),
    ("a device more", lambda t: _plant(t, "\nR0 ", "\nX7 n2.t0 inp.t0 vss.t0 vss.t1 sg13_hv_nmos w=2u l=1u\nR0 "),
     "against the CDL"),
    ("negative capacitance", lambda t: _plant(t, "C5 out vss 0.5f", "C5 out vss -0.5f"), "negative"),
    ("an island on capacitors", lambda t: _plant(t, "\n.ends", "\nR20 a_9_9#.n0 a_9_9#.n1 3.0\nC20 a_9_9#.n0 out 1f\n.ends"),
     "floating"),
])
def test_fault_small_case_rejected(small, fault, edit, expect):
    raw, resolved, _, cdl = small
    text = raw if edit is None else edit(resolved)
    problems = pex.check_netlist(text, "small_flat", cdl)
    assert any(expect in p for p in problems), (fault, problems)


# --- a failed Magic step is an error naming it ----------------------------------------------------------

def _opamp_gds() -> Path:
    gds = BUILD / "opamp" / "estrim_opamp.gds"
    if not gds.is_file():
        assert main(["layout", "opamp"]) == 0
    return gds


def test_unplanted_script_extracts(opamp_cdl_counts):
    info = pex.extract("pex_faults/clean", _opamp_gds(), "estrim_opamp", expected=opamp_cdl_counts)
    assert info["resistors"] > 0 and info["capacitors"] > 0 and info["mode"] == "RC"
    log = Path(info["log"]).read_text()
    assert all(f"estrim step done: {s}" in log for s in pex.STEPS)


@pytest.mark.parametrize("step, cut", [
    ("gds read", lambda s: _plant(s, "gds read @GDS@\n", "")),
    ("extract", lambda s: _plant(s, "\nextract all\n", "\n")),
    ("ext2sim", lambda s: _plant(s, "\next2sim\n", "\n")),
    ("extresist", lambda s: _plant(s, "extresist all\n", "")),
    ("extresist", lambda s: "\n".join(l for l in s.splitlines() if "extresist" not in l) + "\n"),
    ("ext2spice", lambda s: _plant(s, "ext2spice -o @TOP@_magic.spice\n", "")),
])
def test_fault_failed_step_is_named(step, cut, opamp_cdl_counts):
    block = f"pex_faults/{step.replace(' ', '_')}"
    with pytest.raises(EstrimError) as e:
        pex.extract(block, _opamp_gds(), "estrim_opamp", opamp_cdl_counts, script=cut(pex.SCRIPT))
    msg = str(e.value)
    log = BUILD / block / "pex" / "magic.log"
    assert f"failed at step '{step}'" in msg and str(log) in msg and "\n" not in msg, msg
    assert log.is_file()
    assert not (BUILD / block / "pex" / "estrim_opamp_pex.spice").exists()


# --- one folder per block -----------------------------------------------------------------------------

def _snapshot(folder: Path) -> dict:
    return {p.name: (p.stat().st_mtime_ns, hashlib.sha256(p.read_bytes()).hexdigest())
            for p in sorted(folder.iterdir()) if p.is_file()}


def test_trimdac_extraction_leaves_the_opamps_folder(opamp_pex, capsys):
    folder = Path(opamp_pex["netlist"]).parent
    assert folder == BUILD / "opamp" / "pex"
    before = _snapshot(folder)
    assert "estrim_opamp_pex.spice" in before
    if not (BUILD / "trimdac" / "estrim_trimdac.gds").is_file():
        assert main(["layout", "trimdac"]) == 0
    assert main(["pex", "trimdac"]) == 0
    assert _snapshot(folder) == before
    out = BUILD / "trimdac" / "pex" / "estrim_trimdac_pex.spice"
    text = out.read_text()
    assert re.search(r"^\.subckt estrim_trimdac_flat ", text, re.M)
    assert str(out) in capsys.readouterr().out
    from estrim.blocks.trimdac.cdl import cdl_text
    assert pex.check_netlist(text, "estrim_trimdac_flat", pex.device_counts(cdl_text())) == []


def test_fault_extraction_into_the_opamps_folder_is_seen(opamp_pex, opamp_cdl_counts, monkeypatch, tmp_path):
    """What `estrim pex trimdac` did before: extract into build/opamp/pex.  The snapshot sees it."""
    monkeypatch.setattr(pex, "BUILD", tmp_path)
    folder = tmp_path / "opamp" / "pex"
    shutil.copytree(Path(opamp_pex["netlist"]).parent, folder)
    before = _snapshot(folder)
    pex.extract("opamp", _opamp_gds(), "estrim_opamp", opamp_cdl_counts)
    assert _snapshot(folder) != before


# --- refused and bad input: one line each ---------------------------------------------------------------

def _one_line_error(capsys, argv) -> str:
    assert main(argv) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("estrim: error: ") and "\n" not in err and "Traceback" not in err, err
    return err


@pytest.mark.parametrize("block", ["bandgap", "top"])
def test_blocks_with_npn13g2_are_refused(block, capsys):
    if not (BUILD / block / f"estrim_{block}.gds").is_file():
        assert main(["layout", block]) == 0
    capsys.readouterr()
    err = _one_line_error(capsys, ["pex", block])
    assert "npn13G2" in err and "emitter" in err


def _gds_with(tmp_path: Path, name: str, hbt_layer=None, hbt_cell=False) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("estrim_syn")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 500))
    if hbt_layer:
        top.shapes(ly.layer(*hbt_layer)).insert(kdb.Box(0, 0, 900, 700))
    if hbt_cell:
        c = ly.create_cell("npn13G2")
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans()))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def test_hbt_check_on_synthetic_layouts(tmp_path):
    assert pex.hbt_reason(_gds_with(tmp_path, "clean")) is None
    for layer in pex.HBT_LAYERS:
        assert "npn13G2" in pex.hbt_reason(_gds_with(tmp_path, f"l{layer[0]}", hbt_layer=layer))
    assert "cell npn13G2" in pex.hbt_reason(_gds_with(tmp_path, "cell", hbt_cell=True))
    with pytest.raises(EstrimError, match="npn13G2"):
        pex.extract("pex_faults/hbt", _gds_with(tmp_path, "trans", hbt_layer=(26, 0)), "estrim_syn", {"rppd": 1})


def test_bad_input_one_line(capsys, tmp_path):
    err = _one_line_error(capsys, ["pex", "nosuchblock"])
    assert "nosuchblock" in err and "opamp" in err
    with pytest.raises(EstrimError, match="no layout to extract"):
        pex.extract("pex_faults/missing", tmp_path / "absent.gds", "estrim_absent", {"rppd": 1})
