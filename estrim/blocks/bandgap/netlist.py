"""The bandgap's netlist from params.json: subcircuit estrim_bandgap, its mismatch parameters.

Pins: vdd vss vref ibias.  ibias sources the op-amp's bias current from vdd into the
op-amp's ibias pin (its diode-connected NMOS m8 to vss).
"""
from __future__ import annotations

import copy
from pathlib import Path

from ...spice.netlist import render, mos_wrappers
from .size import load_params

HERE = Path(__file__).resolve().parent
PINS = ("vdd", "vss", "vref", "ibias")

# MOS (drain, gate, source, bulk); the template and the safe-operating check read this one table.
CONN = {
    "mpa": ("a", "pg", "vdd", "vdd"),
    "mpb": ("b", "pg", "vdd", "vdd"),
    "mpo": ("vref", "pg", "vdd", "vdd"),
    "mpd": ("pg", "pg", "vdd", "vdd"),
    "mpt": ("tail", "pg", "vdd", "vdd"),
    "mpbias": ("ibias", "pg", "vdd", "vdd"),
    # PMOS pair in its own well tied to the tail: no body effect, so it fits at 2.7 V over VBE
    "mp1": ("x", "a", "tail", "tail"),
    "mp2": ("ng", "b", "tail", "tail"),
    "mn1": ("x", "x", "vss", "vss"),
    "mn2": ("ng", "x", "vss", "vss"),
    "mnn": ("pg", "ng", "vss", "vss"),
    # gates on the OTA diode x (~0.85 V running, 0 when off): a gate on vss would see the full 3.6 V
    "mpsu1": ("sp", "x", "vdd", "vdd"),
    "mpsu2": ("sj", "x", "sp", "vdd"),
    "mnk": ("sj", "vref", "vss", "vss"),
    # the injector pulls pg into ng (Cc), not into vss: the current that starts the mirror also lifts
    # mnn's gate towards its operating point.  Into vss, ng had to climb ~1 V on Cc from the OTA's
    # small start-up input (a - b ~ 15 mV) while the start-up toggled: the op-amp's start-up on this
    # bias took 32.7 us at ss_m40C_3v6; into ng 9.9 us (the 10 us ramp itself).  Once running, its
    # source sits at ng (~1 V) and its gate at vss: VGS -1 V, harder off than with the source on vss.
    "mnsu": ("pg", "sj", "ng", "vss"),
}
# HBT (collector, base, emitter, substrate): diode-connected, so VCE = VBE
HBT_CONN = {
    "q1": ("a", "a", "vss", "vss"),
    "q2": ("c2", "c2", "vss", "vss"),
}
# rppd (a, b): each is a chain of equal segments; bulk to vss
RES_CONN = {
    "r1": ("b", "c2"),
    "r2a": ("a", "vss"),
    "r2b": ("b", "vss"),
    "r3": ("vref", "vss"),
}


def params(overrides: dict | None = None) -> dict:
    """params.json, optionally with changes per device/HBT/resistor (planted faults)."""
    p = copy.deepcopy(load_params())
    for dev, change in (overrides or {}).items():
        for table in ("devices", "hbts", "resistors"):
            if dev in p[table]:
                p[table][dev].update(change)
                break
    return p


def subckt(p: dict | None = None, conn: dict | None = None, hbt_conn: dict | None = None) -> str:
    p = p or params()
    return render(HERE / "bandgap.spice.j2", p=p, conn=conn or CONN, hbt_conn=hbt_conn or HBT_CONN,
                  res_conn=RES_CONN, pins=PINS)


def instances(p: dict | None = None) -> list[str]:
    return list((p or params())["devices"])


def mismatch_params(p: dict | None = None) -> str:
    return "\n".join(f".param {n}{s}=0" for n in instances(p) for s in ("vt", "u0"))


def include_text(p: dict | None = None, hbt_conn: dict | None = None, wrappers: bool = True,
                 broken_loop: bool = False) -> str:
    """What a bench includes: wrappers (unless the op-amp's text already brings them), subckt, parameters.
    broken_loop (loop-gain bench only): mnn's gate on ngl, driven from ng through an AC source."""
    parts = [mos_wrappers()] if wrappers else []
    if broken_loop:
        conn = dict(CONN, mnn=("pg", "ngl", "vss", "vss"))
        sub = subckt(p, conn=conn, hbt_conn=hbt_conn).replace(
            ".ends estrim_bandgap", "vinj ngl ng dc 0 ac 1\n.ends estrim_bandgap")
    else:
        sub = subckt(p, hbt_conn=hbt_conn)
    return "\n".join(parts + [sub, mismatch_params(p)])


KIT_DEVICES = {"mosmm_n", "mosmm_p", "rppd", "cap_cmim", "npn13G2"}


def ideal_elements(text: str, name: str = "estrim_bandgap") -> list[str]:
    body = text.split(f".subckt {name}")[1].split(".ends")[0].splitlines()[1:]
    devs = [l for l in body if l.strip() and not l.lstrip().startswith(("*", "+"))]
    return [l for l in devs if l[0].lower() != "x" or len(set(l.split()) & KIT_DEVICES) != 1]
