"""Read kit devices out of rendered SPICE subcircuits, so a layout and its CDL follow the simulated
circuit itself rather than a second copy of it.

Only the forms the project's templates write are accepted: `x<name> <nets> <model> k=v ...` for kit
devices and `x<name> <nets> <subckt>` for instances of subcircuits of the same text.  Anything else
inside a subcircuit is an error, so a template change the generator cannot follow fails loudly.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .. import EstrimError

# Kit device -> number of terminals.
KIT_TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rsil": 3, "rppd": 3, "rhigh": 3, "cap_cmim": 2}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u|n|p|m)?$", re.I)
_SCALE = {None: 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}   # to µm for geometry


@dataclass
class Device:
    name: str                 # hierarchical, '_'-joined (xb3/xref -> b3_ref)
    model: str
    nets: tuple
    params: dict              # w, l in µm; ng, m as numbers

    @property
    def kind(self) -> str | None:
        return {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(self.model)


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)     # Device (local names)
    insts: list = field(default_factory=list)       # (name, cell, nets)


def _value(s: str) -> float:
    m = _NUM.match(s)
    if not m:
        raise EstrimError(f"cannot read the number {s!r} in a device line")
    return float(m.group(1)) * _SCALE[(m.group(2) or "").lower() or None]


def parse(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            cur = Subckt(f[1], f[2:])
            subs[cur.name] = cur
            continue
        if low.startswith(".ends"):
            cur = None
            continue
        if cur is None:
            continue
        f = line.split()
        if f[0][0].lower() != "x":
            raise EstrimError(f"subcircuit {cur.name}: the layout generator reads only X lines, not {line!r}")
        kv = {a.split("=", 1)[0].lower(): a.split("=", 1)[1] for a in f[1:] if "=" in a}
        pos = [a for a in f[1:] if "=" not in a]
        model = pos[-1]
        if model in KIT_TERMINALS:
            n = KIT_TERMINALS[model]
            if len(pos) - 1 != n:
                raise EstrimError(f"{cur.name}/{f[0]}: {model} needs {n} nets, has {len(pos) - 1}")
            params = {k: _value(v) for k, v in kv.items()}
            for k in ("w", "l"):
                if k not in params:
                    raise EstrimError(f"{cur.name}/{f[0]}: {model} without {k}=")
            params.setdefault("ng", 1.0)
            params.setdefault("m", 1.0)
            cur.devices.append(Device(f[0][1:], model, tuple(pos[:-1]), params))
        elif kv:
            raise EstrimError(f"{cur.name}/{f[0]}: {model} is no kit device the generator knows")
        else:
            cur.insts.append((f[0][1:], model, tuple(pos[:-1])))
    return subs


def flatten(subs: dict[str, Subckt], top: str) -> dict[str, list[Device]]:
    """Devices of top's instances, grouped by top-level instance ('' for top's own devices).
    Nets: top's nets keep their names; an instance's internal nets become <inst>_<net>."""
    if top not in subs:
        raise EstrimError(f"no subcircuit {top} in the netlist")
    out: dict[str, list[Device]] = {"": list(subs[top].devices)}

    def walk(cell: str, prefix: str, netmap: dict, acc: list, depth: int):
        if depth > 8:
            raise EstrimError("subcircuit nesting too deep (recursive?)")
        sc = subs.get(cell)
        if sc is None:
            raise EstrimError(f"instance of unknown subcircuit {cell}")
        nm = lambda n: netmap.get(n, f"{prefix}{n}")  # noqa: E731
        for d in sc.devices:
            acc.append(Device(f"{prefix}{d.name}", d.model, tuple(nm(n) for n in d.nets), dict(d.params)))
        for name, sub, nets in sc.insts:
            child = subs.get(sub)
            if child is None or len(child.pins) != len(nets):
                raise EstrimError(f"{cell}/{name}: pins of {sub} do not match the instance")
            walk(sub, f"{prefix}{name}_", dict(zip(child.pins, (nm(n) for n in nets))), acc, depth + 1)

    for name, sub, nets in subs[top].insts:
        child = subs.get(sub)
        if child is None or len(child.pins) != len(nets):
            raise EstrimError(f"{top}/{name}: pins of {sub} do not match the instance")
        acc: list = []
        walk(sub, f"{name}_", dict(zip(child.pins, nets)), acc, 0)
        out[name] = acc
    return out
