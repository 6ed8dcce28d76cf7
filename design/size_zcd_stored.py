#!/usr/bin/env python3
"""Sizing numbers for the zero-crossing detector with a stored offset per input pair, from the device tables."""

import os

import numpy as np

from size_zcd import CORNERS, TABLES, VZC, at_length, load

VCM = 0.50
TEMPS = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 85.0}
BOLTZMANN = 1.380649e-23

# sheet resistance of the resistor corner that goes with each process corner (cornerRES.lib), and tc1
RPPD = {"tt": 260.0, "ss_cold": 286.0, "ff_hot": 234.0}
RPPD_TC1 = 170e-6
RPPD_DW_UM = 0.006
RHIGH = {"tt": 1360.0, "ss_cold": 1700.0, "ff_hot": 1020.0}
RHIGH_TC1 = -2300e-6
RHIGH_DW_UM = -0.04
MIM_FF_PER_UM2 = {"tt": 1.5, "ss_cold": 1.65, "ff_hot": 1.35}

REFERENCE_UA, REFERENCE_W = 10.0, 16.0
TAIL_W = 64.0
PAIR_W, PAIR_L = 20.0, 0.13
LOAD_L = 40.0
STAGE2_TAIL_W = 40.0
STAGE2_W, STAGE2_L = 4.0, 0.13
MIRROR_W, MIRROR_L = 1.0, 0.26
FEEDBACK_L = 15.0
INVERTER1_SOURCE_W, INVERTER2_SOURCE_W = 24.0, 10.0
INVERTER1_N_W, INVERTER1_N_L = 1.2, 0.26
AUX_TAIL_W = 5.6
AUX_W, AUX_L = 2.0, 0.5
HOLD_SIDE_UM = 16.0
HOLD_R_L = 100.0
ZERO_SIDE_UM = 3.2
REF_SWITCH_W = 16.0
DROOP_MV = 0.05
CONVERSION_NS = 500.0


def resistor(kind, corner, w, l):
    sheet, tc1, dw = (RPPD, RPPD_TC1, RPPD_DW_UM) if kind == "rppd" else (RHIGH, RHIGH_TC1, RHIGH_DW_UM)
    return sheet[corner] * l / (w + dw) * (1 + tc1 * (TEMPS[corner] - 27.0))


def mirrored(width):
    return REFERENCE_UA * width / REFERENCE_W


def switch_ohm(corner, level):
    rows = np.genfromtxt(os.path.join(TABLES, f"switch_{corner}.csv"), delimiter=",", names=True, skip_header=1)
    return float(np.interp(level, rows["vin"], rows["tg_ohm_um"]))


