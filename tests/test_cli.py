"""The designer's quick steps: bad input is one clear line and exit 2, never a traceback or a silent
default; `make sim|corners|mc` ask for partial runs, and `make sim` runs and prints its table."""
import json
import subprocess
import sys

import pytest

from estrim import BUILD, ROOT

BAD = [
    (["spec", "opamp", "--corners", ""], "--corners is empty"),
    (["spec", "opamp", "--corners", ","], "--corners is empty"),
    (["spec", "opamp", "--corners", "tt_27C_3v3,,ss_125C_2v7"], "unknown corner ''"),
    (["spec", "opamp", "--corners", "tt_28C_3v3"], "temperature must be one of"),
    (["spec", "opamp", "--mc", "x"], "argument --mc: must be a whole number of runs, got 'x'"),
    (["spec", "opamp", "--mc", "2.5"], "argument --mc: must be a whole number of runs, got '2.5'"),
    (["spec", "opamp", "--mc", "-3"], "argument --mc: must be zero or positive, got -3"),
    (["spec", "nokit"], "block 'nokit' has no such step yet"),
    (["spec"], "the following arguments are required: block"),
    (["drc", "nokit"], "block 'nokit' has no such step yet"),
]


def _estrim(args):
    return subprocess.run([sys.executable, "-m", "estrim.cli", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("args,why", BAD, ids=[" ".join(a) or "none" for a, _ in BAD])
def test_bad_input_is_one_line(args, why):
    p = _estrim(args)
    assert p.returncode == 2
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and why in lines[0] and "error" in lines[0], p.stderr
    assert "Traceback" not in p.stderr + p.stdout


def test_a_good_value_is_taken():
    """The just-inside side of the --mc check: 0 and a whole number parse (the run itself is `make sim`'s)."""
    from estrim.cli import _count
    assert _count("0") == 0 and _count("200") == 200


def test_quick_steps_ask_for_partial_runs():
    out = subprocess.run(["make", "-n", "sim", "corners", "mc"], cwd=ROOT, capture_output=True, text=True).stdout
    steps = [l for l in out.splitlines() if " spec opamp " in l]
    assert len(steps) == 3 and all(l.rstrip().endswith("--partial") for l in steps), steps
    assert "--mc 0" in steps[0] and "--corners tt_27C_3v3" in steps[0]
    assert "--corners" not in steps[1] and "--mc 0" in steps[1]
    assert "--short --mc 200" in steps[2]


def test_make_sim_runs_and_prints_its_partial_table():
    """`make sim`'s command, run as it is: the typical corner, every bench, labelled partial, exit 0,
    written apart from the sign-off table."""
    p = _estrim(["spec", "opamp", "--corners", "tt_27C_3v3", "--mc", "0", "--partial"])
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert "PARTIAL RUN (corners tt_27C_3v3, no Monte Carlo (--mc 0)), not a sign-off" in p.stdout
    table = json.loads((BUILD / "opamp" / "spec_partial.json").read_text())
    rows = {r["key"]: r for r in table["rows"]}
    assert rows["dc_gain"]["corner"] == "tt_27C_3v3" and rows["dc_gain"]["pass"]
    assert rows["offset_3sigma"]["value"] is None and not rows["offset_3sigma"]["pass"]   # not measured: FAILS
    assert "Traceback" not in p.stderr
