"""The datasheet states every table, plot and run log it is made from, or it is not written: each missing
or unreadable input is one error line naming the file and the command that makes it, and the bandgap's
TC-trimmed plot is drawn only from a run that states each section's code.

The inputs here are a small complete set written for this test into a folder of its own (a stand-in
for build/), so no simulation runs.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from estrim import EstrimError
from estrim.cli import main
from estrim.views import datasheet

TYP = datasheet.TYP
SEC = "tt-hbt_typ-res_typ"
CODE = 2
BG_LOG = f"bandgap/runs/{SEC}_27C_3.3V_tc{CODE}/drift/ngspice.log"
# every input of the datasheet and the command named when it is missing
INPUTS = {
    "opamp/spec.json": "estrim spec opamp",
    "opamp/spec_postlayout.json": "estrim spec opamp --postlayout",
    "bandgap/spec.json": "estrim spec bandgap",
    "fuse/spec.json": "estrim spec fuse",
    "trimdac/spec.json": "estrim spec trimdac",
    "top/spec.json": "estrim spec top",
    "opamp/veriloga/veriloga.json": "estrim views",
    f"opamp/runs/{TYP}/loopgain/loopgain.txt": "estrim spec opamp",
    f"opamp/runs/{TYP}/noise/noise.txt": "estrim spec opamp",
    f"opamp/runs/{TYP}/slew/slew.txt": "estrim spec opamp",
    f"top/runs/{TYP}/nominal/wave0.txt": "estrim spec top",
    BG_LOG: "estrim spec bandgap",
}


def _row(key, value=1.0, **kw):
    return {"key": key, "figure": f"figure {key}", "unit": "V", "brief_limit": "≥ 1", "limit": 1, "sense": "min",
            "reason": "confirmed", "corner": TYP, "value": value, "min": value, "typ": value, "max": value,
            "ok": True, "pass": True} | kw


def _write(root: Path, rel: str, data) -> None:
    path = root / rel
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(data, np.ndarray):
        np.savetxt(path, data)
    elif isinstance(data, str):
        path.write_text(data)
    else:
        path.write_text(json.dumps(data))


def write_inputs(root: Path) -> None:
    """A complete set of the datasheet's inputs, each with the fields the datasheet reads."""
    stats = {"n": 4, "mean": 0.1, "sigma": 0.5, "abs_mean_plus_3sigma": 1.6}
    _write(root, "opamp/spec.json", {
        "rows": [_row("dc_gain"), _row("noise", pending=True)], "n_corners": 3, "mc_runs": 4, "mc_seed": 7,
        "wall_s": 12.0, "offset_mc_mV": {TYP: stats | {"values": [0.1, -0.4, 0.7, 0.2]}}})
    _write(root, "opamp/spec_postlayout.json", {"rows": [_row("dc_gain", 0.9, ok=False, **{"pass": False})],
                                               "n_corners": 3, "mc_runs": 4})
    _write(root, "bandgap/spec.json", {"rows": [_row("drift")], "n_corners": 3,
                                       "detail": {"tap_step_ppm": -15.0, "trim": {SEC: {"slope0_ppm": 20.0, "code": CODE}}}})
    _write(root, "fuse/spec.json", {"rows": [_row("read_errors")], "per_corner": {"tt_fast": {}}})
    _write(root, "trimdac/spec.json", {"rows": [_row("dnl", info=True)], "n_corners": 3})
    _write(root, "top/spec.json", {
        "rows": [_row("offset_trimmed")], "n_corners": 3, "mc_runs": 4, "tc_codes": {"tt": 3},
        "offset_before_mV": {TYP: stats}, "offset_after_mV": {TYP: stats},
        "histogram_mV": {TYP: {"before": [1.0, -2.0, 0.5, 3.0], "after": [0.1, -0.2, 0.05, 0.3]}},
        "current": {TYP: {"steady_uA": 180.0, "tdone_us": 3.2}}})
    _write(root, "opamp/veriloga/veriloga.json", {"rows": [
        {"figure": "dc_gain", "transistor": 80.0, "model": 80.2, "tolerance": 1.0, "kind": "abs", "ok": True}]})
    f = np.logspace(0, 9, 50)
    _write(root, f"opamp/runs/{TYP}/loopgain/loopgain.txt", np.column_stack([f, 80 - 20 * np.log10(f + 1), f, -90 - f / 1e7]))
    _write(root, f"opamp/runs/{TYP}/noise/noise.txt", np.column_stack([f, 1e-8 / np.sqrt(f)]))
    t = np.linspace(0, 5e-6, 50)
    _write(root, f"opamp/runs/{TYP}/slew/slew.txt", np.column_stack([t, np.minimum(t * 1e6, 1.0)]))
    _write(root, f"top/runs/{TYP}/nominal/wave0.txt", np.column_stack([t] + [t * 0 + k for k in range(21)]))
    vref = [f"@@ vref {1.2 + 1e-5 * k:.6f}" for k in range(68 + 99)]
    _write(root, BG_LOG, "\n".join(["* ngspice log written for this test"] + vref) + "\n")


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    build = tmp_path / "build"
    write_inputs(build)
    monkeypatch.setattr(datasheet, "BUILD", build)
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "docs")
    return build


