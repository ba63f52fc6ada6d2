# ==============================================================================
# __main__.py -- command line for the bench figures
# ==============================================================================
"""Prints bench figures as "name = number" lines from the data a deck wrote."""

import argparse
import math
import sys
from pathlib import Path

from . import MeasureError, data, expfit


def expo(arguments):
    volts, amps = data.columns(arguments.file, 2)
    slope, error = expfit.exponential_fit(volts, amps)
    return {"fit_error_pct": error, "slope_per_v": slope, "step_db_per_mv": 20 * slope / math.log(10) / 1000}


COMMANDS = {"expo": expo}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__)
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("file", type=Path)
    arguments = parser.parse_args(argv)
    try:
        figures = COMMANDS[arguments.command](arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
