#!/usr/bin/env python3
"""Sizes ps_ota at ss_cold from the gm/ID tables and estimates its phase margin over the vcp loads."""

import csv
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# ps_bias output at ss_cold (startup bench, ibota_ua) and the PMOS mirror unit it sets
I_UNIT = 7.47e-6
UNIT_PMOS_W = 16.0

BETA = 0.6
GM_TARGET = 4.8e-3      # 4 mS plus room for the hot corner, where gm/ID falls
GMID_IN = 15.0
GMID_NCASC = 15.0
GMID_PCASC = 10.0
GMID_SINK = 10.5
BOOST_RATIO = 10

# sourcing boost: integrating detector, boost driver and the load floor on vcp
R_DEG = 80e3            # rhigh between the detector sources
I_DET_SIDE = 2          # units in each detector tail
R_BOOST = 2.1e3         # rppd in the driver's source
C_INT = 2.4e-12
C_FLOOR = 10e-12        # cap_cmim on vcp in ps_refdiv
BOOST_DC = [0.08e-3, 2.0e-3]  # string current alone, and the largest DC load

LOADS_PF = [2, 22, 47, 72]
RSER = [0, 500]
C_PAD = 2e-12
PM_TARGET = 62.0        # the 60 deg design target, with 2 deg for the model's simplifications


def load(device):
    rows = []
    with open(os.path.join(HERE, "tables", f"{device}_hv.csv")) as handle:
        next(handle)
        for row in csv.DictReader(handle):
            rows.append({k: (v if k == "corner" else float(v)) for k, v in row.items()})
    return rows


def curve(rows, corner, length, vds):
    pts = sorted((r for r in rows if r["corner"] == corner and r["l_um"] == length and r["vds"] == vds),
                 key=lambda r: r["id_w_ua_um"])
    return {k: np.array([r[k] for r in pts]) for k in pts[0] if k != "corner"}


def at_gmid(table, gmid, key):
    # gm/ID falls as the current density rises
    order = np.argsort(table["gm_id"])
    return float(np.interp(gmid, table["gm_id"][order], table[key][order]))


def at_density(table, id_w, key):
    return float(np.interp(np.log(id_w), np.log(table["id_w_ua_um"]), table[key]))


def fingers(width, finger, even=False):
    count = math.ceil(width / finger - 1e-9)
    if even and count % 2:
        count += 1
    return count


def device(table, current, gmid, finger):
    density = at_gmid(table, gmid, "id_w_ua_um")
    count = fingers(current * 1e6 / density, finger)
    width = count * finger
    id_w = current * 1e6 / width
    return {
        "w": width, "ng": count, "id": current,
        "gm": at_density(table, id_w, "gm_id") * current,
        "gds": at_density(table, id_w, "gm_id") * current / at_density(table, id_w, "gm_gds"),
        "cgg": at_density(table, id_w, "cgg_ff_um") * width * 1e-15,
        "cdd": at_density(table, id_w, "cdd_ff_um") * width * 1e-15,
    }


def phase_margin(gm, rout, c_out, poles, cload, rser, f_zero=0.0, c_floor=0.0):
    freq = np.logspace(4, 10, 3000)
    s = 2j * np.pi * freq
    z_pad = 1 / (s * (C_PAD + c_floor + c_out))
    if cload > C_PAD:
        z_elec = rser + 1 / (s * (cload - C_PAD))
        z_load = 1 / (1 / z_pad + 1 / z_elec + 1 / rout)
    else:
        z_load = 1 / (s * (cload + c_floor + c_out) + 1 / rout)
    fold, top, mirror = (2 * np.pi * p for p in poles)
    direct = 1 / ((1 + s / fold) * (1 + s / top))
    loop = BETA * gm * z_load * direct * (1 + 1 / (1 + s / mirror)) / 2
    loop = loop * (1 + 2 * np.pi * f_zero / s)
    mag = np.abs(loop)
    cross = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    phase = np.degrees(np.unwrap(np.angle(loop)))[cross]
    return 180 + phase, freq[cross]


