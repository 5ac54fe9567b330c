"""The LVS verdict on the real op-amp (the smallest block): the clean pair matches; the planted faults
of tests/faults/ (pin labels swapped in the layout, ports swapped in the CDL header, one device's W
or L just past KLayout's tolerance) fail, the sizes just inside it match; and every garbled input or
kit run fails, with one EstrimError line or a failed verdict naming why.

The kit runs about 3 s an LVS.  The garbled runs replay a real clean run's outputs through a stand-in
$PYTHON_EXE written for this test (the files it writes are changed as each case says), so they cost
no kit run.
"""
import json
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from estrim import BUILD, EstrimError
from estrim.blocks.opamp.cdl import write_cdl
from estrim.blocks.opamp.layout import PINS, build_layout
from estrim.layout.kit import LAYERS, PIN_TEXT_DT
from estrim.signoff.lvs import LOG_MATCH, LOG_NO_MATCH, run_lvs
from faults import cdl_header_swap, cdl_length, cdl_width, gds_label_swap

TAG = "lvs_verdict"
REAL_PYTHON = os.environ.get("PYTHON_EXE", "")    # the kit's Python, before any test stands in for it


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_verdict")
    gds = Path(build_layout(out=d / "estrim_opamp.gds")["gds"])
    cdl = write_cdl(out=d / "estrim_opamp.cdl")
    return d, gds, cdl


@pytest.fixture(scope="module")
def clean(pair):
    _, gds, cdl = pair
    return run_lvs(f"{TAG}/clean", gds, cdl)


def test_clean_pair_matches(clean):
    r = clean
    assert r["match"] and r["reasons"] == [], r["reasons"]
    assert r["exit_code"] == 0 and r["log_verdict"] == "match" and r["log_lines"] == []
    assert r["port_order"] == {"checked": ["estrim_opamp"], "problems": []}
    assert r["layout"] == r["schematic"] and r["layout"]["devices"] > 0
    assert json.loads((BUILD / TAG / "clean" / "lvs.json").read_text())["match"]


# --- planted faults: each a transformation of tests/faults/ applied to a copy --------------------

@pytest.mark.parametrize("a, b", [("inp", "inn"), ("vdd", "vss")])
def test_pin_labels_swapped_fail(pair, a, b):
    d, gds, cdl = pair
    bad = d / f"labels_{a}_{b}" / gds.name
    gds_label_swap.plant(gds, bad, a, b)
    r = run_lvs(f"{TAG}/labels_{a}_{b}", bad, cdl)
    assert not r["match"]
    # Devices and nets pair as before: only the port names are wrong, which the kit logs and the
    # cross-reference's own log holds.
    assert r["layout"] == r["schematic"]
    assert f"Port mismatch '{a}' vs. '{b.upper()}'" in r["pins"], r["pins"]
    assert f"Port mismatch '{b}' vs. '{a.upper()}'" in r["pins"], r["pins"]
    assert f"the kit says: {LOG_NO_MATCH}" in r["reasons"]
    assert f"cross-reference log error: Port mismatch '{a}' vs. '{b.upper()}'" in r["reasons"]


def test_header_ports_swapped_fail(pair):
    """The deck alone passes a swapped header (it pairs ports by net); the port-order check fails it."""
    d, gds, cdl = pair
    bad = d / "header" / cdl.name
    cdl_header_swap.plant(cdl, bad, "estrim_opamp", "inp", "inn")
    r = run_lvs(f"{TAG}/header", gds, bad)
    assert not r["match"]
    assert r["log_verdict"] == "match" and r["exit_code"] == 0
    want = " ".join(PINS)
    found = " ".join(["inn", "inp"] + list(PINS[2:]))
    assert r["reasons"] == [f"port order: subcircuit estrim_opamp pins (order differs): declared {want}, "
                            f"found {found}"], r["reasons"]


_PAIR = re.compile(r"device \$\d+ \[sg13_hv_nmos W=([\d.]+) L=([\d.]+)\] <> M1 \[sg13_hv_nmos W=([\d.]+) L=([\d.]+)\]")


@pytest.mark.parametrize("mod, key", [(cdl_width, "W"), (cdl_length, "L")])
def test_size_just_past_tolerance_fails(pair, mod, key):
    d, gds, cdl = pair
    bad = d / f"size_{key}" / cdl.name
    what = mod.plant(cdl, bad)
    assert what.startswith(f"Mm1 {key} ")
    r = run_lvs(f"{TAG}/size_{key}", gds, bad)
    assert not r["match"]
    # The device pair is named with both sizes: the planted one off by the factor, the other equal.
    hits = [m for m in map(_PAIR.search, r["devices"]) if m]
    assert len(hits) == 1, r["devices"]
    lw, ll, sw, sl = map(float, hits[0].groups())
    planted, other = ((sw / lw, sl / ll) if key == "W" else (sl / ll, sw / lw))
    assert planted == pytest.approx(cdl_width.FACTOR, rel=1e-8) and other == pytest.approx(1, rel=1e-9)
    assert f"the kit says: {LOG_NO_MATCH}" in r["reasons"]


