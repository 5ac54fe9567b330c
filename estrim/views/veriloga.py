"""The op-amp's Verilog-A model, its parameters filled from measured figures, compiled with OpenVAF."""
from __future__ import annotations

import json
import math
import shutil
import subprocess
from pathlib import Path

from .. import BUILD, EstrimError
from ..blocks.opamp import netlist
from ..spice.netlist import render

HERE = Path(__file__).resolve().parent
TYP = "tt_27C_3v3"


def figures_from_spec(path: Path | None = None) -> dict:
    """Typical figures from a checker run (build/opamp/spec.json)."""
    path = path or BUILD / "opamp" / "spec.json"
    if not path.is_file():
        raise EstrimError(f"{path} missing: run 'estrim spec opamp' first")
    try:
        data = json.loads(path.read_text())
        rows = {r["key"]: r for r in data["rows"] if not r.get("pending")}
    except (ValueError, KeyError, TypeError) as e:
        raise EstrimError(f"{path} is no table of 'estrim spec opamp' ({type(e).__name__}: {e}): run it again") from None
    if TYP not in data.get("per_corner", {}):
        raise EstrimError(f"{path} holds no {TYP} corner: run the checker with it")
    pc = data["per_corner"][TYP]

    def num(where, v):
        if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v:
            raise EstrimError(f"{path}: {where} is {v!r}, not a measured number: run 'estrim spec opamp' again")
        return float(v)
    typ = {k: num(f"row {k} typ", rows.get(k, {}).get("typ"))
           for k in ("dc_gain", "ugb", "phase_margin", "noise", "slew_rise", "slew_fall", "current")}
    return typ | {"swing_lo": num(f"per_corner {TYP} swing_lo", pc.get("swing_lo")),
                  "swing_hi": num(f"per_corner {TYP} swing_hi", pc.get("swing_hi")),
                  "offset_mean_mv": num(f"offset_mc_mV {TYP} mean", data.get("offset_mc_mV", {}).get(TYP, {}).get("mean")),
                  "vdd": 3.3}


def model_params(fig: dict, p: dict | None = None) -> dict:
    p = p or netlist.params()
    a0 = 10 ** (fig["dc_gain"] / 20)
    ugb = fig["ugb"] * 1e6
    # the zero from Rz and Cc (hand analysis values), then p2 chosen so the model's PM equals the measured one
    cc, rz = p["passives"]["cc"]["value"], p["passives"]["rz"]["value"]
    gm6 = p["choices"]["gmid_load"] * p["choices"]["k_sink"] * p["ibias"]
    fz = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
    lag = 90 - fig["phase_margin"] + math.degrees(math.atan(ugb / fz))
    if not 0 < lag < 89:
        raise EstrimError(f"measured PM {fig['phase_margin']:.1f} deg cannot be modelled with the Rz-Cc zero")
    fp2 = ugb / math.tan(math.radians(lag))
    # with p2 near the UGB, the unity crossing of a0*p1/(s*(1+s/p2)) moves; solve p1 for the measured UGB
    mag = math.hypot(1, ugb / fp2) / math.hypot(1, ugb / fz)
    fp1 = ugb * mag / a0
    return {"a0": a0, "fp1": fp1, "fp2": fp2, "fz": fz, "vos": fig["offset_mean_mv"] * 1e-3,
            "en": fig["noise"] * 1e-9, "sr": min(fig["slew_rise"], fig["slew_fall"]) * 1e6,
            "dvlo": fig["swing_lo"], "dvhi": fig["vdd"] - fig["swing_hi"], "idd": fig["current"] * 1e-6}


def write(params: dict, out_dir: Path, source: str) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    va = out_dir / "estrim_opamp.va"
    va.write_text(render(HERE / "estrim_opamp.va.j2", source=source, **params))
    return va


def compile_osdi(va: Path) -> Path:
    exe = shutil.which("openvaf")
    if exe is None:
        raise EstrimError("openvaf not found on PATH: install OpenVAF to compile the Verilog-A model")
    osdi = va.with_suffix(".osdi")
    osdi.unlink(missing_ok=True)
    log = va.with_suffix(".openvaf.log")
    cmd = [exe, str(va), "-o", str(osdi)]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as e:
        log.write_text("$ " + " ".join(cmd) + f"\n{e}\n")
        raise EstrimError(f"openvaf ({exe}) did not start for the Verilog-A compile of {va.name}: {e.strerror}; "
                          f"see {log}") from None
    log.write_text("$ " + " ".join(cmd) + "\n" + r.stdout + "\n--- stderr ---\n" + r.stderr + f"\n--- exit {r.returncode}\n")
    wrote = osdi.is_file() and osdi.stat().st_size > 0
    if r.returncode != 0 or not wrote:
        raise EstrimError(f"openvaf (Verilog-A compile of {va.name}) exited {r.returncode}"
                          f"{'' if wrote else (' and wrote an empty OSDI' if osdi.is_file() else ' and wrote no OSDI')}"
                          f"; see {log}")
    return osdi


