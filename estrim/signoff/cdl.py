"""Shared pieces of the CDL writers: kit MOS lines, the floorplan's dummies, writing under build/."""
from __future__ import annotations

from pathlib import Path

from .. import BUILD, EstrimError
from ..layout.mos import DUMMY

MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def u(v: float) -> str:
    return f"{v:.6g}u"


def mos_lines(devs: dict, conn: dict) -> list[str]:
    out = []
    for name, (d, g, s, b) in conn.items():
        dv = devs[name]
        if dv["type"] not in MODEL:
            raise EstrimError(f"{name}: device type must be 'n' or 'p', not {dv['type']!r}")
        out.append(f"M{name} {d} {g} {s} {b} {MODEL[dv['type']]} W={u(dv['w'])} L={u(dv['l'])} "
                   f"ng={int(dv['ng'])} m={int(dv['m'])}")
    return out


def dummy_lines(pl: dict) -> list[str]:
    """Every dummy the floorplan draws, all terminals on its row's rail (LVS sees them as devices)."""
    out, k = [], 0
    for row in pl["nmos"] + pl["pmos"]:
        for slot in row.pattern:
            if slot == DUMMY:
                k += 1
                n = row.dummy_net
                out.append(f"Mdummy{k} {n} {n} {n} {n} {MODEL[row.kind]} W={u(row.w)} L={u(row.l)} ng=1 m=1")
    return out


def write(text: str, block: str, top: str, out: Path | str | None = None) -> Path:
    out = Path(out) if out else BUILD / block / f"{top}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
