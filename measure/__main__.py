# ==============================================================================
# __main__.py -- command line for the bench figures
# ==============================================================================
"""Prints bench figures as "name = number" lines from the data a deck wrote."""

import argparse
import math
import sys
from pathlib import Path

from . import MeasureError, band, dac, data, expfit, flow, law, loop, noise, runlog, settle, sinefit


def expo(arguments):
    volts, amps = data.columns(arguments.file, 2)
    slope, error = expfit.exponential_fit(volts, amps)
    return {"fit_error_pct": error, "slope_per_v": slope, "step_db_per_mv": 20 * slope / math.log(10) / 1000}


def tone(arguments):
    times, source, _, output = data.columns(arguments.file, 4)
    gain = sinefit.gain_db(times, output, source, arguments.frequency, arguments.periods)
    figures = {arguments.name: gain}
    if arguments.against:
        log, reference = arguments.against
        figures["gain_error_db"] = gain - law.number(law.figures(log), reference.lower())
    return figures


def spectrum(arguments):
    frequencies, density = data.columns(arguments.file, 2)
    figures = {arguments.name: 1e6 * noise.integrated_rms(frequencies, density, arguments.low, arguments.high)}
    if arguments.parts:
        groups = []
        for entry in arguments.group:
            name, _, patterns = entry.partition("=")
            if not name or not patterns:
                raise MeasureError(f"a group is NAME=SUBSTRING[,SUBSTRING...], not {entry}")
            groups.append((name, patterns.split(",")))
        total, elements = noise.parts(arguments.parts)
        for name, value in noise.breakdown(total, elements, groups).items():
            figures[f"{arguments.name.removesuffix('_uvrms')}_{name}_uvrms"] = 1e6 * value
    elif arguments.group:
        raise MeasureError("--group needs --parts")
    return figures


def margin(arguments):
    if len(arguments.files) % 2:
        raise MeasureError("loop takes the voltage run and the current run of each break point, in pairs")
    margins = []
    for voltage_file, current_file in zip(arguments.files[::2], arguments.files[1::2]):
        frequencies, ret_re, ret_im, _, fwd_re, fwd_im = data.columns(voltage_file, 6)
        current_frequencies, cur_re, cur_im = data.columns(current_file, 3)
        if current_frequencies != frequencies:
            raise MeasureError(f"{voltage_file} and {current_file} are not at the same frequencies")
        gain = loop.double_injection([complex(a, b) for a, b in zip(ret_re, ret_im)],
                                     [complex(a, b) for a, b in zip(fwd_re, fwd_im)],
                                     [complex(a, b) for a, b in zip(cur_re, cur_im)])
        margins.append(loop.phase_margin(frequencies, gain))
    return {arguments.name: loop.worst(margins)}


def settling(arguments):
    times = [settle.settling_time(*data.columns(path, 2), arguments.start, arguments.band) for path in arguments.files]
    return {arguments.name: 1e6 * max(times)}


def edge(arguments):
    edges = [band.lower_edge(*data.columns(path, 2), arguments.reference, arguments.least_gain) for path in arguments.files]
    return {arguments.name: max(edges)}


def span(arguments):
    return law.span(arguments.file)


def nonlinearity(arguments):
    return dac.from_log(arguments.file, arguments.prefix, arguments.codes)


def worst(arguments):
    return {arguments.name: law.worst(arguments.file, arguments.figures, arguments.lowest)}


def routed(arguments):
    corners = {}
    for entry in arguments.corner:
        name, _, folder = entry.partition("=")
        if not name or not folder or name in corners:
            raise MeasureError(f"a corner is a new NAME=FOLDER, not {entry}")
        corners[name] = Path(folder)
    return flow.figures(arguments.route_log, arguments.drc, corners)


def solved(arguments):
    if not arguments.log:
        raise MeasureError("solved checks logs, and none was given with --log")
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__)
    parser.add_argument("--log", type=Path, action="append", default=[],
                        help="a run's log, refused when its operating point fell back to a transient")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("solved", help="no figures, only the --log checks")
    command.set_defaults(run=solved)
    command = commands.add_parser("expo", help="exponential fit of I0 against VD")
    command.add_argument("file", type=Path)
    command.set_defaults(run=expo)
    command = commands.add_parser("tone", help="gain of a tone, columns: time source time output")
    command.add_argument("file", type=Path)
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int)
    command.add_argument("--name", default="gain_db")
    command.add_argument("--against", nargs=2, metavar=("LOG", "FIGURE"),
                         help="also print gain_error_db, the gain less FIGURE of LOG")
    command.set_defaults(run=tone)
    command = commands.add_parser("noise", help="integrated noise, columns: frequency density")
    command.add_argument("file", type=Path)
    command.add_argument("--low", type=float, default=1.0)
    command.add_argument("--high", type=float, default=1e3)
    command.add_argument("--name", default="vn_uvrms")
    command.add_argument("--parts", type=Path, help="log with ngspice's per-element integrated input noise")
    command.add_argument("--group", action="append", default=[], metavar="NAME=SUBSTRING[,SUBSTRING...]",
                         help="elements whose names contain a substring, printed as one figure")
    command.set_defaults(run=spectrum)
    command = commands.add_parser("loop", help="worst phase margin over break points, voltage and current runs in pairs")
    command.add_argument("files", type=Path, nargs="+")
    command.add_argument("--name", required=True)
    command.set_defaults(run=margin)
    command = commands.add_parser("settle", help="latest settling time in us over records, columns: time value")
    command.add_argument("files", type=Path, nargs="+")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--band", type=float, required=True)
    command.add_argument("--name", default="settle_us")
    command.set_defaults(run=settling)
    command = commands.add_parser("band", help="highest lower band edge over gain sweeps, columns: frequency gain_db")
    command.add_argument("files", type=Path, nargs="+")
    command.add_argument("--reference", type=float, required=True, help="in-band frequency the edge is taken against")
    command.add_argument("--least-gain", type=float, help="lowest gain in dB at the reference frequency")
    command.add_argument("--name", default="edge_hz")
    command.set_defaults(run=edge)
    command = commands.add_parser("span", help="span and steps of the gain law, from gain_c00 to gain_c15 of a log")
    command.add_argument("file", type=Path)
    command.set_defaults(run=span)
    command = commands.add_parser("dnl", help="worst DNL and INL of a DAC, from PREFIX00 onwards in a log")
    command.add_argument("file", type=Path)
    command.add_argument("--prefix", default="ib_c")
    command.add_argument("--codes", type=int, default=64)
    command.set_defaults(run=nonlinearity)
    command = commands.add_parser("worst", help="lowest or highest of named figures of a log")
    command.add_argument("file", type=Path)
    command.add_argument("figures", nargs="+")
    command.add_argument("--name", required=True)
    side = command.add_mutually_exclusive_group(required=True)
    side.add_argument("--lowest", action="store_true")
    side.add_argument("--highest", action="store_true")
    command.set_defaults(run=worst)
    command = commands.add_parser("flow", help="violations, slack and derates of the routed logic")
    command.add_argument("--route-log", type=Path, required=True, help="the detailed router's log")
    command.add_argument("--drc", type=Path, required=True, help="the detailed router's DRC report")
    command.add_argument("--corner", action="append", default=[], metavar="NAME=FOLDER",
                         help="timing reports of one library corner")
    command.set_defaults(run=routed)
    arguments = parser.parse_args(argv)
    try:
        for log in arguments.log:
            runlog.check(log)
        figures = arguments.run(arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
