import copy
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from estrim import ROOT, EstrimError, pdk


def test_corner_names_round_trip():
    for c in pdk.full_grid():
        assert pdk.parse_corner(c.name) == c
    assert len(pdk.full_grid()) == 45


# ---------------------------------------------------------------------------------------------
# The corner pairings: specs/corners.toml (the one table) against what estrim/pdk.py applies.
# Each comparison returns a list of differences (empty when they agree) and is shown to catch a
# planted fault below.

CORNERS_TOML = ROOT / "specs" / "corners.toml"
LIB_KINDS = ("mos", "hbt", "res", "cap")


def corner_table() -> dict:
    assert CORNERS_TOML.is_file(), f"no table of corner pairings: expected {CORNERS_TOML}"
    return tomllib.loads(CORNERS_TOML.read_text(encoding="utf-8"))


def lib_sections(text: str) -> dict[str, str]:
    """{library file name: section} of the .lib lines in a deck (or in Corner.lib_lines)."""
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == ".lib":
            lib = Path(parts[1]).name
            assert lib not in out, f"{lib} included twice: {text}"
            out[lib] = parts[2]
    return out


def expected_sections(table: dict, mos: str, mismatch: bool) -> dict[str, str]:
    sfx = table["mismatch_suffix"] if mismatch else ""
    row = table["pairing"][mos]
    return {table["libraries"][k]: row[k] + sfx for k in LIB_KINDS}


def pairing_differences(table: dict, corners, lib_lines=lambda c, mm: c.lib_lines(mismatch=mm)) -> list[str]:
    """Every MOS corner of the kit list is in the table and back, and every corner's four .lib lines
    (mismatch off and on) name the table's sections."""
    out = []
    listed, applied = set(table.get("pairing", {})), set(pdk.MOS_CORNERS)
    if listed != applied:
        out.append(f"MOS corners: table {sorted(listed)}, estrim/pdk.py {sorted(applied)}")
    for c in corners:
        if c.mos not in listed:
            continue
        for mm in (False, True):
            got, want = lib_sections(lib_lines(c, mm)), expected_sections(table, c.mos, mm)
            if got != want:
                out.append(f"{c.name} mismatch={'on' if mm else 'off'}: applies {got}, the table pairs {want}")
    return out


def short_differences(table: dict, short) -> list[str]:
    if list(table.get("short", [])) != list(short):
        return [f"short corners: table {table.get('short')}, estrim/pdk.py {list(short)}"]
    return []


def kit_section_differences(table: dict, models: Path) -> list[str]:
    """Every section the table names (and its mismatch form) is a .LIB section of the kit's library."""
    out = []
    for kind in LIB_KINDS:
        lib = models / table["libraries"][kind]
        text = lib.read_text(errors="replace") if lib.is_file() else ""
        have = set(re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.M | re.I))
        for mos, row in table["pairing"].items():
            for sec in (row[kind], row[kind] + table["mismatch_suffix"]):
                if sec not in have:
                    out.append(f"{mos}: section {sec} is not in the kit's {lib}")
    return out


