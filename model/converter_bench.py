"""Converter bench: the whole IP on the 16 DC inputs, then the block runs and the model on the same inputs."""

import os
import sys
from pathlib import Path

import numpy as np

from measure.converter import RAMP_POINTS, conversions, figures as code_figures
from measure.records import RecordError, read_table

from .blocks import ROOT, SimulationError, block_figures, run_deck, stage_from
from .stage import convert


def agreement(inputs, codes, stage):
    """The model's codes of the measured inputs and their worst distance from the transistors' codes."""
    model_codes = convert(np.asarray(inputs, float), stage)
    return model_codes, int(np.max(np.abs(model_codes - np.asarray(codes))))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ["SIGNOFF_VREF"])

    try:
        run_deck(ROOT / "benches" / "converter.sp", header, netlist, folder)
        inputs, codes = conversions(read_table(folder / "converter.txt"), vdd)
        results = code_figures(inputs, codes)
        blocks = block_figures(header, netlist, folder / "blocks")
    except (SimulationError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # ngspice's devices are silent in transient, so the model meets the transistors without noise
    stage = stage_from(blocks, temperature, vref).noiseless()
    inputs, codes = inputs[:RAMP_POINTS], codes[:RAMP_POINTS]
    model_codes, worst = agreement(inputs, codes, stage)

    for volts, code, model_code in zip(inputs, codes, model_codes):
        print(f"* input {volts:+.5f} V  code {code}  model {model_code}")
    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"agreement_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
