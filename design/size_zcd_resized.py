#!/usr/bin/env python3
"""Sizing numbers for the resized cut of onez_zcd (spice/onez_zcd_resized.sp), from the device tables."""

import os

import numpy as np

from size_zcd import (AVT_NMOS, AVT_PMOS, CORNERS, IBIAS_UA, RHIGH_SHEET, TABLES, at_length, load,
                      pair_sigma_mv, rppd_ohm)

VZC = 0.47

PAIR_W, PAIR_L, PAIR_UA = 96.0, 0.4, 17.5
TAIL_W = 56.0
LOAD_L = 28.0
BOUND_L = 90.0
CASCODE_W, CASCODE_L = 8.0, 0.26
STAGE2_W, STAGE2_L, STAGE2_UA = 8.0, 0.4, 10.0
MIRROR_W, MIRROR_L = 3.0, 0.8
INVERTER_N_W, INVERTER_P_W, INVERTER_L = 1.0, 2.0, 0.3


def main():
    print(f"input pairs: pmos {PAIR_W:.0f}u/{PAIR_L}u, {PAIR_UA:.1f} uA per side, bulk tied to the tail")
    pair = {}
    for corner, vdd in CORNERS.items():
        p = at_length(load("gmid_pmos", corner), PAIR_L, PAIR_UA / PAIR_W)
        tail = at_length(load("gmid_pmos", corner), 0.5, 2 * PAIR_UA / TAIL_W)
        pair[corner] = p
        room = vdd - (VZC + 0.025 + p["vgs"])
        print(f"  {corner:8s} gm/id {p['gm_id']:5.1f}  vsg {p['vgs']:.3f} V  fT {p['ft_ghz']:.2f} GHz  "
              f"transit {1e3 / (2 * np.pi * p['ft_ghz']):.0f} ps  tail vsd {room:.3f} V "
              f"against vdsat {tail['vdsat']:.3f} V")
    gm_id = pair["tt"]["gm_id"]
    sigma_pair = pair_sigma_mv(AVT_PMOS, PAIR_W, PAIR_L, gm_id)
    gm_pair = gm_id * PAIR_UA * 1e-6
    load_ohm = rppd_ohm(0.5, LOAD_L)
    gain1 = gm_pair * load_ohm
    print(f"  offset sigma {sigma_pair:.2f} mV, gm {gm_pair * 1e6:.0f} uS, load {load_ohm / 1e3:.1f} kohm, "
          f"gain {gain1:.1f} before the bounding resistor")

    print(f"bounding resistor between the pair drains: rppd 0.5u x {BOUND_L:.0f}u, "
          f"cascodes pmos {CASCODE_W:.0f}u/{CASCODE_L}u")
    cascode = at_length(load("gmid_pmos", "tt"), CASCODE_L, PAIR_UA / CASCODE_W)
    bound = rppd_ohm(0.5, BOUND_L)
    loss = (1 / (cascode["gm_id"] * PAIR_UA * 1e-6)) / (1 / (cascode["gm_id"] * PAIR_UA * 1e-6) + bound / 2)
    gain1 *= 1 - loss
    # a cascode threshold step moves its source, and the bounding resistor turns that into a pair current
    sigma_cascode = AVT_PMOS * np.sqrt(2.0) / np.sqrt(CASCODE_W * CASCODE_L)
    sigma_steer = sigma_cascode / bound / gm_pair
    print(f"  {bound / 1e3:.1f} kohm, cascode gm/id {cascode['gm_id']:.1f}, signal lost {100 * loss:.0f} %, "
          f"gain {gain1:.1f}; cascode pair sigma {sigma_cascode:.2f} mV, at the input {sigma_steer:.2f} mV")

    print(f"second stage: pmos {STAGE2_W:.0f}u/{STAGE2_L}u over nmos mirror {MIRROR_W:.0f}u/{MIRROR_L}u, "
          f"{STAGE2_UA:.0f} uA per side")
    s2p = at_length(load("gmid_pmos", "tt"), STAGE2_L, STAGE2_UA / STAGE2_W)
    s2n = at_length(load("gmid_nmos", "tt"), MIRROR_L, STAGE2_UA / MIRROR_W)
    sigma2p = pair_sigma_mv(AVT_PMOS, STAGE2_W, STAGE2_L, s2p["gm_id"])
    sigma2n = pair_sigma_mv(AVT_NMOS, MIRROR_W, MIRROR_L, s2n["gm_id"]) * s2n["gm_id"] / s2p["gm_id"]
    sigma2 = np.hypot(sigma2p, sigma2n)
    print(f"  own sigma {sigma2:.2f} mV, at the input {sigma2 / gain1:.2f} mV")
    total = np.sqrt(sigma_pair ** 2 + (sigma2 / gain1) ** 2 + sigma_steer ** 2)
    print(f"estimated input offset sigma {total:.2f} mV")

    inverter = np.hypot(AVT_NMOS / np.sqrt(INVERTER_N_W * INVERTER_L), AVT_PMOS / np.sqrt(INVERTER_P_W * INVERTER_L))
    print(f"threshold inverters: nmos {INVERTER_N_W:.0f}u/{INVERTER_L}u, pmos {INVERTER_P_W:.0f}u/{INVERTER_L}u, "
          f"feedback rhigh 0.5u x 15u ({RHIGH_SHEET * 15 / 0.5 / 1e3:.0f} kohm)")
    print(f"  trip point of one inverter {inverter / np.sqrt(2.0):.1f} mV, between the two {inverter:.1f} mV")

    print("nmos bias mirror 8u/2u under 8u/0.5u cascodes, 10 uA")
    for corner in CORNERS:
        mirror = at_length(load("gmid_nmos", corner), 2.0, IBIAS_UA / 8.0)
        cascode_n = at_length(load("gmid_nmos", corner), 0.5, IBIAS_UA / 8.0)
        lift = IBIAS_UA * 1e-6 * rppd_ohm(0.5, 38)
        floor = lift + mirror["vgs"] - cascode_n["vgs"] + cascode_n["vdsat"]
        print(f"  {corner:8s} mirror vdsat {mirror['vdsat']:.3f} V, lowest pin voltage {floor:.3f} V")

    print("logic after the threshold inverters (kit cells into 10 fF)")
    for corner in CORNERS:
        cells = {row[0]: (float(row[1]), float(row[2]))
                 for row in np.genfromtxt(os.path.join(TABLES, f"cells_{corner}.csv"), delimiter=",",
                                          dtype=None, encoding=None, skip_header=2)}
        path = cells["nand2_1"][1] + cells["nor2_1"][0]
        print(f"  {corner:8s} nand2 rise, nor2 fall: {path:.0f} ps")


if __name__ == "__main__":
    main()
