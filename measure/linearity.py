"""Static and dynamic linearity of a converter from its codes: DNL and INL, and SNDR from a coherent FFT."""

import numpy as np

from .records import RecordError

CODES = 1024


def transition_levels(inputs, codes, count=CODES):
    """T(k), k = 1..count-1: the input at which the code passes from below k to k or above.

    The inputs are a uniform ramp, so T(k) is the ramp's start plus one step for every point coded below k,
    which stays defined where the codes are not monotonic.
    """
    inputs, codes = np.asarray(inputs, float), np.asarray(codes)
    if len(inputs) < 2 * count or len(inputs) != len(codes):
        raise RecordError(f"need a ramp of {2 * count} or more points with a code each")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise RecordError("the inputs are not a uniform rising ramp")
    if codes.min() != 0 or codes.max() != count - 1:
        raise RecordError(f"the ramp does not reach both end codes (codes {codes.min()} to {codes.max()})")
    below = np.array([np.count_nonzero(codes < k) for k in range(1, count)])
    return inputs[0] - steps.mean() / 2 + below * steps.mean()


def dnl_inl(levels):
    """DNL of codes 1..1022 and INL of codes 1..1023 in LSB, against the line through the end transitions."""
    levels = np.asarray(levels, float)
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(len(levels))
    return dnl, inl


def sndr_db(codes, signal_bin):
    """SNDR of a coherently sampled sine in bin signal_bin: its power against every other bin but DC."""
    codes = np.asarray(codes, float)
    count = len(codes)
    if not 0 < signal_bin < count // 2:
        raise RecordError(f"signal bin {signal_bin} is not between DC and {count // 2}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise RecordError("no noise or distortion at all, so the SNDR is unbounded")
    return 10 * np.log10(power[signal_bin] / rest)

