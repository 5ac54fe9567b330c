"""The subsystem's netlist: estrim_top from the four blocks' own subcircuits (nothing is copied;
each block renders its own from its params.json)."""
from __future__ import annotations

import re
from pathlib import Path

from ... import EstrimError
from ...signoff.cdl import declared_pins
from ...spice.netlist import mos_wrappers, render
from ..bandgap import netlist as bg_netlist
from ..fuse import netlist as fuse_netlist
from ..opamp import netlist as op_netlist
from ..trimdac import netlist as dac_netlist

HERE = Path(__file__).resolve().parent
PINS = declared_pins("top")        # specs/top.toml, the one declaration of the order
TRIM_BITS = 6        # fuse0..fuse5 steer the DAC; fuse6, fuse7 the bandgap's TC code (tc0, tc1)
TC_BITS = (6, 7)
OWN_CELLS = {"estrim_bandgap", "estrim_fuse8", "estrim_trimdac", "estrim_opamp_trim"}


def _fuse_for_bench() -> str:
    """The fuse path with each link a bench resistor of value {rl<i>}: the programmed state of a link
    (intact at its band's top, blown at its band's bottom) is a stated band, not a kit model."""
    text = fuse_netlist.subckt(links=[1.0] * 8, tag="_tb")
    n = 0

    def sub(m):
        nonlocal n
        n += 1
        return f"{m.group(1)}{{rl{n - 1}}}"
    text = re.sub(r"^(rlink\s+\S+\s+\S+\s+)\S+\s*$", sub, text, flags=re.M)
    if n != 8:
        raise EstrimError(f"fuse bench netlist: expected 8 link resistors, found {n} (fuse template changed?)")
    return text


def opamp_extracted(pex_info: dict) -> str:
    """The op-amp's extracted netlist (Magic R+C) as estrim_opamp_trim, the trim pins n1/n2 included."""
    from ..opamp import postlayout
    missing = {"n1", "n2"} - set(pex_info["ports"])
    if missing:
        raise EstrimError(f"extracted op-amp lacks the trim pins {sorted(missing)}: label them in its layout")
    return "\n".join([postlayout.include_text(pex_info),
                      ".subckt estrim_opamp_trim inp inn out vdd vss ibias n1 n2",
                      f"xpex {' '.join(pex_info['ports'])} {pex_info['subckt']}", ".ends estrim_opamp_trim"])


def text(bench_links: bool = False, op: dict | None = None, opamp_pex: dict | None = None) -> str:
    """Every subcircuit the top needs, with every mismatch parameter at zero (benches alter them).

    bench_links: the fuse links as parameters rl0..rl7 (benches) instead of the kit's rsil.
    opamp_pex: the op-amp's extraction summary (estrim.blocks.opamp.postlayout.extract): the op-amp is
    then its extracted netlist."""
    op = op or op_netlist.params()
    fuse = _fuse_for_bench() if bench_links else fuse_netlist.subckt()
    opamp = opamp_extracted(opamp_pex) if opamp_pex else \
        "\n".join([op_netlist.subckt(op, trim_pins=True), op_netlist.mismatch_params(op)])
    parts = [mos_wrappers(), opamp,
             dac_netlist.subckt(), dac_netlist.mismatch_params(),
             bg_netlist.subckt(), bg_netlist.mismatch_params(),
             fuse,
             render(HERE / "top.spice.j2", pins=PINS, fuse_cell="estrim_fuse8_tb" if bench_links else "estrim_fuse8")]
    out = "\n".join(parts)
    params = re.findall(r"^\.param\s+(\w+)=", out, flags=re.M)
    dup = {p for p in params if params.count(p) > 1}
    if dup:
        raise EstrimError(f"top netlist: mismatch parameters defined twice across blocks: {', '.join(sorted(dup))}")
    return out


def ideal_elements(netlist_text: str) -> list[str]:
    """Lines of estrim_top that are not instances of the blocks' own cells."""
    body = netlist_text.split(".subckt estrim_top")[1].split(".ends")[0].splitlines()[1:]
    devs = [l for l in body if l.strip() and not l.lstrip().startswith(("*", "+"))]
    return [l for l in devs if l[0].lower() != "x" or l.split()[-1] not in OWN_CELLS | {"estrim_fuse8_tb"}]
