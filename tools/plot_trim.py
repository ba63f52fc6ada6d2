#!/usr/bin/env python3
# ==============================================================================
# plot_trim.py -- gain before and after calibration over samples
# ==============================================================================
"""Reads the trim bench's runs of a sign-off run into a table and a picture."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_DB = 56.0
RUN = re.compile(r"^(tt|ss_cold|ff_hot)_sample_(\d+)$")


class TrimError(Exception):
    """The run folder does not hold every trim run and figure."""


def figures(log):
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text()))
    missing = [name for name in ("gain_db", "untrimmed_gain_db", "ib_code") if name not in found]
    if missing:
        raise TrimError(f"{log}: no {', '.join(missing)}")
    return float(found["untrimmed_gain_db"]), float(found["gain_db"]), int(float(found["ib_code"]))


def samples(folder):
    """{corner: [(sample, untrimmed, trimmed, code)]} from the trim bench's run folders."""
    found = {corner: [] for corner in CORNERS}
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if match:
            found[match[1]].append((int(match[2]), *figures(run / "command.log")))
    empty = [corner for corner in CORNERS if not found[corner]]
    if empty:
        raise TrimError(f"{folder}: no trim runs at {', '.join(empty)}")
    return {corner: sorted(runs) for corner, runs in found.items()}


def table(found, source):
    lines = [f"# Trim bench, {source}: gain at code 8 less {TARGET_DB:g} dB, before and after calibration",
             "# corner   sample  untrimmed_db  trimmed_db  ib_code"]
    for corner in CORNERS:
        for sample, untrimmed, trimmed, code in found[corner]:
            lines.append(f"{corner:<9}  {sample:>6}  {untrimmed - TARGET_DB:>12.3f}  {trimmed - TARGET_DB:>10.3f}  {code:>7}")
    return "\n".join(lines) + "\n"


def picture(found, source, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plot, axes = pyplot.subplots(figsize=(5.2, 3.6), dpi=100)
    for offset, corner in enumerate(CORNERS):
        runs = found[corner]
        where = [offset * 12 + sample for sample, *_ in runs]
        axes.plot(where, [untrimmed - TARGET_DB for _, untrimmed, _, _ in runs], "o", markersize=3,
                  color="tab:grey", label="before calibration" if offset == 0 else None)
        axes.plot(where, [trimmed - TARGET_DB for _, _, trimmed, _ in runs], "o", markersize=3,
                  color="tab:blue", label="after calibration" if offset == 0 else None)
        axes.text(offset * 12 + 5.5, 1.6, corner, ha="center", fontsize=8)
    axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="within 0.5 dB")
    axes.set_xticks([])
    axes.set_ylabel("gain at code 8 less 56 dB")
    axes.set_title("Gain error before and after calibration, 10 samples a corner", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    plot.text(0.01, 0.01, f"Transistors with mismatch, trim bench, {source}", fontsize=6, color="grey")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(path)
    pyplot.close(plot)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the trim bench's folder of a sign-off run, spec/trim")
    parser.add_argument("--source", required=True, help="the run, as the table and picture name it")
    parser.add_argument("--table", required=True, type=Path)
    parser.add_argument("--picture", type=Path)
    arguments = parser.parse_args()
    try:
        found = samples(arguments.folder)
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.table.write_text(table(found, arguments.source))
    if arguments.picture:
        picture(found, arguments.source, arguments.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
