#!/usr/bin/env python3
# ==============================================================================
# plot_records.py -- pictures of the model records
# ==============================================================================
"""Draws the model against the transistors from doc/records into small PNGs in doc/."""

import argparse
import sys
from pathlib import Path

import matplotlib

from records import RecordError, read_record as read

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figure(title):
    plot, axes = pyplot.subplots(figsize=(5.2, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    return plot, axes


def finish(plot, axes, source, path):
    axes.legend(fontsize=7)
    plot.text(0.01, 0.01, f"Model and transistors, make records on {source}", fontsize=6, color="grey")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path)
    pyplot.close(plot)


def gain(records, out):
    plot, axes = figure("Gain against code at 100 Hz, DAC at code 32")
    for corner in CORNERS:
        _, (codes, model, transistors), source = read(records, "gain", corner)
        axes.plot(codes, model, "-", color=COLOURS[corner], label=f"model, {corner}")
        axes.plot(codes, transistors, "o", color=COLOURS[corner], markersize=3, label=f"transistors, {corner}")
    axes.set_xlabel("gain_code")
    axes.set_ylabel("gain (dB)")
    finish(plot, axes, source, out / "model_gain.png")


def expo(records, out):
    plot, axes = figure("I0 against the tap voltage, DAC at code 32")
    for corner in CORNERS:
        _, (volts, model, transistors), source = read(records, "expo", corner)
        axes.semilogy(volts, model, "-", color=COLOURS[corner], label=f"model, {corner}")
        axes.semilogy(volts, transistors, "o", color=COLOURS[corner], markersize=3, label=f"transistors, {corner}")
    axes.set_xlabel("VP (V)")
    axes.set_ylabel("I0 (A)")
    finish(plot, axes, source, out / "model_expo.png")


def noise(records, out):
    plot, axes = figure("Input-referred noise at code 15")
    for corner in CORNERS:
        _, (frequencies, model, transistors), source = read(records, "noise", corner)
        axes.loglog(frequencies, [1e9 * value for value in model], "-", color=COLOURS[corner], label=f"model, {corner}")
        axes.loglog(frequencies, [1e9 * value for value in transistors], "o", color=COLOURS[corner], markersize=3,
                    label=f"transistors, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (nV/rtHz)")
    finish(plot, axes, source, out / "model_noise.png")


def psrr(records, out):
    plot, axes = figure("Input-referred supply rejection at code 8")
    for corner in CORNERS:
        _, (frequencies, model, transistors), source = read(records, "psrr", corner)
        axes.semilogx(frequencies, model, "-", color=COLOURS[corner], label=f"model, {corner}")
        axes.semilogx(frequencies, transistors, "o", color=COLOURS[corner], markersize=3, label=f"transistors, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    finish(plot, axes, source, out / "model_psrr.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        for draw in (gain, expo, noise, psrr):
            draw(arguments.records, arguments.out)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
