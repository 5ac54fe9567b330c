"""gm/ID hand analysis of the two-stage Miller op-amp.

Turns the specification (specs/opamp.toml) and a handful of design choices into
every W, L, m, the bias current, Cc and Rz, using the kit's gm/ID tables
(estrim.spice.gmid).  Writes params.json beside this file: the netlist template
and the layout generator read it, so no size is ever typed by hand.

Devices: m1/m2 input pair (m1 at the diode side), m3/m4 PMOS load (m3 diode),
m5 tail, m8 bias diode, m6 PMOS second stage, m7 NMOS sink.
"""
from __future__ import annotations

import math
from pathlib import Path

from ... import EstrimError
from ...spice import gmid
from ...spice.netlist import pelgrom
from .. import params, spec as specmod

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.json"

K_T = 1.380649e-23
GRID = 0.005  # µm, the layout grid
W_UNIT_MAX = 10.0  # µm per finger, model limit

# Design choices (the reasons are the comments; the numbers follow from them).
CHOICE = {
    "ibias": 10e-6,        # A into the diode m8: small, so a bandgap bias leg stays cheap
    "k_tail": 3,           # tail = 3 units of the bias diode
    "k_sink": 10,          # sink = 10 units: second stage 10x the bias for gm6 and slew into 1 pF
    "gmid_pair": 13.0,     # moderate inversion: gm per µA and low offset per area
    "gmid_load": 5.0,      # strong inversion load: its noise and offset count less (gm3/gm1 small)
    "gmid_nmirror": 8.0,   # tail/sink/bias mirrors in strong inversion for matching
    "l_load": 1.0,         # PMOS L = 1 µm: mirror pole well above the UGB (fT ~ 500 MHz)
    "l_nmirror": 2.0,      # NMOS mirror L = 2 µm: gm/gds ~ 250 for gain and CMRR
    "l_pair_options": [1.0, 1.5, 2.0, 3.0],
    "gbw_margin": 1.8,     # design UGB = 1.8x the limit: ss/125 °C/wcs Cc loses ~35 %
    "offset_margin": 1.5,  # design 3σ = limit / 1.5
    "cl": 1e-12,           # the specified load
    "cmim_density": 1.5e-15,  # F/µm², kit notes
    "rppd_sheet": 258.0,   # Ω/□ typical
    "rppd_w": 1.0,         # µm
    # Rz = rz_factor * (1 + CL/Cc)/gm6: 1.0 puts the zero on p2 at typical; gm6 and CL/Cc move with
    # corners, and the layout adds routing and rppd-body capacitance at n2.  At 1.3 the schematic held
    # 68 deg but the extracted netlist fell to 57 deg at ff/125 C/2.7 V; at 2.0 the LHP zero sits low
    # enough to hold >= 68 deg after extraction (measured), at the cost of a higher UGB (more margin there).
    "rz_factor": 2.0,
}


def _units(w_total: float, m_min: int = 2) -> tuple[float, int]:
    """Split a width into m equal fingers of at most W_UNIT_MAX, on the grid.

    Matched devices get an even count of at least two so each can sit in a common-centroid array."""
    m = max(m_min, math.ceil(w_total / W_UNIT_MAX - 1e-9))
    m += m % 2
    w = round(w_total / m / GRID) * GRID
    return w, m


