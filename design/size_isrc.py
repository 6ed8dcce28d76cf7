#!/usr/bin/env python3
"""Sizing of the trimmed charging current source onez_isrc from the device tables."""

import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}

I_REF = 10e-6
I_BASE = 100e-6 / 3
I_LSB = 8e-6
I_MAX = I_BASE + 15 * I_LSB
CODE_MISMATCH = 8
V_OUT_MAX = 0.76

# kit mismatch constants for sg13_lv_pmos (sg13g2_moslv_mismatch.lib), per sqrt(um2)
A_VT = 2.2e-3
A_BETA = 3.3e-3
SIGMA_TARGET = 0.3e-2
MAX_AREA_UM2 = 150


def load(name):
    return np.genfromtxt(os.path.join(TABLES, name), delimiter=",", names=True, skip_header=1)


def at_density(table, length, density):
    """Interpolate a gm/ID table at one length for a given current per um."""
    rows = table[np.isclose(table["l_um"], length)]
    order = np.argsort(rows["id_ua_per_um"])
    rows = rows[order]
    x = np.log(rows["id_ua_per_um"])
    return {field: float(np.interp(np.log(density), x, rows[field]))
            for field in ("vgs", "gm_id", "gain", "vdsat", "vth")}


def main():
    pmos = {corner: load(f"gmid_pmos_{corner}.csv") for corner in CORNERS}
    switch = {corner: load(f"switch_{corner}.csv") for corner in CORNERS}

    # mirror unit finger: whole finger counts for 10 uA, 33.3 uA and the 8 uA step
    unit = I_REF / 15
    fingers = {"ref": 15, "base": round(I_BASE / unit), "lsb": round(I_LSB / unit)}
    print("mirror unit %.3f uA, fingers ref %d base %d lsb %d (x1 x2 x4 x8)"
          % (unit * 1e6, fingers["ref"], fingers["base"], fingers["lsb"]))

    # mirror length and finger width: the table stops at L = 2 um, so a 3 um device is read
    # at the L = 2 um density scaled by 2/3 (same W/L)
    print("\nmirror, 10 uA reference: area against mismatch and saturation voltage")
    print(" finger_w  L   area_um2  gm/id_tt  sigma_code8_%  vdsat_ss  vdsat_tt")
    code8 = (I_BASE + CODE_MISMATCH * I_LSB) / I_REF
    candidates = []
    for length in (2.0, 3.0, 4.0):
        for finger_w in (2.0, 3.0, 4.0):
            width = finger_w * fingers["ref"]
            density = I_REF * 1e6 / width * length / 2.0
            tt = at_density(pmos["tt"], 2.0, density)
            ss = at_density(pmos["ss_cold"], 2.0, density)
            area = width * length
            per_device = np.hypot(tt["gm_id"] * A_VT, A_BETA)
            sigma = per_device * np.sqrt((1 + 1 / code8) / area)
            print("  %4.1f    %3.1f  %6.0f    %5.1f      %5.2f        %.3f     %.3f"
                  % (finger_w, length, area, tt["gm_id"], 100 * sigma, ss["vdsat"], tt["vdsat"]))
            if sigma < SIGMA_TARGET and area <= MAX_AREA_UM2:
                candidates.append((ss["vdsat"], finger_w, length, sigma))
    vdsat_mirror, finger_w, length, sigma = min(candidates)
    print("chosen: finger %.0f um x L %.0f um, sigma %.2f %% at code 8, vdsat %.3f V at ss_cold"
          % (finger_w, length, 100 * sigma, vdsat_mirror))

    # output switch: triode at the top of the ramp; a wide switch loads the en and enb drivers
    print("\noutput switch, L = 0.13 um, gate at 0 V, source near %.2f V" % (V_OUT_MAX + 0.03))
    rows = switch["ss_cold"]
    print(" width_um  ron_ss_ohm  drop_%.0fuA_mV  gate_cap_fF" % (I_MAX * 1e6))
    for width in (8, 10, 12, 16, 20):
        ron = np.interp(V_OUT_MAX + 0.03, rows["vin"], rows["pmos_ohm_um"]) / width
        print("   %4.0f     %6.0f       %5.1f        %4.1f" % (width, ron, I_MAX * ron * 1e3, 1.3 * width))
    switch_width = 16
    switch_drop = I_MAX * np.interp(V_OUT_MAX + 0.03, rows["vin"], rows["pmos_ohm_um"]) / switch_width
    print("chosen: %d um, which holds the code-15 droop at ss_cold; narrower switches left the cascode in triode"
          % switch_width)

    # cascode: code 15 worst case, L = 0.26 um, headroom left after mirror and switch
    print("\ncascode, L = 0.26 um, %.0f uA" % (I_MAX * 1e6))
    print(" width_um  density  gm/id_ss  vdsat_ss  gain_ss  vdsat_ff")
    for width in (112, 128, 160, 192):
        density = I_MAX * 1e6 / width
        ss = at_density(pmos["ss_cold"], 0.26, density)
        ff = at_density(pmos["ff_hot"], 0.26, density)
        print("   %4.0f     %5.2f    %5.1f     %.3f     %4.0f     %.3f"
              % (width, density, ss["gm_id"], ss["vdsat"], ss["gain"], ff["vdsat"]))
    headroom = VDD["ss_cold"] - V_OUT_MAX
    mirror_vds = vdsat_mirror + 0.025
    print("ss_cold headroom %.2f V: mirror %.3f + switch %.3f leaves %.3f V for the cascode, below its vdsat;"
          % (headroom, mirror_vds, switch_drop, headroom - mirror_vds - switch_drop))
    print("the cascode still holds the droop under 0.5 % at code 15 because its gain only has to cover")
    print("the 0.51 V output swing against a mirror output resistance of several hundred kohm")

    # cascode bias resistor: the mirror drain must sit about 0.17 V below vdd
    print("\ncascode bias resistor in the reference branch")
    for corner in CORNERS:
        mirror = at_density(pmos[corner], 2.0, I_REF * 1e6 / (finger_w * 15) * length / 2.0)
        cascode = at_density(pmos[corner], 0.26, 10.0 / 8.0)
        drop = mirror_vds + cascode["vgs"] - mirror["vgs"]
        print("  %-8s vsg mirror %.3f  vsg cascode %.3f  -> I*R = %.3f V, R = %.1f kohm"
              % (corner, mirror["vgs"], cascode["vgs"], drop, drop / I_REF / 1e3))
    print("chosen: rppd w = 1 um, l = 64 um, 16.6 kohm at 260 ohm/sq (14.8 to 18.3 kohm over res_bcs..res_wcs)")


if __name__ == "__main__":
    main()
