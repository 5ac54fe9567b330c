"""The SG13G2 layout kit seen from klayout.db: layers, rule values, and the SG13_dev PCell library.

The rule values come from the kit's own tech file (sg13g2_tech.json), so the generator and router
follow the kit rather than numbers copied into this package.
"""
from __future__ import annotations

import json
import os
import sys
from functools import lru_cache

import klayout.db as db

from .. import EstrimError
from ..pdk import klayout_path

GRID = 0.005
DBU = 0.001

# (layer, datatype) of the drawing layers the generator writes.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
    "TEXT": (63, 0),
}
# Only text on <metal>/25 names a net for the kit's LVS; <metal>/2 marks the pin shape.
PIN_TEXT_DT = 25
PIN_DT = 2


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


@lru_cache(maxsize=1)
def rules() -> dict:
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise EstrimError(f"kit tech file not found: {path}")
    return json.loads(path.read_text())["techParams"]


_LIB_LOADED = False


def load_library() -> None:
    """Import the kit's PCell library once per process (it registers SG13_dev with KLayout)."""
    global _LIB_LOADED
    if _LIB_LOADED:
        return
    kp = klayout_path()
    os.environ.setdefault("KLAYOUT_PATH", str(kp))
    for p in (kp / "python", kp / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the library)
    except Exception as exc:  # the kit's import can fail in many ways; one line is enough
        raise EstrimError(f"cannot load the SG13_dev PCell library from {kp}: {exc}") from exc
    if db.Library.library_by_name("SG13_dev") is None:
        raise EstrimError("SG13_dev library did not register after importing sg13g2_pycell_lib")
    _LIB_LOADED = True


def new_layout() -> db.Layout:
    load_library()
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = "sg13g2"
    return ly


class Canvas:
    """One top cell plus helpers to draw snapped boxes and place cached PCells."""

    def __init__(self, name: str):
        self.ly = new_layout()
        self.top = self.ly.create_cell(name)
        self._pcells: dict = {}

    def li(self, name: str, dt: int | None = None) -> int:
        layer, d = LAYERS[name]
        return self.ly.layer(layer, d if dt is None else dt)

    def box(self, layer: str, x1, y1, x2, y2, dt: int | None = None) -> None:
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 < GRID or y2 - y1 < GRID:
            raise EstrimError(f"degenerate {layer} box ({x1},{y1})-({x2},{y2}) in the generator")
        self.top.shapes(self.li(layer, dt)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer: str, reg: db.Region, dt: int | None = None) -> None:
        self.top.shapes(self.li(layer, dt)).insert(reg)

    def text(self, layer: str, s: str, x, y, dt: int = 0, size: float = 0.3) -> None:
        t = db.DText(s, db.DTrans(snap(x), snap(y)))
        t.size = size
        self.top.shapes(self.li(layer, dt)).insert(t)

    def pcell(self, name: str, params: dict) -> db.Cell:
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise EstrimError(f"SG13_dev has no PCell {name}")
            self._pcells[key] = cell
        return self._pcells[key]

    def place(self, cell: db.Cell, x, y, rot: int = 0) -> db.Instance:
        return self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, False, snap(x), snap(y))))

    def shapes_of(self, cell: db.Cell, layer: str) -> list[db.DBox]:
        """Boxes of one layer inside a placed PCell, in the PCell's own coordinates."""
        out = []
        it = cell.begin_shapes_rec(self.li(layer))
        while not it.at_end():
            sh = it.shape()
            if not sh.is_text():
                out.append(sh.dbbox().transformed(it.dtrans()))
            it.next()
        return out

    def write(self, path) -> None:
        self.ly.write(str(path))