def test_complete_inputs_make_the_datasheet(inputs, tmp_path):
    out = datasheet.generate()
    text = out.read_text()
    assert out == tmp_path / "docs" / "datasheet.md"
    for png in ("opamp_loopgain", "opamp_noise", "opamp_slew", "opamp_offset_hist", "bandgap_vref_temp",
                "top_offset_hist", "top_read_timing"):
        assert f"({png}.png)" in text and (tmp_path / "docs" / f"{png}.png").is_file(), png
    assert "Post-layout: Magic R+C extraction, 3 corners" in text
    assert "### Behavioural model (Verilog-A, OpenVAF)" in text
    assert "1 sections at 3.3 V, each at the TC code its run states" in text
    for blk in ("bandgap", "fuse", "trimdac", "top"):
        assert f"\n## {blk}\n" in text


def test_every_input_is_listed_here():
    """The table of inputs above covers every table the datasheet reads."""
    listed = {str(p.relative_to(datasheet.BUILD)) for p, _ in datasheet.inputs().values()}
    assert listed <= set(INPUTS), listed - set(INPUTS)


@pytest.mark.parametrize("rel", list(INPUTS))
def test_fault_missing_input_is_one_error_naming_file_and_command(inputs, rel):
    (inputs / rel).unlink()
    with pytest.raises(EstrimError) as e:
        datasheet.generate()
    msg = str(e.value)
    assert str(inputs / rel) in msg and f"'{INPUTS[rel]}'" in msg and "\n" not in msg, msg
    assert not datasheet.DOCS.exists()          # every input read before anything is written


@pytest.mark.parametrize("rel", ["opamp/spec.json", "top/spec.json", "opamp/veriloga/veriloga.json",
                                 f"opamp/runs/{TYP}/noise/noise.txt", f"top/runs/{TYP}/nominal/wave0.txt", BG_LOG])
def test_fault_garbled_input_is_one_error(inputs, rel):
    (inputs / rel).write_text("garbled, written for this test {\n")
    with pytest.raises(EstrimError) as e:
        datasheet.generate()
    assert str(inputs / rel) in str(e.value) and "\n" not in str(e.value), str(e.value)


@pytest.mark.parametrize("edit, expect", [
    (lambda t: t["detail"].pop("trim"), "states no TC code (detail.trim)"),
    (lambda t: t["detail"]["trim"][SEC].pop("code"), f"states no TC code for section {SEC}"),
    (lambda t: t["detail"]["trim"][SEC].update(code=None), f"states no TC code for section {SEC}"),
])
def test_fault_tc_trimmed_plot_needs_the_runs_codes(inputs, edit, expect):
    """Before, a section without a stated code was drawn at code 0 and titled TC trimmed."""
    path = inputs / "bandgap" / "spec.json"
    t = json.loads(path.read_text())
    edit(t)
    path.write_text(json.dumps(t))
    with pytest.raises(EstrimError, match="estrim spec bandgap") as e:
        datasheet.generate()
    assert expect in str(e.value), str(e.value)


def test_fault_short_bandgap_log_is_one_error(inputs):
    log = inputs / BG_LOG
    log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")     # one VREF point short
    with pytest.raises(EstrimError, match=r"holds 166 VREF points, 167 expected"):
        datasheet.generate()


@pytest.mark.parametrize("rel, field", [("top/spec.json", "histogram_mV"), ("opamp/spec.json", "offset_mc_mV"),
                                        ("opamp/spec_postlayout.json", "mc_runs")])
def test_fault_table_without_a_field_it_states_is_one_error(inputs, rel, field):
    path = inputs / rel
    t = json.loads(path.read_text())
    del t[field]
    path.write_text(json.dumps(t))
    with pytest.raises(EstrimError, match=f"lacks {field}"):
        datasheet.generate()


def test_cli_missing_input_is_one_line(inputs, monkeypatch, capsys):
    (inputs / "fuse" / "spec.json").unlink()
    assert main(["datasheet"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.startswith("estrim: error: datasheet input missing: ") and "\n" not in err and "'estrim spec fuse'" in err
