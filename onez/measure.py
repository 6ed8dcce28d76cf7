"""Figures of the stage and convert benches, from simulated samples."""

import math

REFERENCES = {1: 0.75, 0: 0.50, -1: 0.25}
VREFN = 0.25
VREFP = 0.75
CODES = 1024


def decision(hi, lo, vdd):
    """Sub-ADC decision (+1, 0, -1) from the comparator outputs in volts."""
    for value in (hi, lo, vdd):
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"not a voltage: {value!r}")
    if hi > vdd / 2:
        return 1
    if lo > vdd / 2:
        return 0
    return -1


def residue_errors(samples):
    """Output error of each (vin, vout, decision) against 2 vin - vr."""
    if not samples:
        raise ValueError("no samples")
    errors = []
    for vin, vout, chosen in samples:
        if chosen not in REFERENCES:
            raise ValueError(f"bad decision {chosen!r}")
        errors.append(vout - (2 * vin - REFERENCES[chosen]))
    return errors


def stage_offset_mv(errors):
    """Mean output error referred to the stage input (gain 2), in mV."""
    if not errors:
        raise ValueError("no errors")
    return 1e3 * sum(errors) / len(errors) / 2


def residue_error_mv(errors, offset_errors=None):
    """Largest output error after the mean offset is removed, in mV. The mean is taken over
    offset_errors where given (the input grid), else over errors."""
    if not errors:
        raise ValueError("no errors")
    reference = offset_errors if offset_errors is not None else errors
    if not reference:
        raise ValueError("no errors for the offset")
    mean = sum(reference) / len(reference)
    return 1e3 * max(abs(error - mean) for error in errors)


def worse(first, second):
    """The value of larger magnitude, with its sign."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise ValueError(f"not a number: {value!r}")
    return first if abs(first) >= abs(second) else second


def history_mv(pairs):
    """Largest change of the output error between a far and a near start, (far, near) pairs in
    volts, referred to the input (gain 2), in mV."""
    if not pairs:
        raise ValueError("no history pairs")
    for far, near in pairs:
        for value in (far, near):
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ValueError(f"not a number: {value!r}")
    return 1e3 * max(abs(far - near) for far, near in pairs) / 2


def best_trim(offsets):
    """Code whose offset is nearest zero; a tie goes to the lower current."""
    if not offsets:
        raise ValueError("no trim codes simulated")
    for code, offset in offsets.items():
        if not (isinstance(code, int) and 0 <= code <= 15) or math.isnan(offset):
            raise ValueError(f"bad trim point {code}: {offset}")
    return min(offsets, key=lambda code: (abs(offsets[code]), code))


def zero_crossing(offsets):
    """Code at which the line through the two neighbouring simulated codes that bracket zero
    crosses it, or None where no pair brackets zero."""
    best_trim(offsets)
    codes = sorted(offsets)
    for low, high in zip(codes, codes[1:]):
        if offsets[low] <= 0 <= offsets[high] or offsets[low] >= 0 >= offsets[high]:
            span = offsets[high] - offsets[low]
            return float(low) if span == 0 else low + (high - low) * (0 - offsets[low]) / span
    return None


def next_trims(offsets, count=4):
    """Untried codes to run next, nearest the zero crossing that the simulated codes bracket."""
    crossing = zero_crossing(offsets)
    if crossing is None:
        crossing = best_trim(offsets)
    untried = [code for code in range(16) if code not in offsets]
    return sorted(sorted(untried, key=lambda code: (abs(code - crossing), code))[:count])


def estimated_trim(offsets):
    """Code nearest the zero crossing of the offsets, simulated or not, or the best simulated
    code where they do not bracket zero."""
    crossing = zero_crossing(offsets)
    if crossing is None:
        return best_trim(offsets)
    return min(15, max(0, math.floor(crossing + 0.5)))


def ideal_code(vin):
    return math.floor((vin - VREFN) / (VREFP - VREFN) * CODES)


def endpoint_errors(levels, codes):
    """(level, distance of its code from the line through the lowest and highest level), by level."""
    if len(levels) != len(codes) or len(levels) < 3:
        raise ValueError("need at least three levels, each with its code")
    points = sorted(zip(levels, codes))
    (first_level, first_code), (last_level, last_code) = points[0], points[-1]
    if last_level == first_level:
        raise ValueError("levels are all equal")
    slope = (last_code - first_code) / (last_level - first_level)
    return [(level, code - (first_code + slope * (level - first_level))) for level, code in points]


def endpoint_inl_lsb(levels, codes):
    """Largest distance of the codes from the line through the lowest and highest level."""
    return max(abs(error) for _, error in endpoint_errors(levels, codes))


def end_error_lsb(levels, codes):
    """Largest distance of the codes at the lowest and highest level from the ideal codes."""
    if len(levels) != len(codes) or not levels:
        raise ValueError("need levels, each with its code")
    points = sorted(zip(levels, codes))
    return max(abs(code - ideal_code(level)) for level, code in (points[0], points[-1]))
