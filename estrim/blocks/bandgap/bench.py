"""The bandgap's benches: a corner is MOS x HBT x RES sections plus a temperature and supply."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ... import BUILD, EstrimError
from ... import pdk
from ...spice.netlist import render
from ...spice.run import Job
from . import netlist

HERE = Path(__file__).resolve().parent / "benches"
# every bench template (benches/<name>.cir.j2); op: one operating point, the drift sweep's cross-check
BENCHES = ("drift", "psrr", "startup", "mc", "loop", "mc_drift", "op")
# The drift bench's `dc temp` sweeps: 27 °C down to -40 °C and up to 125 °C in 1 °C steps (166 points)
DRIFT_T0, DRIFT_TMIN, DRIFT_TMAX = 27, -40, 125
DRIFT_TEMPS = [float(t) for t in range(DRIFT_TMIN, DRIFT_TMAX + 1)]


def drift_grid(values: list, n_supplies: int) -> np.ndarray:
    """The drift bench's report order (per supply: down sweep from 27 °C, up sweep from 27 °C) as an
    array [temperature index, supply index] over DRIFT_TEMPS."""
    n_down, n_up = DRIFT_T0 - DRIFT_TMIN + 1, DRIFT_TMAX - DRIFT_T0 + 1
    a = np.asarray(values, dtype=float)
    if a.size != n_supplies * (n_down + n_up):
        raise EstrimError(f"drift bench reported {a.size} points, expected {n_supplies * (n_down + n_up)}")
    a = a.reshape(n_supplies, n_down + n_up)
    return np.concatenate([a[:, :n_down][:, ::-1], a[:, n_down + 1:]], axis=1).T
VLOAD = 0.8  # V: the op-amp's m8 diode at 10 µA (VGS at gm/ID 8, L 2 µm) stands here in the standalone benches
NODES = ("vdd", "vref", "ibias", "x1.a", "x1.b", "x1.g", "x1.h0", "x1.h1", "x1.t1", "x1.t2", "x1.t3",
         "x1.tc0b", "x1.tc1b", "x1.ti0m", "x1.ti1m", "x1.tis", "x1.c2", "x1.pg", "x1.tail", "x1.x", "x1.ng", "x1.sp", "x1.sj")


@dataclass(frozen=True)
class Sections:
    """MOS, HBT and RES corner sections; hbt/res None means the kit pairing of estrim.pdk."""
    mos: str
    hbt: str | None = None
    res: str | None = None

    @property
    def hbt_(self):
        return self.hbt or pdk.PAIRING[self.mos]

    @property
    def res_(self):
        return self.res or pdk.PAIRING[self.mos]

    @property
    def name(self) -> str:
        return f"{self.mos}-hbt_{self.hbt_}-res_{self.res_}"

    def lib_lines(self, mismatch: bool = False) -> str:
        c = pdk.Corner(self.mos, 27.0, 3.3)
        text = c.lib_lines(mismatch)
        if self.hbt is None and self.res is None:
            return text
        # The drift grid crosses HBT and RES corners with every MOS corner; pdk pairs them,
        # so only the HBT and RES section names are swapped here.
        sfx = "_mismatch" if mismatch else ""
        out = []
        for line in text.splitlines():
            if "cornerHBT.lib" in line:
                line = line.rsplit(" ", 1)[0] + f" hbt_{self.hbt_}{sfx}"
            elif "cornerRES.lib" in line:
                line = line.rsplit(" ", 1)[0] + f" res_{self.res_}{sfx}"
            out.append(line)
        return "\n".join(out)


def deck(bench: str, sec: Sections, temp: float, vdd: float, p: dict | None = None, mismatch: bool = False,
         code: int = 0, **extra) -> str:
    """code: the TC trim code the instance's tc0/tc1 pins are tied to (to its supply / vss)."""
    if bench not in BENCHES:
        raise EstrimError(f"unknown bandgap bench '{bench}'")
    label = f"{sec.name} {temp:g}C {vdd:g}V"
    text = netlist.include_text(p)
    if bench == "loop":
        text = netlist.include_text(p, broken_loop=True)
    return render(HERE / f"{bench}.cir.j2", bench=bench, label=label, temp=temp, vdd=vdd,
                  libs=sec.lib_lines(mismatch), bandgap=text,
                  vload=VLOAD, nodes=NODES, tc=lambda sup: netlist.tc_nodes(code, sup), code=code, **extra)


def nodeset(temp: float, inst: str = "x1", vref_node: str = "vref") -> str:
    """The .nodeset lines for one estrim_bandgap instance (also used by the op-amp-on-real-bias decks)."""
    return render(HERE / "_nodeset.j2", temp=temp, inst=inst, vref_node=vref_node)


def job(bench: str, sec: Sections, temp: float, vdd: float, p: dict | None = None, tag: str = "", code: int = 0,
        **extra) -> Job:
    sub = f"{tag}/" if tag else ""
    name = f"{sec.name}_{temp:g}C_{vdd:g}V_tc{code}"
    return Job(name=f"bandgap {name} {bench}", deck=deck(bench, sec, temp, vdd, p, code=code, **extra),
               run_dir=BUILD / "bandgap" / "runs" / f"{sub}{name}" / bench)
