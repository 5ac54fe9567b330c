"""The digest of the tree's sources that decide a result: every table spec.check writes carries it
(field "provenance"), so a table made by other code or parameters than the tree's is seen as stale.

The sources are the committed inputs, never build/: estrim/**/*.py, estrim/**/*.j2, estrim/**/*.json
(the blocks' params.json, the Pelgrom fit) and specs/*.toml.  Each file's path (relative to the
tree) and bytes go into one SHA-256; nothing else (no time, no file dates).
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from . import ROOT

PATTERNS = (("estrim", "**/*.py"), ("estrim", "**/*.j2"), ("estrim", "**/*.json"), ("specs", "*.toml"))


def sources(root: Path | None = None) -> list[Path]:
    """The files the digest covers, sorted by their path relative to root."""
    root = root or ROOT
    files = {p for base, pattern in PATTERNS for p in (root / base).glob(pattern)
             if p.is_file() and "__pycache__" not in p.parts}
    return sorted(files, key=lambda p: p.relative_to(root).as_posix())


def tree_digest(root: Path | None = None) -> str:
    """SHA-256 over the path and bytes of every file of sources(root)."""
    root = root or ROOT
    h = hashlib.sha256()
    for p in sources(root):
        data = p.read_bytes()
        h.update(f"{p.relative_to(root).as_posix()}\0{len(data)}\0".encode())
        h.update(data)
    return h.hexdigest()
