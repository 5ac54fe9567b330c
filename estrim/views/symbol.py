"""xschem symbols of the estrim blocks, written from the subcircuits' pin lists."""
from __future__ import annotations

import os
import re
from pathlib import Path

from .. import ROOT, EstrimError
from ..spice.netlist import subckt_pins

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


def symbol_pins(sym_text: str) -> list[str]:
    return re.findall(r"^B 5 .*\{name=(\S+) dir=", sym_text, re.M)


def write_opamp() -> Path:
    from ..blocks.opamp import netlist
    pins = subckt_pins(netlist.subckt(), "estrim_opamp")
    VIEWS.mkdir(exist_ok=True)
    path = VIEWS / "estrim_opamp.sym"
    path.write_text(opamp_symbol(pins))
    return path


# estrim_top drawn as a box: supplies top and bottom, outputs right, everything else left.
TOP_SIDES = {"vdd": ("top", "inout"), "vss": ("bottom", "inout"), "out": ("right", "out"),
             "read_done": ("right", "out"), "fsrc": ("left", "inout")}


def box_symbol(pins: list[str], sides: dict) -> str:
    """A rectangle with one pin per line, 20 units apart; sides: pin -> (side, dir), default left/in."""
    side = {p: sides.get(p, ("left", "in")) for p in pins}
    left = [p for p in pins if side[p][0] == "left"]
    right = [p for p in pins if side[p][0] == "right"]
    h = 20 * max(len(left), len(right), 1) + 20
    w = 160
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 -{w // 2} 0 {w // 2} 0 {{}}", f"L 4 -{w // 2} {h} {w // 2} {h} {{}}",
             f"L 4 -{w // 2} 0 -{w // 2} {h} {{}}", f"L 4 {w // 2} 0 {w // 2} {h} {{}}"]
    # Pins are written in subcircuit order: xschem netlists an instance's nets in the order of the
    # symbol's pin boxes, which must be the order of the .subckt line.
    for p in pins:
        where = side[p][0]
        if where in ("left", "right"):
            col, x0, x1, xt = ((left, -w // 2 - 20, -w // 2, -w // 2 + 4) if where == "left"
                               else (right, w // 2 + 20, w // 2, w // 2 - 60))
            y = 20 + 20 * col.index(p)
            lines += [f"L 4 {x0} {y} {x1} {y} {{}}", _pin(p, x0, y, side[p][1]),
                      f"T {{{p}}} {xt} {y - 6} 0 0 0.2 0.2 {{}}"]
        else:
            y0, y1 = (-20, 0) if where == "top" else (h + 20, h)
            lines += [f"L 4 0 {y0} 0 {y1} {{}}", _pin(p, 0, y0, side[p][1]), f"T {{{p}}} 4 {y0} 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -{w // 2} {h + 30} 0 0 0.25 0.25 {{}}", f"T {{@name}} -{w // 2} -40 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def write_top() -> Path:
    from ..blocks.top import netlist
    pins = subckt_pins(netlist.text(), "estrim_top")
    VIEWS.mkdir(exist_ok=True)
    path = VIEWS / "estrim_top.sym"
    path.write_text(box_symbol(pins, TOP_SIDES))
    return path


# xschem's exit status after -q -n: 0 for a clean netlist, 10 (measured, xschem 3.4.7) when it netlisted but
# warned, as it does here: the probe leaves every pin unconnected and the symbol has no schematic.
XSCHEM_NETLISTED = (0, 10)


def xschem_pins(sym: Path, work: Path) -> list[str]:
    """The pin order xschem netlists for a symbol: place it in a one-instance schematic and netlist it.

    xschem runs with a HOME of its own inside `work` (with the `.xschem` folder it needs; with HOME unset it
    crashes, and with a HOME lacking `.xschem` runs can exit 1 with no netlist) and with undo kept in memory,
    so it works whatever HOME the caller has.  xschem failing or writing no netlist is one EstrimError line,
    never an empty pin list."""
    import shutil
    import subprocess
    import time
    exe = shutil.which("xschem")
    if exe is None:
        raise EstrimError("xschem not found on PATH: install xschem to check symbols")
    step = f"symbol pin check of {sym.name}"
    if not sym.is_file():
        raise EstrimError(f"no symbol for the {step}: {sym}")
    work = work.resolve()
    home = work / "xschem_home"
    try:
        (home / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise EstrimError(f"xschem ({step}) needs a writable folder for its HOME and netlist: {home} ({exc.strerror})") from None
    sch = work / "probe.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   f"C {{{sym.resolve()}}} 0 0 0 0 {{name=x1}}\n")
    out = work / "probe.spice"
    out.unlink(missing_ok=True)
    log = work / "xschem.log"
    env = dict(os.environ, HOME=str(home))
    cmd = [exe, "-q", "-x", "-n", "-s", "--tcl", "set undo_type memory", "-o", str(work), "-N", out.name, str(sch)]
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as exc:
        raise EstrimError(f"xschem ({step}) did not start: {exc.strerror}") from None
    log.write_text("$ " + " ".join(cmd) + "\n" + proc.stdout + "\n--- stderr ---\n" + proc.stderr
                   + f"\n--- exit {proc.returncode}, wall {time.time() - t0:.1f} s\n")
    if proc.returncode not in XSCHEM_NETLISTED or not out.is_file():
        raise EstrimError(f"xschem ({step}) exited {proc.returncode} and wrote "
                          f"{'a netlist' if out.is_file() else 'no netlist'}; see {log}")
    text = out.read_text()
    inst = re.search(rf"^x1\s+(.*?)\s+{re.escape(sym.stem)}\s*$", text, re.M | re.I)
    if inst is None or not re.search(r"^\.end\s*$", text, re.M):
        raise EstrimError(f"xschem ({step}) wrote a netlist without the instance x1 of {sym.stem} or its .end; "
                          f"see {out} and {log}")
    try:
        pins = subckt_pins(text, sym.stem)
    except EstrimError:
        raise EstrimError(f"xschem ({step}) wrote no .subckt {sym.stem} line; see {out} and {log}") from None
    if len(inst.group(1).split()) != len(pins):
        raise EstrimError(f"xschem ({step}) netlisted x1 with {len(inst.group(1).split())} nets but "
                          f".subckt {sym.stem} with {len(pins)} pins; see {out}")
    return pins
