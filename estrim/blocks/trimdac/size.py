"""Hand analysis of the 6-bit trim DAC on the op-amp's first-stage load.

Coding (sign/magnitude): fuse lines t0..t4 are the magnitude (t0 the LSB), t5 the sign.
A line high (fuse blown) is a 1.  Sign 0 steers the magnitude current into n1 (the load's
diode side), which raises the buffer's output: a positive offset shift; sign 1 steers it
into n2, a negative shift.  All fuses intact is code 0: an untrimmed part gets no current.

Circuit: an NMOS mirror leg (dr) on the op-amp's bias diode (the ibias net, m8) at m8's
length and current density sets I_ref; a PMOS diode (dd) of n_d unit devices takes it; the
five magnitude sources are 1, 2, 4, 8, 16 units of the same PMOS with their drains on the
summing node isum, each turned on by switching its gate to the diode (off: gate to vdd, so no
node floats and every unit sees the same VDS on or off); two PMOS switches steer isum to n1 or n2.  Inverters make the
active-low switch gates from the fuse lines.  So I_unit = I_bias * (W_dr/W_m8) / n_d.

Arithmetic (every number below is computed in size() and written to params.json):
  range:  FS = 31 LSB must cover margin_range x (untrimmed 3 sigma, worst corner) at the
          corner where one LSB is smallest in volts (LSB_V = I_unit / gm1, gm1 largest: -40 C).
          The untrimmed 3 sigma is the op-amp's limit in force (specs/opamp.toml, 6 mV): any
          op-amp that passes its own table is inside the DAC's range.
  resolution: trimmed residual is uniform in +-LSB/2, 3 sigma = 3 LSB/sqrt(12); this must
          take at most share_quant of the 0.5 mV trimmed budget at the trim corner (27 C).
  matching: a unit's current error sigma_u = sqrt((gm/ID_u sigma_VT)^2 + sigma_beta^2),
          sigma_VT = A_VT/sqrt(2 W L) (pelgrom.json holds pair coefficients); the worst DNL is
          at the 15 -> 16 carry, sigma = sqrt(31) sigma_u LSB, and its 3 sigma must stay below
          dnl_3sigma_max LSB.  W grows on the grid until it does.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ... import EstrimError
from ...spice import gmid
from ...spice.netlist import pelgrom
from .. import params, spec as specmod
from ..opamp import netlist as opamp_netlist

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.json"
GRID = 0.005
NBITS_MAG = 5
FULL = 2 ** NBITS_MAG - 1  # 31

CHOICE = {
    "margin_range": 1.2,      # range covers 1.2x the untrimmed 3 sigma: tails beyond 3 sigma and gm1 spread
    "share_quant": 0.5,       # quantisation may take half of the trimmed 3 sigma budget (RSS leaves 0.43 for the rest)
    # LSB, 3 sigma of the carry error by Pelgrom; 0.35 rather than the 0.5 LSB limit because the fitted
    # beta coefficient misses by up to 31 % (pelgrom.json residual) and the limit holds the worst of
    # 20 sampled transfers (measured 0.56 LSB with a unit sized to 0.5)
    "dnl_3sigma_max": 0.35,
    "ref_fraction": 0.25,     # I_ref = 1/4 of I_bias: 2.5 uA, cheap, and dr keeps 4 um^2 of gate for matching
    "l_unit": 5.0,            # um, PMOS unit: long, so a 50 nA unit sits in strong inversion (low gm/ID)
    "w_unit_min": 0.3,        # um, model minimum
    "w_switch": 0.5,          # um, the magnitude switches carry no DC, the sign pair <= 1.6 uA: near minimum
    "l_switch": 0.4,
    "tracking_allowance": 0.05,  # I_unit aimed 5 % above the 27 C range need: the gm1 tracking is not exact
    "rd_w": 0.5,              # um, rppd: narrow, so tens of kOhm stay short
    "rd_l_grid": [0.5, 10, 20, 30, 40, 50, 60, 70, 80, 100],  # um, candidates of the calibration
    "w_inv_n": 0.5, "w_inv_p": 1.0, "l_inv": 0.45,  # static inverters, no current after settling
}


def _gmid_at(lut, L, idw):
    i = int(np.argmin(abs(lut.L - L)))
    return float(np.interp(idw, lut.idw[i], lut.gmid[i])), float(np.interp(idw, lut.idw[i], lut.vgs))


def _devices(c, w_dr, m8, w, n_d):
    return {
        "dr": {"type": "n", "w": w_dr, "l": m8["l"], "ng": 1, "m": 1},
        "dd": {"type": "p", "w": w, "l": c["l_unit"], "ng": 1, "m": n_d},
        **{f"du{k}": {"type": "p", "w": w, "l": c["l_unit"], "ng": 1, "m": 2 ** k} for k in range(NBITS_MAG)},
        **{f"d{s}{k}": {"type": "p", "w": c["w_switch"], "l": c["l_switch"], "ng": 1, "m": 1}
           for k in range(NBITS_MAG) for s in "gh"},
        "dsp": {"type": "p", "w": c["w_switch"], "l": c["l_switch"], "ng": 1, "m": 1},
        "dsn": {"type": "p", "w": c["w_switch"], "l": c["l_switch"], "ng": 1, "m": 1},
        **{f"di{k}{t}": {"type": t, "w": c[f"w_inv_{t}"], "l": c["l_inv"], "ng": 1, "m": 1}
           for k in range(NBITS_MAG + 1) for t in "np"},
    }


def _calibrate(cands, devices, op, vsg3) -> dict:
    """{(rd_l, n_d): {temp: I_unit}}: the DAC alone at full code into n1 held at vdd - VSG(m3), tt 3.3 V,
    its ibias from a copy of the op-amp's m8 fed 10 uA."""
    from ... import BUILD
    from ...pdk import Corner
    from ...spice.netlist import mos_wrappers
    from ...spice.run import Job, run_many
    from . import netlist
    m8 = op["devices"]["m8"]
    jobs = []
    for l_rd, n_d in cands:
        dv = json.loads(json.dumps(devices))
        dv["dd"]["m"] = n_d
        p = {"devices": dv, "rd": {"w": CHOICE["rd_w"], "l": l_rd}}
        for t in (-40.0, 27.0, 125.0):
            c = Corner("tt", t, 3.3)
            deck = "\n".join([
                f"* trimdac calibration rd l={l_rd} n_d={n_d} {t} C", f".temp {t}", c.lib_lines(), mos_wrappers(),
                netlist.subckt(p), netlist.mismatch_params(p),
                f"vdd vdd 0 {c.vdd}", f"vn1 n1 0 {c.vdd - vsg3:.4f}", f"vn2 n2 0 {c.vdd - vsg3:.4f}",
                f"xm8 ibias ibias 0 0 mosmm_n w={m8['w']}u l={m8['l']}u ng=1 m={m8['m']} vtmm=0 u0mm=0",
                f"ib vdd ibias {op['ibias']}", f"vh h 0 {c.vdd}",
                "xd vdd 0 ibias n1 n2 h h h h h 0 estrim_trimdac",
                ".control", "op", "let i = i(vn1)", 'echo "@@ i $&i"', ".endc", ".end", ""])
            jobs.append(((l_rd, n_d, t), Job(f"trimdac cal {l_rd} {n_d} {t:g}C", deck,
                                              BUILD / "trimdac" / "cal" / f"{l_rd}_{n_d}_{int(t)}")))
    run_many([j for _, j in jobs], quiet=True)
    out: dict = {}
    for (l_rd, n_d, t), j in jobs:
        out.setdefault((l_rd, n_d), {})[t] = j.results["i"][0] / FULL
    return out


