"""Parameters of the behavioural model from block simulations, and the figures of its runs."""

import math

import numpy as np


def check_numbers(*values):
    for value in values:
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise ValueError(f"not a number: {value!r}")


def overshoot_fit(samples):
    """Least-squares fit of output errors (V) against the current (A) and the output level (V), from
    (current, level, error) samples at two or three codes and one or more levels:

        error = offset + k1 * current + k2 * current**2 + slope * (level - 0.5)

    The current's polynomial has degree one less than the number of distinct currents, at most 2,
    and the slope term is fitted only where the samples span more than one level. Returns
    (coefficients of the current, highest power first and the offset last, slope)."""
    if len(samples) < 2:
        raise ValueError("a fit needs samples at two codes at least")
    for current, level, error in samples:
        check_numbers(current, level, error)
    currents = np.array([current for current, _, _ in samples]) * 1e6
    levels = np.array([level for _, level, _ in samples]) - 0.5
    errors = np.array([error for _, _, error in samples])
    degree = min(2, len(set(currents.tolist())) - 1)
    if degree < 1:
        raise ValueError("the samples share one current")
    columns = [currents ** power for power in range(degree, -1, -1)]
    with_slope = np.ptp(levels) > 0.05
    if with_slope:
        columns.append(levels)
    matrix = np.column_stack(columns)
    if len(samples) < matrix.shape[1]:
        raise ValueError("fewer samples than terms")
    solution, _, rank, _ = np.linalg.lstsq(matrix, errors, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the samples do not fix every term")
    # back from uA to A
    coefficients = tuple(float(value) * 1e6 ** power
                         for value, power in zip(solution[:degree + 1], range(degree, -1, -1)))
    return coefficients, float(solution[-1]) if with_slope else 0.0


def evaluate(fit, current, level=0.5):
    coefficients, slope = fit
    check_numbers(current, level)
    return float(np.polyval(coefficients, current)) + slope * (level - 0.5)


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
