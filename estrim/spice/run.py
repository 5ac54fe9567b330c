"""Run ngspice decks in batch and collect what their control scripts report.

A control script reports a figure with ``echo "@@ key $&vector"``; the runner
collects every such line into ``{key: [values...]}`` (lists, so Monte Carlo loops
can report once per run).  Failed runs raise with the deck path and ngspice's
last error lines.

Every run is bounded by counts, never by seconds (no wall-clock limit decides or aborts a run):
- accepted points per analysis: the runner puts ``stop after N`` (``Job.max_points``) at the start of
  the control script and after every ``reset`` (which clears ngspice's breakpoints); a run that
  reaches it raises, naming the job and the count;
- Newton iterations per point: ngspice's ``itl1`` (operating point, 100), ``itl2`` (dc sweep, 50) and
  ``itl4`` (transient, 10) unless a deck states its own, and ngspice's stepping ladders (``gminsteps``,
  ``srcsteps``); a transient whose step collapses stops at ngspice's minimum step ("timestep too
  small"), it does not crawl;
- retries: a fixed list stated in the bench that retries (the top's supply ramps, the fuse's numerics).
An analysis that ngspice aborts on one of these counts raises, naming the job and the count, unless
the job says its bench handles an aborted analysis itself (``aborts_handled``: the figures it did not
reach stay missing and fail their rows).  Wall time is recorded (``Job.seconds``), never judged.

A run that cannot be read raises, naming the job and the deck:
- a ``@@ key`` line without a value (what ``echo "@@ key $&x"`` prints when ``meas`` failed and left no
  ``x``) or with a value that is not a number: the key is kept as NaN and listed in ``Job.unreported``;
  the run raises unless the job says its check reads a missing figure as "not measured"
  (``missing_handled``, or ``aborts_handled``, whose figures stay missing by definition);
- ngspice's exit code: ngspice-45 in batch mode exits 0 on a clean run and on a failed ``meas``, 1 when
  an analysis was aborted or the netlist was refused, and a crash ends it on a signal (a negative code
  here).  A non-zero exit raises unless it is 1 with an aborted analysis named in the output and the
  job handles aborts;
- a control script that did not run to its end (a crash, output cut short): the runner adds
  ``echo "@@ end_of_control 1"`` as the script's last line and requires it.
"""
from __future__ import annotations

import math
import re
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
    # Accepted points allowed in any one analysis (transient time points, sweep points): the largest
    # bench takes about 10,000 (the op-amp's slew transient, 0.5 ns steps over 4 us)
    max_points: int = 200_000
    aborts_handled: bool = False   # the bench reads an aborted analysis as missing figures (fuse, top)
    # the check reads a figure the run did not report (a value-less `@@ key`, NaN here) as "not
    # measured" and fails its row; otherwise such a run raises
    missing_handled: bool = False
    stops: list = field(default_factory=list)   # the counts ngspice stopped an analysis on
    results: dict = field(default_factory=dict)
    unreported: list = field(default_factory=list)   # keys echoed without a number (NaN in results)
    exit_code: int | None = None
    seconds: float = 0.0
    reused: bool = False   # figures read from an earlier run of the identical deck (REUSE_ENV)


# The line the runner adds as the control script's last: a run whose output lacks it did not finish
END_KEY = "end_of_control"
END_LINE = f'echo "@@ {END_KEY} 1"'


def _parse(stdout: str) -> tuple[dict, list[str]]:
    """({key: [values...]}, [keys echoed without a number]).  A `@@ key` line without a value or with
    one that is not a number (or is NaN) is kept as NaN and its key listed, never dropped."""
    out: dict[str, list[float]] = {}
    unreported: list[str] = []
    for line in stdout.splitlines():
        if not line.startswith("@@"):
            continue
        parts = line.split()
        if len(parts) < 2:
            unreported.append(line.strip())
            continue
        try:
            val = float(parts[2]) if len(parts) == 3 else math.nan
        except ValueError:
            val = math.nan
        if math.isnan(val) and parts[1] not in unreported:
            unreported.append(parts[1])
        out.setdefault(parts[1], []).append(val)
    return out, unreported


# Opt-in (ESTRIM_REUSE_RUNS=1): a job whose run folder already holds the identical deck and the log
# of a run that reported is not run again; its figures are read from that log.  For finishing a long
# sign-off after a change that adds decks without altering the others; CI and `make` leave it off.
REUSE_ENV = "ESTRIM_REUSE_RUNS"


_STOP = re.compile(r"condition met: stop\s+after\s+(\d+)")
# ngspice's messages for an analysis it ended on a count, and the count each names
_ABORTS = (
    ("timestep too small", "transient time step below its minimum (the step collapsed; itl4 Newton iterations a point)"),
    ("iteration limit", "Newton iteration limit (itl1 operating point, itl2 dc sweep, itl4 transient)"),
    ("gmin stepping failed", "gmin stepping ladder (gminsteps) exhausted"),
    ("source stepping failed", "source stepping ladder (srcsteps) exhausted"),
)


