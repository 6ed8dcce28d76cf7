#!/usr/bin/env python3
"""Input pair of the sub-ADC StrongARM (spice/onez_cmp.sp), from the device tables."""

import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
# pelgrom constant of sg13g2_moslv_mismatch.lib, mV um per device
AVT_PMOS = 2.2
THRESHOLDS = (0.4375, 0.5625)
OFFSET_BUDGET_MV = 10.0

PAIR_W, PAIR_L = 8.0, 0.13
# drain node of the pair: its own junction and overlap plus a 2 um cross-coupled device, per um
NODE_FF_PER_UM = 1.6
# the drain must rise about one threshold before the cross-coupled pair regenerates
SWING_V = 0.5


def load(corner):
    path = os.path.join(TABLES, f"gmid_pmos_{corner}.csv")
    return np.genfromtxt(path, delimiter=",", names=True, skip_header=1)


def main():
    sigma_device = AVT_PMOS / np.sqrt(PAIR_W * PAIR_L)
    sigma_pair = np.sqrt(2) * sigma_device
    print(f"pair {PAIR_W} um x {PAIR_L} um: {sigma_device:.2f} mV a device, {sigma_pair:.2f} mV the pair "
          f"(budget {OFFSET_BUDGET_MV} mV with the latch)")

    print("\ncorner   threshold  vsg    id_uA  integrate_ns")
    for corner, vdd in CORNERS.items():
        table = load(corner)
        rows = table[np.isclose(table["l_um"], PAIR_L)]
        for threshold in THRESHOLDS:
            # the tail sits near vdd while the pair integrates
            vsg = vdd - threshold
            density = np.interp(vsg, rows["vgs"], rows["id_ua_per_um"])
            current = density * PAIR_W
            integrate = NODE_FF_PER_UM * PAIR_W * 1e-15 * SWING_V / (current * 1e-6) * 1e9
            print(f"{corner:8s} {threshold:.4f}    {vsg:.3f}  {current:6.1f}  {integrate:6.2f}")
    print("\nthe 0.5625 V threshold at ss_cold leaves the pair near 0.5 V of drive, so the timing")
    print("generator gives the decision about 2.3 ns (benches/blocks/cmp_decision.sp) before the preset")


if __name__ == "__main__":
    main()
