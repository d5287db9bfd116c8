"""Code error of the converter after an endpoint fit over 16 DC inputs.

Each TRACK pulse samples one input at its falling edge, and the nth VALID after enable carries the code of
the nth TRACK pulse.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, bits_at, column, crossings, read_table, value_at

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]
RAMP_POINTS = 16
LSB_PER_VOLT = 1024 / 0.8

# The sampling switches kick the input nodes behind their source resistance for a few ns around the edge,
# so each input is the mean over a window that ends well before the TRACK edge.
SETTLED_WINDOW = (30e-9, 10e-9)


def conversions(table, vdd):
    """(sampled differential input in volts, code) for each TRACK pulse that has its VALID."""
    time = column(table, "time")
    samples = crossings(time, column(table, "track"), vdd / 2, rising=False)
    valid_rise = crossings(time, column(table, "valid"), vdd / 2, rising=True)
    valid_fall = crossings(time, column(table, "valid"), vdd / 2, rising=False)
    valid_fall = valid_fall[valid_fall > valid_rise[0]] if len(valid_rise) else valid_fall
    count = min(len(samples), len(valid_rise), len(valid_fall))
    middle = (valid_rise[:count] + valid_fall[:count]) / 2
    if count and np.any(middle <= samples[:count]):
        raise RecordError("a VALID came before the TRACK pulse that it belongs to")
    inputs = settled_before(time, column(table, "vinp") - column(table, "vinn"), samples[:count])
    codes = bits_at(table, CODE_BITS, middle, vdd / 2)
    return inputs, codes


def settled_before(time, signal, edges):
    """Mean of signal over SETTLED_WINDOW before each edge."""
    early, late = SETTLED_WINDOW
    values = []
    for edge in edges:
        if edge - early < time[0]:
            raise RecordError(f"the record starts less than {early * 1e9:.0f} ns before a sampling edge")
        grid = np.linspace(edge - early, edge - late, 41)
        values.append(float(np.mean(value_at(time, signal, grid))))
    return np.array(values)


def endpoint_errors(inputs, codes):
    """Each code's distance in LSB from the straight line through the first and last code."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) < 3 or len(inputs) != len(codes):
        raise RecordError(f"need three or more inputs with a code each, have {len(inputs)} and {len(codes)}")
    if inputs[-1] == inputs[0]:
        raise RecordError("the end inputs are equal, so no line can be fitted")
    slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
    return codes - (codes[0] + slope * (inputs - inputs[0])), slope


def figures(inputs, codes):
    """Worst code error after the endpoint fit, and the fit's gain error and offset.

    The offset is the fitted code at 0 V against 511.75, where a perfect converter's line through the
    middle of its codes passes (its first transition lies a quarter LSB below 0 V).
    """
    if len(codes) < RAMP_POINTS:
        raise RecordError(f"{len(codes)} codes, expected {RAMP_POINTS}")
    errors, slope = endpoint_errors(inputs[:RAMP_POINTS], codes[:RAMP_POINTS])
    at_zero = codes[0] - slope * inputs[0]
    return {
        "code_error_lsb": float(np.max(np.abs(errors))),
        "gain_error_pct": float(100 * (slope / LSB_PER_VOLT - 1)),
        "offset_lsb": float(at_zero - 511.75),
        "codes_read": len(codes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        inputs, codes = conversions(read_table(args.record), args.vdd)
        results = figures(inputs, codes)
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for volts, code in zip(inputs, codes):
        print(f"* input {volts:+.5f} V  code {code}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
