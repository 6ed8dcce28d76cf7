"""Parameters of the behavioural model from block simulations, and the figures of its runs."""

import math

import numpy as np


def check_numbers(*values):
    for value in values:
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise ValueError(f"not a number: {value!r}")


def overshoot_fit(samples):
    """Polynomial in the current (A) through (current, output error in V) samples at two or three
    codes, of degree one less than the number of currents, at most 2: highest power first. Its
    constant term is the fixed offset, and the rest the overshoot, near k * current with k the
    effective delay over the output load."""
    if len(samples) < 2:
        raise ValueError("a fit needs samples at two codes at least")
    for current, error in samples:
        check_numbers(current, error)
    currents = np.array([current for current, _ in samples])
    errors = np.array([error for _, error in samples])
    distinct = len(set(currents.tolist()))
    if distinct < 2:
        raise ValueError("the samples share one current")
    # fitted in uA, to keep the powers in range
    coefficients = np.polyfit(currents * 1e6, errors, min(2, distinct - 1))
    scale = 1e6 ** np.arange(len(coefficients) - 1, -1, -1)
    return tuple(float(value) for value in coefficients * scale)


def evaluate(coefficients, current):
    check_numbers(current)
    return float(np.polyval(coefficients, current))


def interpolate(table, x):
    """Linear interpolation in (x, y) points sorted by x, held flat past the ends."""
    if len(table) < 2:
        raise ValueError("a table needs two points")
    xs = [point[0] for point in table]
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise ValueError("table not sorted by x")
    check_numbers(x)
    return float(np.interp(x, xs, [point[1] for point in table]))


def trim_code(currents_mid, fits):
    """Code whose mean output error at mid range over the MDACs lies nearest zero, from each code's
    current at 0.5 V and each MDAC's fit; a tie goes to the lower current."""
    if sorted(currents_mid) != list(range(16)):
        raise ValueError("currents for codes 0 to 15 are needed")
    if not fits:
        raise ValueError("no mdac fits")

    def error(code):
        return sum(evaluate(fit, currents_mid[code]) for fit in fits) / len(fits)

    return min(range(16), key=lambda code: (abs(error(code)), code))


def memory(far, near, previous_far, previous_near):
    """Share of the previous output that stays on the sample, from the output errors after a far and
    a near previous output (the stage has a gain of 2)."""
    check_numbers(far, near, previous_far, previous_near)
    if previous_far == previous_near:
        raise ValueError("far and near previous outputs are the same")
    return (far - near) / (2 * (previous_far - previous_near))


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled tone, from its codes: the tone's bin against every other bin
    but dc."""
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError("too few codes")
    if not 0 < signal_bin < len(samples) // 2:
        raise ValueError(f"bin {signal_bin} outside the spectrum")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    noise = power[1:].sum() - power[signal_bin]
    if noise <= 0:
        raise ValueError("no noise or distortion in the spectrum")
    return float(10 * math.log10(power[signal_bin] / noise))


def write_params(path, values, tables):
    """The model's parameter file: one 'name value' a line, and one 'name x y' line for each point
    of a table."""
    lines = []
    for name, value in values.items():
        check_numbers(value)
        lines.append(f"{name} {value:.9g}")
    for name, points in tables.items():
        for x, y in points:
            check_numbers(x, y)
            lines.append(f"{name} {x:.9g} {y:.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
