"""The op-amp after extraction: layout → Magic R+C extraction → the same benches and table."""
from __future__ import annotations

import json
from pathlib import Path

from ... import BUILD, EstrimError
from ...signoff import pex
from .. import spec
from . import check, netlist

# Figures reported side by side, schematic against extracted
COMPARE = ("dc_gain", "ugb", "phase_margin", "noise", "slew_rise", "slew_fall", "offset_3sigma", "current")


def include_text(pex_info: dict) -> str:
    """The extracted subcircuit wrapped as estrim_opamp with the schematic's pin order and internal names:
    the netlist as extracted (estrim.signoff.pex checked it), nothing added to it."""
    text = Path(pex_info["netlist"]).read_text()
    ports = " ".join(pex_info["ports"])
    wrapper = "\n".join([".subckt estrim_opamp inp inn out vdd vss ibias",
                         f"xpex {ports} {pex_info['subckt']}", ".ends estrim_opamp"])
    return "\n".join([text, wrapper, netlist.mismatch_params()])


def extract(gds=None) -> dict:
    """The op-amp's layout extracted into build/opamp/pex/, its devices held against the op-amp's CDL."""
    from .cdl import cdl_text
    gds = gds or BUILD / "opamp" / "estrim_opamp.gds"
    info = pex.extract("opamp", gds, "estrim_opamp", expected=pex.device_counts(cdl_text()))
    missing = {"inp", "inn", "out", "vdd", "vss", "ibias"} - set(info["ports"])
    joined = [on for on in info["ports_on_one_net"] if missing & set(on)]
    if joined:
        raise EstrimError(f"extracted netlist of {gds}: pins {', '.join(' and '.join(on) for on in joined)} are one "
                          f"net in the layout (a short), so no bench can drive them apart")
    if missing:
        raise EstrimError(f"extracted netlist lacks pins {sorted(missing)}: label them in the layout")
    return info


def run(corners, mc_runs, gds=None, quiet=False, layout_info=None):
    """layout_info: build_layout's summary (for the area row); the layout is generated if not given."""
    if layout_info is None:
        from .layout import build_layout
        layout_info = build_layout(out=gds)
        gds = layout_info["gds"]
    info = extract(gds)
    print(f"extracted (R+C) {info['devices']} devices, {info['resistors']} R, {info['capacitors']} C "
          f"in {info['time_s']} s wall")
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
