"""Jinja2 rendering shared by every block: templates next to the block, the mismatch wrappers, subcircuit pins."""
from __future__ import annotations

import json
import re
from pathlib import Path
from types import SimpleNamespace

import jinja2

from .. import EstrimError

HERE = Path(__file__).resolve().parent
PELGROM = HERE / "pelgrom.json"


def _ns(obj):
    if isinstance(obj, dict):
        return SimpleNamespace(**{k: _ns(v) for k, v in obj.items()})
    return obj


def render(template: Path, **ctx) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(template.parent)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    return env.get_template(template.name).render(**ctx)


def pelgrom() -> dict:
    if not PELGROM.is_file():
        raise EstrimError(f"{PELGROM} missing: run 'estrim pelgrom' to fit the kit's mismatch")
    return json.loads(PELGROM.read_text())


def mos_wrappers(coeffs: dict | None = None) -> str:
    return render(HERE / "mosmm.spice.j2", p=(coeffs or pelgrom()))


def subckt_pins(text: str, name: str) -> list[str]:
    """The pin list of `.subckt name` in a SPICE/CDL text (any case); name=value parameters are not pins."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise EstrimError(f"no subcircuit {name} in the netlist")
    return [t for t in m.group(1).split() if "=" not in t]
