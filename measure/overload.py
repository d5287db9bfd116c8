"""Recovery of the 0 V code after an over-range input of either sign.

The bench applies 0 V, +0.45 V, 0 V, -0.45 V and 0 V, one per conversion. The nth VALID after enable
carries the code of the input sampled at the end of the nth TRACK pulse.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, bits_at, column, crossings, read_table

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
INPUTS = [0.0, 0.45, 0.0, -0.45, 0.0]


def codes_read(table, vdd):
    """The code of each TRACK pulse that has its VALID, in order."""
    time = column(table, "time")
    samples = crossings(time, column(table, "track"), vdd / 2, rising=False)
    valid_rise = crossings(time, column(table, "valid"), vdd / 2, rising=True)
    valid_fall = crossings(time, column(table, "valid"), vdd / 2, rising=False)
    if len(valid_rise):
        valid_fall = valid_fall[valid_fall > valid_rise[0]]
    count = min(len(samples), len(valid_rise), len(valid_fall))
    middle = (valid_rise[:count] + valid_fall[:count]) / 2
    if np.any(middle <= samples[:count]):
        raise RecordError("a VALID came before the TRACK pulse that it belongs to")
    return [int(code) for code in bits_at(table, CODE_BITS, middle, vdd / 2)]


def recovery_error(codes):
    """Worst distance in LSB of a 0 V code after an over-range input from the first 0 V code."""
    if len(codes) < len(INPUTS):
        raise RecordError(f"{len(codes)} codes, expected {len(INPUTS)}")
    first, high, after_high, low, after_low = codes[:len(INPUTS)]
    if not high > first > low:
        raise RecordError(f"over-range codes {high} and {low} do not bracket the 0 V code {first}")
    return max(abs(after_high - first), abs(after_low - first))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        codes = codes_read(read_table(args.record), args.vdd)
        error = recovery_error(codes)
    except (RecordError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for volts, code in zip(INPUTS, codes):
        print(f"* input {volts:+.2f} V  code {code}")
    print(f"error_lsb = {error:.6g}")
    print(f"codes_read = {len(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