def size(verbose: bool = True) -> dict:
    c = CHOICE
    op = opamp_netlist.params()
    olim = {r["key"]: r["limit"] for r in specmod.load("opamp")["rows"]}
    trimmed_budget = olim["offset_trimmed"]          # mV, brief 0.5
    untrimmed_3s = olim["offset_3sigma"]             # mV, worst corner bound held by the op-amp check
    luts = gmid.load()
    pg = pelgrom()
    ch = op["choices"]
    d1 = op["devices"]["m1"]
    i1 = ch["k_tail"] * op["ibias"] / 2
    idw1 = i1 / (d1["w"] * d1["m"])
    gm1 = {t: _gmid_at(luts[("n", t)], d1["l"], idw1)[0] * i1 for t in (-40.0, 27.0, 125.0)}
    gm1_max = max(gm1.values())

    # Range sets the unit current, resolution caps it (both at 27 C: I_unit is made to track gm1,
    # see the calibration below, and the range is then checked at every temperature).
    fs_need = c["margin_range"] * untrimmed_3s * 1e-3
    iu_range = fs_need * gm1[27.0] / FULL
    lsb27_max = c["share_quant"] * trimmed_budget * 1e-3 * math.sqrt(12) / 3
    iu_res = lsb27_max * gm1[27.0]
    if iu_range > iu_res:
        raise EstrimError(f"trim DAC: range needs I_unit >= {iu_range*1e9:.1f} nA, resolution allows "
                          f"<= {iu_res*1e9:.1f} nA: six bits cannot do both; revise margin_range or share_quant")

    m8 = op["devices"]["m8"]
    w_dr = round(m8["w"] * c["ref_fraction"] / GRID) * GRID
    i_ref = op["ibias"] * w_dr / m8["w"]
    # The trim step in volts is I_unit/gm1; gm1 falls with temperature at a fixed bias, so I_unit must
    # fall with it.  rd (diode degeneration) sets that slope and n_d the 27 C value: calibrated in ngspice
    # on the DAC alone (tt, 3.3 V) against gm1(T)/gm1(27 C) from the gm/ID tables.
    target = {t: gm1[t] / gm1[27.0] for t in (-40.0, 125.0)}
    vsg3 = luts[("p", 27.0)].at(op["devices"]["m3"]["l"], ch["gmid_load"])["vgs"]
    i_target = iu_range * (1 + c["tracking_allowance"])
    # Unit width from the matching requirement
    p27 = luts[("p", 27.0)]
    a_vt = pg["pmos"]["avt_mVum"] * 1e-3 / math.sqrt(2)
    a_b = pg["pmos"]["abeta_pctum"] * 1e-2 / math.sqrt(2)
    sig_max = c["dnl_3sigma_max"] / 3 / math.sqrt(FULL)
    w = c["w_unit_min"]
    while True:
        gmid_u, vsg_u = _gmid_at(p27, c["l_unit"], i_target / w)
        area = w * c["l_unit"]
        sig_u = math.hypot(gmid_u * a_vt / math.sqrt(area), a_b / math.sqrt(area))
        if sig_u <= sig_max:
            break
        w = round(w + GRID * 10, 3)
        if w > 10:
            raise EstrimError("trim DAC: no unit width up to 10 um meets the matching target")
    p_dev = _devices(c, w_dr, m8, w, 1)
    # With I_unit tracking gm1 the LSB in volts is nearly flat: aim at the 27 C range plus the
    # tracking error allowance, then the range check below holds every temperature.
    n_d = int(math.floor(i_ref / i_target))
    cal = []
    for _round in range(3):
        cands = [(l, n_d) for l in c["rd_l_grid"]]
        got = _calibrate(cands, p_dev, op, vsg3)
        def err(k):
            return sum((got[k][t] / got[k][27.0] / target[t] - 1) ** 2 for t in target)
        best = min(got, key=err)
        l_rd = best[0]
        i_u27 = got[best][27.0]
        n_new = max(1, int(math.floor(n_d * i_u27 / i_target)))
        cal.append({"rd_l": l_rd, "n_d": n_d, "i_unit_nA": i_u27 * 1e9,
                    "ratio_m40": got[best][-40.0] / i_u27, "ratio_125": got[best][125.0] / i_u27})
        if n_new == n_d:
            break
        n_d = n_new
    got = _calibrate([(l_rd, n_d)], p_dev, op, vsg3)[(l_rd, n_d)]
    i_u = got[27.0]
    if i_u > iu_res:
        raise EstrimError(f"trim DAC: calibrated I_unit {i_u*1e9:.1f} nA above {iu_res*1e9:.1f} nA (resolution)")

    # Gain error of the whole DAC (dr against m8, dd against the units): it scales the trim step
    n27 = luts[("n", 27.0)]
    gmid_dr, _ = _gmid_at(n27, m8["l"], i_ref / w_dr)
    an = pg["nmos"]["avt_mVum"] * 1e-3 / math.sqrt(2)
    sig_dr = gmid_dr * an * math.sqrt(1 / (w_dr * m8["l"]) + 1 / (m8["w"] * m8["l"]))
    sig_dd = sig_u / math.sqrt(n_d)
    sig_gain = math.hypot(sig_dr, sig_dd)

    lsb = {t: got[t] / g * 1e3 for t, g in gm1.items()}  # mV, I_unit(T)/gm1(T)
    if FULL * min(lsb.values()) < fs_need * 1e3:
        raise EstrimError(f"trim DAC: range {FULL * min(lsb.values()):.2f} mV below {fs_need*1e3:.2f} mV")
    q3 = 3 * lsb[27.0] / math.sqrt(12)
    sigma_off = op["predicted"]["offset_sigma_mv"]
    gain3 = 3 * sig_gain * sigma_off
    res = {
        "generated_by": "estrim.blocks.trimdac.size (hand analysis); do not edit by hand",
        "coding": {"magnitude_bits": ["t0", "t1", "t2", "t3", "t4"], "sign_bit": "t5",
                   "sign0": "n1 (positive offset shift)", "sign1": "n2 (negative offset shift)",
                   "line_high": "1 (fuse blown)", "full_scale_code": FULL},
        "i_bias": op["ibias"], "i_ref": i_ref, "i_unit": i_u, "n_diode": n_d,
        "devices": _devices(c, w_dr, m8, w, n_d),
        "rd": {"w": c["rd_w"], "l": l_rd},
        "calibration": {"vsg3": vsg3, "target_ratio": {str(int(t)): v for t, v in target.items()},
                        "i_unit_ratio": {str(int(t)): v / i_u for t, v in got.items()}, "rounds": cal},
        "choices": c,
        "arithmetic": {
            "gm1_uS": {str(int(t)): g * 1e6 for t, g in gm1.items()},
            "untrimmed_3sigma_mV": untrimmed_3s, "range_needed_mV": fs_need * 1e3,
            "i_unit_min_range_nA": iu_range * 1e9, "i_unit_max_resolution_nA": iu_res * 1e9,
            "lsb_mV": {str(int(t)): v for t, v in lsb.items()},
            "range_mV": {str(int(t)): FULL * v for t, v in lsb.items()},
            "quant_3sigma_mV": q3,
            "unit_gmid": gmid_u, "unit_vsg": vsg_u, "sigma_unit_pct": sig_u * 100,
            "dnl_3sigma_lsb": 3 * math.sqrt(FULL) * sig_u,
            "sigma_gain_pct": sig_gain * 100,
            "gain_error_3sigma_mV": gain3,
            "residual_3sigma_27C_mV": math.hypot(q3, gain3),
        },
    }
    if verbose:
        a = res["arithmetic"]
        print(f"gm1 (uS) -40/27/125 C: " + " / ".join(f"{v:.1f}" for v in a["gm1_uS"].values()))
        print(f"range: 31 LSB >= {c['margin_range']} x {untrimmed_3s} mV = {a['range_needed_mV']:.2f} mV at 27 C "
              f"-> I_unit >= {a['i_unit_min_range_nA']:.1f} nA")
        print(f"resolution: 3 LSB/sqrt(12) <= {c['share_quant']} x {trimmed_budget} mV -> I_unit <= "
              f"{a['i_unit_max_resolution_nA']:.1f} nA")
        print(f"I_ref = {i_ref*1e6:.3f} uA (dr w={w_dr}), rd = rppd {c['rd_w']} x {l_rd} um, n_d = {n_d}, "
              f"I_unit = {i_u*1e9:.2f} nA (simulated)")
        r = res["calibration"]
        print(f"I_unit(T)/I_unit(27 C) -40/125: {r['i_unit_ratio']['-40']:.3f}/{r['i_unit_ratio']['125']:.3f}, "
              f"gm1 ratio (target) {r['target_ratio']['-40']:.3f}/{r['target_ratio']['125']:.3f}")
        print(f"LSB (mV) -40/27/125 C: " + " / ".join(f"{v:.4f}" for v in a["lsb_mV"].values())
              + f"; range at 27 C +-{a['range_mV']['27']:.2f} mV")
        print(f"unit W={w} L={c['l_unit']}: gm/ID {gmid_u:.1f}, sigma_u {a['sigma_unit_pct']:.2f} %, "
              f"DNL 3 sigma {a['dnl_3sigma_lsb']:.2f} LSB; gain sigma {a['sigma_gain_pct']:.2f} %")
        print(f"predicted residual 3 sigma at 27 C: quantisation {q3:.3f} mV (+) gain {gain3:.3f} mV = "
              f"{a['residual_3sigma_27C_mV']:.3f} mV")
    return res


def main():
    params.save(PARAMS, size())


def load_params() -> dict:
    return params.load(PARAMS, "trimdac")


if __name__ == "__main__":
    main()
