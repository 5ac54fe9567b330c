"""The datasheet states how big the run behind each block's table was."""
from estrim.views.datasheet import _run_line


def test_short_and_full_runs_read_differently():
    short = _run_line({"n_corners": 3, "mc_runs": 20, "mc_seed": 7, "wall_s": 61.2})
    full = _run_line({"n_corners": 45, "mc_runs": 200, "mc_seed": 7, "wall_s": 900})
    assert short == "Run: 3 corners, Monte Carlo 20 runs (seed 7), wall time 61 s."
    assert short != full and "45 corners" in full


def test_fuse_cases_are_corner_and_ramp():
    assert _run_line({"per_corner": {"tt_fast": {}, "tt_slow": {}}}) == "Run: 2 corner and ramp cases."


def test_nothing_known_prints_nothing():
    assert _run_line({}) == ""
