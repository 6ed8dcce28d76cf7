#!/usr/bin/env python3
"""Tap times of the timing generator (spice/onez_tgen.sp), from the kit cell delay tables."""

import os

import numpy as np

TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
CORNERS = ["tt", "ss_cold", "ff_hot"]
# rhigh sheet resistance and cap_cmim density by corner (typical, worst, best case libraries)
RHIGH_OHM_SQ = {"tt": 1360.0, "ss_cold": 1700.0, "ff_hot": 1020.0}
CAP_SCALE = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}
RC_CAP_F = (8.1 * 8.1 * 1.5 + 4 * 8.1 * 0.04) * 1e-15
RHIGH_W_UM = 0.5 - 0.04

# each tap: (name, previous tap, cells or an rc length in um)
CHAIN = [
    ("a", "c", ["dlygate4sd3_1"]),
    ("s", "a", ["dlygate4sd3_1"]),
    ("b", "s", 6.0),
    ("p", "b", ["dlygate4sd3_1", "dlygate4sd3_1"]),
    ("e", "p", 22.0),
    ("f", "e", ["dlygate4sd3_1", "dlygate4sd1_1"]),
    ("g", "f", ["dlygate4sd3_1", "dlygate4sd3_1"]),
]
DECISION_NS = {"tt": 0.5, "ss_cold": 2.3, "ff_hot": 0.3}
# the squaring inverter trips late on the slow rc edge; 0.95 RC fits benches/blocks/tgen_timing.sp at tt
RC_FACTOR = 0.95


def cell_delays(corner):
    path = os.path.join(TABLES, f"cells_{corner}.csv")
    table = np.genfromtxt(path, delimiter=",", names=True, skip_header=1, dtype=None, encoding="utf-8")
    return {str(row["cell"]): (row["rise_ps"] + row["fall_ps"]) / 2e3 for row in table}


def main():
    print(f"tap times after the clock edge, ns (rc stages as {RC_FACTOR} RC plus two inverters)")
    print("corner    " + "  ".join(f"{name:>5s}" for name, _, _ in CHAIN) + "   decided_before_b  b_to_p")
    for corner in CORNERS:
        delays = cell_delays(corner)
        times = {"c": delays["buf_2"] if "buf_2" in delays else delays["buf_1"]}
        for name, previous, stage in CHAIN:
            if isinstance(stage, list):
                step = sum(delays[cell] for cell in stage)
            else:
                resistance = RHIGH_OHM_SQ[corner] * stage / RHIGH_W_UM
                step = RC_FACTOR * resistance * RC_CAP_F * CAP_SCALE[corner] * 1e9 + 2 * delays["inv_1"]
            times[name] = times[previous] + step
        margin = times["b"] - (times["s"] + DECISION_NS[corner])
        gap = times["p"] - times["b"]
        print(f"{corner:8s}  " + "  ".join(f"{times[name]:5.2f}" for name, _, _ in CHAIN)
              + f"   {margin:16.2f}  {gap:6.2f}")
    print("\nb must follow the comparator decision, and p must follow b by 0.5 ns at ff_hot;")
    print("benches/blocks/tgen_timing.sp gives the simulated times")


if __name__ == "__main__":
    main()