def size(verbose: bool = True) -> dict:
    spec = specmod.load("opamp")
    lim = {r["key"]: r["limit"] for r in spec["rows"]}
    c = CHOICE
    luts = gmid.load()
    n27, p27 = luts[("n", 27.0)], luts[("p", 27.0)]
    pg = pelgrom()

    i_b = c["ibias"]
    i_tail = c["k_tail"] * i_b
    i_2 = c["k_sink"] * i_b
    i_1 = i_tail / 2

    # The pair L is the shortest that meets the offset budget (load included).
    sigma_budget = lim["offset_3sigma"] * 1e-3 / 3 / c["offset_margin"]
    load = p27.at(c["l_load"], c["gmid_load"])
    w_load = i_1 / load["idw"]
    for l_pair in c["l_pair_options"]:
        pair = n27.at(l_pair, c["gmid_pair"])
        w_pair = i_1 / pair["idw"]
        s_pair = pg["nmos"]["avt_mVum"] * 1e-3 / math.sqrt(w_pair * l_pair)
        s_load = pg["pmos"]["avt_mVum"] * 1e-3 / math.sqrt(w_load * c["l_load"]) * c["gmid_load"] / c["gmid_pair"]
        sigma = math.hypot(s_pair, s_load)
        if sigma <= sigma_budget:
            break
    else:
        raise EstrimError("no pair length meets the offset budget: widen l_pair_options")

    gm1 = c["gmid_pair"] * i_1
    gbw = lim["ugb"] * 1e6 * c["gbw_margin"]
    cc = gm1 / (2 * math.pi * gbw)
    nm = n27.at(c["l_nmirror"], c["gmid_nmirror"])
    w_b = i_b / nm["idw"]
    # m6 runs at the load's VSG and L: W6/W4 = 2 I6/I_tail cancels the systematic offset
    w_6 = w_load * 2 * i_2 / i_tail
    gm6 = c["gmid_load"] * i_2
    rz = c["rz_factor"] * (1 + c["cl"] / cc) / gm6

    devs = {}
    def put(name, pol, w_tot, l):
        w, m = _units(w_tot)
        devs[name] = {"type": pol, "w": w, "l": l, "ng": 1, "m": m}
    put("m1", "n", w_pair, l_pair)
    put("m2", "n", w_pair, l_pair)
    put("m3", "p", w_load, c["l_load"])
    put("m4", "p", w_load, c["l_load"])
    wb = round(w_b / GRID) * GRID
    devs["m8"] = {"type": "n", "w": wb, "l": c["l_nmirror"], "ng": 1, "m": 1}
    devs["m5"] = {"type": "n", "w": wb, "l": c["l_nmirror"], "ng": 1, "m": c["k_tail"]}
    devs["m7"] = {"type": "n", "w": wb, "l": c["l_nmirror"], "ng": 1, "m": c["k_sink"]}
    w4u, m4 = devs["m4"]["w"], devs["m4"]["m"]
    devs["m6"] = {"type": "p", "w": w4u, "l": c["l_load"], "ng": 1, "m": round(m4 * 2 * i_2 / i_tail)}

    # Passives on the layout grid: cmim square, rppd of rppd_w width
    side = round(math.sqrt(cc / c["cmim_density"]) / GRID) * GRID
    r_len = round(rz / c["rppd_sheet"] * c["rppd_w"] / GRID) * GRID
    passives = {"cc": {"w": side, "l": side, "value": cc},
                "rz": {"w": c["rppd_w"], "l": max(r_len, 0.5), "value": rz}}

    # Predictions (hand analysis)
    gds2 = gm1 / pair["gain"]
    gds4 = c["gmid_load"] * i_1 / load["gain"]
    gds6 = gm6 / load["gain"]
    gds7 = c["gmid_nmirror"] * i_2 / nm["gain"]
    a1 = gm1 / (gds2 + gds4)
    a2 = gm6 / (gds6 + gds7)
    c_n2 = (w_6 * load["cgg_per_w"]) + 0.2e-12      # m6 gate + wiring/drain estimate
    p2 = gm6 / (2 * math.pi * (c["cl"] + 0.2e-12 + c["cl"] * c_n2 / cc))
    p_mirror = load["ft"] / 2
    ugb = gm1 / (2 * math.pi * cc)
    # Phase: p2, the LHP zero of Cc with Rz > 1/gm6, the Rz*C(n2) pole and half the mirror pole
    p3 = 1 / (2 * math.pi * rz * c_n2)
    z = 1 / (2 * math.pi * cc * (rz - 1 / gm6))
    pm = (90 - math.degrees(math.atan(ugb / p_mirror)) / 2 - math.degrees(math.atan(ugb / p3))
          - math.degrees(math.atan(ugb / p2)) + math.degrees(math.atan(ugb / z)))
    gamma = 1.0  # hv devices: thermal noise factor ~1 in moderate inversion (assumed)
    t_hot = 398.15
    noise = math.sqrt(2 * 4 * K_T * t_hot * gamma / gm1 * (1 + c["gmid_load"] / c["gmid_pair"]))
    slew = min(i_tail / cc, i_2 / (c["cl"] + cc))
    i_total = i_b + i_tail + i_2

    result = {
        "generated_by": "estrim.blocks.opamp.size (gm/ID hand analysis); do not edit by hand",
        "ibias": i_b, "devices": devs, "passives": passives,
        "choices": c,
        "predicted": {"dc_gain_db": 20 * math.log10(a1 * a2), "ugb_mhz": ugb / 1e6, "p2_mhz": p2 / 1e6,
                      "mirror_pole_mhz": p_mirror / 1e6, "pm_deg": pm, "slew_vus": slew / 1e6,
                      "noise_nv": noise * 1e9, "offset_sigma_mv": sigma * 1e3, "current_ua": i_total * 1e6},
    }
    if verbose:
        pr = result["predicted"]
        rows = [("DC gain", pr["dc_gain_db"], "dB", lim["dc_gain"]), ("UGB", pr["ugb_mhz"], "MHz", lim["ugb"]),
                ("Phase margin", pr["pm_deg"], "deg", lim["phase_margin"]), ("Slew", pr["slew_vus"], "V/us", lim["slew_rise"]),
                ("Noise @100k (125C)", pr["noise_nv"], "nV/rtHz", lim["noise"]),
                ("Offset 3sigma", 3 * pr["offset_sigma_mv"], "mV", lim["offset_3sigma"]),
                ("Current", pr["current_ua"], "uA", lim["current"])]
        print(f"{'figure':22s} {'predicted':>10s} {'limit':>8s} unit")
        for n, v, u, l in rows:
            print(f"{n:22s} {v:10.2f} {l:8.2f} {u}")
        print(f"pair L = {l_pair} um, Cc = {cc*1e12:.2f} pF, Rz = {rz/1e3:.2f} kOhm, "
              f"p2 = {p2/1e6:.0f} MHz, mirror pole = {p_mirror/1e6:.0f} MHz")
        for k, d in devs.items():
            print(f"  {k}: {d['type']}mos w={d['w']}u l={d['l']}u m={d['m']}")
    return result


def main():
    params.save(PARAMS, size())


def load_params() -> dict:
    return params.load(PARAMS, "opamp")


if __name__ == "__main__":
    main()
