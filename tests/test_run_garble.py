"""A run that cannot be read raises, naming the job and the deck or log: a `@@` line without a value or
with one that is not a number, a non-zero ngspice exit, a crash, output cut short.  A job whose check
reads a missing figure as "not measured" gets it as NaN, listed.  The Monte Carlo sample counts of
montecarlo.checked, fewer, more and exactly the number asked."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from estrim import EstrimError
from estrim.spice import montecarlo as mc
from estrim.spice import run as run_mod
from estrim.spice.run import Job

# Written for this test: a meas that finds no crossing (v(b) never reaches 5 V), echoed as ngspice does
# it then: "@@ tx" with nothing after it, and a figure after it that is reported
FAILED_MEAS = """* failed meas
v1 a 0 pulse(0 1 1u 1n 1n 1u 2u)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 4u
meas tran tx when v(b)=5 rise=1
echo "@@ tx $&tx"
echo "@@ after 1"
.endc
.end
"""

# Written for this test: a value that is not a number
NOT_A_NUMBER = """* not a number
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "@@ va $&v(a)"
echo "@@ word abc"
.endc
.end
"""

# Written for this test: two figures, for the stand-ins below to cut after the first
TWO = """* two figures
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "@@ first $&v(a)"
echo "@@ second 2"
.endc
.end
"""


def _no_error_line(e):
    assert "\n" not in str(e.value), "one line"


def test_value_less_line_raises_naming_job_key_and_deck(tmp_path):
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("meas probe", FAILED_MEAS, tmp_path / "a"))
    msg = str(e.value)
    assert "meas probe" in msg and "no value for tx" in msg and str(tmp_path / "a" / "deck.cir") in msg
    _no_error_line(e)


def test_value_less_line_is_nan_and_listed_when_the_check_reads_it(tmp_path):
    j = run_mod.run(Job("meas handled", FAILED_MEAS, tmp_path / "b", missing_handled=True))
    assert j.unreported == ["tx"] and math.isnan(j.results["tx"][0]) and j.results["after"] == [1.0]
    assert "end_of_control" not in j.results and j.exit_code == 0


def test_value_that_is_not_a_number_raises(tmp_path):
    with pytest.raises(EstrimError, match="no value for word"):
        run_mod.run(Job("word probe", NOT_A_NUMBER, tmp_path / "c"))
    j = run_mod.run(Job("word handled", NOT_A_NUMBER, tmp_path / "d", missing_handled=True))
    assert j.unreported == ["word"] and j.results["va"] == [1.0]


def test_parse_keeps_every_value_less_line():
    got, unreported = run_mod._parse("@@ a 1\n@@ b\n@@ c 2 3\n@@ d nan\n@@ a 2\nnoise\n")
    assert got["a"] == [1.0, 2.0] and unreported == ["b", "c", "d"]
    assert all(math.isnan(got[k][0]) for k in ("b", "c", "d"))


def test_bounded_adds_the_end_line_once_at_the_script_end():
    deck = run_mod.bounded(TWO, 100)
    lines = deck.splitlines()
    assert lines[lines.index(".endc") - 1] == run_mod.END_LINE
    # two sections (a pre_osdi preamble, then the script): the line goes before the last .endc only
    two = run_mod.bounded(".control\npre_osdi x.osdi\n.endc\n" + TWO, 100).splitlines()
    ends = [i for i, l in enumerate(two) if l == ".endc"]
    assert two.count(run_mod.END_LINE) == 1 and two[ends[-1] - 1] == run_mod.END_LINE
    with pytest.raises(EstrimError, match="do not pair"):
        run_mod.bounded(TWO.replace(".endc\n", ""), 100)
    with pytest.raises(EstrimError, match="do not pair"):
        run_mod.bounded(TWO.replace(".endc\n", ".endc\n.endc\n"), 100)


def _stand_in(folder: Path, body: str, monkeypatch) -> Path:
    """A stand-in `ngspice` first on PATH: it runs the real one, then does what body says."""
    real = shutil.which("ngspice")
    assert real, "ngspice must be on PATH for this test"
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / "ngspice"
    f.write_text(f"#!/bin/sh\n# written for this test: the real ngspice, then {body!r}\n"
                 + body.replace("REAL", f'"{real}"') + "\n")
    f.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")
    assert shutil.which("ngspice") == str(f)
    return f


def test_non_zero_exit_raises_naming_code_and_log(tmp_path, monkeypatch):
    _stand_in(tmp_path / "bin", 'REAL "$@"\nexit 3', monkeypatch)
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("exit probe", TWO, tmp_path / "e"))
    msg = str(e.value)
    assert "exited with code 3" in msg and "exit probe" in msg and str(tmp_path / "e" / "ngspice.log") in msg
    _no_error_line(e)


def test_exit_1_is_an_aborted_analysis_only_when_one_is_named(tmp_path, monkeypatch):
    """ngspice exits 1 after an aborted analysis; a bench that handles aborts takes that exit (see
    test_run_limits), but not an exit 1 with no aborted analysis in the output."""
    _stand_in(tmp_path / "bin", 'REAL "$@"\nexit 1', monkeypatch)
    with pytest.raises(EstrimError, match="exited with code 1"):
        run_mod.run(Job("exit 1 probe", TWO, tmp_path / "f", aborts_handled=True, missing_handled=True))


def test_crash_mid_run_raises_naming_the_signal(tmp_path, monkeypatch):
    _stand_in(tmp_path / "bin", "REAL \"$@\" | sed '/@@ first/q'\nkill -s SEGV $$", monkeypatch)
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("crash probe", TWO, tmp_path / "g"))
    assert "signal 11" in str(e.value) and "crash probe" in str(e.value)
    assert "@@ first" in (tmp_path / "g" / "ngspice.log").read_text()       # the part it printed


def test_output_cut_short_raises(tmp_path, monkeypatch):
    _stand_in(tmp_path / "bin", "REAL \"$@\" | sed '/@@ first/q'", monkeypatch)
    with pytest.raises(EstrimError) as e:
        run_mod.run(Job("cut probe", TWO, tmp_path / "h", missing_handled=True, aborts_handled=True))
    assert "ends before its control script did" in str(e.value) and "cut probe" in str(e.value)
    _no_error_line(e)


def test_a_truncated_log_is_not_reused_as_a_run(tmp_path, monkeypatch):
    d = tmp_path / "i"
    first = run_mod.run(Job("reuse probe", TWO, d))
    assert first.results == {"first": [1.0], "second": [2.0]}
    monkeypatch.setenv(run_mod.REUSE_ENV, "1")
    assert run_mod.run(Job("reuse probe", TWO, d)).reused
    # planted: the log written for this test loses its last figure and the end line, its exit record kept
    log = d / "ngspice.log"
    text = log.read_text()
    cut = "\n".join(l for l in text.splitlines() if not l.startswith(("@@ second", "@@ end_of_control"))) + "\n"
    assert cut != text
    log.write_text(cut)
    with pytest.raises(EstrimError, match="ends before its control script did"):
        run_mod.run(Job("reuse probe", TWO, d))
    # a log without its exit record (an older run) is run again, not read
    log.write_text(text.split(run_mod.LOG_EXIT)[0])
    again = run_mod.run(Job("reuse probe", TWO, d))
    assert not again.reused and again.results == first.results


@pytest.mark.parametrize("values, ok", [
    ([1.0, 2.0, 3.0], True),                 # exactly the number asked
    ([1.0, 2.0], False),                     # one lost
    ([1.0, 2.0, 3.0, 4.0], False),           # one more
    ([1.0, float("nan"), 3.0], False),       # one without a value
])
def test_sample_count_is_the_number_asked(values, ok):
    if ok:
        assert list(mc.checked(values, 3, "probe tt")) == values
    else:
        with pytest.raises(EstrimError) as e:
            mc.checked(values, 3, "probe tt")
        assert str(e.value).startswith(f"probe tt: got {len(values)} Monte Carlo samples") and "asked for 3" in str(e.value)


def test_sample_count_names_the_samples_without_a_value():
    with pytest.raises(EstrimError, match="got 3 Monte Carlo samples, 1 of them without a value, asked for 3"):
        mc.checked(np.array([1.0, np.nan, 2.0]), 3, "probe")


# --- the blocks' Monte Carlo checks compare the samples got with the number asked -----------------

def _drop_last(deck: str, prefix: str) -> str:
    """A copy of a deck without its last line that starts with prefix (one sample's echo lost)."""
    lines = deck.splitlines()
    last = max(i for i, l in enumerate(lines) if l.startswith(prefix))
    return "\n".join(lines[:last] + lines[last + 1:]) + "\n"


@pytest.mark.parametrize("name, key", [("mc_untrimmed", "offset0"), ("mc_trimmed", "offset1")])
def test_trimdac_mc_with_a_sample_lost_is_an_error(monkeypatch, name, key):
    from estrim import pdk
    from estrim.blocks.trimdac import bench as dac_bench
    from estrim.blocks.trimdac import check as dac_check
    real = dac_bench.mc_job

    def planted(corner, runs, nm, seed, **kw):
        j = real(corner, runs, nm, seed, **kw)
        if nm == name:
            j.deck = _drop_last(j.deck, f'echo "@@ {key} ')      # planted on a copy of the deck
        return j
    monkeypatch.setattr(dac_check.bench, "mc_job", planted)
    with pytest.raises(EstrimError) as e:
        dac_check.measure([pdk.parse_corner("tt_27C_3v3")], 3, mc_sweeps=0, tag=f"planted_mc_{name}",
                          table=False, sweeps=False, drift=False, quiet=True)
    assert str(e.value).startswith(f"trimdac tt_27C_3v3 {name}") and "got 2 Monte Carlo samples, asked for 3" in str(e.value)


def test_fuse_mc_with_fewer_samples_than_asked_is_an_error(monkeypatch):
    from estrim.blocks.fuse import bench as fuse_bench
    from estrim.blocks.fuse import check as fuse_check
    real = fuse_bench.mc_jobs
    # planted: the Monte Carlo deck runs one sample fewer than the check asks for
    monkeypatch.setattr(fuse_check.bench, "mc_jobs", lambda fc, p=None, n_runs=50, tag="": real(fc, p, n_runs - 1, tag))
    monkeypatch.setattr(fuse_check.bench, "patterns", lambda: [0x55])     # one read pattern: the count is the point
    with pytest.raises(EstrimError) as e:
        fuse_check.measure([fuse_bench.parse("tt_27C_3v3_restyp_fast")], tag="planted_mc_short", quiet=True, mc_runs=3)
    assert str(e.value) == "fuse tt_27C_3v3_restyp offset Monte Carlo: got 2 Monte Carlo samples, asked for 3"
