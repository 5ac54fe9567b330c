"""The tool check (estrim/tools.py, .ci/check-tools, .ci/run) and the kit's Python ($PYTHON_EXE), each
shown passing on this machine and failing on a planted fault, by name."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from estrim import ROOT, EstrimError, tools
from estrim.signoff import _run


def _links(folder: Path, progs) -> Path:
    """A PATH folder with links to the real programs named."""
    folder.mkdir(parents=True, exist_ok=True)
    for prog in progs:
        # python3 on PATH may be a pyenv shim that needs pyenv itself: link the interpreter running the tests
        exe = str(Path(sys.executable).resolve()) if prog == "python3" else shutil.which(prog)
        assert exe, f"{prog} must be on PATH for this test"
        (folder / prog).symlink_to(exe)
    return folder


def _script(folder: Path, name: str, body: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / name
    f.write_text("#!/bin/sh\n" + body + "\n")
    f.chmod(0o755)
    return f


@pytest.fixture(scope="module")
def bare_python(tmp_path_factory) -> Path:
    """A real Python without the klayout module: a fresh venv without site packages."""
    d = tmp_path_factory.mktemp("bare") / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(d)], check=True, stdin=subprocess.DEVNULL)
    exe = d / "bin" / "python"
    assert subprocess.run([exe, "-c", "import klayout"], capture_output=True).returncode != 0
    return exe


def test_everything_is_here_on_this_machine():
    assert tools.missing() == []


def test_path_without_magic_names_magic(tmp_path):
    path = str(_links(tmp_path / "bin", [p for p in tools.PROGRAMS if p != "magic"]))
    assert shutil.which("magic", path=path) is None
    assert tools.missing(dict(os.environ, PATH=path)) == ["magic (not on PATH)"]


def test_empty_path_names_every_program(tmp_path):
    (tmp_path / "empty").mkdir()
    got = tools.missing(dict(os.environ, PATH=str(tmp_path / "empty")))
    assert got == [f"{p} (not on PATH)" for p in tools.PROGRAMS]


@pytest.mark.parametrize("prints, entry", [
    ("** ngspice-44.2 : Circuit level simulation program", "is ngspice-44.2)"),
    ("** ngspice-44 : Circuit level simulation program", "is ngspice-44)"),
    ("ngspice, some build", "-v' printed no version)"),
    ("** ngspice-45 : Circuit level simulation program", None),
    ("** ngspice-46.1 : Circuit level simulation program", None),
])
def test_ngspice_older_than_45_is_named(tmp_path, prints, entry):
    """A stand-in ngspice first on PATH: 44.2 (Debian's) and 44 are named, 45 and later pass."""
    fake = _script(tmp_path / "bin", "ngspice", f'echo "******"; echo "{prints}"')
    env = dict(os.environ, PATH=f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    got = tools.missing(env)
    if entry is None:
        assert got == []
    else:
        assert len(got) == 1 and got[0].startswith("ngspice >= 45 (") and str(fake) in got[0] and got[0].endswith(entry), got


def test_python_exe_without_klayout_is_named(bare_python):
    got = tools.missing(dict(os.environ, PYTHON_EXE=str(bare_python)))
    assert got == [f"klayout module under PYTHON_EXE={bare_python} (no klayout module: "
                   "ModuleNotFoundError: No module named 'klayout')"]


@pytest.mark.parametrize("value, why", [(None, "(unset)"), ("/nonexistent/python3", "(not an executable file)")])
def test_python_exe_unset_or_missing_is_named(value, why):
    env = {k: v for k, v in os.environ.items() if k != "PYTHON_EXE"}
    if value:
        env["PYTHON_EXE"] = value
    got = tools.missing(env)
    assert len(got) == 1 and got[0].startswith("klayout module under PYTHON_EXE") and got[0].endswith(why), got


def test_kit_missing_is_named(tmp_path):
    assert tools.missing(dict(os.environ, PDK_ROOT=str(tmp_path))) == [
        f"$PDK_ROOT/ihp-sg13g2 (no folder {tmp_path / 'ihp-sg13g2'})"]
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    assert tools.missing(env) == ["$PDK_ROOT/ihp-sg13g2 (PDK_ROOT is unset)"]
    # a kit folder holding only the simulation set-up lacks the DRC/LVS scripts, the PCells and Magic's rc
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    got = tools.missing(dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert len(got) == 1 and "lacks libs.tech/klayout/tech/drc/run_drc.py" in got[0] and "magicrc" in got[0], got


def test_check_tools_prints_one_line_naming_all(tmp_path, bare_python):
    """.ci/check-tools with two planted faults at once: both named, on one line, exit 1."""
    path = _links(tmp_path / "bin", [p for p in tools.PROGRAMS if p != "magic"] + ["bash", "python3"])
    env = dict(os.environ, PATH=str(path), PYTHON_EXE=str(bare_python))
    proc = subprocess.run([str(ROOT / ".ci" / "check-tools")], env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert proc.returncode == 1
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("missing: magic (not on PATH); klayout module under PYTHON_EXE="), proc.stderr
    ok = subprocess.run([str(ROOT / ".ci" / "check-tools")], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert ok.returncode == 0 and ok.stderr == "", ok.stderr


def test_ci_run_stops_before_make_on_a_missing_tool(tmp_path):
    """.ci/run on a PATH without magic (and without make, so a missed fault cannot start the long run)."""
    path = _links(tmp_path / "bin", [p for p in tools.PROGRAMS if p != "magic"] + ["bash", "python3"])
    proc = subprocess.run([str(ROOT / ".ci" / "run")], env=dict(os.environ, PATH=str(path)), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 1, proc.stderr
    assert proc.stderr.splitlines() == ["missing: magic (not on PATH)"] and proc.stdout == ""


def test_ci_run_stops_on_an_old_python(tmp_path):
    """.ci/run with a python3 that is not 3.11 or later: one line, exit 1, nothing else run."""
    path = _links(tmp_path / "bin", ["bash"])
    _script(path, "python3", 'case "$1" in --version) echo "Python 3.10.12";; *) exit 1;; esac')
    proc = subprocess.run([str(ROOT / ".ci" / "run")], env=dict(os.environ, PATH=str(path)), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 1
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ci: python3 >= 3.11") and "Python 3.10.12" in lines[0], proc.stderr


def test_requires_python_matches_tomllib():
    """The package reads TOML with tomllib, new in Python 3.11: pyproject.toml must not promise 3.10."""
    import tomllib
    uses = [f for f in (ROOT / "estrim").rglob("*.py") if "import tomllib" in f.read_text()]
    assert uses
    assert tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["requires-python"] == ">=3.11"


# --- the kit's DRC/LVS run under $PYTHON_EXE, nothing else ---

def test_kit_python_is_python_exe():
    assert _run.kit_python() == os.environ["PYTHON_EXE"]


@pytest.mark.parametrize("value, why", [(None, "(unset)"), ("/nonexistent/python3", "(not an executable file)"),
                                        ("bare", "(no klayout module: ModuleNotFoundError")])
def test_kit_python_refuses_a_python_that_cannot_run_the_kit(monkeypatch, bare_python, value, why):
    if value is None:
        monkeypatch.delenv("PYTHON_EXE", raising=False)
    else:
        monkeypatch.setenv("PYTHON_EXE", str(bare_python) if value == "bare" else value)
    with pytest.raises(EstrimError) as e:
        _run.kit_python()
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("PYTHON_EXE") and why in msg, msg


@pytest.mark.parametrize("cmd", [["drc", "opamp"], ["lvs", "opamp"]])
def test_cli_names_python_exe_in_one_line(tmp_path, bare_python, cmd):
    """`estrim drc|lvs` with a PYTHON_EXE lacking klayout: one 'estrim: error:' line naming it, no traceback,
    before any layout is read or any kit script started."""
    estrim = Path(sys.executable).parent / "estrim"
    for env in ({k: v for k, v in os.environ.items() if k != "PYTHON_EXE"},
                dict(os.environ, PYTHON_EXE=str(bare_python))):
        proc = subprocess.run([str(estrim)] + cmd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        lines = proc.stderr.splitlines()
        assert proc.returncode == 2 and len(lines) == 1, proc.stderr
        assert lines[0].startswith("estrim: error: PYTHON_EXE") and "klayout module" in lines[0], lines


@pytest.mark.parametrize("tool", ["drc", "lvs"])
def test_kit_script_failure_is_one_line_naming_tool_step_and_log(tmp_path, monkeypatch, tool):
    """A PYTHON_EXE that imports klayout but whose kit script run fails (exit 7, no result database):
    one error line naming KLayout's script, the step and the log, which holds the script's output."""
    import klayout.db as kdb
    from estrim import BUILD
    from estrim.signoff.drc import run_drc
    from estrim.signoff.lvs import run_lvs
    real = os.environ["PYTHON_EXE"]
    fake = _script(tmp_path / "bin", "python3",
                   f'if [ "$1" = "-c" ]; then exec "{real}" "$@"; fi\necho "planted kit failure" >&2\nexit 7')
    monkeypatch.setenv("PYTHON_EXE", str(fake))
    ly = kdb.Layout()
    ly.create_cell("probe").shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "probe.gds"
    ly.write(str(gds))
    with pytest.raises(EstrimError) as e:
        if tool == "drc":
            run_drc("tools_fault/drc", gds)
        else:
            (tmp_path / "probe.cdl").write_text(".subckt probe\n.ends\n")
            run_lvs("tools_fault/lvs", gds, tmp_path / "probe.cdl")
    msg = str(e.value)
    script, what = ("run_drc", "DRC") if tool == "drc" else ("run_lvs", "LVS")
    log = BUILD / "tools_fault" / tool / f"{tool}_run" / f"{script}.log"
    assert "\n" not in msg and msg.startswith(f"KLayout {what} ({script}.py, {what} of tools_fault/{tool}) wrote no ")
    assert "(exit 7)" in msg and msg.endswith(f"see {log}"), msg
    assert "planted kit failure" in log.read_text()
