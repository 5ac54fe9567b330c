"""CDL of the whole subsystem for LVS: each block's own CDL (every device with its size, dummies
included, written by the block's cdl.py) and an estrim_top subcircuit instantiating them with the
nets of the top netlist.  Nothing is a black box: LVS compares every transistor.

The schematic cells of the top netlist are named for simulation (estrim_fuse8, estrim_opamp_trim);
here each instance calls its block's layout cell (estrim_fuse, estrim_opamp), the same circuit.  The
op-amp's CDL is its trimmed variant: the same devices with the trim nodes n1 n2 brought out as
pins, in the order of the trimmed simulation subcircuit.
"""
from __future__ import annotations

import importlib
import re
from pathlib import Path

from ... import EstrimError
from ...signoff.cdl import declared_pins, write
from ...spice.netlist import subckt_pins as _pins
from ..opamp import netlist as op_netlist
from .layout import TOP, connections


def _opamp_trim(text: str, cell: str) -> str:
    """The op-amp CDL with the trimmed variant's pin list: the declared pins, then its trim_pins
    (specs/opamp.toml), which the trimmed simulation subcircuit must list in the same order."""
    want = list(declared_pins("opamp", trim=True))
    sim = _pins(op_netlist.subckt(trim_pins=True), "estrim_opamp_trim")
    if sim != want:
        raise EstrimError(f"estrim_opamp_trim pins {' '.join(sim)} differ from the order declared in "
                          f"specs/opamp.toml: {' '.join(want)}")
    have = _pins(text, cell)
    if want[:len(have)] != have:
        raise EstrimError(f"op-amp CDL pins {have} are not the head of the trimmed pins {want}")
    body = text.split(f".SUBCKT {cell}")[1]
    for n in want[len(have):]:
        if not re.search(rf"\s{n}\s", body):
            raise EstrimError(f"op-amp CDL has no net {n} to bring out as a trim pin")
    return re.sub(rf"^\.SUBCKT {cell} .*$", f".SUBCKT {cell} {' '.join(want)}", text, count=1, flags=re.M)


def cdl_text() -> str:
    pins, inst = connections()
    parts, cells = [], {}
    for block in sorted({b for b, _ in inst.values()}):
        lay = importlib.import_module(f"estrim.blocks.{block}.layout")
        text = importlib.import_module(f"estrim.blocks.{block}.cdl").cdl_text()
        if block == "opamp":
            text = _opamp_trim(text, lay.TOP)
        cells[block] = (lay.TOP, _pins(text, lay.TOP))
        parts.append(text)
    lines = [f"* {TOP}: written by estrim.blocks.top.cdl from the blocks' CDL and the top netlist",
             f".SUBCKT {TOP} {' '.join(pins)}"]
    for name, (block, conn) in inst.items():
        cell, cpins = cells[block]
        if sorted(cpins) != sorted(conn):
            raise EstrimError(f"{name}: layout cell {cell} pins {cpins} differ from the schematic's {list(conn)}")
        lines.append(f"{name} {' '.join(conn[p] for p in cpins)} {cell}")
    lines.append(".ENDS")
    return "\n".join(parts + ["\n".join(lines)]) + "\n"


def write_cdl(out: Path | str | None = None) -> Path:
    return write(cdl_text(), "top", TOP, out)
