"""A layout with two ports on one net is extracted R+C and measured: the op-amp with Rz shorted (the
campaign's planted fault, a Metal1 strap joining n2 and nz) gets its phase margin from its extraction,
and a phase margin that cannot be measured is an error of the check, never "the planted layout fails".
"""
from __future__ import annotations

from pathlib import Path

import pytest
from faults import gds_rz_short

from estrim import BUILD, EstrimError
from estrim.blocks.opamp import layout
from estrim.blocks.opamp.cdl import cdl_text
from estrim.signoff import faults, pex

TOP = "estrim_opamp"


@pytest.fixture(scope="module")
def counts():
    return pex.device_counts(cdl_text())


@pytest.fixture(scope="module")
def rz_short_gds() -> Path:
    # the campaign's planted fault (tests/faults/gds_rz_short.py) on a copy of the generated layout
    clean = layout.build_layout(out=BUILD / "pex_shorted" / "unplanted" / f"{TOP}.gds")["gds"]
    gds = BUILD / "pex_shorted" / "rz_short" / f"{TOP}.gds"
    gds_rz_short.plant(clean, gds)
    return gds


def test_shorted_ports_extract_rc(rz_short_gds, counts):
    """n2 and nz are one net: the net keeps the port Magic names it after (nz), n2 stays a label, and
    the netlist is R+C with every device of the CDL (the shorted rppd included)."""
    info = pex.extract("pex_shorted/rz_short", rz_short_gds, TOP, counts)
    assert info["ports_on_one_net"] == [["nz", "n2"]]
    assert "nz" in info["ports"] and "n2" not in info["ports"]
    assert {"inp", "inn", "out", "vdd", "vss", "ibias", "n1"} <= set(info["ports"])
    text = Path(info["netlist"]).read_text()
    assert pex.check_netlist(text, info["subckt"], counts) == []
    assert info["resistors"] > 100 and info["capacitors"] > 100
    bodies = pex.resistor_bodies((Path(info["netlist"]).parent / f"{TOP}_flat.res.ext").read_text())
    (ends,) = bodies.values()
    assert {pex._net(e) for e in ends} == {"nz"}          # both ends of Rz on the one net
    assert "estrim ports on one net: nz n2" in Path(info["log"]).read_text()


def test_unshorted_layout_keeps_every_port(counts, tmp_path):
    """The step that keeps one port per net leaves a layout without such a net as it was."""
    gds = layout.build_layout(out=tmp_path / f"{TOP}.gds")["gds"]
    info = pex.extract("pex_shorted/clean", gds, TOP, counts)
    assert info["ports_on_one_net"] == []
    assert {"n2", "nz"} <= set(info["ports"])
    assert "estrim ports on one net" not in Path(info["log"]).read_text()


def test_fault_without_the_one_port_step_extresist_fails(rz_short_gds, counts):
    """The script without that step: Magic's extresist stops on the shorted ports (measured: SIGSEGV
    with Magic 8.3.629), and the error names the step."""
    cut = pex.SCRIPT.replace("estrim_one_port_per_net @TOP@_flat.ext\n", "", 1)
    assert cut != pex.SCRIPT
    with pytest.raises(EstrimError, match="failed at step 'extresist'"):
        pex.extract("pex_shorted/no_step", rz_short_gds, TOP, counts, script=cut)


def test_ports_on_one_net_reads_the_ext_records():
    ext = "\n".join(['port "a" 1 0 0 1 1 m3', 'port "b" 2 5 5 6 6 m3', 'port "c" 3 9 9 10 10 m3',
                     'node "a" 1 1 0 0 m3 0', 'equiv "a" "b"', 'equiv "a" "lbl"', 'node "x" 1 1 0 0 m3 0',
                     'equiv "x" "c"'])
    assert pex.ports_on_one_net(ext) == [["a", "b"]]
    assert pex.ports_on_one_net(ext.replace('equiv "x" "c"', 'equiv "a" "c"')) == [["a", "b", "c"]]
    assert pex.ports_on_one_net(ext.replace('equiv "a" "b"\n', "")) == []


# --- the campaign's phase-margin check -------------------------------------------------------------

@pytest.fixture(scope="module")
def pm_row():
    rows = [r for r in faults._opamp_faults() if r[1] == "post-layout (R+C) phase margin"]
    assert len(rows) == 1
    return rows[0]


def test_rz_short_phase_margin_measured_on_its_extraction(pm_row):
    """The planted layout's phase margin is a number measured on its R+C netlist, below the limit; the
    unplanted layout's is a number at or above it."""
    from estrim.blocks import spec
    limit = next(r["limit"] for r in spec.load("opamp")["rows"] if r["key"] == "phase_margin")
    _, _, clean_fn, planted_fn = pm_row
    ok, pm = planted_fn()
    assert isinstance(pm, float) and not ok and pm < limit, pm
    print(f"Rz shorted: post-layout phase margin {pm:.2f} deg (limit {limit})")
    assert (BUILD / "faults" / "opamp" / "rz_short_pex" / "pex" / f"{TOP}_pex.spice").is_file()
    ok, pm = clean_fn()
    assert ok and pm >= limit, pm


def test_fault_extraction_error_is_no_catch(pm_row, monkeypatch):
    """An extraction that fails raises out of the check (the campaign cannot count it as the planted
    layout failing); before, it returned (False, ...), read as caught."""
    def broken(*a, **k):
        raise EstrimError("Magic R+C extraction of x failed at step 'extresist' (planted for this test)")
    monkeypatch.setattr(pex, "extract", broken)
    _, _, clean_fn, planted_fn = pm_row
    for fn in (clean_fn, planted_fn):
        with pytest.raises(EstrimError, match="not measured, the check did not run") as e:
            fn()
        assert "\n" not in str(e.value)


def test_fault_phase_margin_not_measured_is_no_catch(pm_row, monkeypatch):
    """A bench that yields no phase margin (NaN) raises too; it is never compared with the limit."""
    from estrim.blocks.opamp import check
    monkeypatch.setattr(check, "measure", lambda *a, **k: ({"phase_margin": {"tt_27C_3v3": float("nan")}}, {}))
    _, _, _, planted_fn = pm_row
    with pytest.raises(EstrimError, match="not measured"):
        planted_fn()


def test_fault_failed_reextraction_is_named(rz_short_gds, counts):
    """The re-extraction after a port was turned back into a label writes nothing (planted: the script
    extracts into a folder it cannot write): the error names the extract step, not a later one."""
    planted = pex.SCRIPT.replace("        file delete $ext\n", "        file delete $ext\n        extract path /nonexistent\n", 1)
    assert planted != pex.SCRIPT
    with pytest.raises(EstrimError, match=r"failed at step 'extract' \(Magic wrote no estrim_opamp_flat.ext\)"):
        pex.extract("pex_shorted/reextract", rz_short_gds, TOP, counts, script=planted)
