"""The datasheet: docs/datasheet.md and its plots, generated from the JSON results of the last run."""
from __future__ import annotations

import datetime
import json
from pathlib import Path

import numpy as np

from .. import BUILD, ROOT, EstrimError, pdk
from ..blocks import spec
from ..blocks.opamp import netlist
from ..spice.netlist import render

HERE = Path(__file__).resolve().parent
DOCS = ROOT / "docs"
TYP = "tt_27C_3v3"


def _fmt(v):
    if v is None:
        return ""
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def _plots(op: dict) -> list[tuple[str, str]]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = BUILD / "opamp" / "runs" / TYP
    out = []
    DOCS.mkdir(exist_ok=True)
    lg = runs / "loopgain" / "loopgain.txt"
    if lg.is_file():
        d = np.loadtxt(lg)
        fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
        a1.semilogx(d[:, 0], d[:, 1]); a1.set_ylabel("|T| (dB)"); a1.axhline(0, color="k", lw=0.5); a1.grid(True)
        a2.semilogx(d[:, 2], d[:, 3]); a2.set_ylabel("phase T (deg)"); a2.set_xlabel("frequency (Hz)"); a2.grid(True)
        fig.suptitle(f"Loop gain, unity buffer, 1 pF, {TYP}")
        fig.savefig(DOCS / "opamp_loopgain.png", dpi=90); plt.close(fig)
        out.append(("opamp_loopgain.png", f"Loop gain (Tian probe) at {TYP}"))
    nz = runs / "noise" / "noise.txt"
    if nz.is_file():
        d = np.loadtxt(nz)
        fig, ax = plt.subplots(figsize=(6, 3.5))
        ax.loglog(d[:, 0], d[:, 1] * 1e9); ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("nV/√Hz"); ax.grid(True, which="both")
        ax.set_title(f"Input-referred noise, {TYP}")
        fig.savefig(DOCS / "opamp_noise.png", dpi=90); plt.close(fig)
        out.append(("opamp_noise.png", f"Input-referred noise density at {TYP}"))
    sl = runs / "slew" / "slew.txt"
    if sl.is_file():
        d = np.loadtxt(sl)
        fig, ax = plt.subplots(figsize=(6, 3.5))
        ax.plot(d[:, 0] * 1e6, d[:, 1]); ax.set_xlabel("time (µs)"); ax.set_ylabel("out (V)"); ax.grid(True)
        ax.set_title(f"1 V step, unity buffer, 1 pF, {TYP}")
        fig.savefig(DOCS / "opamp_slew.png", dpi=90); plt.close(fig)
        out.append(("opamp_slew.png", f"Large-signal step at {TYP}"))
    vals = op.get("offset_mc_mV", {}).get(TYP, {}).get("values")
    if vals:
        fig, ax = plt.subplots(figsize=(6, 3.5))
        ax.hist(vals, bins=25); ax.set_xlabel("offset (mV)"); ax.set_ylabel("runs")
        ax.set_title(f"Untrimmed offset, {len(vals)} runs, {TYP}")
        fig.savefig(DOCS / "opamp_offset_hist.png", dpi=90); plt.close(fig)
        out.append(("opamp_offset_hist.png", f"Untrimmed offset histogram at {TYP}"))
    return out


def _bandgap_plot() -> list[tuple[str, str]]:
    """VREF against temperature at every drift section at 3.3 V, from the drift benches' own output
    (two `dc temp` sweeps from 27 C: down to -40, up to 125, 1 C steps)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # each section's deck at its trimmed TC code (the spec run's choice; code 0 when no run says)
    import json
    spec = BUILD / "bandgap" / "spec.json"
    trim = json.loads(spec.read_text()).get("detail", {}).get("trim", {}) if spec.is_file() else {}
    logs = sorted(log for log in (BUILD / "bandgap" / "runs").glob("*_27C_3.3V_tc*/drift/ngspice.log")
                  if log.parts[-3].endswith(f"_tc{trim.get(log.parts[-3].split('_27C_')[0], {}).get('code', 0)}"))
    temps = np.concatenate([np.arange(27, -41, -1), np.arange(27, 126, 1)])
    fig, ax = plt.subplots(figsize=(6.5, 4))
    n = 0
    for log in logs:
        v = [float(l.split()[2]) for l in log.read_text().splitlines() if l.startswith("@@ vref ")]
        if len(v) != len(temps):
            continue
        order = np.argsort(temps, kind="stable")
        ax.plot(temps[order], np.array(v)[order] * 1e3, lw=1, label=log.parts[-3].replace("_27C_3.3V", ""))  # section and TC code
        n += 1
    if not n:
        plt.close(fig)
        return []
    ax.set_xlabel("temperature (C)"); ax.set_ylabel("VREF (mV)"); ax.grid(True)
    if n <= 9:
        ax.legend(fontsize=7)
    ax.set_title(f"Bandgap VREF against temperature, 3.3 V, {n} sections, TC trimmed", fontsize=10)
    fig.savefig(DOCS / "bandgap_vref_temp.png", dpi=90); plt.close(fig)
    return [("bandgap_vref_temp.png", f"VREF against temperature, {n} sections at 3.3 V")]


def _top_plots(top: dict) -> list[tuple[str, str]]:
    """Offset before/after trim per corner, and the power-up read timing, from the top-level bench."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = []
    hist = top.get("histogram_mV") or {}
    if hist:
        fig, axes = plt.subplots(1, len(hist), figsize=(4 * len(hist), 3.2), squeeze=False)
        for ax, (c, h) in zip(axes[0], hist.items()):
            ax.hist(h["before"], bins=20, alpha=0.6, label="untrimmed")
            ax.hist(h["after"], bins=20, alpha=0.8, label="trimmed")
            ax.set_title(c, fontsize=9); ax.set_xlabel("offset (mV)"); ax.legend(fontsize=7)
        axes[0][0].set_ylabel("samples")
        fig.tight_layout(); fig.savefig(DOCS / "top_offset_hist.png", dpi=90); plt.close(fig)
        out.append(("top_offset_hist.png", f"Offset before and after trim, {top.get('mc_runs')} samples per corner "
                                           "(power-up, fuse read, trim, transistor level)"))
    wave = BUILD / "top" / "runs" / TYP / "nominal" / "wave0.txt"
    if wave.is_file():
        d = np.loadtxt(wave)
        t = d[:, 0] * 1e6
        col = lambda k: d[:, 2 * k + 1]
        fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5))
        a1.plot(t, col(0), label="vdd"); a1.plot(t, col(1), label="read_done")
        a1.plot(t, col(10), label="vref"); a1.set_ylabel("V"); a1.legend(fontsize=7); a1.grid(True)
        for k in range(8):
            a2.plot(t, col(2 + k), label=f"fuse{k}")
        a2.set_ylabel("V"); a2.set_xlabel("time (us)"); a2.legend(fontsize=6, ncol=4); a2.grid(True)
        fig.suptitle(f"Power-up and fuse read at {TYP} (pattern 0x5F)")
        fig.savefig(DOCS / "top_read_timing.png", dpi=90); plt.close(fig)
        out.append(("top_read_timing.png", f"Supply ramp, POR, fuse read and latched bits at {TYP}"))
    return out


