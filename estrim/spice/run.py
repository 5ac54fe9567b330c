"""Run ngspice decks in batch and collect what their control scripts report.

A control script reports a figure with ``echo "@@ key $&vector"``; the runner
collects every such line into ``{key: [values...]}`` (lists, so Monte Carlo loops
can report once per run).  Failed runs raise with the deck path and ngspice's
last error lines.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import EstrimError
from .. import pdk


@dataclass
class Job:
    name: str          # e.g. "opamp tt_27C_3v3 loopgain"
    deck: str          # the whole deck text
    run_dir: Path
    timeout: float = 600.0
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    reused: bool = False   # figures read from an earlier run of the identical deck (REUSE_ENV)


def _parse(stdout: str) -> dict:
    out: dict[str, list[float]] = {}
    for line in stdout.splitlines():
        if not line.startswith("@@"):
            continue
        parts = line.split()
        if len(parts) < 3:
            continue
        try:
            val = float(parts[2])
        except ValueError:
            val = math.nan
        out.setdefault(parts[1], []).append(val)
    return out


# Opt-in (ESTRIM_REUSE_RUNS=1): a job whose run folder already holds the identical deck and the log
# of a run that reported is not run again; its figures are read from that log.  For finishing a long
# sign-off after a change that adds decks without altering the others; CI and `make` leave it off.
REUSE_ENV = "ESTRIM_REUSE_RUNS"


def _reused(job: Job, text: str) -> bool:
    deck_path, log = job.run_dir / "deck.cir", job.run_dir / "ngspice.log"
    if os.environ.get(REUSE_ENV) != "1" or not (deck_path.is_file() and log.is_file()):
        return False
    if deck_path.read_text() != text:
        return False
    job.results = _parse(log.read_text().split("\n--- stderr ---\n", 1)[0])
    job.seconds = 0.0
    job.reused = bool(job.results)
    return job.reused


def run(job: Job) -> Job:
    exe = pdk.ngspice_exe()
    # ngspice's OpenMP device threads fight each other when decks run side by side: one thread each
    title, _, rest = job.deck.partition("\n")
    text = f"{title}\n.options num_threads=1\n{rest}"
    if _reused(job, text):
        return job
    pdk.prepare_run_dir(job.run_dir)
    deck_path = job.run_dir / "deck.cir"
    deck_path.write_text(text)
    t0 = time.time()
    try:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=job.run_dir, env=pdk.sim_env(),
                              capture_output=True, text=True, timeout=job.timeout)
    except subprocess.TimeoutExpired:
        raise EstrimError(f"ngspice ran over its limit of {job.timeout:.0f} s on {job.name} ({deck_path})")
    job.seconds = time.time() - t0
    (job.run_dir / "ngspice.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    job.results = _parse(proc.stdout)
    if not job.results:
        tail = " | ".join(l for l in (proc.stdout + proc.stderr).splitlines() if "rror" in l)[-400:]
        raise EstrimError(f"ngspice reported nothing for {job.name} ({deck_path}): {tail or 'see ngspice.log'}")
    return job


def default_workers() -> int:
    """Parallel ngspice processes: the CPUs this process may run on (a taskset or a CI runner's
    limit counts, not the machine's total)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


def run_many(jobs: list[Job], label: str = "", workers: int | None = None, quiet: bool = False) -> list[Job]:
    """Run jobs in parallel ngspice processes, printing progress 'label name (n/N)'."""
    workers = workers or default_workers()
    n = len(jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futures = [ex.submit(run, j) for j in jobs]
        for fut in futures:
            job = fut.result()
            done += 1
            if not quiet:
                print(f"[{label}] {job.name} ({done}/{n}) {job.seconds:.1f} s", file=sys.stderr, flush=True)
    return jobs
