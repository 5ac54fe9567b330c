"""Every ngspice run is bounded by counts, never by seconds: a runaway deck is stopped by its point count,
an analysis ngspice ends on a count is named, and no wall-clock limit is left in the package."""
import re

import pytest

from estrim import EstrimError, ROOT
from estrim.spice import run as run_mod
from estrim.spice.run import Job

# A transient that asks for a billion points (RC, 1 ns steps over 1 s): without a count it would run for hours
RUNAWAY = """* runaway: 1e9 time points
v1 in 0 sin(0 1 1k)
r1 in out 1k
c1 out 0 1n
.control
tran 1n 1 0 1n
echo "@@ done 1"
.endc
.end
"""

# The same after a reset inside a Monte Carlo style loop: reset clears ngspice's breakpoints, the
# runner re-arms the count after it
RUNAWAY_AFTER_RESET = """* runaway after reset
v1 in 0 sin(0 1 1k)
r1 in out 1k
c1 out 0 1n
.control
let k = 0
while k < 2
  reset
  tran 1n 1 0 1n
  echo "@@ run $&k"
  destroy all
  let k = k + 1
end
.endc
.end
"""

# A transient of a known, small number of points (reported), to put the count just past and just inside
SMALL = """* small transient
v1 in 0 sin(0 1 1k)
r1 in out 1k
c1 out 0 1n
.control
tran 10u 2m 0 10u
let n = length(time)
echo "@@ n $&n"
.endc
.end
"""

# A transient whose step collapses: ngspice ends it on its minimum step ("timestep too small")
COLLAPSE = """* step collapse
.model dd d is=1e-30 n=0.05
v1 a 0 pulse(0 5 1u 1f 1f 1u 2u)
r1 a b 1
d1 b 0 dd
c1 b 0 1f
.options itl4=1 reltol=1e-9 vntol=1e-15 abstol=1e-20 chgtol=1e-30
.control
echo "@@ started 1"
tran 1n 4u
.endc
.end
"""


def test_runaway_deck_is_stopped_by_its_point_count(tmp_path):
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("runaway probe", RUNAWAY, tmp_path / "a", max_points=5000))
    msg = str(e.value)
    assert "runaway probe" in msg and "point count: 5000 accepted points" in msg
    log = (tmp_path / "a" / "ngspice.log").read_text()
    assert "stop  after 5000" in log or "stop after 5000" in log


def test_runaway_after_reset_is_stopped_too(tmp_path):
    deck = run_mod.bounded(RUNAWAY_AFTER_RESET, 3000)
    assert deck.count("stop after 3000") == 2          # at the control script's start and after the reset
    with pytest.raises(EstrimError, match="point count: 3000"):
        run_mod.run(Job("reset probe", RUNAWAY_AFTER_RESET, tmp_path / "b", max_points=3000))


def test_point_count_just_inside_passes_and_just_past_fails(tmp_path):
    n = int(run_mod.run(Job("small", SMALL, tmp_path / "n")).results["n"][0])
    assert 200 <= n <= 400                              # 2 ms in 10 us steps, plus ngspice's first points
    inside = run_mod.run(Job("small inside", SMALL, tmp_path / "in", max_points=n + 1))
    assert inside.results["n"] == [n] and inside.stops == []
    with pytest.raises(EstrimError, match=f"point count: {n - 1} "):
        run_mod.run(Job("small past", SMALL, tmp_path / "past", max_points=n - 1))


def test_an_aborted_analysis_names_its_count(tmp_path):
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("collapse probe", COLLAPSE, tmp_path / "c"))
    assert "collapse probe" in str(e.value) and "transient time step below its minimum" in str(e.value)
    # a bench that handles an aborted analysis itself (fuse re-runs, top retries) gets it as a stop, not a raise
    j = run_mod.run(Job("collapse handled", COLLAPSE, tmp_path / "d", aborts_handled=True))
    assert j.results["started"] == [1.0] and any("time step" in s for s in j.stops)


def test_a_deck_without_a_control_script_is_refused(tmp_path):
    with pytest.raises(EstrimError, match="no .control section"):
        run_mod.run(Job("no control", "* t\nr1 a 0 1\n.op\n.end\n", tmp_path / "e"))


WALL_CLOCK = re.compile(r"timeout\s*=|TimeoutExpired|\btimeout\b\s*:|\.timeout\b|T_LIMIT")


def wall_clock_limits(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines() if WALL_CLOCK.search(l)]


def test_no_wall_clock_limit_in_the_package():
    hits = {str(p.relative_to(ROOT)): wall_clock_limits(p.read_text())
            for p in (ROOT / "estrim").rglob("*.py")}
    assert {k: v for k, v in hits.items() if v} == {}
    # the scan finds one where there is one
    assert wall_clock_limits("proc = subprocess.run(cmd, timeout=600)")
    assert wall_clock_limits("    j.timeout = 300.0")
    assert wall_clock_limits("except subprocess.TimeoutExpired:")
