"""The op-amp's netlist from params.json: the subcircuit, its mismatch parameters, and the CDL for LVS."""
from __future__ import annotations

import copy
from pathlib import Path

from ...spice.netlist import render, mos_wrappers
from .size import load_params

HERE = Path(__file__).resolve().parent

# Pin connections (drain, gate, source, bulk) of every MOS; the template, the CDL and the
# safe-operating check all read this one table.
CONN = {
    "m1": ("n1", "inn", "tail", "vss"),
    "m2": ("n2", "inp", "tail", "vss"),
    "m3": ("n1", "n1", "vdd", "vdd"),
    "m4": ("n2", "n1", "vdd", "vdd"),
    "m5": ("tail", "ibias", "vss", "vss"),
    "m6": ("out", "n2", "vdd", "vdd"),
    "m7": ("out", "ibias", "vss", "vss"),
    "m8": ("ibias", "ibias", "vss", "vss"),
}


def params(overrides: dict | None = None) -> dict:
    """The sizing script's parameters, optionally with per-device changes (used by planted faults)."""
    p = copy.deepcopy(load_params())
    for dev, change in (overrides or {}).items():
        p["devices"][dev].update(change)
    return p


def subckt(p: dict | None = None, trim_pins: bool = False) -> str:
    """The subcircuit estrim_opamp; with trim_pins, estrim_opamp_trim with n1 n2 as extra pins."""
    return render(HERE / "opamp.spice.j2", p=(p or params()), conn=CONN, trim_pins=trim_pins)


def instances(p: dict | None = None) -> list[str]:
    return list((p or params())["devices"])


def mismatch_params(p: dict | None = None, values: dict | None = None) -> str:
    """.param lines for every <inst>vt / <inst>u0 (zero unless given)."""
    values = values or {}
    out = []
    for name in instances(p):
        for suffix in ("vt", "u0"):
            key = f"{name}{suffix}"
            out.append(f".param {key}={values.get(key, 0)}")
    return "\n".join(out)


def include_text(p: dict | None = None, trim_pins: bool = False) -> str:
    """Everything a bench includes for the op-amp: wrappers, subcircuit, mismatch parameters."""
    return "\n".join([mos_wrappers(), subckt(p, trim_pins), mismatch_params(p)])


KIT_DEVICES = {"mosmm_n", "mosmm_p", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def ideal_elements(text: str, name: str = "estrim_opamp") -> list[str]:
    """Lines of a subcircuit that are not instances of kit devices (or their mismatch wrappers)."""
    body = text.split(f".subckt {name}")[1].split(".ends")[0].splitlines()[1:]
    devs = [l for l in body if l.strip() and not l.lstrip().startswith("*")]
    return [l for l in devs if l[0].lower() != "x" or len(set(l.split()) & KIT_DEVICES) != 1]
