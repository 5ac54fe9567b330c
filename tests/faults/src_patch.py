"""Deliberate test bugs in the source: unified diffs (tests/faults/src_*.patch) applied to a COPY of the tree.

Each .patch file beside this one starts with lines saying "Deliberate test bug: ..." and what it breaks
(text before the first `diff` line, which `git apply` skips), then a unified diff against the tree's own
files.  plant() applies one to a copy of the tree (estrim.signoff.faults.run_patched makes it under
build/faults/tree/), never to the tree itself; a diff that does not apply cleanly, or that leaves a file
it names unchanged, raises and plants nothing.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from estrim import ROOT, EstrimError

HERE = Path(__file__).resolve().parent
HEADER = "Deliberate test bug:"


def patch_file(name: str) -> Path:
    return HERE / f"{name}.patch"


def targets(text: str) -> list[str]:
    """The files a unified diff changes (its `+++ b/<path>` lines), in order."""
    return [m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", text, re.M)]


def _git_apply(path: Path, tree: Path, check: bool) -> None:
    # GIT_CEILING_DIRECTORIES: the copy sits inside the project's own git checkout (build/); git must
    # not take that for the repository, or it would read the diff's paths against the checkout's root
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.parent))
    cmd = ["git", "apply"] + (["--check"] if check else []) + [str(path)]
    try:
        proc = subprocess.run(cmd, cwd=tree, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as e:
        raise EstrimError(f"cannot apply {path.name}: git does not run ({e.strerror})") from None
    if proc.returncode != 0:
        why = [x.strip() for x in (proc.stderr + proc.stdout).splitlines() if x.strip()]
        raise EstrimError(f"{path.name} does not apply cleanly to the copy {tree}: "
                          f"{'; '.join(why[:2]) or f'git apply exit {proc.returncode}'}")


def plant(name: str, tree: Path | str) -> str:
    """Apply tests/faults/<name>.patch to the copy `tree`; returns what changed (the files)."""
    path = patch_file(name)
    if not path.is_file():
        raise EstrimError(f"planted source fault missing: no {path}")
    text = path.read_text()
    if not text.startswith(HEADER):
        raise EstrimError(f"{path} does not start with '{HEADER}': every planted diff says what it breaks first")
    files = targets(text)
    if not files:
        raise EstrimError(f"{path} changes no file (no '+++ b/<path>' line)")
    tree = Path(tree).resolve()
    if tree == ROOT.resolve() or not (tree / "estrim" / "__init__.py").is_file():
        raise EstrimError(f"{tree} is no copy of the source tree: {name} is applied to copies only")
    missing = [f for f in files if not (tree / f).is_file()]
    if missing:
        raise EstrimError(f"{path.name} does not apply to the copy {tree}: no {', '.join(missing)}")
    before = {f: (tree / f).read_bytes() for f in files}
    _git_apply(path, tree, check=True)
    _git_apply(path, tree, check=False)
    same = [f for f in files if (tree / f).read_bytes() == before[f]]
    if same:
        raise EstrimError(f"{path.name} left {', '.join(same)} unchanged in the copy {tree}")
    return f"{name}: {', '.join(files)}"
