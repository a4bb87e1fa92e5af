#!/usr/bin/env python3
"""Sizes the class-AB ps_ota at ss_cold from the gm/ID tables and estimates its margin over the vcp loads."""

import csv
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# ps_bias output at ss_cold (startup bench, ibota_ua). The follower current is the difference of a
# sink of four units and a load of two, but the sink runs at 0.45 V and the bench gives 10.8 uA at
# ss_cold, so that figure is taken here. The fastest, hottest crossing (ff_hot_low) gives 2.35 times it.
I_UNIT = 7.47e-6
I_FOLLOWER = 10.8e-6
HOT_OVER_COLD = 2.35

# string and feedback factor
I_STRING = 72e-6        # 2.0 V over the 25 kohm string at wcs passives
I_STRING_HOT = 86e-6    # the same at bcs passives
BETA = 0.6

# class-AB stage
PUSH_RATIO = 1          # push device to follower shunt
FINGER = 16.0           # um, pair and follower fingers
GMID_REST = 24.0        # pair at rest, near weak inversion
PULL_REST_MIN = 20e-6   # pull device at rest at ss_cold, so the fold stays on through the settling tail
OVERLAP_LIMIT = 0.1e-3  # push and pull both over this count as overlap
SHUNT_CURRENT = 2e-3    # shunt at 2.0 V of drive, the end of the tables; the 0 ohm charge drives it further
SHUNT_DRIVE = 2.0
GM_AT_PEAK = 8e-3       # the largest pair gm the loop may see at 2 mA behind 500 ohm

# loop
LOADS_PF = [2, 22, 47, 72]
RSER = [0, 500]
C_PAD = 2e-12
F_CROSS_REST = 30e6     # light-load crossover aim with the switch open
FLOOR_STEP = 5e-12
C_WIRE_FB = 70e-15      # string and route on fb
PM_TARGET = 62.0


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


def density_at_vgs(table, vgs):
    return float(np.interp(vgs, table["vgs"], table["id_w_ua_um"]))


def fingers(width, finger):
    return math.ceil(width / finger - 1e-9)


def phase_margin(gm, rout, c_out, poles, cload, rser, c_floor):
    freq = np.logspace(4, 10, 3000)
    s = 2j * np.pi * freq
    z_pad = 1 / (s * (C_PAD + c_floor + c_out))
    if cload > C_PAD:
        z_elec = rser + 1 / (s * (cload - C_PAD))
        z_load = 1 / (1 / z_pad + 1 / z_elec + 1 / rout)
    else:
        z_load = 1 / (s * (cload + c_floor + c_out) + 1 / rout)
    fold, follower, mirror = (2 * np.pi * p for p in poles)
    # Half of the output current comes through the fold, half through the push copy; the left
    # side's half passes the mirror as well. Both go through the follower loop.
    path = (1 / (1 + s / fold) + 1) / 2 * (1 + 1 / (1 + s / mirror)) / 2 / (1 + s / follower)
    loop = BETA * gm * z_load * path
    mag = np.abs(loop)
    cross = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    phase = np.degrees(np.unwrap(np.angle(loop)))[cross]
    return 180 + phase, freq[cross]