def _run_line(blk: dict) -> str:
    """How big the run behind a block's table was, so a short run is never read as the full one."""
    parts = []
    n = blk.get("n_corners") or len(blk.get("per_corner") or blk.get("corners") or [])
    if n:
        parts.append(f"{n} corners" if not blk.get("per_corner") else f"{n} corner and ramp cases")
    if blk.get("drift_sections"):
        parts.append(f"{len(blk['drift_sections'])} drift sections")
    if blk.get("mc_runs"):
        parts.append(f"Monte Carlo {blk['mc_runs']} runs (seed {blk.get('mc_seed')})")
    if blk.get("n_current_corners"):
        parts.append(f"supply current at {blk['n_current_corners']} corners")
    if blk.get("wall_s"):
        parts.append(f"wall time {blk['wall_s']:.0f} s")
    if blk.get("decks_reused"):
        parts.append(f"{blk['decks_reused']} of {blk['decks']} decks reused from an earlier run of the identical deck "
                     f"(their time not counted)")
    return "Run: " + ", ".join(parts) + "." if parts else ""


def _normalise(blocks) -> None:
    """Every row with every field the template reads: spec.check writes "pending" and "info" only
    where they hold, and a row not measured has no value."""
    for blk in blocks:
        for r in blk.get("rows", []):
            r.setdefault("pending", False)
            r.setdefault("info", False)
            for k in ("min", "typ", "max", "value", "corner", "post", "post_ok"):
                r.setdefault(k, None)


def generate() -> Path:
    path = BUILD / "opamp" / "spec.json"
    if not path.is_file():
        raise EstrimError(f"{path} missing: run 'estrim spec opamp' before the datasheet")
    op = json.loads(path.read_text())
    p = netlist.params()
    va_json = BUILD / "opamp" / "veriloga" / "veriloga.json"
    others = {}
    for blk in ("bandgap", "fuse", "trimdac", "top"):
        f = BUILD / blk / "spec.json"
        if f.is_file():
            others[blk] = json.loads(f.read_text())
            others[blk]["run_line"] = _run_line(others[blk])
    post_path = BUILD / "opamp" / "spec_postlayout.json"
    post = json.loads(post_path.read_text()) if post_path.is_file() else None
    if post:
        by_key = {r["key"]: r for r in post["rows"]}
        for r in op["rows"]:
            pr = by_key.get(r["key"], {})
            r["post"] = pr.get("value")
            r["post_ok"] = pr.get("pass")
    _normalise([op, *others.values()])
    revisions = "; ".join(f"{r['figure']}: {r['limit']} {r['unit']} ({r['reason']})" for r in op["rows"]
                          if not r.get("pending") and isinstance(r.get("limit"), (int, float))
                          and r["brief_limit"] != "none" and str(r["limit"]) not in r["brief_limit"])
    text = render(HERE / "datasheet.md.j2", op=op, fmt=_fmt, plots=_plots(op), kit=pdk.KIT,
                  generated=datetime.date.today().isoformat(), post=post, ibias_ua=p["ibias"] * 1e6,
                  cc_pf=p["passives"]["cc"]["value"] * 1e12, rz_k=p["passives"]["rz"]["value"] / 1e3,
                  va=json.loads(va_json.read_text()) if va_json.is_file() else None, others=others,
                  revisions=revisions, top_plots=_top_plots(others["top"]) if "top" in others else [],
                  bandgap_plots=_bandgap_plot(), open_rows=spec.open_rows())
    DOCS.mkdir(exist_ok=True)
    out = DOCS / "datasheet.md"
    out.write_text(text)
    print(f"wrote {out}")
    return out