@pytest.mark.parametrize("key", ["W", "L"])
def test_size_just_inside_tolerance_matches(pair, key):
    """0.5e-6 relative is inside KLayout's default 1e-6: the same check passes."""
    d, gds, cdl = pair
    text, _ = cdl_width.scale_first_mos(cdl.read_text(), key, 1 + 0.5e-6)
    ok = d / f"inside_{key}" / cdl.name
    ok.parent.mkdir(parents=True, exist_ok=True)
    ok.write_text(text)
    r = run_lvs(f"{TAG}/inside_{key}", gds, ok)
    assert r["match"], r["reasons"]


# --- missing and empty inputs ---------------------------------------------------------------------

def test_no_gds_or_no_cdl_is_one_line(pair, tmp_path):
    _, gds, cdl = pair
    for g, c, what in ((tmp_path / "none.gds", cdl, "layout"), (gds, tmp_path / "none.cdl", "netlist")):
        with pytest.raises(EstrimError) as e:
            run_lvs(f"{TAG}/missing", g, c)
        msg = str(e.value)
        assert "\n" not in msg and msg.startswith(f"no {what} for LVS: ") and "none." in msg, msg


def test_empty_schematic_fails(pair):
    d, gds, _ = pair
    empty = d / "empty_sch" / "estrim_opamp.cdl"
    empty.parent.mkdir(parents=True, exist_ok=True)
    empty.write_text(f".SUBCKT estrim_opamp {' '.join(PINS)}\n.ENDS\n")
    r = run_lvs(f"{TAG}/empty_sch", gds, empty)
    assert not r["match"] and r["empty_netlist"]
    assert "the schematic netlist is empty (no devices)" in r["reasons"], r["reasons"]


def test_empty_layout_fails(pair):
    """A top cell holding only the pin labels on metal: no device on the layout side."""
    d, _, cdl = pair
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("estrim_opamp")
    m3, txt = ly.layer(*LAYERS["Metal3"]), ly.layer(LAYERS["Metal3"][0], PIN_TEXT_DT)
    for i, n in enumerate(PINS):
        top.shapes(m3).insert(kdb.Box(i * 5000, 0, i * 5000 + 1000, 1000))
        top.shapes(txt).insert(kdb.Text(n, kdb.Trans(i * 5000 + 500, 500)))
    gds = d / "empty_lay" / "estrim_opamp.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    r = run_lvs(f"{TAG}/empty_lay", gds, cdl)
    assert not r["match"] and r["empty_netlist"]
    assert "the layout netlist is empty (no devices)" in r["reasons"], r["reasons"]


# --- garbled kit runs: a stand-in $PYTHON_EXE replays a clean run's files, changed --------------

def _stand_in(folder: Path, src: Path, change: str, code: int = 0) -> Path:
    """A PYTHON_EXE written for this test: the import probe (-c) goes to the real Python; a kit run
    copies the clean run's .lvsdb and layout log into its run folder, applies `change`, exits `code`."""
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / "python3"
    exe.write_text("#!/bin/sh\n"
                   f'if [ "$1" = "-c" ]; then exec "{REAL_PYTHON}" "$@"; fi\n'
                   f'cp "{src}/estrim_opamp.lvsdb" "{src}/estrim_opamp.log" .\n'
                   f"{change}\nexit {code}\n")
    exe.chmod(0o755)
    return exe


@pytest.fixture(scope="module")
def replay(clean, tmp_path_factory):
    """The clean run's files, kept apart from build/ (a later run of the same tag clears it)."""
    src = tmp_path_factory.mktemp("lvs_replay")
    run_dir = Path(clean["lvsdb"]).parent
    for f in ("estrim_opamp.lvsdb", "estrim_opamp.log"):
        shutil.copy(run_dir / f, src / f)
    return src


def _replayed(monkeypatch, tmp_path, replay, pair, case, change, code=0):
    _, gds, cdl = pair
    monkeypatch.setenv("PYTHON_EXE", str(_stand_in(tmp_path / "bin", replay, change, code)))
    return run_lvs(f"{TAG}/replay_{case}", gds, cdl)


def test_replay_of_the_clean_run_matches(monkeypatch, tmp_path, replay, pair):
    """The stand-in itself changes nothing: the replayed clean run matches (the cases below differ
    from it only by their change)."""
    r = _replayed(monkeypatch, tmp_path, replay, pair, "plain", ":")
    assert r["match"], r["reasons"]


