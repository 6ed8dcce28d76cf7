#!/usr/bin/env python3
"""Agreement bench: the model's residues against the transistors' at the same inputs, code 8, for
both MDACs. The model takes its parameters from block simulations at the corner, with no noise."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import levels, modelblocks, modelfit, sim, stagebench  # noqa: E402

CODE = 8
GRID = [round(0.26 + 0.06 * step, 4) for step in range(9)]
BINARY = os.path.join(sim.ROOT, "build", "onez_model_residue.vvp")


def transistor_runs(site):
    """Rows of three runs of three full units each at CODE, with the level of each run's first unit."""
    jobs = [([("full", level) for level in GRID[start:start + 3]], CODE, 0.0, 0.0) for start in (0, 3, 6)]
    return [(units, found) for (units, _, _, _), found in stagebench.runs(site, "agreement", jobs)]


def transfers(units, found):
    """Transfers of one run in their order, as (name, mdac, vin, decision, vout): a's transfer of its
    dc sample leads, so that the model's a starts from the same output. Each transfer takes the input
    that the transistors sampled: in these units A tracks vin in h0 alone, not from an early h9, and
    vin is still settling from A's previous state there."""
    first = units[0][1]
    order = [("dc", "a", first, levels.decide(first), None)]
    rows = {name: {int(row["unit"]): row for row in found[name]} for name in ("a1", "b2", "a3")}
    for index in range(len(units)):
        for name in ("a1", "b2", "a3"):
            if index not in rows[name]:
                raise sim.SimulationError(f"no {name} sample in unit {index}")
            row = rows[name][index]
            order.append((name, name[0], row["vin"], row["decision"], row["vout"]))
    return order


def model_residues(folder, params, order):
    rows = os.path.join(folder, "rows.txt")
    with open(rows, "w") as handle:
        for _, mdac, vin, decision, _ in order:
            handle.write(f"{mdac} {vin:.9f} {int(decision)}\n")
    if not os.path.exists(BINARY):
        raise sim.SimulationError(f"{BINARY} is missing; run make first")
    run = subprocess.run(["vvp", "-n", BINARY, f"+params={params}", f"+rows={rows}"], capture_output=True,
                         text=True, cwd=folder, timeout=600)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or "FATAL" in log:
        raise sim.SimulationError("the model failed: " + log.strip()[-500:])
    found = sim.values(log, "residue")
    if len(found) != len(order):
        raise sim.SimulationError(f"{len(found)} model residues for {len(order)} transfers")
    for row, (_, mdac, _, _, _) in zip(found, order):
        if row.get("stage") != "ab".index(mdac):
            raise sim.SimulationError("the model's residues came out of order")
    return [row["vout"] for row in found]


def main():
    try:
        site = sim.corner()
        values, tables, summary = modelblocks.parameters(site, code=CODE)
        values["a.noise"] = values["b.noise"] = 0.0
        values["a.held_noise"] = values["b.held_noise"] = 0.0
        for name, value in summary.items():
            print(f"parameter {name} {value:.6g}")
        params = os.path.join(site["folder"], "params.txt")
        modelfit.write_params(params, values, tables)

        worst = {"a": 0.0, "b": 0.0}
        for index, (units, found) in enumerate(transistor_runs(site)):
            order = transfers(units, found)
            folder = os.path.join(site["folder"], f"model{index}")
            os.makedirs(folder, exist_ok=True)
            modelled = model_residues(folder, params, order)
            for (name, mdac, vin, decision, vout), model_vout in zip(order, modelled):
                if vout is None:
                    continue
                difference = 1e3 * (model_vout - vout)
                worst[mdac] = max(worst[mdac], abs(difference))
                print(f"{name} vin {vin:.5f} d {int(decision):+d} transistors {vout:.5f} model {model_vout:.5f} "
                      f"difference {difference:+.3f} mV")
        figures = {"residue_difference_mv": max(worst.values()), "residue_difference_a_mv": worst["a"],
                   "residue_difference_b_mv": worst["b"]}
    except (sim.SimulationError, ValueError, OSError) as error:
        sim.fail(str(error))
    sim.report(figures)


if __name__ == "__main__":
    main()
