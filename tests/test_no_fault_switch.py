"""Planted faults live outside the product: estrim/ holds no fault parameter, branch or template switch
(a planted bug is a file of tests/faults/ applied to a copy), and the source diffs of tests/faults/ are
applied to copies of the tree only, refused loudly when they do not apply."""
import re
import shutil
from pathlib import Path

import pytest

from estrim import ROOT, EstrimError
from estrim.signoff import faults

PATTERN = re.compile(r"\bfault *=|\bfault:|FAULTS|sign_swapped|swap_sign|trim_fault|open_heads|shift_spine"
                     r"|if fault\b|fault *==")


def switch_lines(root: Path) -> list[str]:
    """Every line of every file under root (caches aside) that PATTERN finds, as 'path:line: text'.
    A file that is not UTF-8 text cannot be scanned and is listed as such (a hit, never skipped)."""
    out = []
    files = [p for p in sorted(root.rglob("*")) if p.is_file() and "__pycache__" not in p.parts]
    assert files, f"nothing to scan under {root}"
    for p in files:
        try:
            text = p.read_text(encoding="utf-8")
        except UnicodeDecodeError:
            out.append(f"{p.relative_to(root)}: not UTF-8 text, not scanned")
            continue
        out += [f"{p.relative_to(root)}:{i}: {line.strip()}" for i, line in enumerate(text.splitlines(), 1)
                if PATTERN.search(line)]
    return out


def test_the_scan_finds_a_planted_switch(tmp_path):
    # written for this test: a clean module, then each kind of switch the scan must find
    (tmp_path / "pkg").mkdir()
    clean = tmp_path / "pkg" / "ok.py"
    clean.write_text('"""A planted-fault campaign reads faults from tests/faults."""\ndef run(faults, out=None):\n'
                     '    return [f for f in faults]\n')
    assert switch_lines(tmp_path / "pkg") == []
    for text in ("def build(out=None, fault=None):\n", "FAULTS = (None, 'x')\n", "{% if fault == 'ref_open' %}\n",
                 "def f(fault: str):\n", "trim(v, t, sign_swapped=True)\n", "x = 1 if fault else 0\n"):
        bad = tmp_path / "pkg" / "bad.py"
        bad.write_text(text)
        found = switch_lines(tmp_path / "pkg")
        assert found == [f"bad.py:1: {text.strip()}"], (text, found)
    (tmp_path / "pkg" / "bad.py").write_bytes(b"\xff\xfe\x00")
    assert switch_lines(tmp_path / "pkg") == ["bad.py: not UTF-8 text, not scanned"]


def test_no_fault_switch_in_the_product():
    # Passes once no block keeps a fault switch: the layout ones are removed by another change.
    found = switch_lines(ROOT / "estrim")
    assert not found, "fault switches in estrim/:\n" + "\n".join(found)


# --- the source diffs of tests/faults/ and the copies they are applied to ---------------------------------

PATCHES = sorted(p.stem for p in (ROOT / "tests" / "faults").glob("src_*.patch"))


def test_every_source_patch_says_what_it_breaks_first():
    assert PATCHES, "no tests/faults/src_*.patch"
    for name in PATCHES:
        text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
        head = text[:text.index("\ndiff --git ")]
        assert head.startswith("Deliberate test bug: ") and "It breaks" in head, name


def test_the_copy_imports_its_own_estrim_and_returns_json():
    tree = faults.copy_tree(faults.TREE / "test_copy")
    assert not (tree / "build").exists() and (tree / "specs").is_dir()
    assert not list(tree.rglob("__pycache__"))
    got = faults.run_in_tree(tree, "import estrim, numpy\nresult = [str(estrim.ROOT), str(estrim.BUILD), numpy.float64(0.5)]")
    assert got == [str(tree.resolve()), str(tree.resolve() / "build"), 0.5]


