"""The trim DAC's netlist from params.json, and the op-amp + DAC compositions the benches use."""
from __future__ import annotations

import copy
from pathlib import Path

from ...signoff.cdl import declared_pins
from ...spice.netlist import render, mos_wrappers
from ..opamp import netlist as opamp_netlist
from .size import load_params

HERE = Path(__file__).resolve().parent
PINS = declared_pins("trimdac")    # specs/trimdac.toml, the one declaration of the order


# Devices whose mismatch can move a trimmed offset: the current path from the bias mirror to n1/n2.
# The gate switches (dg, dh) carry no DC current and the inverters only set logic levels, so the
# Monte Carlo leaves their wrappers at zero (a quarter of the parameters, a quarter of the reset time).
MATCHED = ("dr", "dd", "du0", "du1", "du2", "du3", "du4", "dsp", "dsn")


def params(overrides: dict | None = None) -> dict:
    p = copy.deepcopy(load_params())
    for dev, change in (overrides or {}).items():
        p["devices"][dev].update(change)
    return p


def subckt(p: dict | None = None) -> str:
    return render(HERE / "trimdac.spice.j2", p=(p or params()))


def terminals(p: dict | None = None) -> dict[str, tuple[str, str, str]]:
    """(drain, gate, source) of every MOS, read off the rendered subcircuit, the one description."""
    out = {}
    for line in subckt(p).splitlines():
        f = line.split()
        if len(f) > 5 and f[0].startswith("x") and f[5].startswith("mosmm_"):
            out[f[0][1:]] = (f[1], f[2], f[3])
    return out


def probes(p: dict | None = None, inst: str = "xd", supply: str = "vddd") -> list[tuple[str, str]]:
    """(node, ngspice expression) of every MOS terminal node of the DAC instance `inst` in a bench
    whose DAC supply pin is on `supply` and whose other pins keep their names."""
    nodes = sorted({n for t in terminals(p).values() for n in t})
    pins = dict(zip(PINS, PINS), vdd=supply)
    return [(n, f"v({pins[n]})" if n in pins else f"v({inst}.{n})") for n in nodes]


def instances(p: dict | None = None) -> list[str]:
    return list((p or params())["devices"])


def mismatch_params(p: dict | None = None, values: dict | None = None) -> str:
    values = values or {}
    return "\n".join(f".param {n}{s}={values.get(n + s, 0)}" for n in instances(p) for s in ("vt", "u0"))


def include_text(p: dict | None = None, op: dict | None = None, opamp_text: str | None = None) -> str:
    """Wrappers, the op-amp with trim pins, the DAC, and every mismatch parameter of both.

    opamp_text: another estrim_opamp_trim with its parameters (the extracted op-amp,
    estrim.blocks.top.netlist.opamp_extracted) in place of the schematic one."""
    if opamp_text is None:
        op = op or opamp_netlist.params()
        opamp_text = "\n".join([opamp_netlist.subckt(op, trim_pins=True), opamp_netlist.mismatch_params(op)])
    return "\n".join([mos_wrappers(), opamp_text, subckt(p), mismatch_params(p)])


def fixed_code_opamp(bits: list[int], p: dict | None = None, op: dict | None = None) -> str:
    """A subcircuit named estrim_opamp (the op-amp benches' pinout): op-amp + DAC, code lines tied to
    the rails, so the op-amp's own bench templates measure the trimmed amplifier unchanged."""
    lines = " ".join("vdd" if b else "vss" for b in bits)
    return "\n".join([include_text(p, op),
                      ".subckt estrim_opamp inp inn out vdd vss ibias",
                      "xa inp inn out vdd vss ibias n1 n2 estrim_opamp_trim",
                      f"xd vdd vss ibias n1 n2 {lines} estrim_trimdac",
                      ".ends estrim_opamp"])


def ideal_elements(text: str) -> list[str]:
    return opamp_netlist.ideal_elements(text, name="estrim_trimdac")
