"""Deliberate test bug: two pin labels swapped in a GDS copy.

It breaks the naming of the cell's ports: the metal under the label `a` now carries the text `b`
and the other way round, so the layout's port a is the schematic's net b.  The devices and the
topology are unchanged; LVS must fail on the ports.  Only the top cell's texts on the pin-text
layers (each metal layer, datatype PIN_TEXT_DT) are exchanged.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from estrim.layout.kit import LAYERS, PIN_TEXT_DT


def plant(gds_in: Path | str, gds_out: Path | str, a: str, b: str) -> str:
    """Write the GDS copy with the top cell's pin labels a and b exchanged; returns what changed."""
    ly = kdb.Layout()
    ly.read(str(gds_in))
    top = ly.top_cell()
    metals = {v[0] for k, v in LAYERS.items() if k.startswith(("Metal", "TopMetal"))}
    found = {a: 0, b: 0}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_TEXT_DT or info.layer not in metals:
            continue
        for sh in list(top.shapes(li).each()):
            if not sh.is_text() or sh.text_string not in found:
                continue
            found[sh.text_string] += 1
            sh.text_string = b if sh.text_string == a else a
    missing = [n for n, k in found.items() if k == 0]
    if missing:
        raise ValueError(f"no pin label {', '.join(missing)} in the top cell {top.name} of {gds_in}")
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds_out))
    return f"{top.name}: pin labels {a} ({found[a]}) and {b} ({found[b]}) swapped"
