"""Behavioural model of the cyclic converter: one 1.5-bit flip-around stage used for ten cycles.

Every function works on numpy arrays of differential voltages, so a whole ramp or sine converts at once.
"""

from dataclasses import dataclass, replace

import numpy as np

from .correction import CYCLES, correct

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Stage:
    """The stage as the block simulations of one corner (and one mismatch sample) see it.

    Voltages are differential. The noise terms are rms values at the OTA output.
    """

    vref: float                 # VREFP - VREFN
    ratio_a: float              # Cs/Cf of pair A, mean of its two sides
    ratio_b: float              # Cs/Cf of pair B
    gain: float                 # OTA open-loop gain at 0 V output
    gain_full_scale: float      # at +-vref output
    feedback_amplify: float     # feedback factor with Cf alone in the loop
    feedback_transfer: float    # feedback factor with Cs and Cf in the loop
    time_constant: float        # closed-loop time constant in amplify, 1 / (2 pi loop unity-gain frequency)
    slew_rate: float            # V/s
    amplify_time: float         # s from the new pair closing to the next sampling edge
    threshold_high: float       # comparator trip points
    threshold_low: float
    ota_offset: float           # input-referred
    noise_sampling: float       # kT/C of each sampling event on a pair (input on pair A, output on the tracking pair)
    noise_transfer: float       # estimate from .noise, OTA and switches in the transfer state
    noise_amplify: float        # estimate from .noise, OTA and switches in the amplify state
    noise_comparator: float     # estimate, input-referred

    def noiseless(self):
        return replace(self, noise_sampling=0.0, noise_transfer=0.0, noise_amplify=0.0, noise_comparator=0.0)


def sampling_noise(capacitance_per_side, temperature_c):
    """Differential kT/C noise of a pair that samples on capacitance_per_side on each side."""
    return np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_per_side)


def open_loop_gain(stage, v_out):
    """OTA gain at output v_out, between its value at 0 V and at full scale in dB, even in v_out."""
    share = np.minimum((v_out / stage.vref) ** 2, 1.0)
    return stage.gain * (stage.gain_full_scale / stage.gain) ** share


def settle(start, target, stage):
    """Output after amplify_time: slewing while the error exceeds slew_rate * time_constant, then one pole."""
    step = target - start
    linear_range = stage.slew_rate * stage.time_constant
    slewing = np.maximum(np.abs(step) - linear_range, 0.0) / stage.slew_rate
    left = stage.amplify_time - slewing
    remaining = np.where(left > 0,
                         np.minimum(np.abs(step), linear_range) * np.exp(-np.maximum(left, 0) / stage.time_constant),
                         np.abs(step) - stage.slew_rate * stage.amplify_time)
    return target - np.sign(step) * remaining


def decide(v, stage, rng):
    """D = +1 above the HI trip point, -1 below the LO one, 0 between."""
    seen = v + noise(rng, stage.noise_comparator, np.shape(v))
    return np.where(seen > stage.threshold_high, 1, np.where(seen < stage.threshold_low, -1, 0))


def transfer(x, stage, rng):
    """C0: pair A samples x and closes around the OTA with both capacitors, so the output is x, which
    pair B samples."""
    sampled = x + noise(rng, stage.noise_sampling, np.shape(x))
    loop = open_loop_gain(stage, sampled) * stage.feedback_transfer
    out = (sampled + stage.ota_offset / stage.feedback_transfer) / (1 + 1 / loop)
    return out + noise(rng, np.hypot(stage.noise_transfer, stage.noise_sampling), np.shape(x))


def amplify(v, d, ratio, stage, rng):
    """C1 to C9: the pair that tracked v flips Cf around the OTA and puts D vref on Cs, and the other pair
    samples the result."""
    ideal = (1 + ratio) * v - ratio * d * stage.vref + stage.ota_offset / stage.feedback_amplify
    loop = open_loop_gain(stage, ideal) * stage.feedback_amplify
    out = settle(v, ideal / (1 + 1 / loop), stage)
    return out + noise(rng, np.hypot(stage.noise_amplify, stage.noise_sampling), np.shape(v))


def convert(x, stage, rng=None):
    """Codes of the differential inputs x: a transfer, nine amplify cycles and ten decisions."""
    x = np.asarray(x, dtype=float)
    v = transfer(x, stage, rng)
    decisions = []
    for cycle in range(1, CYCLES):
        d = decide(v, stage, rng)
        decisions.append(d)
        ratio = stage.ratio_b if cycle % 2 else stage.ratio_a
        v = amplify(v, d, ratio, stage, rng)
    decisions.append(decide(v, stage, rng))
    return correct(decisions)


def noise(rng, sigma, shape):
    if rng is None or sigma == 0:
        return 0.0
    return rng.normal(0.0, sigma, shape)


def ideal_stage(vref=0.4):
    """A stage with no error of any kind, for tests and as a reference."""
    return Stage(vref=vref, ratio_a=1.0, ratio_b=1.0, gain=1e15, gain_full_scale=1e15,
                 feedback_amplify=0.5, feedback_transfer=1.0, time_constant=1e-12, slew_rate=1e12,
                 amplify_time=90e-9, threshold_high=vref / 4, threshold_low=-vref / 4, ota_offset=0.0,
                 noise_sampling=0.0, noise_transfer=0.0, noise_amplify=0.0, noise_comparator=0.0)
