"""xschem symbols of the estrim blocks, written from the subcircuits' pin lists."""
from __future__ import annotations

import re
from pathlib import Path

from .. import ROOT

VIEWS = ROOT / "views"

# pin -> (side, direction); the op-amp drawn as a triangle, inputs left, output right
OPAMP_PINS = {"inp": ("left", "in"), "inn": ("left", "in"), "ibias": ("left", "in"), "out": ("right", "out"),
              "vdd": ("top", "inout"), "vss": ("bottom", "inout")}


def _pin(name, x, y, d):
    box = f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={name} dir={d}}}"
    return box


def opamp_symbol(pins: list[str], name: str = "estrim_opamp") -> str:
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}", "V {}", "S {}", "E {}",
             # triangle body
             "L 4 -60 -60 -60 60 {}", "L 4 -60 -60 60 0 {}", "L 4 -60 60 60 0 {}"]
    left = [p for p in pins if OPAMP_PINS[p][0] == "left"]
    ys = {p: -40 + 40 * i for i, p in enumerate(left)}
    for p in pins:
        side, d = OPAMP_PINS[p]
        if side == "left":
            x, y, xl = -80, ys[p], -60
            lines += [f"L 4 {x} {y} {xl} {y} {{}}", _pin(p, x, y, d), f"T {{{p}}} -55 {y-6} 0 0 0.2 0.2 {{}}"]
        elif side == "right":
            lines += ["L 4 60 0 80 0 {}", _pin(p, 80, 0, d), f"T {{{p}}} 30 -12 0 0 0.2 0.2 {{}}"]
        elif side == "top":
            lines += ["L 4 0 -30 0 -60 {}", _pin(p, 0, -60, d), f"T {{{p}}} 4 -58 0 0 0.2 0.2 {{}}"]
        else:
            lines += ["L 4 0 30 0 60 {}", _pin(p, 0, 60, d), f"T {{{p}}} 4 44 0 0 0.2 0.2 {{}}"]
    lines += ["T {@symname} -40 70 0 0 0.25 0.25 {}", "T {@name} -40 -80 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"


def subckt_pins(text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return m.group(1).split() if m else []


def symbol_pins(sym_text: str) -> list[str]:
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", sym_text, re.M)


def write_opamp() -> Path:
    from ..blocks.opamp import netlist
    pins = subckt_pins(netlist.subckt(), "estrim_opamp")
    VIEWS.mkdir(exist_ok=True)
    path = VIEWS / "estrim_opamp.sym"
    path.write_text(opamp_symbol(pins))
    return path


def xschem_pins(sym: Path, work: Path) -> list[str]:
    """The pin order xschem netlists for a symbol: place it in a one-instance schematic and netlist it."""
    import shutil
    import subprocess
    from .. import EstrimError
    exe = shutil.which("xschem")
    if exe is None:
        raise EstrimError("xschem not found on PATH: install xschem to check symbols")
    work.mkdir(parents=True, exist_ok=True)
    sch = work / "probe.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   f"C {{{sym.resolve()}}} 0 0 0 0 {{name=x1}}\n")
    subprocess.run([exe, "-q", "-x", "-n", "-s", "-o", str(work), "-N", "probe.spice", str(sch)],
                   capture_output=True, text=True, timeout=60, cwd=work)
    out = work / "probe.spice"
    return subckt_pins(out.read_text(), sym.stem) if out.is_file() else []