def main():
    pair_ua = mirrored(TAIL_W) / 2
    stage2_ua = mirrored(STAGE2_TAIL_W) / 2
    aux_ua = mirrored(AUX_TAIL_W) / 2
    print(f"input pairs: pmos {PAIR_W:.0f}u/{PAIR_L}u, tail {TAIL_W:.0f}u/0.5u, {pair_ua:.0f} uA a side; "
          f"loads rppd 0.5u x {LOAD_L:.0f}u to vss")
    gm_main = {}
    for corner, vdd in CORNERS.items():
        pair = at_length(load("gmid_pmos", corner), PAIR_L, pair_ua / PAIR_W)
        tail = at_length(load("gmid_pmos", corner), 0.5, 2 * pair_ua / TAIL_W)
        gm_main[corner] = pair["gm_id"] * pair_ua * 1e-6
        r_load = resistor("rppd", corner, 0.5, LOAD_L)
        room = vdd - (VZC + pair["vgs"])
        print(f"  {corner:8s} gm/id {pair['gm_id']:4.1f}, gm {gm_main[corner] * 1e6:3.0f} uS, vsg {pair['vgs']:.3f} V, "
              f"tail vsd {room:.3f} V (vdsat {tail['vdsat']:.3f}), load {r_load / 1e3:.1f} kohm, "
              f"gain {gm_main[corner] * r_load:.1f}, o1 at {pair_ua * 1e-6 * r_load:.3f} V")

    print(f"second stage: pmos {STAGE2_W:.0f}u/{STAGE2_L}u pairs, one for each preamp, {stage2_ua:.1f} uA a side, "
          f"mirror nmos {MIRROR_W:.0f}u/{MIRROR_L}u, feedback rhigh 0.5u x {FEEDBACK_L:.0f}u")
    for corner, vdd in CORNERS.items():
        stage2 = at_length(load("gmid_pmos", corner), STAGE2_L, stage2_ua / STAGE2_W)
        mirror = at_length(load("gmid_nmos", corner), MIRROR_L, stage2_ua / MIRROR_W)
        r_load = resistor("rppd", corner, 0.5, LOAD_L)
        source = pair_ua * 1e-6 * r_load + stage2["vgs"]
        gm2 = stage2["gm_id"] * stage2_ua * 1e-6
        r_feedback = resistor("rhigh", corner, 0.5, FEEDBACK_L)
        print(f"  {corner:8s} gm {gm2 * 1e6:3.0f} uS, source at {source:.3f} V ({vdd - source:.3f} V for the tail), "
              f"mirror vgs {mirror['vgs']:.3f} V, feedback {r_feedback / 1e3:.1f} kohm, gm x rf {gm2 * r_feedback:.1f}")

    inverter_ua = mirrored(INVERTER1_SOURCE_W)
    print(f"threshold inverters fed from pb: {inverter_ua:.1f} uA and {mirrored(INVERTER2_SOURCE_W):.2f} uA at most; "
          f"first inverter nmos {INVERTER1_N_W}u/{INVERTER1_N_L}u against the mirror")
    for corner in CORNERS:
        nmos = at_length(load("gmid_nmos", corner), INVERTER1_N_L, inverter_ua / INVERTER1_N_W)
        mirror = at_length(load("gmid_nmos", corner), MIRROR_L, stage2_ua / MIRROR_W)
        print(f"  {corner:8s} inverter nmos vgs {nmos['vgs']:.3f} V at {inverter_ua:.0f} uA, mirror {mirror['vgs']:.3f} V")

    print(f"offset store: aux pmos {AUX_W:.0f}u/{AUX_L}u, {aux_ua:.2f} uA a side, hold mim {HOLD_SIDE_UM:.0f}u x "
          f"{HOLD_SIDE_UM:.0f}u, rhigh 0.5u x {HOLD_R_L:.0f}u, lead mim {ZERO_SIDE_UM}u x {ZERO_SIDE_UM}u")
    for corner in CORNERS:
        aux = at_length(load("gmid_pmos", corner), AUX_L, aux_ua / AUX_W)
        gm_aux = aux["gm_id"] * aux_ua * 1e-6
        ratio = gm_aux / gm_main[corner]
        reach = 2 * aux_ua * 1e-6 / gm_main[corner] * 1e3
        hold_f = MIM_FF_PER_UM2[corner] * HOLD_SIDE_UM ** 2 * 1e-15
        zero_f = MIM_FF_PER_UM2[corner] * ZERO_SIDE_UM ** 2 * 1e-15
        r_hold = resistor("rhigh", corner, 0.5, HOLD_R_L)
        zero_mhz = 1 / (2 * np.pi * r_hold * zero_f) / 1e6
        ktc_uv = np.sqrt(BOLTZMANN * (TEMPS[corner] + 273.15) / hold_f) * ratio * 1e6
        leak_pa = DROOP_MV * 1e-3 / ratio * hold_f / (CONVERSION_NS * 1e-9) * 1e12
        print(f"  {corner:8s} gm {gm_aux * 1e6:2.0f} uS, ratio {ratio:.3f}, reach +-{reach:.1f} mV, "
              f"hold {hold_f * 1e15:.0f} fF, r {r_hold / 1e3:.0f} kohm, rc {r_hold * hold_f * 1e9:.0f} ns, "
              f"zero {zero_mhz:.0f} MHz, kT/C at the input {ktc_uv:.0f} uV, leakage for {DROOP_MV} mV {leak_pa:.1f} pA")

    print(f"reference switches: transmission gates {REF_SWITCH_W:.0f}u + {REF_SWITCH_W:.0f}u")
    for corner in CORNERS:
        print(f"  {corner:8s} {switch_ohm(corner, VZC) / REF_SWITCH_W:.0f} ohm at vzc, "
              f"{switch_ohm(corner, VCM) / REF_SWITCH_W:.0f} ohm at vcm")

    print("release order: the reference gate returns one delay cell after the hold switch opens")
    for corner in CORNERS:
        cells = {row[0]: (float(row[1]), float(row[2]))
                 for row in np.genfromtxt(os.path.join(TABLES, f"cells_{corner}.csv"), delimiter=",",
                                          dtype=None, encoding=None, skip_header=2)}
        gap = cells["dlygate4sd3_1"][1]
        print(f"  {corner:8s} dlygate4sd3_1 fall {gap:.0f} ps, hold switch closes after three: "
              f"{3 * cells['dlygate4sd3_1'][0]:.0f} ps")


if __name__ == "__main__":
    main()
