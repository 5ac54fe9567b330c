"""Deliberate test bug: one device's L made 1.5e-6 relative larger in a CDL copy.

It breaks the agreement of the CDL with the layout in one device's channel length, by a step just
past KLayout's default relative parameter tolerance (1e-6); LVS must report a size mismatch.  The
device is the first MOS line of the CDL, the same on every run.
"""
from __future__ import annotations

from pathlib import Path

from .cdl_width import FACTOR, scale_first_mos


def plant(cdl_in: Path | str, cdl_out: Path | str) -> str:
    """Write the CDL copy with the first MOS device's L scaled; returns what changed."""
    text, what = scale_first_mos(Path(cdl_in).read_text(), "L", FACTOR)
    Path(cdl_out).parent.mkdir(parents=True, exist_ok=True)
    Path(cdl_out).write_text(text)
    return what
