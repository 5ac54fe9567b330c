"""Hand analysis of the current-mode (Banba) bandgap and bias generator.

Topology (why: every HBT is diode-connected, so VCE = VBE < 1 V whatever the supply,
and the branch current is PTAT + CTAT, nearly constant, so one PMOS mirror gives both
the reference voltage and the op-amp's bias current):

  branch a: PMOS unit -> node a -> q1 (Nx=1, diode) and r2a to vss
  branch b: PMOS unit -> node b -> r1 -> q2 (Nx=N, diode), and r2b to vss
  a PMOS-input OTA forces v(a) = v(b):  I = VBE/R2 + VT ln(N)/R1
  output leg: PMOS unit -> vref -> r3 to vss:  VREF = R3 (VBE/R2 + VT ln N / R1)
  bias leg:   k PMOS units -> ibias pin (the op-amp's diode m8)

The kit facts the analysis needs (VBE(T) of npn13G2 at a PTAT current, rppd sheet and
head resistance) are measured by one small ngspice session here, as the op-amp's gm/ID
tables are; the ratio R2/R1 is the one that minimises the box-method drift of
VBE/k + VT ln N over -40..125 °C.  Writes params.json; never edit it by hand.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from ... import BUILD, EstrimError
from ... import pdk
from ...spice import gmid
from ...spice.run import Job, run_many

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.json"
GRID = 0.005
K_Q = 1.380649e-23 / 1.602176634e-19
T0 = 300.15
TEMPS = [float(t) for t in np.linspace(-40, 125, 12)]

CHOICE = {
    "n_ratio": 8,           # q2 = 8 emitters of q1: a 3x3 centroid array with q1 in the middle
    "i_branch": 5e-6,       # A per branch at 27 °C: small, and half the op-amp's 10 µA bias
    "ibias_out": 10e-6,     # the op-amp's bias current (specs/opamp.toml ibias_nominal_uA)
    "vref": 1.0,            # V at 27 °C: leaves ≥ 1.7 V across the output PMOS at 2.7 V
    "gmid_mirror": 7.0,     # PMOS mirror in strong inversion: matching and low VDS sensitivity
    "l_mirror": 5.0,        # long: gm/gds high so branch currents do not follow VDD
    "l_pair": 5.0,          # OTA pair and load: area for offset (multiplied ~R3/R1 into VREF)
    "gmid_pair": 12.0,
    "gmid_load": 7.0,
    "pair_area_um2": 200.0, # per pair device: sigma(VGS) pair ~ 6.8 mV um / sqrt(200) = 0.5 mV
    "cc": 2e-12,            # dominant pole at the OTA output (ng)
    "rppd_w": 1.0,          # µm: wide enough for 0.7 % pair matching (kit notes, 1x10 µm)
    "r_seg_max": 100.0,     # µm per rppd segment: a layout-friendly serpentine unit
    "su_pullup": {"w": 0.3, "l": 10.0},   # two in series: about the weakest PMOS the model allows
    "su_sense": {"w": 2.0, "l": 1.0},     # sinks the pull-up with vref at ~1 V at every corner
    "su_injector": {"w": 2.0, "l": 1.0},
}


def _kit_deck(hbt: str) -> str:
    c = pdk.Corner({"typ": "tt", "wcs": "ss", "bcs": "ff"}[hbt], 27.0, 3.3)
    n = CHOICE["n_ratio"]
    lines = ["* bandgap sizing: npn13G2 VBE(T) at a PTAT current, rppd sheet and heads", c.lib_lines(),
             "iq1 0 c1 dc 2u", "xq1 c1 c1 0 0 npn13G2 Nx=1",
             "iq2 0 c2 dc 2u", f"xq2 c2 c2 0 0 npn13G2 Nx={n}",
             "vr1 r1 0 dc 1", "xr1 r1 0 0 rppd w=1u l=10u",
             "vr2 r2 0 dc 1", "xr2 r2 0 0 rppd w=1u l=100u",
             ".control"]
    for t in TEMPS:
        # 2 µA at 27 °C scaled with absolute temperature: the current the bandgap gives its diodes
        i = 2e-6 * (t + 273.15) / T0
        lines += [f"option temp={t}", f"alter iq1 dc = {i:.6e}", f"alter iq2 dc = {i:.6e}", "op",
                  'echo "@@ vbe1 $&v(c1)"', 'echo "@@ vbe2 $&v(c2)"',
                  'let g1 = -1/i(vr1)', 'let g2 = -1/i(vr2)', 'echo "@@ r10 $&g1"', 'echo "@@ r100 $&g2"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_facts() -> dict:
    """VBE(T) of q1 and q2 at each HBT corner (the pdk pairing picks hbt with the MOS corner),
    the rppd sheet and heads at typical, and the rppd sheet spread of the corners."""
    jobs = [Job(f"bandgap sizing hbt_{h}", _kit_deck(h), BUILD / "bandgap" / "size" / h) for h in pdk.HBT_CORNERS]
    run_many(jobs, label="bandgap", quiet=True)
    i27 = int(np.argmin(np.abs(np.array(TEMPS) - 27)))
    out = {"temps": TEMPS, "iq_ref": 2e-6, "hbt": {}, "sheet": {}}
    for h, j in zip(pdk.HBT_CORNERS, jobs):
        r = j.results
        out["hbt"][h] = {"vbe1": r["vbe1"], "vbe2": r["vbe2"]}
        r10, r100 = r["r10"][i27], r["r100"][i27]
        out["sheet"][h] = (r100 - r10) / 90.0
        if h == "typ":
            out["rppd_sheet"], out["rppd_heads"] = out["sheet"][h], r10 - 10 * out["sheet"][h]
    out["vbe1"], out["vbe2"] = out["hbt"]["typ"]["vbe1"], out["hbt"]["typ"]["vbe2"]
    return out


def box_ppm(v: np.ndarray, temps) -> float:
    return float((v.max() - v.min()) / np.mean(v) / (max(temps) - min(temps)) * 1e6)


def _seg(r_total: float, sheet: float, heads: float, w: float) -> tuple[int, float]:
    """Split a resistor into n equal rppd segments of at most r_seg_max µm: (n, length of one)."""
    n = 1
    while True:
        l = (r_total / n - heads) / sheet * w
        if l <= CHOICE["r_seg_max"]:
            return n, round(round(l / GRID) * GRID, 4)
        n += 1


def size(verbose: bool = True, facts: dict | None = None) -> dict:
    c = CHOICE
    f = facts or kit_facts()
    temps = np.array(f["temps"])
    tk = temps + 273.15
    vt = K_Q * tk
    n = c["n_ratio"]
    vbe_ref = np.array(f["vbe1"])
    dvbe_sim = vbe_ref - np.array(f["vbe2"])
    if np.max(np.abs(dvbe_sim - vt * math.log(n))) > 10e-3:
        raise EstrimError("npn13G2 ΔVBE departs from VT ln N by > 10 mV: the kit is not what this analysis assumes")

    # The PTAT share iq of the branch current sets VBE; fixed point: iq = I_branch * VT lnN / (VBE/k + VT lnN)
    iq = f["iq_ref"]
    for _ in range(4):
        vbe = vbe_ref + vt * math.log(iq / f["iq_ref"])  # same PTAT shape, shifted by the log of the current

        # the measured ΔVBE, not VT ln N: npn13G2's emitter scaling is not exactly Nx (a few mV at 125 °C)
        def drift(k):
            return box_ppm(vbe / k + dvbe_sim, temps)

        # Every current scales with 1/R, so a RES corner moves VBE by VT ln(R_typ/R): a PTAT term that
        # tilts VREF by ~8 ppm/C; the HBT corners move VBE(T) itself.  k is chosen for the worst of
        # the HBT x RES combinations (minimax), not for typical.
        def worst(k):
            w = 0.0
            for h, d in f["hbt"].items():
                dv = np.array(d["vbe1"]) - np.array(d["vbe2"])
                for rs in f["sheet"].values():
                    v = np.array(d["vbe1"]) + vt * math.log(iq / f["iq_ref"] * f["rppd_sheet"] / rs)
                    w = max(w, box_ppm(v / k + dv, temps))
            return w
        k = minimize_scalar(worst, bounds=(2, 30), method="bounded").x
        i27 = int(np.argmin(np.abs(temps - 27)))
        ptat27, ctat27 = dvbe_sim[i27], vbe[i27] / k
        iq = c["i_branch"] * ptat27 / (ptat27 + ctat27)
    r1 = dvbe_sim[i27] / iq
    r2 = k * r1
    r3 = c["vref"] / c["i_branch"]
    shape = vbe / k + dvbe_sim
    pred_drift = box_ppm(shape, temps)

    sh, hd, w = f["rppd_sheet"], f["rppd_heads"], c["rppd_w"]
    res = {}
    for name, val in (("r1", r1), ("r2a", r2), ("r2b", r2), ("r3", r3)):
        nseg, l = _seg(val, sh, hd * 1.0 / w, w)
        res[name] = {"w": w, "l": l, "nseg": nseg, "value": val}

    luts = gmid.load()
    p27, n27 = luts[("p", 27.0)], luts[("n", 27.0)]

    def unit(lut, L, g, i, mmin=1):
        d = lut.at(L, g)
        wt = i / d["idw"]
        m = max(mmin, math.ceil(wt / 10.0 - 1e-9))
        return round(round(wt / m / GRID) * GRID, 4), m, d

    wp, mp, dp = unit(p27, c["l_mirror"], c["gmid_mirror"], c["i_branch"])
    k_bias = round(c["ibias_out"] / c["i_branch"])
    i_pair = c["i_branch"] / 2
    dpair = p27.at(c["l_pair"], c["gmid_pair"])
    w_pair_tot = max(i_pair / dpair["idw"], c["pair_area_um2"] / c["l_pair"])
    m_pair = max(2, math.ceil(w_pair_tot / 10 - 1e-9))
    w_pair = round(round(w_pair_tot / m_pair / GRID) * GRID, 4)
    wl, ml, dl = unit(n27, c["l_pair"], c["gmid_load"], i_pair)

    devs = {}
    def put(name, typ, w_, l_, m_):
        devs[name] = {"type": typ, "w": w_, "l": l_, "ng": 1, "m": m_}
    for name in ("mpa", "mpb", "mpo", "mpd", "mpt"):
        put(name, "p", wp, c["l_mirror"], mp)
    put("mpbias", "p", wp, c["l_mirror"], mp * k_bias)
    put("mp1", "p", w_pair, c["l_pair"], m_pair)
    put("mp2", "p", w_pair, c["l_pair"], m_pair)
    put("mn1", "n", wl, c["l_pair"], ml)
    put("mn2", "n", wl, c["l_pair"], ml)
    # mnn carries the mpd leg (one branch current): two load units, so at equal VGS the OTA
    # output sits where its load diode does and the OTA has no systematic offset
    put("mnn", "n", wl, c["l_pair"], 2 * ml)
    # Start-up senses vref: in the zero-current state and in Banba's second state (q1/q2 off, the
    # branch current only in r2, vref ~ 0.25 V) vref is below an NMOS threshold, so mnk is off, the
    # weak always-on stack mpsu1/mpsu2 lifts sj and mnsu pulls pg down; with vref at ~1 V mnk holds
    # sj at vss.  The sense is monotone in the core current, so the start-up cannot latch it high.
    su = c["su_pullup"]
    put("mpsu1", "p", su["w"], su["l"], 1)
    put("mpsu2", "p", su["w"], su["l"], 1)
    put("mnk", "n", c["su_sense"]["w"], c["su_sense"]["l"], 1)
    put("mnsu", "n", c["su_injector"]["w"], c["su_injector"]["l"], 1)
    hbts = {"q1": {"nx": 1}, "q2": {"nx": n}}

    side = round(round(math.sqrt(c["cc"] / 1.5e-15) / GRID) * GRID, 4)
    # Loop gain: OTA gain x (gm_n/gm_pd) x gm_p x (Z_b - Z_a); Z from the diode re = VT/iq
    re = vt[i27] / iq
    za = 1 / (1 / r2 + 1 / re)
    zb = 1 / (1 / r2 + 1 / (r1 + re))
    gm_p = c["gmid_mirror"] * c["i_branch"]
    a_ota = c["gmid_pair"] * dl["gain"] / c["gmid_load"] / 2  # gm1/(gds_p+gds_n) with equal-ish gds
    loop = a_ota * 1.0 * gm_p * (zb - za)
    # VREF sensitivity to the OTA offset: dI = Vos/(R1+re) ... into R3
    g_off = r3 / (r1 + re) * (1 + 0)  # first order
    sig_pair = 6.8e-3 / math.sqrt(w_pair * m_pair * c["l_pair"])
    sig_load = 10.0e-3 / math.sqrt(wl * ml * c["l_pair"]) * c["gmid_load"] / c["gmid_pair"]
    sig_vos = math.hypot(sig_pair, sig_load)
    i_total = c["i_branch"] * 6 + c["ibias_out"]

    out = {
        "generated_by": "estrim.blocks.bandgap.size (hand analysis); do not edit by hand",
        "ibias_out": k_bias * c["i_branch"], "devices": devs, "hbts": hbts, "resistors": res,
        "cc": {"w": side, "l": side, "value": c["cc"]},
        "choices": c,
        "kit_facts": {"rppd_sheet": sh, "rppd_heads": hd, "vbe1_27C": float(np.interp(27, temps, vbe_ref))},
        "predicted": {"k_r2_r1": k, "r1": r1, "r2": r2, "r3": r3, "iq_27C_uA": iq * 1e6,
                      "drift_ppm": pred_drift, "drift_worst_ppm": worst(k), "vref": c["vref"],
                      "loop_gain_db": 20 * math.log10(loop), "vref_sigma_mv": g_off * sig_vos * 1e3,
                      "current_ua": i_total * 1e6},
    }
    if verbose:
        pr = out["predicted"]
        print(f"R2/R1 = {k:.3f}, R1 = {r1/1e3:.2f} k, R2 = {r2/1e3:.1f} k, R3 = {r3/1e3:.1f} k, "
              f"iq = {iq*1e6:.2f} uA of {c['i_branch']*1e6:.1f} uA")
        print(f"predicted drift {pred_drift:.1f} ppm/C typical, {pr['drift_worst_ppm']:.1f} worst HBT x RES corner, "
              f"loop gain {pr['loop_gain_db']:.0f} dB, sigma(VREF) from OTA offset {pr['vref_sigma_mv']:.2f} mV, "
              f"current {pr['current_ua']:.0f} uA incl. {out['ibias_out']*1e6:.0f} uA bias")
        for kk, d in devs.items():
            print(f"  {kk}: {d['type']}mos w={d['w']}u l={d['l']}u m={d['m']}")
        for kk, d in res.items():
            print(f"  {kk}: rppd {d['nseg']} x w={d['w']}u l={d['l']}u ({d['value']/1e3:.2f} k)")
    return out


def main():
    res = size()
    PARAMS.write_text(json.dumps(res, indent=1) + "\n")
    print(f"wrote {PARAMS}")


def load_params() -> dict:
    if not PARAMS.is_file():
        raise EstrimError(f"{PARAMS} missing: run 'python -m estrim.blocks.bandgap.size'")
    return json.loads(PARAMS.read_text())


if __name__ == "__main__":
    main()