def default_extract_style(tech: str) -> str:
    """The style Magic runs when no 'extract style' is given: the first 'style' of the extract
    section with its first variant ('style ngspice variants (),(lvs),...' -> 'ngspice()')."""
    body = re.search(r"^extract\s*$(.*?)^end\s*$", tech, re.M | re.S)
    assert body, "the kit's extract tech has no extract section"
    m = re.search(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?", body.group(1), re.M)
    assert m, "the kit's extract section names no style"
    return m.group(1) + (m.group(2).split(",")[0] if m.group(2) else "")


def variant_label(tech: str, variant: str) -> str:
    """The comment under the tech's 'variants <variant>' line that opens its own block."""
    lines = tech.splitlines()
    for i, line in enumerate(lines):
        if line.strip() == f"variants {variant}":
            return next((x.strip() for x in lines[i + 1:] if x.strip()), "")
    return ""


def extraction_differences(table: dict, scripts, tech: str) -> list[str]:
    """The extraction corner the table states is the one the Magic runs use: pex.py's scripts choose
    no style, so Magic runs the tech's default style; its variant is the kit's nominal one (typical
    interconnect R and C)."""
    ex = table.get("extraction", {})
    out = []
    for s in scripts:
        chosen = re.findall(r"^\s*extract\s+style\b.*$", s, re.M)
        if chosen:
            out.append(f"the extraction script chooses a style ({chosen[0].strip()}): the table assumes the kit's default")
    style = default_extract_style(tech)
    if ex.get("style") != style:
        out.append(f"extraction style: table {ex.get('style')!r}, Magic's default with the kit's tech {style!r}")
    variant = style[style.index("("):] if "(" in style else ""
    nominal = "nominal" in variant_label(tech, variant).lower()
    if (ex.get("interconnect") == "typ") != nominal:
        out.append(f"interconnect: table {ex.get('interconnect')!r}, the kit labels variant {variant!r} "
                   f"{variant_label(tech, variant)!r}")
    if ex.get("devices") != "paired":
        out.append(f"devices: table {ex.get('devices')!r}, the post-layout benches take the paired sections")
    return out


def postlayout_differences(table: dict, deck) -> list[str]:
    """The post-layout benches (an extracted netlist in place of the schematic) include the MOS
    corner's paired sections: deck(bench, corner, mismatch) -> deck text."""
    from estrim.blocks.opamp import bench
    out = []
    for mos in table["pairing"]:
        c = pdk.Corner(mos, 27.0, 3.3)
        for b, mm in [(b, False) for b in bench.BENCHES] + [("offset_mc", True)]:
            got, want = lib_sections(deck(b, c, mm)), expected_sections(table, mos, mm)
            if got != want:
                out.append(f"post-layout {b} at {c.name}: includes {got}, the table pairs {want}")
    return out


def _postlayout_deck(b, c, mm):
    from estrim.blocks.opamp import bench
    stand_in = "* extracted netlist stand-in: the kit's devices, no .lib lines of its own"
    if b == "offset_mc":
        return bench.deck(b, c, opamp_text=stand_in, kit_mc=True, mismatch=mm, seed=1, n_runs=2, samples=[])
    return bench.deck(b, c, opamp_text=stand_in, mismatch=mm)


def _tech() -> str:
    return (pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text(errors="replace")


def test_corner_maps_all_four_libraries_as_the_table_pairs():
    t = corner_table()
    assert not pairing_differences(t, pdk.full_grid()), "\n".join(pairing_differences(t, pdk.full_grid()))
    assert not short_differences(t, pdk.SHORT_CORNERS), short_differences(t, pdk.SHORT_CORNERS)
    assert not kit_section_differences(t, pdk.models_dir()), kit_section_differences(t, pdk.models_dir())
    for c in t["short"]:
        pdk.parse_corner(c)                     # every short corner is a corner of the grid


def test_extraction_corner_is_the_one_stated():
    from estrim.signoff import pex
    t = corner_table()
    diffs = extraction_differences(t, (pex.SCRIPT,), _tech())
    assert not diffs, "\n".join(diffs)
    assert t["extraction"]["tech"] == "libs.tech/magic/ihp-sg13g2-extract.tech"
    assert (pdk.kit_dir() / t["extraction"]["tech"]).is_file()


def test_postlayout_benches_take_the_paired_sections():
    t = corner_table()
    assert not postlayout_differences(t, _postlayout_deck), "\n".join(postlayout_differences(t, _postlayout_deck))


# Planted faults: a perturbed copy of the table, or of what pdk applies, is reported.

def test_fault_pairing_swapped_in_the_table():
    t = copy.deepcopy(corner_table())
    t["pairing"]["ss"], t["pairing"]["ff"] = dict(t["pairing"]["ff"], mos="mos_ss"), dict(t["pairing"]["ss"], mos="mos_ff")
    diffs = pairing_differences(t, pdk.full_grid())
    assert any(d.startswith("ss_") for d in diffs) and any(d.startswith("ff_") for d in diffs)
    t = copy.deepcopy(corner_table())
    t["pairing"]["sf"]["cap"] = "cap_wcs"
    assert any(d.startswith("sf_") and "cap_wcs" in d for d in pairing_differences(t, pdk.full_grid()))


def test_fault_pairing_changed_in_pdk(monkeypatch):
    t = corner_table()
    monkeypatch.setitem(pdk.PAIRING, "ss", "typ")
    diffs = pairing_differences(t, pdk.full_grid())
    assert diffs and all(d.startswith("ss_") for d in diffs)
    assert postlayout_differences(t, _postlayout_deck)


def test_fault_mos_corner_missing_or_mismatch_suffix_wrong():
    t = copy.deepcopy(corner_table())
    del t["pairing"]["fs"]
    assert any("MOS corners" in d for d in pairing_differences(t, pdk.full_grid()))
    t = copy.deepcopy(corner_table())
    t["mismatch_suffix"] = "_stat"
    diffs = pairing_differences(t, pdk.full_grid())
    assert diffs and all("mismatch=on" in d for d in diffs)
    t["pairing"]["tt"]["res"] = "res_nominal"
    assert any("res_nominal" in d for d in kit_section_differences(t, pdk.models_dir()))


def test_fault_short_corners(monkeypatch):
    t = copy.deepcopy(corner_table())
    t["short"] = [t["short"][0], "ss_125C_3v6", t["short"][2]]
    assert short_differences(t, pdk.SHORT_CORNERS)
    monkeypatch.setattr(pdk, "SHORT_CORNERS", tuple(reversed(pdk.SHORT_CORNERS)))
    assert short_differences(corner_table(), pdk.SHORT_CORNERS)


def test_fault_extraction_corner():
    from estrim.signoff import pex
    t = corner_table()
    tech = _tech()
    hot = pex.SCRIPT.replace("extract all\n", "extract style ngspice(hrhc)\nextract all\n")
    assert any("chooses a style" in d for d in extraction_differences(t, (hot,), tech))
    for field, wrong in (("style", "ngspice(hrhc)"), ("interconnect", "wcs"), ("devices", "typ")):
        t2 = copy.deepcopy(t)
        t2["extraction"][field] = wrong
        assert any(field in d for d in extraction_differences(t2, (pex.SCRIPT,), tech)), field


@pytest.mark.parametrize("bad", ["xx_27C_3v3", "tt_30C_3v3", "tt_27C_5v0", "tt27"])
def test_unknown_corner_is_an_error(bad):
    with pytest.raises(EstrimError):
        pdk.parse_corner(bad)


def test_pdk_forced_whatever_the_shell_says(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert pdk.sim_env()["PDK"] == "ihp-sg13g2"


def _cli(args, env=None):
    return subprocess.run([sys.executable, "-m", "estrim.cli", *args], capture_output=True, text=True, env=env)


def test_cli_bad_input_gives_one_line():
    import os
    for args, env in ((["spec", "opamp", "--corners", "zz_27C_3v3"], None),
                      (["spec", "opamp", "--short"], dict(os.environ, PDK_ROOT="/nonexistent")),
                      (["spec", "opamp", "--short"], dict(os.environ, PATH="/nonexistent")),
                      (["spec", "opamp", "--short", "--mc", "-3"], None)):
        r = _cli(args, env)
        assert r.returncode == 2, r.stderr
        lines = r.stderr.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("estrim: error:"), r.stderr
