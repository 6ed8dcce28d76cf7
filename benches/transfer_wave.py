#!/usr/bin/env python3
"""A's transfer of 0.74 V at the trim code of the datasheet's table, with its output, summing node
and current enable written to wave.txt for the datasheet's plot."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import sim, stagebench  # noqa: E402

LEVEL = 0.74
CODES = {"tt": 6, "ss_cold": 3, "ff_hot": 11}


def main():
    try:
        site = sim.corner()
        if site["name"] not in CODES:
            raise ValueError(f"no trim code for corner {site['name']}")
        units = [("single", LEVEL)]
        body = stagebench.body(site["vdd"], units, CODES[site["name"]])
        body = body.replace(".endc", "wrdata wave.txt v(xcore.outa) v(xcore.vxa) v(xcore.ena)\n.endc", 1)
        folder = os.path.join(site["folder"], "wave")
        log = sim.run(folder, sim.deck(site, "onez transfer waveform", body), 3600)
        rows = stagebench.samples(log, units, site["vdd"])["a1"]
        if not os.path.exists(os.path.join(folder, "wave.txt")):
            raise sim.SimulationError("wave.txt is missing")
        figures = {"transfer_ns": rows[0]["transfer"], "vout_v": rows[0]["vout"]}
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    sim.report(figures)


if __name__ == "__main__":
    main()
