#!/usr/bin/env python3
"""Stage bench: trim search, then the residue of MDAC A over the input range.

The trim search runs codes 0, 8 and 15 at mid input side by side; code 8 there is the stage
before trim. The grid, the threshold cases and the moved thresholds then run at the found code,
in five runs of at most seven levels, four at a time."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import measure, sim, stagebench  # noqa: E402

GRID = [round(0.26 + 0.03 * step, 4) for step in range(17)]
THRESHOLD_CASES = [0.4374, 0.4376, 0.5624, 0.5626]
# inputs between the nominal and the moved thresholds, where the decision changes: the highest
# d = -1 and d = 0 targets with the thresholds 30 mV up, the lowest d = 0 and d = +1 targets with
# them 30 mV down
MOVED = {0.03: [0.46, 0.59], -0.03: [0.41, 0.54]}
MID = 0.50
UNTRIMMED = 8


def main():
    try:
        site = sim.corner()

        code, offsets = stagebench.trim_search(site, MID, (0, UNTRIMMED, 15))
        for trial in sorted(offsets):
            print(f"trim {trial}: offset {offsets[trial]:+.3f} mV")

        # residues at the found code, and with the thresholds moved
        groups = {
            "trimmed": [(part, code, 0.0, 0.0) for part in stagebench.split(GRID + THRESHOLD_CASES, 3)],
            "moved": [(levels, code, shift, shift) for shift, levels in MOVED.items()],
        }
        jobs = [job for group in groups.values() for job in group]
        results = stagebench.runs(site, "residue", jobs)

        samples = {}
        transfers = []
        position = 0
        for name, group in groups.items():
            samples[name] = []
            for (levels, trial, shift, _), rows in results[position:position + len(group)]:
                for row in rows:
                    samples[name].append((row["level"], (row["vin"], row["vout"], row["decision"])))
                    transfers.append(row["transfer"])
                    print(f"code {trial} shift {shift:+.3f} vin {row['vin']:.4f} d {row['decision']:+d} "
                          f"vout {row['vout']:.5f} vx {row['vx']:.5f} transfer {row['transfer']:.2f} ns")
            position += len(group)

        grid = measure.residue_errors([sample for level, sample in samples["trimmed"] if level in GRID])
        every = measure.residue_errors([sample for _, sample in samples["trimmed"] + samples["moved"]])
        figures = {
            "trim_code": code,
            "offset_untrimmed_mv": offsets[UNTRIMMED],
            "offset_mv": measure.stage_offset_mv(grid),
            "residue_error_mv": measure.residue_error_mv(every, grid),
            "transfer_ns": max(transfers),
        }
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))

    sim.report(figures)


if __name__ == "__main__":
    main()
