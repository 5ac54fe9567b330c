"""Parasitic R and C extraction with Magic (extresist) into a netlist the same benches simulate.

Magic rather than klayout-pex: it runs on the machine's Python (klayout-pex wants 3.12),
extracts the kit's device names and parameters that ngspice's kit models take directly, and
takes under 5 s for the op-amp.  Extraction output stays under build/<block>/pex/.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import BUILD, EstrimError
from .. import pdk

SCRIPT = """gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
extract path .
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {top}_pex.spice
quit -noprompt
"""
SCRIPT_C = "\n".join(l for l in SCRIPT.splitlines() if "extresist" not in l) + "\n"


def extract(block: str, gds, top: str) -> dict:
    gds = Path(gds)
    if not gds.is_file():
        raise EstrimError(f"no layout to extract: {gds} (run 'estrim layout {block}')")
    exe = shutil.which("magic")
    if exe is None:
        raise EstrimError("magic not found on PATH: install Magic for parasitic extraction")
    rc = pdk.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run_dir = BUILD / block / "pex"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    out = run_dir / f"{top}_pex.spice"
    mode = "RC"
    for script in (SCRIPT, SCRIPT_C):
        (run_dir / "ext.tcl").write_text(script.format(gds=gds.resolve(), top=top))
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), "ext.tcl"], cwd=run_dir,
                              env=pdk.sim_env(), capture_output=True, text=True, timeout=600)
        (run_dir / f"magic_{mode}.log").write_text(proc.stdout + proc.stderr)
        if out.is_file():
            break
        # Magic's extresist stops on some layouts (seen with two ports shorted together);
        # the capacitance-only extraction still shows what the layout does to the loop.
        mode = "C"
    if not out.is_file():
        raise EstrimError(f"Magic wrote no extracted netlist; see {run_dir}/magic_*.log")
    text = out.read_text()
    m = re.search(rf"^\.subckt {top}_flat (.*)$", text, re.M)
    if not m:
        raise EstrimError(f"{out} holds no subcircuit {top}_flat")
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    n_x = len(re.findall(r"^X", text, re.M))
    return {"netlist": str(out), "mode": mode, "subckt": f"{top}_flat", "ports": m.group(1).split(), "resistors": n_r,
            "capacitors": n_c, "devices": n_x, "time_s": round(time.time() - t0, 2)}
