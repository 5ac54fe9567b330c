from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .. import EstrimError
from ..pdk import sim_env, klayout_path


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise EstrimError("no Python for the kit's DRC/LVS scripts: set PYTHON_EXE")
    return exe


def run_kit_script(script: Path, args: list[str], run_dir: Path, timeout: float) -> subprocess.CompletedProcess:
    if not script.is_file():
        raise EstrimError(f"kit script missing: {script}")
    run_dir.mkdir(parents=True, exist_ok=True)
    env = sim_env()
    env["KLAYOUT_PATH"] = str(klayout_path())
    cmd = [kit_python(), str(script)] + args
    try:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise EstrimError(f"{script.name} did not finish within {timeout:.0f} s") from exc
    (run_dir / f"{script.stem}.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    return proc


def gds_top(gds: Path) -> str:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise EstrimError(f"{gds} must have exactly one top cell, has {tops}")
    return tops[0]
