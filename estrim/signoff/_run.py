from __future__ import annotations

import subprocess
import time
from pathlib import Path

from .. import EstrimError
from ..pdk import sim_env, klayout_path
from ..tools import require_kit_python


def kit_python() -> str:
    """$PYTHON_EXE, the Python the kit's DRC/LVS scripts run under; it must exist and import klayout.db.
    No fallback: unset, not executable or without klayout is one EstrimError line naming it."""
    return require_kit_python()


def run_kit_script(script: Path, args: list[str], run_dir: Path, step: str) -> subprocess.CompletedProcess:
    """Run one of the kit's KLayout scripts under $PYTHON_EXE in run_dir, its output in run_dir/<script>.log.
    No time limit: the wall time is written to the log, never judged; stdin is closed so nothing waits."""
    if not script.is_file():
        raise EstrimError(f"kit script missing: {script}")
    exe = kit_python()
    run_dir.mkdir(parents=True, exist_ok=True)
    env = sim_env()
    env["KLAYOUT_PATH"] = str(klayout_path())
    cmd = [exe, str(script)] + args
    # The log is written after the run, as the kit's scripts list the *.log files of their run folder.
    log = run_dir / f"{script.stem}.log"
    t0 = time.time()
    try:
        proc = subprocess.run(cmd, cwd=run_dir, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as exc:
        log.write_text("$ " + " ".join(cmd) + f"\n{exc}\n")
        raise EstrimError(f"{script.name} ({step}) did not start under PYTHON_EXE={exe}: {exc.strerror}; "
                          f"see {log}") from None
    log.write_text("$ " + " ".join(cmd) + "\n" + proc.stdout + "\n--- stderr ---\n" + proc.stderr
                   + f"\n--- exit {proc.returncode}, wall {time.time() - t0:.1f} s\n")
    return proc


def read_gds(gds: Path, what: str = "layout"):
    """The layout in gds (klayout.db.Layout): a missing or unreadable file is one EstrimError line."""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise EstrimError(f"no {what} to check: {gds} (run 'estrim layout <block>' to write it)")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise EstrimError(f"{gds} is not a readable layout ({str(e).splitlines()[0]}): write it again with "
                          f"'estrim layout <block>'") from None
    return ly


def top_cell(ly, gds: Path):
    """The one top cell of a layout; none or several is one EstrimError line naming them."""
    tops = ly.top_cells()
    if not tops:
        raise EstrimError(f"{gds} has no top cell (no cell at all): nothing to check")
    if len(tops) > 1:
        raise EstrimError(f"{gds} has {len(tops)} top cells ({', '.join(sorted(c.name for c in tops))}): "
                          f"a check needs exactly one")
    return tops[0]


def gds_top(gds: Path) -> str:
    """The name of the one top cell of gds (read_gds, top_cell)."""
    ly = read_gds(gds)          # held: a cell outlives its layout only as a dangling object
    return top_cell(ly, gds).name
