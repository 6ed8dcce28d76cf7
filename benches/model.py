#!/usr/bin/env python3
"""Model bench: block simulations at the corner give the behavioural model its parameters, and the
model then converts a full-scale tone."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import modelblocks, modelfit, sim  # noqa: E402

SAMPLES = 16384
CYCLES = 41
# 0.245 V of a 0.25 V full scale: -0.18 dBFS, so that noise cannot clip the peaks
AMPLITUDE = 0.245


def main():
    try:
        site = sim.corner()
        values, tables, summary = modelblocks.parameters(site)
        for name, value in summary.items():
            print(f"parameter {name} {value:.6g}")
        params = os.path.join(site["folder"], "params.txt")
        modelfit.write_params(params, values, tables)
        codes = modelblocks.tone_codes(params, os.path.join(site["folder"], "codes.txt"), SAMPLES, CYCLES, AMPLITUDE)
        figures = {"sndr_db": modelfit.sndr_db(codes, CYCLES), "trim_code": summary["trim_code"]}
    except (sim.SimulationError, ValueError, OSError) as error:
        sim.fail(str(error))
    sim.report(figures)


if __name__ == "__main__":
    main()
