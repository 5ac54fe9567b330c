"""estrim: a fuse-trimmed two-stage Miller op-amp subsystem on IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SPECS = ROOT / "specs"


class EstrimError(Exception):
    """An error the user can fix; the CLI prints it as one line."""
