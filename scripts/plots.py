#!/usr/bin/env python3
"""The datasheet's plots from one signoff run of signoff/onez.toml: the 16-level INL of the convert
bench at each corner and the model's spectrum at tt, and, given the wave bench's data, a transfer."""

import argparse
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from onez import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ff_hot"]
CYCLES = 41


def convert_points(run, corner):
    """(level, code) of each conversion in one corner's convert log, sorted by level."""
    path = os.path.join(run, "spec", "convert", corner, "command.log")
    if not os.path.exists(path):
        raise RuntimeError(f"{path} is missing")
    with open(path) as handle:
        points = [(float(level), int(code)) for level, code in
                  re.findall(r"^level (\S+) V code (\d+) ideal \d+$", handle.read(), re.M)]
    if len(points) != 16:
        raise RuntimeError(f"{path}: {len(points)} levels, expected 16")
    return sorted(points)


def finish(figure, axes, labels, title, path, legend=True):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=10)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/onez")
    parser.add_argument("--name", required=True, help="the run's name for the captions, such as a commit")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--wave", help="wave.txt of the wave bench (datasheet/trim.toml)")
    parser.add_argument("--wave-name", help="the wave run's name, if not the same")
    args = parser.parse_args()

    try:
        figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
        for corner in CORNERS:
            points = convert_points(args.run, corner)
            errors = measure.endpoint_errors([level for level, _ in points], [code for _, code in points])
            axes.plot([level for level, _ in errors], [error for _, error in errors], marker="o", label=corner)
        axes.axhline(3, color="grey", linestyle=":")
        axes.axhline(-3, color="grey", linestyle=":")
        finish(figure, axes, ("vin (V)", "INL (LSB)"), f"16-level INL, extracted core ({args.name})",
               os.path.join(args.out, "onez_inl.png"))

        path = os.path.join(args.run, "spec", "model", "tt", "codes.txt")
        if not os.path.exists(path):
            raise RuntimeError(f"{path} is missing")
        codes = np.loadtxt(path)
        power = np.abs(np.fft.rfft((codes - codes.mean()) / 512)) ** 2 / len(codes) ** 2 * 2
        power_db = 10 * np.log10(np.maximum(power, 1e-20) / power[CYCLES])
        frequency = np.arange(len(power)) * 2e6 / len(codes)
        figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
        axes.plot(frequency[1:] / 1e3, power_db[1:], linewidth=0.6)
        axes.set_ylim(-130, 5)
        finish(figure, axes, ("frequency (kHz)", "dB relative to the tone"),
               f"model at tt, 5.005 kHz at -0.18 dBFS, 16384 codes ({args.name})",
               os.path.join(args.out, "onez_spectrum.png"), legend=False)

        if args.wave:
            data = np.loadtxt(args.wave)
            if data.ndim != 2 or data.shape[1] != 6:
                raise RuntimeError(f"{args.wave}: expected time and three signals")
            time = data[:, 0] * 1e9
            window = (time > 104) & (time < 135)
            figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
            axes.plot(time[window], data[window, 1], label="outa")
            axes.plot(time[window], data[window, 3], label="vxa")
            axes.plot(time[window], data[window, 5] / 4, label="ena / 4")
            finish(figure, axes, ("time (ns)", "V"),
                   f"A's transfer of 0.74 V at tt, code 6 ({args.wave_name or args.name})",
                   os.path.join(args.out, "onez_transfer.png"))
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
