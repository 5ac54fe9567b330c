"""Gates that cannot run fail, with one clear line: DRC without its layout, with a garbled report or a
garbled cached result; the layout check without its layout, on a layout with no top cell or two; an
extraction with a malformed device record or without the block's CDL; OpenVAF missing or failing; the
datasheet without an input; a sign-off table made by other sources than the tree's (rebuilt, never read).

Every garbled input here is written for this test into its own folder (tmp_path or build/gates_garble/).
"""
from __future__ import annotations

import json
import os
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from test_tools import _script   # a stand-in tool: a shell script written for the test

import conftest
from estrim import BUILD, EstrimError
from estrim.cli import main
from estrim.signoff import drc, pex
from estrim.signoff.layout_check import check_layout

OUT = BUILD / "gates_garble"


def _one_line(e) -> str:
    msg = str(e.value)
    assert msg and "\n" not in msg and "Traceback" not in msg, msg
    return msg


def _gds(path: Path, tops=("estrim_syn",), box=True) -> Path:
    """A GDS written for this test: one Metal1 box in each of the named top cells (none: no cell)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    for name in tops:
        c = ly.create_cell(name)
        if box:
            c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 2000, 500))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


# --- DRC ----------------------------------------------------------------------------------------------

def test_drc_without_gds(tmp_path):
    with pytest.raises(EstrimError) as e:
        drc.run_drc("gates_garble/drc_nogds", tmp_path / "absent.gds")
    msg = _one_line(e)
    assert "no layout to check" in msg and "absent.gds" in msg and "estrim layout gates_garble/drc_nogds" in msg


def test_drc_on_two_top_cells(tmp_path):
    with pytest.raises(EstrimError) as e:
        drc.run_drc("gates_garble/drc_two_tops", _gds(tmp_path / "two.gds", ("a_top", "b_top")))
    assert "has 2 top cells (a_top, b_top)" in _one_line(e)


def _report(path: Path, items: dict[str, int], stray: int = 0) -> Path:
    """A KLayout report database written for this test, one category per rule (as the kit's deck writes
    them) holding that many markers; with `stray`, a category 'group' with a rule 'G.a' under it and
    that many markers on 'group' itself (outside every rule)."""
    db = rdb.ReportDatabase("written for tests/test_gates_garble.py")
    cell = db.create_cell("estrim_syn")
    for rule, n in items.items():
        cat = db.create_category(rule)
        for _ in range(n):
            db.create_item(cell.rdb_id(), cat.rdb_id())
    if stray:
        parent = db.create_category("group")
        db.create_category(parent, "G.a")
        for _ in range(stray):
            db.create_item(cell.rdb_id(), parent.rdb_id())
    db.save(str(path))
    return path


def test_report_markers_counted_by_rule(tmp_path):
    assert drc.parse_lyrdb(_report(tmp_path / "r.lyrdb", {"M1.b": 2, "Cnt.a": 1, "NW.b": 0})) == {"M1.b": 2, "Cnt.a": 1}
    assert drc.parse_lyrdb(_report(tmp_path / "c.lyrdb", {"M1.b": 0})) == {}


@pytest.mark.parametrize("text, why", [
    ("garbled, written for this test <not xml", "cannot be read"),
    ("", "cannot be read"),
    ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <categories>\n  <category>\n   <name>M1.b",
     "cannot be read"),
    ("<?xml version='1.0'?><report-database><categories></categories><items></items></report-database>",
     "holds no rule category"),
])
def test_fault_garbled_report(tmp_path, text, why):
    f = tmp_path / "garbled.lyrdb"
    f.write_text(text)
    with pytest.raises(EstrimError) as e:
        drc.parse_lyrdb(f)
    msg = _one_line(e)
    assert why in msg and str(f) in msg, msg


def test_fault_markers_outside_the_rules(tmp_path):
    with pytest.raises(EstrimError, match=r"3 markers, 2 of them under a rule"):
        drc.parse_lyrdb(_report(tmp_path / "stray.lyrdb", {"M1.b": 2}, stray=1))


def test_fault_run_drc_with_a_garbled_report(tmp_path, monkeypatch):
    """The deck 'ran' (a stand-in for the kit's script, exit 0) and left a report KLayout cannot read:
    run_drc fails with one line, and writes no result."""
    def kit_script(script, args, run_dir, step):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "estrim_syn_full.lyrdb").write_text("garbled, written for this test")
        return type("Proc", (), {"returncode": 0})()
    monkeypatch.setattr(drc, "run_kit_script", kit_script)
    block = "gates_garble/drc_garbled_report"
    (BUILD / block / "drc.json").unlink(missing_ok=True)
    with pytest.raises(EstrimError) as e:
        drc.run_drc(block, _gds(tmp_path / "syn.gds"))
    assert "cannot be read" in _one_line(e)
    assert not (BUILD / block / "drc.json").exists()


GOOD = {"block": "b", "deck": "main+maximal, --no_density", "errors": 0, "rules": {}, "time_s": 1.0,
        "databases": [], "exit_code": 0, "passed": True}


@pytest.mark.parametrize("cache, why", [
    ("{garbled", "not JSON"),
    ([1, 2], "not a JSON object"),
    ("drop:errors", "no field 'errors'"),
    ("drop:passed", "no field 'passed'"),
    ("drop:key", "no field 'key'"),
    ({"errors": "0"}, "field 'errors' is '0'"),
    ({"errors": 2, "rules": {"M1.b": 1}, "passed": False}, "2 errors but 1 markers by rule"),
    ({"passed": False}, "'passed' False disagrees"),
    ({"errors": 1, "rules": {"M1.b": 1}}, "'passed' True disagrees"),
    ({"exit_code": 1}, "'passed' True disagrees"),
    ({"rules": {"M1.b": 0}}, "marker counts"),
])
def test_fault_garbled_cached_drc_result(tmp_path, monkeypatch, cache, why):
    """A garbled build/<block>/drc.json is one error line: neither reused nor silently rerun (before, a
    file that was no JSON was rerun and one with the right key was returned as it was)."""
    block = "gates_garble/drc_cache"
    gds = _gds(tmp_path / "syn.gds")
    good = GOOD | {"gds": str(gds), "key": drc._key(gds)}
    if isinstance(cache, dict):
        cache = good | cache
    elif isinstance(cache, str) and cache.startswith("drop:"):
        cache = {k: v for k, v in good.items() if k != cache[5:]}
    f = BUILD / block / "drc.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(cache if isinstance(cache, str) else json.dumps(cache))
    monkeypatch.setattr(drc, "run_drc", lambda *a, **k: pytest.fail("a garbled cache must not lead to a rerun"))
    with pytest.raises(EstrimError) as e:
        drc.run_drc_reuse(block, gds)
    msg = _one_line(e)
    assert str(f) in msg and why in msg and f"estrim drc {block}" in msg, msg


def test_cached_drc_result_reused_or_rerun(tmp_path, monkeypatch):
    """The well-formed cache of these GDS bytes is reused; one of other bytes is rerun."""
    block = "gates_garble/drc_cache_ok"
    gds = _gds(tmp_path / "syn.gds")
    f = BUILD / block / "drc.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(GOOD | {"gds": str(gds), "key": drc._key(gds)}))
    monkeypatch.setattr(drc, "run_drc", lambda block, gds, **kw: {"rerun": True})
    assert drc.run_drc_reuse(block, gds)["reused"] is True
    f.write_text(json.dumps(GOOD | {"gds": str(gds), "key": "0" * 64}))
    assert drc.run_drc_reuse(block, gds) == {"rerun": True}


# --- the layout check ---------------------------------------------------------------------------------

def test_layout_check_without_gds(tmp_path):
    with pytest.raises(EstrimError) as e:
        check_layout(tmp_path / "absent.gds", out=tmp_path / "lc.json")
    assert "no layout to check" in _one_line(e) and "absent.gds" in str(e.value)
    assert not (tmp_path / "lc.json").exists()


@pytest.mark.parametrize("tops, why", [((), "has no top cell"), (("a_top", "b_top"), "has 2 top cells (a_top, b_top)")])
def test_fault_layout_check_top_cells(tmp_path, tops, why):
    gds = _gds(tmp_path / "t.gds", tops)
    with pytest.raises(EstrimError) as e:
        check_layout(gds, out=tmp_path / "lc.json")
    msg = _one_line(e)
    assert why in msg and str(gds) in msg, msg
    assert not (tmp_path / "lc.json").exists()


def test_fault_layout_check_unreadable_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"garbled, written for this test" * 10)
    with pytest.raises(EstrimError) as e:
        check_layout(gds, out=tmp_path / "lc.json")
    assert "is not a readable layout" in _one_line(e)


# --- extraction -------------------------------------------------------------------------------------

REC = 'device rsubckt rppd 100 200 101 201  "vss.t2" "a_100_200#" 400 0 "nz.t0" 2000 17200,572 "n2.t3" 2000 17200,572'


@pytest.mark.parametrize("record", [
    REC.replace('"n2.t3" 2000 17200,572', ""),                               # an end missing
    REC.replace('"nz.t0"', '"nz.t0'),                                        # a quote missing
    REC + ' "extra" 1 0',                                                    # a fifth node
    REC.replace('"a_100_200#"', '""'),                                       # an empty body
    REC.replace('"a_100_200#"', '"nz.t0"'),                                  # the body is an end
    REC.replace("2000 17200,572 \"n2", "two 17200,572 \"n2"),                # a length that is no number
    REC.replace("100 200 101 201", "100 200 101"),                           # a corner coordinate missing
    "device rsubckt",                                                        # nothing after the type
])
def test_fault_malformed_resistor_record(record):
    """Each is one error line naming the record's source and line; before, most were read as if whole."""
    text = "scale 1000 1 0.5\n" + record + "\n"
    with pytest.raises(EstrimError) as e:
        pex.resistor_bodies(text, "records written for this test")
    msg = _one_line(e)
    assert msg.startswith("records written for this test, line 2: resistor record not understood"), msg


def test_well_formed_records_read():
    assert pex.resistor_bodies(REC.replace("  ", " w=200 l=4899 ", 1)) == {"a_100_200#": ("nz.t0", "n2.t3")}
    assert pex.resistor_bodies((Path(__file__).parent / "cases" / "pex_small_records.txt").read_text()) == \
        {"a_100_200#": ("nz.t0", "n2.t3")}


def test_fault_malformed_record_in_an_extraction(tmp_path):
    """A malformed record in Magic's .res.ext (appended by the script after extresist): the extraction
    fails with one line naming that file and line, and writes no netlist."""
    from estrim.blocks.opamp import layout
    from estrim.blocks.opamp.cdl import cdl_text
    gds = layout.build_layout(out=tmp_path / "estrim_opamp.gds")["gds"]
    bad = 'device rsubckt rppd 1 2 3 4 "vss" "body#" 400 0 "nz" 2000'
    anchor = "estrim_done extresist @TOP@_flat.res.ext\n"
    script = pex.SCRIPT.replace(anchor, anchor + "set f [open @TOP@_flat.res.ext a]\nputs $f {" + bad + "}\nclose $f\n", 1)
    assert script != pex.SCRIPT
    block = "gates_garble/pex_record"
    with pytest.raises(EstrimError) as e:
        pex.extract(block, gds, "estrim_opamp", pex.device_counts(cdl_text()), script=script)
    msg = _one_line(e)
    assert "estrim_opamp_flat.res.ext, line " in msg and "resistor record not understood" in msg and "body#" in msg
    assert not (BUILD / block / "pex" / "estrim_opamp_pex.spice").exists()


@pytest.mark.parametrize("expected", [None, {}, Counter(), {"rppd": 0}])
def test_fault_extraction_without_cdl_count(tmp_path, expected):
    with pytest.raises(EstrimError) as e:
        pex.extract("gates_garble/pex_nocdl", _gds(tmp_path / "estrim_syn.gds"), "estrim_syn", expected)
    assert "no CDL device count for 'gates_garble/pex_nocdl'" in _one_line(e)
    assert not (BUILD / "gates_garble" / "pex_nocdl" / "pex").exists()


def test_fault_cli_pex_of_a_block_without_cdl(tmp_path, monkeypatch, capsys):
    """`estrim pex` of a laid-out block that has no CDL module: one line naming the block; before, it
    extracted without the device-count check."""
    import estrim
    import estrim.cli as cli
    monkeypatch.setattr(estrim, "BUILD", tmp_path)
    monkeypatch.setattr(pex, "BUILD", tmp_path)
    monkeypatch.setattr(cli, "_blocks_with", lambda module, attr=None: ("nocdl",))
    _gds(tmp_path / "nocdl" / "estrim_nocdl.gds", ("estrim_nocdl",))
    assert main(["pex", "nocdl"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("estrim: error: no CDL device count for 'nocdl'") and "\n" not in err, err
    assert not (tmp_path / "nocdl" / "pex").exists()


def test_fault_malformed_netlist_lines():
    text = ".subckt s a b\nR1 a\nC1 a b\n.ends\n"
    problems = pex.check_netlist(text, "s")
    assert any("R1: line not understood" in p for p in problems) and any("C1: line not understood" in p for p in problems)
    assert pex.check_netlist(".subckt s a b\nR1 a a.n1 3.0\n", "s") == ["subcircuit s has no .ends: the netlist is cut short"]


# --- OpenVAF -------------------------------------------------------------------------------------------

@pytest.fixture
def va_file(tmp_path):
    va = tmp_path / "va" / "estrim_opamp.va"
    va.parent.mkdir()
    va.write_text("// a Verilog-A file written for this test (the stand-ins never read it)\n")
    return va


def test_fault_openvaf_missing_from_path(tmp_path, monkeypatch, va_file):
    from estrim.views import veriloga
    empty = tmp_path / "empty_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(EstrimError) as e:
        veriloga.compile_osdi(va_file)
    assert _one_line(e).startswith("openvaf not found on PATH")


@pytest.mark.parametrize("body, why", [
    ("exit 3", "exited 3 and wrote no OSDI"),
    ('echo osdi > "$3"; exit 1', "exited 1;"),
    ("exit 0", "exited 0 and wrote no OSDI"),
    (': > "$3"', "exited 0 and wrote an empty OSDI"),
])
def test_fault_openvaf_fails(tmp_path, monkeypatch, va_file, body, why):
    """A stand-in openvaf first on PATH that fails, writes nothing or an empty file: one line naming
    OpenVAF, the file and its log; no OSDI is returned."""
    from estrim.views import veriloga
    fake = _script(tmp_path / "bin", "openvaf", body)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(EstrimError) as e:
        veriloga.compile_osdi(va_file)
    msg = _one_line(e)
    assert msg.startswith("openvaf (Verilog-A compile of estrim_opamp.va) " + why) and "estrim_opamp.openvaf.log" in msg, msg


def test_openvaf_stand_in_that_writes_an_osdi_passes(tmp_path, monkeypatch, va_file):
    from estrim.views import veriloga
    fake = _script(tmp_path / "bin", "openvaf", 'echo osdi > "$3"')
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    assert veriloga.compile_osdi(va_file).read_text() == "osdi\n"


@pytest.mark.parametrize("edit, why", [
    (lambda t: t["rows"][0].update(typ=None), "row dc_gain typ is None"),
    (lambda t: t["rows"].pop(0), "row dc_gain typ is None"),
    (lambda t: t["offset_mc_mV"]["tt_27C_3v3"].pop("mean"), "offset_mc_mV tt_27C_3v3 mean is None"),
    (lambda t: t.pop("rows"), "is no table of 'estrim spec opamp'"),
])
def test_fault_garbled_model_figures(tmp_path, edit, why):
    from estrim.views import veriloga
    keys = ("dc_gain", "ugb", "phase_margin", "noise", "slew_rise", "slew_fall", "current")
    t = {"rows": [{"key": k, "typ": 1.0} for k in keys],
         "per_corner": {"tt_27C_3v3": {"swing_lo": 0.1, "swing_hi": 3.1}},
         "offset_mc_mV": {"tt_27C_3v3": {"mean": 0.1}}}
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(t))
    assert veriloga.figures_from_spec(path)["dc_gain"] == 1.0
    edit(t)
    path.write_text(json.dumps(t))
    with pytest.raises(EstrimError) as e:
        veriloga.figures_from_spec(path)
    assert why in _one_line(e), str(e.value)


# --- the datasheet ------------------------------------------------------------------------------------

def test_fault_datasheet_input_missing(tmp_path, monkeypatch):
    from estrim.views import datasheet
    monkeypatch.setattr(datasheet, "BUILD", tmp_path / "build")
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "docs")
    with pytest.raises(EstrimError) as e:
        datasheet.generate()
    msg = _one_line(e)
    assert msg == f"datasheet input missing: {tmp_path / 'build' / 'opamp' / 'spec.json'} (made by 'estrim spec opamp')"
    assert not (tmp_path / "docs" / "datasheet.md").exists()


# --- stale sign-off tables ----------------------------------------------------------------------------

def test_tables_are_stamped_with_the_tree(tmp_path, monkeypatch):
    from estrim.blocks import spec
    from estrim.provenance import tree_digest
    monkeypatch.setattr(spec, "BUILD", tmp_path)
    spec.check("opamp", {}, out_name="stamp.json", partial="written for tests/test_gates_garble.py")
    assert json.loads((tmp_path / "opamp" / "stamp.json").read_text())["provenance"] == tree_digest()


def test_digest_covers_the_sources_and_only_them(tmp_path):
    from estrim.provenance import sources, tree_digest
    root = tmp_path / "tree"
    for rel in ("estrim/a.py", "estrim/blocks/x/params.json", "estrim/blocks/x/b.cir.j2", "specs/x.toml",
                "build/x/spec.json", "estrim/__pycache__/a.cpython-311.pyc", "tests/test_a.py", "docs/d.md"):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text(f"{rel}\n")
    assert [p.relative_to(root).as_posix() for p in sources(root)] == [
        "estrim/a.py", "estrim/blocks/x/b.cir.j2", "estrim/blocks/x/params.json", "specs/x.toml"]
    d0 = tree_digest(root)
    assert d0 == tree_digest(root)
    for rel in ("build/x/spec.json", "estrim/__pycache__/a.cpython-311.pyc", "tests/test_a.py", "docs/d.md"):
        (root / rel).write_text("changed\n")
    assert tree_digest(root) == d0                      # outputs, caches, tests and docs decide no table
    for rel in ("estrim/a.py", "estrim/blocks/x/params.json", "estrim/blocks/x/b.cir.j2", "specs/x.toml"):
        before = (root / rel).read_bytes()
        (root / rel).write_bytes(before + b" ")
        assert tree_digest(root) != d0, rel             # one byte of any source changes it
        (root / rel).write_bytes(before)
    assert tree_digest(root) == d0
    (root / "estrim" / "a.py").rename(root / "estrim" / "c.py")
    assert tree_digest(root) != d0                      # a file's name counts too


@pytest.fixture
def fake_build(tmp_path, monkeypatch):
    """conftest.signoff_table on a build folder of its own; `estrim spec` is a stand-in that writes a
    table of this tree (and counts its calls)."""
    import estrim
    import estrim.cli
    from estrim.provenance import tree_digest
    calls = []

    def spec_stand_in(argv):
        calls.append(argv)
        block = argv[1]
        name = "spec_postlayout.json" if "--postlayout" in argv else "spec.json"
        (tmp_path / block).mkdir(parents=True, exist_ok=True)
        (tmp_path / block / name).write_text(json.dumps({"rows": [], "partial": None, "provenance": tree_digest(),
                                                         "made_by": "stand-in"}))
        return 0
    monkeypatch.setattr(estrim, "BUILD", tmp_path)
    monkeypatch.setattr(estrim.cli, "main", spec_stand_in)
    (tmp_path / "fuse").mkdir()
    return tmp_path, calls


@pytest.mark.parametrize("stale", [
    {"rows": [], "partial": None, "provenance": "0" * 64},     # made by other sources or parameters
    {"rows": [], "partial": None},                             # made before tables were stamped
    "{garbled",
])
def test_fault_stale_table_is_rebuilt_never_read(fake_build, stale):
    build, calls = fake_build
    (build / "fuse" / "spec.json").write_text(stale if isinstance(stale, str) else json.dumps(stale))
    table = conftest.signoff_table("fuse")
    assert calls == [["spec", "fuse", "--short"]] and table["made_by"] == "stand-in"


def test_current_table_is_read_without_a_rerun(fake_build):
    from estrim.provenance import tree_digest
    build, calls = fake_build
    (build / "fuse" / "spec_postlayout.json").write_text(json.dumps({"rows": [], "partial": None,
                                                                     "provenance": tree_digest(), "made_by": "ci"}))
    assert conftest.signoff_table("fuse", postlayout=True)["made_by"] == "ci" and calls == []
    conftest.signoff_table("fuse")                      # absent: made
    assert calls == [["spec", "fuse", "--short"]]


def test_fault_rebuild_that_stays_stale_fails(fake_build, monkeypatch):
    import estrim.cli
    build, calls = fake_build
    monkeypatch.setattr(estrim.cli, "main", lambda argv: (build / "fuse" / "spec.json").write_text(
        json.dumps({"rows": [], "partial": None, "provenance": "1" * 64})))
    with pytest.raises(AssertionError, match="provenance differs"):
        conftest.signoff_table("fuse")
