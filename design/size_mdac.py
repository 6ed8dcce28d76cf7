#!/usr/bin/env python3
"""Switch and boost-capacitor sizes of the MDAC (spice/onez_mdac.sp), from the device tables."""

import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
CORNERS = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
LEVELS = np.array([0.25, 0.375, 0.5, 0.625, 0.75])
MIM_AREA_FF = 1.5
MIM_PERIMETER_FF = 0.04

# the benches add wiring and driver effects on top of the model, so keep this margin
MARGIN = 0.9
# load on the boosted gate node against switch width: the settled gates of mdac_switch.sp give
# about 1.8 fF per um of switch plus 12 fF of bootstrap devices, over twice the bare gate capacitance
GATE_LOAD_FF_PER_UM = 1.8
BOOT_PARASITIC_FF = 12.0
# the settled gate falls by about 0.4 (1 - efficiency) per volt of level in mdac_switch.sp
LEVEL_LOSS = 0.4
BOOST_EFFICIENCY = 0.9
# rise of the bootstrapped on-resistance per volt of level, from benches/blocks/mdac_body.sp
BODY_SLOPE = {"tt": 0.253, "ss_cold": 0.373, "ff_hot": 0.145}


def read(name):
    path = os.path.join(TABLES, name)
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    header = lines[0].strip().split(",")
    rows = [line.strip().split(",") for line in lines[1:] if line.strip()]
    return {key: np.array([float(row[i]) for row in rows]) for i, key in enumerate(header)}


def boot_model(corner):
    """Ideally bootstrapped NMOS in ohm*um against level: gate at level + vdd, bulk at vss.

    The switch table at its lowest level (0.05 V) is taken back to Vgs = vdd with the
    square-law overdrive, and the body effect is added as a straight line in the level.
    """
    vdd = CORNERS[corner]
    switch = read(f"switch_{corner}.csv")
    mos = read(f"gmid_nmos_{corner}.csv")
    vth0 = mos["vth"][mos["l_um"] == 0.13][0]
    low = switch["vin"][0]
    r0 = switch["nmos_ohm_um"][0] * (vdd - low - vth0) / (vdd - vth0)
    slope = BODY_SLOPE[corner]
    return lambda level: r0 * (1 + slope * (level - low)), vth0


def boosted(corner, efficiency):
    """Bootstrapped NMOS whose gate reaches only efficiency * vdd above its source, less a
    share of the level because the gate node's capacitance to vss is charged from the boost."""
    ideal, vth0 = boot_model(corner)
    vdd = CORNERS[corner]
    level_loss = LEVEL_LOSS * (1 - efficiency)
    return lambda level: ideal(level) * (vdd - vth0) / (efficiency * vdd - level_loss * level - vth0)


def pmos_model(corner):
    switch = read(f"switch_{corner}.csv")
    return lambda level: np.interp(level, switch["vin"], switch["pmos_ohm_um"])


def plain_nmos(corner):
    switch = read(f"switch_{corner}.csv")
    return lambda level: np.interp(level, switch["vin"], switch["nmos_ohm_um"])


def mim_side(capacitance_ff):
    a, b, c = MIM_AREA_FF, 4 * MIM_PERIMETER_FF, -capacitance_ff
    return (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)


def parallel(a, b):
    return a * b / (a + b)


def smallest(widths, ok):
    return next(width for width in widths if ok(width))


def boost_cap(width, efficiency):
    load = GATE_LOAD_FF_PER_UM * width + BOOT_PARASITIC_FF
    return load * efficiency / (1 - efficiency)


