"""`estrim spec fuse [--short]`: the read-pattern bench over the corners, held against specs/fuse.toml."""
from __future__ import annotations

import time
from collections import defaultdict

from ...spice.run import run_many
from .. import spec
from . import bench, netlist


def _bits(results: dict, k: int, vdd: float) -> int | None:
    try:
        return sum(int(results[f"b{k}_{i}"][0] > vdd / 2) << i for i in range(8))
    except (KeyError, IndexError):
        return None


def measure(corners, p=None, fault=None, tag="", quiet=False):
    """({row key: {corner: value}}, extras) for the read-pattern bench."""
    p = p or netlist.params()
    pats = bench.patterns()
    jobs = [bench.pattern_job(fc, pats, p, fault=fault, tag=tag) for fc in corners]
    t0 = time.time()
    run_many(jobs, label="fuse", quiet=quiet)
    m, detail = defaultdict(dict), {}
    nan = float("nan")
    for fc, j in zip(corners, jobs):
        r = j.results
        errors, times, currents, idle = 0, [], [], 0.0
        reads = {}
        for k, pat in enumerate(pats):
            got = _bits(r, k, fc.vdd)
            reads[f"{pat:#04x}"] = None if got is None else f"{got:#04x}"
            errors += 8 if got is None else bin(got ^ pat).count("1")
            tp, td = r.get(f"tpor{k}", [nan])[0], r.get(f"tdone{k}", [nan])[0]
            times.append((td - tp) * 1e6)
            q = r.get(f"q{k}", [nan])[0]
            currents.append(-q / (td - tp) / 8 * 1e6)
            idle = max(idle, -r.get(f"iend{k}", [nan])[0] * 1e6)
        m["read_errors"][fc.name] = float(errors)
        m["read_time"][fc.name] = max(times)
        m["read_current"][fc.name] = max(currents)
        m["idle_current"][fc.name] = idle
        detail[fc.name] = {"reads": reads}
    extras = {"wall_s": time.time() - t0, "patterns": [f"{x:#04x}" for x in pats], "fault": fault,
              "per_corner": detail, "bands": {"intact": p["link"], "blown": p["blown"], "ref": p["ref"]}}
    return dict(m), extras


def run(corners, p=None, fault=None, tag="", out_name="spec.json", quiet=False):
    """Returns (ok, rows, extras) and writes build/fuse/<out_name>."""
    measured, extras = measure(corners, p, fault, tag, quiet)
    ok, rows = spec.check("fuse", measured, extras, out_name=out_name,
                          title=f"fuse specification: {len(corners)} corners" + (f", planted fault {fault}" if fault else ""))
    return ok, rows, extras
