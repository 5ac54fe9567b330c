"""Hand analysis of the fuse read path: resistance bands, the reference leg, sense current, device sizes.

The bands come from the kit's own resistor models, simulated here (rsil and rppd at
the three RES corners, -40..125 °C), never from typed numbers.  Writes params.json
beside this file; the netlist and the checker read it.

Run: python -m estrim.blocks.fuse.size
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from ... import BUILD, EstrimError
from ... import pdk
from ...spice.run import Job, run_many

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.json"
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)

CHOICE = {
    # The link: the kit's narrowest default rsil, two squares.  A short narrow neck
    # concentrates the programming current density (the blow happens in the neck).
    "link": {"w": 0.5, "l": 1.0},
    # Blown band.  The open kit publishes no fuse programming data, so the minimum is an
    # assumption: when a silicided poly link is blown by electromigration the silicide
    # migrates out of the neck and what is left is unsilicided poly (or an open).  Published
    # silicided-poly eFuse data put the post-program resistance at several kOhm to MOhm;
    # 2 kOhm is taken as the floor, a link that programs below it is a programming failure
    # screened at wafer test (program-verify).  The top of the band is open.
    "blown_min_ohm": 2000.0,
    "blow_current_mA": 12.0,   # assumption, same literature: ~10-15 mA for ~1-10 us in a 0.5 um silicide neck
    "prog_supply": 3.3,        # V on the fsrc pad while programming (kit rating of the hv devices)
    "ref_w": 1.0,              # rppd reference leg width, µm: wider than minimum for matching
    "rppd_mismatch_3sigma": 0.015,   # 3 x 0.5 % (kit notes: rppd pair 0.7 % at 1x10 µm)
    # Sense bias: I = (VDD - VSG)/Rb, mirrored 1:1 into each leg.  The supply dependence (2.7 to
    # 3.6 V) and the rppd corners spread it ~2x; the top must stay within 50 µA per bit for
    # two legs, which leaves ~11 µA per leg at the bottom.
    "bias_r": {"w": 0.5, "l": 340.0},
    "sense_vsg_est": 0.85,     # V, diode VSG at ~16 µA (hand estimate; the bench measures)
}


def _rdeck(corner_res: str) -> str:
    m = pdk.models_dir()
    c = CHOICE
    lines = [f"* resistor bands, res_{corner_res}", f".lib {m}/cornerRES.lib res_{corner_res}",
             f".lib {m}/cornerMOShv.lib mos_tt",
             "vx a 0 dc 0.1",
             f"xlink a 0 0 rsil w={c['link']['w']}u l={c['link']['l']}u",
             "vy b 0 dc 0.1",
             f"xr1 b 0 0 rppd w={c['ref_w']}u l=2u",
             "vz z 0 dc 0.1",
             f"xr2 z 0 0 rppd w={c['ref_w']}u l=6u",
             "vb q 0 dc 0.1",
             f"xrb q 0 0 rppd w={c['bias_r']['w']}u l={c['bias_r']['l']}u",
             ".control"]
    for i, t in enumerate(TEMPS):
        lines += [f"option temp={t}", "op",
                  f'let r = -0.1/i(vx)', 'echo "@@ link $&r"',
                  f'let r = -0.1/i(vy)', 'echo "@@ ref2 $&r"',
                  f'let r = -0.1/i(vz)', 'echo "@@ ref6 $&r"',
                  f'let r = -0.1/i(vb)', 'echo "@@ rbias $&r"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _progdeck(widths: list[float]) -> str:
    """Blow current through a link with program NMOS of total width W (ng fingers of 10 µm), 27 °C typical."""
    m = pdk.models_dir()
    c = CHOICE
    lines = ["* program switch", f".lib {m}/cornerRES.lib res_typ", f".lib {m}/cornerMOShv.lib mos_tt",
             f"vp p 0 dc {c['prog_supply']}", f"vg g 0 dc {c['prog_supply']}"]
    for i, w in enumerate(widths):
        ng = int(w / 10)
        lines += [f"vm{i} p p{i} dc 0", f"xl{i} p{i} f{i} 0 rsil w={c['link']['w']}u l={c['link']['l']}u",
                  f"xn{i} f{i} g 0 0 sg13_hv_nmos w={w}u l=0.45u ng={ng}"]
    lines += [".control", "op"] + [f'let i = i(vm{i})\necho "@@ iprog{i} $&i"' for i in range(len(widths))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def size(verbose: bool = True) -> dict:
    c = CHOICE
    jobs = [Job(name=f"fuse size res_{r}", deck=_rdeck(r), run_dir=BUILD / "fuse" / "size" / r) for r in pdk.RES_CORNERS]
    widths = [20.0, 40.0, 60.0, 80.0, 100.0, 150.0, 200.0]
    jobs.append(Job(name="fuse size prog", deck=_progdeck(widths), run_dir=BUILD / "fuse" / "size" / "prog"))
    run_many(jobs, label="fuse size", quiet=not verbose)
    res = {j.name.split()[-1][4:]: j.results for j in jobs[:3]}
    link = {r: dict(zip(TEMPS, v["link"])) for r, v in res.items()}
    all_link = [x for d in link.values() for x in d.values()]
    intact = {"min_ohm": min(all_link), "max_ohm": max(all_link), "typ_27C_ohm": link["typ"][27.0]}

    # rppd R(l) = head + sheet*l/w per corner/temperature, from two lengths; the reference's
    # spread relative to its typical 27 °C value is then geometry-independent to first order.
    def rref(r, t, l):
        r2, r6 = res[r]["ref2"][TEMPS.index(t)], res[r]["ref6"][TEMPS.index(t)]
        return r2 + (r6 - r2) * (l - 2.0) / 4.0

    # Place the reference so the worst voltage margins on both sides are equal (the comparator's
    # offset is a voltage, so equal volts, not equal ratios, is what balances the two errors):
    # k_lo*Rn - Rint_max = Rbl_min - k_hi*Rn.
    rn_typ = lambda l: rref("typ", 27.0, l)
    ks = [rref(r, t, 4.0) / rn_typ(4.0) for r in pdk.RES_CORNERS for t in TEMPS]
    mm = c["rppd_mismatch_3sigma"]
    k_lo, k_hi = min(ks) * (1 - mm), max(ks) * (1 + mm)
    target = (c["blown_min_ohm"] + intact["max_ohm"]) / (k_lo + k_hi)
    r2, r6 = rref("typ", 27.0, 2.0), rref("typ", 27.0, 6.0)
    l_ref = round(round((2.0 + 4.0 * (target - r2) / (r6 - r2)) / 0.005) * 0.005, 3)
    if not 1.0 <= l_ref <= 50.0:
        raise EstrimError(f"reference leg length {l_ref} µm out of range: check the link and blown band")
    refs = {(r, t): rref(r, t, l_ref) for r in pdk.RES_CORNERS for t in TEMPS}
    ref_lo_c = min(refs, key=refs.get)
    ref_hi_c = max(refs, key=refs.get)
    ref = {"w": c["ref_w"], "l": l_ref, "typ_27C_ohm": refs[("typ", 27.0)],
           "min_ohm": refs[ref_lo_c] * (1 - mm), "max_ohm": refs[ref_hi_c] * (1 + mm),
           "min_at": f"res_{ref_lo_c[0]} {ref_lo_c[1]:g} C", "max_at": f"res_{ref_hi_c[0]} {ref_hi_c[1]:g} C"}
    # Worst margins per corner and temperature: both legs see the same corner and temperature,
    # so the margin is taken pairwise, not band edge against band edge (which is also shown).
    pair = []
    for (r, t), rv in refs.items():
        li = link[r][t]
        pair.append({"corner": f"res_{r} {t:g} C", "intact_margin_ohm": rv * (1 - mm) - li,
                     "blown_margin_ohm": c["blown_min_ohm"] - rv * (1 + mm)})
    worst_i = min(pair, key=lambda x: x["intact_margin_ohm"])
    worst_b = min(pair, key=lambda x: x["blown_margin_ohm"])
    margins = {"band_edge_intact_ohm": ref["min_ohm"] - intact["max_ohm"],
               "band_edge_blown_ohm": c["blown_min_ohm"] - ref["max_ohm"],
               "band_edge_intact_ratio": ref["min_ohm"] / intact["max_ohm"],
               "band_edge_blown_ratio": c["blown_min_ohm"] / ref["max_ohm"],
               "worst_pairwise_intact": worst_i, "worst_pairwise_blown": worst_b}

    rb = [x for v in res.values() for x in v["rbias"]]
    # Sense current per leg: the bias diode carries (VDD - VSG)/Rb, each leg mirrors it 1:1;
    # VSG spread +-0.15 V over corners and temperature.
    i_leg_min = (min(pdk.SUPPLIES) - c["sense_vsg_est"] - 0.15) / max(rb)
    i_leg_max = (max(pdk.SUPPLIES) - c["sense_vsg_est"] + 0.15) / min(rb)
    sense = {"rbias_min_ohm": min(rb), "rbias_max_ohm": max(rb), "i_leg_min_uA_est": i_leg_min * 1e6,
             "i_leg_max_uA_est": i_leg_max * 1e6,
             "dv_min_mV_est": i_leg_min * min(margins["band_edge_intact_ohm"], margins["band_edge_blown_ohm"]) * 1e3}

    iprog = [abs(jobs[3].results[f"iprog{i}"][0]) for i in range(len(widths))]
    w_prog = next((w for w, i in zip(widths, iprog) if i >= c["blow_current_mA"] * 1e-3 * 1.25), None)
    if w_prog is None:
        raise EstrimError("no program switch width up to 200 µm reaches the blow current")
    prog = {"w": w_prog, "l": 0.45, "ng": int(w_prog / 10), "i_mA_typ": iprog[widths.index(w_prog)] * 1e3,
            "blow_current_mA": c["blow_current_mA"], "supply_V": c["prog_supply"],
            "reason": "smallest width giving 1.25x the assumed blow current at 27 C typical, link intact"}

    p = {"link": dict(c["link"], **intact), "blown": {"min_ohm": c["blown_min_ohm"], "max_ohm": "open"},
         "ref": ref, "margins": margins, "sense": sense, "prog": prog, "bias_r": c["bias_r"],
         "link_ohm_by_corner": {r: {f"{t:g}": v for t, v in d.items()} for r, d in link.items()},
         "devices": DEVICES, "por": POR}
    PARAMS.write_text(json.dumps(p, indent=1) + "\n")
    if verbose:
        print(f"intact link rsil w={c['link']['w']} l={c['link']['l']}: {intact['min_ohm']:.1f} .. {intact['max_ohm']:.1f} Ohm "
              f"(typ 27 C {intact['typ_27C_ohm']:.1f})")
        print(f"blown band: >= {c['blown_min_ohm']:.0f} Ohm (assumption, see CHOICE)")
        print(f"reference rppd w={ref['w']} l={ref['l']}: {ref['min_ohm']:.0f} .. {ref['max_ohm']:.0f} Ohm "
              f"(typ {ref['typ_27C_ohm']:.0f}); band-edge margins {margins['band_edge_intact_ohm']:.0f} Ohm "
              f"(x{margins['band_edge_intact_ratio']:.1f}) intact side, {margins['band_edge_blown_ohm']:.0f} Ohm "
              f"(x{margins['band_edge_blown_ratio']:.2f}) blown side")
        print(f"sense leg current est {i_leg_min*1e6:.1f} .. {i_leg_max*1e6:.1f} uA; worst dV est {sense['dv_min_mV_est']:.1f} mV")
        print(f"program switch W={w_prog} um: {prog['i_mA_typ']:.1f} mA typ")
        print(f"wrote {PARAMS}")
    return p


def load_params() -> dict:
    if not PARAMS.is_file():
        raise EstrimError(f"{PARAMS} missing: run 'python -m estrim.blocks.fuse.size'")
    return json.loads(PARAMS.read_text())


# Device sizes of the bit cell, POR, bias and controller (µm).  Reasons:
#  - sense cascodes (casc) the mirrors' width at half their length: they only hold voltage.
#  - sense mirrors (mir) L = 2 µm, the bias diode the same device: legs carry the bias current 1:1.
#  - comparator tail 1/2 and second-stage load 1/4 of the leg current (same L as the diode):
#    the comparator follows the bias and is off with it.
#  - input pair PMOS 2 x 20/4 (160 µm² each side): sigma(dVGS) ~ 0.5 mV (kit notes 6.8 mV·µm);
#    the NMOS mirror load 40/4 (160 µm², ~0.8 mV): wide and short so it runs in weak inversion at a
#    low VGS, leaving the input pair (gates at ~0 V) out of triode at cold sf; these two set the offset.
#  - second stage NMOS the load's W/L (its current density at I/4, no systematic offset to first
#    order) but 64x smaller: o1 is the high-impedance node, near balance it slews on gm*dV
#    (~0.5 µA at 7 mV), so its capacitance, mostly this gate, sets the decision time.
#  - lat's capacitor 3x dly_cap: the comparator (input pair 4 x 20/4, load 2 x 40/4, for a 3-sigma
#    offset under the 3.3 mV sense differential of a slow ramp at ss/125 C) needs that long to
#    settle at the low supply a slow ramp reads at.
#  - delay legs 0.5/4 from biasp (~1/16 of the leg current) into MOS gate capacitors.
DEVICES = {
    "mir": {"w": 4.0, "l": 2.0, "m": 1},
    "casc": {"w": 4.0, "l": 1.0, "m": 1},
    "cmp_tail": {"w": 2.0, "l": 2.0, "m": 1},
    "cmp_ld2": {"w": 1.0, "l": 2.0, "m": 1},
    "cmp_in": {"w": 20.0, "l": 4.0, "m": 4},
    "cmp_load": {"w": 40.0, "l": 4.0, "m": 2},
    "cmp_s2": {"w": 5.0, "l": 0.5, "m": 1},
    "sw": {"w": 1.0, "l": 0.5, "m": 1},
    "inv_n": {"w": 0.5, "l": 0.5, "m": 1},
    "inv_p": {"w": 1.0, "l": 0.5, "m": 1},
    "dly_lim": {"w": 0.5, "l": 4.0, "m": 1},
    "keep": {"w": 0.5, "l": 4.0, "m": 1},
    "dly_cap": {"w": 10.0, "l": 10.0, "m": 1},
    "lat_cap": {"w": 10.0, "l": 10.0, "m": 3},
    "dly_cap2": {"w": 5.0, "l": 5.0, "m": 1},
    "por_inv_n": {"w": 2.0, "l": 2.0, "m": 1},
    "por_inv_p": {"w": 0.3, "l": 10.0, "m": 1},
}

# POR: an rppd divider (21 x 50 um of w 0.5 um in three resistors, ~540 kOhm, ~7 uA at 3.6 V
# while armed) tapped at 8/21 of vdd into an NMOS (2/2) against a long PMOS (0.3/10, gate at vss).
# Measured on 20 us ramps: trip 1.35 V (ff/fs, 125 C) to 2.23 V (ss/sf, -40 C), below the 2.7 V
# minimum at every corner; it tracks the threshold voltages, and so does the supply the sense path
# needs (a PMOS VSG plus a saturation voltage), so a low trip comes with a low need.  The
# previous two-diode string left a node between two subthreshold diodes with no DC path that the
# transient stalled on; here every node sits on the divider.
POR = {"n_seg": 21, "n_top": 13, "seg": {"w": 0.5, "l": 50.0}}

if __name__ == "__main__":
    size()
