"""Hand analysis of the current-mode (Banba) bandgap and bias generator.

Topology (why: every HBT is diode-connected, so VCE = VBE < 1 V whatever the supply,
and the branch current is PTAT + CTAT, nearly constant, so one PMOS mirror gives both
the reference voltage and the op-amp's bias current):

  branch a: p PMOS units -> node a -> q1 (U units, diode) and r2a = R2/p to vss
  branch b: PMOS unit -> node b -> r1 -> q2 (N*U units, diode), and r2b = R2 to vss
  (every HBT is built of equal npn13G2 Nx=1 units, params "nx" = number of units: the layout's
  common-centroid array, and the kit's mismatch is 10 % of IS per device whatever its Nx, so only
  more devices average it; q1 runs p times q2's current, so ΔVBE = VT ln(N p) with emitters 1:N)
  a PMOS-input OTA forces v(a) = v(b):  I_b = VBE/R2 + ΔVBE/R1
  output leg: PMOS unit -> vref -> r3 to vss:  VREF = R3 (VBE/R2 + ΔVBE/R1)
  bias leg:   k PMOS units -> ibias pin (the op-amp's diode m8)
  the OTA drives mnn, whose current the diode mpd (pd_ratio units) mirrors into every leg

The kit facts the analysis needs (VBE(T) of one npn13G2 unit at PTAT currents, rppd sheet and
head resistance) are measured by one small ngspice session per HBT corner, as the op-amp's gm/ID
tables are; R2/R1 = k is the one that minimises the worst box-method drift of VBE/k + ΔVBE over
-40..125 °C across the HBT x RES corners.  Untrimmed, those corners shift VBE by a PTAT amount
(IS: -5..+8 mV at 27 °C; the sheet: VT ln(R ratio)), which tilts VREF by up to ~35 ppm/C: no k
brings every crossed corner under 30 ppm/C (predicted minimax 32.5).  Measured (drift bench, tt 3.3 V,
res_typ, one VBIC corner factor at a time): the hbt_bcs/wcs tilt is IS alone (VREF slope -7.9 ppm/C at
typ; -28.7 / +18.8 with IS x1.26 / x0.74, the same to 0.1 ppm/C with the whole section; IBEI (base
current), RE, RBX, RCX and the junction capacitances move it by < 0.1 ppm/C), and MOS corner and
supply (tt/ss/ff, 2.7/3.6 V) move it by < 0.5 ppm/C.  The crossed extremes have slopes -38.2
(hbt_bcs res_wcs) and +28.4 (hbt_wcs res_bcs): half their span is 33.3 ppm/C, so even a curvature-free
reference fails 30 without a trim (R1 moves the slope by ~14 ppm/C per %).  Hence the TC trim
(fuse6/fuse7 -> tc0/tc1): R1 tapped at four points whose effective R1 is x1.0195/1.005/0.9905/0.976 of the
untrimmed value (tc_r1_factors, 1.45 % = ~20 ppm/C a step), the tap the OTA senses picked by a 4:1 NMOS
selector (no DC current in it) decoded inside the block; the check picks each part's code from its
-40/125 C slope.  Writes params.json; never edit it by hand.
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
    "n_ratio": 8,           # q2 = 8 times q1's emitters (issue 4: 1:8)
    "density_ratio": 3,     # q1 branch current / q2 branch: ΔVBE = VT ln 24 = 82 mV, every mismatch 0.66x into VREF
    "hbt_units": 8,         # q1 = 8 units, q2 = 64: with one Nx=1 q1 (and Nx=8 q2) VREF 3 sigma was 9.3 % (MC)
    "i_branch": 5e-6,       # A per branch at 27 °C: small, and half the op-amp's 10 µA bias
    "ibias_out": 10e-6,     # the op-amp's bias current (specs/opamp.toml ibias_nominal_uA)
    "vref": 1.0,            # V at 27 °C: leaves ≥ 1.7 V across the output PMOS at 2.7 V
    "gmid_mirror": 7.0,     # PMOS mirror in strong inversion: matching and low VDS sensitivity
    "l_mirror": 10.0,       # long: gm/gds high, and at 5 um the mirror VT mismatch was 1/3 of the MOS share of VREF spread
    "l_pair": 5.0,          # OTA pair and load: area for offset (multiplied ~R3/R1 into VREF)
    "gmid_pair": 12.0,
    "gmid_load": 7.0,
    "pair_area_um2": 200.0, # per pair device: sigma(VGS) pair ~ 6.8 mV um / sqrt(200) = 0.5 mV
    "l_load": 10.0,         # OTA load mn1/mn2/mnn: at L 5 um (19 um2) its VT mismatch was the OTA's largest
    "pd_ratio": 3,          # mpd/mnn carry 3 branch currents: pg's pole (gm_mpd over every mirror gate) 2.5x higher
    "cc": 8e-12,            # OTA output: the dominant pole; 2 pF left 26-45 deg of loop phase margin (pg pole ~2 MHz)
    "rppd_w": 1.0,          # µm: wide enough for 0.7 % pair matching (kit notes, 1x10 µm)
    "r_seg_max": 100.0,     # µm per rppd segment: a layout-friendly serpentine unit
    "su_pullup": {"w": 0.3, "l": 10.0},   # two in series: about the weakest PMOS the model allows
    "su_sense": {"w": 2.0, "l": 1.0},     # sinks the pull-up with vref at ~1 V at every corner
    "su_injector": {"w": 0.3, "l": 4.0},
    # TC trim (fuse6/fuse7, code = tc0 + 2 tc1): the effective R1 of each code, relative to the untrimmed
    # R1.  Measured (drift bench, R1 scaled alone): 1 % of R1 moves the VREF slope by ~14 ppm/C, and the
    # slope spans -38.2 (hbt_bcs res_wcs) .. +28.4 (hbt_wcs res_bcs) ppm/C over the HBT x RES corners:
    # 66.6 ppm/C.  Four codes 1.45 % apart (20 ppm/C a step) cover 61 ppm/C, leaving every corner within
    # half a step (~10 ppm/C) plus the curvature (~8 ppm/C box at typ) of a zero slope; measured with R1
    # scaled to these four values and the best code per HBT x RES pair: worst drift 11.5 ppm/C (ff 3.6 V).
    "tc_r1_factors": [1.0195, 1.005, 0.9905, 0.976],
    "tc_switch": {"w": 2.0, "l": 1.0},    # selector pass NMOS and inverter NMOS: the start-up sense mnk's size (one layout row)
    "tc_pullup": {"w": 0.3, "l": 10.0},   # inverter load on pg: ~0.17 uA; the start-up pull-ups' size (one layout row)  # W=2/L=1 pulled pg so far that vref overshot to 2 V and relaxed; at L=10 a 1 us ramp sat 50 us with vref at 0.42 V (diodes barely on, the OTA slewing Cc on 5 mV)
}


# per-unit diode currents at 27 °C (PTAT-scaled with temperature) at which one Nx=1 unit's VBE(T)
# is measured; the analysis interpolates in ln(I) at the currents the design gives each unit
I_UNIT = [2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6, 5e-6]


def _kit_deck(hbt: str) -> str:
    c = pdk.Corner({"typ": "tt", "wcs": "ss", "bcs": "ff"}[hbt], 27.0, 3.3)
    lines = ["* bandgap sizing: npn13G2 unit VBE(T) at PTAT currents, rppd sheet and heads", c.lib_lines()]
    for k in range(len(I_UNIT)):
        lines += [f"iq{k} 0 c{k} dc 1u", f"xq{k} c{k} c{k} 0 0 npn13G2 Nx=1"]
    lines += ["vr1 r1 0 dc 1", "xr1 r1 0 0 rppd w=1u l=10u",
              "vr2 r2 0 dc 1", "xr2 r2 0 0 rppd w=1u l=100u",
              ".control"]
    # one op per temperature on a fresh circuit: reset first (it also undoes the previous option temp
    # and alter), then this temperature and these currents
    for t in TEMPS:
        lines += ["reset", f"option temp={t}"]
        for k, i0 in enumerate(I_UNIT):
            lines += [f"alter iq{k} dc = {i0 * (t + 273.15) / T0:.6e}"]
        lines += ["op"] + [f'echo "@@ vbe{k} $&v(c{k})"' for k in range(len(I_UNIT))]
        lines += ['let g1 = -1/i(vr1)', 'let g2 = -1/i(vr2)', 'echo "@@ r10 $&g1"', 'echo "@@ r100 $&g2"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_facts() -> dict:
    """One npn13G2 unit's VBE(T) at each per-unit current of I_UNIT and each HBT corner, the rppd
    sheet and heads at typical, and the rppd sheet of each RES corner."""
    jobs = [Job(f"bandgap sizing hbt_{h}", _kit_deck(h), BUILD / "bandgap" / "size" / h) for h in pdk.HBT_CORNERS]
    run_many(jobs, label="bandgap", quiet=True)
    i27 = int(np.argmin(np.abs(np.array(TEMPS) - 27)))
    out = {"temps": TEMPS, "i_unit": I_UNIT, "hbt": {}, "sheet": {}}
    for h, j in zip(pdk.HBT_CORNERS, jobs):
        r = j.results
        out["hbt"][h] = [r[f"vbe{k}"] for k in range(len(I_UNIT))]
        r10, r100 = r["r10"][i27], r["r100"][i27]
        out["sheet"][h] = (r100 - r10) / 90.0
        if h == "typ":
            out["rppd_sheet"], out["rppd_heads"] = out["sheet"][h], r10 - 10 * out["sheet"][h]
    return out


def vbe_at(f: dict, hbt: str, i_unit: float) -> np.ndarray:
    """VBE(T) of one unit at i_unit (at 27 °C, PTAT-scaled), interpolated in ln(I) between measured currents."""
    x = np.log(np.array(f["i_unit"]))
    if not x[0] <= math.log(i_unit) <= x[-1]:
        raise EstrimError(f"bandgap sizing: {i_unit:.3g} A per HBT unit is outside the measured {f['i_unit'][0]:.0e}..{f['i_unit'][-1]:.0e} A")
    v = np.array(f["hbt"][hbt])       # [current, temperature]
    return np.array([np.interp(math.log(i_unit), x, v[:, t]) for t in range(v.shape[1])])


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
    pr_, u = c["density_ratio"], c["hbt_units"]
    i27 = int(np.argmin(np.abs(temps - 27)))

    # q1 (u units) carries density_ratio times the PTAT current iq of q2 (N u units): ΔVBE ~ VT ln(N p),
    # taken from the measured unit VBEs at the very currents, so that the kit's departures from the
    # ideal diode law at low current density are in it (+2 to +4 mV at 27..125 °C at N p = 16)
    def diodes(hbt, iq, scale=1.0):
        v1 = vbe_at(f, hbt, pr_ * iq / u * scale)
        return v1, v1 - vbe_at(f, hbt, iq / (n * u) * scale)

    v_chk, d_chk = diodes("typ", 1.5e-6)
    if np.max(np.abs(d_chk - vt * math.log(n * pr_))) > 10e-3:
        raise EstrimError("npn13G2 ΔVBE departs from VT ln N by > 10 mV: the kit is not what this analysis assumes")

    # The PTAT share iq of the branch current sets VBE; fixed point: iq = I_branch * ΔVBE / (VBE/k + ΔVBE)
    iq = 1.5e-6
    for _ in range(6):
        vbe, dvbe_sim = diodes("typ", iq)

        # Every current scales with 1/R, so a RES corner moves VBE by VT ln(R_typ/R): a PTAT term that
        # tilts VREF by ~8 ppm/C; the HBT corners move VBE(T) itself.  k is chosen for the worst of
        # the HBT x RES combinations (minimax), not for typical.
        def worst(k):
            w = 0.0
            for h in f["hbt"]:
                for rs in f["sheet"].values():
                    v, dv = diodes(h, iq, f["rppd_sheet"] / rs)
                    w = max(w, box_ppm(v / k + dv, temps))
            return w
        k = minimize_scalar(worst, bounds=(2, 30), method="bounded").x
        ptat27, ctat27 = dvbe_sim[i27], vbe[i27] / k
        iq = c["i_branch"] * ptat27 / (ptat27 + ctat27)
    # R2/R1 is continuous (equal segments within each resistor, lengths differing between them):
    # the minimax drift moves 10 ppm/C per 0.8 % of R2/R1, so whole unit segments (steps of several
    # per cent at a layout-sized count) were tried and gave 37.6 instead of 32.6 ppm/C predicted.
    r1 = dvbe_sim[i27] / iq
    vbe, dvbe_sim = diodes("typ", iq)
    r2 = k * r1
    r3 = c["vref"] / c["i_branch"]
    shape = vbe / k + dvbe_sim
    pred_drift = box_ppm(shape, temps)

    sh, hd, w = f["rppd_sheet"], f["rppd_heads"], c["rppd_w"]
    # TC trim: R1 is a chain b -> rt1 -> t1 -> rt2 -> t2 -> rt3 -> t3 -> r1 -> c2 and the OTA's mp2
    # senses the tap of the code (b, t1, t2, t3) through a 4:1 selector that carries no DC current.
    # With Ru of the chain above the tap and Rl below it, the OTA forces v(tap) = v(a): the q2 current is
    # dVBE/Rl and r2b (at b) carries VBE/R2 + (dVBE/Rl) Ru/R2, so the branch current is
    # VBE/R2 + dVBE/R1eff with R1eff = Rl / (1 + Ru/R2) = (R1tot - Ru) / (1 + Ru/R2).  Each code's Ru
    # solves R1eff = factor x R1; code 0 (tap b) is the largest factor.
    fac = c["tc_r1_factors"]
    r1tot = fac[0] * r1
    ru = [0.0]
    for x in fac[1:]:
        lo, hi = 0.0, r1tot
        for _ in range(60):
            mid = (lo + hi) / 2
            if (r1tot - mid) / (1 + mid / r2) > x * r1:
                lo = mid
            else:
                hi = mid
        ru.append((lo + hi) / 2)
    res = {}
    for j in (1, 2, 3):
        val = ru[j] - ru[j - 1]
        l = round(round((val - hd / w) / sh * w / GRID) * GRID, 4)
        res[f"rt{j}"] = {"w": w, "l": l, "nseg": 1, "value": val}
    for name, val in (("r1", r1tot - ru[3]), ("r2a", r2 / pr_), ("r2b", r2), ("r3", r3)):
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
    wl, ml, dl = unit(n27, c["l_load"], c["gmid_load"], i_pair)

    devs = {}
    def put(name, typ, w_, l_, m_):
        devs[name] = {"type": typ, "w": w_, "l": l_, "ng": 1, "m": m_}
    put("mpd", "p", wp, c["l_mirror"], mp * c["pd_ratio"])
    for name in ("mpb", "mpo", "mpt"):
        put(name, "p", wp, c["l_mirror"], mp)
    put("mpa", "p", wp, c["l_mirror"], mp * pr_)
    put("mpbias", "p", wp, c["l_mirror"], mp * k_bias)
    put("mp1", "p", w_pair, c["l_pair"], m_pair)
    put("mp2", "p", w_pair, c["l_pair"], m_pair)
    put("mn1", "n", wl, c["l_load"], ml)
    put("mn2", "n", wl, c["l_load"], ml)
    # mnn carries the mpd leg (one branch current): two load units, so at equal VGS the OTA
    # output sits where its load diode does and the OTA has no systematic offset
    put("mnn", "n", wl, c["l_load"], 2 * ml * c["pd_ratio"])
    # Start-up senses vref: in the zero-current state and in Banba's second state (q1/q2 off, the
    # branch current only in r2, vref ~ 0.25 V) vref is below an NMOS threshold, so mnk is off, the
    # weak always-on stack mpsu1/mpsu2 lifts sj and mnsu pulls pg down into ng (charging Cc, so mnn
    # takes over at once instead of the OTA slewing ng up on its small start-up input); with vref at ~1 V mnk holds
    # sj at vss.  The sense is monotone in the core current, so the start-up cannot latch it high.
    su = c["su_pullup"]
    put("mpsu1", "p", su["w"], su["l"], 1)
    put("mpsu2", "p", su["w"], su["l"], 1)
    put("mnk", "n", c["su_sense"]["w"], c["su_sense"]["l"], 1)
    put("mnsu", "n", c["su_injector"]["w"], c["su_injector"]["l"], 1)
    # TC selector: a two-level tree of NMOS pass devices (tc0 picks within {t2, t3} and {b, t1}, tc1
    # between the two); their sources sit at the taps (0.5..0.75 V), so a gate at vdd (3.6 V) sees
    # |VGS|, |VGD| <= 3.1 V.  The complements tc0b/tc1b come from inverters built so that no device
    # carries the whole supply: load a weak PMOS on pg (|VGS| ~1 V, ~0.17 uA); pull-down an NMOS whose
    # source sits on the diode mtd (~0.4..0.75 V at that current: VGS <= vdd - 0.4) under a cascode
    # whose gate is on vdd (the off pull-down's drain stops one threshold below vdd, the cascode's VDS is
    # that threshold).  Low level = the diode's voltage: a pass gate there with its source at a tap
    # (within ~0.2 V of it, the pass device's threshold with body effect ~0.7 V) is off.
    sw, pu = c["tc_switch"], c["tc_pullup"]
    for name in ("mts0", "mts1", "mts2", "mts3", "mts4", "mts5", "mti0c", "mti0n", "mti1c", "mti1n", "mtd"):
        put(name, "n", sw["w"], sw["l"], 1)
    for name in ("mti0p", "mti1p"):
        put(name, "p", pu["w"], pu["l"], 1)
    u = c["hbt_units"]
    hbts = {"q1": {"nx": u}, "q2": {"nx": n * u}}   # nx: number of Nx=1 units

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
    sig_load = 10.0e-3 / math.sqrt(wl * ml * c["l_load"]) * c["gmid_load"] / c["gmid_pair"]
    sig_vos = math.hypot(sig_pair, sig_load)
    # kit: IS 10 % per device, flat in Nx -> sigma(VBE) = VT * 0.1 per unit, averaged over the units
    sig_hbt = vt[i27] * 0.1 * math.sqrt(1 / u + 1 / (n * u))
    sig_vref_hbt = r3 / r1 * sig_hbt
    i_total = c["i_branch"] * (5 + pr_ - 1 + c["pd_ratio"]) + c["ibias_out"]

    out = {
        "generated_by": "estrim.blocks.bandgap.size (hand analysis); do not edit by hand",
        "ibias_out": k_bias * c["i_branch"], "devices": devs, "hbts": hbts, "resistors": res,
        "cc": {"w": side, "l": side, "value": c["cc"]},
        "choices": c,
        "kit_facts": {"rppd_sheet": sh, "rppd_heads": hd, "vbe1_27C": float(vbe[i27])},
        "predicted": {"k_r2_r1": k, "r1": r1, "tc_ru": ru, "tc_r1_factors": fac, "r2": r2, "r3": r3, "iq_27C_uA": iq * 1e6,
                      "drift_ppm": pred_drift, "drift_worst_ppm": worst(k), "vref": c["vref"],
                      "loop_gain_db": 20 * math.log10(loop), "vref_sigma_mv": g_off * sig_vos * 1e3,
                      "vref_sigma_hbt_mv": sig_vref_hbt * 1e3,
                      "current_ua": i_total * 1e6},
    }
    if verbose:
        pr = out["predicted"]
        print(f"R2/R1 = {k:.3f}, R1 = {r1/1e3:.2f} k, R2 = {r2/1e3:.1f} k, R3 = {r3/1e3:.1f} k, "
              f"iq = {iq*1e6:.2f} uA of {c['i_branch']*1e6:.1f} uA")
        print(f"predicted drift {pred_drift:.1f} ppm/C typical, {pr['drift_worst_ppm']:.1f} worst HBT x RES corner, "
              f"loop gain {pr['loop_gain_db']:.0f} dB, sigma(VREF) from OTA offset {pr['vref_sigma_mv']:.2f} mV, "
              f"from the HBTs {pr['vref_sigma_hbt_mv']:.2f} mV, "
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
