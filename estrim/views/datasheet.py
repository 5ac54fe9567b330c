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
# The blocks whose sign-off tables the datasheet states, besides the op-amp's
OTHERS = ("bandgap", "fuse", "trimdac", "top")


def _need(path: Path, command: str) -> Path:
    """Every input of the datasheet (table, plot data, run log) must exist: a missing one is one
    EstrimError line naming the file and the command that makes it, never a section left out."""
    if not path.is_file():
        raise EstrimError(f"datasheet input missing: {path} (made by '{command}')")
    return path


def _table(path: Path, command: str, fields: tuple = ()) -> dict:
    """A JSON result the datasheet reads, with the fields it reads from it."""
    _need(path, command)
    try:
        t = json.loads(path.read_text())
    except ValueError as e:
        raise EstrimError(f"datasheet input {path} is not JSON ({e}): run '{command}' again") from None
    if not isinstance(t, dict):
        raise EstrimError(f"datasheet input {path} is not a result of '{command}': run it again")
    missing = [f for f in fields if t.get(f) in (None, {}, [])]
    if missing:
        raise EstrimError(f"datasheet input {path} lacks {', '.join(missing)}: run '{command}' again")
    return t


def _column_file(path: Path, command: str, columns: int) -> np.ndarray:
    """A plot's data (ngspice wrdata columns): at least two rows of `columns` numbers."""
    _need(path, command)
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise EstrimError(f"datasheet input {path} is not a table of numbers ({e}): run '{command}' again") from None
    if d.shape[0] < 2 or d.shape[1] < columns:
        raise EstrimError(f"datasheet input {path} holds {d.shape[0]} rows of {d.shape[1]} columns, "
                          f"{columns} columns and two rows at least expected: run '{command}' again")
    return d


def _fmt(v):
    if v is None:
        return ""
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def _opamp_data(op: dict) -> dict:
    """What the op-amp's plots at typical are drawn from, the spec run's own output (every one required)."""
    runs = BUILD / "opamp" / "runs" / TYP
    made_by = "estrim spec opamp"
    vals = op["offset_mc_mV"].get(TYP, {}).get("values") or []
    if len(vals) < 2:
        raise EstrimError(f"datasheet input {BUILD / 'opamp' / 'spec.json'} holds {len(vals)} offset Monte Carlo values "
                          f"at {TYP}, none to plot: run '{made_by}' (with Monte Carlo) again")
    return {"offsets": vals} | {b: _column_file(runs / b / f"{b}.txt", made_by, n)
                                for b, n in (("loopgain", 4), ("noise", 2), ("slew", 2))}


