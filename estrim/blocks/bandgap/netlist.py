"""The bandgap's netlist from params.json: subcircuit estrim_bandgap, its mismatch parameters.

Pins: vdd vss vref ibias tc0 tc1.  ibias sources the op-amp's bias current from vdd into the
op-amp's ibias pin (its diode-connected NMOS m8 to vss).  tc0/tc1 (logic 0/vdd, from the fuse bits
fuse6/fuse7 at the top level) pick the R1 tap the OTA senses: code = tc0 + 2 tc1 (TC trim).
"""
from __future__ import annotations

import copy
from pathlib import Path

from ...signoff.cdl import declared_pins
from ...spice.netlist import render, mos_wrappers
from .size import load_params

HERE = Path(__file__).resolve().parent
PINS = declared_pins("bandgap")    # specs/bandgap.toml, the one declaration of the order
TC_CODES = 4
# the R1 tap (0 = b, 1 = t1, 2 = t2, 3 = t3; R1eff falls with the index) each code senses: code 0,
# all fuses intact, is the tap nearest a zero slope at typical
TAP_OF_CODE = (2, 3, 0, 1)


def tc_nodes(code: int, one: str = "vdd", zero: str = "vss") -> str:
    """The tc0 tc1 pin nets of an instance tied for a code (benches): bit i on `one` if set."""
    if not 0 <= code < TC_CODES:
        raise ValueError(f"TC code {code} outside 0..{TC_CODES - 1}")
    return " ".join(one if (code >> i) & 1 else zero for i in range(2))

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
    "mp2": ("ng", "g", "tail", "tail"),     # g: the R1 tap the TC code selects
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
    # TC selector tree (no DC current): tc0 picks t2 or t3 into h0 and b or t1 into h1, tc1 picks
    # h0 or h1 into g; code 0 (fuses intact) senses t2 (TAP_OF_CODE)
    "mts0": ("t2", "tc0b", "h0", "vss"),
    "mts1": ("t3", "tc0", "h0", "vss"),
    "mts2": ("b", "tc0b", "h1", "vss"),
    "mts3": ("t1", "tc0", "h1", "vss"),
    "mts4": ("h0", "tc1b", "g", "vss"),
    "mts5": ("h1", "tc1", "g", "vss"),
    # complements: a weak PMOS load on pg; the pull-down's source lifted by the shared diode mtd
    # (so its gate at vdd sees vdd - ~0.6 V) and its drain shielded by a cascode with its gate on vdd
    # (so the off pull-down sees vdd less one threshold): no device carries the whole supply (size.py)
    "mti0p": ("tc0b", "pg", "vdd", "vdd"),
    "mti0c": ("tc0b", "vdd", "ti0m", "vss"),
    "mti0n": ("ti0m", "tc0", "tis", "vss"),
    "mti1p": ("tc1b", "pg", "vdd", "vdd"),
    "mti1c": ("tc1b", "vdd", "ti1m", "vss"),
    "mti1n": ("ti1m", "tc1", "tis", "vss"),
    "mtd": ("tis", "tis", "vss", "vss"),
}
# HBT (collector, base, emitter, substrate): diode-connected, so VCE = VBE
HBT_CONN = {
    "q1": ("a", "a", "vss", "vss"),
    "q2": ("c2", "c2", "vss", "vss"),
}
# rppd (a, b): each is a chain of equal segments; bulk to vss
RES_CONN = {
    "rt1": ("b", "t1"),
    "rt2": ("t1", "t2"),
    "rt3": ("t2", "t3"),
    "r1": ("t3", "c2"),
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


def subckt(p: dict | None = None, conn: dict | None = None) -> str:
    p = p or params()
    return render(HERE / "bandgap.spice.j2", p=p, conn=conn or CONN, hbt_conn=HBT_CONN,
                  res_conn=RES_CONN, pins=PINS)


def instances(p: dict | None = None) -> list[str]:
    return list((p or params())["devices"])


def mismatch_params(p: dict | None = None) -> str:
    return "\n".join(f".param {n}{s}=0" for n in instances(p) for s in ("vt", "u0"))


def include_text(p: dict | None = None, wrappers: bool = True, broken_loop: bool = False) -> str:
    """What a bench includes: wrappers (unless the op-amp's text already brings them), subckt, parameters.
    broken_loop (loop-gain bench only): mnn's gate on ngl, driven from ng through an AC source."""
    parts = [mos_wrappers()] if wrappers else []
    if broken_loop:
        conn = dict(CONN, mnn=("pg", "ngl", "vss", "vss"))
        sub = subckt(p, conn=conn).replace(
            ".ends estrim_bandgap", "vinj ngl ng dc 0 ac 1\n.ends estrim_bandgap")
    else:
        sub = subckt(p)
    return "\n".join(parts + [sub, mismatch_params(p)])


KIT_DEVICES = {"mosmm_n", "mosmm_p", "rppd", "cap_cmim", "npn13G2"}


def ideal_elements(text: str, name: str = "estrim_bandgap") -> list[str]:
    body = text.split(f".subckt {name}")[1].split(".ends")[0].splitlines()[1:]
    devs = [l for l in body if l.strip() and not l.lstrip().startswith(("*", "+"))]
    return [l for l in devs if l[0].lower() != "x" or len(set(l.split()) & KIT_DEVICES) != 1]
