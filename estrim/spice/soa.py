"""Device voltages against the kit rating: the worst |VDS|, |VGS|, |VGD| over a set of MOS."""
from __future__ import annotations

import math


def worst(devices, volts: dict[str, float]) -> tuple[float, str]:
    """devices: (name, (drain, gate, source)) pairs; volts: node -> V.  Returns the worst magnitude and
    'name VXX'; NaN and the device named if one of its nodes was not measured."""
    top, who = 0.0, ""
    for dev, (d, g, s) in devices:
        try:
            vd, vg, vs = volts[d], volts[g], volts[s]
        except KeyError as e:
            return math.nan, f"{dev}: node {e} not measured"
        for label, val in (("VDS", vd - vs), ("VGS", vg - vs), ("VGD", vg - vd)):
            if val != val:
                return math.nan, f"{dev} {label}: not measured"
            if abs(val) > top:
                top, who = abs(val), f"{dev} {label}"
    return top, who