def test_kit_exit_nonzero_fails(monkeypatch, tmp_path, replay, pair):
    r = _replayed(monkeypatch, tmp_path, replay, pair, "exit3", ":", code=3)
    assert not r["match"] and r["exit_code"] == 3
    assert r["reasons"][0].startswith("the kit's run_lvs.py exited 3 (see "), r["reasons"]


def test_log_without_either_signature_is_undecided(monkeypatch, tmp_path, replay, pair):
    r = _replayed(monkeypatch, tmp_path, replay, pair, "undecided", "sed -i '/Congratulations/d' estrim_opamp.log")
    assert not r["match"] and r["log_verdict"] == "undecided"
    assert r["reasons"] == [f"undecided: the layout log estrim_opamp.log says neither '{LOG_MATCH}' nor "
                            f"'{LOG_NO_MATCH}'"], r["reasons"]


def test_log_with_both_signatures_is_undecided(monkeypatch, tmp_path, replay, pair):
    r = _replayed(monkeypatch, tmp_path, replay, pair, "both", f'echo "{LOG_NO_MATCH}" >> estrim_opamp.log')
    assert not r["match"] and r["log_verdict"] == "both"
    assert any(x.startswith("undecided: the layout log estrim_opamp.log says both") for x in r["reasons"]), r["reasons"]


def test_log_missing_fails(monkeypatch, tmp_path, replay, pair):
    r = _replayed(monkeypatch, tmp_path, replay, pair, "nolog", "rm estrim_opamp.log")
    assert not r["match"] and r["log_verdict"] == "missing"
    assert r["reasons"][0].startswith("no layout log ") and "the kit's verdict is unknown" in r["reasons"][0]


@pytest.mark.parametrize("line", ["ERROR : planted by this test", "Port mismatch 'inn' vs. 'INP'"])
def test_log_error_or_mismatch_line_fails_beside_a_match(monkeypatch, tmp_path, replay, pair, line):
    """The log says Congratulations and also an error or a mismatch: the line alone fails the run."""
    r = _replayed(monkeypatch, tmp_path, replay, pair, "errline", f'echo "{line}" >> estrim_opamp.log')
    assert not r["match"] and r["log_verdict"] == "match"
    assert r["reasons"] == [f"layout log: {line}"], r["reasons"]


def test_xref_port_mismatch_fails_beside_a_match(monkeypatch, tmp_path, replay, pair):
    """The .lvsdb's cross-reference log holds a port mismatch while the layout log says Congratulations."""
    text = (replay / "estrim_opamp.lvsdb").read_text()
    head = " X(estrim_opamp ESTRIM_OPAMP 1\n"
    assert text.count(head) == 1, "the clean run's cross-reference has changed form"
    bad = tmp_path / "xref.lvsdb"
    bad.write_text(text.replace(head, head + "  L(\n   M(E B('Port mismatch \\'inn\\' vs. \\'INP\\''))\n  )\n"))
    r = _replayed(monkeypatch, tmp_path, replay, pair, "xreflog", f'cp "{bad}" estrim_opamp.lvsdb')
    assert not r["match"] and r["log_verdict"] == "match"
    assert r["reasons"] == ["cross-reference log error: Port mismatch 'inn' vs. 'INP'"], r["reasons"]
    assert "Port mismatch 'inn' vs. 'INP'" in r["pins"]


def test_garbled_lvsdb_is_one_line(monkeypatch, tmp_path, replay, pair):
    with pytest.raises(EstrimError) as e:
        _replayed(monkeypatch, tmp_path, replay, pair, "garbled", "echo 'not an lvsdb (' > estrim_opamp.lvsdb")
    msg = str(e.value)
    assert "\n" not in msg and "is not a readable LVS database" in msg and "estrim_opamp.lvsdb" in msg, msg
    assert not (BUILD / TAG / "replay_garbled" / "lvs.json").exists()


def test_no_lvsdb_is_one_line(monkeypatch, tmp_path, replay, pair):
    with pytest.raises(EstrimError) as e:
        _replayed(monkeypatch, tmp_path, replay, pair, "nodb", "rm estrim_opamp.lvsdb", code=1)
    msg = str(e.value)
    assert "\n" not in msg and "wrote no .lvsdb (exit 1)" in msg, msg


def test_stale_result_never_stands(monkeypatch, tmp_path, replay, pair):
    """A run that stops on an error leaves no lvs.json: an earlier match is not read as this run's."""
    _replayed(monkeypatch, tmp_path, replay, pair, "stale", ":")
    assert json.loads((BUILD / TAG / "replay_stale" / "lvs.json").read_text())["match"]
    with pytest.raises(EstrimError):
        _replayed(monkeypatch, tmp_path, replay, pair, "stale", "rm estrim_opamp.lvsdb")
    assert not (BUILD / TAG / "replay_stale" / "lvs.json").exists()
