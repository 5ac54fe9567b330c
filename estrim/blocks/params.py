"""A block's parameter file (params.json beside its sizing script): written by the script, read by all else."""
from __future__ import annotations

import json
from pathlib import Path

from .. import EstrimError


def save(path: Path, result: dict) -> None:
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(f"wrote {path}")


def load(path: Path, block: str) -> dict:
    if not path.is_file():
        raise EstrimError(f"{path} missing: run 'estrim size {block}'")
    return json.loads(path.read_text())
