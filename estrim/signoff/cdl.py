"""Shared pieces of the CDL writers: each block's declared pin order, kit MOS lines, the floorplan's
dummies, writing under build/."""
from __future__ import annotations

import re
from pathlib import Path

from .. import BUILD, EstrimError
from ..layout.mos import DUMMY

MODEL = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def declared_pins(block: str, trim: bool = False) -> tuple[str, ...]:
    """The block's pins in order, declared once as `pins` in specs/<block>.toml: the netlists, the CDL,
    the layout's pin list and the LVS port-order check read them here.  trim: followed by `trim_pins`,
    the pins the block's trimmed variant adds (the op-amp's first-stage load nodes in the top)."""
    import tomllib
    from ..blocks import spec
    try:
        meta = spec.load(block)["meta"]
    except (tomllib.TOMLDecodeError, KeyError, EstrimError) as e:
        raise EstrimError(f"specs/{block}.toml cannot be read for its pins: {e}") from None
    out = []
    for key in ("pins", "trim_pins") if trim else ("pins",):
        names = meta.get(key)
        if names is None and key == "trim_pins":
            continue
        if (not isinstance(names, list) or not names
                or not all(isinstance(n, str) and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", n) for n in names)):
            raise EstrimError(f"specs/{block}.toml: '{key}' must be a list of pin names (letters, digits, _), "
                              f"got {names!r}")
        out += names
    dup = sorted({n for n in out if out.count(n) > 1})
    if dup:
        raise EstrimError(f"specs/{block}.toml: pin(s) {', '.join(dup)} declared twice")
    return tuple(out)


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
