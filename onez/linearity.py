"""DNL and INL from the code histogram of a sine that overdrives both ends of the range."""

import numpy as np


def sine_histogram(codes, bits=10):
    """DNL in LSB of each inner code (1 to 2**bits - 2) and INL in LSB of each transition (into codes 1
    to 2**bits - 1), from the codes of a sine whose peaks reach past both ends. Transition levels
    follow from the cumulative histogram through the sine's arcsine density, and the INL is taken
    against the line through the first and last transitions."""
    count = 2 ** bits
    values = np.asarray(codes)
    if values.ndim != 1 or len(values) < 16 * count:
        raise ValueError("too few codes for a histogram")
    if not np.issubdtype(values.dtype, np.integer) or values.min() < 0 or values.max() >= count:
        raise ValueError(f"codes must be whole numbers from 0 to {count - 1}")
    histogram = np.bincount(values, minlength=count)
    if histogram[0] == 0 or histogram[-1] == 0:
        raise ValueError("the sine does not reach both ends of the range")
    cumulative = np.cumsum(histogram)[:-1] / len(values)
    transitions = -np.cos(np.pi * cumulative)
    widths = np.diff(transitions)
    lsb = (transitions[-1] - transitions[0]) / (count - 2)
    dnl = widths / lsb - 1
    inl = (transitions[1:-1] - transitions[0]) / lsb - np.arange(1, count - 2)
    return dnl, np.concatenate(([0.0], inl, [0.0]))
