"""gm/ID look-up tables of sg13_hv_nmos / sg13_hv_pmos swept with the kit's models.

One ngspice session per polarity and temperature sweeps VGS at |VDS| = VDD/2 for
a set of channel lengths (one device per length in the same circuit) and writes
gm, ID, gds, Cgg and Vth; cached as .npz under build/gmid/.
"""
from __future__ import annotations

import numpy as np

from .. import BUILD, EstrimError
from .. import pdk
from .run import Job, run_many

LENGTHS = {"n": [0.45, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0],
           "p": [0.40, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0]}
W_UM = 10.0
VDS = 1.65
FIELDS = ("ids", "gm", "gds", "cgg", "vth")


def _deck(pol: str, temp: float, path) -> str:
    dev = f"sg13_hv_{pol}mos"
    lines = [f"* gm/ID sweep {dev} {temp} C", pdk.Corner("tt", temp, 3.3).lib_lines(), ""]
    sgn = 1 if pol == "n" else -1
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {sgn*VDS}")
    saves = []
    for i, L in enumerate(LENGTHS[pol]):
        lines.append(f"xm{i} d g 0 0 {dev} w={W_UM}u l={L}u ng=1 m=1")
        saves += [f"@n.xm{i}.n{dev}[{f}]" for f in FIELDS]
    vmax = 2.0 * sgn
    lines += [".control", f"option temp={temp}", "save " + " ".join(saves),
              f"dc vg 0 {vmax} {0.01*sgn}",
              f"wrdata {path} " + " ".join(saves),
              'echo "@@ done 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


class LUT:
    """Tables per polarity: arrays [len(L), len(VGS)] of ids/W (A/um), gm/ID, gm/gds, fT, vth."""

    def __init__(self, pol: str, temp: float, data: dict):
        self.pol, self.temp = pol, temp
        self.L = np.asarray(data["L"])
        self.vgs = np.asarray(data["vgs"])
        for k in FIELDS:
            setattr(self, k, np.asarray(data[k]))
        self.gmid = self.gm / np.maximum(self.ids, 1e-18)
        self.idw = self.ids / W_UM
        self.gain = self.gm / np.maximum(self.gds, 1e-18)
        self.ft = self.gm / (2 * np.pi * np.maximum(self.cgg, 1e-21))

    def at(self, L: float, gmid: float) -> dict:
        """Interpolate every quantity at a length (nearest tabulated) and a gm/ID."""
        i = int(np.argmin(abs(self.L - L)))
        g = self.gmid[i]
        # gm/ID falls monotonically with VGS above weak inversion; interpolate on that branch
        k0 = int(np.argmax(g))
        x = g[k0:][::-1]
        if not (x[0] <= gmid <= x[-1]):
            raise EstrimError(f"gm/ID {gmid} outside the {self.pol}mos table ({x[0]:.1f}..{x[-1]:.1f}) at L={L}")
        def f(arr):
            return float(np.interp(gmid, x, arr[i][k0:][::-1]))
        return {"L": float(self.L[i]), "vgs": f(np.tile(self.vgs, (len(self.L), 1))), "idw": f(self.idw),
                "gain": f(self.gain), "ft": f(self.ft), "vth": f(self.vth), "cgg_per_w": f(self.cgg) / W_UM}


def load(temps=(27.0, 125.0, -40.0), force=False) -> dict:
    """{(pol, temp): LUT}, from the cache or from fresh ngspice sweeps."""
    out_dir = BUILD / "gmid"
    jobs, want = [], []
    for pol in "np":
        for t in temps:
            npz = out_dir / f"{pol}_{int(t)}.npz"
            want.append((pol, t, npz))
            if force or not npz.is_file():
                run_dir = out_dir / f"run_{pol}_{int(t)}"
                jobs.append((pol, t, npz, Job(f"gmid {pol}mos {t:g}C", _deck(pol, t, "sweep.txt"), run_dir)))
    if jobs:
        run_many([j[3] for j in jobs], label="gmid")
        for pol, t, npz, job in jobs:
            raw = np.loadtxt(job.run_dir / "sweep.txt")
            # wrdata writes (x, y) pairs for every vector
            vgs = np.abs(raw[:, 0])
            cols = raw[:, 1::2]
            nL = len(LENGTHS[pol])
            d = {"L": LENGTHS[pol], "vgs": vgs}
            for fi, f in enumerate(FIELDS):
                d[f] = np.abs(np.array([cols[:, i * len(FIELDS) + fi] for i in range(nL)]))
            np.savez(npz, **d)
    return {(pol, t): LUT(pol, t, dict(np.load(npz))) for pol, t, npz in want}
