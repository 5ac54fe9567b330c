"""LEF abstracts written by Magic from the generated GDS (KLayout writes none).

Magic makes a pin of every labelled net; the internal nets (labelled for extraction and LVS
debugging) are turned back into obstructions so the abstract shows only the subcircuit's pins.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import BUILD, EstrimError, pdk
from .symbol import VIEWS

SCRIPT = """gds read {gds}
load {top}
select top cell
port makeall
lef write {top}.lef -hide
quit -noprompt
"""
USE = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "out": ("OUTPUT", "SIGNAL"),
       "read_done": ("OUTPUT", "SIGNAL"), "fsrc": ("INOUT", "SIGNAL")}


def pin_names(lef_text: str) -> list[str]:
    return re.findall(r"^\s*PIN (\S+)", lef_text, re.M)


def _abstract(raw: str, pins: list[str]) -> str:
    blocks = re.findall(r"(  PIN (\S+)\n.*?  END \2\n)", raw, re.S)
    internal_geo = []
    out = raw
    for block, name in blocks:
        if name in pins:
            d, use = USE.get(name, ("INPUT", "SIGNAL"))
            out = out.replace(block, block.replace(f"  PIN {name}\n", f"  PIN {name}\n    DIRECTION {d} ;\n    USE {use} ;\n", 1))
        else:
            internal_geo += re.findall(r"(      LAYER \S+ ;\n(?:        RECT .*\n)+)", block)
            out = out.replace(block, "")
    if internal_geo:
        out = out.replace("  OBS\n", "  OBS\n" + "".join(internal_geo), 1)
    return out


def write(block: str, pins: list[str], gds: Path | None = None, out: Path | None = None) -> Path:
    top = f"estrim_{block}"
    gds = gds or BUILD / block / f"{top}.gds"
    if not gds.is_file():
        raise EstrimError(f"no layout for the LEF: {gds} (run 'estrim layout {block}')")
    exe = shutil.which("magic")
    if exe is None:
        raise EstrimError("magic not found on PATH: install Magic to write LEF")
    run_dir = BUILD / block / "lef"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "lef.tcl").write_text(SCRIPT.format(gds=gds.resolve(), top=top))
    rc = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    raw = run_dir / f"{top}.lef"
    raw.unlink(missing_ok=True)
    log = run_dir / "magic_lef.log"
    step = f"LEF write of {block}"
    # No time limit (the wall time goes to the log); stdin closed so Magic never waits for a console.
    # Magic 8.3.629 crashes (SIGSEGV) with HOME unset: it gets a HOME of its own in the run folder.
    home = run_dir / "home"
    home.mkdir(exist_ok=True)
    cmd = [exe, "-dnull", "-noconsole", "-rcfile", str(rc), "lef.tcl"]
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, cwd=run_dir, env=pdk.sim_env() | {"HOME": str(home)}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except OSError as exc:
        raise EstrimError(f"magic ({step}) did not start: {exc.strerror}; Magic must be on PATH") from None
    log.write_text("$ " + " ".join(cmd) + "\n" + proc.stdout + "\n--- stderr ---\n" + proc.stderr
                   + f"\n--- exit {proc.returncode}, wall {time.time() - t0:.1f} s\n")
    if proc.returncode != 0 or not raw.is_file() or not pin_names(raw.read_text()):
        what = (f"exited {proc.returncode}" if proc.returncode != 0 else
                "wrote no LEF" if not raw.is_file() else "wrote a LEF with no PIN")
        raise EstrimError(f"magic ({step}) {what}; see {log}")
    out = out or VIEWS / f"{top}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(_abstract(raw.read_text(), pins))
    return out