def main():
    nmos, pmos = load("nmos"), load("pmos")
    p_pair = curve(pmos, "ss_cold", 0.5, 1.5)
    p_shunt = curve(pmos, "ss_cold", 0.5, 1.5)
    n_casc = curve(nmos, "ss_cold", 0.5, 0.5)
    n_sink = curve(nmos, "ss_cold", 0.5, 0.5)

    # rest point
    # The pair devices follow I1 I2 = Iq^2 near weak inversion, and the loop tilts them until the
    # output carries the string current, (1 + k)(I2 - I1). The pull device keeps I1 + k(If + I1) - I2.
    def pull_at_rest(i_follower, i_pair, i_string):
        half = i_string / (1 + PUSH_RATIO) / 2
        i1 = math.sqrt(half ** 2 + i_pair ** 2) - half
        i2 = i1 + 2 * half
        return i1 + PUSH_RATIO * (i_follower + i1) - i2, PUSH_RATIO * (i_follower + i2)

    ratio = 1
    while pull_at_rest(I_FOLLOWER, ratio * I_FOLLOWER, I_STRING)[0] < PULL_REST_MIN:
        ratio += 1
    i_follower = I_FOLLOWER
    i_pair = ratio * i_follower
    pull_cold, push_cold = pull_at_rest(i_follower, i_pair, I_STRING)
    pull_hot, push_hot = pull_at_rest(HOT_OVER_COLD * i_follower, HOT_OVER_COLD * i_pair, I_STRING_HOT)

    # pair at its gm/ID, then degenerated so that its gm at 2 mA stays under the loop's limit
    density = at_gmid(p_pair, GMID_REST, "id_w_ua_um")
    pair_fingers = fingers(i_pair * 1e6 / density / FINGER, 1)
    pair_fingers = ratio * math.ceil(pair_fingers / ratio)
    w_pair = pair_fingers * FINGER
    w_follower = w_pair / ratio
    id_w = i_pair * 1e6 / w_pair
    gm_pair = at_density(p_pair, id_w, "gm_id") * i_pair
    gm_2ma = at_density(p_pair, 2e-3 * 1e6 / w_pair, "gm_id") * 2e-3
    r_degen = max(0.0, 1 / GM_AT_PEAK - 1 / gm_2ma)
    gm_eff = gm_pair / (1 + gm_pair * r_degen)

    # Both pair devices see the whole input difference, and the output carries (1 + k) times
    # their difference, so the transconductance is 2 (1 + k) gm. The push copy drives the
    # output at rest with half of it, the fold with the other half.
    g_m = 2 * (1 + PUSH_RATIO) * gm_eff

    # shunt and push: the charge's peak at the largest drive
    w_shunt = SHUNT_CURRENT * 1e6 / density_at_vgs(p_shunt, SHUNT_DRIVE)
    shunt_fingers = fingers(w_shunt / 20.0, 1)
    w_shunt = 20.0 * shunt_fingers

    # load floor for the light-load crossover, and the compensation of the divider
    c_floor = FLOOR_STEP * math.ceil(BETA * g_m / (2 * np.pi * F_CROSS_REST) / FLOOR_STEP)
    c_fb = (at_density(p_pair, id_w, "cgg_ff_um") * w_pair
            + 0.5 * at_density(p_pair, id_w, "cgg_ff_um") * w_follower) * 1e-15 + C_WIRE_FB
    c_comp = 1.5 * c_fb

    # poles: fold at the pull device's rest current, follower loop, mirror
    i_pull = max(pull_cold, 5e-6)
    gm_casc = at_density(n_casc, i_pull * 1e6 / 36.0, "gm_id") * i_pull
    c_fold = (at_density(p_pair, id_w, "cdd_ff_um") * w_pair + at_density(n_casc, 1.0, "cgg_ff_um") * 36.0
              + at_density(n_sink, 2.0, "cdd_ff_um") * 60.0 + 30.0) * 1e-15
    gm_follower = at_density(p_pair, id_w, "gm_id") * i_follower
    gm_shunt = at_density(p_shunt, (i_follower + i_pair) * 1e6 / w_shunt, "gm_id") * (i_follower + i_pair)
    c_shunt_gate = at_density(p_shunt, (i_follower + i_pair) * 1e6 / w_shunt, "cgg_ff_um") * w_shunt * 2e-15
    f_follower = gm_shunt / (gm_follower + gm_eff) * gm_follower / (2 * np.pi * c_shunt_gate)
    i_sink = i_pair + PUSH_RATIO * (i_follower + i_pair)
    gm_sink = at_density(n_sink, i_sink * 1e6 / 60.0, "gm_id") * i_sink
    c_mirror = 2 * at_density(n_sink, i_sink * 1e6 / 60.0, "cgg_ff_um") * 60e-15 + 40e-15
    poles = (gm_casc / (2 * np.pi * c_fold), f_follower, gm_sink / (2 * np.pi * c_mirror))

    # output resistance, the string in parallel
    r_string = 25e3
    gds_push = PUSH_RATIO * (i_follower + i_pair) * 12.0 / 60.0
    rout = 1 / (1 / r_string + gds_push)
    c_out = at_density(p_shunt, 2.0, "cdd_ff_um") * w_shunt * 1e-15 + 60e-15

    margins = []
    for cload in LOADS_PF:
        for rser in RSER:
            margins.append((*phase_margin(g_m, rout, c_out, poles, cload * 1e-12, rser, c_floor), cload, rser))

    print("ps_ota at ss_cold, unit current %.2f uA" % (I_UNIT * 1e6))
    print(f"  follower    {i_follower * 1e6:.1f} uA, w={w_follower:.0f}u l=0.5u ng={pair_fingers // ratio}")
    print(f"  pair        {ratio} followers, {i_pair * 1e6:.0f} uA a side, w={w_pair:.0f}u l=0.5u ng={pair_fingers},"
          f" gm {gm_pair * 1e3:.2f} mS at gm/ID {at_density(p_pair, id_w, 'gm_id'):.1f}")
    print(f"  degeneration {r_degen:.0f} ohm ({gm_2ma * 1e3:.1f} mS bare at 2 mA), gm {gm_eff * 1e3:.2f} mS at rest")
    print(f"  Gm          {g_m * 1e3:.2f} mS")
    print(f"  shunt, push w={w_shunt:.0f}u l=0.5u ng={shunt_fingers}, {SHUNT_CURRENT * 1e3:.1f} mA at {SHUNT_DRIVE:.1f} V of drive")
    print(f"  rest        push {push_cold * 1e6:.0f} uA and pull {pull_cold * 1e6:.0f} uA at ss_cold,"
          f" push {push_hot * 1e6:.0f} uA and pull {pull_hot * 1e6:.0f} uA at ff_hot_low")
    if pull_hot > OVERLAP_LIMIT:
        print(f"  pull rests over the {OVERLAP_LIMIT * 1e6:.0f} uA overlap level at ff_hot_low")
    print(f"  load floor  {c_floor * 1e12:.1f} pF for {F_CROSS_REST / 1e6:.0f} MHz at rest")
    print(f"  fb node     {c_fb * 1e12:.2f} pF, compensation {c_comp * 1e12:.2f} pF"
          f" (cap_cmim {math.sqrt(c_comp / 1.5e-3) * 1e6:.1f}u square)")
    print("  poles       fold %.0f MHz, follower loop %.0f MHz, mirror %.0f MHz" % tuple(p / 1e6 for p in poles))
    print(f"  loop gain   {20 * math.log10(BETA * g_m * rout):.1f} dB")
    for pm, ugf, cload, rser in margins:
        print(f"  cload {cload:2d}p rser {rser:3d}: pm {pm:5.1f} deg at {ugf / 1e6:6.1f} MHz")
    worst = min(margins)[0]
    if worst < PM_TARGET:
        print(f"  estimate under the {PM_TARGET:.0f} deg aim at {worst:.1f} deg")


if __name__ == "__main__":
    main()
