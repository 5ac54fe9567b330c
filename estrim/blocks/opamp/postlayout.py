"""The op-amp after extraction: layout → Magic R+C extraction → the same benches and table."""
from __future__ import annotations

import json
import re
from pathlib import Path

from ... import BUILD
from ...signoff import pex
from .. import spec
from . import check, netlist

# Figures reported side by side, schematic against extracted
COMPARE = ("dc_gain", "ugb", "phase_margin", "noise", "slew_rise", "slew_fall", "offset_3sigma", "current")


def include_text(pex_info: dict) -> str:
    """The extracted subcircuit wrapped as estrim_opamp with the schematic's pin order and internal names."""
    text = Path(pex_info["netlist"]).read_text()
    # Magic marks nodes reached only through capacitors (the rppd body under its field) as FLOATING;
    # they make the DC matrix singular.  A 1 TOhm tie to vss is invisible to every figure and lets the
    # operating point solve directly instead of through gmin stepping.
    floating = sorted(set(re.findall(r"^C\S+ (\S+) \S+ \S+ \$ \*\*FLOATING", text, re.M)))
    ties = [f"Rfloat{i} {n} vss 1e12" for i, n in enumerate(floating)]
    if ties:
        text = text.replace("\n.ends", "\n" + "\n".join(ties) + "\n.ends", 1)
    ports = " ".join(pex_info["ports"])
    wrapper = "\n".join([".subckt estrim_opamp inp inn out vdd vss ibias",
                         f"xpex {ports} {pex_info['subckt']}", ".ends estrim_opamp"])
    return "\n".join([text, wrapper, netlist.mismatch_params()])


def extract(gds=None) -> dict:
    gds = gds or BUILD / "opamp" / "estrim_opamp.gds"
    info = pex.extract("opamp", gds, "estrim_opamp")
    missing = {"inp", "inn", "out", "vdd", "vss", "ibias"} - set(info["ports"])
    if missing:
        from ... import EstrimError
        raise EstrimError(f"extracted netlist lacks pins {sorted(missing)}: label them in the layout")
    (BUILD / "opamp" / "pex.json").write_text(json.dumps(info, indent=1) + "\n")
    return info


def run(corners, mc_runs, gds=None, quiet=False, layout_info=None):
    """layout_info: build_layout's summary (for the area row); the layout is generated if not given."""
    if layout_info is None:
        from .layout import build_layout
        layout_info = build_layout(out=gds)
        gds = layout_info["gds"]
    info = extract(gds)
    print(f"extracted {info['devices']} devices, {info['resistors']} R, {info['capacitors']} C in {info['time_s']} s")
    m, ex = check.measure(corners, mc_runs=mc_runs, tag="postlayout", quiet=quiet, opamp_text=include_text(info))
    ex["pex"] = info
    m["area"] = {"layout": layout_info["area_um2"] * 1e-6}
    ok, rows = spec.check("opamp", m, ex, out_name="spec_postlayout.json",
                          title=f"opamp post-layout specification (Magic R+C): {len(corners)} corners, kit MC {mc_runs}")
    sch_path = BUILD / "opamp" / "spec.json"
    if sch_path.is_file():
        sch = {r["key"]: r for r in json.loads(sch_path.read_text())["rows"]}
        post = {r["key"]: r for r in rows}
        print(f"\n{'figure':44s} {'schematic':>10s} {'post-layout':>12s}   (worst corner each)")
        for k in COMPARE:
            if k in sch and k in post and sch[k].get("value") is not None and post[k].get("value") is not None:
                print(f"{post[k]['figure'][:44]:44s} {sch[k]['value']:10.4g} {post[k]['value']:12.4g} {post[k]['unit']}")
    return ok, rows, ex
