"""Deliberate test bug: one device's W made 1.5e-6 relative larger in a CDL copy.

It breaks the agreement of the CDL with the layout in one device size, by a step just past KLayout's
default relative parameter tolerance (1e-6); LVS must report a size mismatch.  The device is the
first MOS line (name starting with M) of the CDL, so the same device is picked on every run.
"""
from __future__ import annotations

import re
from pathlib import Path

FACTOR = 1 + 1.5e-6
_SUFFIX = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}


def scale_first_mos(text: str, key: str, factor: float) -> tuple[str, str]:
    """(new text, what changed): the `key=` parameter (W or L, any case) of the first M line times factor."""
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        if not line[:1].upper() == "M":
            continue
        pat = re.compile(rf"(?<=\s){key}=([0-9.eE+-]+)([a-zA-Z]?)(?=\s|$)", re.I)
        m = pat.search(line)
        if not m:
            raise ValueError(f"first MOS line has no {key}=: {line.strip()}")
        if m.group(2).lower() not in _SUFFIX:
            raise ValueError(f"unit suffix {m.group(2)!r} of {key}= not read here: {line.strip()}")
        value = float(m.group(1)) * _SUFFIX[m.group(2).lower()]
        new = value * factor
        token = f"{m.group(0).split('=')[0]}={new / 1e-6:.12g}u"
        lines[i] = line[:m.start()] + token + line[m.end():]
        name = line.split()[0]
        return "".join(lines), f"{name} {key} {value / 1e-6:.12g}u -> {new / 1e-6:.12g}u"
    raise ValueError("no MOS line (a name starting with M) in the CDL")


def plant(cdl_in: Path | str, cdl_out: Path | str) -> str:
    """Write the CDL copy with the first MOS device's W scaled; returns what changed."""
    text, what = scale_first_mos(Path(cdl_in).read_text(), "W", FACTOR)
    Path(cdl_out).parent.mkdir(parents=True, exist_ok=True)
    Path(cdl_out).write_text(text)
    return what
