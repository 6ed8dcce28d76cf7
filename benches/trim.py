#!/usr/bin/env python3
"""Trim search of the core at one corner: offsets of B after A and A after B at 0.5 V for codes 0, 8
and 15, and the code nearest their zero crossing, as the stage bench finds it."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import sim, stagebench  # noqa: E402


def main():
    try:
        site = sim.corner()
        code, offsets = stagebench.trim_search(site)
        figures = {"trim_code": code}
        figures.update({f"offset_code{trial}_mv": offsets[trial] for trial in sorted(offsets)})
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    sim.report(figures)


if __name__ == "__main__":
    main()
