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


# Each picture: record kind, title, axis scale, x label, y label, y scale
PICTURES = [
    ("gain", "Gain against code at 100 Hz, DAC at code 32", "linear", "gain_code", "gain (dB)", 1),
    ("expo", "I0 against the tap voltage, DAC at code 32", "semilogy", "VP (V)", "I0 (A)", 1),
    ("noise", "Input-referred noise at code 15", "loglog", "frequency (Hz)", "density (nV/rtHz)", 1e9),
    ("psrr", "Input-referred supply rejection at code 8", "semilogx", "frequency (Hz)", "PSRR (dB)", 1),
]


def comparison(records, out, kind, title, scale, xlabel, ylabel, factor):
    """The model as lines and the transistors as dots, one colour a corner."""
    plot, axes = figure(title)
    draw = axes.plot if scale == "linear" else getattr(axes, scale)
    for corner in CORNERS:
        _, (x, model, transistors), source = read(records, kind, corner)
        draw(x, [factor * value for value in model], "-", color=COLOURS[corner], label=f"model, {corner}")
        draw(x, [factor * value for value in transistors], "o", color=COLOURS[corner], markersize=3,
             label=f"transistors, {corner}")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    finish(plot, axes, source, out / f"model_{kind}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        for picture in PICTURES:
            comparison(arguments.records, arguments.out, *picture)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
