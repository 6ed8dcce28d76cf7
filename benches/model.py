#!/usr/bin/env python3
"""Model bench: block simulations at the corner give the behavioural model its parameters, and the
model then converts a full-scale tone."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import modelblocks, modelfit, sim  # noqa: E402

SAMPLES = 16384
CYCLES = 41
# 0.245 V of a 0.25 V full scale: -0.18 dBFS, so that noise cannot clip the peaks
AMPLITUDE = 0.245
BINARY = os.path.join(sim.ROOT, "build", "onez_model_tone.vvp")


def tone(folder, params):
    """Codes of the model for the tone, from Icarus."""
    if not os.path.exists(BINARY):
        raise sim.SimulationError(f"{BINARY} is missing; run make first")
    codes = os.path.join(folder, "codes.txt")
    run = subprocess.run(["vvp", "-n", BINARY, f"+params={params}", f"+codes={codes}", f"+samples={SAMPLES}",
                          f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE}"], capture_output=True, text=True,
                         cwd=folder, timeout=1800)
    with open(os.path.join(folder, "tone.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise sim.SimulationError("the model failed: " + (run.stdout + run.stderr).strip()[-500:])
    with open(codes) as handle:
        values = [int(line) for line in handle if line.strip()]
    if len(values) != SAMPLES:
        raise sim.SimulationError(f"{len(values)} codes, expected {SAMPLES}")
    return values


def main():
    try:
        site = sim.corner()
        values, tables, summary = modelblocks.parameters(site)
        for name, value in summary.items():
            print(f"parameter {name} {value:.6g}")
        params = os.path.join(site["folder"], "params.txt")
        modelfit.write_params(params, values, tables)
        codes = tone(site["folder"], params)
        figures = {"sndr_db": modelfit.sndr_db(codes, CYCLES), "trim_code": summary["trim_code"]}
    except (sim.SimulationError, ValueError, OSError) as error:
        sim.fail(str(error))
    sim.report(figures)


if __name__ == "__main__":
    main()
