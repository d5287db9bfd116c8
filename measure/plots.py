"""The datasheet's curves, drawn from the run folders of a whole sign-off run (make plots RUN=folder)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.blocks import DECKS, stage_from  # noqa: E402
from model.mc_bench import POINTS, levels, sine_codes  # noqa: E402

from .linearity import CODES, dnl_inl  # noqa: E402
from .records import RecordError, column, crossings, read_table  # noqa: E402
from .wakeup import codes_with_times  # noqa: E402

CORNERS = {"tt_27C_1v20": (1.2, 27.0), "ss_0C_1v08": (1.08, 0.0), "ff_85C_1v32": (1.32, 85.0)}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")
SIZE = (6.4, 3.6)


def figures_of(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def ota_gain(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [line.split()[1:] for line in (spec / "ota" / corner / "run.log").read_text().splitlines()
                  if line.startswith("swing ")]
        if not points:
            raise RecordError(f"no swing lines in the ota run at {corner}")
        volts, gain = np.array(points, float).T
        axes.plot(volts, gain, marker=".", label=corner)
    axes.axhline(74, color="grey", linestyle="--", label="74 dB at +-0.4 V")
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.legend()
    axes.grid(True)
    save(figure, out / "ota_gain_swing.png")


def residue(spec, out):
    table = read_table(spec / "residue" / "ss_0C_1v08" / "residue.txt")
    time = column(table, "time")
    vout, vref = column(table, "vout"), column(table, "vref_pins")
    closes = crossings(time, column(table, "v(asum)"), 0.54, rising=True)
    closes = closes[closes > 1.3e-6][:2]
    if len(closes) < 2:
        raise RecordError("the residue record has no two full-scale steps")
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, start, sign in zip(axes, closes, (1, -1)):
        keep = (time > start - 10e-9) & (time < start + 95e-9)
        ideal = sign * vref[keep]
        axis.plot((time[keep] - start) * 1e9, 1e3 * (vout[keep] - ideal))
        axis.axvline(45, color="grey", linestyle="--")
        axis.set_ylim(-30, 30)
        axis.set_xlabel("time after the pair closes (ns)")
        axis.grid(True)
    axes[0].set_ylabel("output against ideal (mV)")
    axes[0].set_title("step up, ss_0C_1v08")
    axes[1].set_title("step down, ss_0C_1v08")
    save(figure, out / "residue_settling_ss.png")


def wakeup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (vdd, _) in CORNERS.items():
        table = read_table(spec / "wakeup" / corner / "wakeup.txt")
        enable = crossings(column(table, "time"), column(table, "en"), vdd / 2, rising=True)[0]
        valid_at, codes = codes_with_times(table, vdd)
        axes.step((valid_at - enable) * 1e6, codes, where="post", marker="o", label=corner)
    axes.axvline(5, color="grey", linestyle="--", label="5 us")
    axes.set_xlabel("time from EN (us)")
    axes.set_ylabel("CODE")
    axes.legend()
    axes.grid(True)
    save(figure, out / "wakeup.png")


def worst_sample(spec, figure_name, worst):
    """The model_mc sample whose figure is the worst: its figures, its name, its seed and its stage."""
    logs = sorted((spec / "model_mc").glob("*_sample_*/command.log"))
    found = [(figures_of(log), log) for log in logs]
    found = [(figures, log) for figures, log in found if figure_name in figures]
    if not found:
        raise RecordError("no model_mc sample with figures")
    figures, log = worst(found, key=lambda entry: entry[0][figure_name])
    corner, sample = log.parent.name.split("_sample_")
    stage = stage_from({name: figures[name] for names in DECKS.values() for name in names},
                       CORNERS[corner][1], 0.4)
    return figures, log.parent.name, int(sample), stage


def linearity(spec, out):
    _, name, _, stage = worst_sample(spec, "dnl_lsb", max)
    dnl, inl = dnl_inl(levels(stage))
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    axes[0].plot(np.arange(1, CODES - 1), dnl, linewidth=0.7)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_title(f"model, worst DNL of the samples: {name}", fontsize=9)
    axes[1].plot(np.arange(1, CODES), inl, linewidth=0.7)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(True)
    save(figure, out / "model_dnl_inl.png")


def spectrum(spec, out):
    figures, name, seed, stage = worst_sample(spec, "sndr_db", min)
    codes = sine_codes(stage, np.random.default_rng(seed))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(len(power)) / POINTS, power_db, linewidth=0.6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency / sampling rate")
    axes.set_ylabel("power (dB below the signal)")
    axes.set_title(f"model, worst SNDR of the samples, {figures['sndr_db']:.1f} dB: {name}", fontsize=9)
    axes.grid(True)
    save(figure, out / "model_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="a signoff output folder, such as build/signoff/ascycle")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    try:
        for plot in (ota_gain, residue, wakeup, linearity, spectrum):
            plot(spec, args.out)
    except (RecordError, OSError, KeyError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