def _plots(data: dict) -> list[tuple[str, str]]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    loop, noise, slew, vals = data["loopgain"], data["noise"], data["slew"], data["offsets"]
    DOCS.mkdir(exist_ok=True)

    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    a1.semilogx(loop[:, 0], loop[:, 1]); a1.set_ylabel("|T| (dB)"); a1.axhline(0, color="k", lw=0.5); a1.grid(True)
    a2.semilogx(loop[:, 2], loop[:, 3]); a2.set_ylabel("phase T (deg)"); a2.set_xlabel("frequency (Hz)"); a2.grid(True)
    fig.suptitle(f"Loop gain, unity buffer, 1 pF, {TYP}")
    fig.savefig(DOCS / "opamp_loopgain.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.loglog(noise[:, 0], noise[:, 1] * 1e9); ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("nV/√Hz")
    ax.grid(True, which="both"); ax.set_title(f"Input-referred noise, {TYP}")
    fig.savefig(DOCS / "opamp_noise.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(slew[:, 0] * 1e6, slew[:, 1]); ax.set_xlabel("time (µs)"); ax.set_ylabel("out (V)"); ax.grid(True)
    ax.set_title(f"1 V step, unity buffer, 1 pF, {TYP}")
    fig.savefig(DOCS / "opamp_slew.png", dpi=90); plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.hist(vals, bins=25); ax.set_xlabel("offset (mV)"); ax.set_ylabel("runs")
    ax.set_title(f"Untrimmed offset, {len(vals)} runs, {TYP}")
    fig.savefig(DOCS / "opamp_offset_hist.png", dpi=90); plt.close(fig)
    return [("opamp_loopgain.png", f"Loop gain (Tian probe) at {TYP}"),
            ("opamp_noise.png", f"Input-referred noise density at {TYP}"),
            ("opamp_slew.png", f"Large-signal step at {TYP}"),
            ("opamp_offset_hist.png", f"Untrimmed offset histogram at {TYP}")]


def bandgap_sweeps(bg: dict) -> dict[str, tuple[int, Path]]:
    """{section: (its TC code, the drift log at 3.3 V and that code)} for every section of the bandgap
    run (build/bandgap/spec.json, detail.trim): the run states each section's code, or there is no
    trimmed plot."""
    from ..blocks.bandgap.check import TRIM_VDD
    made_by = "estrim spec bandgap"
    path = BUILD / "bandgap" / "spec.json"
    trim = (bg.get("detail") or {}).get("trim") or {}
    if not trim:
        raise EstrimError(f"datasheet input {path} states no TC code (detail.trim): run '{made_by}' again")
    out = {}
    for sec, t in sorted(trim.items()):
        code = t.get("code") if isinstance(t, dict) else None
        if not isinstance(code, int) or isinstance(code, bool):
            raise EstrimError(f"datasheet input {path} states no TC code for section {sec} (detail.trim.{sec}.code is "
                              f"{code!r}): no TC-trimmed curve for it; run '{made_by}' again")
        log = BUILD / "bandgap" / "runs" / f"{sec}_27C_{TRIM_VDD:g}V_tc{code}" / "drift" / "ngspice.log"
        out[sec] = (code, _need(log, made_by))
    return out


def _bandgap_curves(bg: dict) -> tuple[np.ndarray, list[tuple[str, np.ndarray]]]:
    """(temperatures, [(section and code, VREF)]) at every drift section at 3.3 V and its TC code, from
    the drift benches' own output (two `dc temp` sweeps from 27 C: down to -40, up to 125, 1 C steps)."""
    from ..blocks.bandgap.bench import DRIFT_T0, DRIFT_TMAX, DRIFT_TMIN
    sweeps = bandgap_sweeps(bg)
    temps = np.concatenate([np.arange(DRIFT_T0, DRIFT_TMIN - 1, -1), np.arange(DRIFT_T0, DRIFT_TMAX + 1, 1)])
    curves = []
    for sec, (code, log) in sweeps.items():
        v = []
        for i, line in enumerate(log.read_text().splitlines(), 1):
            if line.startswith("@@ vref "):
                try:
                    v.append(float(line.split()[2]))
                except (IndexError, ValueError):
                    raise EstrimError(f"datasheet input {log}, line {i}: VREF not read from {line.strip()[:80]!r}: "
                                      f"run 'estrim spec bandgap' again") from None
        if len(v) != len(temps):
            raise EstrimError(f"datasheet input {log} holds {len(v)} VREF points, {len(temps)} expected: "
                              f"run 'estrim spec bandgap' again")
        curves.append((f"{sec} tc{code}", np.array(v)))
    return temps, curves


def _bandgap_plot(temps: np.ndarray, curves: list) -> list[tuple[str, str]]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    order = np.argsort(temps, kind="stable")
    fig, ax = plt.subplots(figsize=(6.5, 4))
    for label, v in curves:
        ax.plot(temps[order], v[order] * 1e3, lw=1, label=label)
    n = len(curves)
    ax.set_xlabel("temperature (C)"); ax.set_ylabel("VREF (mV)"); ax.grid(True)
    if n <= 9:
        ax.legend(fontsize=7)
    ax.set_title(f"Bandgap VREF against temperature, 3.3 V, {n} sections, each at its TC code", fontsize=10)
    DOCS.mkdir(exist_ok=True)
    fig.savefig(DOCS / "bandgap_vref_temp.png", dpi=90); plt.close(fig)
    return [("bandgap_vref_temp.png", f"VREF against temperature, {n} sections at 3.3 V, each at the TC code its "
                                      f"run states")]


def _top_wave() -> np.ndarray:
    """The nominal power-up at typical, as ngspice wrdata writes it: a (time, value) column pair per vector,
    vdd, read_done, fuse0 to fuse7 and vref the first eleven."""
    return _column_file(BUILD / "top" / "runs" / TYP / "nominal" / "wave0.txt", "estrim spec top", 22)


def _top_plots(top: dict, wave: np.ndarray) -> list[tuple[str, str]]:
    """Offset before/after trim per corner, and the power-up read timing, from the top-level bench."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    hist = top["histogram_mV"]
    DOCS.mkdir(exist_ok=True)
    fig, axes = plt.subplots(1, len(hist), figsize=(4 * len(hist), 3.2), squeeze=False)
    for ax, (c, h) in zip(axes[0], hist.items()):
        ax.hist(h["before"], bins=20, alpha=0.6, label="untrimmed")
        ax.hist(h["after"], bins=20, alpha=0.8, label="trimmed")
        ax.set_title(c, fontsize=9); ax.set_xlabel("offset (mV)"); ax.legend(fontsize=7)
    axes[0][0].set_ylabel("samples")
    fig.tight_layout(); fig.savefig(DOCS / "top_offset_hist.png", dpi=90); plt.close(fig)

    t = wave[:, 0] * 1e6
    col = lambda k: wave[:, 2 * k + 1]  # noqa: E731
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5))
    a1.plot(t, col(0), label="vdd"); a1.plot(t, col(1), label="read_done")
    a1.plot(t, col(10), label="vref"); a1.set_ylabel("V"); a1.legend(fontsize=7); a1.grid(True)
    for k in range(8):
        a2.plot(t, col(2 + k), label=f"fuse{k}")
    a2.set_ylabel("V"); a2.set_xlabel("time (us)"); a2.legend(fontsize=6, ncol=4); a2.grid(True)
    fig.suptitle(f"Power-up and fuse read at {TYP} (pattern 0x5F)")
    fig.savefig(DOCS / "top_read_timing.png", dpi=90); plt.close(fig)
    return [("top_offset_hist.png", f"Offset before and after trim, {top.get('mc_runs')} samples per corner "
                                    "(power-up, fuse read, trim, transistor level)"),
            ("top_read_timing.png", f"Supply ramp, POR, fuse read and latched bits at {TYP}")]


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
    """Every row with every field the template reads: spec.check writes "pending", "info", "open" and
    "not_built" only where they hold, and a row not measured has no value."""
    for blk in blocks:
        for r in blk.get("rows", []):
            r.setdefault("pending", False)
            r.setdefault("info", False)
            r.setdefault("open", False)
            r.setdefault("not_built", False)
            for k in ("min", "typ", "max", "value", "corner", "post", "post_ok"):
                r.setdefault(k, None)


# The fields of each table the datasheet reads (beyond its rows)
FIELDS = {"opamp": ("rows", "n_corners", "mc_runs", "mc_seed", "wall_s", "offset_mc_mV"),
          "postlayout": ("rows", "n_corners", "mc_runs"),
          "bandgap": ("rows", "detail"), "fuse": ("rows",), "trimdac": ("rows",),
          "top": ("rows", "mc_runs", "tc_codes", "offset_before_mV", "offset_after_mV", "histogram_mV", "current"),
          "veriloga": ("rows",)}


def inputs() -> dict[str, tuple[Path, str]]:
    """{name: (JSON file, the command that writes it)} of every table the datasheet reads."""
    return {"opamp": (BUILD / "opamp" / "spec.json", "estrim spec opamp"),
            "postlayout": (BUILD / "opamp" / "spec_postlayout.json", "estrim spec opamp --postlayout"),
            **{b: (BUILD / b / "spec.json", f"estrim spec {b}") for b in OTHERS},
            "veriloga": (BUILD / "opamp" / "veriloga" / "veriloga.json", "estrim views")}


def generate() -> Path:
    """docs/datasheet.md and its plots.  Every table, plot and run log it states is required: a missing
    or unreadable one is one EstrimError line naming the file and the command that makes it.  Every
    input is read before anything is written, so a failed run leaves docs/ as it was."""
    tables = {name: _table(path, cmd, FIELDS[name]) for name, (path, cmd) in inputs().items()}
    opamp_data, wave = _opamp_data(tables["opamp"]), _top_wave()
    temps, curves = _bandgap_curves(tables["bandgap"])
    op, post, va = tables["opamp"], tables["postlayout"], tables["veriloga"]
    p = netlist.params()
    others = {}
    for blk in OTHERS:
        others[blk] = tables[blk]
        others[blk]["run_line"] = _run_line(others[blk])
    by_key = {r["key"]: r for r in post["rows"]}
    for r in op["rows"]:
        pr = by_key.get(r["key"], {})
        r["post"] = pr.get("value")
        r["post_ok"] = pr.get("pass")
    _normalise([op, *others.values()])
    revisions = "; ".join(f"{r['figure']}: {r['limit']} {r['unit']} ({r['reason']})" for r in op["rows"]
                          if not r.get("pending") and isinstance(r.get("limit"), (int, float))
                          and r["brief_limit"] != "none" and str(r["limit"]) not in r["brief_limit"])
    text = render(HERE / "datasheet.md.j2", op=op, fmt=_fmt, plots=_plots(opamp_data), kit=pdk.KIT,
                  generated=datetime.date.today().isoformat(), post=post, ibias_ua=p["ibias"] * 1e6,
                  cc_pf=p["passives"]["cc"]["value"] * 1e12, rz_k=p["passives"]["rz"]["value"] / 1e3,
                  va=va, others=others, revisions=revisions, top_plots=_top_plots(others["top"], wave),
                  bandgap_plots=_bandgap_plot(temps, curves), open_rows=spec.open_rows())
    DOCS.mkdir(exist_ok=True)
    out = DOCS / "datasheet.md"
    out.write_text(text)
    print(f"wrote {out}")
    return out