def bench_include(osdi: Path) -> str:
    """Text that stands in for the op-amp's include in a bench: the OSDI model wrapped as estrim_opamp."""
    return "\n".join([f".model estrim_va estrim_opamp_va", ".subckt estrim_opamp inp inn out vdd vss ibias",
                      "nva inp inn out vdd vss ibias estrim_va", ".ends estrim_opamp"])


def osdi_preamble(osdi: Path) -> str:
    return f".control\npre_osdi {osdi}\n.endc\n"


# How close the model must come to the transistor level at typical (absolute for dB/deg/V, relative otherwise)
TOLERANCE = {"dc_gain": ("abs", 1.0), "ugb": ("rel", 0.10), "phase_margin": ("abs", 5.0),
             "slew": ("rel", 0.15), "swing_lo": ("abs", 0.05), "swing_hi": ("abs", 0.05)}


def simulate_model(osdi: Path, tag: str = "va") -> dict:
    from ..pdk import parse_corner
    from ..blocks.opamp import bench
    from ..spice.run import run_many
    c = parse_corner(TYP)
    jobs = [bench.job(b, c, tag=tag, opamp_text=bench_include(osdi), preamble=osdi_preamble(osdi))
            for b in ("loopgain", "slew", "closedloop")]
    run_many(jobs, label="veriloga", quiet=True)
    r = {k: v[0] for j in jobs for k, v in j.results.items()}
    want = ("dc_gain", "ugb", "phase_margin", "slew_rise", "slew_fall", "swing_lo", "swing_hi")
    lost = [k for k in want if not isinstance(r.get(k), float) or r[k] != r[k]]
    if lost:
        raise EstrimError(f"the Verilog-A model's benches at {TYP} measured no {', '.join(lost)} "
                          f"(see the ngspice.log under {jobs[0].run_dir.parent})")
    return {"dc_gain": r["dc_gain"], "ugb": r["ugb"] / 1e6, "phase_margin": r["phase_margin"],
            "slew": min(r["slew_rise"], r["slew_fall"]), "swing_lo": r["swing_lo"], "swing_hi": r["swing_hi"]}


def compare(fig: dict, model: dict) -> list[dict]:
    ref = dict(fig, slew=min(fig["slew_rise"], fig["slew_fall"]))
    rows = []
    for k, (kind, tol) in TOLERANCE.items():
        err = model[k] - ref[k]
        dev = abs(err) / abs(ref[k]) if kind == "rel" else abs(err)
        rows.append({"figure": k, "transistor": ref[k], "model": model[k], "tolerance": tol, "kind": kind,
                     "ok": dev <= tol})
    return rows


def build(fig: dict | None = None, out_dir: Path | None = None, source: str = "build/opamp/spec.json") -> dict:
    """Generate, compile and check the model; returns {'va', 'osdi', 'params', 'rows', 'ok'}."""
    fig = fig or figures_from_spec()
    out_dir = out_dir or BUILD / "opamp" / "veriloga"
    params = model_params(fig)
    va = write(params, out_dir, source)
    osdi = compile_osdi(va)
    rows = compare(fig, simulate_model(osdi))
    print(f"\n{'figure':14s} {'transistor':>11s} {'model':>11s} {'tolerance':>10s} result")
    for r in rows:
        tol = f"{r['tolerance']*100:.0f} %" if r["kind"] == "rel" else f"{r['tolerance']:g}"
        print(f"{r['figure']:14s} {r['transistor']:11.4g} {r['model']:11.4g} {tol:>10s} {'PASS' if r['ok'] else 'FAIL'}")
    res = {"va": str(va), "osdi": str(osdi), "params": params, "rows": rows, "ok": all(r["ok"] for r in rows)}
    (out_dir / "veriloga.json").write_text(json.dumps(res, indent=1) + "\n")
    return res
