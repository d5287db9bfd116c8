"""Ideal decisions of the 1.5-bit cyclic stage and the digital correction."""

import numpy as np

VREF = 0.4
BITS = 10
CYCLES = 10


def stage_decisions(x, vref=VREF, cycles=CYCLES, high_offset=0.0, low_offset=0.0):
    """D(1)..D(cycles) of an ideal stage for a differential input x (volts).

    The offsets move the comparator thresholds away from +vref/4 and -vref/4.
    """
    if not -vref <= x <= vref:
        raise ValueError(f"input {x} V is outside the full scale of +/-{vref} V")
    decisions = []
    v = x  # transfer cycle: v(0) = x
    for _ in range(cycles):
        if v > vref / 4 + high_offset:
            d = 1
        elif v < -vref / 4 + low_offset:
            d = -1
        else:
            d = 0
        decisions.append(d)
        v = 2 * v - d * vref
    return decisions


def correct(decisions):
    """CODE = 512 + sum over k = 1..9 of D(k) 2^(9-k), less 1 where D10 = -1.

    Each decision may be a number or a numpy array of them, for many conversions at once.
    """
    decisions = list(decisions)
    if len(decisions) != CYCLES:
        raise ValueError(f"need {CYCLES} decisions, got {len(decisions)}")
    for d in decisions:
        if isinstance(d, bool) or np.asarray(d).dtype == bool or not np.all(np.isin(d, (-1, 0, 1))):
            raise ValueError(f"decision {d!r} is not -1, 0 or 1")
    code = 2 ** (BITS - 1)
    for k, d in enumerate(decisions[:-1], start=1):
        code = code + np.asarray(d) * 2 ** (BITS - 1 - k)
    code = code - (np.asarray(decisions[-1]) == -1)
    return int(code) if np.ndim(code) == 0 else code


def ideal_code(x, vref=VREF):
    """Code of a perfect 10-bit quantiser with the same quarter-LSB offset."""
    lsb = 2 * vref / 2 ** BITS
    code = int((x / lsb + 2 ** (BITS - 1) + 0.25) // 1)
    return min(max(code, 0), 2 ** BITS - 1)


def convert(x, vref=VREF):
    return correct(stage_decisions(x, vref))