def test_an_error_in_the_copy_is_one_clear_error():
    tree = faults.copy_tree(faults.TREE / "test_copy")
    with pytest.raises(EstrimError, match=r"in the copy .*: fuse links: need 8 resistances, got 1$"):
        faults.run_in_tree(tree, "from estrim.blocks.fuse import netlist\nresult = netlist.subckt(links=[1.0])")
    with pytest.raises(EstrimError, match=r"ended with exit 1 and no result: ZeroDivisionError"):
        faults.run_in_tree(tree, "result = 1 / 0")
    with pytest.raises(EstrimError, match="set no `result`"):
        faults.run_in_tree(tree, "x = 1")
    with pytest.raises(EstrimError, match="the result is no JSON"):
        faults.run_in_tree(tree, "result = object()")
    shutil.rmtree(tree / "estrim")
    with pytest.raises(EstrimError, match="no copy of the source tree"):
        faults.run_in_tree(tree, "result = 1")


def test_estrim_from_outside_the_copy_is_refused():
    # a module written for this test, put into the copy, that registers an estrim module loaded from the tree
    tree = faults.copy_tree(faults.TREE / "test_copy")
    (tree / "estrim" / "blocks" / "outside.py").write_text(
        "import importlib.util, sys\n"
        f"spec = importlib.util.spec_from_file_location('estrim.blocks.elsewhere', {str(ROOT / 'estrim' / 'pdk.py')!r})\n"
        "mod = importlib.util.module_from_spec(spec)\nsys.modules['estrim.blocks.elsewhere'] = mod\n")
    with pytest.raises(EstrimError, match="estrim modules imported from outside the copy: estrim.blocks.elsewhere"):
        faults.run_in_tree(tree, "import estrim.blocks.outside\nresult = 1")


def test_a_patch_that_no_longer_applies_is_refused():
    src = faults.planted("src_patch")
    # the target line of each diff changed in the copy: git apply refuses, nothing is planted
    for name in PATCHES:
        tree = faults.copy_tree(faults.TREE / "test_stale")
        text = src.patch_file(name).read_text()
        target = src.targets(text)[0]
        removed = next(l[1:] for l in text.splitlines() if l.startswith("-") and not l.startswith("---"))
        f = tree / target
        before = f.read_text()
        assert removed in before, (name, removed)
        f.write_text(before.replace(removed, removed + "  # changed since the diff was written"))
        stale = {t: (tree / t).read_bytes() for t in src.targets(text)}
        with pytest.raises(EstrimError, match=rf"^{name}\.patch does not apply cleanly to the copy "):
            src.plant(name, tree)
        assert {t: (tree / t).read_bytes() for t in stale} == stale, name   # nothing half-applied
    # a diff whose file the copy lacks; a name with no diff file
    tree = faults.copy_tree(faults.TREE / "test_stale")
    (tree / src.targets(src.patch_file(PATCHES[0]).read_text())[0]).unlink()
    with pytest.raises(EstrimError, match=r"does not apply to the copy .*: no estrim/"):
        src.plant(PATCHES[0], tree)
    with pytest.raises(EstrimError, match="planted source fault missing"):
        src.plant("src_no_such_fault", tree)
    with pytest.raises(EstrimError, match="planted source fault missing"):
        faults.run_patched("src_no_such_fault", "result = 1", name="test_stale")


def test_a_patch_is_never_applied_to_the_tree_itself(monkeypatch, tmp_path):
    src = faults.planted("src_patch")
    with pytest.raises(EstrimError, match="is no copy of the source tree"):
        src.plant(PATCHES[0], ROOT)
    # written for this test: a diff without the header that says what it breaks
    body = src.patch_file(PATCHES[0]).read_text()
    monkeypatch.setattr(src, "HERE", tmp_path)
    (tmp_path / "src_headless.patch").write_text(body[body.index("diff --git"):])
    tree = faults.copy_tree(faults.TREE / "test_stale")
    with pytest.raises(EstrimError, match="does not start with 'Deliberate test bug:'"):
        src.plant("src_headless", tree)
    # a diff that git reports as applied but that changed nothing (as when git takes the copy for a part
    # of the project's checkout and skips its paths) is refused
    monkeypatch.setattr(src, "HERE", ROOT / "tests" / "faults")
    monkeypatch.setattr(src, "_git_apply", lambda path, tree, check: None)
    with pytest.raises(EstrimError, match=rf"^{PATCHES[0]}\.patch left estrim/\S+ unchanged in the copy "):
        src.plant(PATCHES[0], tree)