def main():
    pmos = {corner: pmos_model(corner) for corner in CORNERS}
    plain = {corner: plain_nmos(corner) for corner in CORNERS}
    print("ideally bootstrapped NMOS, ohm*um at", LEVELS)
    for corner in CORNERS:
        ideal, vth0 = boot_model(corner)
        print(f"  {corner:8s} vth0 {vth0:.3f} V  body slope {BODY_SLOPE[corner]:.3f}/V ", np.round(ideal(LEVELS)))
    widths = np.arange(1.0, 40.25, 0.25)
    caps = {}

    # sampling switches, two NMOS on one bootstrap
    boot = {corner: boosted(corner, BOOST_EFFICIENCY) for corner in CORNERS}
    trk_n = smallest(widths, lambda w: boot["ss_cold"](0.75) / w <= MARGIN * 100)
    spreads = []
    for trk_p in widths[widths <= trk_n]:
        r = parallel(boot["ss_cold"](LEVELS) / trk_n, pmos["ss_cold"](LEVELS) / trk_p)
        spreads.append((r.max() - r.min(), trk_p))
    flattest = min(spreads)[0]
    # take the smallest PMOS within 1 ohm of the flattest response, since it adds junctions on in
    trk_p = min(p for spread, p in spreads if spread <= flattest + 1.0)
    caps["trk"] = boost_cap(2 * trk_n, BOOST_EFFICIENCY)
    print(f"trk: NMOS {trk_n} um, PMOS {trk_p} um, each path")
    for corner in CORNERS:
        r = parallel(boot[corner](LEVELS) / trk_n, pmos[corner](LEVELS) / trk_p)
        print(f"  {corner:8s} ohm", np.round(r, 1), f" spread {r.max() - r.min():.1f}")

    # ext switch
    boot = {corner: boosted(corner, BOOST_EFFICIENCY) for corner in CORNERS}
    xs_n = smallest(widths, lambda w: boot["ss_cold"](0.75) / w <= MARGIN * 250)
    xs_p = round(4 * xs_n * trk_p / trk_n) / 4
    caps["xs"] = boost_cap(xs_n, BOOST_EFFICIENCY)
    r = parallel(boot["ss_cold"](LEVELS) / xs_n, pmos["ss_cold"](LEVELS) / xs_p)
    print(f"xs: NMOS {xs_n} um, PMOS {xs_p} um, ss_cold ohm", np.round(r, 1))

    # summing-node reset
    boot = {corner: boosted(corner, BOOST_EFFICIENCY) for corner in CORNERS}
    rst_n = smallest(widths, lambda w: boot["ss_cold"](0.5) / w <= MARGIN * 250)
    caps["rst"] = boost_cap(rst_n, BOOST_EFFICIENCY)
    print(f"rst: NMOS {rst_n} um, ss_cold {boot['ss_cold'](0.5) / rst_n:.1f} ohm")

    # references: the width ratio sits between the level dependence of ss_cold and of ff_hot
    boot = {corner: boosted(corner, BOOST_EFFICIENCY) for corner in CORNERS}
    references = {"rn": 0.25, "rz": 0.5, "rp": 0.75}
    rz_n = smallest(widths, lambda w: boot["ss_cold"](0.5) / w <= MARGIN * 100)

    def skew(level):
        return np.sqrt(boot["ss_cold"](level) / boot["ss_cold"](0.5) * boot["ff_hot"](level) / boot["ff_hot"](0.5))

    reference_widths = {name: round(4 * rz_n * skew(level)) / 4 for name, level in references.items()}
    print("references:", reference_widths)
    for corner in CORNERS:
        r = {name: round(float(boot[corner](level) / reference_widths[name]), 1)
             for name, level in references.items()}
        print(f"  {corner:8s}", r, f" max/min {max(r.values()) / min(r.values()):.3f}")
    for name, width in reference_widths.items():
        caps[name] = boost_cap(width, BOOST_EFFICIENCY)

    # presets: plain NMOS with its gate at vdd
    preset = smallest(widths, lambda w: plain["ss_cold"](0.185) / w <= MARGIN * 500)
    print(f"ph, pl: NMOS {preset} um, ss_cold {plain['ss_cold'](0.185) / preset:.0f} ohm at 0.185 V,"
          f" {plain['ss_cold'](0.12) / preset:.0f} ohm at 0.12 V")

    print("boost capacitors")
    for name, cap in caps.items():
        print(f"  {name:4s} {cap:5.0f} fF  cap_cmim side {mim_side(cap):.1f} um")
    print(f"C1, C2: 500 fF, cap_cmim side {mim_side(500):.2f} um")


if __name__ == "__main__":
    main()