def bounded(deck: str, max_points: int) -> str:
    """The deck with `stop after max_points` at the start of its control script and after every
    `reset` (reset clears breakpoints), and END_LINE as the script's last line, before the last
    `.endc` (ngspice runs the sections in file order; the run is read only if it printed the line).
    A deck with no control script is refused: every estrim deck reports through one, and without it
    no count can be set; so is one whose .control and .endc lines do not pair."""
    lines = deck.splitlines()
    words = [l.strip().lower() for l in lines]
    if ".control" not in words:
        raise EstrimError("deck has no .control section: estrim decks report through their control script")
    depth = 0
    for w in words:
        depth += (w == ".control") - (w == ".endc")
        if depth not in (0, 1):
            break
    if depth != 0:
        raise EstrimError("deck's .control and .endc lines do not pair: each .control section ends with .endc")
    last_endc = len(words) - 1 - words[::-1].index(".endc")
    out, in_ctl = [], False
    cap = f"stop after {int(max_points)}"
    for i, l in enumerate(lines):
        out.append(l)
        w = l.strip().lower()
        if w == ".control":
            in_ctl = True
            out.append(f"* runner: at most {int(max_points)} accepted points in any one analysis")
            out.append(cap)
        elif w == ".endc":
            in_ctl = False
            if i == last_endc:
                out.insert(len(out) - 1, END_LINE)
        elif in_ctl and w == "reset":
            out.append(l[:len(l) - len(l.lstrip())] + cap)
    return "\n".join(out) + "\n"


def stops(job: "Job", output: str) -> list[str]:
    """The counts that ended an analysis of this run, as words."""
    found = []
    if any(int(n) == job.max_points for n in _STOP.findall(output)):
        found.append(f"point count: {job.max_points} accepted points in one analysis (a runaway transient or sweep)")
    low = output.lower()
    if "simulation(s) aborted" in low or "simulation interrupted due to error" in low:
        found += [what for key, what in _ABORTS if key in low] or ["analysis aborted by ngspice (see the log)"]
    return found


LOG_STDERR = "\n--- stderr ---\n"
LOG_EXIT = "\n--- exit code "
_EXIT = re.compile(r"\n--- exit code (-?\d+) ---\n?$")


def _reused(job: Job, text: str) -> bool:
    """Only a log that records its exit code is reused; its output is judged as a fresh run's is."""
    deck_path, log = job.run_dir / "deck.cir", job.run_dir / "ngspice.log"
    if os.environ.get(REUSE_ENV) != "1" or not (deck_path.is_file() and log.is_file()):
        return False
    if deck_path.read_text() != text:
        return False
    body = log.read_text()
    code = _EXIT.search(body)
    if code is None:
        return False
    stdout, _, stderr = body[:code.start()].partition(LOG_STDERR)
    _judge(job, stdout, stderr, int(code.group(1)), deck_path)
    job.seconds = 0.0
    job.reused = True
    return True


def _judge(job: Job, stdout: str, stderr: str, code: int, deck_path: Path) -> None:
    """Read the run's figures into the job, or raise naming what makes the run unreadable."""
    job.exit_code = code
    job.results, job.unreported = _parse(stdout)
    job.stops = stops(job, stdout + stderr)
    log = deck_path.parent / "ngspice.log"
    if code < 0:
        raise EstrimError(f"ngspice ended on signal {-code} running {job.name} (a crash): see {log}")
    hard = [s for s in job.stops if s.startswith("point count") or not job.aborts_handled]
    if hard:
        raise EstrimError(f"ngspice stopped {job.name} on a count: {'; '.join(hard)} ({deck_path})")
    aborted = any(not s.startswith("point count") for s in job.stops)
    if code != 0 and not (code == 1 and aborted and job.aborts_handled):
        tail = " | ".join(l for l in (stdout + stderr).splitlines() if "rror" in l)[-400:]
        raise EstrimError(f"ngspice exited with code {code} running {job.name} ({deck_path}): "
                          f"{tail or 'no error line'}; see {log}")
    if job.results.pop(END_KEY, None) is None:
        if END_KEY in job.unreported:
            job.unreported.remove(END_KEY)
        if not job.results and not job.unreported:
            tail = " | ".join(l for l in (stdout + stderr).splitlines() if "rror" in l)[-400:]
            raise EstrimError(f"ngspice reported nothing for {job.name} ({deck_path}): {tail or 'see ' + str(log)}")
        raise EstrimError(f"ngspice output of {job.name} ends before its control script did (a crash or "
                          f"output cut short: no '@@ {END_KEY}' line): see {log}")
    if job.unreported and not (job.missing_handled or job.aborts_handled):
        raise EstrimError(f"{job.name}: no value for {', '.join(job.unreported)} (a meas that failed, or a "
                          f"vector the script did not make) in {deck_path}; see {log}")
    if not job.results:
        raise EstrimError(f"ngspice reported nothing for {job.name} ({deck_path}): see {log}")


def run(job: Job) -> Job:
    exe = pdk.ngspice_exe()
    # ngspice's OpenMP device threads fight each other when decks run side by side: one thread each
    title, _, rest = job.deck.partition("\n")
    text = bounded(f"{title}\n.options num_threads=1\n{rest}", job.max_points)
    if _reused(job, text):
        return job
    pdk.prepare_run_dir(job.run_dir)
    deck_path = job.run_dir / "deck.cir"
    deck_path.write_text(text)
    t0 = time.time()
    proc = subprocess.run([exe, "-b", deck_path.name], cwd=job.run_dir, env=pdk.sim_env(),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    job.seconds = time.time() - t0          # recorded and printed, never judged
    (job.run_dir / "ngspice.log").write_text(proc.stdout + LOG_STDERR + proc.stderr
                                             + f"{LOG_EXIT}{proc.returncode} ---\n")
    _judge(job, proc.stdout, proc.stderr, proc.returncode, deck_path)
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
