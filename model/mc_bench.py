"""model_mc: the block runs of one mismatch sample, then the model's DNL, INL and SNDR."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.linearity import CODES, dnl_inl, sndr_db, transition_levels
from measure.records import RecordError

from .blocks import SimulationError, block_figures, stage_from
from .stage import convert

# 4096-point coherent record of a sine at -1 dBFS in bin 2047, just below Nyquist; the odd bin puts each
# of the 4096 samples at a phase of its own
POINTS = 4096
SIGNAL_BIN = 2047
LEVEL_DBFS = -1.0

# static ramp, 256 points an LSB, 64 LSB past both ends of the full scale so that an offset keeps both end codes
RAMP_PER_LSB = 256
RAMP_BEYOND_LSB = 64


def levels(stage):
    """Transition levels of the noiseless stage on a fine ramp."""
    lsb = 2 * stage.vref / CODES
    beyond = RAMP_BEYOND_LSB * lsb
    inputs = np.arange(-stage.vref - beyond, stage.vref + beyond, lsb / RAMP_PER_LSB)
    return transition_levels(inputs, convert(inputs, stage.noiseless()))


def linearity(stage):
    """Worst DNL and INL in LSB from the transition levels, with the offset (the middle transition against
    its ideal place, a quarter LSB below 0 V) and the gain error."""
    lsb = 2 * stage.vref / CODES
    transitions = levels(stage)
    dnl, inl = dnl_inl(transitions)
    offset = transitions[CODES // 2 - 1] / lsb + 0.25
    gain_error = (transitions[-1] - transitions[0]) / ((CODES - 2) * lsb) - 1
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "offset_lsb": float(offset), "gain_error_pct": float(100 * gain_error)}


def sine_codes(stage, rng):
    """Codes of the near-Nyquist sine, with the stage's noise."""
    amplitude = stage.vref * 10 ** (LEVEL_DBFS / 20)
    phase = 2 * np.pi * SIGNAL_BIN * np.arange(POINTS) / POINTS
    return convert(amplitude * np.sin(phase), stage, rng)


def sndr(stage, rng):
    """SNDR in dB of the stage with its noise for the near-Nyquist sine."""
    return sndr_db(sine_codes(stage, rng), SIGNAL_BIN)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ["SIGNOFF_VREF"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        blocks = block_figures(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "blocks")
        stage = stage_from(blocks, temperature, vref)
        figures = linearity(stage)
        figures["sndr_db"] = sndr(stage, np.random.default_rng(seed))
    except (SimulationError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
