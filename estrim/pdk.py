"""The IHP SG13G2 kit: where it is, its corner libraries, and the .spiceinit set-up.

Every simulation in estrim goes through this module so that the kit is found and
set up in exactly one way.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import EstrimError

KIT = "ihp-sg13g2"

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (2.7, 3.3, 3.6)
HBT_CORNERS = ("typ", "bcs", "wcs")
RES_CORNERS = ("typ", "bcs", "wcs")
CAP_CORNERS = ("typ", "bcs", "wcs")

# How the passive and HBT corners pair with the MOS corner.  The op-amp's worst
# speed case is slow transistors driving the largest Cc and load with the largest
# Rz, so "ss" takes the wcs (worst-case speed: high sheet resistance, high C)
# sections and "ff" the bcs ones.  The skewed corners sf/fs stress the balance
# between the two MOS types, not the passives, so they keep typical passives.
PAIRING = {
    "tt": "typ",
    "ss": "wcs",
    "ff": "bcs",
    "sf": "typ",
    "fs": "typ",
}

# The three corners CI holds the table at: typical and the two extremes.
SHORT_CORNERS = ("tt_27C_3v3", "ss_125C_2v7", "ff_m40C_3v6")

_CORNER_RE = re.compile(r"^(tt|ss|ff|sf|fs)_(m?-?\d+)C_(\d)v(\d)$")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise EstrimError(
            f"kit {KIT} not found under PDK_ROOT={root}: set PDK_ROOT to the folder holding {KIT}")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / KIT


def models_dir() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def klayout_path() -> Path:
    return kit_dir() / "libs.tech" / "klayout"


def sim_env() -> dict:
    """Environment for every tool run: the kit is ihp-sg13g2 whatever the shell says."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["KLAYOUT_PATH"] = str(klayout_path())
    return env


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise EstrimError("ngspice not found on PATH: install ngspice 45 or later (Debian's package is 44.2, too old)")
    return exe


def prepare_run_dir(path: Path) -> Path:
    """Make a run directory with the kit's .spiceinit beside the deck."""
    path.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", path / ".spiceinit")
    return path


@dataclass(frozen=True)
class Corner:
    mos: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        t = int(self.temp)
        ts = f"m{-t}" if t < 0 else f"{t}"
        v = f"{self.vdd:.1f}".replace(".", "v")
        return f"{self.mos}_{ts}C_{v}"

    @property
    def passive(self) -> str:
        return PAIRING[self.mos]

    def lib_lines(self, mismatch: bool = False) -> str:
        """The four .lib lines of this corner; with mismatch the kit's _mismatch sections."""
        m = models_dir()
        sfx = "_mismatch" if mismatch else ""
        p = self.passive
        return "\n".join([
            f".lib {m}/cornerMOShv.lib mos_{self.mos}{sfx}",
            f".lib {m}/cornerHBT.lib hbt_{p}{sfx}",
            f".lib {m}/cornerRES.lib res_{p}{sfx}",
            f".lib {m}/cornerCAP.lib cap_{p}{sfx}",
        ])


def parse_corner(name: str) -> Corner:
    m = _CORNER_RE.match(name.strip())
    if not m:
        raise EstrimError(
            f"unknown corner '{name}': write <mos>_<temp>C_<v>v<d>, e.g. ss_125C_2v7 or ff_m40C_3v6, "
            f"mos in {'/'.join(MOS_CORNERS)}")
    mos, t, v1, v2 = m.groups()
    temp = -float(t[1:]) if t.startswith("m") else float(t)
    vdd = float(f"{v1}.{v2}")
    if temp not in TEMPS or vdd not in SUPPLIES:
        raise EstrimError(
            f"unknown corner '{name}': temperature must be one of {TEMPS} °C and supply one of {SUPPLIES} V")
    return Corner(mos, temp, vdd)


def full_grid() -> list[Corner]:
    return [Corner(m, t, v) for m in MOS_CORNERS for t in TEMPS for v in SUPPLIES]


def short_grid() -> list[Corner]:
    return [parse_corner(c) for c in SHORT_CORNERS]
