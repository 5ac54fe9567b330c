"""The fuse read path's netlist from params.json (templates beside this file)."""
from __future__ import annotations

from pathlib import Path

from ... import EstrimError
from ...spice.netlist import render
from .size import load_params

HERE = Path(__file__).resolve().parent


def params() -> dict:
    return load_params()


def subckt(p: dict | None = None, links: list[float] | None = None, tag: str = "", shared: bool = True) -> str:
    """The subcircuits.  links: per-bit link resistance for benches (band edges); None = kit rsil."""
    p = p or params()
    if links is None:
        variants, bits = [("fuse_bit", None)], ["fuse_bit"] * 8
    else:
        if len(links) != 8:
            raise EstrimError(f"fuse links: need 8 resistances, got {len(links)}")
        variants = [(f"fuse_bit{tag}_{i}", f"{r:.6g}") for i, r in enumerate(links)]
        bits = [v[0] for v in variants]
    return render(HERE / "fuse.spice.j2", p=p, variants=variants, bits=bits, tag=tag, shared=shared)


KIT_DEVICES = {"rppd", "rsil", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos",
               "fuse_cmp", "fuse_bit", "fuse_bias", "fuse_por", "fuse_ctrl"}


def ideal_elements(text: str) -> list[str]:
    """Lines inside the fuse subcircuits that instantiate anything but kit devices or own cells."""
    bad, inside = [], False
    for line in text.splitlines():
        s = line.strip()
        if s.lower().startswith(".subckt fuse_") or s.lower().startswith(".subckt estrim_fuse8"):
            inside = True
            continue
        if s.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not s or s.startswith("*"):
            continue
        if s[0].lower() != "x" or len(set(s.split()) & KIT_DEVICES) != 1:
            bad.append(s)
    return bad