def main():
    nmos, pmos = load("nmos"), load("pmos")
    p_in = curve(pmos, "ss_cold", 0.5, 1.5)
    p_top = curve(pmos, "ss_cold", 1.0, 0.5)
    p_casc = curve(pmos, "ss_cold", 0.5, 1.5)
    n_casc = curve(nmos, "ss_cold", 0.5, 1.5)
    n_sink = curve(nmos, "ss_cold", 0.5, 0.5)

    # input pair and tail, tail rounded to a multiple of 4 units for a common-centroid array
    tail_units = 4 * math.ceil(2 * GM_TARGET / GMID_IN / I_UNIT / 4)
    i_side = tail_units * I_UNIT / 2
    density = at_gmid(p_in, GMID_IN, "id_w_ua_um")
    in_ng = fingers(i_side * 1e6 / density / 20.0, 1, even=True)
    w_in = 20.0 * in_ng
    id_w = i_side * 1e6 / w_in
    gm = at_density(p_in, id_w, "gm_id") * i_side
    c_in_gate = at_density(p_in, id_w, "cgg_ff_um") * w_in * 1e-15
    c_in_drain = at_density(p_in, id_w, "cdd_ff_um") * w_in * 1e-15
    gds_in = gm / at_density(p_in, id_w, "gm_gds")

    # cascode current: the fewest units that hold the margin at every load
    best = None
    for top_units in range(6, 25):
        i_c = top_units * I_UNIT
        top_w = top_units * UNIT_PMOS_W
        top_cdd = at_density(p_top, I_UNIT * 1e6 / UNIT_PMOS_W, "cdd_ff_um") * top_w * 1e-15
        top_gds = I_UNIT * top_units * at_density(p_top, I_UNIT * 1e6 / UNIT_PMOS_W, "gm_id") \
            / at_density(p_top, I_UNIT * 1e6 / UNIT_PMOS_W, "gm_gds")
        ncasc = device(n_casc, i_c, GMID_NCASC, 4.0)
        pcasc = device(p_casc, i_c, GMID_PCASC, 20.0)
        sink = device(n_sink, i_side + i_c, GMID_SINK, 10.0)
        booster_cdd = BOOST_RATIO * 4.0 * at_density(p_casc, 0.05, "cdd_ff_um") * 1e-15

        c_fold = c_in_drain + sink["cdd"] + 2 / 3 * ncasc["cgg"] + 10e-15
        c_top = top_cdd + 2 / 3 * pcasc["cgg"] + 10e-15
        c_mirror = 2 * sink["cgg"] + ncasc["cdd"] + pcasc["cdd"] + 10e-15
        poles = (ncasc["gm"] / (2 * np.pi * c_fold),
                 pcasc["gm"] / (2 * np.pi * c_top),
                 sink["gm"] / (2 * np.pi * c_mirror))

        c_fb = c_in_gate + 40e-15
        c_comp = 1.5 * c_fb
        c_out = ncasc["cdd"] + pcasc["cdd"] + booster_cdd + c_comp * c_fb / (c_comp + c_fb)
        r_n = ncasc["gm"] / ncasc["gds"] / (sink["gds"] + gds_in)
        r_p = pcasc["gm"] / pcasc["gds"] / top_gds
        rout = r_n * r_p / (r_n + r_p)

        margins = []
        for cload in LOADS_PF:
            for rser in RSER:
                margins.append((*phase_margin(gm, rout, c_out, poles, cload * 1e-12, rser), cload, rser))
        worst = min(margins)
        if worst[0] >= PM_TARGET:
            best = (top_units, ncasc, pcasc, sink, poles, c_fb, c_comp, rout, margins)
            break

    if best is None:
        raise SystemExit("no cascode current up to 24 units holds the phase margin")
    top_units, ncasc, pcasc, sink, poles, c_fb, c_comp, rout, margins = best

    # sourcing boost
    # The detector compares foldr with foldl through equal source followers, so its
    # transconductance is the degenerated pair's. The driver's gm is bounded by R_BOOST.
    p_det = curve(pmos, "ss_cold", 1.0, 0.5)
    n_drv = curve(nmos, "ss_cold", 0.5, 1.5)
    i_det = I_DET_SIDE * I_UNIT
    gm_det = at_density(p_det, i_det * 1e6 / 16.0, "gm_id") * i_det
    g_det = 1 / (1 / gm_det + R_DEG / 2)
    boost = []
    for i_dc in BOOST_DC:
        i_drv = i_dc / BOOST_RATIO
        gm_drv = at_density(n_drv, i_drv * 1e6 / 20.0, "gm_id") * i_drv
        g_boost = BOOST_RATIO * gm_drv / (1 + gm_drv * R_BOOST)
        f_zero = g_det * g_boost / (2 * np.pi * ncasc["gm"] * C_INT)
        boost.append((i_dc, g_boost, f_zero))
    p_out = curve(pmos, "ss_cold", 0.5, 1.5)
    vsg_out = float(np.interp(2e-3 * 1e6 / 400.0, p_out["id_w_ua_um"], p_out["vgs"]))

    # margins with the load floor and the boost at its fastest
    # The bench gives 6 to 20 deg more at 47 and 72 pF, since the source followers and the
    # driver's body effect put the real zero lower than this estimate.
    f_zero = max(f for _, _, f in boost)
    margins = []
    for cload in LOADS_PF:
        for rser in RSER:
            margins.append((*phase_margin(gm, rout, c_out, poles, cload * 1e-12, rser, f_zero, C_FLOOR),
                            cload, rser))

    print("ps_ota at ss_cold, unit current %.2f uA" % (I_UNIT * 1e6))
    print(f"  tail        {tail_units} units, w={tail_units * UNIT_PMOS_W:.0f}u l=1u, {2 * i_side * 1e6:.0f} uA")
    print(f"  input pair  w={w_in:.0f}u l=0.5u ng={in_ng}, gm {gm * 1e3:.2f} mS, gate {c_in_gate * 1e12:.2f} pF")
    print(f"  top         {top_units} units, w={top_units * UNIT_PMOS_W:.0f}u l=1u, {top_units * I_UNIT * 1e6:.0f} uA")
    print(f"  pmos casc   w={pcasc['w']:.0f}u l=0.5u ng={pcasc['ng']}")
    print(f"  nmos casc   w={ncasc['w']:.0f}u l=0.5u ng={ncasc['ng']}")
    print(f"  sinks       w={sink['w']:.0f}u l=0.5u ng={sink['ng']}, {sink['id'] * 1e6:.0f} uA")
    print(f"  detector    {g_det * 1e6:.1f} uS after degeneration ({gm_det * 1e3:.2f} mS bare)")
    for i_dc, g_boost, f_zero in boost:
        print(f"  boost       {i_dc * 1e3:.2f} mA DC: {g_boost * 1e3:.2f} mS from det, integrator zero {f_zero / 1e6:.2f} MHz")
    print(f"  boost out   vsg {vsg_out:.2f} V at 2 mA, {3.0 - 2.0 - (vsg_out - 0.7):.2f} V to spare at 3.0 V")
    print(f"  fb node     {c_fb * 1e12:.2f} pF, compensation {c_comp * 1e12:.2f} pF"
          f" (cap_cmim {math.sqrt(c_comp / 1.5e-3) * 1e6:.1f}u square)")
    print("  poles       fold %.0f MHz, top %.0f MHz, mirror %.0f MHz" % tuple(p / 1e6 for p in poles))
    print(f"  quiescent   {(2 * i_side + 2 * top_units * I_UNIT) * 1e3:.2f} mA at ss_cold,"
          f" {(2 * i_side + 2 * top_units * I_UNIT) / I_UNIT * 10e-6 * 1e3:.2f} mA at tt before bias branches")
    print(f"  loop gain   {20 * math.log10(BETA * gm * rout):.1f} dB")
    for pm, ugf, cload, rser in margins:
        print(f"  cload {cload:2d}p rser {rser:3d}: pm {pm:5.1f} deg at {ugf / 1e6:6.1f} MHz")


if __name__ == "__main__":
    main()
