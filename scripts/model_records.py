#!/usr/bin/env python3
"""Records too long for CI, on the model with the parameters of one model bench run: DNL and INL
from the histogram of an overdriving sine, and the SNDR of a long coherent tone."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import linearity, modelblocks, modelfit, sim  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (samples, cycles, amplitude in V); the histogram's sine reaches 3% past both ends of the range
HISTOGRAM = (262144, 4099, 0.2575)
SPECTRUM = (65536, 163, 0.245)


def codes(params, folder, name, record):
    samples, cycles, amplitude = record
    try:
        return modelblocks.tone_codes(params, os.path.join(folder, f"{name}.txt"), samples, cycles, amplitude,
                                      timeout=3600)
    except sim.SimulationError as error:
        sys.exit(f"error: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.txt of a model bench run")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "records"))
    args = parser.parse_args()
    if not os.path.exists(args.params):
        sys.exit(f"error: {args.params} is missing")
    os.makedirs(args.out, exist_ok=True)

    dnl, inl = linearity.sine_histogram(codes(args.params, args.out, "histogram", HISTOGRAM))
    spectrum = codes(args.params, args.out, "spectrum", SPECTRUM)
    print(f"dnl_lsb = {abs(dnl).max():.3f}")
    print(f"inl_lsb = {abs(inl).max():.3f}")
    print(f"missing_codes = {int((dnl <= -0.99).sum())}")
    print(f"sndr_db = {modelfit.sndr_db(spectrum, SPECTRUM[1]):.2f}")


if __name__ == "__main__":
    main()
