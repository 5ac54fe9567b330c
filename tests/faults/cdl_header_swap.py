"""Deliberate test bug: two ports swapped in a subcircuit's `.subckt` line of a CDL copy.

It breaks the port order: every instance that connects to the cell by position (the top's CDL, a
netlist that uses the cell) would wire the two nets the wrong way round, while the cell's own
devices and nets still match the layout.  LVS must fail on the header's order.
"""
from __future__ import annotations

import re
from pathlib import Path


def swap_header(text: str, cell: str, a: str, b: str) -> str:
    """The text with ports a and b exchanged in the `.subckt cell` line (exactly one such line)."""
    pat = re.compile(rf"^(\.subckt\s+{re.escape(cell)})(\s+.*)$", re.M | re.I)
    hits = pat.findall(text)
    if len(hits) != 1:
        raise ValueError(f"expected one .subckt {cell} line, found {len(hits)}")
    head, rest = hits[0]
    ports = rest.split()
    low = [p.lower() for p in ports]
    if a.lower() not in low or b.lower() not in low:
        raise ValueError(f".subckt {cell} has no port {a if a.lower() not in low else b}: {' '.join(ports)}")
    i, j = low.index(a.lower()), low.index(b.lower())
    ports[i], ports[j] = ports[j], ports[i]
    return pat.sub(lambda m: f"{head} {' '.join(ports)}", text, count=1)


def plant(cdl_in: Path | str, cdl_out: Path | str, cell: str, a: str, b: str) -> str:
    """Write the CDL copy with ports a and b of `cell` swapped; returns what changed."""
    Path(cdl_out).parent.mkdir(parents=True, exist_ok=True)
    Path(cdl_out).write_text(swap_header(Path(cdl_in).read_text(), cell, a, b))
    return f".subckt {cell}: ports {a} and {b} swapped"
