"""The programs and the kit a run needs, checked in one place.

`missing()` returns one entry per thing that is absent or too old; `.ci/check-tools` (and so `.ci/run`)
prints them on one line and exits non-zero, and the tests plant faults into it.  Standard library only:
CI calls it before the project's virtual environment exists (`python3 -m estrim.tools`).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import EstrimError
from .pdk import KIT

NGSPICE_MIN = 45
# Programs that must be on PATH; ngspice is also held to NGSPICE_MIN (Debian's package is 44.2).
PROGRAMS = ("ngspice", "magic", "netgen", "klayout", "xschem", "openvaf")
# What estrim reads from the kit: simulation set-up, the KLayout DRC/LVS scripts and PCells, Magic's set-up.
KIT_FILES = ("libs.tech/ngspice/.spiceinit",
             "libs.tech/klayout/tech/drc/run_drc.py",
             "libs.tech/klayout/tech/lvs/run_lvs.py",
             "libs.tech/klayout/python/sg13g2_pycell_lib",
             "libs.tech/magic/ihp-sg13g2.magicrc")


def _run(cmd: list[str], env: dict) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def ngspice_version(exe: str, env: dict | None = None) -> tuple[int, int] | None:
    """(major, minor) that `ngspice -v` prints as 'ngspice-45' or 'ngspice-44.2'; None if it prints none."""
    try:
        proc = _run([exe, "-v"], dict(os.environ) if env is None else env)
    except OSError:
        return None
    m = re.search(r"ngspice-(\d+)(?:\.(\d+))?", proc.stdout + proc.stderr)
    return (int(m.group(1)), int(m.group(2) or 0)) if m else None


def klayout_module_problem(exe: str | None, env: dict | None = None) -> str | None:
    """Why `exe` cannot run the kit's run_drc.py/run_lvs.py (they import klayout.db), in a few words,
    or None if it can."""
    env = dict(os.environ) if env is None else env
    if not exe:
        return "unset"
    if not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
        return "not an executable file"
    try:
        proc = _run([exe, "-c", "import klayout.db"], env)
    except OSError as exc:
        return f"does not run: {exc.strerror}"
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or [f"exit {proc.returncode}"])[-1]
        return f"no klayout module: {last}"
    return None


def missing(env: dict | None = None) -> list[str]:
    """Everything a run needs that is absent, one short entry each (empty when all is there)."""
    env = dict(os.environ) if env is None else env
    path = env.get("PATH", "")
    out = []
    for prog in PROGRAMS:
        exe = shutil.which(prog, path=path)
        if exe is None:
            out.append(f"{prog} (not on PATH)")
        elif prog == "ngspice":
            v = ngspice_version(exe, env)
            if v is None:
                out.append(f"ngspice >= {NGSPICE_MIN} ('{exe} -v' printed no version)")
            elif v[0] < NGSPICE_MIN:
                out.append(f"ngspice >= {NGSPICE_MIN} ({exe} is ngspice-{v[0]}" + (f".{v[1]}" if v[1] else "") + ")")
    root = env.get("PDK_ROOT")
    if not root:
        out.append(f"$PDK_ROOT/{KIT} (PDK_ROOT is unset)")
    elif not (Path(root) / KIT).is_dir():
        out.append(f"$PDK_ROOT/{KIT} (no folder {Path(root) / KIT})")
    else:
        lacks = [f for f in KIT_FILES if not (Path(root) / KIT / f).exists()]
        if lacks:
            out.append(f"$PDK_ROOT/{KIT} ({Path(root) / KIT} lacks {', '.join(lacks)})")
    exe = env.get("PYTHON_EXE")
    why = klayout_module_problem(exe, env)
    if why:
        out.append(f"klayout module under PYTHON_EXE" + (f"={exe}" if exe else "") + f" ({why})")
    return out


def require_kit_python(env: dict | None = None) -> str:
    """$PYTHON_EXE, checked to run the kit's DRC/LVS scripts; one EstrimError line naming it otherwise."""
    env = dict(os.environ) if env is None else env
    exe = env.get("PYTHON_EXE")
    why = klayout_module_problem(exe, env)
    if why:
        raise EstrimError(f"PYTHON_EXE" + (f"={exe}" if exe else "") + f" cannot run the kit's DRC/LVS scripts ({why}): "
                          "set PYTHON_EXE to a Python that has the klayout module")
    return exe


def main(argv: list[str] | None = None) -> int:
    gone = missing()
    if gone:
        print(f"missing: {'; '.join(gone)}", file=sys.stderr)
        return 1
    print(f"tools: {', '.join(PROGRAMS)} on PATH, ngspice >= {NGSPICE_MIN}, {KIT} kit, klayout under PYTHON_EXE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
